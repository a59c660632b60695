# dial_bias: the cascode resistor, the two mirror devices in four units
# ABBA with the cascodes beside them, the power-down buffer and switches in
# one column, the pbias diode, the pbias decoupling beside them, and the
# buses below the row.

source layout/draw.tcl
load dial_bias -silent
box 0 0 0 0

# sizes as in the schematic

set resistor_w 0.69
set resistor_l 73.3
set mirror [dict create w 64 l 16 units 2]
set cascode [dict create w 8 l 1]
set diode [dict create w 20 l 1 nf 4]
set cap_side 50.0

# one switch or buffer device a line: type, name, strip 0 net, strip 1
# net, gate net, body net
set switches {
    {nfet_01v8 off1 vss ibias pd_buf vss 2 0.15}
    {nfet_01v8 off2 vss ngate pd_buf vss 1 0.15}
    {nfet_01v8 buffer1_n vss pd_buf_n pd vss 1 0.5}
    {nfet_01v8 buffer2_n vss pd_buf pd_buf_n vss 2 0.5}
    {pfet_01v8 buffer1_p vdd pd_buf_n pd vdd 2 0.5}
    {pfet_01v8 buffer2_p vdd pd_buf pd_buf_n vdd 4 0.5}
    {pfet_01v8 off3 vdd pbias pd_buf_n vdd 2 0.5}
}

set gap 1.4
set track 1.0
set bus_top -2.0
set bus_pitch 1.5

# buses below the row; pbias lies between pd and vdd
set index 0
foreach net {ntop1 ntop2 ngate vss ibias pd_buf pd_buf_n pd pbias vdd} {
    dict set bus $net [expr {$bus_top - $index * $bus_pitch}]
    incr index
}

# A one-finger device with strip 0 brought out to the left, strip 1 and
# the gate to the right and the body from the ring's bottom to the left.
# The two strips take their vias at different heights, so a device as
# short as 1 um still holds both. Their bars are as narrow as the vias,
# which keeps the upper one 0.165 um from the gate tap's bar at w 1 um.
proc single {type name cx cy w l nets left right} {
    lassign $nets net0 net1 gate body
    device $type $name $cx $cy $w $l 1
    gates $name
    set dy [expr {max(0.28, min($w / 4.0, 0.5))}]
    need {$dy + 0.13 <= $w / 2.0} "$name: a strip under 1 um holds no two vias"

    set y [expr {$cy + $dy}]
    gatevia [column $name 0] $y
    set x [dict get $left $net0]
    hbar metal2 $y [expr {$x - 0.2}] [expr {[column $name 0] + 0.2}] 0.26
    tap $x $y $net0

    set y [expr {$cy - $dy}]
    gatevia [column $name 1] $y
    set x [dict get $right $net1]
    hbar metal2 $y [expr {[column $name 1] - 0.2}] [expr {$x + 0.2}] 0.26
    tap $x $y $net1

    set x [dict get $right $gate]
    tap $x [gate_tap $name 1 $x] $gate

    set x [dict get $left $body]
    set y [ring_tap $name -1]
    hbar metal2 $y [expr {$x - 0.2}] $cx
    tap $x $y $body
}

# cascode resistor: ibias at the top, ngate at the bottom, ring on vss

resistor_bars rc 0 0 $resistor_w $resistor_l
dict set dev rc cy [g rc half_y]
select cell rc
move to [expr {-[g rc half_x]}]um 0um
select clear
set left [expr {-[g rc half_x]}]

set bx [bar_x rc 0]
set y [end_y rc -1]
via1 $bx $y
hbar metal2 $y [expr {$bx - 0.3}] [expr {$bx + 0.3}]
tap $bx $y ngate

set ibias_x [expr {[g rc half_x] + 0.7}]
set y [end_y rc 1]
via1 $bx $y
hbar metal2 $y [expr {$bx - 0.2}] [expr {$ibias_x + 0.2}]
tap $ibias_x $y ibias

set ring_x [expr {$ibias_x + $track}]
set y [res_ring_y rc -1]
hbar metal1 $y 0 [expr {$ring_x + 0.2}] 0.23
via1 $ring_x $y
hbar metal2 $y [expr {$ring_x - 0.2}] [expr {$ring_x + 0.2}]
tap $ring_x $y vss

