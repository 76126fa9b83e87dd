set build build/layout

# transistor rows, top to bottom
# island: model w l {diffusion contacts, left to right} {gates}
# Patterns give each finger west to east, with D a dummy and | a gap between islands.
# mirror      D AABBBBAA D, A on top1 and B on top2
# pcascode    D | AA | BB | BB | AA | CC | E | D, A top1 to mirror, B top2 to out, C and E the vcp bias
# tail        D | TTTTRRNNTTTT | V | D, T the tail, R the ibias diode, N and V the vbn and vcn sources
# pair_upper  D BBAAAABB D, over
# pair_lower  D AABBBBAA D, a common-centroid quad of A on inp and B on inn in the tail's own well
set pmos_rows {
    {mirror avdd {
        {pfet_01v8 3 1 {avdd avdd top1 avdd top2 avdd top2 avdd top1 avdd avdd}
            {avdd mirror mirror mirror mirror mirror mirror mirror mirror avdd}}
    }}
    {pcascode avdd {
        {pfet_01v8 6 1 {avdd avdd} {avdd}}
        {pfet_01v8 6 1 {top1 mirror top1} {vcp vcp}}
        {pfet_01v8 6 1 {top2 out top2} {vcp vcp}}
        {pfet_01v8 6 1 {top2 out top2} {vcp vcp}}
        {pfet_01v8 6 1 {top1 mirror top1} {vcp vcp}}
        {pfet_01v8 6 1 {pcas vcp pcas} {vcp vcp}}
        {pfet_01v8 1.75 1 {avdd pcas} {vcp}}
        {pfet_01v8 6 1 {avdd avdd} {avdd}}
    }}
    {tail avdd {
        {pfet_01v8_lvt 4 2 {avdd avdd} {avdd}}
        {pfet_01v8_lvt 4 2 {avdd tail avdd tail avdd ibias avdd vbn avdd tail avdd tail avdd}
            {ibias ibias ibias ibias ibias ibias ibias ibias ibias ibias ibias ibias}}
        {pfet_01v8_lvt 4 2 {avdd vcn} {ibias}}
        {pfet_01v8_lvt 4 2 {avdd avdd} {avdd}}
    }}
    {pair_upper tail {
        {pfet_01v8_lvt 7.5 1.25 {tail tail fold2 tail fold1 tail fold1 tail fold2 tail tail}
            {tail inn inn inp inp inp inp inn inn tail}}
    }}
    {pair_lower tail {
        {pfet_01v8_lvt 7.5 1.25 {tail tail fold1 tail fold2 tail fold2 tail fold1 tail tail}
            {tail inp inp inn inn inn inn inp inp tail}}
    }}
}

# ncascode    D | A | B | B | A | CC | EE | F | D, A fold1 to mirror, B fold2 to out, C, E and F the bias
# sink_upper  D AABBBBAA D, over
# sink_lower  D BBAAAABB D, a common-centroid quad of A on fold1 and B on fold2
# nbias       D CCPPCC D, C on nbiasc and P on vcp
set nmos_rows {
    {ncascode avss {
        {nfet_01v8 4 1.5 {avss avss} {avss}}
        {nfet_01v8 4 1.5 {fold1 mirror} {vcn}}
        {nfet_01v8 4 1.5 {fold2 out} {vcn}}
        {nfet_01v8 4 1.5 {fold2 out} {vcn}}
        {nfet_01v8 4 1.5 {fold1 mirror} {vcn}}
        {nfet_01v8 8 1.5 {nbiasc vbn nbiasc} {vcn vcn}}
        {nfet_01v8 4 1.5 {ncas vcn ncas} {vcn vcn}}
        {nfet_01v8 1 2 {avss ncas} {vcn}}
        {nfet_01v8 4 1.5 {avss avss} {avss}}
    }}
    {sink_upper avss {
        {nfet_01v8 10 4 {avss avss fold1 avss fold2 avss fold2 avss fold1 avss avss}
            {avss vbn vbn vbn vbn vbn vbn vbn vbn avss}}
    }}
    {sink_lower avss {
        {nfet_01v8 10 4 {avss avss fold2 avss fold1 avss fold1 avss fold2 avss avss}
            {avss vbn vbn vbn vbn vbn vbn vbn vbn avss}}
    }}
    {nbias avss {
        {nfet_01v8 8 4 {avss avss nbiasc avss vcp avss nbiasc avss avss}
            {avss vbn vbn vbn vbn vbn vbn avss}}
    }}
}

