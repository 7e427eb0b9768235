# Folded-cascode OTA layout

# Devices: name, kind, drain, gate, source, total width, length, fingers and
# units in series in each finger
set ota_devices {
    MNREF  n ib      ib      vss     1.2  10   1  1
    MNPB   n pbmid   ib      vss     1.2  10   1  1
    MNPK   n pbias   cascn   pbmid   1    1    1  1
    MPPB   p pbias   pbias   vdd     2    10   1  1
    MPCN   p cascn   cpmid   vdd     4    1    1  1
    MNCA   n cascn   cascn   cnmid   0.2  2    1  1
    MNCB   n cnmid   cnmid   vss     0.15 30   1  1
    MNCP   n cascp   ib      vss     0.36 10   1  1
    MPCB   p cpmid   cpmid   vdd     4    1    1  1
    MPCA   p cascp   cascp   cpmid   0.4  2    1  1
    MPT    p tail    pbias   vdd     10   10   5  1
    MPTB   p tail    boost   vdd     1.8  0.3  6  1
    MP1    p foldn   inp     tail    4    5    1  1
    MP2    p foldp   inn     tail    4    5    1  1
    MNSP   n foldp   ib      vss     12   10   10 2
    MNSN   n foldn   ib      vss     12   10   10 2
    MNBP   n foldp   boostn  vss     3    0.13 6  1
    MNBN   n foldn   boostn  vss     3    0.13 6  1
    MNKP   n outp    cascn   foldp   6    2    1  1
    MNKN   n outn    cascn   foldn   6    2    1  1
    MPKP   p outp    cascp   loadp   2    2    1  1
    MPKN   p outn    cascp   loadn   2    2    1  1
    MPLP   p loadp   pbias   vdd     2    10   1  1
    MPLN   p loadn   pbias   vdd     2    10   1  1
    MPMP   p loadp   cmref   vdd     4.5  3    3  1
    MPMN   p loadn   cmref   vdd     4.5  3    3  1
    MPBP   p loadp   boost   vdd     0.9  0.3  3  1
    MPBN   p loadn   boost   vdd     0.9  0.3  3  1
    MNT1   n cmtail1 ib      vss     1.5  10   1  1
    MNLT1  n cmtail1 vss     vss     3    0.13 6  1
    MPST1  p cmtail1 pbias   vdd     0.4  10   1  4
    MNS1   n vdd     outp    cms1    2    2    1  1
    MND1   n cms1    cms1    cmtail1 2    2    1  1
    MNS2   n cmref   vocm    cms2    2    2    1  1
    MND2   n cms2    cms2    cmtail1 2    2    1  1
    MNT2   n cmtail2 ib      vss     1.5  10   1  1
    MNLT2  n cmtail2 vss     vss     3    0.13 6  1
    MPST2  p cmtail2 pbias   vdd     0.4  10   1  4
    MNS3   n vdd     outn    cms3    2    2    1  1
    MND3   n cms3    cms3    cmtail2 2    2    1  1
    MNS4   n cmref   vocm    cms4    2    2    1  1
    MND4   n cms4    cms4    cmtail2 2    2    1  1
    MPCM   p cmref   cmref   vdd     4.5  3    3  1
    MPDT1  p dtail1  pbias   vdd     4    10   2  1
    MPDA1  p vss     inp     dtail1  8    2    4  1
    MPDA2  p detect  inn     dtail1  2    2    1  1
    MPDT2  p dtail2  pbias   vdd     4    10   2  1
    MPDB1  p vss     inn     dtail2  8    2    4  1
    MPDB2  p detect  inp     dtail2  2    2    1  1
    MPRT1  p rtail1  pbias   vdd     2    10   1  1
    MPRA1  p vss     inp     rtail1  8    2    4  1
    MPRA2  p replica inp     rtail1  2    2    1  1
    MPRT2  p rtail2  pbias   vdd     2    10   1  1
    MPRB1  p vss     inn     rtail2  8    2    4  1
    MPRB2  p replica inn     rtail2  2    2    1  1
    MNRD   n replica replica vss     0.9  14   3  1
    MNRM   n detect  replica vss     2.4  14   8  1
    MPDC   p excess  vss     detect  1    0.5  1  1
    MNDD   n excess  excess  vss     0.15 1.5  1  4
    MNDM   n dmid    excess  vss     0.3  1.5  2  1
    MNDK   n boost   cascn   dmid    1    1    1  1
    MNLK   n lkmid   vss     vss     0.3  1.5  2  1
    MNLKK  n leak    cascn   lkmid   1    1    1  1
    MPLD   p leak    leak    vdd     0.5  2    1  1
    MPLM   p boost   leak    vdd     0.5  2    1  1
    MPBK   p boost   pbias   vdd     1.6  10   4  1
    MPWK   p excess  pbias   vdd     0.4  10   1  4
    MPBD   p boost   boost   vdd     0.3  0.3  1  1
    MPBX   p boostn  boost   vdd     0.6  0.3  2  1
    MNBD   n boostn  boostn  vss     1    0.13 2  1
}

