interp create reader
reader eval [list source [file join $root meas rawfile.tcl]]

# ngspice print listing, as columns by name
proc listing {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    set columns {}
    foreach line [split $text \n] {
        if {[regexp {^Index\s+(.*)$} $line -> heading]} {
            set names [regexp -all -inline {\S+} $heading]
        } elseif {[regexp {^[0-9]+\t} $line]} {
            foreach name $names value [lrange [regexp -all -inline {\S+} $line] 1 end] {
                dict lappend columns $name $value
            }
        }
    }
    return $columns
}

proc agree {record columns} {
    if {![dict size $columns]} {
        return "empty print listing"
    }
    set problems {}
    dict for {name expected} $columns {
        set found [reader eval [list raw::vector $record $name]]
        if {[llength $found] != [llength $expected]} {
            lappend problems "$name holds [llength $found] points, print shows [llength $expected]"
            continue
        }
        foreach a $found b $expected {
            if {abs($a - $b) > 1e-14 * max(abs($a), abs($b))} {
                lappend problems "$name: $a against $b"
                break
            }
        }
    }
    return [join $problems {; }]
}

test reader_ngspice_binary {
    set record [reader eval [list raw::load [file join $cases ngspice_rc_binary.raw]]]
    agree $record [listing [file join $cases ngspice_rc_print.txt]]
}

test reader_ngspice_ascii {
    set record [reader eval [list raw::load [file join $cases ngspice_rc_ascii.raw]]]
    agree $record [listing [file join $cases ngspice_rc_print.txt]]
}

test reader_voltage_names {
    set record [reader eval [list raw::load [file join $cases ngspice_rc_binary.raw]]]
    set names [reader eval [list raw::names $record]]
    if {$names ne {time v(out) store v(store_row3)}} {
        return "names $names"
    }
    if {[lindex [reader eval [list raw::vector $record store_row3]] end] != 1.0} {
        return "store_row3 does not end at 1 V"
    }
    return ""
}

test reader_binary_matches_ascii {
    set binary [reader eval [list raw::load [file join $cases droop_fall.raw]]]
    set ascii [reader eval [list raw::load [file join $cases droop_fall_ascii.raw]]]
    agree $binary [dict get $ascii vectors]
}

test reader_interpolation {
    set times {0.0 1.0 3.0}
    set values {1.0 2.0 -2.0}
    set found [lmap t {0.0 0.5 1.0 2.0 3.0} {reader eval [list raw::at $times $values $t]}]
    if {$found ne {1.0 1.5 2.0 0.0 -2.0}} {
        return "interpolated $found"
    }
    if {![catch {reader eval [list raw::at $times $values 3.5]}]} {
        return "no error beyond the record"
    }
    return ""
}

# damaged records, for the reader and for every measurement

set damaged {
    truncated_binary.raw truncated
    truncated_ascii.raw truncated
    short_block.raw truncated
    garbled_header.raw garbled
    garbled_values.raw garbled
    complex.raw {complex data is not supported}
    nonfinite.raw non-finite
    absent.raw {no such file}
}
set minimal {
    droop {}
    ripple {--frame 16e-6 --reference 0 --measured 1 --window 9.6e-6,14.4e-6}
    settle {--step 1e-6}
}

foreach {file pattern} $damaged {
    test reader_refuses_[file rootname $file] [list apply {{path pattern} {
        if {![catch {reader eval [list raw::load $path]} message]} {
            return "read without complaint"
        }
        if {![regexp -nocase -- $pattern $message]} {
            return "message '$message' does not match '$pattern'"
        }
        return ""
    }} [file join $cases $file] $pattern]
    foreach {script arguments} $minimal {
        test ${script}_refuses_[file rootname $file] [list refusal $script [list --raw $file {*}$arguments] $pattern]
    }
}
