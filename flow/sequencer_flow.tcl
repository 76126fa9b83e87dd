package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/flow
set log $work/flow.log
set logs $work/logs/sky130hd/jamdel_sequencer/base

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# The run starts from an empty folder, because the flow's make rules miss a change of its settings.
file delete -force $work
file mkdir $work

# flow
set command [list make -C $work -f $::env(FLOW_HOME)/Makefile \
    DESIGN_CONFIG=$root/flow/sequencer_config.mk WORK_HOME=$work NUM_CORES=2 finish]
if {[catch {exec {*}$command >& $log}]} {
    catch {puts stderr [exec tail -n 20 $log]}
    fail "the flow failed, see $log"
}

# metrics
# The flow's worst slack spans both corners. The timer gives 1e30 where it finds no path.
proc figure {file key} {
    if {[catch {
        set channel [open $::logs/$file]
        set metrics [json::json2dict [read $channel]]
        close $channel
    } message]} {
        fail "cannot read $file: $message"
    }
    if {![dict exists $metrics $key]} {
        fail "$file has no $key"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value] || !(abs($value) < 1e29)} {
        fail "$file reads '$value' for $key"
    }
    return $value
}

set setup [figure 6_report.json finish__timing__setup__ws]
set hold [figure 6_report.json finish__timing__hold__ws]
set violations [figure 5_2_route.json detailedroute__route__drc_errors]
if {![string is integer -strict $violations]} {
    fail "5_2_route.json reads '$violations' for detailedroute__route__drc_errors"
}

puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "route_violations = $violations"
