# dial_clamp: the series switch and the four diode units in one row, in a
# p-well on vref inside a deep n-well on vdd; the reference, sense and driver
# NMOS in a column in the substrate beside it, the PMOS in a column beyond,
# and the buses below.

source layout/draw.tcl
load dial_clamp -silent
box 0 0 0 0

# sizes as in the schematic

set switch [dict create w 5 l 0.42 nf 2]
set diode [dict create w 10 l 0.42 nf 10 units 4]

# one device a line: type, name, strip 0 net, strip 1 net, gate net, body
# net, w, l
set nmos {
    {nfet_01v8 ref_n vss ref ref vss 4 1}
    {nfet_01v8 sense_n vota sense ref vss 8 1}
    {nfet_01v8 driver_n gate gate_mid sense vss 0.42 2}
    {nfet_01v8 enable_n vss gate_mid pd_n vss 1 0.5}
}
set pmos {
    {pfet_01v8_lvt ref_p vdd ref pbias vdd 2 1}
    {pfet_01v8_lvt sense_p vdd sense pbias vdd 1 1}
    {pfet_01v8 driver_p vdd gate sense vdd 0.42 2}
    {pfet_01v8 enable_p vdd gate pd_n vdd 0.42 0.5}
}

set gap 1.4
set track 1.0
set bus_top -4.0
set bus_pitch 1.5

# the p-tap ring's centre line lies this far outside the device outlines,
# and the deep n-well's edge this far outside the p-tap ring
set ring_gap 0.8
set well_margin 1.8

# buses below the row; inn lies between the quiet diode and vref buses
set index 0
foreach net {diode inn vref vss gate sense ref vota pd_n pbias vdd} {
    dict set bus $net [expr {$bus_top - $index * $bus_pitch}]
    incr index
}

# A one-finger device with strip 0 and the body brought out to the left,
# strip 1 and the gate to the right. Both strips take their vias at the
# device's centre, which a finger pitch of 0.75 um or more leaves room for,
# so a device as narrow as 0.42 um holds them. There the via2 on strip 1's
# track comes within reach of the gate's bar, so the gate's track must lie
# nearer the device.
proc single {type name cx cy w l nets left right} {
    lassign $nets net0 net1 gate body
    device $type $name $cx $cy $w $l 1
    gates $name
    need {[g $name pitch] >= 0.75} "$name: its strips are too close for vias side by side"

    gatevia [column $name 0] $cy
    set x [dict get $left $net0]
    hbar metal2 $cy [expr {$x - 0.2}] [expr {[column $name 0] + 0.2}] 0.26
    tap $x $cy $net0

    gatevia [column $name 1] $cy
    set x [dict get $right $net1]
    hbar metal2 $cy [expr {[column $name 1] - 0.2}] [expr {$x + 0.2}] 0.26
    tap $x $cy $net1

    set x [dict get $right $gate]
    tap $x [gate_tap $name 1 $x] $gate

    set x [dict get $left $body]
    set y [ring_tap $name -1]
    hbar metal2 $y [expr {$x - 0.2}] $cx
    tap $x $y $body
}

# a column of single devices stacked from y = 0, each centred on cx
proc stack {devices cx left right} {
    global gap
    set y 0
    foreach line $devices {
        lassign $line type name net0 net1 gate body w l
        lassign [outline $type $w $l 1] half_x half_y
        single $type $name $cx [expr {$y + $half_y}] $w $l [list $net0 $net1 $gate $body] \
            $left $right
        set y [expr {$y + 2 * $half_y + $gap}]
    }
}

proc widest {devices} {
    set widest 0
    foreach line $devices {
        lassign $line type name net0 net1 gate body w l
        set widest [expr {max($widest, [lindex [outline $type $w $l 1] 0])}]
    }
    return $widest
}

# isolated row

dict with switch {
    lassign [outline nfet_01v8_lvt $w $l $nf] switch_hx switch_hy
}
dict with diode {
    lassign [outline nfet_01v8_lvt $w $l $nf] unit_hx unit_hy
}
need {$unit_hx > 3.0} "the diode unit is too narrow for its two tracks"
set row_hy [expr {max($switch_hy, $unit_hy)}]
set row_y [expr {$ring_gap + $row_hy}]

# switch, its tracks in a channel at its left; the shared inner strip is
# inn, which keeps the drain junction on the summing node small
set switch_tracks [channel $ring_gap {vref inn gate diode}]
set x [expr {$ring_gap + 4 * $track - 0.2 + $gap}]
set cx [expr {$x + $switch_hx}]
dict with switch {
    device nfet_01v8_lvt switch $cx $row_y $w $l $nf
}
gates switch
set quarter [expr {[g switch w] / 4.0}]
strap switch [expr {$row_y + $quarter}] 0 0 [list [dict get $switch_tracks diode]]
tap [dict get $switch_tracks diode] [expr {$row_y + $quarter}] diode
strap switch [expr {$row_y - $quarter}] 1 0 [list [dict get $switch_tracks inn]]
tap [dict get $switch_tracks inn] [expr {$row_y - $quarter}] inn
set x [dict get $switch_tracks gate]
tap $x [gate_tap switch 1 $x] gate
set x [dict get $switch_tracks vref]
set y [ring_tap switch -1]
hbar metal2 $y [expr {$x - 0.2}] [expr {$cx + 0.2}]
tap $x $y vref
set x [expr {$cx + $switch_hx + $gap}]

