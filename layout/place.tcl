# Placement and bus procs

# Set the bus: one Metal4 track a net, upward from y0 at 1 um pitch
# A "-" leaves a slot empty, and nets joined by "/" share a slot end to end. A net in shielded gets a vss shield on each side
# that faces another net. Shields are kept for few nets, because on a long
# bus they doubled every track's capacitance, while unshielded tracks 0.8 um
# apart couple by only a few femtofarads over 100 um.
proc bus_start {y0 nets {shielded {}}} {
    global track reach shields
    array unset track
    array unset reach
    set shields {}
    set y $y0
    set last "-"
    foreach net $nets {
        if {$net ne "-" && $last ne "-" && ([lsearch $shielded $net] >= 0 || [lsearch $shielded $last] >= 0)} {
            lappend shields [expr {$y - 0.5}]
        }
        foreach part [split $net /] {
            if {$part ne "-"} { set track($part) $y }
        }
        set last $net
        set y [expr {$y + 1.0}]
    }
    return $y
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Run a Metal3 stub from (x, y) to the track of net
# from names the layer already drawn at (x, y): metal1 to metal5.
proc stub {x y net {from metal2}} {
    global track reach
    if {![info exists track($net)]} { error "no track for $net" }
    set t $track($net)
    switch $from {
        metal2 { cut via2 $x $y }
        metal1 {
            cut via1 $x $y
            rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            cut via2 $x $y
        }
        metal4 { cut via3 $x $y }
        metal5 {
            cut via4 $x $y
            rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            cut via3 $x $y
        }
    }
    set lo [expr {min($y, $t) - 0.145}]
    set hi [expr {max($y, $t) + 0.145}]
    rect metal3 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
    cut via3 $x $t
    lappend reach($net) $x
    lappend ::stubs [list $x $lo $hi $net]
}

# Tell whether a stub from (x, y) to the track of net would clear every
# other stub
# A stub of the same net is cleared only at exactly the same place, because
# two of them 0.2 um apart leave a notch in Metal3 and Via3 too close.
proc clear {x y net} {
    global track
    set t $track($net)
    return [clear_span $x [expr {min($y, $t) - 0.145}] [expr {max($y, $t) + 0.145}] $net 1]
}

proc clear_span {x lo hi net {strict 0}} {
    foreach old $::stubs {
        lassign $old ox olo ohi onet
        if {$onet eq $net && (!$strict || abs($ox - $x) < 0.01)} continue
        if {abs($ox - $x) < 0.45 && $lo < $ohi + 0.25 && $olo < $hi + 0.25} { return 0 }
    }
    return 1
}

# Reach a track to x without a stub
proc pin {x net} {
    global reach
    lappend reach($net) $x
}

# Paint every track over the span of its stubs, and label the ports
proc bus_finish {ports} {
    global track reach shields
    set left 1e9
    set right -1e9
    foreach net [array names reach] {
        foreach x $reach($net) {
            set left [expr {min($left, $x)}]
            set right [expr {max($right, $x)}]
        }
    }

    # Tie the shields and the vss track together at the left end
    if {[llength $shields]} {
        set strap [expr {$left - 1.0}]
        foreach y [concat $shields $track(vss)] {
            cut via3 $strap $y
        }
        set ys [lsort -real [concat $shields $track(vss)]]
        rect metal3 [expr {$strap - 0.1}] [expr {[lindex $ys 0] - 0.145}] [expr {$strap + 0.1}] [expr {[lindex $ys end] + 0.145}]
        foreach y $shields {
            rect metal4 [expr {$strap - 0.15}] [expr {$y - 0.1}] [expr {$right + 0.15}] [expr {$y + 0.1}]
        }
        lappend reach(vss) $strap
    }

    set spans {}
    foreach net [array names reach] {
        set xs [lsort -real $reach($net)]
        set x1 [expr {[lindex $xs 0] - 0.15}]
        set x2 [expr {max([lindex $xs end] + 0.15, $x1 + 1.0)}]
        set y $track($net)
        foreach {other a b} [dict get [dict merge [dict create $y {}] $spans] $y] {
            if {$x1 < $b + 1.0 && $a < $x2 + 1.0} { error "tracks of $net and $other overlap" }
        }
        dict lappend spans $y $net $x1 $x2
        rect metal4 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    }
    set index 1
    foreach net $ports {
        if {![info exists reach($net)]} { error "port $net has no track" }
        set x [lindex [lsort -real $reach($net)] 0]
        set y $track($net)
        box ${x}um ${y}um ${x}um ${y}um
        label $net c metal4
        port make [expr {[info exists ::port_order] ? [lsearch $::port_order $net] + 1 : $index}]
        incr index
    }
}

# Keep the tracks of one bus while another is drawn
proc bus_save {name} {
    global track reach shields buses
    set buses($name) [list [array get track] [array get reach] $shields]
}

proc bus_load {name} {
    global track reach shields buses
    array unset track
    array unset reach
    lassign $buses($name) tracks reaches shields
    array set track $tracks
    array set reach $reaches
}

# Join the tracks of net in the saved buses by one Metal3 riser
# The riser is placed where it clears every stub, as near the middle of the
# spans that the tracks already cover as it can be.
proc riser {net names} {
    global buses
    set ys {}
    set left -1e9
    set right 1e9
    set lows {}
    set highs {}
    foreach name $names {
        array set t [lindex $buses($name) 0]
        array set r [lindex $buses($name) 1]
        lappend ys $t($net)
        if {[info exists r($net)]} {
            set xs [lsort -real $r($net)]
            lappend lows [lindex $xs 0]
            lappend highs [lindex $xs end]
        }
        array unset t
        array unset r
    }
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.145}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
    set a [tcl::mathfunc::max {*}$lows]
    set b [tcl::mathfunc::min {*}$highs]
    set mid [expr {($a + $b) / 2.0}]
    set mid [expr {round($mid * 20) / 20.0}]
    for {set k 0} {$k < 2000} {incr k} {
        set x [expr {$mid + ($k % 2 ? 1 : -1) * 0.25 * (($k + 1) / 2)}]
        if {[clear_span $x $lo $hi $net 1]} break
    }
    rect metal3 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
    lappend ::stubs [list $x $lo $hi $net]
    foreach name $names y $ys {
        cut via3 $x $y
        lassign $buses($name) tracks reaches shields
        array set r $reaches
        lappend r($net) $x
        set buses($name) [list $tracks [array get r] $shields]
        array unset r
    }
}

