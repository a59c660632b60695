# dial_inpair: the four pair devices in two units each, in a common-centroid
# array of two rows with dummies, the tail and steering switches on the axis,
# the reset and precharge switches and the replica placed symmetrically.

source layout/draw.tcl
load dial_inpair -silent
box 0 0 0 0

# pair unit, eight fingers of w by l
set unit_w 25
set unit_l 0.3
set unit_nf 8

# floorplan

# The rows, columns, buses and trunks follow from the generated unit's
# outline. Wells of different nets keep nwell.2a's 1.27 um apart, with room
# for the metal3 stubs that run between them.
set well_spacing 1.27
set unit_gap 1.81
set dummy_gap 1.66
lassign [outline pfet_01v8 $unit_w $unit_l $unit_nf] unit_half_x unit_half_y
lassign [outline pfet_01v8 $unit_w $unit_l 2] dummy_half_x dummy_half_y
need {$unit_gap >= $well_spacing} "unit wells $unit_gap um apart, under the n-well spacing"
need {$dummy_gap >= $well_spacing} "dummy wells $dummy_gap um apart, under the n-well spacing"

set track [dict create inp 3.5 dp 2.5 csa 0.5 csb -0.5 dn -2.5 inn -3.5]
set track_top 3.75
set row_y [expr {$track_top + 0.055 + $unit_half_y}]
set unit_pitch [expr {2 * $unit_half_x + $unit_gap}]
set unit_x {}
foreach k {-1.5 -0.5 0.5 1.5} {
    lappend unit_x [expr {$k * $unit_pitch}]
}
set array_x [expr {1.5 * $unit_pitch + $unit_half_x}]
set dummy_x [expr {$array_x + $dummy_gap + $dummy_half_x}]
set edge [expr {$dummy_x + $dummy_half_x}]
set track_x [expr {$array_x + 0.7}]
set strap_dy [expr {round($unit_w * 33.2) / 100.0}]

# the nearer gate row's metal2 tap against the outer tracks, at metal2's
# 0.14 um spacing
set tap_low [expr {$row_y - $unit_w / 2.0 - 0.205 - 0.115 - 0.2}]
need {$tap_low >= $track_top + 0.14} "the gate row at $tap_low um falls inside the tracks"

set vdd_y [expr {$row_y + $unit_half_y + 2.0}]
set vrep_y [expr {-$vdd_y - 1.5}]
set vref_y [expr {-$vdd_y - 2.5}]
set pbias_y [expr {-$vdd_y - 4.0}]
set rep_y [expr {$pbias_y - 2.405 - $unit_half_y}]
set vss_y [expr {$rep_y - $unit_half_y - 1.905}]
set trunk [dict create cs [expr {$edge + 3.0}] vrep [expr {$edge + 12.0}] \
    vref [expr {$edge + 13.0}] vdd [expr {$edge + 14.0}] vss [expr {$edge + 16.0}]]
set side_x [expr {$edge + 8.0}]

# pair array

# Common centroid in two rows, every unit drawn by the same generator call
# in the same orientation. The inp units of both pairs hold the outer
# columns and the inn units the inner ones, so a gradient that is even
# across the array moves both pairs alike and leaves no offset difference,
# and both wells have the same neighbours. Outer strips are sources, so
# each drain strip is shared by two fingers.
set rows [list \
    $row_y {{a dp inp} {a dn inn} {b dn inn} {b dp inp}} \
    -$row_y {{b dp inp} {b dn inn} {a dn inn} {a dp inp}}]

set index 0
foreach {cy units} $rows {
    if {$cy > 0} {
        set offsets {-2.0 -0.4 1.2}
        set side -1
    } else {
        set offsets {-1.2 0.4 2.0}
        set side 1
    }
    lassign $offsets source_dx drain_dx gate_dx
    foreach cx $unit_x unit $units {
        lassign $unit pair drain gate
        set name pair_[incr index]
        set source cs$pair
        device pfet_01v8 $name $cx $cy $unit_w $unit_l $unit_nf
        gates $name
        strap $name [expr {$cy + $strap_dy}] 0 1
        strap $name [expr {$cy - $strap_dy}] 0 1
        strap $name $cy 1

        set sx [expr {$cx + $source_dx}]
        vbar metal3 $sx [expr {$cy - $side * $strap_dy}] [dict get $track $source]
        via2 $sx [expr {$cy + $strap_dy}]
        via2 $sx [expr {$cy - $strap_dy}]
        via2 $sx [dict get $track $source]

        stub [expr {$cx + $drain_dx}] $cy [dict get $track $drain]

        set gx [expr {$cx + $gate_dx}]
        stub $gx [gate_tap $name $side $gx] [dict get $track $gate]
    }

    # dummies, every terminal on vdd
    foreach cx [list -$dummy_x $dummy_x] {
        set name dummy_[incr index]
        device pfet_01v8 $name $cx $cy $unit_w $unit_l 2
        gates $name
        strap $name $cy 0 1 [list [column $name 1]]
        via1 [column $name 1] $cy
        set bus_y [expr {$cy > 0 ? $vdd_y : -$vdd_y}]
        set gy [gate_tap $name [expr {-$side}] $cx]
        stub $cx $cy $bus_y
        via2 $cx $gy
    }
}

