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

# Input pair. The tail regions beside the dummies carry one finger's current, and every other
# tail region two, so their contacts are half as tall to give each finger the same source
# resistance.
lassign [fet_row nfetlvt ndiff ndc $input_x $input_y $input_gates [list 1 [expr {[llength $input_gates] - 1}]]] \
    in_edges in_contacts in_end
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
# device. A gate on vss would leave a real gate capacitance between vss and tail. The outer region
# of each dummy reaches tail only through the dummy's gate: Magic's resistance extraction joins
# both sides of a shorted dummy, and a contact of its own there would feed the outermost finger's
# source in parallel with its own contact, at one end of the row only.
foreach {index inner outer level sign} [list \
        0 1 0 $n_top_level 1 \
        $last_gate [expr {$gate_count - 1}] $gate_count $n_bottom_level -1] {
    set x [gate_centre $in_edges $index]
    set other [expr {$sign > 0 ? $n_bottom_level : $n_top_level}]
    foreach {region tie side} [list $inner $level $sign $outer $other [expr {-$sign}]] {
        set tail_x [lindex $in_contacts $region]
        gate_extension $in_edges $input_gates $input_y $index $tie $side
        poly_contact $x $tie
        set far [expr {$tail_x + ($tail_x > $x ? 0.085 : -0.085)}]
        draw li $x [expr {$tie - 0.085}] $far [expr {$tie + 0.085}]
        strip $tail_x $input_y $tie
    }
}
set ring_inner_top [expr {$input_top + $n_zone}]
set ring_inner_bottom [expr {$input_bottom - $n_zone}]

# p+ guard ring
set pring_x0 [expr {$input_x - $rule(ring_gap)}]
set pring_x1 [expr {$in_end + $rule(ring_gap)}]
ring psd psc $pring_x0 $ring_inner_bottom $pring_x1 $ring_inner_top

# tail bus through the middle of the row, past the dummies' outer regions
for {set i 1} {$i < $gate_count} {incr i} {
    if {[lindex $in_nets $i] eq "tail"} {
        mcon_at [lindex $in_contacts $i] $input_y
    }
}

# Foot row beside the ring and the well, vss N4 foot N3 tail N3 foot N4 vss for each pair of
# pairs, so that two N3 fingers share each tail region. Every foot region then lies between an N3
# and an N4 finger, so that the decision current crosses no foot wire. Spare N4 fingers stand
# round the first vss region and spare N3 fingers round the first tail region, each pair with a
# foot region of its own.
proc foot_order {n3 n4} {
    set pairs [expr {min($n3, $n4)}]
    set order [list vss]
    for {set i 0} {$i < $pairs / 2} {incr i} {
        lappend order N4 foot N3 tail N3 foot N4 vss
    }
    set spare [list]
    for {set i 0} {$i < ($n4 - $pairs) / 2} {incr i} {
        lappend spare N4 foot N4 vss
    }
    set order [concat [lrange $order 0 0] $spare [lrange $order 1 end]]
    set spare [list]
    for {set i 0} {$i < ($n3 - $pairs) / 2} {incr i} {
        lappend spare N3 foot N3 tail
    }
    set first [lsearch $order tail]
    return [concat [lrange $order 0 $first] $spare [lrange $order [expr {$first + 1}] end]]
}

set foot_sequence [foot_order $sizing(N3.fingers) $sizing(N4.fingers)]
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
set foot_width [expr {max([lindex [finger N3] 1], [lindex [finger N4] 1])}]
set well_x1 [expr {$pmos_x + $pmos_length + $rule(ring_gap) + $rule(ring_width) + $rule(well_tap)}]
# the clock rises in the gap between the foot row and the rings, clear of the vss shield line
set foot_gap [expr {max($pring_x1 + $rule(ring_width), $well_x1)}]
set foot_x [expr {$foot_gap + 0.55}]
set foot_bottom [expr {$rule(ring_width) + $rule(pc_ndiff) + 0.35}]
set foot_top [expr {$foot_bottom + $foot_width}]
set foot_y [expr {($foot_bottom + $foot_top) / 2.0}]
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
# the tail bus where every tail bar reaches it, and the foot link 0.46 um above it, or below it
# where that leaves the foot bars.
set tail_reach [least_reach $foot_regions tail]
set foot_reach [least_reach $foot_regions foot]
# A finger width that is an odd count of 5 nm puts the middle of the input row between grid
# points, and a via square rounded there can lose the room for its cut, so every level here is
# snapped to the grid.
set tail_link_y [snap [expr {min(max($input_y, $foot_y - $tail_reach + 0.13), $foot_y + $tail_reach - 0.13)}]]
set foot_link_y [expr {$tail_link_y + 0.46}]
if {$foot_link_y > $foot_y + $foot_reach - 0.07 && $tail_link_y - 0.46 > $foot_y - $foot_reach + 0.07} {
    set foot_link_y [expr {$tail_link_y - 0.46}]
}

