source [file join [file dirname [info script]] rawfile.tcl]

set options [raw::options $argv {raw droop.raw start 0 hold 500e-6}]
set start [raw::number start [dict get $options start]]
set hold [raw::number hold [dict get $options hold]]
if {$hold <= 0} {
    raw::fail "--hold must be positive"
}

if {[catch {raw::load [raw::location [dict get $options raw]]} record]} {
    raw::fail $record
}
set times [raw::vector $record time]
set stores {}
foreach name [raw::names $record] {
    if {[string match store* [raw::bare $name]]} {
        lappend stores $name
    }
}
if {![llength $stores]} {
    raw::fail "[dict get $record path]: no store vector (holds [join [raw::names $record] {, }])"
}

# hold window
set first [raw::first_from $times $start]
if {$first >= [llength $times]} {
    raw::fail [format "%s: record ends at %.9g s, before the hold starts at %.9g s" \
        [dict get $record path] [lindex $times end] $start]
}
set begin [lindex $times $first]
if {[catch {raw::span $record $begin [expr {$begin + $hold}]} window]} {
    raw::fail $window
}
set end [lindex $window 1]

# worst vector, ties going to the falling one
set worst ""
foreach name $stores {
    set values [raw::vector $record $name]
    set droop [expr {[raw::at $times $values $end] - [lindex $values $first]}]
    if {$worst eq "" || abs($droop) > abs($worst) || (abs($droop) == abs($worst) && $droop < $worst)} {
        set worst $droop
    }
}

raw::figure droop_mv [expr {abs($worst) * 1e3}]
raw::figure droop_signed_mv [expr {$worst * 1e3}]