foreach net {inp dp csa csb dn inn} {
    hbar metal2 [dict get $track $net] -$track_x $track_x 0.5
}
hbar metal2 [dict get $track csa] -[expr {[dict get $trunk cs] + 0.2}] $track_x 0.5
hbar metal2 [dict get $track csb] -$track_x [expr {[dict get $trunk cs] + 0.2}] 0.5

# Shields on vdd between the source tracks and the drain tracks. Without
# them csa runs beside dp and csb beside dn, and each well edge at a
# handover kicks the two drains unequally.
set vdd_x [dict get $trunk vdd]
foreach y {1.5 -1.5} {
    hbar metal2 $y -[expr {$vdd_x + 0.2}] [expr {$vdd_x + 0.2}] 0.5
    via2 -$vdd_x $y
    via2 $vdd_x $y
}

# tail and steering switches on the axis

set tail_y [expr {$vdd_y + 14.5}]
device pfet_01v8_lvt tail 0 $tail_y 20 1 8
device pfet_01v8_lvt steer_a -9.5 $tail_y 10 0.35 2
device pfet_01v8_lvt steer_b 9.5 $tail_y 10 0.35 2
gates tail
gates steer_a
gates steer_b

set top_strap [expr {$tail_y + 5.9}]
strap tail $top_strap 0 1 [list -9.7 9.7]
gatevia -9.5 [ring_y steer_a 1]
gatevia 9.5 [ring_y steer_b 1]
strap tail [expr {$tail_y - 6.5}] 0 1
foreach x {-3.0 3.0} {
    vbar metal3 $x $top_strap $vdd_y
    via2 $x $top_strap
    via2 $x [expr {$tail_y - 6.5}]
    via2 $x $vdd_y
}

# tail node: tail drains and both steering sources on one bar
strap tail $tail_y 1 0 [list [column steer_a 0] [column steer_b 2]]
foreach name {steer_a steer_b} {
    via1 [column $name 0] $tail_y
    via1 [column $name 2] $tail_y
}

set cs_x [dict get $trunk cs]
set steer_drain_y [expr {$tail_y - 2.0}]
via1 -9.5 $steer_drain_y
via1 9.5 $steer_drain_y
hbar metal2 $steer_drain_y -[expr {$cs_x + 0.2}] -9.3
hbar metal2 $steer_drain_y 9.3 [expr {$cs_x + 0.2}]

set pbias_top [gate_tap tail -1 0]
vbar metal3 0 $pbias_top $pbias_y
via2 0 $pbias_top
via2 0 $pbias_y

# reset and precharge switches, mirrored about the axis

foreach sign {-1 1} pair {a b} {
    set x [expr {$side_x * $sign}]
    set pre pre_$pair
    set rst rst_$pair
    device pfet_01v8_lvt $pre $x 8.0 5 0.35 2
    device nfet_01v8 $rst $x -8.0 2 0.15 1
    gates $pre
    gates $rst

    set cs [expr {$cs_x * $sign}]
    vbar metal3 $cs $steer_drain_y -8.0
    via2 $cs $steer_drain_y
    via2 $cs [dict get $track cs$pair]

    # precharge: drain strip on cs, sources on vrep, well on vdd
    via1 $x 8.0
    hbar metal2 8.0 [expr {min($x, $cs) - 0.2}] [expr {max($x, $cs) + 0.2}]
    via2 $cs 8.0
    set vrep_x [expr {[dict get $trunk vrep] * $sign}]
    strap $pre 9.5 0 0 [list $vrep_x]
    via2 $vrep_x 9.5
    set vdd_x [expr {[dict get $trunk vdd] * $sign}]
    set y [ring_tap $pre 1]
    hbar metal2 $y [expr {min($x, $vdd_x) - 0.2}] [expr {max($x, $vdd_x) + 0.2}]
    via2 $vdd_x $y

    # reset: inner strip on cs, outer strip on vref, ring on vss
    set inner [expr {$sign < 0 ? 1 : 0}]
    set outer [expr {1 - $inner}]
    via1 [column $rst $inner] -8.0
    hbar metal2 -8.0 [expr {min([column $rst $inner], $cs) - 0.2}] \
        [expr {max([column $rst $inner], $cs) + 0.2}]
    via2 $cs -8.0
    set vref_x [expr {[dict get $trunk vref] * $sign}]
    via1 [column $rst $outer] -8.6
    hbar metal2 -8.6 [expr {min([column $rst $outer], $vref_x) - 0.2}] \
        [expr {max([column $rst $outer], $vref_x) + 0.2}]
    via2 $vref_x -8.6
    set vss_x [expr {[dict get $trunk vss] * $sign}]
    set y [ring_tap $rst -1]
    hbar metal2 $y [expr {min($x, $vss_x) - 0.2}] [expr {max($x, $vss_x) + 0.2}]
    via2 $vss_x $y

    stub $vrep_x 9.5 $vrep_y
    stub $vref_x -8.6 $vref_y
    stub $vdd_x $vdd_y -$vdd_y
    stub $vss_x [ring_y $rst -1] $vss_y
}