# Generate a kit MOS once for each size and return its cell, bounding box
# and the drain, source and gate label positions
proc kit_mos {top type w l nf one} {
    global kit
    set key "$type $w $l $nf $one"
    if {![info exists kit($key)]} {
        # move the gate contacts of a narrow device out, because the kit's
        # spacing leaves their Metal1 too close to the drain and source (M1.b)
        set reach [expr {$w < 0.3 ? 0.27 : $w < 0.5 ? 0.24 : 0.22}]
        # raise it further on a short channel, where the gate pad would
        # otherwise sit within 0.21 um of the drain and source pads (M2.b)
        if {$l < 0.45} { set reach [expr {$reach + 0.13}] }
        box 0 0 0 0
        # a unit tied to its tap strip is contacted at the top of its gate
        # alone, which leaves the other end clear for the Metal1 tie
        magic::gencell sg13g2::$type dev w $w l $l nf $nf gate_to_polycont $reach botc [expr {!$one}]
        set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
        delete
        load $cell
        select top cell
        set bb [box values]
        set names [expr {$nf == 1 ? {D S G} : {D0 S1 G0}}]
        set at {}
        foreach name $names {
            findlabel $name
            lappend at [lrange [box values] 0 1]
        }
        load $top
        set kit($key) [list $cell $bb {*}$at]
    }
    return $kit($key)
}

# Height of a unit in its row, upright or turned
proc mos_height {top type w l nf turned} {
    if {!$turned} { return $w }
    lassign [lindex [kit_mos $top $type $w $l $nf 1] 1] x1 y1 x2 y2
    return [expr {$x2 - $x1 - 0.3}]
}

