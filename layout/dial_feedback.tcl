source layout/draw.tcl
load dial_feedback -silent
box 0 0 0 0

# resistor array

# Units 1 to 10 and 13 to 22 are rf_high, 11 and 12 rf_low, 0 and 23 dummies,
# so both ranges share the array's centre. Every unit runs between a top and
# a bottom pad, and neighbours are joined by metal1 bridges on alternate ends.
set units 24
resistor res_high_po_0p69 rf 0 0 0.69 105.05 $units
set top [pad_y rf 1]
set bottom [pad_y rf -1]

proc bridge {left y} {
    set x1 [unit_x rf $left]
    set x2 [unit_x rf [expr {$left + 1}]]
    hbar metal1 $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] 0.5
}

# rf_high from inn at the top of unit 10 out to unit 1, across to unit 22
# and in to fh at the top of unit 13
foreach left {9 7 5 3 1} {
    bridge $left $bottom
}
foreach left {8 6 4 2} {
    bridge $left $top
}
foreach left {13 15 17 19 21} {
    bridge $left $bottom
}
foreach left {14 16 18 20} {
    bridge $left $top
}

# rf_low from inn at the top of unit 11 to fl at the top of unit 12
bridge 10 $top
bridge 11 $bottom

# dummies, both pads on one bar
foreach k [list 0 [expr {$units - 1}]] {
    set x [unit_x rf $k]
    patch via1 $x $top 0.26 0.32
    patch via1 $x $bottom 0.26 0.32
    vbar metal2 $x $bottom $top 0.26
}

# channel and rails

# Every net but the supplies has a metal2 track in a channel above the array,
# and every terminal reaches its track on a metal3 riser. The array, cf and
# the break delay come up from below, and the gates come down from the row
# above. The nets that come up from below hold the lowest tracks, so a riser
# from below and one from above only meet at the same x where fh and fl do.
set nets {h10 inn vss fl fh vota vsense high_en high_en_b low_en low_en_b
    rng rng_b rng_buf slow late_b late nor_mid nand_mid}
set pitch 0.9
set risers {}
set landings [dict create]

proc riser {net x y1 y2} {
    global risers
    stub $x $y1 $y2
    lappend risers [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $net]
}

proc terminal {net x y {to rail}} {
    global track rail landings
    if {$to eq "rail" && [dict exists $rail $net]} {
        riser $net $x $y [dict get $rail $net]
        dict lappend landings rail_$net $x
    } else {
        riser $net $x $y [dict get $track $net]
        dict lappend landings $net $x
    }
}

# below the channel: array, cf and the break delay

set array_top [expr {[g rf cy] + [g rf half_y]}]
set array_left [expr {[g rf cx] - [g rf half_x]}]
set array_right [expr {[g rf cx] + [g rf half_x]}]

# cf beside the array, its top edge level with the top pads; the top plate
# (inn) leaves on a metal4 tongue, the bottom plate (vota) is metal3
set cf_side 77.31
set cf_x [expr {$array_right + 3.0 + $cf_side / 2.0}]
set cf_top $top
mim $cf_x [expr {$cf_top - $cf_side / 2.0}] $cf_side $cf_side

# break delay, one res_high_po unit left of the array, and its capacitor
set delay_length 100
set delay_x [expr {$array_left - 3.0 - 1.5}]
resistor res_high_po_0p35 rd $delay_x [expr {$top - $delay_length / 2.0 - 1.0}] 0.35 $delay_length 1
need {[g rd cx] + [g rd half_x] + 1.0 < $array_left} "break delay resistor meets the array"
set slow_x [expr {$delay_x - [g rd half_x] - 1.0}]
set cd_side 15.66
set cd_x [expr {$slow_x - 1.8 - $cd_side / 2.0}]
set cd_top $top
mim $cd_x [expr {$cd_top - $cd_side / 2.0}] $cd_side $cd_side

set below_top [expr {max($array_top, $cf_top + 3.0, $cd_top + 3.0, [g rd cy] + [g rd half_y])}]
set start [expr {$below_top + 0.6}]
set track [dict create]
set y [expr {$start + 1.2}]
foreach net $nets {
    dict set track $net $y
    set y [expr {$y + $pitch}]
}
set channel_top [expr {$y - $pitch}]

# gate row

