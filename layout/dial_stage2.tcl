# dial_stage2: the mirror load interdigitated in one row with dummies, the
# second stage and its load in unit rows with their power-down switches, and
# the Miller capacitor in four MIM units with the nulling resistor beside it.

source layout/draw.tcl
load dial_stage2 -silent
box 0 0 0 0

# device sizes, as in the schematic

set mirror {nfet_01v8_lvt 12 4 2}
set stage {nfet_01v8 25 0.5 8}
set load {pfet_01v8_lvt 20 1 8}
set gate_n {nfet_01v8 10 0.15 1}
set gate_p {pfet_01v8 10 0.25 1}
set vota_switch {nfet_01v8 2 0.15 1}
set dp_switch {nfet_01v8 1 0.15 1}
set rz_length 15.0
set cc_unit 61.0
set cp_side 31.5

# outlines and spacings

lassign [outline {*}$mirror] mirror_hx mirror_hy
lassign [outline {*}$stage] stage_hx stage_hy
lassign [outline {*}$load] load_hx load_hy
lassign [outline {*}$gate_n] gate_n_hx gate_n_hy
lassign [outline {*}$gate_p] gate_p_hx gate_p_hy
lassign [outline {*}$vota_switch] sv_hx sv_hy
lassign [outline {*}$dp_switch] sd_hx sd_hy

# lanes of a small switch: its strips leave sideways to metal3 at +-1.5 um,
# its gate and ring at +-0.6 um
set lane 1.5
set near 0.6
set ring_gap 1.0
set well_gap 1.5
set track 1.0

foreach {name hx} [list vota_switch $sv_hx dp_switch $sd_hx gate_n $gate_n_hx gate_p $gate_p_hx] {
    need {$hx < $lane - 0.2} "$name is wider than its lanes"
}

# rows from the bottom: vss bus, mirror, channel 1 (dn dp vss), second stage
# with its switches, channel 2 (vota vref pd vss pbias), load with its
# transmission gate, channel 3 (pd_n vdd)

set vss_y 0.0
set mirror_y [expr {$vss_y + 0.5 + $track + $mirror_hy}]
set channel1 [expr {$mirror_y + $mirror_hy}]
set dn_y [expr {$channel1 + $track}]
set dp_y [expr {$channel1 + 2 * $track}]
set vss1_y [expr {$channel1 + 3 * $track}]

set stage_row_hy [expr {max($stage_hy, $sv_hy, $sd_hy)}]
set stage_y [expr {$vss1_y + $track + $stage_row_hy}]
set channel2 [expr {$stage_y + $stage_row_hy}]
set vota_y [expr {$channel2 + $track}]
set vref_y [expr {$channel2 + 2 * $track}]
set pd_y [expr {$channel2 + 3 * $track}]
set vss2_y [expr {$channel2 + 4 * $track}]
set pbias_y [expr {$channel2 + 5 * $track}]

set load_row_hy [expr {max($load_hy, $gate_n_hy, $gate_p_hy)}]
set load_y [expr {$pbias_y + $track + $load_row_hy}]
set channel3 [expr {$load_y + $load_row_hy}]
set pd_n_y [expr {$channel3 + $track}]
set vdd_y [expr {$channel3 + 2.25 * $track}]

# columns: the mirror row sets the width, and the second stage and load sit
# on its axis with their switches to the left and right
set unit_pitch [expr {2 * $mirror_hx + $ring_gap}]
set column_right [expr {3 * $unit_pitch - $ring_gap / 2.0}]
set x_left [expr {-$column_right - 1.5}]
set trunk_x [expr {$x_left + 0.8}]
set dp_trunk_x [expr {$column_right + 1.0}]

set dp_switch_x [expr {-$stage_hx - 3.0}]
set vota_switch_x [expr {$dp_switch_x - 2 * $lane - 1.0}]
set gate_p_x [expr {$load_hx + $well_gap + $gate_p_hx}]
set gate_n_x [expr {$gate_p_x + $gate_p_hx + $well_gap + $gate_n_hx}]

