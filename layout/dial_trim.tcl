# dial_trim: the reference and the binary-weighted sinks in one
# common-centroid row of unit devices with a dummy at each end, the bit
# enables and the steering switches together at the row's end, and the
# phase and sign decode in a row beside them. Tracks run below the row and
# the supply rails above it.

source layout/draw.tcl
load dial_trim -silent
box 0 0 0 0

# sizes as in the schematic

set unit {nfet_01v8 2 4}
set reference {pfet_01v8_lvt 1 2.95}
set switch {nfet_01v8 0.42 0.15}
set gate_n {nfet_01v8 0.42 0.15}
set gate_p {pfet_01v8 0.42 0.15}
set logic_n {nfet_01v8 0.42 0.5}
set logic_p {pfet_01v8 0.42 0.5}
set nor_p {pfet_01v8 0.84 0.5}

# Unit order from the centre outwards on either side: the diode units, then
# the bits in a ruler sequence, so that every bit is spread along the row.
# The single trim0 unit holds the centre and every other bit is mirrored
# about it, so each bit's centroid is the row's.
set half_order {d d 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4}
set order [concat dummy [lreverse $half_order] 0 $half_order dummy]
foreach bit {0 1 2 3 4} {
    need {[llength [lsearch -all $order $bit]] == 1 << $bit} "trim$bit does not have [expr {1 << $bit}] units"
}
need {[llength [lsearch -all $order d]] == 4} "the reference does not have four diode units"

# one switch or decode device a line: name, device, strip 0 net, strip 1
# net, gate net, body net; gates and strips listed as ports are labelled
# in place and have no track
set switches {
    {e4 switch sink4 sum trim4 vss}
    {e3 switch sum sink3 trim3 vss}
    {e2 switch sink2 sum trim2 vss}
    {e1 switch sum sink1 trim1 vss}
    {e0 switch sink0 sum trim0 vss}
    {sn switch sum dn steer_n vss}
    {sp switch dp sum steer_p vss}
}
set decode {
    {is_n logic_n vss sign_n trim5 vss}
    {is_p logic_p vdd sign_n trim5 vdd}
    {mp_a gate_n steer_p only_a trim5 vss}
    {mp_ap gate_p steer_p only_a sign_n vdd}
    {mp_b gate_n steer_p only_b sign_n vss}
    {mp_bp gate_p steer_p only_b trim5 vdd}
    {mn_b gate_n steer_n only_b trim5 vss}
    {mn_bp gate_p steer_n only_b sign_n vdd}
    {mn_a gate_n steer_n only_a sign_n vss}
    {mn_ap gate_p steer_n only_a trim5 vdd}
    {oa_p1 nor_p vdd only_a_p tail_a_n vdd}
    {oa_p2 nor_p only_a_p only_a tail_b vdd}
    {oa_n1 logic_n only_a vss tail_a_n vss}
    {oa_n2 logic_n vss only_a tail_b vss}
    {ob_p1 nor_p vdd only_b_p tail_b_n vdd}
    {ob_p2 nor_p only_b_p only_b tail_a vdd}
    {ob_n1 logic_n only_b vss tail_b_n vss}
    {ob_n2 logic_n vss only_b tail_a vss}
    {ia_p logic_p vdd tail_a tail_a_n vdd}
    {ia_n logic_n vss tail_a tail_a_n vss}
    {ib_p logic_p vdd tail_b tail_b_n vdd}
    {ib_n logic_n vss tail_b tail_b_n vss}
}
set labelled {trim0 trim1 trim2 trim3 trim4 dn dp pbias}

# spacings

# A small device's strips leave on metal2 to risers clear of its outline,
# its gate drops from the lower contact row and its ring rises from the
# upper one, as in dial_feedback. Outlines stay gap apart, which leaves room
# for two risers and the n-well spacing.
set clear 0.45
set gap 1.7
set unit_gap 0.5
set track_pitch 0.9
set rails_above 1.2
set rail_pitch 0.9

# floorplan

lassign [outline {*}$unit 1] unit_hx unit_hy
set half [dict create]
set row_half $unit_hy
foreach entry [concat $switches $decode] {
    set kind [lindex $entry 1]
    if {![dict exists $half $kind]} {
        dict set half $kind [outline {*}[set $kind] 1]
    }
    set row_half [expr {max($row_half, [lindex [dict get $half $kind] 1])}]
}
lassign [outline {*}$reference 1] reference_hx reference_hy
set row_half [expr {max($row_half, $reference_hy)}]

set row_y 0.0
set rail [dict create vss [expr {$row_y + $row_half + $rails_above}] \
    vdd [expr {$row_y + $row_half + $rails_above + $rail_pitch}]]
set first_track [expr {$row_y - $row_half - 0.8}]

