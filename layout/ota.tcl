# Folded-cascode OTA layout

# Devices: name, kind, drain, gate, source, total w, l, fingers
set ota_devices {
    MNREF  n ib      ib      vss     1.2  10  1
    MNPB   n pbmid   ib      vss     1.2  10  1
    MNPK   n pbias   cascn   pbmid   1    1   1
    MPPB   p pbias   pbias   vdd     2    10  1
    MPCN   p cascn   cpmid   vdd     4    1   1
    MNCA   n cascn   cascn   cnmid   0.2  2   1
    MNCB   n cnmid   cnmid   vss     0.15 30  1
    MNCP   n cascp   ib      vss     0.36 10  1
    MPCB   p cpmid   cpmid   vdd     4    1   1
    MPCA   p cascp   cascp   cpmid   0.4  2   1
    MPT    p tail    pbias   vdd     10   10  5
    MPTB   p tail    boost   vdd     3    0.5 6
    MP1    p foldn   inp     tail    4    5   1
    MP2    p foldp   inn     tail    4    5   1
    MNSP   n foldp   ib      vss     6    10  5
    MNSN   n foldn   ib      vss     6    10  5
    MNBP   n foldp   boostn  vss     3    2   6
    MNBN   n foldn   boostn  vss     3    2   6
    MNKP   n outp    cascn   foldp   6    2   1
    MNKN   n outn    cascn   foldn   6    2   1
    MPKP   p outp    cascp   loadp   2    2   1
    MPKN   p outn    cascp   loadn   2    2   1
    MPLP   p loadp   pbias   vdd     2    10  1
    MPLN   p loadn   pbias   vdd     2    10  1
    MPMP   p loadp   cmref   vdd     3    2   1
    MPMN   p loadn   cmref   vdd     3    2   1
    MPBP   p loadp   boost   vdd     1.5  0.5 3
    MPBN   p loadn   boost   vdd     1.5  0.5 3
    MNT1   n cmtail1 ib      vss     0.6  10  1
    MNS1   n vdd     outp    cmtail1 2    2   1
    MNS2   n cmref   vocm    cmtail1 2    2   1
    MNT2   n cmtail2 ib      vss     0.6  10  1
    MNS3   n vdd     outn    cmtail2 2    2   1
    MNS4   n cmref   vocm    cmtail2 2    2   1
    MPCM   p cmref   cmref   vdd     1    2   1
    MPDT1  p dtail1  pbias   vdd     2    10  1
    MPDA1  p vss     inp     dtail1  4    1   1
    MPDA2  p detect  inn     dtail1  1    1   1
    MPDT2  p dtail2  pbias   vdd     2    10  1
    MPDB1  p vss     inn     dtail2  4    1   1
    MPDB2  p detect  inp     dtail2  1    1   1
    MPRT1  p rtail1  pbias   vdd     1    20  1
    MPRA1  p vss     inp     rtail1  3    1   1
    MPRA2  p replica inp     rtail1  2    1   1
    MPRT2  p rtail2  pbias   vdd     1    20  1
    MPRB1  p vss     inn     rtail2  3    1   1
    MPRB2  p replica inn     rtail2  2    1   1
    MNRD   n replica replica vss     0.5  14  1
    MNRM1  n detect  replica vss     0.6  14  1
    MNRM2  n detect  replica vss     0.6  14  1
    MPDC   p excess  vss     detect  0.3  2   1
    MNDD4  n excess  excess  dd3     0.15 3   1
    MNDD3  n dd3     excess  dd2     0.15 3   1
    MNDD2  n dd2     excess  dd1     0.15 3   1
    MNDD1  n dd1     excess  vss     0.15 3   1
    MNDM   n dmid    excess  vss     0.15 3   1
    MNDK   n boost   cascn   dmid    1    1   1
    MNLK   n lkmid   vss     vss     0.15 3   1
    MNLKK  n leak    cascn   lkmid   1    1   1
    MPLD   p leak    leak    vdd     0.5  2   1
    MPLM   p boost   leak    vdd     0.5  2   1
    MNST6  n stmid   ib      st5     0.3  12  1
    MNST5  n st5     ib      st4     0.3  12  1
    MNST4  n st4     ib      st3     0.3  12  1
    MNST3  n st3     ib      st2     0.3  12  1
    MNST2  n st2     ib      st1     0.3  12  1
    MNST1  n st1     ib      vss     0.3  12  1
    MNSK   n boost   cascn   stmid   1    1   1
    MPBD   p boost   boost   vdd     0.5  0.5 1
    MPBX   p boostn  boost   vdd     1    0.5 2
    MNBD   n boostn  boostn  vss     1    2   2
}