# metal3 trunks of each column in the channel between them, west to east
# A net of both columns has a trunk on each side, and the two are joined on metal4 above the rows.
set trunks {
    west {avdd ibias top1 top2 inp inn tail mirror vcp out fold1 fold2 vbn vcn}
    east {mirror vcp out fold1 fold2 vbn vcn nbiasc avss}
}
# ports on trunks, at the top or bottom edge
set ports {avdd top ibias top out top inp bottom inn bottom avss bottom}

# capacitor array, 5 x 5 units
# C_f is the centre unit, the 8 C_in units surround it and the 16 dummies form the outer ring.
# A 10 um pitch keeps each bottom plate 1.34 um from the next unit's cap (capm.11). In y, 9 um
# leaves 0.5 um (met4.2) between the summing-node rows and the met4 of the bottom plate contacts.
set unit_size 6.92
set pitch_x 10.0
set pitch_y 9.0

# microns to internal units (0.005 um)
proc at {x} {
    return [expr {round($x * 200)}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [at $x0] [at $y0] [at $x1] [at $y1]
    paint $layer
}

# 0.17 um contact (mcon.1), met1 enclosing it by 0.045 um and by 0.06 um at the ends (met1.4, met1.5)
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
}

# Magic draws via1 0.26 um wide, the cut with its via.4a enclosure. The pads add 0.05 um along the
# stub on met1 and along the bus on met2 (via.5a, met2.5).
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.15}] [expr {$x + 0.18}] [expr {$y + 0.15}]
}

# 0.28 um in Magic (via2.1a with via2.4), the met2 pad adding 0.06 um along the bus (via2.4a) and the
# met3 pad 0.06 um all round (met3.4)
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# 0.32 um in Magic (via3.1 with via3.4), with 0.4 um pads on met3 and met4 (via3.5, met4.3)
proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# The generators always draw at the origin, so every device is drawn there, where the layout
# leaves room, and then moved into place.
proc generate {device params x y} {
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]

    # the largest device fits within 90 um of the origin, where nothing else is drawn
    box values [at -90] [at -90] [at 90] [at 90]
    select area *
    move e [format %.3fum $x]
    move n [format %.3fum $y]
    select clear
}

# Each finger takes its gate length and one 0.29 um contact strip, twice the generator's 0.145 um
# from gate to contact centre (gate_to_diffcont), and the island takes one strip more.
proc island_half {island} {
    lassign $island model w l contacts gates
    return [expr {[llength $gates] * ($l + 0.29) / 2.0 + 0.145}]
}

# Islands are 0.6 um apart and 0.9 um from the ring's centre line at each end, clear of the
# 0.27 um diffusion spacing (diff/tap.3).
proc row_width {row} {
    set width 1.2
    foreach island [lindex $row 2] {
        set width [expr {$width + 2 * [island_half $island] + 0.6}]
    }
    return $width
}

