# First integrator layout

set here [file dirname [file normalize [info script]]]
source $here/place.tcl
source $here/ota.tcl
set out [file normalize $here/../build/layout]

load int1 -silent
set devices 0
set stubs {}
unset port_order

# Bus tracks, the capacitor plates lowest for short stubs
# No track is shielded. Node T shares the slots of the summing nodes, which
# end at the Cs1 switches. The trim bottom plates run only over the trim arrays
# and switches, clear of rp and rn, which end at Ca.
set tracks {
    outp sump/tp - sumn/tn outn rp - rn - - lp - ln - -
    bp0 bp1 bp2 bp3 bp4 bp5 bn0 bn1 bn2 bn3 bn4 bn5 tbp tap tan tbn
    t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 vtrp vtrn
    p1 p1b p2 p2b p1d p1db p2d p2db da dab db dbb
    inp inn vrefp vrefn vcmi vss vdd ib vcm
}
set bus 6.0
set bustop [bus_start $bus $tracks]

# Place the OTA below the bus
load ota
select top cell
set bb [box values]
load int1
set oy [expr {$bus - 1.0 - ([lindex $bb 3] - [lindex $bb 1])}]
box 0um ${oy}um 0um ${oy}um
getcell ota
identify xota
select clear
set ota_dx [expr {0.0 - [lindex $bb 0]}]
set ota_dy [expr {$oy - [lindex $bb 1]}]
set otanets {vdd vdd vss vss inp sumn inn sump outp outp outn outn vocm vcm ib ib}
foreach {port net} $otanets {
    lassign [dict get $ota_pins $port] px py
    stub [expr {$px + $ota_dx}] [expr {$py + $ota_dy}] $net metal4
}
set x [expr {[lindex $bb 2] - [lindex $bb 0] + 3.0}]

# Cf1 next to the OTA inputs, columns P N N P of eight units between dummy
# columns
set y1 -10.0
set cx [expr {$x + 5.0}]
foreach kind {D P N N P D} {
    switch $kind {
        P { mim int1 $cx 0.0 8 5.72 0 outp sump }
        N { mim int1 $cx 0.0 8 5.72 0 outn sumn }
        D { mim int1 $cx 0.0 8 5.72 0 vss vss }
    }
    set cx [expr {$cx + 10.0}]
}
set x $cx

# Switches
# Name, d, gate, s for each transmission gate: NMOS gate, then PMOS gate.
set gates {
    sm_p rp p2 p2b sump      sm_n rn p2 p2b sumn
    cm_p vcmi p1 p1b rp      cm_n vcmi p1 p1b rn
    in_p inp p1d p1db lp     in_n inn p1d p1db ln
    ra_p vrefp da dab lp     ra_n vrefn da dab ln
    rb_p vrefn db dbb lp     rb_n vrefp db dbb ln
    tr_p vcmi p1 p1b tp      tr_n vcmi p1 p1b tn
    ta1_p vtrp p1d p1db tap  ta2_p vtrn p2d p2db tap
    tb1_p vtrn p1d p1db tbp  tb2_p vtrp p2d p2db tbp
    ta1_n vtrp p1d p1db tan  ta2_n vtrn p2d p2db tan
    tb1_n vtrn p1d p1db tbn  tb2_n vtrp p2d p2db tbn
}
for {set i 0} {$i < 6} {incr i} {
    lappend gates sa${i}_p bp$i t$i tb$i tap  sb${i}_p bp$i tb$i t$i tbp
    lappend gates sa${i}_n bn$i t$i tb$i tbn  sb${i}_n bn$i tb$i t$i tan
}
set right {}
set left {}
set reset {}
set trim {}
foreach {name d gn gp s} $gates {
    switch -glob $name {
        [cs]m_* { set list right }
        [ir][nab]_* { set list left }
        tr_* { set list reset }
        default { set list trim }
    }
    lappend $list [list n $d $gn $s] [list p $d $gp $s]
}
for {set i 0} {$i < 6} {incr i} {
    lappend trim [list n tb$i t$i vss i] [list p tb$i t$i vdd i]
}

# Draw one group of switches as an NMOS and a PMOS section
proc switches {group} {
    foreach kind {n p} {
        set items {}
        foreach entry $group {
            lassign $entry k d g s inverter
            if {$k ne $kind} continue
            if {$inverter eq "i"} {
                lappend items [list $d $g $s 0.15 1 1]
            } else {
                lappend items [list $d $g $s 0.3 0.5 1]
            }
        }
        section int1 $kind $items
    }
}

# Right-plate switches next to Cf1, so that the summing nodes end there
switches $right

# Cs1, columns D P N N P D inside dummy rows
set cx [expr {$x + 4.0}]
foreach kind {D P N N P D} {
    mim int1 $cx 0.0 1 5.72 0 vss vss
    switch $kind {
        D { mim int1 $cx $y1 2 5.72 1 vss vss }
        P { mim int1 $cx $y1 2 5.72 1 lp rp }
        N { mim int1 $cx $y1 2 5.72 1 ln rn }
    }
    mim int1 $cx -30.0 1 5.72 2 vss vss
    set cx [expr {$cx + 10.0}]
}
set x [expr {$cx - 4.0}]