# Place a kit MOS with its left edge at x and its centre at y, run its
# terminals to the bus, and return its right edge
# nf fingers of w each. Drains and sources alternate from the left, or with
# series set the fingers form one stack from d to s, whose inner diffusions
# take no stub. Every gate finger is taken from its top contact. A turned
# unit has its channel upright, with d on the bus side and s towards the tap.
proc mos {top type x y w l nf d g s {series 0} {turned 0}} {
    global devices
    set one [expr {[llength $::rail] > 0}]
    lassign [kit_mos $top $type $w $l $nf $one] cell bb dpos spos gpos
    lassign $bb x1 y1 x2 y2
    lassign $::rail rail ytap
    set pitch [expr {[lindex $spos 0] - [lindex $dpos 0]}]
    set flip [expr {$one && $ytap > $y}]

    # list the diffusion and gate positions in the kit cell with their nets
    set points {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$series} {
            set net [expr {$k == 0 ? $d : $k == $nf ? $s : ""}]
        } else {
            set net [expr {$k % 2 ? $s : $d}]
        }
        lappend points diff $k [expr {[lindex $dpos 0] + $k * $pitch}] [lindex $dpos 1] $net
    }
    # a single gate finger is stubbed from the far end of its pad, and a
    # short one over its source side, which is tied to the rail, because a
    # short channel leaves no room for a gate stub beside the drain stub
    set shift 0.0
    set rise 0.0
    if {$nf == 1 && !$turned && $l < 0.45} {
        # at the minimum length the gate stub goes right over the source
        set away [expr {max(0.1, 0.45 - $pitch / 2.0)}]
        set shift [expr {$s eq $rail ? $away : $d eq $rail ? -$away : 0.0}]
    }
    if {$nf == 1 && ($turned || $shift != 0)} { set rise 0.25 }
    for {set k 0} {$k < $nf} {incr k} {
        lappend points gate $k [expr {[lindex $dpos 0] + ($k + 0.5) * $pitch + $shift}] [expr {[lindex $gpos 1] + $rise}] $g
    }

    # move right until no stub meets one from the other row
    for {set try 0} {$try < 200} {incr try} {
        set placed [mos_points $points $x $y $bb $flip $turned]
        set fits 1
        foreach {what k px py net} $placed {
            if {$net eq "" || ($what eq "diff" && $net eq $rail)} continue
            if {![clear $px $py $net]} {
                set fits 0
                break
            }
        }
        if {$fits} break
        set x [expr {$x + 0.5}]
    }

    # place the cell, turned a quarter or flipped so that its gate contacts
    # face the bus
    if {$turned} {
        box ${x}um [expr {$y - ($x2 - $x1) / 2.0}]um ${x}um [expr {$y - ($x2 - $x1) / 2.0}]um
    } else {
        box ${x}um [expr {$y - ($y2 - $y1) / 2.0}]um ${x}um [expr {$y - ($y2 - $y1) / 2.0}]um
    }
    getcell $cell
    if {$turned} {
        clockwise [expr {$flip ? 270 : 90}]
    } elseif {$flip} {
        upsidedown
    }
    identify m[incr devices]
    select clear

    # tie rail diffusions to the tap strip, stub the rest
    set map [list $x $y $bb $flip $turned]
    foreach {what k px py net} $placed {
        if {$what eq "gate"} {
            stub $px $py $net
        } elseif {$net ne "" && $net eq $rail} {
            rect metal1 [expr {$px - 0.08}] [expr {min($py, $ytap)}] [expr {$px + 0.08}] [expr {max($py, $ytap)}]
        } elseif {$net ne ""} {
            stub $px $py $net
        }
    }

    # widen the outer diffusion pads outward to their minimum areas, and the
    # inner ones of a stack away from its gate strip, which the kit runs over
    # the whole finger
    foreach {what k kx ky net} $points {
        if {$what ne "diff"} continue
        if {$k == 0 || $k == $nf} {
            set out [expr {$k == 0 ? -1 : 1}]
            kit_rect $map metal1 [expr {$kx + min(0, $out * 0.3)}] [expr {$ky - 0.105}] [expr {$kx + max(0, $out * 0.3)}] [expr {$ky + 0.105}]
            kit_rect $map metal2 [expr {$kx + min(-$out * 0.1, $out * 0.42)}] [expr {$ky - 0.145}] \
                [expr {$kx + max(-$out * 0.1, $out * 0.42)}] [expr {$ky + 0.145}]
        } else {
            kit_rect $map metal1 [expr {$kx - 0.15}] [expr {$ky - 0.6}] [expr {$kx + 0.15}] $ky
            kit_rect $map metal2 [expr {$kx - 0.1}] [expr {$ky - 0.75}] [expr {$kx + 0.1}] $ky
        }
    }

    # lengthen a single gate's pad away from the channel to its minimum
    # area, and over to its via, and the bottom pad of a unit contacted at
    # both ends
    if {$nf == 1} {
        set kx [expr {[lindex $dpos 0] + 0.5 * $pitch}]
        set ky [lindex $gpos 1]
        kit_rect $map metal2 [expr {$kx - 0.14}] [expr {$ky - 0.145}] [expr {$kx + 0.14}] [expr {$ky + 0.45}]
        if {$shift != 0} {
            kit_rect $map metal2 [expr {$kx + min(0, $shift) - 0.15}] [expr {$ky + 0.05}] [expr {$kx + max(0, $shift) + 0.15}] [expr {$ky + 0.45}]
        }
        if {!$one} {
            set kb [expr {2 * [lindex $dpos 1] - $ky}]
            kit_rect $map metal2 [expr {$kx - 0.14}] [expr {$kb - 0.45}] [expr {$kx + 0.14}] [expr {$kb + 0.145}]
        }
    }
    set wide [expr {$turned ? $y2 - $y1 : $x2 - $x1}]
    return [expr {$x + $wide}]
}

