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

# Row order; a group names its devices, its units each and its pattern
# X is a dummy unit with every terminal on the rail.
set ota_nrow {
    MNREF MNPB MNPK MNCA MNCB MNCP
    {MNSP MNSN 5 {X A B B A B A A B B A X}}
    MNBP MNBN MNKP MNKN MNT1 MNS1 MNS2 MNT2 MNS3 MNS4 MNRD MNRM1 MNRM2
    MNDD4 MNDD3 MNDD2 MNDD1 MNDM MNDK MNLK MNLKK
    MNST6 MNST5 MNST4 MNST3 MNST2 MNST1 MNSK MNBD
}
set ota_prow {
    MPPB MPCN MPCB MPCA MPT MPTB
    {MP1 MP2 2 {X A B B A X}}
    MPKP MPKN MPLP MPLN MPMP MPMN MPBP MPBN MPCM
    MPDT1 MPDA1 MPDA2 MPDT2 MPDB1 MPDB2 MPRT1 MPRA1 MPRA2 MPRT2 MPRB1 MPRB2
    MPLD MPLM MPBD MPBX
}
set ota_ports {vdd vss inp inn outp outn vocm ib}

set here [file dirname [file normalize [info script]]]
source $here/place.tcl

load ota -silent
set devices 0
foreach {name kind d g s w l nf} $ota_devices {
    set device($name) [list $kind $d $g $s $w $l $nf]
}

# Bus between the rows, one track a net
set nets {}
foreach {name kind d g s w l nf} $ota_devices {
    foreach net [list $d $g $s] {
        if {[lsearch $nets $net] < 0} { lappend nets $net }
    }
}
set tall 0.0
foreach {name kind d g s w l nf} $ota_devices {
    set tall [expr {max($tall, double($w) / $nf)}]
}
set bustop [bus_start [expr {$tall / 2.0 + 1.5}] $nets]

# Expand a row into section items
# Every finger is a unit of its own, which keeps each pad on the outside
# where it can grow to its minimum area. A matched group is placed by its
# pattern.
proc ota_items {row kind} {
    global device
    set items {}
    foreach item $row {
        if {[llength $item] == 1} {
            lassign $device($item) k d g s w l nf
            for {set i 0} {$i < $nf} {incr i} {
                lappend items [list $d $g $s [expr {double($w) / $nf}] $l 1]
            }
            continue
        }
        lassign $item a b units pattern
        lassign $device($a) k da ga sa w l nf
        lassign $device($b) k db gb sb
        set unit [expr {double($w) / $units}]
        set rail [expr {$kind eq "n" ? "vss" : "vdd"}]
        foreach slot $pattern {
            switch $slot {
                A { lappend items [list $da $ga $sa $unit $l 1] }
                B { lappend items [list $db $gb $sb $unit $l 1] }
                X { lappend items [list $rail $rail $rail $unit $l 1] }
            }
        }
    }
    return $items
}

# NMOS below the bus and PMOS above it, MPDC in a well of its own on detect
set x 2.0
section ota n [ota_items $ota_nrow n]
set nend $x
set tallp 0.0
foreach {name kind d g s w l nf} $ota_devices {
    if {$kind eq "p"} { set tallp [expr {max($tallp, double($w) / $nf)}] }
}
set yp [expr {$bustop + $tallp / 2.0 + 1.0}]
set x 2.0
section ota p [ota_items $ota_prow p] "" $yp 1
section ota p [ota_items MPDC p] detect $yp 1
set x [expr {max($x, $nend)}]

# Run the ports out to columns at the right edge
set ota_pins {}
foreach net $ota_ports {
    pin $x $net
    dict set ota_pins $net [list $x $track($net)]
    set x [expr {$x + 0.5}]
}
bus_finish $ota_ports

puts "ota: $devices devices"
set out [file normalize $here/../build/layout]
file mkdir $out
select top cell
gds write $out/ota.gds
puts "ota: wrote $out/ota.gds"