# Input and reference switches on the left plates
switches $left

# Ca and node T's reset switches right at the trim arrays
set x [expr {$x + 4.0}]
mim int1 $x $y1 1 3.86 0 tp rp
mim int1 $x -20.0 1 3.86 1 tn rn
set x [expr {$x + 8.0}]
switches $reset
set x [expr {$x + 1.0}]

# Trim unit, hand-painted because the generator clamps cap_cmim to 2 um
proc trim_unit {x y} {
    rect metal5 [expr {$x - 1.4}] [expr {$y - 1.175}] [expr {$x + 1.4}] [expr {$y + 1.175}]
    rect mimcc [expr {$x - 0.57}] [expr {$y - 0.575}] [expr {$x + 0.57}] [expr {$y + 0.575}]
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

# Trim arrays, 4 by 16 units a side inside a dummy ring
# Units are paired through the array centre, and the pairs nearest the
# centre take the smallest bits, so every bit is common centroid.
set pairs {}
for {set r 0} {$r < 2} {incr r} {
    for {set c 0} {$c < 16} {incr c} {
        lappend pairs [list [expr {hypot($r - 1.5, $c - 7.5)}] $r $c]
    }
}
set pairs [lsort -real -index 0 $pairs]
set owner {}
set k 0
foreach {bit count} {0 1 1 1 2 2 3 4 4 8 5 16} {
    for {set n 0} {$n < $count} {incr n} {
        lassign [lindex $pairs $k] -> r c
        if {$bit == 0} {
            dict set owner $r,$c 0
            dict set owner [expr {3 - $r}],[expr {15 - $c}] f
        } else {
            dict set owner $r,$c $bit
            dict set owner [expr {3 - $r}],[expr {15 - $c}] $bit
        }
        incr k
    }
}

foreach {side top fixed} {p tp tbp n tn tan} {
    set x0 $x
    set y0 0.0
    for {set r 0} {$r < 6} {incr r} {
        for {set c 0} {$c < 18} {incr c} {
            trim_unit [expr {$x0 + 4.0 * $c}] [expr {$y0 - 3.3 * $r}]
        }
    }

    # Dummy ring, one net with both plates on vss
    set xl [expr {$x0 - 1.4}]
    set xr [expr {$x0 + 68.0 + 1.4}]
    foreach r {0 5} {
        set y [expr {$y0 - 3.3 * $r}]
        rect metal5 $xl [expr {$y - 1.175}] $xr [expr {$y + 1.175}]
        rect metal6 [expr {$x0 - 0.82}] [expr {$y - 0.82}] [expr {$x0 + 68.82}] [expr {$y + 0.82}]
    }
    foreach c {0 17} {
        set cx [expr {$x0 + 4.0 * $c}]
        rect metal5 [expr {$cx - 1.4}] [expr {$y0 - 17.675}] [expr {$cx + 1.4}] [expr {$y0 + 1.175}]
        rect metal6 [expr {$cx - 0.82}] [expr {$y0 - 17.32}] [expr {$cx + 0.82}] [expr {$y0 + 0.82}]
    }
    rect via5 [expr {$x0 + 2.0 - 0.31}] [expr {$y0 - 0.31}] [expr {$x0 + 2.0 + 0.31}] [expr {$y0 + 0.31}]
    stub [expr {$x0 + 18.0}] $y0 vss metal5

    # Active rows, top plates joined along each row and tapped near Ca
    for {set ar 0} {$ar < 4} {incr ar} {
        set y [expr {$y0 - 3.3 * ($ar + 1)}]
        rect metal6 [expr {$x0 + 4.0 - 0.82}] [expr {$y - 0.82}] [expr {$x0 + 64.82}] [expr {$y + 0.82}]
        set gx [expr {$x0 + 4.0 * [lindex {1 2 3 5} $ar] + 2.0}]
        rect metal5 [expr {$gx - 0.31}] [expr {$y - 0.75}] [expr {$gx + 0.31}] [expr {$y + 0.31}]
        rect via5 [expr {$gx - 0.31}] [expr {$y - 0.31}] [expr {$gx + 0.31}] [expr {$y + 0.31}]
        stub $gx [expr {$y - 0.55}] $top metal5
        for {set ac 0} {$ac < 16} {incr ac} {
            set bit [dict get $owner $ar,$ac]
            set net [expr {$bit eq "f" ? $fixed : "b$side$bit"}]
            set cx [expr {$x0 + 4.0 * ($ac + 1)}]
            stub [expr {$cx - 0.9 + 0.6 * $ar}] [expr {$y - 0.875}] $net metal5
        }
    }
    set x [expr {$x0 + 80.0}]
}

# Trim switches and bit inverters after the arrays, so that the bottom-plate
# tracks run clear of node T's
set x [expr {$x - 6.0}]
switches $trim

# Tracks and ports
bus_finish {vdd vss inp inn vrefp vrefn vcmi vtrp vtrn vcm t0 t1 t2 t3 t4 t5
    p1 p1b p2 p2b p1d p1db p2d p2db da dab db dbb ib outp outn}

puts "int1: $devices devices"
file mkdir $out
select top cell
gds write $out/int1.gds
puts "int1: wrote $out/int1.gds"