# one row of islands with its tap ring, m1 stubs and m2 buses out to the trunks
proc draw_row {row side x0 ytop} {
    global trunk_x buses
    lassign $row name well islands
    set pmos [string match p* [lindex $islands 0 0]]
    # gate to poly contact, and gate centre above the generator's origin with the contact below
    # The contact's edge keeps 0.235 um from p-diffusion (licon.9 with psdm.5a) and 0.19 um from
    # n-diffusion (licon.14). The generator centres the device from 0.13 um above the diffusion
    # (poly.8) down to 0.165 um below the contact's centre, so the gate centre sits half the
    # difference above the origin.
    set poly_contact [expr {$pmos ? 0.32 : 0.275}]
    set gate_offset [expr {$pmos ? 0.18 : 0.155}]

    # bus order
    set drains {}
    set gates {}
    set widest 0
    foreach island $islands {
        lassign $island model w l contacts gate_nets
        foreach net $contacts {if {$net ni $drains} {lappend drains $net}}
        foreach net $gate_nets {if {$net ni $gates} {lappend gates $net}}
        set widest [expr {max($widest, $w)}]
    }

    # heights above the diffusion bottom
    # The ring runs 0.85 um beyond the widest diffusion (diff/tap.3) and beyond the gate contacts
    # (licon.14, licon.9, poly.5). Buses start 0.8 um past the ring at a 0.5 um pitch (met2.2).
    set ring_top [expr {$widest + 0.85}]
    set ring_bottom [expr {-$poly_contact - 0.85}]
    set top [expr {$ring_top + 0.8 + 0.5 * [llength $drains]}]
    set base [expr {$ytop - $top}]

    # islands
    set x [expr {$x0 + 0.9}]
    set stubs {}
    foreach island $islands {
        lassign $island model w l contacts gate_nets
        set nf [llength $gate_nets]
        set pitch [expr {$l + 0.29}]
        set half [island_half $island]
        set xc [expr {$x + $half}]
        generate sky130_fd_pr__$model [list w $w l $l nf $nf guard 0 topc 0 botc 1] \
            $xc [expr {$base + $w / 2.0 - $gate_offset}]

        # stub ends, 0.2 um inside each drain contact's met1 and on each poly contact
        for {set j 0} {$j <= $nf} {incr j} {
            lappend stubs [list drain [lindex $contacts $j] \
                [expr {$xc + ($j - $nf / 2.0) * $pitch}] [expr {$base + $w - 0.2}]]
        }
        for {set k 0} {$k < $nf} {incr k} {
            lappend stubs [list gate [lindex $gate_nets $k] \
                [expr {$xc + ($k - ($nf - 1) / 2.0) * $pitch}] [expr {$base - $poly_contact}]]
        }
        set x [expr {$x + 2 * $half + 0.6}]
    }

    # ring line 0.9 um past the last island, as at the first
    set x1 [expr {$x + 0.3}]

    # tap ring
    if {$pmos} {
        set ring_params {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set ring_params {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    set yt [expr {$base + $ring_top}]
    set yb [expr {$base + $ring_bottom}]
    set xm [at [expr {($x0 + $x1) / 2.0}]]
    set ym [at [expr {($yt + $yb) / 2.0}]]
    box values $xm $ym $xm $ym
    sky130::guard_ring [expr {$x1 - $x0}] [expr {$yt - $yb}] [dict merge $sky130::ruleset $ring_params]

    # stubs, with the ring tied where its own net crosses it
    # Each stub is as wide as the via1 pad and ends flush with it.
    set spans {}
    foreach stub $stubs {
        lassign $stub kind net x y
        if {$kind eq "drain"} {
            set bus [expr {$base + $ring_top + 0.8 + 0.5 * [lsearch $drains $net]}]
            rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$bus + 0.18}]
            if {$net eq $well} {mcon $x $yt}
        } else {
            set bus [expr {$base + $ring_bottom - 0.8 - 0.5 * [lsearch $gates $net]}]
            rect m1 [expr {$x - 0.13}] [expr {$bus - 0.18}] [expr {$x + 0.13}] $y
            if {$net eq $well} {mcon $x $yb}
        }
        via1 $x $bus
        dict lappend spans "$net $bus" $x
    }

    # buses
    dict for {key xs} $spans {
        lassign $key net bus
        if {[dict exists $trunk_x $side $net]} {
            set x [dict get $trunk_x $side $net]
            lappend xs $x
            via2 $x $bus
            dict lappend buses [list $side $net] $bus
        }

        # 0.3 um buses, reaching over the end pads
        set west [tcl::mathfunc::min {*}$xs]
        set east [tcl::mathfunc::max {*}$xs]
        rect m2 [expr {$west - 0.2}] [expr {$bus - 0.15}] [expr {$east + 0.2}] [expr {$bus + 0.15}]
    }
    # rows of one well are placed so that their wells join
    # The well reaches 0.5 um past the row on every side, so rows 1 um apart share it.
    set bottom [expr {$base + $ring_bottom - 0.8 - 0.5 * [llength $gates]}]
    if {$pmos} {
        rect nwell [expr {$x0 - 0.5}] [expr {$bottom - 0.5}] [expr {$x1 + 0.5}] [expr {$ytop + 0.5}]
    }
    return $bottom
}

# one 100 fF unit with its centre at x y
# The generator centres the cap together with its bottom plate contact, which lies to the east, so
# it is placed 0.73 um east of the unit's centre.
proc unit {x y} {
    global unit_size
    generate sky130_fd_pr__cap_mim_m3_1 [list w $unit_size l $unit_size] [expr {$x + 0.73}] $y
}

load jamdel_amplifier
drc off
snap internal

# channel
# The channel at x = 200 um and the rows from y = 500 um stay clear of the generators' box at the
# origin. Trunks are 0.4 um wide at a 0.9 um pitch (met3.2) and 0.6 um in from the channel's sides.
set trunk_x {}
set buses {}
set channel 200.0
set x [expr {$channel + 0.6}]
dict for {side nets} $trunks {
    foreach net $nets {
        dict set trunk_x $side $net $x
        set x [expr {$x + 0.9}]
    }
}
set channel_east [expr {$x - 0.3}]

# pmos column west of the channel, nmos column east of it
# Both columns keep 1 um from the channel and 1 um between rows.
set y_pmos 500.0
set well avdd
foreach row $pmos_rows {
    if {[lindex $row 1] ne $well} {
        # wells of different nets stay 1.27 um apart (nwell.2a)
        set y_pmos [expr {$y_pmos - 2.0}]
        set well [lindex $row 1]
    }
    set y_pmos [expr {[draw_row $row west [expr {$channel - 1.0 - [row_width $row]}] $y_pmos] - 1.0}]
}
set y_nmos 500.0
set east 0
foreach row $nmos_rows {
    set y_nmos [expr {[draw_row $row east [expr {$channel_east + 1.0}] $y_nmos] - 1.0}]
    set east [expr {max($east, $channel_east + 1.0 + [row_width $row])}]
}
set y_rows [expr {min($y_pmos, $y_nmos)}]

# capacitor array east of the rows, C_f at the centre
# The avss bus runs 1.5 um below the lowest row. The first column sits 7 um east of the nmos rows,
# so the plates keep 3.3 um from them, and the first row 4.5 um above the bus, which keeps the bus
# via2 0.94 um from the corner cap (capm.8).
# On an active unit the via2 sits between the cap's edge and the plate's via3 column, 0.44 um from
# the cap (capm.8), and 1 um met4 straps run from the top plate to the summing-node rows. On a dummy,
# met4 runs from the top plate onto the via3 column, and 4 um met3 links reach 0.12 to 0.16 um into
# the plates of the next ring units.
set avss_y [expr {$y_rows - 0.5}]
set ax [expr {$east + 7.0}]
set ay [expr {$avss_y + 4.5}]
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
        set cx [expr {$ax + $c * $pitch_x}]
        set cy [expr {$ay + $r * $pitch_y}]
        unit $cx $cy
        if {$r in {1 2 3} && $c in {1 2 3}} {
            # same plate connections on every active unit
            via2 [expr {$cx + 4.0}] $cy
            rect m4 [expr {$cx - 0.5}] [expr {$cy + 3.0}] [expr {$cx + 0.5}] [expr {$cy + 4.5}]
            rect m4 [expr {$cx - 0.5}] [expr {$cy - 4.5}] [expr {$cx + 0.5}] [expr {$cy - 3.0}]
        } else {
            # dummy, plates shorted
            rect m4 [expr {$cx + 3.0}] [expr {$cy - 1.0}] [expr {$cx + 4.8}] [expr {$cy + 1.0}]
            if {$r in {0 4} && $c < 4} {
                rect m3 [expr {$cx + 5.0}] [expr {$cy - 2.0}] [expr {$cx + $pitch_x - 3.5}] [expr {$cy + 2.0}]
            }
            if {$c in {0 4} && $r < 4} {
                rect m3 [expr {$cx - 2.0}] [expr {$cy + 3.5}] [expr {$cx + 2.0}] [expr {$cy + $pitch_y - 3.5}]
            }
        }
    }
}
set x1 [expr {$ax + $pitch_x}]
set x3 [expr {$ax + 3 * $pitch_x}]
set y1 [expr {$ay + $pitch_y}]
set y2 [expr {$ay + 2 * $pitch_y}]
set y3 [expr {$ay + 3 * $pitch_y}]

