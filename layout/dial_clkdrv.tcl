# dial_clkdrv: the input gates, delay chain and taps in one row with each
# delay's resistor and capacitor beside its inverters, and the decode of
# pair b with its mirror image for pair a in the row above. The taps reach
# the decode through a zone of trunks on the pairs' axis, and the supplies
# join at the left.

source layout/draw.tcl
load dial_clkdrv -silent
box 0 0 0 0

# devices and sizes from the schematic

set schematic ip/dial_clkdrv.spice
set part [dict create]
set handle [open $schematic]
foreach line [split [read $handle] \n] {
    if {![regexp {^x(\S+)\s+(.*)$} $line -> name rest]} {
        continue
    }
    set fields [regexp -all -inline {\S+} $rest]
    set params [dict create]
    foreach field $fields {
        if {[regexp {^(\w+)=(\S+)$} $field -> key value]} {
            dict set params $key $value
        }
    }
    set model [lsearch -inline -glob $fields sky130_fd_pr__*]
    set nets [lrange $fields 0 [expr {[lsearch $fields $model] - 1}]]
    set type [string range $model 14 end]
    dict set part $name [dict create type $type nets $nets \
        w [expr {double([dict get $params w])}] l [expr {double([dict get $params l])}]]
}
close $handle

proc spec {name key} {
    global part
    need {[dict exists $part $name]} "$name is not in the schematic"
    return [dict get $part $name $key]
}

# chain row, left to right. A gate lists its pmos above its nmos, one
# column each, with "-" for an empty place; a delay's resistor and
# capacitor stand beside the inverter that drives them, and each tap
# follows the stage whose output it reads.
set chain_row {
    {gate cut_nand {cn_p1 cn_p2} {cn_n1 cn_n2}}
    {gate cut_inverter {cut_p} {cut_n}}
    {gate pd_inverter {pdi_p} {pdi_n}}
    {gate clock_nand {in1_pp in1_p} {in1_np in1_n}}
    {gate input_buffer {in2_p} {in2_n}}
    {gate tap0 {t0a_p t0b_p} {t0a_n t0b_n}}
    {gate stage1_a {s1a_p} {s1a_n}} {resistor s1a_r} {capacitor s1a_c}
    {gate stage1_b {s1b_p} {s1b_n}} {resistor s1b_r} {capacitor s1b_c}
    {gate stage1_c {s1c_p} {s1c_n}}
    {gate tap1 {t1a_p t1b_p} {t1a_n t1b_n}}
    {gate stage2_a {s2a_p} {s2a_n}} {resistor s2a_r} {capacitor s2a_c}
    {gate stage2_b {s2b_p} {s2b_n}} {resistor s2b_r} {capacitor s2b_c}
    {gate stage2_c {s2c_p} {s2c_n}}
    {gate tap2 {t2a_p t2b_p} {t2a_n t2b_n}}
    {gate stage3_a {s3a_p} {s3a_n}} {resistor s3a_r} {capacitor s3a_c}
    {gate stage3_b {s3b_p} {s3b_n}} {resistor s3b_r} {capacitor s3b_c}
    {gate stage3_c {s3c_p} {s3c_n}}
    {gate tap3 {t3a_p t3b_p} {t3a_n t3b_n}}
    {resistor cd_r}
    {capacitor cd_c}
}

# decode row: pair b up to the axis and pair a its mirror image beyond it,
# so that the two pairs see the same wiring
set decode_row {
    {gate steering_request {qb_p1 qb_p2 qb_p3 qb_p4} {qb_n1 qb_n2 qb_n3 qb_n4}}
    {gate steering {sb_op sb_oc sb_p3 sb_p2 sb_p1} {sb_on - sb_n3 sb_n2 sb_n1}}
    {gate precharge_sensor {spb_c spb_p} {- spb_n}}
    {gate reset {rb_p1 rb_p2 rb_p3 rb_p4} {rb_n1 rb_n2 rb_n3 rb_n4}}
    {gate tail_sensor {stb_c stb_p} {- stb_n}}
    {gate precharge {pb_p1 pb_p2 pb_p3 pb_op} {pb_n1 pb_n2 pb_n3 pb_on}}
    {gate precharge_request {cb_p1 cb_p2 cb_p3 cb_p4} {cb_n1 cb_n2 cb_n3 cb_n4}}
}

