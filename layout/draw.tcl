# Drawing primitives shared by the cell scripts: painted rectangles, vias,
# bars, port labels, and the kit's MOSFET generator placed at a centre with
# the offsets of its contact rows. Each cell script sources this file, draws
# its own floorplan and writes build/gds/CELL.gds. All coordinates in um.

drc off
snap internal

# stop the drawing with a message; the cell's GDS is then never written
proc refuse {message} {
    puts "layout error: $message"
    quit -noprompt
}

proc need {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        refuse $message
    }
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc patch {layer x y dx dy} {
    rect $layer [expr {$x - $dx / 2.0}] [expr {$y - $dy / 2.0}] \
        [expr {$x + $dx / 2.0}] [expr {$y + $dy / 2.0}]
}

proc via1 {x y} { patch via1 $x $y 0.32 0.4 }
proc via2 {x y} { patch via2 $x $y 0.4 0.4 }
proc via3 {x y} { patch via3 $x $y 0.4 0.4 }
proc gatevia {x y} { patch via1 $x $y 0.32 0.26 }

proc hbar {layer y x1 x2 {width 0.4}} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vbar {layer x y1 y2 {width 0.4}} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# metal3 from one metal2 bar to another
proc stub {x y1 y2} {
    vbar metal3 $x $y1 $y2
    via2 $x $y1
    via2 $x $y2
}

# a label, and a port where a number is given
proc tag {name layer x y {port -1}} {
    patch $layer $x $y 0.2 0.2
    box ${x}um ${y}um ${x}um ${y}um
    label $name center $layer
    if {$port >= 0} {
        port make $port
    }
}

# MIM plates painted directly, top plate (metal4) and bottom plate (metal3)
# centred at cx, cy; they extract as one cap_mim_m3_1 of w by l. The
# generator stops at 30 um a side.
proc mim {cx cy w l} {
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]
    rect metal3 [expr {$cx - $hw - 0.14}] [expr {$cy - $hl - 0.14}] \
        [expr {$cx + $hw + 0.14}] [expr {$cy + $hl + 0.14}]
    rect mimcap [expr {$cx - $hw}] [expr {$cy - $hl}] [expr {$cx + $hw}] [expr {$cy + $hl}]
    rect mimcc [expr {$cx - $hw + 0.2}] [expr {$cy - $hl + 0.2}] \
        [expr {$cx + $hw - 0.2}] [expr {$cy + $hl - 0.2}]
    rect metal4 [expr {$cx - $hw}] [expr {$cy - $hl}] [expr {$cx + $hw}] [expr {$cy + $hl}]
}

# a square MIM centred at cx, cy, its bottom plate (metal3) taken down to the
# metal2 bus at bottom_y and its top plate (metal4) to the bus at top_y; the
# x of both drops is returned
proc mim_down {cx cy side bottom_y top_y} {
    mim $cx $cy $side $side
    set plate_bottom [expr {$cy - $side / 2.0}]
    set bottom_x [expr {$cx - $side / 4.0}]
    vbar metal3 $bottom_x [expr {$plate_bottom + 0.1}] $bottom_y
    via2 $bottom_x $bottom_y
    set top_x [expr {$cx + $side / 4.0}]
    vbar metal4 $top_x [expr {$plate_bottom + 1.0}] $top_y
    patch metal3 $top_x $top_y 0.6 0.6
    via3 $top_x $top_y
    via2 $top_x $top_y
    return [list $bottom_x $top_x]
}

# a cell from the kit's generator at the origin; its half outline is returned
proc generate {generator name params} {
    box 0 0 0 0
    magic::gencell $generator $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {($x2 - $x1) / 400.0}] [expr {($y2 - $y1) / 400.0}]]
}

proc centre {name cx cy half_x half_y} {
    select cell $name
    move to [expr {$cx - $half_x}]um [expr {$cy - $half_y}]um
    select clear
}

# MOSFET from the kit's generator, centred at cx, cy.
# The generator draws fingers at a pitch of l + 0.29 um, source and drain
# strips in metal1 over the diffusion, a gate contact row above and below
# the fingers, and a guard ring in metal1; the offsets below follow from it.
# half_x and half_y are the generated cell's half outline (the n-well of a
# PMOS, the guard ring of an NMOS), read from the cell after it is drawn.
proc device {type name cx cy w l nf} {
    global dev
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    # Full contact rows on all four sides of the ring collide at its
    # corners, so the top and bottom rows stop short of them. The small
    # NMOS ring is tied only along its top and bottom.
    if {[string match nfet* $type]} {
        set sides {0 0 100 100}
    } else {
        set row [ring_row [expr {$nf / 2.0 * ($l + 0.29) + 0.57}]]
        set sides [list 100 100 $row $row]
    }
    foreach key {viagl viagr viagt viagb} coverage $sides {
        dict set p $key $coverage
    }
    lassign [generate sky130::sky130_fd_pr__${type} $name $p] half_x half_y
    centre $name $cx $cy $half_x $half_y

    set pitch [expr {$l + 0.29}]
    if {[string match nfet* $type]} {
        set gate_gap 0.16
        set ring_in 0.67
    } else {
        set gate_gap 0.205
        set ring_in 0.715
    }
    dict set dev $name [dict create cx $cx cy $cy w $w l $l nf $nf \
        pitch $pitch gate_gap $gate_gap ring_in $ring_in \
        half_x $half_x half_y $half_y]
}

