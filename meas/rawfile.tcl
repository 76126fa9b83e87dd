namespace eval raw {
    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# reporting

proc raw::fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

proc raw::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# command line

proc raw::options {arguments defaults} {
    set result $defaults
    while {[llength $arguments]} {
        set arguments [lassign $arguments flag]
        if {![regexp {^--([a-z]+)(=(.*))?$} $flag -> key inline value]} {
            fail "unexpected argument '$flag'"
        }
        if {$inline eq ""} {
            if {![llength $arguments]} {
                fail "option $flag needs a value"
            }
            set arguments [lassign $arguments value]
        }
        if {![dict exists $defaults $key]} {
            fail "unknown option --$key (known: --[join [dict keys $defaults] {, --}])"
        }
        dict set result $key $value
    }
    return $result
}

proc raw::number {option value} {
    variable decimal
    if {![regexp $decimal $value]} {
        fail "--$option wants a number, not '$value'"
    }
    return [expr {double($value)}]
}

proc raw::required {options key} {
    set value [dict get $options $key]
    if {$value eq ""} {
        fail "option --$key is required"
    }
    return $value
}

# the run folder holds the record unless the name is absolute
proc raw::location {name} {
    set folder .
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    }
    return [file join $folder $name]
}

# reader

proc raw::load {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path rb]
    set content [::read $channel]
    close $channel

    # header
    set position 0
    set format ""
    set header {}
    set names {}
    set listing 0
    while {$format eq ""} {
        set newline [string first \n $content $position]
        if {$newline < 0} {
            error "$path: garbled header, no Binary: or Values: line"
        }
        set line [string trimright [string range $content $position [expr {$newline - 1}]] \r]
        set position [expr {$newline + 1}]
        if {$listing && [regexp {^\s+([0-9]+)\s+(\S+)} $line -> index name]} {
            if {$index != [llength $names]} {
                error "$path: garbled header, variable $index out of order"
            }
            lappend names $name
        } elseif {[regexp {^(Binary|Values):\s*$} $line -> marker]} {
            set format [expr {$marker eq "Binary" ? "binary" : "ascii"}]
        } elseif {[regexp {^Variables:\s*$} $line]} {
            set listing 1
        } elseif {[regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*)$} $line -> key value]} {
            set listing 0
            dict set header $key [string trim $value]
        } elseif {[string trim $line] ne ""} {
            error "$path: garbled header line '[string range $line 0 40]'"
        }
    }

    foreach key {Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            error "$path: garbled header, no '$key:' line"
        }
    }
    set flags [string tolower [dict get $header Flags]]
    if {"complex" in $flags} {
        error "$path: complex data is not supported, only real transient records"
    }
    if {"real" ni $flags} {
        error "$path: garbled header, flags '$flags' are not real"
    }
    set count [dict get $header {No. Variables}]
    set points [dict get $header {No. Points}]
    if {![string is digit -strict $count] || ![string is digit -strict $points]} {
        error "$path: garbled header, variable or point count is not an integer"
    }
    set count [scan $count %d]
    set points [scan $points %d]
    if {$count < 1 || [llength $names] != $count} {
        error "$path: garbled header, lists [llength $names] variables but declares $count"
    }
    if {$points < 1} {
        error "$path: record holds no points"
    }
    if {[string tolower [lindex $names 0]] ne "time"} {
        error "$path: not a transient record, first variable is '[lindex $names 0]' instead of time"
    }

    # data
    set total [expr {$points * $count}]
    if {$format eq "binary"} {
        set available [expr {[string length $content] - $position}]
        if {$available < 8 * $total} {
            set whole [expr {$available / (8 * $count)}]
            error "$path: truncated, binary block holds $whole of $points points ($available of [expr {8 * $total}] bytes)"
        }
        binary scan $content @${position}q$total values
    } else {
        set tokens [regexp -all -inline {\S+} [string range $content $position end]]
        set stride [expr {$count + 1}]
        if {[llength $tokens] < $points * $stride} {
            set whole [expr {[llength $tokens] / $stride}]
            error "$path: truncated, holds $whole of $points points"
        }
        set values {}
        for {set point 0} {$point < $points} {incr point} {
            set first [expr {$point * $stride}]
            if {[lindex $tokens $first] ne $point} {
                error "$path: garbled data, point $point is labelled '[lindex $tokens $first]'"
            }
            lappend values {*}[lrange $tokens $first+1 $first+$count]
        }
        variable decimal
        set bad [lsearch -not -regexp $values $decimal]
        if {$bad >= 0} {
            set value [lindex $values $bad]
            if {[string first , $value] >= 0} {
                error "$path: complex data is not supported, only real transient records"
            }
            error "$path: garbled data, cannot parse '$value' at point [expr {$bad / $count}]"
        }
    }

    # columns
    set vectors {}
    set index 0
    foreach name $names {
        set column {}
        for {set position $index} {$position < $total} {incr position $count} {
            lappend column [lindex $values $position]
        }
        foreach value $column {
            if {[catch {expr {abs($value) > 1.7976931348623157e308}} infinite] || $infinite} {
                error "$path: non-finite value in $name"
            }
        }
        dict set vectors $name $column
        incr index
    }
    set previous -Inf
    set point 0
    foreach t [dict get $vectors [lindex $names 0]] {
        if {$t < $previous} {
            error "$path: garbled data, time runs backwards at point $point"
        }
        set previous $t
        incr point
    }

    return [dict create path $path format $format names $names points $points \
        title [expr {[dict exists $header Title] ? [dict get $header Title] : ""}] \
        vectors $vectors]
}

proc raw::names {record} {
    return [dict get $record names]
}

# bare name of a vector: ngspice writes voltage-typed vectors made with let as v(name)
proc raw::bare {name} {
    if {[regexp {^[vV]\((.*)\)$} $name -> inner]} {
        return $inner
    }
    return $name
}

proc raw::vector {record name} {
    set vectors [dict get $record vectors]
    foreach candidate [list $name "v($name)"] {
        if {[dict exists $vectors $candidate]} {
            return [dict get $vectors $candidate]
        }
    }
    error "[dict get $record path]: no variable '$name' (holds [join [dict get $record names] {, }])"
}

# time axis

proc raw::first_from {times t} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $t} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

proc raw::at {times values t} {
    set last [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $last]} {
        error "time $t s lies outside the record"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    if {$t1 == $t0} {
        return [lindex $values $high]
    }
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# ngspice can end a run a rounding step short of the stop time (a 10u run ends
# at 9.999999999999999e-06), so window edges within a part per billion of the
# window length are pulled onto the record instead of being refused
proc raw::span {record from to} {
    set times [vector $record time]
    set first [lindex $times 0]
    set last [lindex $times end]
    set slack [expr {1e-9 * abs($to - $from)}]
    if {$from < $first - $slack || $to > $last + $slack} {
        error [format "%s: window %.9g to %.9g s lies outside the record (%.9g to %.9g s)" \
            [dict get $record path] $from $to $first $last]
    }
    return [list [expr {max($from, $first)}] [expr {min($to, $last)}]]
}