# Mirror, xm1 (a) and xm2 (b) in units ABBA, each unit one finger with its
# source strip on the left, so every unit has the same orientation and
# the two devices share a centroid.
dict with mirror {
    set unit_w [expr {$w / $units}]
    set unit_l $l
}
set order {}
for {set k 0} {$k < [dict get $mirror units]} {incr k} {
    set order [expr {$k % 2 ? [concat $order {b a a b}] : [concat $order {a b b a}]}]
}
set order [lrange $order 0 [expr {2 * [dict get $mirror units] - 1}]]
lassign [outline nfet_01v8 $unit_w $unit_l 1] unit_hx unit_hy
need {$unit_hx > 5.0} "the mirror unit is too narrow for its three tracks"
set x [expr {$ring_x + 0.2 + $gap}]
set index 0
foreach side $order {
    set name unit_[incr index]
    set cx [expr {$x + $unit_hx}]
    device nfet_01v8 $name $cx $unit_hy $unit_w $unit_l 1
    gates $name
    set quarter [expr {$unit_w / 4.0}]
    set source_x [expr {$cx - 0.5 * $unit_hx}]
    set drain_x [expr {$cx + 0.5 * $unit_hx}]
    set gate_x [expr {$cx + 0.2 * $unit_hx}]
    strap $name [expr {$unit_hy + $quarter}] 0 0 [list $source_x]
    strap $name [expr {$unit_hy - $quarter}] 1 0 [list $drain_x]
    tap $source_x [expr {$unit_hy + $quarter}] vss
    tap $drain_x [expr {$unit_hy - $quarter}] [expr {$side eq "a" ? "ntop1" : "ntop2"}]
    tap $gate_x [gate_tap $name 1 $gate_x] ngate
    set y [ring_tap $name -1]
    hbar metal2 $y [expr {$source_x - 0.2}] [expr {$cx + 0.2}]
    tap $source_x $y vss
    set x [expr {$x + 2 * $unit_hx + $gap}]
}

# cascodes beside the mirror, xmc1 below xmc2

set left_tracks [channel $x {ntop1 ntop2 vss}]
set x [expr {$x + 3 * $track + 0.6}]
dict with cascode {
    lassign [outline nfet_01v8 $w $l 1] cascode_hx cascode_hy
    set cx [expr {$x + $cascode_hx}]
    set right_tracks [channel [expr {$cx + $cascode_hx + 0.8}] {ngate pbias ibias}]
    single nfet_01v8 cascode_1 $cx $cascode_hy $w $l {ntop1 ngate ibias vss} \
        $left_tracks $right_tracks
    single nfet_01v8 cascode_2 $cx [expr {3 * $cascode_hy + $gap}] $w $l {ntop2 pbias ibias vss} \
        $left_tracks $right_tracks
}
set x [expr {$cx + $cascode_hx + 0.8 + 3 * $track + $gap - 1.0}]

# power-down buffer and switches, stacked from the row's foot

set left_tracks [channel $x {vss vdd}]
set x [expr {$x + 2 * $track + 0.6}]
set column_hx 0
foreach line $switches {
    lassign $line type name net0 net1 gate body w l
    set column_hx [expr {max($column_hx, [lindex [outline $type $w $l 1] 0])}]
}
set cx [expr {$x + $column_hx}]
set right_tracks [channel [expr {$cx + $column_hx + 0.8}] {ibias ngate pd_buf_n pd_buf pbias pd}]
set y 0
foreach line $switches {
    lassign $line type name net0 net1 gate body w l
    lassign [outline $type $w $l 1] half_x half_y
    single $type $name $cx [expr {$y + $half_y}] $w $l [list $net0 $net1 $gate $body] \
        $left_tracks $right_tracks
    set y [expr {$y + 2 * $half_y + $gap}]
}
set x [expr {$cx + $column_hx + 0.8 + 6 * $track + $gap - 1.0}]

# pbias diode: outer strips and ring on vdd, inner strips and gates on pbias

dict with diode {
    lassign [outline pfet_01v8_lvt $w $l $nf] half_x half_y
    set cx [expr {$x + $half_x}]
    device pfet_01v8_lvt diode $cx $half_y $w $l $nf
}
set quarter [expr {[g diode w] / 4.0}]
set cy [g diode cy]
gates diode
strap diode [expr {$cy + $quarter}] 0 1
strap diode [expr {$cy - $quarter}] 1
tap [pad diode 0] [expr {$cy + $quarter}] vdd
set x [pad diode 1]
tap $x [expr {$cy - $quarter}] pbias
tap $x [gate_tap diode -1 $x] pbias
set x [expr {$cx + [g diode half_x] + $gap}]

# pbias decoupling: top plate on vdd, bottom plate on pbias

set cap_x [expr {$x + $cap_side / 2.0}]
set cap_y [expr {$cap_side / 2.0 + 0.5}]
set right [expr {$cap_x + $cap_side / 2.0 + 0.14}]
lassign [mim_down $cap_x $cap_y $cap_side [bus pbias] [bus vdd]] bottom_x top_x

tracks

# buses, each from its first tap to its last; the port buses run to the
# left edge

dict for {key ys} $taps {
    lassign $key x net
    dict lappend reach $net $x
}
dict lappend reach pbias $bottom_x
dict lappend reach vdd $top_x
set ports {vdd vss ibias pd pbias pd_buf pd_buf_n}
dict for {net xs} $reach {
    set xs [lsort -real $xs]
    set from [expr {$net in $ports ? $left : [lindex $xs 0]}]
    hbar metal2 [bus $net] [expr {$from - 0.2}] [expr {[lindex $xs end] + 0.2}] 0.5
}

# ports in the schematic's order, at the left edge

set number 0
foreach net $ports {
    tag $net metal2 [expr {$left + 0.3}] [bus $net] [incr number]
}
foreach net {ngate ntop1 ntop2} {
    tag $net metal2 [expr {[lindex [lsort -real [dict get $reach $net]] 0] + 0.3}] [bus $net]
}

write_cell dial_bias
