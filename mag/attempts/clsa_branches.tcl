source $env(CLSA_SIZING)
cd $env(CLSA_OUT)

# The foot switch of the sizing file becomes two branch switches, N5 over N3 and N7 over N4,
# each with half of its fingers.
set sizing(N5.w) [expr {$sizing(N5.w) / 2.0}]
set sizing(N5.fingers) [expr {$sizing(N5.fingers) / 2}]
foreach key {model w l fingers} { set sizing(N7.$key) $sizing(N5.$key) }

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

# contact centres of a row as fet_row would draw it from x0
proc row_contacts {x0 gates} {
    set count [llength $gates]
    set x $x0
    set centres {}
    for {set i 0} {$i <= $count} {incr i} {
        set left [expr {$i > 0 ? [lindex $gates [expr {$i - 1}] 1] : 0}]
        set right [expr {$i < $count ? [lindex $gates $i 1] : 0}]
        set length [region_length $left $right]
        lappend centres [contact_x $x $length $left $right]
        set x [expr {$x + $length}]
        if {$i < $count} { set x [expr {$x + [lindex $gates $i 0]}] }
    }
    return $centres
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
        lappend in_nets yn
    } else {
        lappend in_nets yp
    }
}

# latch row: N1 x k, N2 x 2k and N1 x k on three diffusions, since N1 and N2 share no net
set half_n1 [expr {$sizing(N1.fingers) / 2}]
set n1_gates [lrepeat $half_n1 [finger N1]]
set n2_gates [lrepeat $sizing(N2.fingers) [finger N2]]
set n1_length [row_length $n1_gates]
set n2_length [row_length $n2_gates]
set latch_length [expr {2 * ($n1_length + $rule(diff_space)) + $n2_length}]
set latch_width [expr {max([lindex [finger N1] 1], [lindex [finger N2] 1])}]

# Switch row: N5 x k, N7 x k, N7 x k and N5 x k on four diffusions, each with its drain at the
# outer end, so that xp and xn, and yp and yn, carry the same junction area. A shared middle
# region would give one net of a pair half the junction of the other, and this latch turns such
# an imbalance into offset.
set half_n5 [expr {$sizing(N5.fingers) / 2}]
set half_n7 [expr {$sizing(N7.fingers) / 2}]
set n5_gates [lrepeat $half_n5 [finger N5]]
set n7_gates [lrepeat $half_n7 [finger N7]]
set n5_length [row_length $n5_gates]
set n7_length [row_length $n7_gates]
set switch_width [expr {max([lindex [finger N5] 1], [lindex [finger N7] 1])}]

# The N5 diffusions stand as far out as puts their inner yp contacts under the innermost yp
# drains of the input row, so that both rows share one li strip there. At the least spacing the
# two strips would pass within 0.12 um of each other between the yp and yn buses.
set input_offsets [row_contacts [expr {-$input_length / 2.0}] $input_gates]
set yp_offset inf
foreach net $in_nets offset $input_offsets {
    if {$net eq "yp" && $offset > 0} { set yp_offset [expr {min($yp_offset, $offset)}] }
}
set n5_inner [lindex [row_contacts 0 $n5_gates] 0]
set n5_gap [snap [expr {$yp_offset - $n5_inner - $rule(diff_space) / 2.0 - $n7_length}]]
if {$n5_gap < $rule(diff_space)} {
    error "switch row: the N5 diffusions would stand [format %.3f $n5_gap] um from N7"
}
set switch_length [expr {2 * ($n5_length + $n5_gap + $n7_length) + $rule(diff_space)}]

# Vertical metal2: the output risers stand at riser_offset either side of the centre, the bitline
# risers further out, and xn rises at the centre itself.
set riser_offset 0.5
set bitline_offset 1.0

# pmos rows: vdd P3 outp P1 vdd .. and its mirror .. vdd P2 outn P4 vdd. The rows stand apart far
# enough for the clock contacts at their outer ends to clear the bitline risers.
set left_gates [concat [lrepeat $sizing(P3.fingers) [finger P3]] [lrepeat $sizing(P1.fingers) [finger P1]]]
set right_gates [lreverse $left_gates]
set row_pmos [row_length $left_gates]
set pmos_gap [snap [expr {max($rule(diff_space), 2 * ($bitline_offset + 0.6) - 2 * $row_pmos)}]]
set pmos_length [expr {2 * $row_pmos + $pmos_gap}]
set pmos_width [expr {max([lindex [finger P1] 1], [lindex [finger P3] 1])}]

# horizontal plan: every row centred on one axis
set ring_span [expr {$rule(ring_gap) + $rule(ring_width)}]
set half_nmos [expr {max($input_length, $latch_length, $switch_length) / 2.0 + $ring_span}]
set half_pmos [expr {$pmos_length / 2.0 + $ring_span + $rule(well_tap)}]
set centre [snap [expr {max($half_nmos, $half_pmos)}]]
set input_x [expr {$centre - $input_length / 2.0}]
set latch_x [expr {$centre - $latch_length / 2.0}]
set switch_x [expr {$centre - $switch_length / 2.0}]
set pmos_x [expr {$centre - $pmos_length / 2.0}]