# port edge 1.1 um east of the last column's plate contacts, with 0.4 um label boxes inside it
set xe [expr {$ax + 4 * $pitch_x + 6.2}]

# summing node, top plates
# 0.8 um met4 rows between the unit rows, covering the straps of columns 1 to 3
for {set r 0} {$r < 4} {incr r} {
    set yc [expr {$ay + $r * $pitch_y + $pitch_y / 2.0}]
    rect m4 [expr {$x1 - 0.5}] [expr {$yc - 0.4}] [expr {$x3 + 0.5}] [expr {$yc + 0.4}]
}
set yc [expr {$y2 + $pitch_y / 2.0}]
rect m4 $x3 [expr {$yc - 0.4}] $xe [expr {$yc + 0.4}]
box values [at [expr {$xe - 0.4}]] [at [expr {$yc - 0.4}]] [at $xe] [at [expr {$yc + 0.4}]]
label sum c metal4

# input plates
# 0.4 um met2 through the C_in via2s, a frame round the centre unit
rect m2 [expr {$x1 + 3.8}] [expr {$y1 - 0.2}] $xe [expr {$y1 + 0.2}]
rect m2 [expr {$x1 + 3.8}] [expr {$y3 - 0.2}] [expr {$x3 + 4.2}] [expr {$y3 + 0.2}]
rect m2 [expr {$x1 + 3.8}] [expr {$y1 - 0.2}] [expr {$x1 + 4.2}] [expr {$y3 + 0.2}]
rect m2 [expr {$x3 + 3.8}] [expr {$y1 - 0.2}] [expr {$x3 + 4.2}] [expr {$y3 + 0.2}]
box values [at [expr {$xe - 0.4}]] [at [expr {$y1 - 0.2}]] [at $xe] [at [expr {$y1 + 0.2}]]
label cin c metal2

