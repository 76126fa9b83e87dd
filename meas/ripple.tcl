source [file join [file dirname [info script]] rawfile.tcl]

set options [raw::options $argv {raw ripple.raw start 0 frame "" reference "" measured "" window "" gain 8 grid 10e-9}]
set start [raw::number start [dict get $options start]]
set frame [raw::number frame [raw::required $options frame]]
set gain [raw::number gain [dict get $options gain]]
set grid [raw::number grid [dict get $options grid]]
if {$frame <= 0 || $grid <= 0 || $gain == 0} {
    raw::fail "--frame and --grid must be positive and --gain non-zero"
}

# slots
set reference [raw::required $options reference]
set measured [split [raw::required $options measured] ,]
foreach slot [list $reference {*}$measured] {
    if {![string is digit -strict $slot]} {
        raw::fail "slot '$slot' is not a slot number"
    }
}
set reference [scan $reference %d]
set measured [lsort -integer -unique [lmap slot $measured {scan $slot %d}]]
if {$reference in $measured} {
    raw::fail "slot $reference is both the reference and a measured slot"
}

set bounds [split [raw::required $options window] ,]
if {[llength $bounds] != 2} {
    raw::fail "--window wants two times T1,T2"
}
lassign [lmap bound $bounds {raw::number window $bound}] opening closing
if {$opening < 0 || $closing <= $opening || $closing > $frame} {
    raw::fail "--window $opening,$closing does not lie inside a $frame s slot"
}

if {[catch {raw::load [raw::location [dict get $options raw]]} record]} {
    raw::fail $record
}
if {[catch {raw::vector $record diff} diff]} {
    raw::fail $diff
}
set times [raw::vector $record time]

# slot windows
foreach slot [list $reference {*}$measured] {
    set origin($slot) [expr {$start + $slot * $frame + $opening}]
    set to [expr {$start + $slot * $frame + $closing}]
    if {[catch {raw::span $record $origin($slot) $to} span]} {
        raw::fail "slot $slot: $span"
    }
    lassign $span low($slot) high($slot)
}

# worst error across the window
set steps [expr {max(1, int(ceil(($closing - $opening) / $grid)))}]
set interval [expr {($closing - $opening) / $steps}]
set worst 0.0
foreach slot $measured {
    set peak 0.0
    for {set step 0} {$step <= $steps} {incr step} {
        set offset [expr {$step * $interval}]
        set here [expr {min(max($origin($slot) + $offset, $low($slot)), $high($slot))}]
        set there [expr {min(max($origin($reference) + $offset, $low($reference)), $high($reference))}]
        set error [expr {([raw::at $times $diff $here] - [raw::at $times $diff $there]) / $gain}]
        set peak [expr {max($peak, abs($error))}]
    }
    set result($slot) [expr {$peak * 1e3}]
    set worst [expr {max($worst, $result($slot))}]
}

raw::figure error_mv $worst
foreach slot $measured {
    raw::figure error_slot${slot}_mv $result($slot)
}