need {$vota_switch_x - $lane > -$column_right} "the second stage's switches overrun the mirror row"
need {$gate_n_x + $lane < $column_right} "the transmission gate overruns the mirror row"
need {$load_hx + 0.7 > $stage_hx} "the load must cover the second stage, or their channel 2 stubs meet"

# mirror load

# One row of six units, dummies at both ends and the two devices in the order
# A B B A about the axis, so a linear gradient leaves the mirror balanced.
# A is the diode (drain dn), B the output (drain dp). Outer strips are sources,
# so each drain strip is shared by two fingers.
set roles {dummy dn dp dp dn dummy}
set index 0
foreach role $roles {
    set cx [expr {($index - 2.5) * $unit_pitch}]
    set name mirror_[incr index]
    device {*}[linsert $mirror 1 $name $cx $mirror_y]
    gates $name
    set w [lindex $mirror 1]
    set ring [ring_y $name -1]

    if {$role eq "dummy"} {
        strap $name $mirror_y 0 0 [list [column $name 1]]
        via1 [column $name 1] $mirror_y
        gate_tap $name -1 [column $name 0]
        vbar metal2 [column $name 0] $mirror_y $ring
        via1 [column $name 0] $ring
        stub [pad $name 1] $mirror_y $vss_y
        continue
    }

    set source_y [expr {$mirror_y - $w / 4.0}]
    set drain_y [expr {$mirror_y + $w / 4.0}]
    strap $name $source_y 0
    vbar metal2 [column $name 0] $source_y $ring
    via1 [column $name 0] $ring
    stub [pad $name 0] $source_y $vss_y

    strap $name $drain_y 1 0 [list [pad $name 1]]
    stub [pad $name 1] $drain_y [set ${role}_y]

    stub [column $name 0] [gate_tap $name 1 [column $name 0]] $dn_y
}

# second stage

device {*}[linsert $stage 1 stage 0 $stage_y]
gates stage
set w [lindex $stage 1]
set nf [lindex $stage 3]
set source_y [expr {$stage_y - $w / 4.0}]
set drain_y [expr {$stage_y + $w / 4.0}]
set ring [ring_y stage -1]
strap stage $source_y 0
vbar metal2 [column stage $nf] $source_y $ring
via1 [column stage $nf] $ring
stub [pad stage [expr {$nf - 1}]] $source_y $vss1_y
strap stage $drain_y 1 0 [list [pad stage 1]]
stub [pad stage 1] $drain_y $vota_y

# The gate drops to dp on the inner output unit's own stub, so that the
# two via2 on the dp track coincide; side by side they would merge into
# one cut area with too little metal3 around its cuts.
set dp_tap_x [pad mirror_[expr {[lsearch $roles dp] + 1}] 1]
need {abs($dp_tap_x) < $stage_hx - 0.5} "the mirror's dp stub misses the second stage's gate row"
stub $dp_tap_x [gate_tap stage -1 $dp_tap_x] $dp_y

# power-down switches: vota to vref, dp to vss

# A strip leaves sideways on metal1, which crosses the NMOS ring's li sides
# without touching them, and rises to metal2 outside the ring. With both
# strips on metal2 the two straps and the gate tap would not fit in w = 1 um.
proc side_strap {name k x} {
    set y [g $name cy]
    set column [column $name $k]
    set inner [expr {$x < $column ? $x + 0.5 : $x - 0.5}]
    hbar metal1 $y $column $inner 0.3
    via1 $inner $y
    hbar metal2 $y [expr {min($inner, $x) - 0.2}] [expr {max($inner, $x) + 0.2}]
    return $y
}

proc ring_to {name x} {
    set y [ring_tap $name -1]
    hbar metal2 $y [expr {min([g $name cx], $x) - 0.2}] [expr {max([g $name cx], $x) + 0.2}]
    return $y
}

device {*}[linsert $vota_switch 1 vota_switch $vota_switch_x $stage_y]
gates vota_switch
stub [expr {$vota_switch_x - $lane}] [side_strap vota_switch 0 [expr {$vota_switch_x - $lane}]] $vref_y
stub [expr {$vota_switch_x + $lane}] [side_strap vota_switch 1 [expr {$vota_switch_x + $lane}]] $vota_y
stub [expr {$vota_switch_x + $near}] [gate_tap vota_switch 1 [expr {$vota_switch_x + $near}]] $pd_y
stub [expr {$vota_switch_x - $near}] [ring_to vota_switch [expr {$vota_switch_x - $near}]] $vss1_y

