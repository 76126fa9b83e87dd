package require json
package require sha256

set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/flow
set log $work/flow.log
set logs $work/logs/sky130hd/jamdel_sequencer/base
set stamp $work/sources.sha256
set sources {rtl/jamdel_sequencer.sv flow/sequencer.sdc flow/sequencer_config.mk flow/sequencer_post_cts.tcl}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc digests {} {
    set lines {}
    foreach source $::sources {
        if {[catch {lappend lines "[::sha2::sha256 -hex -file $::root/$source]  $source"} message]} {
            fail "cannot read $source: $message"
        }
    }
    return [join $lines \n]
}

# `build` runs the flow, which make does once before sign-off. The sign-off bench only reads the
# results, and fails when they were built from other sources than the ones checked out.
if {$argv eq "build"} {
    # The run starts from an empty folder, because the flow's make rules miss a change of its settings.
    file delete -force $work
    file mkdir $work
    set command [list make -C $work -f $::env(FLOW_HOME)/Makefile \
        DESIGN_CONFIG=$root/flow/sequencer_config.mk WORK_HOME=$work NUM_CORES=2 finish]
    if {[catch {exec {*}$command >& $log}]} {
        catch {puts stderr [exec tail -n 20 $log]}
        fail "the flow failed, see $log"
    }
    set channel [open $stamp w]
    puts $channel [digests]
    close $channel
    exit 0
} elseif {$argv ne ""} {
    fail "usage: tclsh flow/sequencer_flow.tcl ?build?"
}

if {[catch {
    set channel [open $stamp]
    set built [string trim [read $channel]]
    close $channel
}]} {
    fail "build/flow holds no finished flow run; 'make sequencer-flow' runs it"
}
if {$built ne [digests]} {
    fail "build/flow was built from other sources; 'make sequencer-flow' runs the flow again"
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