# Vertical plan inside the p+ ring: the latch row, its outp level, the xp and xn buses, the switch
# row with its clock level, the yp and yn buses, the input row and above it the bl and blb levels.
# Each metal1 level keeps its spacing from a via pad on the next.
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
set switch_y [row_centre [expr {$xn_level + $rule(pc_ndiff) + $rule(contact) / 2.0}] $switch_width]
lassign [row_edges $switch_y $switch_width] switch_bottom switch_top
set switch_clk_level [snap [contact_level $switch_top 1 $rule(pc_ndiff)]]
set yp_level [expr {$switch_clk_level + $level_step}]
set yn_level [expr {$yp_level + $level_step}]
set input_y [row_centre [expr {$yn_level + $rule(pc_ndiff) + $rule(contact) / 2.0}] $input_width]
lassign [row_edges $input_y $input_width] input_bottom input_top
set bl_level [snap [contact_level $input_top 1 $rule(pc_ndiff)]]
set blb_level [expr {$bl_level + $level_step}]
set ring_inner_bottom $rule(ring_width)
set ring_inner_top [expr {$blb_level + 0.25}]
set pring_top [expr {$ring_inner_top + $rule(ring_width)}]
# The clock runs between a vss line on the p+ ring and a vdd line on the n+ ring, so that it
# couples to neither output bus. The gap leaves metal1 spacing around its via pads.
set clk_y [expr {$pring_top + 0.24}]

set x_outp [expr {$centre - $riser_offset}]
set x_outn [expr {$centre + $riser_offset}]
set x_bl [expr {$centre - $bitline_offset}]
set x_blb [expr {$centre + $bitline_offset}]

# Input pair. The tail regions beside the dummies carry one finger's current, and every other
# tail region two, so their contacts are half as tall to give each finger the same source
# resistance.
lassign [fet_row nfetlvt ndiff ndc $input_x $input_y $input_gates [list 1 [expr {[llength $input_gates] - 1}]]] \
    in_edges in_contacts in_end

