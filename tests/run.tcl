set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases]
set passed 0
set failed 0

# results

proc miss {name detail} {
    incr ::failed
    puts "FAIL $name: $detail"
}

# a test body returns an empty string when it passes and a description of the miss otherwise
proc test {name body} {
    set code [catch {uplevel #0 $body} result]
    if {$code != 0 && $code != 2} {
        miss $name "error: $result"
    } elseif {$result ne ""} {
        miss $name $result
    } else {
        incr ::passed
        puts "pass $name"
    }
}

# running a measurement

proc measure {script arguments} {
    set ::env(SIGNOFF_DIR) $::cases
    lassign [chan pipe] errorRead errorWrite
    set command [list [info nameofexecutable] [file join $::root meas $script.tcl] {*}$arguments 2>@ $errorWrite]
    set channel [open |$command r]
    close $errorWrite
    set output [read $channel]
    set code 0
    if {[catch {close $channel} message details]} {
        lassign [dict get $details -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : -1}]
    }
    set errors [read $errorRead]
    close $errorRead
    set figures {}
    foreach {line name value} [regexp -all -line -inline {^(\S+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return [dict create code $code output $output errors $errors figures $figures]
}

# expected is a list of figure, value and absolute tolerance
proc figures {script arguments expected} {
    set run [measure $script $arguments]
    if {[dict get $run code] != 0} {
        return "exit [dict get $run code]: [string trim [dict get $run errors]]"
    }
    set problems {}
    foreach {name value tolerance} $expected {
        if {![dict exists $run figures $name]} {
            lappend problems "no $name"
            continue
        }
        set found [dict get $run figures $name]
        if {![string is double -strict $found] || abs($found - $value) > $tolerance} {
            lappend problems "$name = $found, expected $value within $tolerance"
        }
    }
    return [join $problems {; }]
}

proc refusal {script arguments pattern} {
    set run [measure $script $arguments]
    set errors [string trim [dict get $run errors]]
    set problems {}
    if {[dict get $run code] == 0} {
        lappend problems "exit 0"
    }
    if {[regexp -line {^\S+ = } [dict get $run output]]} {
        lappend problems "printed a figure"
    }
    if {$errors eq "" || [llength [split $errors \n]] != 1} {
        lappend problems "message is not one line: '$errors'"
    } elseif {![regexp -nocase -- $pattern $errors]} {
        lappend problems "message '$errors' does not match '$pattern'"
    }
    return [join $problems {; }]
}

# every test file, a file that does not load counts as a miss

cd $root
foreach file [lsort [glob -nocomplain -directory $tests *.test]] {
    if {[catch {source $file} message]} {
        miss [file tail $file] "does not load: $message"
    }
}
if {$passed + $failed == 0} {
    miss run.tcl "no tests found"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
