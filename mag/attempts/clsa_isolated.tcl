source $env(CLSA_SIZING)
cd $env(CLSA_OUT)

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
    diff_space      0.27
    metal_space     0.14
    bus_half        0.115
    power_half      0.15
}

# input switches P5 and P6, one finger each, as {length width}. A script that sources this one
# may set switch_width first.
if {![info exists switch_width]} {
    set switch_width 1.0
}
# The models have no bin below 0.42 um, and the gate contacts of a switch wider than 2 um reach
# the foot row's enable strap below it.
if {$switch_width < 0.42 || $switch_width > 2.0} {
    error "switch_width $switch_width is outside 0.42 to 2 um"
}
set switch_size [list 0.35 $switch_width]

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

# One diffusion with its gates, centred on yc. Gates are {length width} pairs. Draws a contact
# with its li strip in every region, half as tall in the regions listed in halved, and returns
# the gate edges, the contact centres and the end.
proc fet_row {fet diff contact x0 yc gates {halved {}}} {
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
        if {$i in $halved} {
            set half [expr {max($::rule(contact) / 2.0, $half / 2.0)}]
        }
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

# metal1 over a region's li strip, with mcon cuts along the whole contact
proc bar {x y0 y1} {
    draw mcon [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    draw metal1 [expr {$x - 0.115}] [expr {$y0 - 0.06}] [expr {$x + 0.115}] [expr {$y1 + 0.06}]
}

# half the contact height of region i of a row
proc region_reach {gates i} {
    set count [llength $gates]
    set left [expr {$i > 0 ? [lindex [lindex $gates [expr {$i - 1}]] 1] : 0}]
    set right [expr {$i < $count ? [lindex [lindex $gates $i] 1] : 0}]
    set narrow [expr {$left == 0 ? $right : ($right == 0 ? $left : min($left, $right))}]
    return [expr {$narrow / 2.0 - $::rule(diff_contact)}]
}

# least contact reach of the regions of one net in a row
proc least_reach {regions net} {
    set least inf
    foreach region $regions {
        lassign $region name x reach
        if {$name eq $net} { set least [expr {min($least, $reach)}] }
    }
    return $least
}


# Poly strap over gates first..last of a row with a poly contact at each x in pcs, on the side
# given by sign. A contact beyond the gates, beside a lone gate, takes the strap out to it.
proc gate_group {edges gates yc first last edge sign pc_space pcs} {
    set level [contact_level $edge $sign $pc_space]
    set x0 [lindex [lindex $edges $first] 0]
    set x1 [lindex [lindex $edges $last] 1]
    foreach x $pcs {
        set x0 [expr {min($x0, $x - 0.135)}]
        set x1 [expr {max($x1, $x + 0.135)}]
    }
    draw poly $x0 [expr {$level - 0.165}] $x1 [expr {$level + 0.165}]
    for {set i $first} {$i <= $last} {incr i} {
        gate_extension $edges $gates $yc $i $level $sign
    }
    foreach x $pcs { poly_contact $x $level }
}

# Contact centres of every other region inside gates first..last, starting from the first, or of
# the row's end beside a lone gate. Poly contact pads on neighbouring regions would break li spacing.
proc group_regions {contacts first last} {
    if {$last > $first} {
        set centres {}
        for {set i [expr {$first + 1}]} {$i <= $last} {incr i 2} {
            lappend centres [lindex $contacts $i]
        }
        return $centres
    } elseif {$first == 0} {
        return [list [lindex $contacts 0]]
    }
    return [list [lindex $contacts [expr {$last + 1}]]]
}

# metal1 bus at one level over the points, with an mcon on each point in cuts
proc bus {level points cuts} {
    foreach x $cuts { mcon_at $x $level }
    set ends [lsort -real $points]
    wire metal1 [expr {[lindex $ends 0] - 0.145}] $level [expr {[lindex $ends end] + 0.145}] $level $::rule(bus_half)
}

# Foot row beside the ring and the well, tail N5 foot N6 vss N6 foot N5 tail for each pair of
# pairs. Every foot region then lies between an N5 and an N6 finger, so that the decision current
# crosses no foot wire. Spare N6 fingers stand round the first vss region and spare N5 fingers at
# the right end, each pair with a foot region of its own.
proc foot_order {n5 n6} {
    set pairs [expr {min($n5, $n6)}]
    set order [list tail]
    for {set i 0} {$i < $pairs / 2} {incr i} {
        lappend order N5 foot N6 vss N6 foot N5 tail
    }
    set spare [list]
    for {set i 0} {$i < ($n6 - $pairs) / 2} {incr i} {
        lappend spare N6 foot N6 vss
    }
    set first [lsearch $order vss]
    set order [concat [lrange $order 0 $first] $spare [lrange $order [expr {$first + 1}] end]]
    for {set i 0} {$i < ($n5 - $pairs) / 2} {incr i} {
        lappend order N5 foot N5 tail
    }
    return $order
}

# A finger width that is an odd count of 5 nm puts a row's middle between grid points. Each row
# is centred on the grid, with its edges where Magic rounds them, at or above the given bottom.
proc row_centre {bottom width} {
    return [snap [expr {$bottom + $width / 2.0 + 0.005}]]
}

proc row_edges {centre width} {
    return [list [snap [expr {$centre - $width / 2.0}]] [snap [expr {$centre + $width / 2.0}]]]
}

proc pin_label {name layer x0 y0 x1 y1 index class use} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

drc off
cellname rename (UNNAMED) clsa

# input pair row: dummy, N3 x k, N4 x 2k, N3 x k, dummy
set half_n3 [expr {$sizing(N3.fingers) / 2}]
set n3 [finger N3]
set n4 [finger N4]
set input_gates [list $n3]
for {set i 0} {$i < $half_n3} {incr i} { lappend input_gates $n3 }
for {set i 0} {$i < $sizing(N4.fingers)} {incr i} { lappend input_gates $n4 }
for {set i 0} {$i < $half_n3} {incr i} { lappend input_gates $n3 }
lappend input_gates $n3
set input_length [row_length $input_gates]
set input_width [expr {max([lindex $n3 1], [lindex $n4 1])}]

# latch row: N1 x k, N2 x 2k and N1 x k on three diffusions, since N1 and N2 share no net
set half_n1 [expr {$sizing(N1.fingers) / 2}]
set n1_gates [lrepeat $half_n1 [finger N1]]
set n2_gates [lrepeat $sizing(N2.fingers) [finger N2]]
set n1_length [row_length $n1_gates]
set n2_length [row_length $n2_gates]
set latch_length [expr {2 * ($n1_length + $rule(diff_space)) + $n2_length}]
set latch_width [expr {max([lindex [finger N1] 1], [lindex [finger N2] 1])}]

# Vertical metal2: the output risers stand at riser_offset either side of the centre, the gp and gn
# risers further out, and xn rises at the centre itself.
set riser_offset 0.5
set gate_offset 1.0

# pmos rows: vdd P3 outp P1 vdd .. and its mirror .. vdd P2 outn P4 vdd. The rows stand apart far
# enough for the clock contacts at their outer ends to clear the gp and gn risers.
set left_gates [concat [lrepeat $sizing(P3.fingers) [finger P3]] [lrepeat $sizing(P1.fingers) [finger P1]]]
set right_gates [lreverse $left_gates]
set row_pmos [row_length $left_gates]
set pmos_gap [snap [expr {max($rule(diff_space), 2 * ($gate_offset + 0.6) - 2 * $row_pmos)}]]
set pmos_length [expr {2 * $row_pmos + $pmos_gap}]
set pmos_width [expr {max([lindex [finger P1] 1], [lindex [finger P3] 1])}]

# horizontal plan: every row centred on one axis
set ring_span [expr {$rule(ring_gap) + $rule(ring_width)}]
set half_nmos [expr {max($input_length, $latch_length) / 2.0 + $ring_span}]
set half_pmos [expr {$pmos_length / 2.0 + $ring_span + $rule(well_tap)}]
set centre [snap [expr {max($half_nmos, $half_pmos)}]]
set input_x [expr {$centre - $input_length / 2.0}]
set latch_x [expr {$centre - $latch_length / 2.0}]
set pmos_x [expr {$centre - $pmos_length / 2.0}]

# Vertical plan inside the p+ ring: the latch row, its outp level, the xn and xp buses, the input
# row and above it the gn and gp levels. Each metal1 level keeps its spacing from a via pad on
# the next.
set n_zone [expr {$rule(pc_ndiff) + $rule(contact) + $rule(pc_pdiff)}]
set p_zone [expr {$rule(pc_pdiff) + $rule(contact) + $rule(pc_ndiff)}]
set level_step 0.39
set latch_y [row_centre [expr {$rule(ring_width) + $n_zone}] $latch_width]
lassign [row_edges $latch_y $latch_width] latch_bottom latch_top
set outn_level [contact_level $latch_bottom -1 $rule(pc_ndiff)]
set outp_level [snap [contact_level $latch_top 1 $rule(pc_ndiff)]]
# The xp bus stands 0.54 um clear of the outp bus, since outp's coupling to the buses above it
# outweighs outn's to the vss rail below. A step of 0.39 um leaves the outputs 0.13 fF apart.
set xp_level [expr {$outp_level + $level_step + 0.375}]
set xn_level [expr {$xp_level + $level_step}]
set input_y [row_centre [expr {$xn_level + $rule(pc_ndiff) + $rule(contact) / 2.0}] $input_width]
lassign [row_edges $input_y $input_width] input_bottom input_top
set gn_level [snap [contact_level $input_top 1 $rule(pc_ndiff)]]
set gp_level [expr {$gn_level + $level_step}]
set ring_inner_bottom $rule(ring_width)
set ring_inner_top [expr {$gp_level + 0.25}]
set pring_top [expr {$ring_inner_top + $rule(ring_width)}]
# The clock runs between a vss line on the p+ ring and a vdd line on the n+ ring, so that it
# couples to neither output bus. The gap leaves metal1 spacing around its via pads.
set clk_y [expr {$pring_top + 0.24}]

set x_outp [expr {$centre - $riser_offset}]
set x_outn [expr {$centre + $riser_offset}]
set x_gn [expr {$centre - $gate_offset}]
set x_gp [expr {$centre + $gate_offset}]

# Input pair. The tail regions beside the dummies carry one finger's current, and every other
# tail region two, so their contacts are half as tall to give each finger the same source
# resistance.
lassign [fet_row nfetlvt ndiff ndc $input_x $input_y $input_gates [list 1 [expr {[llength $input_gates] - 1}]]] \
    in_edges in_contacts in_end
set gate_count [llength $input_gates]
set last_gate [expr {$gate_count - 1}]
set n4_first [expr {1 + $half_n3}]
set n4_last [expr {$n4_first + $sizing(N4.fingers) - 1}]

# input nets by region
set in_nets {}
for {set i 0} {$i <= $gate_count} {incr i} {
    if {$i <= 1 || $i >= $gate_count - 1 || ($i - 1) % 2 == 0} {
        lappend in_nets tail
    } elseif {$i > $n4_first && $i <= $n4_last} {
        lappend in_nets xn
    } else {
        lappend in_nets xp
    }
}

# every input gate joins above the row, N4 to gn and N3 to gp; the drains go down to their buses
set gn_pcs [group_regions $in_contacts $n4_first $n4_last]
gate_group $in_edges $input_gates $input_y $n4_first $n4_last $input_top 1 $rule(pc_ndiff) $gn_pcs
set gp_pcs {}
foreach {first last} [list 1 $half_n3 [expr {$n4_last + 1}] [expr {$last_gate - 1}]] {
    set pcs [group_regions $in_contacts $first $last]
    gate_group $in_edges $input_gates $input_y $first $last $input_top 1 $rule(pc_ndiff) $pcs
    foreach x $pcs { strip $x $gn_level $gp_level }
    set gp_pcs [concat $gp_pcs $pcs]
}
set input_xp {}
set input_xn {}
for {set i 0} {$i <= $gate_count} {incr i} {
    set x [lindex $in_contacts $i]
    switch [lindex $in_nets $i] {
        xp {
            strip $x $xp_level $input_y
            lappend input_xp $x
        }
        xn {
            strip $x $xn_level $input_y
            lappend input_xn $x
        }
    }
}

# Each dummy's gate is tied to tail, its own drain and source, so that LVS drops it as a shorted
# device. A gate on vss would leave a real gate capacitance between vss and tail. The outer region
# of each dummy reaches tail only through the dummy's gate: Magic's resistance extraction joins
# both sides of a shorted dummy, and a contact of its own there would feed the outermost finger's
# source in parallel with its own contact, at one end of the row only. The inner ties sit below
# the row, clear of the gate contacts above it.
set tie_top [contact_level $input_top 1 $rule(pc_ndiff)]
set tie_bottom [contact_level $input_bottom -1 $rule(pc_ndiff)]
foreach {index inner outer} [list 0 1 0 $last_gate [expr {$gate_count - 1}] $gate_count] {
    set x [gate_centre $in_edges $index]
    foreach {region tie side} [list $inner $tie_bottom -1 $outer $tie_top 1] {
        set tail_x [lindex $in_contacts $region]
        gate_extension $in_edges $input_gates $input_y $index $tie $side
        poly_contact $x $tie
        set far [expr {$tail_x + ($tail_x > $x ? 0.085 : -0.085)}]
        draw li $x [expr {$tie - 0.085}] $far [expr {$tie + 0.085}]
        strip $tail_x $input_y $tie
    }
}

# tail strap over the shared sources, past the dummies' outer regions
for {set i 1} {$i < $gate_count} {incr i} {
    if {[lindex $in_nets $i] eq "tail"} {
        mcon_at [lindex $in_contacts $i] $input_y
    }
}

# Latch row. Each N1 diffusion has xp at its inner end, and N2 has xn at both ends. With outp
# at the inner ends instead, the N1 drains face the N2 sources across the gap and xn couples
# to outp three times as strongly as xp to outn, which costs about 10 mV of offset.
set latch_parts [list \
    left $latch_x $n1_gates \
    middle [expr {$latch_x + $n1_length + $rule(diff_space)}] $n2_gates \
    right [expr {$latch_x + $n1_length + $rule(diff_space) + $n2_length + $rule(diff_space)}] $n1_gates]
set latch_outp {}
set latch_outn {}
set xp_vias {}
foreach {part x0 gates} $latch_parts {
    lassign [fet_row nfetlvt ndiff ndc $x0 $latch_y $gates] edges contacts end
    set count [llength $gates]
    set sources {}
    set drains {}
    for {set i 0} {$i <= $count} {incr i} {
        set from_outer [expr {$part eq "right" ? $count - $i : $i}]
        set from_inner [expr {$count - $from_outer}]
        if {$part eq "middle" ? $from_outer % 2 == 0 : $from_inner % 2 == 0} {
            lappend sources [lindex $contacts $i]
        } else {
            lappend drains [lindex $contacts $i]
        }
    }

    # N1 gates to outn below with outp drains above, N2 gates to outp above with outn drains below
    if {$part eq "middle"} {
        gate_group $edges $gates $latch_y 0 [expr {$count - 1}] $latch_top 1 $rule(pc_ndiff) $drains
        foreach x $drains { strip $x $outn_level $latch_y }
        set latch_outp [concat $latch_outp $drains]
        set latch_outn [concat $latch_outn $drains]
    } else {
        gate_group $edges $gates $latch_y 0 [expr {$count - 1}] $latch_bottom -1 $rule(pc_ndiff) $drains
        foreach x $drains { strip $x $latch_y $outp_level }
        set latch_outp [concat $latch_outp $drains]
        set latch_outn [concat $latch_outn $drains]
    }

    # sources on a metal1 strap through the row, taken up on metal2
    foreach x $sources { mcon_at $x $latch_y }
    set ends [lsort -real $sources]
    wire metal1 [expr {[lindex $ends 0] - 0.16}] $latch_y [expr {[lindex $ends end] + 0.16}] $latch_y $rule(power_half)
    if {$part eq "middle"} {
        set via_x $centre
        set level $xn_level
    } else {
        set via_x [lindex $contacts [expr {$part eq "left" ? $count : 0}]]
        set level $xp_level
        lappend xp_vias $via_x
    }
    via_at $via_x $latch_y
    wire metal2 $via_x $latch_y $via_x $level 0.13
    via_at $via_x $level
}

# xp and xn buses between the rows
bus $xp_level [concat $input_xp $xp_vias] $input_xp
bus $xn_level [concat $input_xn $centre] $input_xn

# latch outputs: outp above the row, outn below it
bus $outp_level [concat $latch_outp $x_outp] $latch_outp
bus $outn_level [concat $latch_outn $x_outn] $latch_outn
via_at $x_outp $outp_level
via_at $x_outn $outn_level

# gate buses above the input row
bus $gn_level [concat $gn_pcs $x_gn] $gn_pcs
bus $gp_level [concat $gp_pcs $x_gp] $gp_pcs
via_at $x_gn $gn_level
via_at $x_gp $gp_level

# p+ guard ring round both rows
set nmos_x0 [expr {min($input_x, $latch_x)}]
set nmos_x1 [expr {max($in_end, $latch_x + $latch_length)}]
set pring_x0 [expr {$nmos_x0 - $rule(ring_gap)}]
set pring_x1 [expr {$nmos_x1 + $rule(ring_gap)}]
ring psd psc $pring_x0 $ring_inner_bottom $pring_x1 $ring_inner_top

# foot row, level with the input row so that the tail strap runs straight into it
set foot_sequence [foot_order $sizing(N5.fingers) $sizing(N6.fingers)]
set foot_gates {}
set foot_nets {}
set foot_kinds {}
foreach {net kind} $foot_sequence {
    lappend foot_nets $net
    if {$kind ne ""} {
        lappend foot_gates [finger $kind]
        lappend foot_kinds $kind
    }
}
set foot_width [expr {max([lindex [finger N5] 1], [lindex [finger N6] 1])}]
set well_x1 [expr {$pmos_x + $pmos_length + $rule(ring_gap) + $rule(ring_width) + $rule(well_tap)}]
# the clock comes down in the gap between the foot row and the rings, clear of the vss shield line
set foot_gap [expr {max($pring_x1 + $rule(ring_width), $well_x1)}]
set foot_x [expr {$foot_gap + 0.55}]
set foot_y [row_centre [expr {max($rule(ring_width) + $rule(pc_ndiff) + 0.35, $input_y - $foot_width / 2.0)}] $foot_width]
lassign [row_edges $foot_y $foot_width] foot_bottom foot_top
lassign [fet_row nfetlvt ndiff ndc $foot_x $foot_y $foot_gates] foot_edges foot_contacts foot_end
set cell_right [expr {$foot_end + 0.35}]

# every region on metal; vss runs down to the rail
set count [llength $foot_gates]
set foot_regions {}
for {set i 0} {$i <= $count} {incr i} {
    set x [lindex $foot_contacts $i]
    set reach [region_reach $foot_gates $i]
    bar $x [expr {$foot_y - $reach}] [expr {$foot_y + $reach}]
    if {[lindex $foot_nets $i] eq "vss"} {
        strip $x [expr {$rule(ring_width) / 2.0}] $foot_y
        draw metal1 [expr {$x - 0.115}] 0.03 [expr {$x + 0.115}] $foot_y
    }
    lappend foot_regions [list [lindex $foot_nets $i] $x $reach]
}

# The tail and foot regions join on metal2 across the row. The tail link runs at the height of
# the tail strap where every tail bar reaches it, and the foot link 0.46 um above it, or below it
# where that leaves the foot bars.
set tail_reach [least_reach $foot_regions tail]
set foot_reach [least_reach $foot_regions foot]
set tail_link_y [snap [expr {min(max($input_y, $foot_y - $tail_reach + 0.13), $foot_y + $tail_reach - 0.13)}]]
set foot_link_y [expr {$tail_link_y + 0.46}]
if {$foot_link_y > $foot_y + $foot_reach - 0.07 && $tail_link_y - 0.46 > $foot_y - $foot_reach + 0.07} {
    set foot_link_y [expr {$tail_link_y - 0.46}]
}

# N5 gates take their contacts just above their own diffusion, so that a short N5 beside a tall
# N6 keeps a short poly run. The clock joins them on metal2 over the taller regions, clear of the
# links and of the tail strap. N6 takes the enable on metal1 above every region.
set foot_clk_level [snap [expr {max([contact_level [expr {$foot_y + [lindex [finger N5] 1] / 2.0}] 1 $rule(pc_ndiff)], \
    max($tail_link_y, $foot_link_y) + 0.46, $input_y + $rule(power_half) + $rule(metal_space) + 0.13)}]]
set foot_en_level [snap [expr {max([contact_level $foot_top 1 $rule(pc_ndiff)], $foot_clk_level + 0.5)}]]

set clk_pcs {}
set en_pcs {}
set first 0
for {set i 1} {$i <= $count} {incr i} {
    if {$i < $count && [lindex $foot_kinds $i] eq [lindex $foot_kinds $first]} {
        continue
    }
    set last [expr {$i - 1}]
    if {[lindex $foot_kinds $first] eq "N5"} {
        set level $foot_clk_level
    } else {
        set level $foot_en_level
    }
    set x [lindex [group_regions $foot_contacts $first $last] 0]
    gate_group $foot_edges $foot_gates $foot_y $first $last [expr {$level - $rule(pc_ndiff) - 0.085}] 1 \
        $rule(pc_ndiff) [list $x]
    if {$level == $foot_clk_level} {
        lappend clk_pcs $x
    } else {
        lappend en_pcs $x
    }
    set first $i
}

foreach {net y} [list tail $tail_link_y foot $foot_link_y] {
    set xs {}
    foreach region $foot_regions {
        lassign $region name x reach
        if {$name eq $net} { lappend xs $x }
    }
    foreach x $xs {
        draw metal1 [expr {$x - 0.115}] [expr {min($y, $foot_y)}] [expr {$x + 0.115}] [expr {max($y, $foot_y)}]
        via_at $x $y
    }
    wire metal2 [expr {[lindex $xs 0] - 0.13}] $y [expr {[lindex $xs end] + 0.13}] $y 0.13
}

# tail strap from the input row to the first tail region of the foot row
set tail_left [lindex $in_contacts 0]
set tail_right [lindex $foot_contacts 0]
wire metal1 [expr {$tail_left - 0.145}] $input_y $tail_right $input_y $rule(power_half)
draw metal1 [expr {$tail_right - 0.16}] [expr {min($input_y - 0.15, $tail_link_y - 0.13)}] \
    [expr {$tail_right + 0.16}] [expr {max($input_y + 0.15, $tail_link_y + 0.13)}]

# The well sits just above the clock line, and higher where a tall foot row needs the room
# under the vdd rail for its enable bar.
set well_bottom [expr {$pring_top + 0.3}]
set well_height [expr {2 * ($rule(well_tap) + $rule(ring_width) + $p_zone) + $pmos_width}]
set rail_floor [expr {$foot_en_level + 0.13 + $rule(metal_space) + $rule(bus_half) + $rule(well_tap) + $rule(ring_width) / 2.0}]
set well_bottom [snap [expr {max($well_bottom, $rail_floor - $well_height)}]]
set pmos_y [row_centre [expr {$well_bottom + $rule(well_tap) + $rule(ring_width) + $p_zone}] $pmos_width]
lassign [row_edges $pmos_y $pmos_width] pmos_bottom pmos_top
set well_top [expr {$pmos_top + $p_zone + $rule(ring_width) + $rule(well_tap)}]

# pmos rows
lassign [fet_row pfetlvt pdiff pdc $pmos_x $pmos_y $left_gates] pl_edges pl_contacts pl_end
lassign [fet_row pfetlvt pdiff pdc [expr {$pl_end + $pmos_gap}] $pmos_y $right_gates] pr_edges pr_contacts pr_end
set p_top_level [snap [contact_level $pmos_top 1 $rule(pc_pdiff)]]
set p_bottom_level [snap [contact_level $pmos_bottom -1 $rule(pc_pdiff)]]
set p_ring_inner_top [expr {$pmos_top + $p_zone}]
set p_ring_inner_bottom [expr {$pmos_bottom - $p_zone}]
set p3_last [expr {$sizing(P3.fingers) - 1}]
set p1_last [expr {[llength $left_gates] - 1}]
set p2_last [expr {$sizing(P2.fingers) - 1}]
set p4_last [expr {[llength $right_gates] - 1}]

# Gates: P3 and P1 below the left row, P2 above and P4 below the right row. The clock contacts
# sit under the rows' outer vdd regions, whose only tie is their bar on the vdd bus.
set x_clk_left [lindex $pl_contacts 0]
set x_clk_right [lindex $pr_contacts end]
set p1_pcs [group_regions $pl_contacts $sizing(P3.fingers) $p1_last]
set p2_pcs [group_regions $pr_contacts 0 $p2_last]
gate_group $pl_edges $left_gates $pmos_y 0 $p3_last $pmos_bottom -1 $rule(pc_pdiff) [list $x_clk_left]
gate_group $pl_edges $left_gates $pmos_y $sizing(P3.fingers) $p1_last $pmos_bottom -1 $rule(pc_pdiff) $p1_pcs
gate_group $pr_edges $right_gates $pmos_y 0 $p2_last $pmos_top 1 $rule(pc_pdiff) $p2_pcs
gate_group $pr_edges $right_gates $pmos_y [expr {$p2_last + 1}] $p4_last $pmos_bottom -1 $rule(pc_pdiff) \
    [list $x_clk_right]

# left row drains up to outp, right row drains down to outn, inner vdd regions out to the ring
set pmos_outp {}
set pmos_outn {}
set vdd_strips {}
foreach {contacts gates sign} [list $pl_contacts $left_gates 1 $pr_contacts $right_gates -1] {
    set last [expr {[llength $contacts] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        set x [lindex $contacts $i]
        set from_outer [expr {$sign > 0 ? $i : $last - $i}]
        if {$from_outer % 2 == 1} {
            if {$sign > 0} {
                strip $x $pmos_y $p_top_level
                lappend pmos_outp $x
            } else {
                strip $x $p_bottom_level $pmos_y
                lappend pmos_outn $x
            }
            continue
        }
        set reach [region_reach $gates $i]
        bar $x [expr {$pmos_y - $reach}] [expr {$pmos_y + $reach}]
        lappend vdd_strips $x
        if {$from_outer > 0} {
            if {$sign > 0} {
                strip $x $pmos_y [expr {$p_ring_inner_top + 0.1}]
            } else {
                strip $x [expr {$p_ring_inner_bottom - 0.1}] $pmos_y
            }
        }
    }
}

# n-well and its ring
set nring_x0 [expr {$pmos_x - $rule(ring_gap)}]
set nring_x1 [expr {$pmos_x + $pmos_length + $rule(ring_gap)}]
ring nsd nsc $nring_x0 $p_ring_inner_bottom $nring_x1 $p_ring_inner_top
set well_x0 [expr {$nring_x0 - $rule(ring_width) - $rule(well_tap)}]
set well_x1 [expr {$nring_x1 + $rule(ring_width) + $rule(well_tap)}]
draw nwell $well_x0 $well_bottom $well_x1 $well_top

# vdd bus through the middle of the pmos rows, tied to the ring sides
set vdd_left [expr {$nring_x0 - $rule(ring_width) / 2.0}]
set vdd_right [expr {$nring_x1 + $rule(ring_width) / 2.0}]
foreach x $vdd_strips { mcon_at $x $pmos_y }
foreach x [list $vdd_left $vdd_right] {
    mcon_at $x $pmos_y
    wire metal1 $x [expr {$pmos_y - $rule(bus_half)}] $x [expr {$well_top - $rule(well_tap) - $rule(ring_width) / 2.0}] $rule(bus_half)
}
wire metal1 [expr {$vdd_left - 0.145}] $pmos_y [expr {$vdd_right + 0.145}] $pmos_y $rule(bus_half)

# output buses over the pmos rows, joined to the latch's by the risers
bus $p_top_level [concat $pmos_outp $p2_pcs $x_outp] [concat $pmos_outp $p2_pcs]
bus $p_bottom_level [concat $p1_pcs $pmos_outn $x_outn] [concat $p1_pcs $pmos_outn]
via_at $x_outp $p_top_level
via_at $x_outn $p_bottom_level
# both risers run up to the top bus, so that each crosses the other's bus once and both pass
# the vdd bus alike
foreach x [list $x_outp $x_outn] {
    wire metal2 $x 0 $x $p_top_level 0.13
}

# clock line between the rings, on to the N5 gates
foreach x [list $x_clk_left $x_clk_right] {
    via_at $x $p_bottom_level
    mcon_at $x $p_bottom_level
    wire metal2 $x $clk_y $x $p_bottom_level 0.13
    via_at $x $clk_y
}
# the clock line turns down between the well and the foot row to the bar over the N5 contacts
set clk_turn_x [expr {$foot_gap + $rule(metal_space) + 0.13}]
wire metal1 [expr {$x_clk_left - 0.16}] $clk_y [expr {$clk_turn_x + 0.115}] $clk_y $rule(bus_half)
wire metal1 $clk_turn_x [expr {min($clk_y - 0.115, $foot_clk_level - 0.13)}] \
    $clk_turn_x [expr {max($clk_y + 0.115, $foot_clk_level + 0.13)}] $rule(bus_half)
wire metal1 [expr {$clk_turn_x - 0.115}] $foot_clk_level [expr {[lindex $clk_pcs 0] + 0.16}] $foot_clk_level 0.13
foreach x $clk_pcs {
    mcon_at $x $foot_clk_level
    via_at $x $foot_clk_level
}
wire metal2 [lindex $clk_pcs 0] $foot_clk_level [lindex $clk_pcs end] $foot_clk_level 0.13
set clk_pin_x [lindex $clk_pcs end]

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

# enable bar over the N6 contacts
foreach x $en_pcs { mcon_at $x $foot_en_level }
wire metal1 [expr {[lindex $en_pcs 0] - 0.145}] $foot_en_level [expr {[lindex $en_pcs end] + 0.145}] $foot_en_level \
    $rule(bus_half)

# Input switches right of the n-well, P5 bl to gn and P6 blb to gp, in an extension of the well
# with a tap of its own under the vdd rail. Each diffusion keeps the ring's gap from the n+ ring
# and from that tap, which stands level with the ring's top side. A switch narrower than 1 um
# keeps the bottom edge of a 1 um one, so that its gate contact stays clear of the gp via below.
set switch_y [row_centre [expr {$p_ring_inner_top - $rule(ring_gap) - max($switch_width, 1.0)}] $switch_width]
set switch_bottom [lindex [row_edges $switch_y $switch_width] 0]
set p5_x [expr {$nring_x1 + $rule(ring_width) + $rule(ring_gap)}]
lassign [fet_row pfetlvt pdiff pdc $p5_x $switch_y [list $switch_size]] p5_edges p5_contacts p5_end
set p6_x [expr {$p5_end + $rule(diff_space)}]
lassign [fet_row pfetlvt pdiff pdc $p6_x $switch_y [list $switch_size]] p6_edges p6_contacts p6_end
lassign $p5_contacts x_gn_switch x_bl
lassign $p6_contacts x_gp_switch x_blb

# The gp link runs at the height of the vdd bus, below the switches' upper vias, so that it passes
# under the bl riser. The gn link runs above the output vias along the top edge. The vias keep
# their heights at every switch width, and a contact whose diffusion stops short of its via
# reaches it on its li strip.
set gp_link_y $pmos_y
set switch_via_y [expr {$gp_link_y + 0.58}]
set gn_link_y [expr {$p_top_level + 0.16 + $rule(metal_space) + 0.13}]
foreach {x y} [list $x_gn_switch $switch_via_y $x_bl $switch_via_y $x_gp_switch $gp_link_y $x_blb $switch_via_y] {
    strip $x [expr {min($switch_y, $y - 0.085)}] [expr {max($switch_y, $y + 0.085)}]
    mcon_at $x $y
    via_at $x $y
}
wire metal2 $x_gp $gp_level $x_gp $gp_link_y 0.13
wire metal2 [expr {$x_gp - 0.13}] $gp_link_y [expr {$x_gp_switch + 0.13}] $gp_link_y 0.13
wire metal2 $x_gn $gn_level $x_gn $gn_link_y 0.13
wire metal2 [expr {$x_gn - 0.13}] $gn_link_y [expr {$x_gn_switch + 0.13}] $gn_link_y 0.13
wire metal2 $x_gn_switch $switch_via_y $x_gn_switch [expr {$gn_link_y + 0.13}] 0.13
foreach x [list $x_bl $x_blb] {
    wire metal2 $x $switch_via_y $x $well_top 0.13
}

# switch gates to the clock line below them
set switch_pc_level [contact_level $switch_bottom -1 $rule(pc_pdiff)]
set switch_gate_xs {}
foreach edges [list $p5_edges $p6_edges] {
    set x [gate_centre $edges 0]
    gate_extension $edges [list $switch_size] $switch_y 0 $switch_pc_level -1
    poly_contact $x $switch_pc_level
    mcon_at $x $switch_pc_level
    square metal1 $x $switch_pc_level 0.145
    draw metal1 [expr {$x - 0.115}] [expr {$clk_y - $rule(bus_half)}] [expr {$x + 0.115}] $switch_pc_level
    lappend switch_gate_xs $x
}
wire metal1 $clk_turn_x $clk_y [expr {[lindex $switch_gate_xs end] + 0.115}] $clk_y $rule(bus_half)

# switch well tap under the vdd rail
set tap_x0 $p5_x
set tap_x1 $p6_end
set tap_y0 $p_ring_inner_top
set tap_y1 [expr {$tap_y0 + $rule(ring_width)}]
set tap_margin [expr {($rule(ring_width) - $rule(contact)) / 2.0}]
draw nsd $tap_x0 $tap_y0 $tap_x1 $tap_y1
draw nsc [expr {$tap_x0 + 0.12}] [expr {$tap_y0 + $tap_margin}] [expr {$tap_x1 - 0.12}] [expr {$tap_y1 - $tap_margin}]
draw li [expr {$tap_x0 + 0.12 - $rule(li_contact)}] [expr {$tap_y0 + $tap_margin}] \
    [expr {$tap_x1 - 0.12 + $rule(li_contact)}] [expr {$tap_y1 - $tap_margin}]
for {set x [expr {$tap_x0 + 0.3}]} {$x < $tap_x1 - 0.2} {set x [expr {$x + 0.5}]} {
    mcon_at $x [expr {($tap_y0 + $tap_y1) / 2.0}]
}
draw nwell $well_x1 [expr {$switch_bottom - $rule(well_tap)}] [expr {$tap_x1 + $rule(well_tap)}] $well_top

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
foreach {x y} [list $clk_pin_x $foot_clk_level $en_pin_x $foot_en_level] {
    via_at $x $y
    wire metal2 $x $y $x $well_top 0.13
}

# ports on metal, in the schematic's order
set pin 0.13
set pin_top [expr {$well_top - 0.3}]
pin_label bl metal2 [expr {$x_bl - $pin}] $pin_top [expr {$x_bl + $pin}] $well_top 1 input signal
pin_label blb metal2 [expr {$x_blb - $pin}] $pin_top [expr {$x_blb + $pin}] $well_top 2 input signal
pin_label outp metal2 [expr {$x_outp - $pin}] 0 [expr {$x_outp + $pin}] 0.3 3 output signal
pin_label outn metal2 [expr {$x_outn - $pin}] 0 [expr {$x_outn + $pin}] 0.3 4 output signal
pin_label clk metal2 [expr {$clk_pin_x - $pin}] $pin_top [expr {$clk_pin_x + $pin}] $well_top 5 input signal
pin_label en metal2 [expr {$en_pin_x - $pin}] $pin_top [expr {$en_pin_x + $pin}] $well_top 6 input signal
pin_label vdd metal1 $well_x0 [expr {$vdd_y - 0.115}] [expr {$well_x0 + 0.5}] [expr {$vdd_y + 0.115}] 7 inout power
pin_label vss metal1 $bottom_x0 0.03 [expr {$bottom_x0 + 0.5}] 0.26 8 inout ground

select top cell
save clsa
gds write clsa.gds
lef write clsa.lef -hide
quit -noprompt
