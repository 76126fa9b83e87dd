source [file join [file dirname [info script]] rawfile.tcl]

set options [raw::options $argv {raw settle.raw step "" end "" tolerance 0.002}]
set step [raw::number step [raw::required $options step]]
set tolerance [raw::number tolerance [dict get $options tolerance]]
if {$tolerance <= 0 || $tolerance >= 1} {
    raw::fail "--tolerance must lie between 0 and 1"
}

if {[catch {raw::load [raw::location [dict get $options raw]]} record]} {
    raw::fail $record
}
if {[catch {raw::vector $record out} out]} {
    raw::fail $out
}
set times [raw::vector $record time]
set path [dict get $record path]
if {[dict get $options end] eq ""} {
    set end [lindex $times end]
} else {
    set end [raw::number end [dict get $options end]]
}

# window
set average 100e-9
if {$end - $average <= $step} {
    raw::fail [format "--end %.9g s leaves less than 100 ns after the step at %.9g s" $end $step]
}
if {[catch {raw::span $record $step $end} window]} {
    raw::fail $window
}
set end [lindex $window 1]
set before [expr {[raw::first_from $times $step] - 1}]
if {$before < 0} {
    raw::fail [format "%s: record starts at %.9g s, not before the step" $path [lindex $times 0]]
}
set initial [lindex $out $before]

# final value, averaged over the last 100 ns
set from [expr {$end - $average}]
set first [raw::first_from $times $from]
set last [raw::first_from $times $end]
set instants [list $from {*}[lrange $times $first $last-1] $end]
set area 0.0
set previous ""
foreach t $instants {
    set value [raw::at $times $out $t]
    if {$previous ne ""} {
        set area [expr {$area + 0.5 * ($value + $previous) * ($t - $earlier)}]
    }
    set previous $value
    set earlier $t
}
set final [expr {$area / $average}]

set swing [expr {$final - $initial}]
if {abs($swing) < 1e-3} {
    raw::fail [format "output moves %.3g mV across the step, too little to time" [expr {$swing * 1e3}]]
}
set band [expr {$tolerance * abs($swing)}]

# last exit from the band
set first [raw::first_from $times $step]
set instants [list $step {*}[lrange $times $first $last-1] $end]
set errors [lmap t $instants {expr {[raw::at $times $out $t] - $final}}]
set outside -1
set index 0
foreach error $errors {
    if {abs($error) > $band} {
        set outside $index
    }
    incr index
}
if {$outside < 0} {
    raw::fail [format "output is already inside the band at the step, so --step %.9g s is late" $step]
}
if {$outside == [llength $errors] - 1} {
    raw::fail [format "output is still outside the %.3g mV band at %.9g s" [expr {$band * 1e3}] $end]
}
set t0 [lindex $instants $outside]
set t1 [lindex $instants $outside+1]
set e0 [lindex $errors $outside]
set e1 [lindex $errors $outside+1]
set edge [expr {$e0 > 0 ? $band : -$band}]
set crossing [expr {$t0 + ($t1 - $t0) * ($e0 - $edge) / ($e0 - $e1)}]

raw::figure settle_us [expr {($crossing - $step) * 1e6}]
raw::figure step_v $swing
