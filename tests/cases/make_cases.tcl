# Writes the synthetic raw files in tests/cases/ that the measurement tests read.

set folder [file dirname [file normalize [info script]]]

# ngspice raw writer

proc write_raw {name format vectors args} {
    set points [llength [lindex $vectors 1]]
    set flags real
    set declared $points
    set cut 0
    foreach {key value} $args {
        switch -- $key {
            -flags {set flags $value}
            -declared {set declared $value}
            -cut {set cut $value}
        }
    }
    set count [expr {[llength $vectors] / 2}]

    set header "Title: [file rootname $name] test case\n"
    append header "Plotname: Transient Analysis\n"
    append header "Flags: $flags\n"
    append header "No. Variables: $count\n"
    append header "No. Points: $declared\n"
    append header "Variables:\n"
    set index 0
    foreach {variable values} $vectors {
        set type [expr {$index == 0 ? "time" : [string match v(* $variable] ? "voltage" : "notype"}]
        append header "\t$index\t$variable\t$type\n"
        incr index
    }

    set columns [lmap {variable values} $vectors {set values}]
    set rows {}
    for {set point 0} {$point < $points} {incr point} {
        lappend rows [lmap column $columns {lindex $column $point}]
    }

    if {$format eq "binary"} {
        set data "${header}Binary:\n"
        foreach row $rows {
            append data [binary format q* $row]
        }
    } else {
        set data "${header}Values:\n"
        set point 0
        foreach row $rows {
            set row [lassign $row t]
            append data [format " %d\t%.15e\n" $point $t]
            foreach value $row {
                append data [format "\t%.15e\n" $value]
            }
            append data \n
            incr point
        }
    }
    if {$cut > 0} {
        set data [string range $data 0 end-$cut]
    }

    set channel [open [file join $::folder $name] wb]
    puts -nonewline $channel $data
    close $channel
}

proc axis {step count} {
    set times {}
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {$index * $step}]
    }
    return $times
}

# droop

set times [axis 10e-6 61]
set fall [lmap t $times {expr {1.2 - 2.0 * $t}}]
set rise [lmap t $times {expr {0.9 + 2.0 * $t}}]
set steep [lmap t $times {expr {1.1 + 3.0 * $t}}]
set bias [lmap t $times {expr {0.6 - 400.0 * $t}}]
set kink [lmap t $times {expr {$t < 50e-6 ? 1.2 : 1.2 - 2.0 * ($t - 50e-6)}}]

write_raw droop_fall.raw binary [list time $times store $fall]
write_raw droop_fall_ascii.raw ascii [list time $times store $fall]
write_raw droop_rise.raw binary [list time $times v(store) $rise]
write_raw droop_kink.raw binary [list time $times store $kink]
write_raw droop_two.raw binary [list time $times store $fall v(store_row3) $steep v(bias) $bias]
write_raw droop_two_swapped.raw ascii [list time $times v(bias) $bias store_row3 $steep store $fall]
write_raw droop_nostore.raw binary [list time $times v(out) $fall]

# ripple: 16 us slots, slot 0 quiet, slots 1 to 3 with a 1 MHz sine of 4, 6 and 4 mV

set frame 16e-6
set times [axis 20e-9 3200]
set amplitudes {0 4e-3 6e-3 4e-3}
set phases {0 0 1.5707963267948966 3.141592653589793}
set diff {}
foreach t $times {
    set slot [expr {min(3, int(floor($t / $frame + 1e-9)))}]
    set local [expr {$t - $slot * $frame}]
    set base [expr {0.9 - 0.3 * exp(-$local / 1.5e-6) + 0.02 * $local / $frame}]
    set sine [expr {[lindex $amplitudes $slot] * sin(2 * 3.141592653589793 * 1e6 * $local + [lindex $phases $slot])}]
    lappend diff [expr {$base + $sine}]
}
write_raw ripple.raw binary [list time $times diff $diff]

# settle: first-order steps, 200 ns rising and 150 ns falling

set times [axis 5e-9 1001]
set rising [lmap t $times {expr {$t < 1e-6 ? 0.2 : 0.2 + 0.5 * (1 - exp(-($t - 1e-6) / 200e-9))}}]
set times_fall [axis 5e-9 501]
set falling [lmap t $times_fall {expr {$t < 0.5e-6 ? 0.9 : 0.3 + 0.6 * exp(-($t - 0.5e-6) / 150e-9)}}]
set flat [lmap t $times {expr {0.5 + 0.2e-3 * ($t > 1e-6)}}]

write_raw settle_rise.raw binary [list time $times v(out) $rising]
write_raw settle_fall.raw ascii [list time $times_fall out $falling]
write_raw settle_flat.raw binary [list time $times v(out) $flat]

# damaged records

write_raw truncated_binary.raw binary [list time $times v(out) $rising] -cut 4003
write_raw truncated_ascii.raw ascii [list time $times_fall out $falling] -cut 1000
write_raw short_block.raw binary [list time $times v(out) $rising] -declared 1002
write_raw garbled_header.raw binary [list time $times v(out) $rising] -declared many
write_raw complex.raw binary [list time $times v(out) $rising] -flags complex
write_raw nonfinite.raw binary [list time $times v(out) [lreplace $rising 500 500 NaN]]

set channel [open [file join $folder settle_fall.raw] rb]
set text [read $channel]
close $channel
set channel [open [file join $folder garbled_values.raw] wb]
puts -nonewline $channel [regsub {\t3\.[0-9]+e-01\n} $text "\t3.0000x0e-01\n"]
close $channel