# every input gate joins above the row, N4 to bl and N3 to blb; the drains go down to their buses
set bl_pcs [group_regions $in_contacts $n4_first $n4_last]
gate_group $in_edges $input_gates $input_y $n4_first $n4_last $input_top 1 $rule(pc_ndiff) $bl_pcs
set blb_pcs {}
foreach {first last} [list 1 $half_n3 [expr {$n4_last + 1}] [expr {$last_gate - 1}]] {
    set pcs [group_regions $in_contacts $first $last]
    gate_group $in_edges $input_gates $input_y $first $last $input_top 1 $rule(pc_ndiff) $pcs
    foreach x $pcs { strip $x $bl_level $blb_level }
    set blb_pcs [concat $blb_pcs $pcs]
}
set input_yp {}
set input_yn {}
for {set i 0} {$i <= $gate_count} {incr i} {
    set x [lindex $in_contacts $i]
    switch [lindex $in_nets $i] {
        yp {
            strip $x $yp_level $input_y
            lappend input_yp $x
        }
        yn {
            strip $x $yn_level $input_y
            lappend input_yn $x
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

# Switch row. The drains go down to the xp and xn buses and take the clock above them, while
# the sources rise past the clock level to the yp and yn buses.
set n7_x [expr {$switch_x + $n5_length + $n5_gap}]
set switch_parts [list \
    left $switch_x p $n5_gates \
    left $n7_x n $n7_gates \
    right [expr {$n7_x + $n7_length + $rule(diff_space)}] n $n7_gates \
    right [expr {$n7_x + 2 * $n7_length + $rule(diff_space) + $n5_gap}] p $n5_gates]
set switch_xp {}
set switch_xn {}
set switch_yp {}
set switch_yn {}
set clk_pcs {}
foreach {part x0 side gates} $switch_parts {
    lassign [fet_row nfetlvt ndiff ndc $x0 $switch_y $gates] edges contacts end
    set count [llength $gates]
    set drains {}
    for {set i 0} {$i <= $count} {incr i} {
        set x [lindex $contacts $i]
        set from_outer [expr {$part eq "right" ? $count - $i : $i}]
        if {$from_outer % 2 == 0} {
            strip $x [set x${side}_level] $switch_y
            lappend switch_x$side $x
            lappend drains $x
        } else {
            strip $x $switch_y [set y${side}_level]
            lappend switch_y$side $x
        }
    }
    gate_group $edges $gates $switch_y 0 [expr {$count - 1}] $switch_top 1 $rule(pc_ndiff) $drains
    set clk_pcs [concat $clk_pcs $drains]
}

# A source strip that ends beside an input drain of its net joins it in li at the bus, and only
# the input drain takes a cut, since two cuts there would break mcon spacing.
foreach side {p n} {
    set level [set y${side}_level]
    foreach x [set switch_y$side] {
        set nearest {}
        foreach drain [set input_y$side] {
            if {abs($drain - $x) < 0.6 && ($nearest eq "" || abs($drain - $x) < abs($nearest - $x))} {
                set nearest $drain
            }
        }
        if {$nearest eq ""} {
            mcon_at $x $level
        } else {
            draw li [expr {min($x, $nearest) - 0.085}] [expr {$level - 0.085}] \
                [expr {max($x, $nearest) + 0.085}] [expr {$level + 0.085}]
        }
    }
}

# xp and xn buses under the switch row, yp and yn buses over it
bus $xp_level [concat $switch_xp $xp_vias] $switch_xp
bus $xn_level [concat $switch_xn $centre] $switch_xn
bus $yp_level [concat $input_yp $switch_yp] $input_yp
bus $yn_level [concat $input_yn $switch_yn] $input_yn
bus $switch_clk_level $clk_pcs $clk_pcs

# latch outputs: outp above the row, outn below it
bus $outp_level [concat $latch_outp $x_outp] $latch_outp
bus $outn_level [concat $latch_outn $x_outn] $latch_outn
via_at $x_outp $outp_level
via_at $x_outn $outn_level

# bitline buses above the input row
bus $bl_level [concat $bl_pcs $x_bl] $bl_pcs
bus $blb_level [concat $blb_pcs $x_blb] $blb_pcs
via_at $x_bl $bl_level
via_at $x_blb $blb_level

# p+ guard ring round the three rows
set nmos_x0 [expr {min($input_x, $latch_x, $switch_x)}]
set nmos_x1 [expr {max($in_end, $latch_x + $latch_length, $switch_x + $switch_length)}]
set pring_x0 [expr {$nmos_x0 - $rule(ring_gap)}]
set pring_x1 [expr {$nmos_x1 + $rule(ring_gap)}]
ring psd psc $pring_x0 $ring_inner_bottom $pring_x1 $ring_inner_top

# Foot row of N6 alone, tail N6 vss N6 tail .., level with the input row so that the tail strap
# runs straight into it.
set foot_gates [lrepeat $sizing(N6.fingers) [finger N6]]
set foot_nets {}
for {set i 0} {$i <= $sizing(N6.fingers)} {incr i} {
    lappend foot_nets [expr {$i % 2 == 0 ? "tail" : "vss"}]
}
set foot_width [lindex [finger N6] 1]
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

# The tail regions join on metal2 across the row, at the height of the tail strap where every
# tail bar reaches it.
set tail_reach [least_reach $foot_regions tail]
set tail_link_y [snap [expr {min(max($input_y, $foot_y - $tail_reach + 0.13), $foot_y + $tail_reach - 0.13)}]]
set xs {}
foreach region $foot_regions {
    lassign $region name x reach
    if {$name eq "tail"} { lappend xs $x }
}
foreach x $xs {
    draw metal1 [expr {$x - 0.115}] [expr {min($tail_link_y, $foot_y)}] [expr {$x + 0.115}] [expr {max($tail_link_y, $foot_y)}]
    via_at $x $tail_link_y
}
wire metal2 [expr {[lindex $xs 0] - 0.13}] $tail_link_y [expr {[lindex $xs end] + 0.13}] $tail_link_y 0.13

# N6 gates take the enable above the row
set foot_en_level [snap [contact_level $foot_top 1 $rule(pc_ndiff)]]
set en_pcs [group_regions $foot_contacts 0 [expr {$count - 1}]]
gate_group $foot_edges $foot_gates $foot_y 0 [expr {$count - 1}] $foot_top 1 $rule(pc_ndiff) $en_pcs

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
# the bitline risers and the vdd bus alike
foreach x [list $x_outp $x_outn] {
    wire metal2 $x 0 $x $p_top_level 0.13
}

# clock line between the rings, on to the switch gates
foreach x [list $x_clk_left $x_clk_right] {
    via_at $x $p_bottom_level
    mcon_at $x $p_bottom_level
    wire metal2 $x $clk_y $x $p_bottom_level 0.13
    via_at $x $clk_y
}
# The clock line turns down on metal2 between the rings and the foot row, across the tail
# strap, and comes back into the p+ ring on metal1 at the level of the switch gates.
set clk_turn_x [expr {$foot_gap + $rule(metal_space) + 0.13}]
wire metal1 [expr {$x_clk_left - 0.16}] $clk_y $clk_turn_x $clk_y $rule(bus_half)
via_at $clk_turn_x $clk_y
wire metal2 $clk_turn_x $switch_clk_level $clk_turn_x $clk_y 0.13
via_at $clk_turn_x $switch_clk_level
wire metal1 [lindex $clk_pcs end] $switch_clk_level $clk_turn_x $switch_clk_level $rule(bus_half)
set clk_pin_x $clk_turn_x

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
foreach {x y} [list $x_bl $bl_level $x_blb $blb_level $clk_pin_x $clk_y $en_pin_x $foot_en_level] {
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
