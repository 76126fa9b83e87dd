set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "sequencer_spice: $message"
    exit 1
}

if {[llength $argv] != 3} {
    fail "usage: tclsh flow/sequencer_spice.tcl FINAL.v FINAL.spef OUTPUT.spice"
}
lassign $argv verilog_file spef_file output_file

proc slurp {path} {
    if {[catch {
        set channel [open $path]
        set text [read $channel]
        close $channel
    } message]} {
        fail "cannot read $path: $message"
    }
    return $text
}

# net names as the testbenches spell them, with select.3 for select[3]
proc net_name {name} {
    set name [string trim [string map {\\ {}} $name]]
    regsub -all {\[(\d+)\]} $name {.\1} name
    if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
        fail "net '$name' has characters that ngspice would misread"
    }
    return $name
}

# pin order of every kit cell
set kit_spice [slurp $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
foreach {line cell pins} [regexp -all -inline -line {^\.subckt (sky130_fd_sc_hd__\S+) (.*)$} $kit_spice] {
    dict set kit_pins $cell [string trim $pins]
}

# ports in the order of the RTL, so that the benches keep their instance lines
set rtl [slurp $root/rtl/jamdel_sequencer.sv]
if {![regexp {module\s+jamdel_sequencer\s*\(([^;]*)\);} $rtl -> header]} {
    fail "rtl/jamdel_sequencer.sv has no module header"
}
set ports {}
foreach declaration [split $header ,] {
    if {![regexp {^\s*(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*$} $declaration -> direction high low name]} {
        fail "cannot read the port declaration '[string trim $declaration]'"
    }
    if {$high eq ""} {
        lappend ports $name
    } else {
        for {set bit $high} {$bit >= $low} {incr bit -1} {
            lappend ports $name.$bit
        }
    }
}

# instances of the routed netlist
set text [slurp $verilog_file]
if {![regexp {module\s+jamdel_sequencer\s*\(([^;]*)\);(.*)endmodule} $text -> port_names body]} {
    fail "$verilog_file has no module jamdel_sequencer"
}
set declared {}
foreach {line direction high low name} [regexp -all -inline -line {^\s*(input|output)\s+(?:\[(\d+):(\d+)\])?\s*(\w+)\s*;} $body] {
    if {$high eq ""} {
        lappend declared $name
    } else {
        for {set bit $high} {$bit >= $low} {incr bit -1} {
            lappend declared $name.$bit
        }
    }
}
if {[lsort $declared] ne [lsort $ports]} {
    fail "the ports of $verilog_file differ from the RTL's"
}

set instances {}
set named {}
set cells {}
set unconnected 0
foreach statement [split $body \;] {
    set statement [string trim $statement]
    if {$statement eq "" || [regexp {^(input|output|wire)\s} $statement]} {
        continue
    }
    if {![regexp {^(sky130_fd_sc_hd__\w+)\s+(\\\S+|\S+)\s*\((.*)\)$} $statement -> cell instance connections]} {
        fail "cannot read the statement '[string range $statement 0 80]'"
    }
    if {![dict exists $kit_pins $cell]} {
        fail "$cell is not a cell of the kit's spice netlist"
    }
    set pins {}
    foreach {match pin net} [regexp -all -inline {\.(\w+)\(\s*([^()]*?)\s*\)} $connections] {
        switch -- $net {
            "" { }
            1'b0 { dict set pins $pin avss }
            1'b1 { dict set pins $pin dvdd }
            default { dict set pins $pin [net_name $net] }
        }
    }
    set nets {}
    foreach pin [dict get $kit_pins $cell] {
        switch -- $pin {
            VPWR - VPB { lappend nets dvdd }
            VGND - VNB { lappend nets avss }
            default {
                if {[dict exists $pins $pin]} {
                    lappend nets [dict get $pins $pin]
                    dict unset pins $pin
                } else {
                    lappend nets unconnected_[incr unconnected]
                }
            }
        }
    }
    if {[dict size $pins]} {
        fail "$instance connects [join [dict keys $pins]], which $cell does not have"
    }
    # Flip-flops keep their register's name (Xframe_clock_3), which the row line check reads.
    set name [string map {\\ {} \[ _} [string trim $instance]]
    if {[string match sky130_fd_sc_hd__df* $cell]} {
        regsub {\$_DFF\w*$} $name {} name
    }
    set name X[regsub -all {[^A-Za-z0-9_]+} $name _]
    set name [string trimright $name _]
    if {[dict exists $named $name]} {
        fail "two instances are named $name"
    }
    dict set named $name 1
    lappend instances "$name [join $nets] $cell"
    dict set cells $cell 1
}

# every kit cell must be in the library list of the sign-off configuration
set configuration [slurp $root/signoff/jamdel.toml]
if {![regexp {\[library\]\s*cells\s*=\s*\[([^\]]*)\]} $configuration -> listed]} {
    fail "signoff/jamdel.toml has no \[library\] cells list"
}
set missing {}
foreach cell [lsort [dict keys $cells]] {
    if {[string first "\"$cell\"" $listed] < 0} {
        lappend missing $cell
    }
}
if {[llength $missing]} {
    fail "signoff/jamdel.toml does not list [join $missing {, }] in \[library\] cells"
}

# wire capacitance of each routed net, lumped to ground
set spef [slurp $spef_file]
if {![regexp -line {^\*C_UNIT\s+1\s+PF$} $spef]} {
    fail "$spef_file does not give capacitance in pF"
}
set names {}
foreach {line index name} [regexp -all -inline -line {^\*(\d+)\s+(\S+)$} [lindex [regexp -inline {\*NAME_MAP([^*]*(?:\*[0-9][^*]*)*)} $spef] 1]] {
    dict set names $index $name
}
set wires {}
foreach {line net cap} [regexp -all -inline -line {^\*D_NET\s+(\S+)\s+(\S+)} $spef] {
    if {[regexp {^\*(\d+)$} $net -> index]} {
        if {![dict exists $names $index]} {
            fail "$spef_file has no name for net $net"
        }
        set net [dict get $names $index]
    }
    set net [net_name $net]
    lappend wires $net $cap
}
if {![llength $wires]} {
    fail "$spef_file has no nets"
}

set output [open $output_file.new w]
puts $output "* jamdel_sequencer as routed by the stock flow, with lumped wire capacitance"
puts $output ".subckt jamdel_sequencer [join $ports] dvdd avss"
foreach instance $instances {
    puts $output $instance
}
set count 0
foreach {net cap} $wires {
    puts $output "Cwire[incr count] $net avss ${cap}p"
}
puts $output ".ends jamdel_sequencer"
close $output
file rename -force $output_file.new $output_file