# Top and bottom contact rows of a PMOS ring, in percent of its width
# (half is the ring's half width on its centre line). 70 suits the larger
# rings; a small ring gets less, so that a row's metal1 ends 0.2 um clear
# of the side rows.
proc ring_row {half} {
    set fit [expr {int(100 * ($half - 0.175 - 0.2) / ($half - 0.085))}]
    return [expr {min(70, $fit)}]
}

# the half outline of a device drawn once, off the drawing, then removed
proc outline {type w l nf} {
    global dev
    device $type outline_probe 0 0 $w $l $nf
    set size [list [g outline_probe half_x] [g outline_probe half_y]]
    select cell outline_probe
    delete
    select clear
    dict unset dev outline_probe
    return $size
}

proc g {name key} {
    global dev
    return [dict get $dev $name $key]
}

# x of source/drain strip k, 0 to nf
proc column {name k} {
    return [expr {[g $name cx] + ($k - [g $name nf] / 2.0) * [g $name pitch]}]
}

# x of the gate contact of finger j, 0 to nf - 1
proc pad {name j} {
    return [expr {[g $name cx] + ($j - ([g $name nf] - 1) / 2.0) * [g $name pitch]}]
}

proc ring_x {name} {
    return [expr {[g $name nf] / 2.0 * [g $name pitch] + 0.57}]
}

# y of the gate contact row above (1) or below (-1) the fingers
proc gate_y {name side} {
    set offset [expr {[g $name w] / 2.0 + [g $name gate_gap] + 0.115}]
    return [expr {[g $name cy] + $side * $offset}]
}

proc ring_y {name side} {
    set offset [expr {[g $name w] / 2.0 + [g $name ring_in] + 0.115}]
    return [expr {[g $name cy] + $side * $offset}]
}