# Bands from the bottom up, each a row below its bus and a row above it
# A row names its devices, or a matched group as its devices and a pattern
# with a letter for each unit, A for the first device, B for the second and so
# on, and X for a dummy unit with every terminal on the rail. A device in a
# group is split into as many units as its letter appears. The top band holds
# the inputs and outputs, next to int1's Cf1 array.
set ota_bands {
    {
        {MNREF MNPB MNPK MNCA MNCB MNCP}
        {MPPB MPCN MPCB MPCA MPRT1 MPRT2 MPST1 MPST2}
    }
    {
        {MPT MPTB MPBP MPBN MPBD MPBX MPLM MPLD}
        {MNBD MNBP MNBN MNLK MNLKK MNDK MPBK {MPLP MPLN {X A B B A X}}}
    }
    {
        {MNT1 MNLT1 MNS1 MND1 MNS2 MND2 MNT2 MNLT2 MNS3 MND3 MNS4 MND4 MNDD MNDM {MNRM MNRD {A A B A A B A A B A A}}
         {MNSP MNSN {X A B B A A B B A A B B A A B B A A B B A X}} MNKP MNKN}
        {{MPMP MPMN MPCM {X A B C C A B B C A X}} MPDT1 MPDT2 MPKP MPKN MPWK MPDC {MPDA1 MPDA2 MPDB1 MPDB2 {A C A C B D C A C A}}
         {MPRA1 MPRA2 MPRB1 MPRB2 {A C A C B D C A C A}} {MP1 MP2 {X A B B A X}}}
    }
}

# Devices drawn with their channels upright, which keeps the long sink stacks
# and replica mirror units from widening the cell
set ota_turned {MNSP MNSN MNRM MNRD}
set ota_ports {vdd vss inp inn outp outn vocm ib}
set ota_quiet {vdd vss ib vocm pbias pbmid cascn cnmid cascp cpmid}
# The detector and excess nodes carry a few nanoamperes, so a neighbouring
# track would couple the folding nodes' kick into the boost
set ota_apart {detect excess}

set here [file dirname [file normalize [info script]]]
source $here/place.tcl

load ota -silent
set devices 0
set stubs {}
set port_order $ota_ports
foreach {name kind d g s w l nf series} $ota_devices {
    set device($name) [list $kind $d $g $s $w $l $nf $series]
}

# Expand a row into sections, one a run of devices of one kind
# Every finger is a unit of its own, which keeps each pad on the outside
# where it can grow to its minimum area. MPDC sits in a well of its own on
# detect, so it starts a section, and turned devices take a section of their
# own, so that the units beside them keep their tap strip close.
proc ota_sections {row} {
    global device ota_turned
    set sections {}
    set kind ""
    set turned 0
    set body ""
    set items {}
    foreach item $row {
        set names [expr {[llength $item] == 1 ? $item : [lrange $item 0 end-1]}]
        lassign $device([lindex $names 0]) k d g s
        set well [expr {$k eq "p" && $s eq "detect" ? "detect" : ""}]
        set upright [expr {[lsearch $ota_turned [lindex $names 0]] >= 0}]
        if {$k ne $kind || $well ne $body || $body ne "" || $upright != $turned} {
            if {[llength $items]} { lappend sections [list $kind $body $items] }
            set kind $k
            set body $well
            set turned $upright
            set items {}
        }

        # split a single device into its fingers, a group by its pattern
        if {[llength $item] == 1} {
            set pattern [lrepeat [lindex $device($item) 6] A]
        } else {
            set pattern [lindex $item end]
        }
        set rail [expr {$k eq "n" ? "vss" : "vdd"}]
        set letters {A B C D E F}
        foreach name $names letter [lrange $letters 0 [llength $names]-1] {
            lassign $device($name) k d g s w l nf series
            set units [llength [lsearch -all $pattern $letter]]
            set turned [expr {[lsearch $ota_turned $name] >= 0}]
            set unit($letter) [list $d $g $s [expr {double($w) / $units}] $l $series [expr {$series > 1}] $turned]
        }
        set unit(X) [lreplace $unit(A) 0 2 $rail $rail $rail]
        foreach slot $pattern {
            lappend items $unit($slot)
        }
        array unset unit
    }
    lappend sections [list $kind $body $items]
    return $sections
}