device {*}[linsert $dp_switch 1 dp_switch $dp_switch_x $stage_y]
gates dp_switch
stub [expr {$dp_switch_x - $lane}] [side_strap dp_switch 0 [expr {$dp_switch_x - $lane}]] $vss1_y
stub [expr {$dp_switch_x + $lane}] [side_strap dp_switch 1 [expr {$dp_switch_x + $lane}]] $dp_y
stub [expr {$dp_switch_x + $near}] [gate_tap dp_switch 1 [expr {$dp_switch_x + $near}]] $pd_y
stub [expr {$dp_switch_x - $near}] [ring_to dp_switch [expr {$dp_switch_x - $near}]] $vss1_y

# second-stage load, one unit a finger, and its transmission gate

device {*}[linsert $load 1 load 0 $load_y]
gates load
set w [lindex $load 1]
set source_y [expr {$load_y + $w / 4.0}]
set drain_y [expr {$load_y - 2.0}]
set gate_vota_y [expr {$load_y + 2.0}]
need {[lindex $gate_n 1] / 2.0 > 2.3 && [lindex $gate_p 1] / 2.0 > 2.3} \
    "the transmission gate is too short for its two straps"
need {$w / 4.0 > 2.5} "the load is too short for its source strap"
strap load $source_y 0 1
stub [pad load 0] $source_y $vdd_y
stub [column load 0] [gate_tap load -1 [column load 0]] $pbias_y

device {*}[linsert $gate_p 1 gate_p $gate_p_x $load_y]
device {*}[linsert $gate_n 1 gate_n $gate_n_x $load_y]
gates gate_p
gates gate_n

# load on strip 0 of both gate devices, vota on strip 1
strap load $drain_y 1 0 [list [column gate_p 0] [column gate_n 0]]
via1 [column gate_p 0] $drain_y
via1 [column gate_n 0] $drain_y
via1 [column gate_p 1] $gate_vota_y
via1 [column gate_n 1] $gate_vota_y
hbar metal2 $gate_vota_y [expr {[column gate_p 1] - 0.2}] [expr {[column gate_n 1] + 0.2}]
set middle [expr {($gate_p_x + $gate_p_hx + $gate_n_x - $gate_n_hx) / 2.0}]
stub $middle $gate_vota_y $vota_y

stub [expr {$gate_p_x + $near}] [gate_tap gate_p -1 [expr {$gate_p_x + $near}]] $pd_y
set y [ring_tap gate_p 1]
hbar metal2 $y [expr {$gate_p_x - $near - 0.2}] [expr {$gate_p_x + 0.2}]
stub [expr {$gate_p_x - $near}] $y $vdd_y
stub [expr {$gate_n_x + $near}] [gate_tap gate_n 1 [expr {$gate_n_x + $near}]] $pd_n_y
stub [expr {$gate_n_x + $near}] [ring_to gate_n [expr {$gate_n_x + $near}]] $vss2_y

# tracks, every one reaching the left edge for its port

foreach y [list $dn_y $dp_y $vss1_y $vref_y $pd_y $vss2_y $pbias_y $pd_n_y] {
    hbar metal2 $y $x_left $column_right 0.5
}
hbar metal2 $dp_y $x_left [expr {$dp_trunk_x + 0.2}] 0.5
hbar metal2 $vss_y $x_left $column_right 1.0
hbar metal2 $vdd_y $x_left $column_right 1.0

# vss trunk along the left edge, joining the three vss tracks
foreach y [list $vss_y $vss1_y $vss2_y] {
    via2 $trunk_x $y
}

# nulling resistor beside the Miller capacitor, its lower end on vota

