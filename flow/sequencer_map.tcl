yosys -import

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set build build/sequencer
set avoided {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe_* sky130_fd_sc_hd__conb_* sky130_fd_sc_hd__tap*}

file mkdir $build

# synthesis
read_slang rtl/jamdel_sequencer.sv --top jamdel_sequencer
synth -top jamdel_sequencer -flatten
set options {}
foreach pattern $avoided {
    lappend options -dont_use $pattern
}
dfflibmap -liberty $liberty {*}$options
abc -liberty $liberty {*}$options
opt_clean -purge
tee -o $build/jamdel_sequencer_cells.txt stat -liberty $liberty

# kit cells with their spice pin order
# write_spice takes a cell's pin order from its module, so the blackboxes follow the kit's spice and carry the power pins.
set input [open $kit/spice/sky130_fd_sc_hd.spice]
set output [open $build/kit_cells.v w]
foreach line [split [read $input] "\n"] {
    if {[regexp {^\.subckt (sky130_fd_sc_hd__\S+) (.*)$} $line -> name pins]} {
        set pins [split [string trim $pins]]
        puts $output "module $name ([join $pins {, }]);"
        puts $output "    inout [join $pins {, }];"
        puts $output "endmodule"
    }
}
close $input
close $output
read_verilog -lib $build/kit_cells.v

# power pins
add -input dvdd 1 jamdel_sequencer
add -input avss 1 jamdel_sequencer
yosys cd jamdel_sequencer
foreach cell [tee -q -s result.string select -list t:sky130_fd_sc_hd__*] {
    set cell [lindex [split $cell /] end]
    foreach {pin net} {VPWR dvdd VPB dvdd VGND avss VNB avss} {
        connect -port $cell $pin $net
    }
}
yosys cd

# write_spice leaves the top module flat, so it is written as a plain module
setattr -mod -unset top jamdel_sequencer
write_spice -big_endian -neg avss -pos dvdd $build/jamdel_sequencer_mapped.spice