# Order a band's tracks, nets with most terminals in the lower row lowest
# Bias nets and rails go mid-bus, a slot away from the signal nets, which
# take the ends. The two halves of a differential pair are a slot apart.
proc ota_tracks {sections_low sections_high} {
    set score [dict create]
    foreach sections [list $sections_low $sections_high] side {-1 1} {
        foreach section $sections {
            foreach item [lindex $section 2] {
                lassign $item d g s
                foreach net [list $d $g $s] {
                    dict incr score $net $side
                    dict lappend count $net 1
                }
            }
        }
    }
    set nets {}
    dict for {net value} $score {
        set side [expr {$value + 0.1 * $value / [llength [dict get $count $net]]}]
        if {[lsearch $::ota_quiet $net] >= 0} { set side [expr {$side / 100.0}] }
        lappend nets [list $net $side]
    }
    set order {}
    foreach entry [lsort -real -index 1 [lsort -index 0 $nets]] {
        set net [lindex $entry 0]
        set last [lindex $order end]
        if {[llength $order] && ([lsearch $::ota_quiet $net] < 0) != ([lsearch $::ota_quiet $last] < 0)} {
            lappend order -
        } elseif {[regexp {^(.*)[np]$} $net -> stem] && [lsearch {p n} [string index [lindex $order end] end]] >= 0 &&
            [string range [lindex $order end] 0 end-1] eq $stem} {
            lappend order -
        }
        if {[lsearch $::ota_apart $net] >= 0 && [lindex $order end] ne "-"} { lappend order - }
        lappend order $net
        if {[lsearch $::ota_apart $net] >= 0} { lappend order - }
    }
    return $order
}

proc ota_height {sections} {
    set tall 0.0
    foreach section $sections {
        lassign $section kind body items
        foreach item $items {
            lassign $item d g s w l nf series turned
            set tall [expr {max($tall, [mos_height ota sg13_lv_${kind}mos $w $l $nf $turned])}]
        }
    }
    return $tall
}

# Draw the bands from the bottom up
set base 0.0
set right 0.0
set band 0
foreach rows $ota_bands {
    lassign $rows low high
    set low [ota_sections $low]
    set high [ota_sections $high]
    set tall_low [ota_height $low]
    set tall_high [ota_height $high]
    set ylow [expr {$base + $tall_low + 2.5}]
    set tracks [ota_tracks $low $high]


    # give every port a track in the top band
    if {$band == [llength $ota_bands] - 1} {
        foreach net $ota_ports {
            if {[lsearch $tracks $net] < 0} { lappend tracks - $net }
        }
    }
    set bustop [bus_start [expr {$ylow + 1.2}] $tracks]
    set yhigh [expr {$bustop + 0.2}]
    set x 2.0
    foreach section $low {
        lassign $section kind body items
        section ota $kind $items $body $ylow 0 1
    }
    set right [expr {max($right, $x)}]
    set x 2.0
    foreach section $high {
        lassign $section kind body items
        section ota $kind $items $body $yhigh 1 1
    }
    set right [expr {max($right, $x)}]
    bus_save $band
    set base [expr {$yhigh + $tall_high + 3.0}]
    incr band
}
set top [expr {$band - 1}]

# Join the bands' tracks of every net that more than one band uses
set shared [dict create]
for {set b 0} {$b < $band} {incr b} {
    foreach net [dict keys [lindex $buses($b) 0]] {
        dict lappend shared $net $b
    }
}
dict for {net names} $shared {
    if {[llength $names] > 1} { riser $net $names }
}

# Run the ports out to columns at the right edge of the top band
# Each input column stands beside the output that it feeds back from, and
# quiet columns stand between the two halves, because these columns run
# side by side up to int1's bus.
bus_load $top
set x $right
set ota_pins {}
foreach net {vss inn outp vdd ib vocm inp outn} {
    pin $x $net
    dict set ota_pins $net [list $x $track($net)]
    set x [expr {$x + 1.0}]
}
bus_save $top
for {set b 0} {$b < $band} {incr b} {
    bus_load $b
    bus_finish [expr {$b == $top ? $ota_ports : {}}]
}

puts "ota: $devices devices"
set out [file normalize $here/../build/layout]
file mkdir $out
select top cell
gds write $out/ota.gds
puts "ota: wrote $out/ota.gds"