set left 0.0
set reference_x [expr {$left + $clear + 0.6 + $reference_hx}]
set unit_pitch [expr {2 * $unit_hx + $unit_gap}]
set row_left [expr {$reference_x + $reference_hx + $gap}]
set unit_x {}
for {set k 0} {$k < [llength $order]} {incr k} {
    lappend unit_x [expr {$row_left + $unit_hx + $k * $unit_pitch}]
}
set edge [expr {[lindex $unit_x end] + $unit_hx}]
set places {}
foreach entry [concat $switches $decode] {
    set half_x [lindex [dict get $half [lindex $entry 1]] 0]
    set x [expr {$edge + $gap + $half_x}]
    lappend places [list $entry $x]
    set edge [expr {$x + $half_x}]
}
set right [expr {$edge + $clear + 0.6}]

# Every terminal is a via2 on a metal3 riser: up to its rail for vdd and vss,
# down to its net's track otherwise. Tracks are given out once every riser
# is known.
set terminals {}
proc terminal {net x y} {
    global terminals
    lappend terminals [list $net $x $y]
}

# PMOS corners: the generator's top and bottom ring rows stop short of the
# sides on a single-finger pfet, so the corners are filled in metal1
proc corners {name} {
    foreach side {1 -1} {
        hbar metal1 [ring_y $name $side] [expr {[g $name cx] - [ring_x $name]}] \
            [expr {[g $name cx] + [ring_x $name]}] 0.26
    }
}

# a single-finger device: strips out sideways on metal2, the gate down from
# its lower contact row and the ring straight up from its upper one; the
# metal2 ends of the strips and of the gate are returned
proc small {name type w l cx nets} {
    global row_y clear
    lassign $nets net0 net1 gate body
    device $type $name $cx $row_y $w $l 1
    gates $name
    if {[string match pfet* $type]} {
        corners $name
    }
    set half_x [g $name half_x]
    set half_y [g $name half_y]

    set ends {}
    foreach k {0 1} net [list $net0 $net1] side {-1 1} {
        set x [column $name $k]
        set out [expr {$cx + $side * ($half_x + $clear)}]
        patch via1 $x $row_y 0.26 0.32
        hbar metal2 $row_y $x $out 0.32
        lappend ends $out
    }

    set low [expr {$row_y - $half_y - $clear}]
    set gy [gate_y $name -1]
    gatevia $cx $gy
    vbar metal2 $cx $gy $low 0.32
    lappend ends $low

    set ry [ring_y $name 1]
    gatevia $cx $ry
    terminal $body $cx $ry
    return $ends
}

proc connect {name nets ends} {
    global labelled row_y sum_xs
    lassign $nets net0 net1 gate
    lassign $ends out0 out1 low
    foreach net [list $net0 $net1] x [list $out0 $out1] {
        if {$net eq "sum"} {
            lappend sum_xs $x
        } elseif {$net ni $labelled} {
            terminal $net $x $row_y
        }
    }
    if {$gate ni $labelled} {
        terminal $gate [g $name cx] $low
    }
}

# reference

lassign $reference type w l
set ends [small reference $type $w $l $reference_x {vdd nref pbias vdd}]
connect reference {vdd nref pbias} $ends
set pbias_end [list $reference_x [lindex $ends 2]]

# unit row

# Every unit is one finger in its own ring, drawn in the same orientation
# with the same wiring: source strip and ring on metal2 up to the vss rail,
# drain strip to a riser right of the centre, gate from the lower contact
# row to a riser left of it. Only the tracks that the risers land on differ.
lassign $unit type w l
set strap_dy [expr {$w / 4.0}]
set index 0
foreach role $order cx $unit_x {
    set name unit_[incr index]
    device $type $name $cx $row_y $w $l 1
    set source_x [column $name 0]
    set top_ring [ring_y $name 1]
    strap $name [expr {$row_y + $strap_dy}] 0
    gatevia $source_x $top_ring
    vbar metal2 $source_x [expr {$row_y + $strap_dy}] [dict get $rail vss]

    if {$role eq "dummy"} {
        strap $name [expr {$row_y + $strap_dy}] 0 0 [list [column $name 1]]
        via1 [column $name 1] [expr {$row_y + $strap_dy}]
        gate_tap $name 1 $source_x
        continue
    }

    if {$role eq "d"} {
        set drain nref
    } else {
        set drain sink$role
    }
    set drain_x [expr {$cx + 0.8}]
    set drain_y [expr {$row_y - $strap_dy}]
    strap $name $drain_y 1 0 [list $drain_x]
    terminal $drain $drain_x $drain_y
    set gate_x [expr {$cx - 0.8}]
    terminal nref $gate_x [gate_tap $name -1 $gate_x]
}