# N3 gates take their contacts just above their own diffusion, so that a short N3 beside a tall
# N4 keeps a short poly run. The clock joins them on metal2 over the taller regions, clear of the
# links and of the tail bus. N4 takes the enable on metal1 above every region.
set foot_clk_level [snap [expr {max([contact_level [expr {$foot_y + [lindex [finger N3] 1] / 2.0}] 1 $rule(pc_ndiff)], \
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
    if {[lindex $foot_kinds $first] eq "N3"} {
        set level $foot_clk_level
    } else {
        set level $foot_en_level
    }

    # the contact sits on a region inside the group, or on the row's end beside a lone gate
    if {$last > $first} {
        set region [expr {$first + 1}]
    } elseif {$first == 0} {
        set region 0
    } else {
        set region $count
    }
    set x [lindex $foot_contacts $region]
    set x0 [expr {min([lindex [lindex $foot_edges $first] 0], $x - 0.135)}]
    set x1 [expr {max([lindex [lindex $foot_edges $last] 1], $x + 0.135)}]
    draw poly $x0 [expr {$level - 0.165}] $x1 [expr {$level + 0.165}]
    for {set gate $first} {$gate <= $last} {incr gate} {
        gate_extension $foot_edges $foot_gates $foot_y $gate $level 1
    }
    poly_contact $x $level
    if {$level == $foot_clk_level} {
        lappend clk_pcs $x
    } else {
        lappend en_pcs $x
    }
    set first $i
}

# The row's first region is vss, so the tail bus climbs to metal2 in the gap before the row and
# runs on to the tail regions there.
set tail_entry [expr {[lindex $foot_contacts 0] - 0.43}]
foreach {net y start} [list tail $tail_link_y $tail_entry foot $foot_link_y {}] {
    set xs {}
    foreach region $foot_regions {
        lassign $region name x reach
        if {$name eq $net} { lappend xs $x }
    }
    foreach x $xs {
        draw metal1 [expr {$x - 0.115}] [expr {min($y, $foot_y)}] [expr {$x + 0.115}] [expr {max($y, $foot_y)}]
        via_at $x $y
    }
    if {$start eq ""} {
        set start [lindex $xs 0]
    }
    wire metal2 [expr {$start - 0.13}] $y [expr {[lindex $xs end] + 0.13}] $y 0.13
}

# tail bus from the input row to its via before the foot row
set tail_left [lindex $in_contacts 0]
wire metal1 [expr {$tail_left - 0.145}] $input_y $tail_entry $input_y $rule(power_half)
draw metal1 [expr {$tail_entry - 0.16}] [expr {min($input_y - 0.15, $tail_link_y - 0.13)}] \
    [expr {$tail_entry + 0.16}] [expr {max($input_y + 0.15, $tail_link_y + 0.13)}]
via_at $tail_entry $tail_link_y

# The well sits just above the clock line, and higher where a tall foot row needs the room
# under the vdd rail for its enable bar.
set well_bottom [expr {$pring_top + 0.3}]
set well_height [expr {2 * ($rule(well_tap) + $rule(ring_width) + $p_zone) + $pmos_width}]
set rail_floor [expr {$foot_en_level + 0.13 + $rule(metal_space) + $rule(bus_half) + $rule(well_tap) + $rule(ring_width) / 2.0}]
set well_bottom [expr {max($well_bottom, $rail_floor - $well_height)}]
set pmos_bottom [expr {$well_bottom + $rule(well_tap) + $rule(ring_width) + $p_zone}]
set pmos_top [expr {$pmos_bottom + $pmos_width}]
set pmos_y [expr {($pmos_bottom + $pmos_top) / 2.0}]
set well_top [expr {$pmos_top + $p_zone + $rule(ring_width) + $rule(well_tap)}]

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
        set reach [region_reach $left_gates $i]
        bar $x [expr {$pmos_y - $reach}] [expr {$pmos_y + $reach}]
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
        set reach [region_reach $right_gates $i]
        bar $x [expr {$pmos_y - $reach}] [expr {$pmos_y + $reach}]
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
# The clock line turns up between the well and the foot row and climbs to metal2 there, since
# the N3 contacts stand inside the row over regions whose bars may reach above their level.
set clk_turn_x [expr {$foot_gap + $rule(metal_space) + 0.13}]
wire metal1 [expr {$x_bl - 0.16}] $clk_y [expr {$clk_turn_x + 0.115}] $clk_y $rule(bus_half)
wire metal1 $clk_turn_x [expr {$clk_y - 0.115}] $clk_turn_x [expr {$foot_clk_level + 0.13}] $rule(bus_half)
# A low clock level brings the via beside the end of the vss shield line, so there its metal1 pad
# runs along the riser, whose width keeps the spacing.
if {abs($foot_clk_level - ($pring_top - $rule(ring_width) / 2.0)) < $rule(bus_half) + 0.13 + $rule(metal_space)} {
    draw metal1 [expr {$clk_turn_x - 0.13}] [expr {$foot_clk_level - 0.16}] [expr {$clk_turn_x + 0.13}] \
        [expr {$foot_clk_level + 0.16}]
    draw metal2 [expr {$clk_turn_x - 0.13}] [expr {$foot_clk_level - 0.16}] [expr {$clk_turn_x + 0.13}] \
        [expr {$foot_clk_level + 0.16}]
    square via1 $clk_turn_x $foot_clk_level 0.13
} else {
    via_at $clk_turn_x $foot_clk_level
}
foreach x $clk_pcs {
    mcon_at $x $foot_clk_level
    via_at $x $foot_clk_level
}
wire metal2 [expr {$clk_turn_x - 0.13}] $foot_clk_level [expr {[lindex $clk_pcs end] + 0.13}] $foot_clk_level 0.13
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

# enable bar over the N4 contacts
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
foreach {x y} [list $x_bl $p_top_level $x_blb $p_top_level $clk_pin_x $foot_clk_level $en_pin_x $foot_en_level] {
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