# replica, its two sources and the reservoir on the axis

set source_x 9.5
need {$source_x - 1.48 - $unit_half_x >= $well_spacing} "the replica's well meets its sources' wells"
device pfet_01v8 replica 0 $rep_y $unit_w $unit_l $unit_nf
gates replica
strap replica [expr {$rep_y + $strap_dy}] 0 1
strap replica [expr {$rep_y - $strap_dy}] 0 1
strap replica $rep_y 1
set plate_y [expr {$vss_y + 1.5}]
vbar metal3 -2.0 $vrep_y $plate_y
via2 -2.0 $vrep_y
via2 -2.0 [expr {$rep_y + $strap_dy}]
via2 -2.0 [expr {$rep_y - $strap_dy}]
stub 0.4 $rep_y $vss_y
stub 1.2 [gate_tap replica 1 1.2] $vref_y

foreach sign {-1 1} number {1 2} {
    set name replica_source_$number
    set x [expr {$source_x * $sign}]
    device pfet_01v8_lvt $name $x $rep_y 20 1 1
    gates $name
    set vdd_column [expr {$sign < 0 ? 0 : 1}]
    set vrep_column [expr {1 - $vdd_column}]
    strap $name [expr {$rep_y + 4.0}] $vdd_column 1
    set vx [expr {$x - 0.9 * $sign}]
    stub [expr {$x + 0.9 * $sign}] [expr {$rep_y + 4.0}] -$vdd_y
    via1 [column $name $vrep_column] [expr {$rep_y - 4.0}]
    hbar metal2 [expr {$rep_y - 4.0}] [expr {min([column $name $vrep_column], $vx) - 0.2}] \
        [expr {max([column $name $vrep_column], $vx) + 0.2}]
    stub $vx [expr {$rep_y - 4.0}] $vrep_y
    stub $x [gate_tap $name 1 $x] $pbias_y
}

# reservoir, 70 um square; the generator stops at 30 um, so the plates are
# painted directly and extract as one cap_mim_m3_1
set cap_top [expr {$vss_y - 3.5}]
mim 0 [expr {$cap_top - 35.0}] 70.0 70.0
rect metal4 -2.4 [expr {$cap_top - 1.0}] -1.6 [expr {$plate_y + 0.4}]
via3 -2.0 $plate_y
foreach x {-20.0 20.0} {
    vbar metal3 $x [expr {$cap_top + 0.1}] $vss_y
    via2 $x $vss_y
}

# buses below and above the array

foreach y [list $vdd_y -$vdd_y] {
    hbar metal2 $y -[expr {[dict get $trunk vdd] + 0.2}] [expr {[dict get $trunk vdd] + 0.2}] 1.0
}
foreach net {vrep vref vss} {
    set x [expr {[dict get $trunk $net] + 0.2}]
    hbar metal2 [set ${net}_y] -$x $x 0.5
}
hbar metal2 $pbias_y -[expr {$source_x + 0.2}] [expr {$source_x + 0.2}] 0.5

# ports and probed nets

set track_tag [expr {$track_x - 1.2}]
set order {vdd vss pbias inp inn dp dn vref rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n}
set places [dict create \
    vdd [list metal2 0 $vdd_y] \
    vss [list metal2 -10.0 $vss_y] \
    pbias [list metal2 -5.0 $pbias_y] \
    inp [list metal2 -$track_tag [dict get $track inp]] \
    inn [list metal2 -$track_tag [dict get $track inn]] \
    dp [list metal2 -$track_tag [dict get $track dp]] \
    dn [list metal2 -$track_tag [dict get $track dn]] \
    vref [list metal2 -20.0 $vref_y] \
    rst_a [list metal1 -$side_x [gate_y rst_a 1]] \
    rst_b [list metal1 $side_x [gate_y rst_b 1]] \
    tail_a_n [list metal1 -9.5 [gate_y steer_a 1]] \
    tail_b_n [list metal1 9.5 [gate_y steer_b 1]] \
    pre_a_n [list metal1 -$side_x [gate_y pre_a 1]] \
    pre_b_n [list metal1 $side_x [gate_y pre_b 1]]]
set number 0
foreach name $order {
    lassign [dict get $places $name] layer x y
    tag $name $layer $x $y [incr number]
}
tag csa metal2 -[expr {$track_x + 1.8}] [dict get $track csa]
tag csb metal2 [expr {$track_x + 1.8}] [dict get $track csb]
tag tail metal2 0 $tail_y
tag vrep metal2 -20.0 $vrep_y

# output

write_cell dial_inpair