# Diode units, each drawn by the same generator call in the same
# orientation with the same gap on either side. Outer strips and the ring
# are vref, inner strips and the gates the diode node.
for {set k 1} {$k <= [dict get $diode units]} {incr k} {
    set name diode_$k
    set cx [expr {$x + $unit_hx}]
    dict with diode {
        device nfet_01v8_lvt $name $cx $row_y $w $l $nf
    }
    gates $name
    set quarter [expr {[dict get $diode w] / 4.0}]
    set source_x [expr {$cx - 0.5 * $unit_hx}]
    set drain_x [expr {$cx + 0.5 * $unit_hx}]
    strap $name [expr {$row_y + $quarter}] 0 0 [list $source_x]
    strap $name [expr {$row_y - $quarter}] 1 0 [list $drain_x]
    tap $source_x [expr {$row_y + $quarter}] vref
    tap $drain_x [expr {$row_y - $quarter}] diode
    tap $drain_x [gate_tap $name 1 $drain_x] diode
    set y [ring_tap $name -1]
    hbar metal2 $y [expr {$source_x - 0.2}] [expr {$cx + 0.2}]
    tap $source_x $y vref
    set x [expr {$x + 2 * $unit_hx + $gap}]
}
set row_right [expr {$x - $gap}]

# p-tap ring on vref around the row, tied to metal1 along its bottom; the
# last unit sees its side at the same gap as the switch's ring, so every
# unit has a p-tap at that distance on either side

lassign [list 0 0 [expr {$row_right + $gap + 0.085}] [expr {2 * $row_y}]] \
    ring_x1 ring_y1 ring_x2 ring_y2
box ${ring_x1}um ${ring_y1}um ${ring_x2}um ${ring_y2}um
sky130::subconn_guard_draw
rect mcon [expr {$ring_x1 + 0.3}] -0.085 [expr {$ring_x2 - 0.3}] 0.085
rect metal1 [expr {$ring_x1 + 0.24}] -0.115 [expr {$ring_x2 - 0.24}] 0.115
via1 [dict get $switch_tracks vref] 0
tap [dict get $switch_tracks vref] 0 vref

# Deep n-well with its n-well ring on vdd, from the kit's own drawing
# procedure. Its n-taps are tied to metal1 along the bottom, and the ring is
# taken to vdd on a track right of the p-tap ring.
set well_x1 [expr {$ring_x1 - $well_margin}]
set well_y1 [expr {$ring_y1 - $well_margin}]
set well_x2 [expr {$ring_x2 + $well_margin}]
set well_y2 [expr {$ring_y2 + $well_margin}]
box ${well_x1}um ${well_y1}um ${well_x2}um ${well_y2}um
sky130::deep_nwell_draw
set tap_y [expr {$well_y1 - 0.03}]
rect mcon [expr {$well_x1 + 0.3}] [expr {$tap_y - 0.085}] [expr {$well_x2 - 0.3}] [expr {$tap_y + 0.085}]
rect metal1 [expr {$well_x1 + 0.24}] [expr {$tap_y - 0.115}] [expr {$well_x2 - 0.24}] [expr {$tap_y + 0.115}]
set well_tap_x [expr {$ring_x2 + $well_margin / 2.0}]
via1 $well_tap_x $tap_y
tap $well_tap_x $tap_y vdd
set left [expr {$well_x1 - 0.4}]
set well_right [expr {$well_x2 + 0.4}]

# reference, sense and driver NMOS in the substrate, vss their body

set nmos_hx [widest $nmos]
set x [expr {$well_right + $gap}]
set nmos_left [channel $x {vss vota gate}]
set nmos_x [expr {$x + 3 * $track - 0.2 + 0.8 + $nmos_hx}]
set nmos_right [channel [expr {$nmos_x + $nmos_hx + 0.8}] {ref sense gate_mid pd_n}]
stack $nmos $nmos_x $nmos_left $nmos_right

# their PMOS, each in its own n-well on vdd, clear of the deep n-well
# (nwell.7)

set pmos_hx [widest $pmos]
set x [expr {$nmos_x + $nmos_hx + 0.8 + 4 * $track - 0.2 + $gap}]
set pmos_left [channel $x {vdd}]
set pmos_x [expr {$x + $track - 0.2 + 0.8 + $pmos_hx}]
need {$pmos_x - $pmos_hx - $well_x2 >= 4.5} "the PMOS wells come within 4.5 um of the deep n-well"
set pmos_right [channel [expr {$pmos_x + $pmos_hx + 0.8}] {ref sense pd_n gate pbias}]
stack $pmos $pmos_x $pmos_left $pmos_right

tracks

# buses, each from its first tap to its last; the port buses run to the
# left edge

dict for {key ys} $taps {
    lassign $key x net
    dict lappend reach $net $x
}
set ports {vdd vss pbias inn vref vota pd_n}
dict for {net xs} $reach {
    if {![dict exists $bus $net]} {
        continue
    }
    set xs [lsort -real $xs]
    set from [expr {$net in $ports ? $left : [lindex $xs 0]}]
    hbar metal2 [bus $net] [expr {$from - 0.2}] [expr {[lindex $xs end] + 0.2}] 0.5
}

# ports in the schematic's order, at the left edge

set number 0
foreach net $ports {
    tag $net metal2 [expr {$left + 0.3}] [bus $net] [incr number]
}
foreach net {diode gate sense ref} {
    tag $net metal2 [expr {[lindex [lsort -real [dict get $reach $net]] 0] + 0.3}] [bus $net]
}
set x [dict get $nmos_right gate_mid]
set ys [dict get $taps [list $x gate_mid]]
tag gate_mid metal3 $x [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]

write_cell dial_clamp