# spacings: a riser of a pmos terminal lies clear of the column, an nmos
# riser lift further out, and neighbouring columns keep gap between them,
# which holds four risers and the n-well spacing
set clear 0.45
set lift 0.8
set gap 3.3
set pitch 0.9
set margin 0.5
set rail_gap 0.8
set row_gap 2.0

# more than four um of width is split into an even number of fingers
proc fingers {w} {
    if {$w <= 4.0} {
        return 1
    }
    return [expr {2 * int(ceil($w / 8.0))}]
}

set outlines [dict create]
proc size {name} {
    global outlines
    set type [spec $name type]
    set w [spec $name w]
    set nf [fingers $w]
    set key [list $type $w [spec $name l] $nf]
    if {![dict exists $outlines $key]} {
        dict set outlines $key [outline $type [expr {$w / $nf}] [spec $name l] $nf]
    }
    return [dict get $outlines $key]
}

proc bars {name} {
    global bar_limit
    set l [spec $name l]
    return [expr {max(1, int(ceil($l / $bar_limit - 1e-9)))}]
}

# placement

# The cut delay's resistor is folded into bars no longer than a delay
# resistor, so that every resistor fits the row's height.
set bar_limit 0
foreach name [dict keys $part] {
    if {[string match *res_high_po [spec $name type]] && $name ne "cd_r"} {
        set bar_limit [expr {max($bar_limit, [spec $name l])}]
    }
}

# half outline of a resistor and its ends' offset from the centre, from a
# copy drawn once off the drawing
proc res_size {name} {
    global outlines dev
    set nx [bars $name]
    set key [list res [spec $name w] [spec $name l] $nx]
    if {![dict exists $outlines $key]} {
        resistor_bars res_probe 0 0 [spec $name w] [expr {[spec $name l] / $nx}] $nx
        dict set outlines $key [list [g res_probe half_x] [g res_probe half_y] [g res_probe end_dy]]
        select cell res_probe
        delete
        select clear
        dict unset dev res_probe
    }
    return [dict get $outlines $key]
}

# A row's parts, each a dict of kind, names, centre, half width and side.
# Where twins is set a column is as wide as that of its image in pair a.
proc place {table x0 side {twins 0}} {
    global gap
    set parts {}
    set x $x0
    foreach entry $table {
        set kind [lindex $entry 0]
        switch $kind {
            gate {
                lassign $entry kind gate pmos nmos
                foreach p $pmos n $nmos {
                    set half 0
                    set names [list $p $n]
                    if {$twins} {
                        lappend names [twin $p] [twin $n]
                    }
                    foreach name $names {
                        if {$name ne "-" && $name ne ""} {
                            set half [expr {max($half, [lindex [size $name] 0])}]
                        }
                    }
                    lappend parts [dict create kind mos pmos $p nmos $n half $half \
                        cx [expr {$x + $half}] side $side]
                    set x [expr {$x + 2 * $half + $gap}]
                }
            }
            resistor {
                set name [lindex $entry 1]
                set half [expr {max([lindex [res_size $name] 0], 0.9)}]
                lappend parts [dict create kind resistor name $name half $half \
                    cx [expr {$x + $half}] side $side]
                set x [expr {$x + 2 * $half + $gap}]
            }
            spacer {
                set half [expr {[lindex $entry 1] / 2.0}]
                lappend parts [dict create kind spacer half $half cx [expr {$x + $half}] side $side]
                set x [expr {$x + 2 * $half + $gap}]
            }
            capacitor {
                set name [lindex $entry 1]
                set half [expr {[spec $name w] / 2.0 + 0.14}]
                lappend parts [dict create kind capacitor name $name half $half \
                    cx [expr {$x + $half}] side $side]
                set x [expr {$x + 2 * $half + $gap}]
            }
        }
    }
    return [list $parts [expr {$x - $gap}]]
}