# name, type, w, l, then drain, gate, source and body as in the schematic
set switches {
    {xsln nfet_01v8 0.5 0.15 fl low_en vsense vss}
    {xslp pfet_01v8 0.5 0.15 fl low_en_b vsense vdd}
    {xfln nfet_01v8 2 0.15 fl low_en vota vss}
    {xflp pfet_01v8 2 0.15 fl low_en_b vota vdd}
    {xfhn nfet_01v8 2 0.15 fh high_en vota vss}
    {xfhp pfet_01v8 2 0.15 fh high_en_b vota vdd}
    {xshn nfet_01v8 0.5 0.15 fh high_en vsense vss}
    {xshp pfet_01v8 0.5 0.15 fh high_en_b vsense vdd}
}
set decoder {
    {xib1n nfet_01v8 0.5 0.15 rng_b rng vss vss}
    {xib1p pfet_01v8 1 0.3 rng_b rng vdd vdd}
    {xib2n nfet_01v8 0.5 0.15 rng_buf rng_b vss vss}
    {xib2p pfet_01v8 1 0.3 rng_buf rng_b vdd vdd}
    {xd1n nfet_01v8 0.5 0.15 late_b slow vss vss}
    {xd1p pfet_01v8 1 0.3 late_b slow vdd vdd}
    {xd2n nfet_01v8 0.5 0.15 late late_b vss vss}
    {xd2p pfet_01v8 1 0.3 late late_b vdd vdd}
    {xnorp1 pfet_01v8 2 0.3 nor_mid rng_buf vdd vdd}
    {xnorp2 pfet_01v8 2 0.3 high_en_b late nor_mid vdd}
    {xnorn1 nfet_01v8 0.5 0.15 high_en_b rng_buf vss vss}
    {xnorn2 nfet_01v8 0.5 0.15 high_en_b late vss vss}
    {xhin nfet_01v8 0.5 0.15 high_en high_en_b vss vss}
    {xhip pfet_01v8 1 0.3 high_en high_en_b vdd vdd}
    {xnandn1 nfet_01v8 1 0.15 nand_mid rng_buf vss vss}
    {xnandn2 nfet_01v8 1 0.15 low_en late nand_mid vss}
    {xnandp1 pfet_01v8 1 0.3 low_en rng_buf vdd vdd}
    {xnandp2 pfet_01v8 1 0.3 low_en late vdd vdd}
    {xlin nfet_01v8 0.5 0.15 low_en_b low_en vss vss}
    {xlip pfet_01v8 1 0.3 low_en_b low_en vdd vdd}
}

# Outlines first, so that the row's height and every centre are known before
# anything is drawn. A riser runs beside each device at clear from its
# outline, and neighbours keep gap between outlines, which leaves room for
# two risers and the n-well spacing.
set clear 0.45
set gap 1.7
set row_half 0
foreach entry [concat $switches $decoder] {
    lassign $entry name type w l
    set size [outline $type $w $l 1]
    dict set half $name $size
    set row_half [expr {max($row_half, [lindex $size 1])}]
}

# The sense and force gates of fl stand left of the array's centre and those
# of fh right of it, so no riser down to fl crosses the riser up from fh.
set fh_x [unit_x rf 13]
set edge [expr {$fh_x - 0.8}]
set places {}
foreach entry [lreverse [lrange $switches 0 3]] {
    set half_x [lindex [dict get $half [lindex $entry 0]] 0]
    set x [expr {$edge - $clear - 0.35 - $half_x}]
    lappend places [list $entry $x]
    set edge [expr {$x - $half_x - $gap}]
}
set edge [expr {$fh_x + 0.8 - $gap}]
foreach entry [concat [lrange $switches 4 end] $decoder] {
    set half_x [lindex [dict get $half [lindex $entry 0]] 0]
    set x [expr {$edge + $gap + $half_x}]
    lappend places [list $entry $x]
    set edge [expr {$x + $half_x}]
}
set row_right $edge

set row_y [expr {$channel_top + 1.5 + $row_half + $clear}]
set rail [dict create vss [expr {$row_y + $row_half + 1.2}] \
    vdd [expr {$row_y + $row_half + 2.1}]]