# metal2 bar at y over the strips of one parity (0 outer, 1 inner), with
# the guard ring tied in where ring is set, reaching on to every x in reach
proc strap {name y parity {ring 0} {reach {}}} {
    set nf [g $name nf]
    set xs {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        via1 [column $name $k] $y
        lappend xs [column $name $k]
    }
    if {$ring} {
        set cx [g $name cx]
        set rx [ring_x $name]
        via1 [expr {$cx - $rx}] $y
        via1 [expr {$cx + $rx}] $y
        lappend xs [expr {$cx - $rx}] [expr {$cx + $rx}]
    }
    foreach x $reach {
        lappend xs $x
    }
    set xs [lsort -real $xs]
    hbar metal2 $y [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
}

# both gate contact rows joined in metal1
proc gates {name} {
    set nf [g $name nf]
    set half [expr {max([g $name l] - 0.04, 0.6) / 2.0}]
    foreach side {1 -1} {
        hbar metal1 [gate_y $name $side] [expr {[pad $name 0] - $half}] \
            [expr {[pad $name [expr {$nf - 1}]] + $half}] 0.23
    }
}

# gate contact at the pad nearest to x, brought out on metal2 to x
proc gate_tap {name side x} {
    set nf [g $name nf]
    set best 0
    for {set j 1} {$j < $nf} {incr j} {
        if {abs([pad $name $j] - $x) < abs([pad $name $best] - $x)} {
            set best $j
        }
    }
    set y [gate_y $name $side]
    set px [pad $name $best]
    gatevia $px $y
    hbar metal2 $y [expr {min($px, $x) - 0.2}] [expr {max($px, $x) + 0.2}]
    return $y
}

proc ring_tap {name side} {
    set y [ring_y $name $side]
    gatevia [g $name cx] $y
    return $y
}

# the top cell to build/gds/CELL.gds
proc write_cell {cell} {
    select top cell
    file mkdir build/gds
    gds write build/gds/$cell.gds
    puts "layout: build/gds/$cell.gds"
    quit -noprompt
}

# res_high_po from the kit's generator, nx bars of w by l side by side in
# one guard ring, centred at cx, cy, bars upright. The ring is tied to
# metal1 along its top and bottom. The generator keeps each end contact
# and the ring a fixed distance from the body, so both are placed from the
# ring's outline, which follows l.
proc resistor_bars {name cx cy w l {nx 1}} {
    global dev
    set size [string map {. p} [format %.2f $w]]
    set generator sky130::sky130_fd_pr__res_high_po_$size
    need {[llength [info procs ${generator}_defaults]] == 1} \
        "res_high_po has no generator for w $w um"
    set p [${generator}_defaults]
    dict set p l $l
    dict set p nx $nx
    dict set p viagb 100
    dict set p viagt 100
    lassign [generate $generator $name $p] half_x half_y
    centre $name $cx $cy $half_x $half_y

    # the cell's outline reaches 0.265 um past the ring's centre line, and
    # each end contact's centre sits 1.6475 um inside that line
    set ring_dy [expr {$half_y - 0.265}]
    dict set dev $name [dict create cx $cx cy $cy w $w l $l nx $nx \
        pitch [expr {$w + 0.48}] half_x $half_x half_y $half_y \
        ring_dy $ring_dy end_dy [expr {$ring_dy - 1.6475}]]
}

# x of bar k of a resistor, 0 to nx - 1
proc bar_x {name k} {
    return [expr {[g $name cx] + ($k - ([g $name nx] - 1) / 2.0) * [g $name pitch]}]
}

# y of a resistor's end contacts (1 top, -1 bottom) and of its ring's metal1
proc end_y {name side} {
    return [expr {[g $name cy] + $side * [g $name end_dy]}]
}

proc res_ring_y {name side} {
    return [expr {[g $name cy] + $side * [g $name ring_dy]}]
}

# Resistor array from the kit's generator, n units of w by l side by side in
# one guard ring, centred at cx, cy, the ring contacted on its left and right
# sides. The unit pitch is read from the generated outlines of one and two
# units. Each unit ends in a metal1 pad whose centre lies 1 um beyond the
# body, where the generator's 1.985 um from body to end contact puts it.
proc resistor {type name cx cy w l n} {
    global dev
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p viagl 100
    dict set p viagr 100
    set widths {}
    foreach count {1 2} {
        dict set p nx $count
        set probe ${name}_probe$count
        lappend widths [lindex [generate sky130::sky130_fd_pr__${type} $probe $p] 0]
        select cell $probe
        delete
        select clear
    }
    dict set p nx $n
    lassign [generate sky130::sky130_fd_pr__${type} $name $p] half_x half_y
    centre $name $cx $cy $half_x $half_y
    dict set dev $name [dict create cx $cx cy $cy w $w l $l nf $n \
        pitch [expr {2 * ([lindex $widths 1] - [lindex $widths 0])}] \
        half_x $half_x half_y $half_y]
}

# x of unit k of a resistor array, 0 to n - 1
proc unit_x {name k} {
    return [expr {[g $name cx] + ($k - ([g $name nf] - 1) / 2.0) * [g $name pitch]}]
}

# y of the end pad above (1) or below (-1) the units
proc pad_y {name side} {
    return [expr {[g $name cy] + $side * ([g $name l] / 2.0 + 1.0)}]
}

# Buses, taps and tracks: a cell script sets the dict bus (net to the y of
# its metal2 bus) and calls tap for every via2 on a metal3 track; tracks then
# draws each track from its taps down to its net's bus. A net with no bus
# has all its taps on one track, which then spans only them.

proc bus {net} {
    global bus
    return [dict get $bus $net]
}

set taps [dict create]
proc tap {x y net} {
    global taps
    dict lappend taps [list $x $net] $y
}

proc tracks {} {
    global taps bus
    dict for {key ys} $taps {
        lassign $key x net
        if {[dict exists $bus $net]} {
            lappend ys [bus $net]
        }
        vbar metal3 $x [tcl::mathfunc::max {*}$ys] [tcl::mathfunc::min {*}$ys]
        foreach y $ys {
            via2 $x $y
        }
    }
}

# tracks from x on, one a net, track apart
proc channel {x nets} {
    global track
    set columns [dict create]
    foreach net $nets {
        dict set columns $net $x
        set x [expr {$x + $track}]
    }
    return $columns
}

# refuse where two vertical risers of different nets, each {x low high net},
# come within 0.75 um across and 0.5 um along
proc check_risers {risers} {
    foreach a $risers {
        lassign $a xa la ha na
        foreach b $risers {
            lassign $b xb lb hb nb
            if {$na ne $nb && abs($xa - $xb) < 0.75 && $la < $hb + 0.5 && $lb < $ha + 0.5} {
                refuse "risers of $na and $nb meet at x $xa, $xb ($la to $ha, $lb to $hb)"
            }
        }
    }
}
