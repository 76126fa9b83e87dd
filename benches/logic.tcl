set timing_image build/sequencer/jamdel_sequencer_tb.vvp
set column_image build/sequencer/jamdel_column_tb.vvp
exec make -s $timing_image $column_image >@ stdout 2>@ stderr
set timing_log [exec vvp -n $timing_image 2>@ stderr]
set column_log [exec vvp -n $column_image 2>@ stderr]

# figures
foreach {bench log name figure} [list \
    jamdel_sequencer_tb $timing_log failures timing_failures \
    jamdel_sequencer_tb $timing_log unknown_outputs unknown_outputs \
    jamdel_column_tb $column_log failures failures] {
    if {![regexp -line "^$name = (\\d+)\$" $log -> value]} {
        puts stderr "logic: $bench printed no '$name' line"
        exit 1
    }
    puts "$figure = $value"
}
