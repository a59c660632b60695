# dial_filter: r_filt, the follower and its source in one row, the power-down
# switch and pull-down beside the follower, c_filt beside them, and the
# buses below the row.

source layout/draw.tcl
load dial_filter -silent
box 0 0 0 0

# sizes as in the schematic

set resistor_w 0.69
set resistor_l 105.05
set follower [dict create w 50 l 2 nf 4]
set source [dict create w 80 l 4 nf 8]
set switch [dict create w 10 l 0.25 nf 4]
set pulldown [dict create w 2 l 0.15 nf 1]
set cap_side 48.3

# Outlines of different wells stay 1.27 um apart (nwell.2a) and every
# other pair of outlines takes the same gap, so the row can be drawn from
# the generated outlines alone.
set gap 1.4
set bus_top -2.0
set bus_pitch 1.5

# floorplan, every device's outline resting on y = 0

proc place_right {type name x w l nf} {
    lassign [outline $type $w $l $nf] half_x half_y
    device $type $name [expr {$x + $half_x}] $half_y $w $l $nf
    return [expr {$x + 2 * $half_x}]
}

resistor_bars r_filt 0 0 $resistor_w $resistor_l 2
set left [expr {-[g r_filt half_x]}]
set x [expr {[g r_filt half_x] + 1.4 + $gap}]

# The source row is split into groups, each in its own ring, because no
# p-diffusion may lie 15 um or more from an n-tap (LU.3).
set groups {source_a source_b}
set group_nf [expr {[dict get $source nf] / [llength $groups]}]
need {[llength $groups] * $group_nf == [dict get $source nf]} \
    "the source's fingers do not divide into [llength $groups] groups"
need {$group_nf * ([dict get $source l] + 0.29) / 2.0 < 14.0} \
    "a source group is too wide for the n-tap distance (LU.3)"
foreach name $groups {
    set x [place_right pfet_01v8_lvt $name $x [dict get $source w] [dict get $source l] $group_nf]
    set x [expr {$x + $gap}]
}
dict with follower {
    set x [place_right pfet_01v8_lvt follower $x $w $l $nf]
}
set x [expr {$x + $gap}]

# switch above the pull-down, both on one axis
lassign [outline pfet_01v8 [dict get $switch w] [dict get $switch l] [dict get $switch nf]] \
    switch_hx switch_hy
lassign [outline nfet_01v8 [dict get $pulldown w] [dict get $pulldown l] [dict get $pulldown nf]] \
    pulldown_hx pulldown_hy
set axis [expr {$x + max($switch_hx, $pulldown_hx)}]
dict with pulldown {
    device nfet_01v8 pulldown $axis $pulldown_hy $w $l $nf
}
dict with switch {
    device pfet_01v8 switch $axis [expr {2 * $pulldown_hy + $gap + $switch_hy}] $w $l $nf
}
need {2 * $pulldown_hy + $gap + 2 * $switch_hy < 2 * [g follower half_y]} \
    "the switch and pull-down do not fit beside the follower"

# a channel of stubs right of the switch column
set channel [expr {$axis + max($switch_hx, $pulldown_hx) + 1.0}]
foreach net {out pd source vdd vss} {
    dict set column $net $channel
    set channel [expr {$channel + 1.0}]
}

set cap_x [expr {$channel + $gap + $cap_side / 2.0}]
set cap_y [expr {$cap_side / 2.0 + 0.5}]
set right [expr {$cap_x + $cap_side / 2.0 + 0.14}]

# buses below the row; vf sits between vss and vsense, away from vdd
set index 0
foreach net {out source vss vf vsense pd pbias vdd} {
    dict set bus $net [expr {$bus_top - $index * $bus_pitch}]
    incr index
}

# r_filt: two bars in one ring, joined at the top as rmid

set rmid_y [end_y r_filt 1]
hbar metal1 $rmid_y [bar_x r_filt 0] [bar_x r_filt 1] 0.59
foreach k {0 1} net {vsense vf} {
    set bx [bar_x r_filt $k]
    set y [end_y r_filt -1]
    via1 $bx $y
    hbar metal2 $y [expr {$bx - 0.3}] [expr {$bx + 0.3}]
    stub $bx $y [bus $net]
}

# ring to vss right of the bars
set ring_y [res_ring_y r_filt -1]
set ring_x [expr {[g r_filt half_x] + 0.7}]
hbar metal1 $ring_y 0 [expr {$ring_x + 0.2}] 0.23
via1 $ring_x $ring_y
hbar metal2 $ring_y [expr {$ring_x - 0.2}] [expr {$ring_x + 0.2}]
stub $ring_x $ring_y [bus vss]