proc mirrored {parts axis} {
    set result {}
    foreach p $parts {
        dict set p cx [expr {2 * $axis - [dict get $p cx]}]
        foreach role {pmos nmos name} {
            if {[dict exists $p $role]} {
                dict set p $role [twin [dict get $p $role]]
            }
        }
        dict set p side [expr {-[dict get $p side]}]
        lappend result $p
    }
    return $result
}

# terminals of a part that reach the channel, {net x pull} each, pull 1
# for a riser from above and -1 for one from below
proc terminals {p} {
    global clear lift
    set result {}
    set cx [dict get $p cx]
    set s [dict get $p side]
    set half [dict get $p half]
    switch [dict get $p kind] {
        mos {
            foreach role {pmos nmos} rail {vdd vss} out [list $clear [expr {$clear + $lift}]] \
                    turn {-1 1} pull {1 -1} {
                set name [dict get $p $role]
                if {$name eq "-" || $name eq ""} {
                    continue
                }
                lassign [spec $name nets] drain gate source body
                need {$body eq $rail} "$name: body on $body, not $rail"
                foreach net [list $source $drain] dir {-1 1} {
                    if {$net ne $rail} {
                        lappend result [list $net [expr {$cx + $dir * $s * ($half + $out)}] $pull]
                    }
                }
                lappend result [list $gate [expr {$cx + $turn * $s * 0.45}] $pull]
            }
        }
        resistor {
            set name [dict get $p name]
            lassign [spec $name nets] first second body
            need {$body eq "vss"} "$name: body on $body"
            lassign [res_ends $p] top_x bottom_x
            lappend result [list $first $top_x 1] [list $second $bottom_x [expr {[bars $name] % 2 ? -1 : 1}]]
        }
    }
    return $result
}

# x of a resistor's two end risers: first end at the top of bar 0, the
# other at the far end of the last bar
proc res_ends {p} {
    set name [dict get $p name]
    set nx [bars $name]
    set pitch [expr {[spec $name w] + 0.48}]
    set cx [dict get $p cx]
    set first [expr {$cx - ($nx - 1) / 2.0 * $pitch - 0.45}]
    set last [expr {$cx + ($nx - 1) / 2.0 * $pitch + 0.45}]
    return [list $first $last]
}

# tracks: nets whose spans do not meet share a track; an entry of two
# spans (a net of pair b with its image in pair a) takes one track
proc assign {items} {
    set sorted [lsort -real -index 1 [lmap item $items {
        list $item [tcl::mathfunc::min {*}[lmap span [lindex $item 1] {lindex $span 0}]]
    }]]
    set tracks {}
    set result [dict create]
    foreach entry $sorted {
        lassign [lindex $entry 0] nets spans
        set chosen -1
        for {set t 0} {$t < [llength $tracks]} {incr t} {
            set free 1
            foreach span $spans {
                foreach used [lindex $tracks $t] {
                    if {[lindex $span 0] < [lindex $used 1] + 0.6 && [lindex $used 0] < [lindex $span 1] + 0.6} {
                        set free 0
                    }
                }
            }
            if {$free} {
                set chosen $t
                break
            }
        }
        if {$chosen < 0} {
            lappend tracks {}
            set chosen [expr {[llength $tracks] - 1}]
        }
        lset tracks $chosen [concat [lindex $tracks $chosen] $spans]
        foreach net $nets {
            dict set result $net $chosen
        }
    }
    return [list $result [llength $tracks]]
}

proc partner {net} {
    return [regsub -all {(^|_)b(_|$)} $net {\1a\2}]
}

proc twin {name} {
    return [regsub {^(\w\w?)b_} $name {\1a_}]
}

# drawing

set risers {}
proc riser {net x y1 y2 {layer metal2}} {
    global risers

    # a riser that barely moves still needs the metal3 area of a wire
    if {abs($y2 - $y1) < 0.3} {
        vbar metal3 $x [expr {$y1 - 0.3}] [expr {$y1 + 0.3}]
    }
    if {$layer eq "metal4"} {
        vbar metal3 $x $y1 $y2
        via2 $x $y1
        via3 $x $y2
    } else {
        stub $x $y1 $y2
    }
    lappend risers [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $net]
}

