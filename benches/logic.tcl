set image build/sequencer/jamdel_sequencer_tb.vvp
exec make -s $image >@ stdout 2>@ stderr
set log [exec vvp -n $image 2>@ stderr]

# figures
foreach {name figure} {failures timing_failures unknown_outputs unknown_outputs} {
    if {![regexp -line "^$name = (\\d+)\$" $log -> value]} {
        puts stderr "logic: the testbench printed no '$name' line"
        exit 1
    }
    puts "$figure = $value"
}