# switches and decode

# sum runs on a narrow metal2 bar just above the switches' rings, so that
# no riser of the steering phases crosses it on the way down to its track;
# every edge coupled into sum passes on to dn or dp
set sum_y [expr {$row_y + [lindex [dict get $half switch] 1] + 0.2}]
set sum_xs {}
foreach place $places {
    lassign $place entry cx
    lassign $entry name kind net0 net1 gate body
    lassign [set $kind] type w l
    set nets [list $net0 $net1 $gate $body]
    set ends [small $name $type $w $l $cx $nets]
    connect $name $nets $ends
    dict set device_ends $name $ends
    if {[lsearch -exact $switches $entry] >= 0} {
        need {[ring_y $name 1] + 0.2 + 0.14 + 0.1 <= $sum_y} "$name's ring tap meets the sum bar"
    }
}

# neighbouring sum strips share one rise to the bar
set sum_xs [lsort -real $sum_xs]
set rises {}
for {set k 0} {$k < [llength $sum_xs]} {incr k} {
    set x [lindex $sum_xs $k]
    set next [lindex $sum_xs [expr {$k + 1}]]
    if {$next ne "" && $next - $x < 1.0} {
        hbar metal2 $row_y $x $next 0.32
        set x [expr {($x + $next) / 2.0}]
        incr k
    }
    vbar metal2 $x $row_y $sum_y 0.2
    lappend rises $x
}
hbar metal2 $sum_y [expr {[lindex $rises 0] - 0.1}] [expr {[lindex $rises end] + 0.1}] 0.2

# tracks

# Each net takes the first track from the row down that is free over its
# span, in the order below.
set ports_right {tail_a_n tail_b_n trim5}
set priority {nref sink4 sink3 sink2 sink1 sink0 steer_p steer_n only_a only_b
    only_a_p only_b_p sign_n tail_a tail_b trim5 tail_a_n tail_b_n}
foreach item $terminals {
    lassign $item net x y
    if {[dict exists $rail $net]} {
        continue
    }
    need {$net in $priority} "net $net has no place in the track order"
    dict lappend span $net $x
}
foreach net $ports_right {
    dict lappend span $net $right
}

set taken {}
proc free {track from to} {
    global taken
    foreach item $taken {
        lassign $item other start stop
        if {$other == $track && $from < $stop + 1.0 && $start < $to + 1.0} {
            return 0
        }
    }
    return 1
}
foreach net $priority {
    need {[dict exists $span $net]} "net $net has no terminal"
    set xs [lsort -real [dict get $span $net]]
    set from [expr {[lindex $xs 0] - 0.2}]
    set to [expr {[lindex $xs end] + 0.2}]
    set index 0
    while {![free $index $from $to]} {
        incr index
    }
    lappend taken [list $index $from $to]
    dict set track $net [expr {$first_track - $index * $track_pitch}]
    puts "layout: $net on track $index from $from to $to"
    dict set reach $net [list $from $to]
}

# risers, none of two nets within reach of each other

set risers {}
foreach item $terminals {
    lassign $item net x y
    if {[dict exists $rail $net]} {
        set to [dict get $rail $net]
    } else {
        set to [dict get $track $net]
    }
    stub $x $y $to
    lappend risers [list $x [expr {min($y, $to)}] [expr {max($y, $to)}] $net]
}
check_risers $risers

dict for {net ends} $reach {
    lassign $ends from to
    hbar metal2 [dict get $track $net] $from $to
}
foreach net {vss vdd} {
    hbar metal2 [dict get $rail $net] $left $right 0.6
}

# ports in the schematic's order

set places [dict create \
    vdd [list [expr {$left + 0.3}] [dict get $rail vdd]] \
    vss [list [expr {$left + 0.3}] [dict get $rail vss]] \
    pbias $pbias_end \
    dp [list [lindex [dict get $device_ends sp] 0] $row_y] \
    dn [list [lindex [dict get $device_ends sn] 1] $row_y]]
foreach net $ports_right {
    dict set places $net [list [expr {$right - 0.3}] [dict get $track $net]]
}
foreach name {e0 e1 e2 e3 e4} bit {0 1 2 3 4} {
    dict set places trim$bit [list [g $name cx] [lindex [dict get $device_ends $name] 2]]
}
set number 0
foreach net {vdd vss pbias dp dn tail_a_n tail_b_n trim0 trim1 trim2 trim3 trim4 trim5} {
    lassign [dict get $places $net] x y
    tag $net metal2 $x $y [incr number]
}
tag nref metal2 [expr {[lindex [dict get $reach nref] 0] + 0.3}] [dict get $track nref]
tag sum metal2 [lindex $rises 0] $sum_y

write_cell dial_trim