# a terminal at x, y to its net's track, or to the row's rail of that net
proc land {net x y {to track}} {
    global row
    if {$to eq "rail"} {
        riser $net $x $y [dict get $row $net]
    } else {
        riser $net $x $y [dict get $row track $net] [dict get $row layer $net]
    }
}

# A MOSFET of a column. Its strips leave sideways on metal2 to risers out
# past the column's half width, its gate rises or drops to the channel at
# turn * 0.45 um from the axis, and its ring meets the rail on metal2.
proc draw_mos {name cx cy s half out turn} {
    global row
    set type [spec $name type]
    set w [spec $name w]
    set nf [fingers $w]
    device $type $name $cx $cy [expr {$w / $nf}] [spec $name l] $nf
    gates $name
    lassign [spec $name nets] drain gate source body
    set toward [expr {[string match pfet* $type] ? -1 : 1}]

    # the generator's ring rows stop short of the sides on a one-finger pfet
    if {$toward < 0 && $nf == 1} {
        foreach side {1 -1} {
            hbar metal1 [ring_y $name $side] [expr {$cx - [ring_x $name]}] [expr {$cx + [ring_x $name]}] 0.26
        }
    }

    # source and drain
    set source_x [expr {$cx - $s * ($half + $out)}]
    set drain_x [expr {$cx + $s * ($half + $out)}]
    if {$nf == 1} {
        set source_k [expr {$s > 0 ? 0 : 1}]
        foreach net [list $source $drain] k [list $source_k [expr {1 - $source_k}]] \
                x [list $source_x $drain_x] {
            set strip [column $name $k]
            patch via1 $strip $cy 0.26 0.32
            hbar metal2 $cy $strip $x 0.32
            land $net $x $cy [expr {$net eq $body ? "rail" : "track"}]
        }
    } else {
        set quarter [expr {$w / $nf / 4.0}]
        strap $name [expr {$cy + $quarter}] 0 0 [list $source_x]
        strap $name [expr {$cy - $quarter}] 1 0 [list $drain_x]
        land $source $source_x [expr {$cy + $quarter}] [expr {$source eq $body ? "rail" : "track"}]
        land $drain $drain_x [expr {$cy - $quarter}] [expr {$drain eq $body ? "rail" : "track"}]
    }

    # Gate: the row facing the channel, and the far row too where the
    # generator contacts alternate fingers at the top and bottom. Each via2
    # stands 0.3 um off its row, clear of the strips' metal2.
    set gate_x [expr {$cx + $turn * $s * 0.45}]
    set sides [expr {$nf == 1 ? [list $toward] : [list $toward [expr {-$toward}]]}]
    set far {}
    foreach side $sides {
        set y [gate_y $name $side]
        set best 0
        for {set j 1} {$j < $nf} {incr j} {
            if {abs([pad $name $j] - $gate_x) < abs([pad $name $best] - $gate_x)} {
                set best $j
            }
        }
        gatevia [pad $name $best] $y
        hbar metal2 $y [pad $name $best] $gate_x 0.26
        set via_y [expr {$y + $side * 0.3}]
        vbar metal2 $gate_x $y $via_y 0.26
        via2 $gate_x $via_y
        lappend far $via_y
    }
    set start [expr {$toward < 0 ? [tcl::mathfunc::max {*}$far] : [tcl::mathfunc::min {*}$far]}]
    land $gate $gate_x $start

    # body to its rail, on the side away from the channel
    set body_x [expr {$cx - $turn * $s * 0.45}]
    set y [ring_y $name [expr {-$toward}]]
    gatevia $body_x $y
    vbar metal2 $body_x $y [dict get $row $body] 0.3
}