# Map a point of a kit cell to the unit placed by mos
proc kit_point {map px py} {
    lassign $map x y bb flip turned
    return [lrange [mos_points [list p 0 $px $py ""] $x $y $bb $flip $turned] 2 3]
}

# Paint a rectangle given in the coordinates of a placed kit cell
proc kit_rect {map layer x1 y1 x2 y2} {
    lassign [kit_point $map $x1 $y1] ax ay
    lassign [kit_point $map $x2 $y2] bx by
    rect $layer [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]
}

# Map the diffusion and gate points of a kit cell to a unit placed at x,
# centred at y
proc mos_points {points x y bb flip turned} {
    lassign $bb x1 y1 x2 y2
    set placed {}
    foreach {what k px py net} $points {
        if {!$turned} {
            set nx [expr {$x + $px - $x1}]
            set ny [expr {$y + $py - ($y1 + $y2) / 2.0}]
            if {$flip} { set ny [expr {2 * $y - $ny}] }
        } else {
            set base [expr {$y - ($x2 - $x1) / 2.0}]
            if {$flip} {
                set nx [expr {$x + $y2 - $py}]
                set ny [expr {$base + $px - $x1}]
            } else {
                set nx [expr {$x + $py - $y1}]
                set ny [expr {$base + $x2 - $px}]
            }
        }
        lappend placed $what $k $nx $ny $net
    }
    return $placed
}

# Draw a tap strip under a row section and run it to the bus
proc tap {kind x1 x2 y net} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cont [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y - 0.13}] [expr {$x2 - 0.02}] [expr {$y + 0.13}]
    for {set xs [expr {$x1 + 0.4}]} {$xs < $x2 - 0.4} {set xs [expr {$xs + 0.5}]} {
        if {[clear $xs $y $net]} break
    }
    stub $xs $y $net metal1
}