# feedback plate, out under the array on metal1
# The C_in frame encloses the centre via2 on met2, so cf drops to met1 through a via1 set 0.8 um east
# of the via2 rather than stacked on it.
set xf [expr {$ax + 2 * $pitch_x + 4.0}]
rect m2 [expr {$xf - 0.2}] [expr {$y2 - 0.15}] [expr {$xf + 1.0}] [expr {$y2 + 0.15}]
via1 [expr {$xf + 0.8}] $y2
rect m1 [expr {$xf + 0.8}] [expr {$y2 - 0.2}] $xe [expr {$y2 + 0.2}]
box values [at [expr {$xe - 0.4}]] [at [expr {$y2 - 0.2}]] [at $xe] [at [expr {$y2 + 0.2}]]
label cf c metal1

# dummy ring to avss
# met3 from the bus 0.26 um into the corner dummy's plate
set x [dict get $trunk_x east avss]
via2 $x $avss_y
via2 $ax $avss_y
rect m2 $x [expr {$avss_y - 0.15}] $ax [expr {$avss_y + 0.15}]
rect m3 [expr {$ax - 0.2}] [expr {$avss_y - 0.2}] [expr {$ax + 0.2}] [expr {$ay - 3.4}]
dict lappend buses {east avss} $avss_y

# jumpers between the two trunks of a net
# 1 um above the rows, 0.4 um wide at a 0.8 um pitch (met4.2)
set y 501.0
foreach net [dict get $trunks west] {
    if {$net in [dict get $trunks east]} {
        set west [dict get $trunk_x west $net]
        set east [dict get $trunk_x east $net]
        via3 $west $y
        via3 $east $y
        rect m4 [expr {$west - 0.2}] [expr {$y - 0.2}] [expr {$east + 0.2}] [expr {$y + 0.2}]
        dict lappend buses [list west $net] $y
        dict lappend buses [list east $net] $y
        set y [expr {$y + 0.8}]
    }
}

# trunks, with the ports at the top and bottom edges
# The top edge lies 1.8 um above the last jumper and the bottom edge 1 um below the avss bus.
set edges [dict create top [expr {$y + 1.0}] bottom [expr {$avss_y - 1.0}]]
dict for {key heights} $buses {
    lassign $key side net
    set x [dict get $trunk_x $side $net]
    if {[dict exists $ports $net]} {
        set edge [dict get $ports $net]
        set ports [dict remove $ports $net]
        set y [dict get $edges $edge]
        lappend heights $y

        # labels of neighbouring trunks are staggered to keep them readable
        set offset [expr {round(($x - $channel) / 0.9) % 2 ? 3.6 : 0.4}]
        set y [expr {$edge eq "top" ? $y - $offset : $y + $offset}]
        box values [at [expr {$x - 0.2}]] [at [expr {$y - 0.2}]] [at [expr {$x + 0.2}]] [at [expr {$y + 0.2}]]
        label $net c metal3
    }
    set low [tcl::mathfunc::min {*}$heights]
    set high [tcl::mathfunc::max {*}$heights]
    rect m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
}

# lower left corner to the origin
# The selection runs from 0.5 um outside the corner to 1 mm beyond it.
select top cell
lassign [box values] llx lly
box values [expr {$llx - 100}] [expr {$lly - 100}] [expr {$llx + 200000}] [expr {$lly + 200000}]
select area *
move w [format %.3fum [expr {$llx / 200.0}]]
move s [format %.3fum [expr {$lly / 200.0}]]
select clear

file mkdir $build
gds write $build/jamdel_amplifier.gds
quit -noprompt
