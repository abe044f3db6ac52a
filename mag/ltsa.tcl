source $env(LTSA_SIZING)
cd $env(LTSA_OUT)

# layout rules in um, with the least values the kit allows unless noted
array set rule {
    contact         0.17
    contact_space   0.17
    contact_gate    0.055
    diff_contact    0.06
    li_contact      0.08
    end_region      0.29
    inner_region    0.28
    jog_region      0.34
    poly_diff       0.075
    endcap          0.13
    pc_poly         0.08
    pc_ndiff        0.19
    pc_pdiff        0.235
    pad_half        0.175
    ring_width      0.29
    ring_gap        0.3
    well_tap        0.18
    well_ndiff      0.5
    diff_space      0.27
    implant_diff    0.125
    implant_space   0.38
    metal_space     0.14
    bus_half        0.115
    power_half      0.15
}

# internal units of 5 nm
proc grid {value} {
    return "[expr {round($value * 200)}]i"
}

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc draw {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} {
    draw $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc strip {x y0 y1} {
    draw li [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
}

proc mcon_at {x y} {
    square mcon $x $y 0.085
}

proc pad {x y} {
    draw metal1 [expr {$x - 0.185}] [expr {$y - 0.115}] [expr {$x + 0.185}] [expr {$y + 0.115}]
    mcon_at $x $y
}

proc via_at {x y} {
    draw metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    draw metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}

proc wire {layer x0 y0 x1 y1 half} {
    if {$x0 == $x1} {
        draw $layer [expr {$x0 - $half}] $y0 [expr {$x0 + $half}] $y1
    } else {
        draw $layer $x0 [expr {$y0 - $half}] $x1 [expr {$y0 + $half}]
    }
}

# poly contact with its li pad, centred at x y
proc poly_contact {x y} {
    draw poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    draw li [expr {$x - $::rule(pad_half)}] [expr {$y - 0.085}] [expr {$x + $::rule(pad_half)}] [expr {$y + 0.085}]
    square pc $x $y 0.085
}

proc region_length {left right} {
    if {$left == 0 || $right == 0} {
        return $::rule(end_region)
    } elseif {$left == $right} {
        return $::rule(inner_region)
    }
    return $::rule(jog_region)
}

proc row_length {gates} {
    set length 0
    set previous 0
    foreach gate $gates {
        lassign $gate gate_length width
        set length [expr {$length + [region_length $previous $width] + $gate_length}]
        set previous $width
    }
    return [expr {$length + [region_length $previous 0]}]
}

# the contact sits beside the narrower gate, or beside the only one
proc contact_x {x length left right} {
    set offset [expr {$::rule(contact_gate) + $::rule(contact) / 2.0}]
    if {$left == 0 || ($right != 0 && $left > $right)} {
        return [expr {$x + $length - $offset}]
    } elseif {$right == 0 || $left < $right} {
        return [expr {$x + $offset}]
    }
    return [expr {$x + $length / 2.0}]
}

# contact centres of a row that fet_row would draw from x0, without drawing it
proc row_contacts {x0 gates} {
    set x $x0
    set previous 0
    set centres {}
    foreach gate [concat $gates [list {0 0}]] {
        lassign $gate gate_length width
        set length [region_length $previous $width]
        lappend centres [contact_x $x $length $previous $width]
        set x [expr {$x + $length + $gate_length}]
        set previous $width
    }
    return $centres
}

# One diffusion with its gates, centred on yc. Gates are {length width} pairs. Draws a contact
# with its li strip in every region, and returns the gate edges, the contact centres and the end.
proc fet_row {fet diff contact x0 yc gates} {
    set count [llength $gates]
    set x $x0
    set edges {}
    set centres {}
    for {set i 0} {$i <= $count} {incr i} {
        set left [expr {$i > 0 ? [lindex $gates [expr {$i - 1}] 1] : 0}]
        set right [expr {$i < $count ? [lindex $gates $i 1] : 0}]
        set length [region_length $left $right]
        set narrow [expr {$left == 0 ? $right : ($right == 0 ? $left : min($left, $right))}]

        draw $diff $x [expr {$yc - $narrow / 2.0}] [expr {$x + $length}] [expr {$yc + $narrow / 2.0}]
        if {$left != 0 && $right != 0 && $left != $right} {
            set wide [expr {max($left, $right)}]
            if {$left < $right} {
                draw $diff [expr {$x + $::rule(poly_diff)}] [expr {$yc - $wide / 2.0}] [expr {$x + $length}] [expr {$yc + $wide / 2.0}]
            } else {
                draw $diff $x [expr {$yc - $wide / 2.0}] [expr {$x + $length - $::rule(poly_diff)}] [expr {$yc + $wide / 2.0}]
            }
        }

        set cx [contact_x $x $length $left $right]
        set half [expr {$narrow / 2.0 - $::rule(diff_contact)}]
        draw $contact [expr {$cx - 0.085}] [expr {$yc - $half}] [expr {$cx + 0.085}] [expr {$yc + $half}]
        strip $cx [expr {$yc - $half - $::rule(li_contact)}] [expr {$yc + $half + $::rule(li_contact)}]
        lappend centres $cx
        set x [expr {$x + $length}]

        if {$i < $count} {
            lassign [lindex $gates $i] gate_length width
            set top [expr {$yc + $width / 2.0}]
            set bottom [expr {$yc - $width / 2.0}]
            draw $diff $x $bottom [expr {$x + $gate_length}] $top
            draw poly $x [expr {$bottom - $::rule(endcap)}] [expr {$x + $gate_length}] [expr {$top + $::rule(endcap)}]
            draw $fet $x $bottom [expr {$x + $gate_length}] $top
            lappend edges [list $x [expr {$x + $gate_length}]]
            set x [expr {$x + $gate_length}]
        }
    }
    return [list $edges $centres $x]
}

proc gate_centre {edges index} {
    lassign [lindex $edges $index] left right
    return [expr {($left + $right) / 2.0}]
}

# poly strap joining gates first..last beyond the row's widest diffusion edge, on the side given
# by sign; each gate is joined from the end of its own diffusion
proc strap {edges gates yc first last edge sign pc_space} {
    set inner [expr {$edge + $sign * ($pc_space - $::rule(pc_poly))}]
    set outer [expr {$edge + $sign * ($pc_space + $::rule(contact) + $::rule(pc_poly))}]
    set x0 [lindex [lindex $edges $first] 0]
    set x1 [lindex [lindex $edges $last] 1]
    draw poly $x0 $inner $x1 $outer
    for {set i $first} {$i <= $last} {incr i} {
        gate_extension $edges $gates $yc $i $inner $sign
    }
}

proc gate_extension {edges gates yc index level sign} {
    lassign [lindex $edges $index] left right
    set end [expr {$yc + $sign * [lindex [lindex $gates $index] 1] / 2.0}]
    draw poly $left $end $right $level
}

proc contact_level {edge sign pc_space} {
    return [expr {$edge + $sign * ($pc_space + $::rule(contact) / 2.0)}]
}

# Magic centres a row of licon cuts in its contact on the cut pitch, so the end cuts sit in from
# the contact's ends by half the spare length, rounded down to the 5 nm grid
proc end_cut_inset {length} {
    set size [expr {round($::rule(contact) * 200)}]
    set pitch [expr {$size + round($::rule(contact_space) * 200)}]
    set spare [expr {(round($length * 200) - $size) % $pitch}]
    return [expr {$spare / 2 / 200.0}]
}

# ring of tap around a box given by its inner edges; contacts stop short of the corners so that
# each keeps the tap enclosure along its length
proc ring {tap contact x0 y0 x1 y1} {
    set w $::rule(ring_width)
    set margin [expr {($w - $::rule(contact)) / 2.0}]
    set end 0.12
    draw $tap [expr {$x0 - $w}] [expr {$y0 - $w}] [expr {$x1 + $w}] $y0
    draw $tap [expr {$x0 - $w}] $y1 [expr {$x1 + $w}] [expr {$y1 + $w}]
    draw $tap [expr {$x0 - $w}] $y0 $x0 $y1
    draw $tap $x1 $y0 [expr {$x1 + $w}] $y1

    # The li of a row is only as tall as its cuts, so the end cuts need li.5's enclosure
    # sideways. Where the spare length leaves them too near the ends, the li runs on past the
    # side's li strip.
    foreach y [list [expr {$y0 - $w + $margin}] [expr {$y1 + $margin}]] {
        set first [expr {$x0 - $w + $end}]
        set last [expr {$x1 + $w - $end}]
        set overhang [expr {max($end - $margin, $::rule(li_contact) - [end_cut_inset [expr {$last - $first}]])}]
        draw $contact $first $y $last [expr {$y + $::rule(contact)}]
        draw li [expr {$first - $overhang}] $y [expr {$last + $overhang}] [expr {$y + $::rule(contact)}]
    }
    foreach x [list [expr {$x0 - $w + $margin}] [expr {$x1 + $margin}]] {
        draw $contact $x [expr {$y0 + $end}] [expr {$x + $::rule(contact)}] [expr {$y1 - $end}]
        draw li $x [expr {$y0 - $w + $margin}] [expr {$x + $::rule(contact)}] [expr {$y1 + $w - $margin}]
    }
}

proc finger {device} {
    global sizing
    return [list $sizing($device.l) [expr {double($sizing($device.w)) / $sizing($device.fingers)}]]
}

drc off
cellname rename (UNNAMED) ltsa

# input pair row: dummy, N1 x k, N2 x 2k, N1 x k, dummy
set half_n1 [expr {$sizing(N1.fingers) / 2}]
set n1 [finger N1]
set n2 [finger N2]
set dummy $n1
set input_gates [list $dummy]
for {set i 0} {$i < $half_n1} {incr i} { lappend input_gates $n1 }
for {set i 0} {$i < $sizing(N2.fingers)} {incr i} { lappend input_gates $n2 }
for {set i 0} {$i < $half_n1} {incr i} { lappend input_gates $n1 }
lappend input_gates $dummy
set input_length [row_length $input_gates]
set input_width [expr {max([lindex $n1 1], [lindex $n2 1])}]

# pmos row: bl P3 outp P1 vdd P1 outp, then outn P2 vdd P2 outn P4 blb
set p1 [finger P1]
set p2 [finger P2]
set left_gates [list [finger P3]]
for {set i 0} {$i < $sizing(P1.fingers)} {incr i} { lappend left_gates $p1 }
set right_gates {}
for {set i 0} {$i < $sizing(P2.fingers)} {incr i} { lappend right_gates $p2 }
lappend right_gates [finger P4]
set left_length [row_length $left_gates]
set pmos_length [expr {$left_length + $rule(diff_space) + [row_length $right_gates]}]
set pmos_width [expr {max([lindex $p1 1], [lindex $p2 1], [lindex [finger P3] 1], [lindex [finger P4] 1])}]

# horizontal plan: the pmos row is centred over the input row
set ring_span [expr {$rule(ring_gap) + $rule(ring_width)}]
set half_input [expr {$input_length / 2.0 + $ring_span}]
set half_pmos [expr {$pmos_length / 2.0 + $ring_span + $rule(well_tap)}]
set centre [expr {max($half_input, $half_pmos)}]
set input_x [expr {$centre - $input_length / 2.0}]
set pmos_x [expr {$centre - $pmos_length / 2.0}]

# vertical plan, where a poly contact keeps its spacing from its own row and from the ring's tap
set n_zone [expr {$rule(pc_ndiff) + $rule(contact) + $rule(pc_pdiff)}]
set p_zone [expr {$rule(pc_pdiff) + $rule(contact) + $rule(pc_ndiff)}]
set input_bottom [expr {$rule(ring_width) + $n_zone}]
set input_top [expr {$input_bottom + $input_width}]
set input_y [expr {($input_bottom + $input_top) / 2.0}]
set pring_top [expr {$input_top + $n_zone + $rule(ring_width)}]
# The clock runs between a vss line on the p+ ring and a vdd line on the n+ ring, so that it
# couples to neither output bus. The gap leaves metal1 spacing around its via pads.
set clk_y [expr {$pring_top + 0.24}]
set well_bottom [expr {$pring_top + 0.3}]
set pmos_bottom [expr {$well_bottom + $rule(well_tap) + $rule(ring_width) + $p_zone}]
set pmos_top [expr {$pmos_bottom + $pmos_width}]
set pmos_y [expr {($pmos_bottom + $pmos_top) / 2.0}]
set well_top [expr {$pmos_top + $p_zone + $rule(ring_width) + $rule(well_tap)}]

# input pair
lassign [fet_row nfetlvt ndiff ndc $input_x $input_y $input_gates] in_edges in_contacts in_end
set gate_count [llength $input_gates]
set last_gate [expr {$gate_count - 1}]
set n2_first [expr {1 + $half_n1}]
set n2_last [expr {$n2_first + $sizing(N2.fingers) - 1}]

# input nets by region
set in_nets {}
for {set i 0} {$i <= $gate_count} {incr i} {
    if {$i <= 1 || $i >= $gate_count - 1} {
        lappend in_nets tail
    } elseif {($i - 1) % 2 == 0} {
        lappend in_nets tail
    } elseif {$i > $n2_first - 1 && $i <= $n2_last} {
        lappend in_nets outn
    } else {
        lappend in_nets outp
    }
}

set n_top_level [contact_level $input_top 1 $rule(pc_ndiff)]
set n_bottom_level [contact_level $input_bottom -1 $rule(pc_ndiff)]

# N2 gates to outp above the row, N1 gates to outn below it
strap $in_edges $input_gates $input_y $n2_first $n2_last $input_top 1 $rule(pc_ndiff)
strap $in_edges $input_gates $input_y 1 $half_n1 $input_bottom -1 $rule(pc_ndiff)
strap $in_edges $input_gates $input_y [expr {$n2_last + 1}] [expr {$last_gate - 1}] $input_bottom -1 $rule(pc_ndiff)
for {set i 0} {$i <= $gate_count} {incr i} {
    set x [lindex $in_contacts $i]
    switch [lindex $in_nets $i] {
        outn {
            poly_contact $x $n_top_level
            strip $x $n_bottom_level $input_y
        }
        outp {
            poly_contact $x $n_bottom_level
            strip $x $input_y $n_top_level
        }
    }
}

# Each dummy's gate is tied to tail, its own drain and source, so that LVS drops it as a shorted
# device. A gate on vss would leave a real gate capacitance between vss and tail.
foreach {index neighbour level sign} [list \
        0 1 $n_top_level 1 \
        $last_gate [expr {$gate_count - 1}] $n_bottom_level -1] {
    set x [gate_centre $in_edges $index]
    set tail_x [lindex $in_contacts $neighbour]
    gate_extension $in_edges $input_gates $input_y $index $level $sign
    poly_contact $x $level
    set far [expr {$tail_x + ($tail_x > $x ? 0.085 : -0.085)}]
    draw li $x [expr {$level - 0.085}] $far [expr {$level + 0.085}]
    strip $tail_x $input_y $level
}
set ring_inner_top [expr {$input_top + $n_zone}]
set ring_inner_bottom [expr {$input_bottom - $n_zone}]

# p+ guard ring
set pring_x0 [expr {$input_x - $rule(ring_gap)}]
set pring_x1 [expr {$in_end + $rule(ring_gap)}]
ring psd psc $pring_x0 $ring_inner_bottom $pring_x1 $ring_inner_top

# tail bus through the middle of the row
for {set i 0} {$i <= $gate_count} {incr i} {
    if {[lindex $in_nets $i] eq "tail"} {
        mcon_at [lindex $in_contacts $i] $input_y
    }
}

# foot devices beside the ring: foot N3 tail N3 foot, then N4 between foot and vss
set foot_gates {}
for {set i 0} {$i < $sizing(N3.fingers)} {incr i} { lappend foot_gates [finger N3] }
for {set i 0} {$i < $sizing(N4.fingers)} {incr i} { lappend foot_gates [finger N4] }
set foot_width [expr {max([lindex [finger N3] 1], [lindex [finger N4] 1])}]
set foot_x [expr {$pring_x1 + $rule(ring_width) + $rule(well_ndiff)}]
set foot_floor [expr {$rule(ring_width) + $rule(pc_ndiff) + 0.35}]
set foot_bottom [expr {max($foot_floor, $clk_y - $rule(pc_ndiff) - $rule(contact) / 2.0 - $foot_width)}]

# The tail bus reaches the N3 drains on metal1 at input_y, under the foot bus, so a narrow foot
# row comes down until the two buses keep their spacing. Its poly contacts then sit below the
# clock line, and the clock bar over N3 stretches down to them.
set foot_bottom [expr {min($foot_bottom, $input_y - $rule(power_half) - $rule(metal_space) - $rule(bus_half) + $rule(pc_ndiff) + $rule(contact) / 2.0)}]

# Where the foot row's nsdm comes sideways within the implant spacing of the n+ ring's, the row
# keeps that spacing below the ring, or beside it if it is too wide to fit below. Magic would
# otherwise bridge the two nsdm corners round the p+ ring's psdm and leave a neck narrower than
# nsdm.2 allows.
set nring_right [expr {$pmos_x + $pmos_length + $ring_span}]
set nring_bottom [expr {$well_bottom + $rule(well_tap)}]
set implant_reach [expr {2 * $rule(implant_diff) + $rule(implant_space)}]
if {$foot_x - $nring_right < $implant_reach} {
    set below [expr {$nring_bottom - $implant_reach - $foot_width}]
    if {$below >= $foot_floor} {
        set foot_bottom [expr {min($foot_bottom, $below)}]
    } else {
        set foot_x [expr {$nring_right + $implant_reach}]
    }
}

# The clk and en pins rise on metal2 from the last N3 and N4 contacts to the top edge. Where the
# foot row sits below the n+ ring they cross the pmos row, so the row moves right until both pins
# keep metal2 spacing past the blb column. A pin left between the outn riser and blb would short
# to either, or load outn alone.
set pmos_right_contacts [row_contacts [expr {$pmos_x + $left_length + $rule(diff_space)}] $right_gates]
set outn_riser_x [lindex $pmos_right_contacts $sizing(P2.fingers)]
set pitch [expr {0.26 + $rule(metal_space)}]
set band_left [snap [expr {$outn_riser_x - $pitch}]]
set band_right [snap [expr {[lindex $pmos_right_contacts end] + $pitch}]]
set foot_contacts [row_contacts $foot_x $foot_gates]
set pin_offsets [list \
        [expr {[lindex $foot_contacts [expr {$sizing(N3.fingers) - 1}]] - $foot_x}] \
        [expr {[lindex $foot_contacts end-1] - $foot_x}]]

# The outn bus below the input pair runs out to the outn riser. Where the foot bus comes down
# within metal1 spacing of its via there, the foot bus starts past that via.
set bus_offset [expr {[lindex $foot_contacts 0] - 0.145 - $foot_x}]
set bus_gap [expr {abs([contact_level $foot_bottom -1 $rule(pc_ndiff)] - $n_bottom_level) - $rule(bus_half) - 0.13}]
set via_right [snap [expr {$outn_riser_x + 0.16 + $rule(metal_space)}]]

set moved 1
while {$moved} {
    set moved 0
    foreach offset $pin_offsets {
        set x [snap [expr {$foot_x + $offset}]]
        if {$x > $band_left && $x < $band_right} {
            set foot_x [expr {$foot_x + $band_right - $x}]
            set moved 1
        }
    }
    set x [snap [expr {$foot_x + $bus_offset}]]
    if {$bus_gap < $rule(metal_space) && $x < $via_right} {
        set foot_x [expr {$foot_x + $via_right - $x}]
        set moved 1
    }
}

set foot_top [expr {$foot_bottom + $foot_width}]
set foot_y [expr {($foot_bottom + $foot_top) / 2.0}]
lassign [fet_row nfetlvt ndiff ndc $foot_x $foot_y $foot_gates] foot_edges foot_contacts foot_end
set n3_last [expr {$sizing(N3.fingers) - 1}]
set n4_first [expr {$n3_last + 1}]
set n4_last [expr {[llength $foot_gates] - 1}]
set foot_level [contact_level $foot_top 1 $rule(pc_ndiff)]
set foot_bus_level [contact_level $foot_bottom -1 $rule(pc_ndiff)]
strap $foot_edges $foot_gates $foot_y 0 $n3_last $foot_top 1 $rule(pc_ndiff)
strap $foot_edges $foot_gates $foot_y $n4_first $n4_last $foot_top 1 $rule(pc_ndiff)

# foot regions: even regions are foot, odd ones tail under N3 and vss under N4
set clk_pcs {}
set en_pcs {}
for {set i 0} {$i <= [llength $foot_gates]} {incr i} {
    set x [lindex $foot_contacts $i]
    if {$i % 2 == 0} {
        strip $x $foot_bus_level $foot_y
        mcon_at $x $foot_bus_level
    } elseif {$i <= $n3_last} {
        # drain strip out to the tail bus
        strip $x $input_y $foot_y
        mcon_at $x $input_y
        poly_contact $x $foot_level
        lappend clk_pcs $x
    } else {
        strip $x [expr {$rule(ring_width) / 2.0}] $foot_y
        poly_contact $x $foot_level
        lappend en_pcs $x
    }
}
set foot_left [lindex $foot_contacts 0]
set foot_right [lindex $foot_contacts end]
wire metal1 [expr {$foot_left - 0.145}] $foot_bus_level [expr {$foot_right + 0.145}] $foot_bus_level $rule(bus_half)
set cell_right [expr {$foot_end + 0.35}]

# tail bus from the input row to the N3 drains
set tail_left [lindex $in_contacts 0]
set tail_right [lindex $clk_pcs end]
wire metal1 [expr {$tail_left - 0.145}] $input_y [expr {$tail_right + 0.145}] $input_y $rule(power_half)

# pmos row
lassign [fet_row pfetlvt pdiff pdc $pmos_x $pmos_y $left_gates] pl_edges pl_contacts pl_end
set pmos_right_x [expr {$pl_end + $rule(diff_space)}]
lassign [fet_row pfetlvt pdiff pdc $pmos_right_x $pmos_y $right_gates] pr_edges pr_contacts pr_end
set p_top_level [contact_level $pmos_top 1 $rule(pc_pdiff)]
set p_bottom_level [contact_level $pmos_bottom -1 $rule(pc_pdiff)]
set p_ring_inner_top [expr {$pmos_top + $p_zone}]
set p_ring_inner_bottom [expr {$pmos_bottom - $p_zone}]
set p_fingers $sizing(P1.fingers)

# P1 gates to outn below, P2 gates to outp above
strap $pl_edges $left_gates $pmos_y 1 $p_fingers $pmos_bottom -1 $rule(pc_pdiff)
strap $pr_edges $right_gates $pmos_y 0 [expr {$p_fingers - 1}] $pmos_top 1 $rule(pc_pdiff)

set x_bl [lindex $pl_contacts 0]
set x_blb [lindex $pr_contacts end]
set pmos_outp {}
set pmos_outn {}
set vdd_strips {}
for {set i 1} {$i < [llength $pl_contacts]} {incr i} {
    set x [lindex $pl_contacts $i]
    if {$i % 2 == 1} {
        strip $x $pmos_y $p_top_level
        lappend pmos_outp $x
    } else {
        poly_contact $x $p_bottom_level
        lappend pmos_outn $x
        strip $x $pmos_y [expr {$p_ring_inner_top + 0.1}]
        lappend vdd_strips $x
    }
}
for {set i 0} {$i < [llength $pr_contacts] - 1} {incr i} {
    set x [lindex $pr_contacts $i]
    if {$i % 2 == 0} {
        strip $x $p_bottom_level $pmos_y
        lappend pmos_outn $x
    } else {
        poly_contact $x $p_top_level
        lappend pmos_outp $x
        strip $x [expr {$p_ring_inner_bottom - 0.1}] $pmos_y
        lappend vdd_strips $x
    }
}

# P3 and P4 gates: the poly turns outwards under bl and blb, clear of the outn bus
set clk_level $p_bottom_level
foreach {edges index x} [list $pl_edges 0 $x_bl $pr_edges end $x_blb] {
    lassign [lindex $edges $index] left right
    set gate_bottom [expr {$pmos_y - [lindex [finger P3] 1] / 2.0}]
    draw poly $left $gate_bottom $right $clk_level
    draw poly [expr {min($left, $x - 0.135)}] [expr {$clk_level - 0.165}] [expr {max($right, $x + 0.135)}] [expr {$clk_level + 0.165}]
    poly_contact $x $clk_level
}

# bitline pads above the row
foreach x [list $x_bl $x_blb] {
    strip $x $pmos_y $p_top_level
    pad $x $p_top_level
}

# n-well and its ring
set nring_x0 [expr {$pmos_x - $rule(ring_gap)}]
set nring_x1 [expr {$pmos_x + $pmos_length + $rule(ring_gap)}]
ring nsd nsc $nring_x0 $p_ring_inner_bottom $nring_x1 $p_ring_inner_top
set well_x0 [expr {$nring_x0 - $rule(ring_width) - $rule(well_tap)}]
set well_x1 [expr {$nring_x1 + $rule(ring_width) + $rule(well_tap)}]
draw nwell $well_x0 $well_bottom $well_x1 $well_top

# vdd bus through the middle of the pmos row, tied to the ring sides
set vdd_left [expr {$nring_x0 - $rule(ring_width) / 2.0}]
set vdd_right [expr {$nring_x1 + $rule(ring_width) / 2.0}]
foreach x $vdd_strips { mcon_at $x $pmos_y }
foreach x [list $vdd_left $vdd_right] {
    mcon_at $x $pmos_y
    wire metal1 $x [expr {$pmos_y - $rule(bus_half)}] $x [expr {$well_top - $rule(well_tap) - $rule(ring_width) / 2.0}] $rule(bus_half)
}
wire metal1 [expr {$vdd_left - 0.145}] $pmos_y [expr {$vdd_right + 0.145}] $pmos_y $rule(bus_half)

# output buses, outp above and outn below each row
set riser_outp [lindex $pmos_outp 0]
set riser_outn [lindex $pmos_outn end]
set n_points {}
for {set i 0} {$i <= $gate_count} {incr i} {
    if {[lindex $in_nets $i] ne "tail"} { lappend n_points [lindex $in_contacts $i] }
}
foreach {level points riser} [list \
        $n_top_level $n_points $riser_outp \
        $n_bottom_level $n_points $riser_outn \
        $p_top_level $pmos_outp $riser_outp \
        $p_bottom_level $pmos_outn $riser_outn] {
    foreach x $points { mcon_at $x $level }
    set ends [lsort -real [concat $points $riser]]
    wire metal1 [expr {[lindex $ends 0] - 0.145}] $level [expr {[lindex $ends end] + 0.145}] $level $rule(bus_half)
    via_at $riser $level
}
foreach x [list $riser_outp $riser_outn] {
    wire metal2 $x 0 $x $p_top_level 0.13
}

# Each riser also lands on its drain strip in the other zone of the pmos row, so that the
# bitline pads and the P3 and P4 gates see the same metal on outp as on outn.
foreach {x level} [list $riser_outp $p_bottom_level $riser_outn $p_top_level] {
    strip $x $pmos_y $level
    mcon_at $x $level
    via_at $x $level
}

# clock line between the rings, on to the N3 gates
foreach x [list $x_bl $x_blb] {
    via_at $x $clk_level
    mcon_at $x $clk_level
    wire metal2 $x $clk_y $x $clk_level 0.13
    via_at $x $clk_y
}
# the clock pin rises over N3, well away from the outn riser
set clk_pin_x [lindex $clk_pcs end]
set clk_join_x [snap [expr {($well_x1 + [lindex $clk_pcs 0]) / 2.0}]]

# Where the clk pin's via pad or the bar over N3 comes within metal1 spacing of the blb clock via,
# the bar runs on over that via, so that the clock line has no notch between the two.
set clk_edge [expr {min($clk_pin_x - 0.16, [lindex $clk_pcs 0] - 0.185)}]
if {$clk_edge > $x_blb - 0.16 && $clk_edge < $x_blb + 0.16 + $rule(metal_space)} {
    set clk_join_x [expr {min($clk_join_x, $x_blb)}]
}

wire metal1 [expr {$x_bl - 0.16}] $clk_y $clk_join_x $clk_y $rule(bus_half)
draw metal1 [expr {$clk_join_x - 0.16}] [expr {$clk_y - 0.13}] \
    [expr {[lindex $clk_pcs end] + 0.185}] [expr {max($clk_y, $foot_level) + 0.13}]
# A lowered foot row takes the bar down over the N3 contacts alone. Dropped from the join, it
# would run across the vss shield line where the pmos row is the narrower.
draw metal1 [expr {[lindex $clk_pcs 0] - 0.185}] [expr {min($clk_y, $foot_level) - 0.13}] \
    [expr {[lindex $clk_pcs end] + 0.185}] [expr {$clk_y + 0.13}]
foreach x $clk_pcs { mcon_at $x $foot_level }

# shield lines on the facing sides of the two rings
set shield_vss [expr {$pring_top - $rule(ring_width) / 2.0}]
set shield_vdd [expr {$well_bottom + $rule(well_tap) + $rule(ring_width) / 2.0}]
foreach {y x0 x1} [list \
        $shield_vss [expr {$pring_x0 - $rule(ring_width)}] [expr {$pring_x1 + $rule(ring_width)}] \
        $shield_vdd [expr {$nring_x0 - $rule(ring_width)}] [expr {$nring_x1 + $rule(ring_width)}]] {
    wire metal1 $x0 $y $x1 $y $rule(bus_half)
    for {set x [expr {$x0 + 0.25}]} {$x < $x1 - 0.2} {set x [expr {$x + 0.5}]} {
        mcon_at $x $y
    }
}

# enable bar over the N4 gates
foreach x $en_pcs { pad $x $foot_level }
wire metal1 [expr {[lindex $en_pcs 0] - 0.145}] $foot_level [expr {[lindex $en_pcs end] + 0.145}] $foot_level $rule(bus_half)

# substrate tap and vss rail along the bottom edge
set bottom_x0 [expr {$pring_x0 - $rule(ring_width)}]
draw psd [expr {$pring_x1 + $rule(ring_width)}] 0 $cell_right $rule(ring_width)
draw psc [expr {$pring_x1 + $rule(ring_width) - 0.12}] 0.06 [expr {$cell_right - 0.12}] 0.23
draw li [expr {$pring_x1 + $rule(ring_width) - 0.12}] 0.06 [expr {$cell_right - 0.04}] 0.23
draw metal1 $bottom_x0 0.03 $cell_right 0.26
for {set x [expr {$bottom_x0 + 0.3}]} {$x < $cell_right - 0.3} {set x [expr {$x + 0.5}]} {
    mcon_at $x 0.145
}

# The p+ ring's bottom contacts run on into the tap's, and Magic centres the cuts over the
# whole run, so the ring's bottom left corner takes its li from that length.
set run_first [expr {$pring_x0 - $rule(ring_width) + 0.12}]
set run_inset [end_cut_inset [expr {$cell_right - 0.12 - $run_first}]]
draw li [expr {$run_first - $rule(li_contact) + $run_inset}] 0.06 [expr {$run_first + $rule(contact)}] 0.23

# vdd rail along the top edge
set vdd_y [expr {$well_top - $rule(well_tap) - $rule(ring_width) / 2.0}]
draw metal1 $well_x0 [expr {$vdd_y - 0.115}] $cell_right [expr {$vdd_y + 0.115}]
for {set x [expr {$nring_x0 - $rule(ring_width) / 2.0}]} {$x < $nring_x1 + $rule(ring_width)} {set x [expr {$x + 0.5}]} {
    mcon_at $x $vdd_y
}

# inputs leave at the top edge on metal2
set en_pin_x [lindex $en_pcs end]
foreach {x y} [list $x_bl $p_top_level $x_blb $p_top_level $clk_pin_x $clk_y $en_pin_x $foot_level] {
    via_at $x $y
    wire metal2 $x $y $x $well_top 0.13
}

# ports on metal, in the schematic's order
proc pin_label {name layer x0 y0 x1 y1 index class use} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
    port make $index
    port class $class
    port use $use
}
set pin 0.13
set pin_top [expr {$well_top - 0.3}]
pin_label bl metal2 [expr {$x_bl - $pin}] $pin_top [expr {$x_bl + $pin}] $well_top 1 input signal
pin_label blb metal2 [expr {$x_blb - $pin}] $pin_top [expr {$x_blb + $pin}] $well_top 2 input signal
pin_label outp metal2 [expr {$riser_outp - $pin}] 0 [expr {$riser_outp + $pin}] 0.3 3 output signal
pin_label outn metal2 [expr {$riser_outn - $pin}] 0 [expr {$riser_outn + $pin}] 0.3 4 output signal
pin_label clk metal2 [expr {$clk_pin_x - $pin}] $pin_top [expr {$clk_pin_x + $pin}] $well_top 5 input signal
pin_label en metal2 [expr {$en_pin_x - $pin}] $pin_top [expr {$en_pin_x + $pin}] $well_top 6 input signal
pin_label vdd metal1 $well_x0 [expr {$vdd_y - 0.115}] [expr {$well_x0 + 0.5}] [expr {$vdd_y + 0.115}] 7 inout power
pin_label vss metal1 $bottom_x0 0.03 [expr {$bottom_x0 + 0.5}] 0.26 8 inout ground

select top cell
save ltsa
gds write ltsa.gds
lef write ltsa.lef -hide
quit -noprompt