# Place a column of n kit MIM units from (x, y) downward at 10 um pitch
# The plates of the column are joined, and both are tapped above its top unit:
# the bottom plate in its upper margin, and the top plate through a TopMetal1
# tab that rises onto a Metal5 island. slot shifts the taps, so that columns
# stacked in one place never share a stub.
proc mim {top x y n side slot bottom topnet} {
    global kit devices
    set key "cap_cmim $side"
    if {![info exists kit($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::cap_cmim dev w $side l $side wmin 1.14 lmin 1.14
        set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
        delete
        set kit($key) $cell
    }
    set half [expr {$side / 2.0}]
    set plate [expr {$half + 0.6}]
    for {set i 0} {$i < $n} {incr i} {
        set yi [expr {$y - 10.0 * $i}]
        box [expr {$x - $plate}]um [expr {$yi - $plate}]um [expr {$x - $plate}]um [expr {$yi - $plate}]um
        getcell $kit($key)
        identify c[incr devices]
        select clear
    }
    set low [expr {$y - 10.0 * ($n - 1)}]
    if {$n > 1} {
        rect metal5 [expr {$x - $plate}] [expr {$low - $plate}] [expr {$x - $plate + 0.5}] [expr {$y + $plate}]
        rect metal6 [expr {$x + 0.3 - 0.82}] $low [expr {$x + 0.3 + 0.82}] $y
    }

    stub [expr {$x - $half + 0.25 + 0.45 * $slot}] [expr {$y + $half + 0.3}] $bottom metal5

    set xi [expr {$x + 0.1 + 0.45 * $slot}]
    set yi [expr {$y + $plate + 0.56}]
    rect metal6 [expr {$xi - 0.82}] [expr {$y - $half + 0.2}] [expr {$xi + 0.82}] [expr {$yi + 0.82}]
    rect metal5 [expr {$xi - 0.31}] [expr {$yi - 0.31}] [expr {$xi + 0.31}] [expr {$yi + 0.75}]
    rect via5 [expr {$xi - 0.31}] [expr {$yi - 0.31}] [expr {$xi + 0.31}] [expr {$yi + 0.31}]
    stub $xi [expr {$yi + 0.55}] $topnet metal5
}

# Place one section of NMOS or PMOS from x, with its tap strip on the side
# away from the bus (above puts the strip above the row)
# Every unit has its bus-side diffusion edge on y, so that narrow units beside
# a wide one keep short stubs.
# Every item is drain, gate, source, w, l and fingers, then optionally series
# and turned as for mos.
proc section {top kind items {body ""} {y 0.0} {above 0} {strap 0}} {
    global x
    if {$body eq ""} { set body [expr {$kind eq "n" ? "vss" : "vdd"}] }
    set first $x
    set type sg13_lv_${kind}mos
    set tall 0.0
    foreach item $items {
        lassign $item d g s w l nf series turned
        if {$turned eq ""} { set turned 0 }
        set tall [expr {max($tall, [mos_height $top $type $w $l $nf $turned])}]
    }
    set ytap [expr {$above ? $y + $tall + 1.6 : $y - $tall - 1.6}]

    # Tie rail drains and sources to the tap strip in Metal1
    # A stub of their own would run beside the gate stub of the same unit
    # up to the bus, which put up to 30 fF between boost and vdd.
    set ::rail [expr {$strap ? [list $body $ytap] : {}}]
    set columns {}
    foreach item $items {
        lassign $item d g s w l nf series turned
        if {$series eq ""} { set series 0 }
        if {$turned eq ""} { set turned 0 }
        set high [mos_height $top $type $w $l $nf $turned]
        set yc [expr {$above ? $y + $high / 2.0 : $y - $high / 2.0}]
        set x [mos $top $type $x $yc $w $l $nf $d $g $s $series $turned]

        # give a unit taller than 18 um a tap column on its right, so that
        # no part of it is more than 20 um from a substrate or well tie
        if {$high > 18.0} {
            lappend columns [expr {$x + 0.8}] [expr {$above ? $y - 0.2 : $y + 0.2}]
            set x [expr {$x + 2.1}]
        } else {
            set x [expr {$x + 1.2}]
        }
    }
    set ::rail {}
    set lo [expr {min($ytap - 0.6, $y - 1.1)}]
    set hi [expr {max($ytap + 0.6, $y + 1.1)}]
    set diff [expr {$kind eq "n" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "n" ? "psc" : "nsc"}]
    foreach {xc yend} $columns {
        set ya [expr {min($ytap, $yend)}]
        set yb [expr {max($ytap, $yend)}]
        rect $diff $xc $ya [expr {$xc + 0.5}] $yb
        rect $cont [expr {$xc + 0.17}] [expr {$ya + 0.07}] [expr {$xc + 0.33}] [expr {$yb - 0.07}]
        rect metal1 [expr {$xc + 0.12}] [expr {$ya + 0.02}] [expr {$xc + 0.38}] [expr {$yb - 0.02}]
    }
    if {$kind eq "n"} {
        tap p [expr {$first - 1.5}] $x $ytap $body
    } else {
        rect nwell [expr {$first - 2.0}] $lo [expr {$x + 0.5}] $hi
        tap n [expr {$first - 1.5}] $x $ytap $body
    }
    set x [expr {$x + 4.0}]
}