# Bands from the bottom up, each a row below its bus and a row above it
# A row names its devices, or a matched group as its devices, units each and
# pattern, where X is a dummy unit with every terminal on the rail. The top
# band holds the inputs and outputs, next to int1's Cf1 array.
set ota_bands {
    {
        {MNREF MNPB MNPK MNCA MNCB MNCP MNST6 MNST5 MNST4 MNST3 MNST2 MNST1}
        {MPPB MPCN MPCB MPCA MPRT1 MPRT2}
    }
    {
        {MPT MPTB MPBP MPBN MPBD MPBX MPLM MPLD MPLP MPLN MPMP MPMN}
        {MNBD MNBP MNBN MNLK MNLKK MNDK MNSK MNDM MNDD1 MNDD2 MNDD3 MNDD4 MNRM1 MNRM2 MNRD}
    }
    {
        {{MNSP MNSN 5 {X A B B A B A A B B A X}} MNKP MNKN}
        {MNT1 MNS1 MNS2 MNT2 MNS3 MNS4 MPCM MPDT1 MPDT2 MPRA1 MPRA2 MPRB1 MPRB2 MPDC
         MPDA1 MPDA2 MPDB1 MPDB2 {MP1 MP2 2 {X A B B A X}} MPKP MPKN}
    }
}
set ota_ports {vdd vss inp inn outp outn vocm ib}
set ota_quiet {vdd vss ib vocm pbias pbmid cascn cnmid cascp cpmid}

set here [file dirname [file normalize [info script]]]
source $here/place.tcl

load ota -silent
set devices 0
set stubs {}
set port_order $ota_ports
foreach {name kind d g s w l nf} $ota_devices {
    set device($name) [list $kind $d $g $s $w $l $nf]
}

# Expand a row into sections, one a run of devices of one kind
# Every finger is a unit of its own, which keeps each pad on the outside
# where it can grow to its minimum area. MPDC sits in a well of its own on
# detect, so it starts a section.
proc ota_sections {row} {
    global device
    set sections {}
    set kind ""
    set body ""
    set items {}
    foreach item $row {
        set name [lindex $item 0]
        lassign $device($name) k d g s w l nf
        set well [expr {$k eq "p" && $s eq "detect" ? "detect" : ""}]
        if {$k ne $kind || $well ne $body || $body ne ""} {
            if {[llength $items]} { lappend sections [list $kind $body $items] }
            set kind $k
            set body $well
            set items {}
        }
        if {[llength $item] == 1} {
            for {set i 0} {$i < $nf} {incr i} {
                lappend items [list $d $g $s [expr {double($w) / $nf}] $l 1]
            }
            continue
        }
        lassign $item a b units pattern
        lassign $device($a) k da ga sa w l nf
        lassign $device($b) k db gb sb
        set unit [expr {double($w) / $units}]
        set rail [expr {$k eq "n" ? "vss" : "vdd"}]
        foreach slot $pattern {
            switch $slot {
                A { lappend items [list $da $ga $sa $unit $l 1] }
                B { lappend items [list $db $gb $sb $unit $l 1] }
                X { lappend items [list $rail $rail $rail $unit $l 1] }
            }
        }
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
        lappend order $net
    }
    return $order
}

proc ota_height {sections} {
    set tall 0.0
    foreach section $sections {
        foreach item [lindex $section 2] {
            set tall [expr {max($tall, [lindex $item 3])}]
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