# follower source: outer strips and ring on vdd, inner strips on source

foreach name $groups {
    set cy [g $name cy]
    set quarter [expr {[g $name w] / 4.0}]
    gates $name
    strap $name [expr {$cy + $quarter}] 0 1
    strap $name [expr {$cy - $quarter}] 1
    stub [pad $name 0] [expr {$cy + $quarter}] [bus vdd]
    stub [pad $name 1] [expr {$cy - $quarter}] [bus source]
    set x [pad $name 2]
    stub $x [gate_tap $name -1 $x] [bus pbias]
}
set first [lindex $groups 0]
set last [lindex $groups end]

# follower: outer strips and its well on out, inner strips on vss

set cy [g follower cy]
set quarter [expr {[g follower w] / 4.0}]
gates follower
strap follower [expr {$cy + $quarter}] 0 1
strap follower [expr {$cy - $quarter}] 1
stub [pad follower 0] [expr {$cy + $quarter}] [bus out]
stub [pad follower 1] [expr {$cy - $quarter}] [bus vss]
set x [pad follower 2]
stub $x [gate_tap follower -1 $x] [bus vf]

# power-down switch: drain strips on source, outer strips on out, well on vdd

set cy [g switch cy]
set quarter [expr {[g switch w] / 4.0}]
gates switch
strap switch [expr {$cy + $quarter}] 0 0 [list [dict get $column out]]
strap switch [expr {$cy - $quarter}] 1 0 [list [dict get $column source]]
set ring_x [expr {$axis + [ring_x switch]}]
via1 $ring_x $cy
hbar metal2 $cy [expr {$ring_x - 0.2}] [expr {[dict get $column vdd] + 0.2}]
stub [dict get $column out] [expr {$cy + $quarter}] [bus out]
stub [dict get $column source] [expr {$cy - $quarter}] [bus source]
stub [dict get $column vdd] $cy [bus vdd]

# At this length the generator contacts alternate fingers at the top and
# at the bottom, so both gate rows are tied to the pd stub.
set pd_y [gate_tap switch 1 [dict get $column pd]]
stub [dict get $column pd] $pd_y [bus pd]
via2 [dict get $column pd] [gate_tap switch -1 [dict get $column pd]]

# pull-down: drain on out, source and ring on vss, both joined to the
# switch's stubs where they pass

set cy [g pulldown cy]
gates pulldown
strap pulldown [expr {$cy + 0.5}] 0 0 [list [dict get $column out]]
via2 [dict get $column out] [expr {$cy + 0.5}]
strap pulldown [expr {$cy - 0.5}] 1 0 [list [dict get $column vss]]
set y [ring_tap pulldown -1]
hbar metal2 $y [expr {$axis - 0.2}] [expr {[dict get $column vss] + 0.2}]
stub [dict get $column vss] [expr {$cy - 0.5}] [bus vss]
via2 [dict get $column vss] $y
via2 [dict get $column pd] [gate_tap pulldown 1 [dict get $column pd]]

# c_filt: bottom plate on vss, top plate on vf

lassign [mim_down $cap_x $cap_y $cap_side [bus vss] [bus vf]] vss_drop vf_drop

# buses; the port buses run to the left edge

foreach net {out source vss vf} reach [list [dict get $column out] [dict get $column source] \
        $vss_drop $vf_drop] {
    set from [expr {$net in {out vss} ? $left : [bar_x r_filt 1] - 0.2}]
    if {$net eq "source"} {
        set from [expr {[pad $first 1] - 0.2}]
    }
    hbar metal2 [bus $net] $from [expr {$reach + 0.2}] 0.5
}
hbar metal2 [bus vsense] $left [expr {[bar_x r_filt 0] + 0.2}] 0.5
hbar metal2 [bus pd] $left [expr {[dict get $column pd] + 0.2}] 0.5
hbar metal2 [bus pbias] $left [expr {[pad $last 2] + 0.2}] 0.5
hbar metal2 [bus vdd] $left [expr {[dict get $column vdd] + 0.2}] 0.5

# ports in the schematic's order, at the left edge

set number 0
foreach net {vdd vss pbias vsense out pd} {
    tag $net metal2 [expr {$left + 0.3}] [bus $net] [incr number]
}
tag vf metal2 [expr {[bar_x r_filt 1] + 0.5}] [bus vf]
tag source metal2 [expr {[pad $first 1] + 0.5}] [bus source]

write_cell dial_filter
