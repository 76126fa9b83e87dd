set usage "usage: tclsh benches/ripple_table.tcl LOG BENCH PARAMETER VALUES PHASES"
if {[llength $argv] != 5} {
    puts stderr $usage
    exit 2
}
lassign $argv log bench parameter values phases
set values [split $values ,]
set phases [split $phases ,]

set paths {0 "all supplies" 1 pixels 2 "bias block" 3 amplifier 4 "switch cell" 5 "row drivers"}

if {[catch {open $log} channel]} {
    puts stderr "ripple_table: $channel"
    exit 1
}
set text [read $channel]
close $channel

# error of each run, from the figure lines of signoff sim
foreach line [split $text \n] {
    if {![regexp "^$bench tt (\[^:\]*): (.*)\$" $line -> settings figures]} {
        continue
    }
    set run {}
    foreach setting [split $settings] {
        if {[regexp {^(\w+)=(\S+)$} $setting -> name number] && [string is double -strict $number]} {
            dict set run $name $number
        }
    }
    if {![dict exists $run $parameter] || ![dict exists $run ripple_phase]} {
        continue
    }
    if {[regexp {(?:^|, )error_mv=([-+.0-9eE]+)(?:,|$)} $figures -> error]} {
        set key [list [expr {double([dict get $run $parameter])}] [expr {double([dict get $run ripple_phase])}]]
        set result($key) $error
    }
}

proc label {parameter value paths} {
    if {$parameter eq "ripple_frequency"} {
        return [format %g [expr {$value / 1e6}]]
    }
    if {$parameter eq "ripple_path" && [dict exists $paths [expr {int($value)}]]} {
        return [dict get $paths [expr {int($value)}]]
    }
    return $value
}

# table
set heading [expr {$parameter eq "ripple_frequency" ? "MHz" : "supply"}]
set line [format %-12s $heading]
foreach phase $phases {
    append line [format %9s "$phase deg"]
}
append line [format %9s worst]
puts "worst ripple error in mV, input-referred, at tt"
puts $line

set missing 0
foreach value $values {
    set line [format %-12s [label $parameter $value $paths]]
    set worst ""
    foreach phase $phases {
        set key [list [expr {double($value)}] [expr {double($phase)}]]
        if {[info exists result($key)]} {
            append line [format %9.3f $result($key)]
            if {$worst ne "failed" && ($worst eq "" || $result($key) > $worst)} {
                set worst $result($key)
            }
        } else {
            append line [format %9s failed]
            set worst failed
            incr missing
        }
    }
    if {$worst eq "failed"} {
        append line [format %9s failed]
    } else {
        append line [format %9.3f $worst]
    }
    puts $line
}

if {$missing > 0} {
    puts stderr "ripple_table: no error_mv from $missing runs, see $log"
    exit 1
}