set p [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
dict set p l $rz_length
dict set p guard 0
lassign [generate sky130::sky130_fd_pr__res_high_po_0p69 rz $p] rz_hx rz_hy
# the contact heads are 2.16 um long; their centres sit 1.08 um inside the ends
set rz_end [expr {$rz_hy - 1.08}]
set rz_x [expr {$dp_trunk_x + 1.5 + $rz_hx}]
set rz_y [expr {$vota_y + $rz_end}]
centre rz $rz_x $rz_y $rz_hx $rz_hy
set mz_y [expr {$rz_y + $rz_end}]
hbar metal2 $vota_y $x_left [expr {$rz_x + 0.2}] 0.5
via1 $rz_x $vota_y
via1 $rz_x $mz_y

# Miller capacitor, four units in two rows; top plates (dp) on metal4,
# bottom plates (mz) on one metal3 sheet

set cc_gap 2.0
set cc_side [expr {2 * $cc_unit + $cc_gap}]
set cc_x0 [expr {$rz_x + $rz_hx + 2.5}]
set cc_y0 [expr {$vss_y - 0.5}]
set cc_pitch [expr {$cc_unit + $cc_gap}]
foreach i {0 1} {
    foreach j {0 1} {
        mim [expr {$cc_x0 + 0.14 + $cc_unit / 2.0 + $i * $cc_pitch}] \
            [expr {$cc_y0 + 0.14 + $cc_unit / 2.0 + $j * $cc_pitch}] $cc_unit $cc_unit
    }
}
rect metal3 $cc_x0 $cc_y0 [expr {$cc_x0 + $cc_side + 0.28}] [expr {$cc_y0 + $cc_side + 0.28}]
set cc_mid_x [expr {$cc_x0 + 0.14 + $cc_side / 2.0}]
set cc_mid_y [expr {$cc_y0 + 0.14 + $cc_side / 2.0}]
foreach offset [list [expr {-$cc_pitch / 2.0}] [expr {$cc_pitch / 2.0}]] {
    patch metal4 $cc_mid_x [expr {$cc_mid_y + $offset}] [expr {$cc_gap + 2.0}] 2.0
    patch metal4 [expr {$cc_mid_x + $offset}] $cc_mid_y 2.0 [expr {$cc_gap + 2.0}]
}

need {$mz_y + 1.0 < $cc_y0 + $cc_side} "the resistor's upper end is above the Miller capacitor"
rect metal3 [expr {$cc_x0 - 1.6}] [expr {$mz_y - 0.3}] $cc_x0 [expr {$mz_y + 0.3}]
via2 [expr {$cc_x0 - 1.3}] $mz_y
hbar metal2 $mz_y [expr {$rz_x - 0.2}] [expr {$cc_x0 - 1.1}]

# dp capacitor above the load, its bottom plate on the vss trunk

set cp_x [expr {$trunk_x - 0.2 + 0.14 + $cp_side / 2.0}]
set cp_y [expr {$vdd_y + 1.5 + 0.14 + $cp_side / 2.0}]
need {$cp_x + $cp_side / 2.0 + 1.0 < $dp_trunk_x} "the dp capacitor overruns the dp trunk"
mim $cp_x $cp_y $cp_side $cp_side
vbar metal3 $trunk_x [expr {$vss_y - 0.2}] $cp_y

# dp trunk between the rows and the capacitors, both top plates on it

set cc_tab_y [expr {$mz_y + 4.0}]
rect metal4 [expr {$dp_trunk_x - 0.5}] [expr {$cc_tab_y - 0.5}] [expr {$cc_x0 + 1.0}] [expr {$cc_tab_y + 0.5}]
rect metal4 [expr {$cp_x + $cp_side / 2.0 - 1.0}] [expr {$cp_y - 0.5}] [expr {$dp_trunk_x + 0.5}] [expr {$cp_y + 0.5}]
vbar metal3 $dp_trunk_x $dp_y [expr {max($cc_tab_y, $cp_y)}]
via2 $dp_trunk_x $dp_y
via3 $dp_trunk_x $cc_tab_y
via3 $dp_trunk_x $cp_y

# ports, in the schematic's order, at the left edge

set edge [expr {$x_left + 0.2}]
set order {vdd vss pbias vref dp dn vota pd pd_n}
set number 0
foreach name $order {
    tag $name metal2 $edge [set ${name}_y] [incr number]
}
tag load metal2 [column gate_p 0] $drain_y
tag mz metal2 [expr {$rz_x + 1.0}] $mz_y

# output

write_cell dial_stage2