# A resistor in bars joined end to end in metal1, its ends on risers just
# outside the first and last bar, its ring to the vss rail.
proc draw_resistor {p cy} {
    global row
    set name [dict get $p name]
    set nx [bars $name]
    set w [spec $name w]
    resistor_bars $name [dict get $p cx] $cy $w [expr {[spec $name l] / $nx}] $nx
    for {set k 0} {$k < $nx - 1} {incr k} {
        set y [end_y $name [expr {$k % 2 ? 1 : -1}]]
        hbar metal1 $y [bar_x $name $k] [bar_x $name [expr {$k + 1}]] 0.4
    }
    lassign [spec $name nets] first second
    lassign [res_ends $p] first_x last_x
    set last_side [expr {$nx % 2 ? -1 : 1}]
    foreach net [list $first $second] k [list 0 [expr {$nx - 1}]] side [list 1 $last_side] \
            x [list $first_x $last_x] {
        set bx [bar_x $name $k]
        set y [end_y $name $side]
        via1 $bx $y
        hbar metal2 $y $bx $x 0.4
        land $net $x $y
    }
    set y [res_ring_y $name -1]
    via1 $first_x $y
    vbar metal2 $first_x $y [dict get $row vss] 0.3
    dict set row ends $second [list $last_x [end_y $name $last_side]]
}

# A capacitor on the channel's axis. The bottom plate drops on metal3 to
# the vss rail, and the top plate reaches the end of its resistor through
# a metal4 tongue.
proc draw_capacitor {p cy} {
    global row
    set name [dict get $p name]
    set side [spec $name w]
    need {$side == [spec $name l]} "$name is not square"
    set cx [dict get $p cx]
    mim $cx $cy $side $side
    lassign [spec $name nets] top bottom
    need {$bottom eq "vss"} "$name: bottom plate on $bottom"
    need {[dict exists $row ends $top]} "$name: no resistor end on $top beside it"

    set plate_bottom [expr {$cy - $side / 2.0}]
    set drop_x [expr {$cx + $side / 4.0}]
    vbar metal3 $drop_x [expr {$plate_bottom + 0.1}] [dict get $row vss]
    via2 $drop_x [dict get $row vss]

    lassign [dict get $row ends $top] end_x end_y
    set tongue_x [expr {$cx - $side / 2.0 + 0.6}]
    set inside [expr {$plate_bottom + 1.0}]
    rect metal4 [expr {$tongue_x - 0.4}] [expr {min($end_y, $inside) - 0.4}] \
        [expr {$tongue_x + 0.4}] [expr {max($end_y, $inside)}]
    hbar metal4 $end_y [expr {$end_x - 0.4}] [expr {$tongue_x + 0.4}] 0.8
    via3 $end_x $end_y
}

# rows

set ports {vdd vss clk pd rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n}
set x0 0.0

proc nets_of {parts} {
    set result {}
    foreach p $parts {
        foreach terminal [terminals $p] {
            lappend result [lindex $terminal 0]
        }
    }
    return [lsort -unique $result]
}

# The nets that the two rows share rise from the chain row to the decode
# row in a zone of metal3 trunks on the decode row's axis, so that both
# pairs are fed from their middle. The zone takes a spacer in the chain
# row after the tap nearest to the axis. Its trunks run from nets of pair
# b alone on the left to nets of pair a alone on the right.
lassign [place $decode_row 0 1 1] pair_b pair_b_end
set pair_b_nets [nets_of $pair_b]
set pair_a_nets [nets_of [mirrored $pair_b 0]]
lassign [place $chain_row $x0 1] chain_parts chain_end
set chain_nets [nets_of $chain_parts]
set zone {}
foreach net [lsort -unique [concat $pair_b_nets $pair_a_nets]] {
    if {$net in $chain_nets && $net ni {vdd vss}} {
        lappend zone [list $net [expr {$net ni $pair_a_nets ? 0 : ($net ni $pair_b_nets ? 2 : 1)}]]
    }
}
set zone [lmap entry [lsort -integer -index 1 $zone] {lindex $entry 0}]
set zone_width [expr {([llength $zone] - 1) * $pitch + 1.0}]
set target [expr {$x0 + $pair_b_end + $gap + $zone_width / 2.0}]