foreach place $places {
    lassign $place entry cx
    lassign $entry name type w l drain gate source body
    device $type $name $cx $row_y $w $l 1
    gates $name

    # The generator's top and bottom ring rows stop 0.12 um short of the
    # sides on a single-finger pfet, so the corners are filled in metal1.
    if {[string match pfet* $type]} {
        foreach side {1 -1} {
            hbar metal1 [ring_y $name $side] [expr {$cx - [ring_x $name]}] [expr {$cx + [ring_x $name]}] 0.26
        }
    }
    set half_x [g $name half_x]
    set half_y [g $name half_y]

    # source strip left, drain strip right, each on metal2 out past the outline
    foreach k {0 1} net [list $source $drain] side {-1 1} {
        set x [column $name $k]
        set out [expr {$cx + $side * ($half_x + $clear)}]
        patch via1 $x $row_y 0.26 0.32
        hbar metal2 $row_y $x $out 0.32
        terminal $net $out $row_y
    }

    # gate from its lower contact row, body from the top of its ring
    set low [expr {$row_y - $half_y - $clear}]
    set gy [gate_y $name -1]
    gatevia $cx $gy
    vbar metal2 $cx $gy $low 0.32
    terminal $gate $cx $low

    set high [expr {$row_y + $half_y + $clear}]
    set ry [ring_y $name 1]
    gatevia $cx $ry
    vbar metal2 $cx $ry $high 0.32
    terminal $body $cx $high
}

# risers from below

# a top pad of the array to its track
proc pad_riser {net k} {
    global top start
    set x [unit_x rf $k]
    patch via1 $x $top 0.26 0.32
    vbar metal2 $x $top $start 0.26
    terminal $net $x $start track
}
pad_riser inn 10
pad_riser fl 12
pad_riser fh 13
pad_riser h10 1
pad_riser h10 22
pad_riser vss 0
pad_riser vss [expr {$units - 1}]

# cf: bottom plate straight up, top plate through a tongue and via3
set vota_x [expr {$cf_x + $cf_side / 4.0}]
vbar metal3 $vota_x [expr {$cf_top - 0.5}] $start
terminal vota $vota_x $start
set inn_x [expr {$cf_x - $cf_side / 4.0}]
rect metal4 [expr {$inn_x - 0.4}] [expr {$cf_top - 1.0}] [expr {$inn_x + 0.4}] [expr {$cf_top + 2.4}]
via3 $inn_x [expr {$cf_top + 2.0}]
rect metal3 [expr {$inn_x - 0.3}] [expr {$cf_top + 1.7}] [expr {$inn_x + 0.3}] $start
terminal inn $inn_x $start

# break delay: top pad to rng_buf, bottom pad to slow, whose riser passes
# the capacitor's bottom plate
set x [g rd cx]
set delay_top [pad_y rd 1]
set delay_bottom [pad_y rd -1]
patch via1 $x $delay_top 0.26 0.32
vbar metal2 $x $delay_top $start 0.26
terminal rng_buf $x $start
patch via1 $x $delay_bottom 0.26 0.32
hbar metal2 $delay_bottom $x $slow_x 0.32
via2 $slow_x $delay_bottom
vbar metal3 $slow_x $delay_bottom $start
hbar metal3 [expr {$cd_top - $cd_side / 2.0}] $cd_x $slow_x 1.0
terminal slow $slow_x $start
lappend risers [list $slow_x $delay_bottom $start slow]

# capacitor's top plate to the vss track, and the vss track to its rail
set vss_x [expr {$cd_x - $cd_side / 4.0}]
rect metal4 [expr {$vss_x - 0.4}] [expr {$cd_top - 1.0}] [expr {$vss_x + 0.4}] [expr {$cd_top + 2.4}]
via3 $vss_x [expr {$cd_top + 2.0}]
rect metal3 [expr {$vss_x - 0.3}] [expr {$cd_top + 1.7}] [expr {$vss_x + 0.3}] $start
terminal vss $vss_x $start track
set link_x [expr {$cd_x - $cd_side / 2.0 + 0.5}]
riser vss $link_x [dict get $track vss] [dict get $rail vss]
dict lappend landings vss $link_x
dict lappend landings rail_vss $link_x

check_risers $risers

# tracks, rails and ports

set left [expr {$cd_x - $cd_side / 2.0 - 0.14}]
set ports {vdd vss inn vota vsense rng}
foreach net $nets {
    set xs [dict get $landings $net]
    if {$net in $ports} {
        lappend xs [expr {$left + 0.2}]
    }
    set xs [lsort -real $xs]
    hbar metal2 [dict get $track $net] [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
}
foreach net {vss vdd} {
    hbar metal2 [dict get $rail $net] $left [expr {$row_right + 0.5}] 0.6
}

set number 0
foreach net $ports {
    if {[dict exists $rail $net]} {
        set y [dict get $rail $net]
    } else {
        set y [dict get $track $net]
    }
    tag $net metal2 [expr {$left + 0.2}] $y [incr number]
}
foreach net {fh fl high_en low_en high_en_b low_en_b late} {
    tag $net metal2 [lindex [lsort -real [dict get $landings $net]] 0] [dict get $track $net]
}

write_cell dial_feedback
