Crossings
=========

Each block's shortest bench was run once at the crossings that the specification's ranges allow, outside CI: slow and cold, fast and hot at the low supply, fast and cold at the high supply, the mixed transistor corners at both ends of the supply and temperature range, and slow or fast transistors against the opposite resistor and capacitor corner. The crossings are corners of records/crossings.toml, which includes the sign-off configuration, so each row is judged against its own limit. The slow and cold crossing is the locked corner ss_cold. The droop row runs at 70 C at every crossing, by its own definition. The amplifier is the netlist extracted from its layout and the other blocks are schematics.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.62
     - 0
     - high
   * - ff_low_hot
     - ff
     - 1.62
     - 70
     - low
   * - ff_high_cold
     - ff
     - 1.98
     - 0
     - low
   * - sf_low_cold
     - sf
     - 1.62
     - 0
     - typical
   * - fs_low_cold
     - fs
     - 1.62
     - 0
     - typical
   * - sf_high_hot
     - sf
     - 1.98
     - 70
     - typical
   * - fs_high_hot
     - fs
     - 1.98
     - 70
     - typical
   * - ss_rc_low
     - ss
     - 1.62
     - 0
     - low
   * - ff_rc_high
     - ff
     - 1.98
     - 70
     - high

Results
-------

Figures from `make crossings` (`signoff sim records/crossings.toml stability gain settle droop noise step` at the nine crossings), run on 22 December 2026. Every binding row is met at every crossing. The two stretch rows are missed, as they are at some locked corners.

.. list-table:: Figures at each crossing
   :header-rows: 1

   * - Crossing
     - Step error (mV)
     - Gain
     - Settling (us)
     - Droop at 70 C (mV)
     - Noise estimate (uV rms)
     - Amplifier phase margin (deg)
     - Write-back phase margin (deg)
   * - ss_cold
     - 0.042
     - 7.962
     - 0.83
     - 0.10
     - 359
     - 67.9
     - 48.2
   * - ff_low_hot
     - 0.127
     - 7.977
     - 1.11
     - 0.39
     - 420
     - 66.8
     - 55.6
   * - ff_high_cold
     - 0.117
     - 7.943
     - 0.93
     - 0.13
     - 370
     - 68.5
     - 57.3
   * - sf_low_cold
     - 0.130
     - 7.951
     - 0.90
     - 0.12
     - 359
     - 68.3
     - 52.6
   * - fs_low_cold
     - 0.035
     - 7.964
     - 0.87
     - 1.17
     - 369
     - 66.8
     - 54.1
   * - sf_high_hot
     - 0.146
     - 7.915
     - 1.04
     - 0.12
     - 404
     - 68.5
     - 56.7
   * - fs_high_hot
     - 0.050
     - 7.947
     - 1.03
     - 0.11
     - 413
     - 69.1
     - 56.7
   * - ss_rc_low
     - 0.055
     - 7.978
     - 0.83
     - 0.13
     - 384
     - 65.9
     - 47.5
   * - ff_rc_high
     - 0.097
     - 7.958
     - 1.09
     - 0.10
     - 388
     - 69.7
     - 58.2

.. list-table:: Rows at the crossings
   :header-rows: 1

   * - Row
     - Bench
     - Limit
     - Worst
     - Status
   * - step
     - step
     - at most 1 mV
     - 0.146 mV at sf_high_hot
     - met
   * - gain
     - gain
     - 7.76 to 8.24
     - 7.915 at sf_high_hot
     - met
   * - settling
     - settle
     - at most 2 us
     - 1.108 us at ff_low_hot
     - met
   * - settling_fast (stretch)
     - settle
     - at most 1 us
     - 1.108 us at ff_low_hot
     - missed at ff_low_hot, sf_high_hot, fs_high_hot and ff_rc_high
   * - droop
     - droop
     - at most 2 mV
     - 1.17 mV at fs_low_cold
     - met
   * - noise (stretch)
     - noise
     - at most 300 uV rms
     - 420 uV rms at ff_low_hot
     - missed at every crossing
   * - amplifier_phase_margin
     - stability
     - at least 60 deg
     - 65.9 deg at ss_rc_low
     - met
   * - writeback_phase_margin
     - stability
     - at least 45 deg
     - 47.5 deg at ss_rc_low
     - met

Mended at the crossings
----------------------

The first run of the crossings, on the pixel with a 4/0.35 write pfet, missed the droop row at two crossings: 8.3 mV at ff_low_hot and 28.5 mV at fs_low_cold, both at 1.62 V and 70 C. At the low supply the off write pfet has only 0.34 V of reverse gate drive from a store or write line at 1.28 V, and the kit's fs corner lowers its threshold by 155 mV. The write pfet is now 8/0.5 with a 4/0.5 dummy that a local inverter turns on after the gate opens, and its n-well is filtered (see the failure notes). The table above is from the mended column. The fast crossing at the low supply is kept in CI as the project row droop_low_supply, which runs the droop bench at 1.62 V and 70 C at every locked corner. The fs crossing has no locked corner to stand on, so it stays in records/crossings.toml, where `make crossings` fails if a binding row is missed.