set after -1
for {set k 0} {$k < [llength $chain_row]} {incr k} {
    if {[string match {gate tap*} [lindex $chain_row $k]]} {
        set end [lindex [place [lrange $chain_row 0 $k] $x0 1] 1]
        if {$after < 0 || abs($end - $target) < $distance} {
            set after $k
            set distance [expr {abs($end - $target)}]
        }
    }
}
need {$after >= 0} "the chain row has no tap to put the trunk zone after"
set chain_row [linsert $chain_row [expr {$after + 1}] [list spacer $zone_width]]
lassign [place $chain_row $x0 1] chain_parts chain_end
foreach p $chain_parts {
    if {[dict get $p kind] eq "spacer"} {
        set axis [dict get $p cx]
    }
}
set shift [expr {$axis - ($pair_b_end + $gap + $zone_width / 2.0)}]
lassign [place $decode_row $shift 1 1] pair_b pair_b_end
set pair_a [mirrored $pair_b $axis]
set rows [list chain $chain_parts decode [concat $pair_b [lreverse $pair_a]]]

# landings of every row's terminals on its channel
set landings [dict create]
set pulls [dict create]
foreach {key parts} $rows {
    dict set landings $key [dict create]
    foreach p $parts {
        foreach terminal [terminals $p] {
            lassign $terminal net x pull
            set xs [expr {[dict exists $landings $key $net] ? [dict get $landings $key $net] : {}}]
            dict set landings $key $net [concat $xs $x]
            dict lappend pulls $net $pull
        }
    }
}

# trunks: the zone's, then vss and vdd left of both rows
set trunk [dict create]
set x [expr {$axis - $zone_width / 2.0 + 0.5}]
foreach net $zone {
    dict set trunk $net $x
    set x [expr {$x + $pitch}]
}
set x [expr {min($x0, $shift) - 2.4}]
dict set trunk vss $x
dict set trunk vdd [expr {$x - 1.5}]
set left [expr {$x - 2.6}]
foreach {key parts} $rows {
    foreach net [dict keys [dict get $landings $key]] {
        if {[dict exists $trunk $net]} {
            dict set landings $key $net [concat [dict get $landings $key $net] [dict get $trunk $net]]
        }
    }
}

# Tracks of each row. A net of pair b and its image in pair a share one
# metal2 track, and nets reached from above lie high and those reached from
# below low. The trunk nets run on metal4 lines instead, 2.4 um apart
# across the decode row and above the delay capacitors in the chain row,
# which leaves the metal2 channels to the local nets; metal4 is thick, and
# the lines' coupling to each other was most of the taps' load at 0.9 um.
# Each d line has its complement far from it, since the two switch
# together in opposite directions.
proc order {index pulls} {
    set weight [dict create]
    dict for {net track} $index {
        foreach pull [dict get $pulls $net] {
            dict lappend weight $track $pull
        }
    }
    set ranked [lsort -real -index 1 [lmap track [dict keys $weight] {
        set list [dict get $weight $track]
        list $track [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$list]] / [llength $list]}]
    }]]
    set place [dict create]
    set k 0
    foreach entry $ranked {
        dict set place [lindex $entry 0] $k
        incr k
    }
    set result [dict create]
    dict for {net track} $index {
        dict set result $net [dict get $place $track]
    }
    return $result
}

proc line_rank {net} {
    if {[string match d*_n $net]} {
        return 2
    }
    return [expr {[regexp {^d\d$} $net] ? 0 : 1}]
}

