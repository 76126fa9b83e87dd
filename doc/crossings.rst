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

Figures from `signoff sim records/crossings.toml stability gain settle droop noise step` at the nine crossings (the command of `make crossings`), run on 22 December 2026 on the circuits as committed: the write-back compensation, the strong-inversion bias block of unit devices and the 9 uA amplifier bias. Every row, the two stretch rows included, is met at every crossing. The write-back margin is the worse of out at 2 pF and out at its own wiring. An earlier run on the same day failed the noise bench's operating point at ff_high_cold, which the shunt of 1e14 Ohm now in that bench mended.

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
     - 0.061
     - 7.960
     - 0.67
     - 0.10
     - 228
     - 67.3
     - 78.3
   * - ff_low_hot
     - 0.145
     - 7.937
     - 0.81
     - 0.39
     - 286
     - 67.0
     - 81.5
   * - ff_high_cold
     - 0.107
     - 7.945
     - 0.69
     - 0.13
     - 251
     - 68.8
     - 82.1
   * - sf_low_cold
     - 0.132
     - 7.951
     - 0.66
     - 0.12
     - 237
     - 68.0
     - 80.3
   * - fs_low_cold
     - 0.055
     - 7.953
     - 0.71
     - 1.17
     - 241
     - 66.2
     - 81.1
   * - sf_high_hot
     - 0.148
     - 7.951
     - 0.75
     - 0.12
     - 270
     - 68.9
     - 81.6
   * - fs_high_hot
     - 0.064
     - 7.957
     - 0.81
     - 0.11
     - 274
     - 69.5
     - 81.9
   * - ss_rc_low
     - 0.056
     - 7.978
     - 0.67
     - 0.13
     - 249
     - 65.1
     - 78.7
   * - ff_rc_high
     - 0.124
     - 7.954
     - 0.80
     - 0.10
     - 261
     - 70.4
     - 82.0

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
     - 0.148 mV at sf_high_hot
     - met
   * - gain
     - gain
     - 7.76 to 8.24
     - 7.937 at ff_low_hot
     - met
   * - settling
     - settle
     - at most 2 us
     - 0.813 us at fs_high_hot
     - met
   * - settling_fast (stretch)
     - settle
     - at most 1 us
     - 0.813 us at fs_high_hot
     - met
   * - droop
     - droop
     - at most 2 mV
     - 1.17 mV at fs_low_cold
     - met
   * - noise (stretch)
     - noise
     - at most 300 uV rms
     - 286 uV rms at ff_low_hot
     - met
   * - amplifier_phase_margin
     - stability
     - at least 60 deg
     - 65.1 deg at ss_rc_low
     - met
   * - writeback_phase_margin
     - stability
     - at least 45 deg
     - 78.3 deg at ss_cold
     - met

Mended at the crossings
----------------------

The first run of the crossings, on the pixel with a 4/0.35 write pfet, missed the droop row at two crossings: 8.3 mV at ff_low_hot and 28.5 mV at fs_low_cold, both at 1.62 V and 70 C. At the low supply the off write pfet has only 0.34 V of reverse gate drive from a store or write line at 1.28 V, and the kit's fs corner lowers its threshold by 155 mV. The write pfet is now 8/0.5 with a 4/0.5 dummy that a local inverter turns on after the gate opens, and its n-well is filtered (see the failure notes). The table above is from the mended column. The fast crossing at the low supply is kept in CI as the project row droop_low_supply, which runs the droop bench at 1.62 V and 70 C at every locked corner. The fs crossing has no locked corner to stand on, so it stays in records/crossings.toml, where `make crossings` fails if a binding row is missed.