set geometry [dict create]
foreach {key parts} $rows {
    set items {}
    set high {}
    set nets [dict get $landings $key]
    dict for {net xs} $nets {
        set span [list [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
        set image [partner $net]
        set origin [regsub -all {(^|_)a(_|$)} $net {\1b\2}]
        if {[dict exists $trunk $net]} {
            lappend high [list [list $net] [list $span]]
        } elseif {$key eq "decode" && $image ne $net && [dict exists $nets $image]} {
            set other [dict get $nets $image]
            lappend items [list [list $net $image] [list $span \
                [list [expr {[tcl::mathfunc::min {*}$other] - 0.2}] [expr {[tcl::mathfunc::max {*}$other] + 0.2}]]]]
        } elseif {$key ne "decode" || $origin eq $net || ![dict exists $nets $origin]} {
            lappend items [list [list $net] [list $span]]
        }
    }
    lassign [assign $items] index count
    set index [order $index $pulls]
    set place [dict create]
    set layer [dict create]
    dict for {net track} $index {
        dict set place $net [expr {($track - ($count - 1) / 2.0) * $pitch}]
        dict set layer $net metal2
    }
    set channel_top [expr {($count - 1) / 2.0 * $pitch + 0.2}]

    lassign [assign $high] line_index lines
    set rank [dict create]
    dict for {net line} $line_index {
        set r [line_rank $net]
        if {![dict exists $rank $line] || $r < [dict get $rank $line]} {
            dict set rank $line [list $r $net]
        }
    }
    set k 0
    set position [dict create]
    foreach entry [lsort -index 1 [lmap line [dict keys $rank] {list $line [dict get $rank $line]}]] {
        dict set position [lindex $entry 0] $k
        incr k
    }
    set line_top $channel_top
    set line_bottom [expr {-$channel_top}]
    if {$lines} {
        if {$key eq "decode"} {
            set step 2.4
            set base [expr {-($lines - 1) / 2.0 * $step}]
        } else {
            set step 1.0
            set base 0
            set xs [concat {*}[lmap net [dict keys $line_index] {dict get $nets $net}]]
            set from [tcl::mathfunc::min {*}$xs]
            set to [tcl::mathfunc::max {*}$xs]
            foreach p $parts {
                set cx [dict get $p cx]
                set half [dict get $p half]
                if {[dict get $p kind] eq "capacitor" && $cx - $half < $to + 0.5 && $cx + $half > $from - 0.5} {
                    set base [expr {max($base, $half + 0.5)}]
                }
            }
        }
        dict for {net line} $line_index {
            dict set place $net [expr {$base + [dict get $position $line] * $step}]
            dict set layer $net metal4
        }
        set line_top [expr {max($channel_top, $base + ($lines - 1) * $step + 0.3)}]
        set line_bottom [expr {min(-$channel_top, $base - 0.3)}]
    }
    dict set geometry $key place $place
    dict set geometry $key layer $layer
    dict set geometry $key count $count
    dict set geometry $key channel_top $channel_top
    dict set geometry $key line_top $line_top
    dict set geometry $key line_bottom $line_bottom
}

# Heights about each row's channel axis: pmos outlines stand margin above
# the top track, nmos outlines hang margin below the bottom one, and the
# resistors and capacitors are centred on the axis with their ends clear
# of the tracks.
foreach {key parts} $rows {
    set count [dict get $geometry $key count]
    set channel_top [dict get $geometry $key channel_top]
    set pmos_base [expr {$channel_top + $margin}]
    set nmos_top [expr {-$channel_top - $margin}]
    set top $pmos_base
    set bottom $nmos_top
    set right $x0
    foreach p $parts {
        set right [expr {max($right, [dict get $p cx] + [dict get $p half])}]
        switch [dict get $p kind] {
            mos {
                foreach role {pmos nmos} {
                    set name [dict get $p $role]
                    if {$name ne "-" && $name ne ""} {
                        set hy [lindex [size $name] 1]
                        set top [expr {$role eq "pmos" ? max($top, $pmos_base + 2 * $hy) : $top}]
                        set bottom [expr {$role eq "nmos" ? min($bottom, $nmos_top - 2 * $hy) : $bottom}]
                    }
                }
            }
            resistor {
                lassign [res_size [dict get $p name]] hx hy end_dy
                need {$end_dy - 0.2 > $channel_top + 0.3} \
                    "[dict get $p name]: its ends fall within the channel of $count tracks"
                set top [expr {max($top, $hy)}]
                set bottom [expr {min($bottom, -$hy)}]
            }
            capacitor {
                set hy [expr {[spec [dict get $p name] w] / 2.0 + 0.14}]
                set top [expr {max($top, $hy)}]
                set bottom [expr {min($bottom, -$hy)}]
            }
        }
    }
    dict set geometry $key pmos_base $pmos_base
    dict set geometry $key nmos_top $nmos_top
    set top [expr {max($top, [dict get $geometry $key line_top])}]
    set bottom [expr {min($bottom, [dict get $geometry $key line_bottom])}]
    dict set geometry $key vdd [expr {$top + $rail_gap}]
    dict set geometry $key vss [expr {$bottom - $rail_gap}]
    dict set geometry $key right [expr {$right + 1.5}]
}

# the chain row's axis at y = 0, the decode row above it
dict set geometry chain axis 0.0
if {[dict exists $geometry decode]} {
    dict set geometry decode axis [expr {[dict get $geometry chain vdd] + $row_gap \
        - [dict get $geometry decode vss]}]
}

# draw each row

set labelled {}
set reach [dict create]
foreach {key parts} $rows {
    set axis_y [dict get $geometry $key axis]
    set count [dict get $geometry $key count]
    set row [dict create vdd [expr {$axis_y + [dict get $geometry $key vdd]}] \
        vss [expr {$axis_y + [dict get $geometry $key vss]}] ends {} \
        layer [dict get $geometry $key layer]]
    dict for {net y} [dict get $geometry $key place] {
        dict set row track $net [expr {$axis_y + $y}]
    }

    foreach p $parts {
        set cx [dict get $p cx]
        set s [dict get $p side]
        set half [dict get $p half]
        switch [dict get $p kind] {
            mos {
                set name [dict get $p pmos]
                if {$name ne "-" && $name ne ""} {
                    set cy [expr {$axis_y + [dict get $geometry $key pmos_base] + [lindex [size $name] 1]}]
                    draw_mos $name $cx $cy $s $half $clear -1
                }
                set name [dict get $p nmos]
                if {$name ne "-" && $name ne ""} {
                    set cy [expr {$axis_y + [dict get $geometry $key nmos_top] - [lindex [size $name] 1]}]
                    draw_mos $name $cx $cy $s $half [expr {$clear + $lift}] 1
                }
            }
            resistor {
                draw_resistor $p $axis_y
            }
            capacitor {
                draw_capacitor $p $axis_y
            }
        }
    }

    # tracks, each joined to its trunk where it has one
    dict for {net xs} [dict get $landings $key] {
        set y [dict get $row track $net]
        set layer [dict get $row layer $net]
        hbar $layer $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {[dict exists $trunk $net]} {
            if {$layer eq "metal4"} {
                via3 [dict get $trunk $net] $y
            } else {
                via2 [dict get $trunk $net] $y
            }
            dict lappend reach $net $y
        }
    }

    # rails, joined to their trunks
    foreach net {vdd vss} {
        set y [dict get $row $net]
        hbar metal2 $y $left [dict get $geometry $key right] 0.6
        via2 [dict get $trunk $net] $y
        dict lappend reach $net $y
    }

    # every net named once on its track, the ports numbered in the
    # schematic's order
    foreach net [dict keys [dict get $landings $key]] {
        if {$net ni $labelled} {
            lappend labelled $net
            tag $net [dict get $row layer $net] [expr {[tcl::mathfunc::min {*}[dict get $landings $key $net]] + 0.3}] \
                [dict get $row track $net] [expr {[lsearch $ports $net] + 1 ? [lsearch $ports $net] + 1 : -1}]
        }
    }
    foreach net {vdd vss} {
        if {$net ni $labelled} {
            lappend labelled $net
            tag $net metal2 [expr {$left + 0.3}] [dict get $row $net] [expr {[lsearch $ports $net] + 1}]
        }
    }
}

# trunks
dict for {net ys} $reach {
    set width [expr {$net in {vdd vss} ? 1.0 : 0.4}]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    vbar metal3 [dict get $trunk $net] $low $high $width
    lappend risers [list [dict get $trunk $net] $low $high $net]
}

check_risers $risers

write_cell dial_clkdrv
