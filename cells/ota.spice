* Adaptive-bias folded-cascode OTA
.subckt ota vdd vss inp inn outp outn vocm ib

* Reference and PMOS bias
XMNREF ib ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNPB pbmid ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNPK pbias cascn pbmid vss sg13_lv_nmos w=1u l=1u ng=1  ; cascode holds the ib ratio at any supply
XMPPB pbias pbias vdd vdd sg13_lv_pmos w=2u l=10u ng=1  ; PMOS unit of 1 ib

* NMOS cascode gate
* Take this current from the PMOS cascode reference, not from pbias. pbias is set
* through a cascode gated by cascn, and that loop has a state with no current.
XMPCN cascn cpmid vdd vdd sg13_lv_pmos w=4u l=1u ng=1  ; copy of XMPCB, 0.3 ib
XMNCA cascn cascn cnmid vss sg13_lv_nmos w=0.2u l=2u ng=1
XMNCB cnmid cnmid vss vss sg13_lv_nmos w=0.15u l=30u ng=1  ; low density, sets the folding nodes near 0.2 V

* PMOS cascode gate
XMNCP cascp ib vss vss sg13_lv_nmos w=0.36u l=10u ng=1  ; 0.3 ib
XMPCB cpmid cpmid vdd vdd sg13_lv_pmos w=4u l=1u ng=1  ; deep weak inversion, sets the load Vsd
XMPCA cascp cascp cpmid vdd sg13_lv_pmos w=0.4u l=2u ng=1

* Tail
XMPT tail pbias vdd vdd sg13_lv_pmos w=10u l=10u ng=5  ; 5 ib
XMPTB tail boost vdd vdd sg13_lv_pmos w=1.8u l=0.3u ng=6  ; six boost units, short for a small boost node, off at rest

* Input pair
XMP1 foldn inp tail vdd sg13_lv_pmos w=4u l=5u ng=1  ; 20 um2 for offset
XMP2 foldp inn tail vdd sg13_lv_pmos w=4u l=5u ng=1

* Folding sinks
XMNSP0A foldp ib snp0 vss sg13_lv_nmos w=1.2u l=10u ng=1  ; ten stacks of two bias units, 5 ib on 240 um2 for offset and flicker
XMNSP0B snp0 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSP1A foldp ib snp1 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSP1B snp1 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSP2A foldp ib snp2 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSP2B snp2 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSP3A foldp ib snp3 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSP3B snp3 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSP4A foldp ib snp4 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSP4B snp4 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSP5A foldp ib snp5 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSP5B snp5 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSP6A foldp ib snp6 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSP6B snp6 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSP7A foldp ib snp7 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSP7B snp7 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSP8A foldp ib snp8 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSP8B snp8 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSP9A foldp ib snp9 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSP9B snp9 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSN0A foldn ib snn0 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSN0B snn0 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSN1A foldn ib snn1 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSN1B snn1 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSN2A foldn ib snn2 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSN2B snn2 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSN3A foldn ib snn3 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSN3B snn3 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSN4A foldn ib snn4 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSN4B snn4 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSN5A foldn ib snn5 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSN5B snn5 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSN6A foldn ib snn6 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSN6B snn6 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSN7A foldn ib snn7 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSN7B snn7 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSN8A foldn ib snn8 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSN8B snn8 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSN9A foldn ib snn9 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSN9B snn9 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNBP foldp boostn vss vss sg13_lv_nmos w=3u l=0.13u ng=6  ; six boost units, half the tail boost plus the load boost, short so their Vth holds the rest leakage off
XMNBN foldn boostn vss vss sg13_lv_nmos w=3u l=0.13u ng=6

* NMOS cascodes
XMNKP outp cascn foldp vss sg13_lv_nmos w=6u l=2u ng=1  ; three times the bias density lifts the folding nodes
XMNKN outn cascn foldn vss sg13_lv_nmos w=6u l=2u ng=1

* PMOS cascodes
XMPKP outp cascp loadp vdd sg13_lv_pmos w=2u l=2u ng=1
XMPKN outn cascp loadn vdd sg13_lv_pmos w=2u l=2u ng=1

* PMOS loads
XMPLP loadp pbias vdd vdd sg13_lv_pmos w=2u l=10u ng=2  ; 1 ib fixed share, in the two 1 um fingers that the layout draws
XMPLN loadn pbias vdd vdd sg13_lv_pmos w=2u l=10u ng=2
XMPMP loadp cmref vdd vdd sg13_lv_pmos w=4.5u l=3u ng=3  ; 1.5 ib under common-mode control, one unit for each of the sense diode, 3 um long for flicker and offset
XMPMN loadn cmref vdd vdd sg13_lv_pmos w=4.5u l=3u ng=3
XMPBP loadp boost vdd vdd sg13_lv_pmos w=0.9u l=0.3u ng=3  ; three boost units
XMPBN loadn boost vdd vdd sg13_lv_pmos w=0.9u l=0.3u ng=3

* Common-mode sense
* A diode in each source gives the pairs about three times the bare pair's
* range, so at the 0.27 V swing each pair is still partly steered. The sense
* gain there is then small enough that the tails must match what the loads
* need within a few percent at every corner. That need is the NMOS sinks less
* the PMOS tail and fixed loads, plus the boost sinks' leak at ff, so each tail
* is built the same way.
XMNT1 cmtail1 ib vss vss sg13_lv_nmos w=1.5u l=10u ng=1  ; 1.41 ib at tt
XMPST1D cmtail1 pbias st1c vdd sg13_lv_pmos w=0.4u l=10u ng=1  ; stack of four PMOS bias units returns about 0.06 ib
XMPST1C st1c pbias st1b vdd sg13_lv_pmos w=0.4u l=10u ng=1
XMPST1B st1b pbias st1a vdd sg13_lv_pmos w=0.4u l=10u ng=1
XMPST1A st1a pbias vdd vdd sg13_lv_pmos w=0.4u l=10u ng=1
XMNLT1 cmtail1 vss vss vss sg13_lv_nmos w=3u l=0.13u ng=6  ; copy of XMNBP with its gate at vss, 0.08 ib at ff
XMNS1 vdd outp cms1 vss sg13_lv_nmos w=2u l=2u ng=1
XMND1 cms1 cms1 cmtail1 vss sg13_lv_nmos w=2u l=2u ng=1
XMNS2 cmref vocm cms2 vss sg13_lv_nmos w=2u l=2u ng=1
XMND2 cms2 cms2 cmtail1 vss sg13_lv_nmos w=2u l=2u ng=1
XMNT2 cmtail2 ib vss vss sg13_lv_nmos w=1.5u l=10u ng=1
XMPST2D cmtail2 pbias st2c vdd sg13_lv_pmos w=0.4u l=10u ng=1
XMPST2C st2c pbias st2b vdd sg13_lv_pmos w=0.4u l=10u ng=1
XMPST2B st2b pbias st2a vdd sg13_lv_pmos w=0.4u l=10u ng=1
XMPST2A st2a pbias vdd vdd sg13_lv_pmos w=0.4u l=10u ng=1
XMNLT2 cmtail2 vss vss vss sg13_lv_nmos w=3u l=0.13u ng=6
XMNS3 vdd outn cms3 vss sg13_lv_nmos w=2u l=2u ng=1
XMND3 cms3 cms3 cmtail2 vss sg13_lv_nmos w=2u l=2u ng=1
XMNS4 cmref vocm cms4 vss sg13_lv_nmos w=2u l=2u ng=1
XMND4 cms4 cms4 cmtail2 vss sg13_lv_nmos w=2u l=2u ng=1
XMPCM cmref cmref vdd vdd sg13_lv_pmos w=4.5u l=3u ng=3  ; three units, the same as each load

* Detector pairs
XMPDT1 dtail1 pbias vdd vdd sg13_lv_pmos w=4u l=10u ng=2  ; 2 ib, charges the detect wiring of the drawn cell within a microsecond
XMPDA1 vss inp dtail1 vdd sg13_lv_pmos w=8u l=2u ng=4  ; four 4 um2 units against one set a 47 mV dead zone
XMPDA2 detect inn dtail1 vdd sg13_lv_pmos w=2u l=2u ng=1
XMPDT2 dtail2 pbias vdd vdd sg13_lv_pmos w=4u l=10u ng=2
XMPDB1 vss inn dtail2 vdd sg13_lv_pmos w=8u l=2u ng=4
XMPDB2 detect inp dtail2 vdd sg13_lv_pmos w=2u l=2u ng=1

* Replica of the resting detector current
XMPRT1 rtail1 pbias vdd vdd sg13_lv_pmos w=2u l=10u ng=1  ; 1 ib, half the detector tail
XMPRA1 vss inp rtail1 vdd sg13_lv_pmos w=8u l=2u ng=4
XMPRA2 replica inp rtail1 vdd sg13_lv_pmos w=2u l=2u ng=1
XMPRT2 rtail2 pbias vdd vdd sg13_lv_pmos w=2u l=10u ng=1
XMPRB1 vss inn rtail2 vdd sg13_lv_pmos w=8u l=2u ng=4
XMPRB2 replica inn rtail2 vdd sg13_lv_pmos w=2u l=2u ng=1

* Subtract the replica from the detector
XMNRD replica replica vss vss sg13_lv_nmos w=0.9u l=14u ng=3  ; three 4.2 um2 units, low density so the diode stays saturated at ff and 70 C
XMNRM detect replica vss vss sg13_lv_nmos w=2.4u l=14u ng=8  ; eight units, a third above the resting detector
XMPDC excess vss detect detect sg13_lv_pmos w=1u l=0.5u ng=1  ; own well, opens once the detector beats the replica, wide so detect need not climb far

* Excess mirror
XMNDD4 excess excess dd3 vss sg13_lv_nmos w=0.15u l=1.5u ng=1  ; stack of four units against two outputs gives a gain of 8 on little gate area
XMNDD3 dd3 excess dd2 vss sg13_lv_nmos w=0.15u l=1.5u ng=1
XMNDD2 dd2 excess dd1 vss sg13_lv_nmos w=0.15u l=1.5u ng=1
XMNDD1 dd1 excess vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1
XMNDM1 dmid excess vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1  ; short for a fast excess node, the leak cancel takes its Vgs = 0 leakage
XMNDM2 dmid excess vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1
XMNDK boost cascn dmid vss sg13_lv_nmos w=1u l=1u ng=1

* Leak cancel
* XMNDM1 and XMNDM2 sit at Vgs = 0 at rest, and their short channels leak at ff and
* 70 C. An unbiased copy with the same cascode draws the same leak, and a PMOS
* mirror returns it to the boost node.
XMNLK1 lkmid vss vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1  ; copies of XMNDM1 and XMNDM2 with their gates at vss
XMNLK2 lkmid vss vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1
XMNLKK leak cascn lkmid vss sg13_lv_nmos w=1u l=1u ng=1  ; copy of XMNDK
XMPLD leak leak vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XMPLM boost leak vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1

* Boost mirror
* Hold the boost node at vdd at rest with a pull-up of about 0.8 ib, so the short
* boost devices carry no current and add no offset. A trickle of a sixteenth of that
* keeps the excess node awake, and the excess mirror turns it into half the pull-up.
XMPBK1 boost pbias vdd vdd sg13_lv_pmos w=0.4u l=10u ng=1  ; four units, about 0.8 ib
XMPBK2 boost pbias vdd vdd sg13_lv_pmos w=0.4u l=10u ng=1
XMPBK3 boost pbias vdd vdd sg13_lv_pmos w=0.4u l=10u ng=1
XMPBK4 boost pbias vdd vdd sg13_lv_pmos w=0.4u l=10u ng=1
XMPWK4 excess pbias wk3 vdd sg13_lv_pmos w=0.4u l=10u ng=1  ; stack of four of the same unit
XMPWK3 wk3 pbias wk2 vdd sg13_lv_pmos w=0.4u l=10u ng=1
XMPWK2 wk2 pbias wk1 vdd sg13_lv_pmos w=0.4u l=10u ng=1
XMPWK1 wk1 pbias vdd vdd sg13_lv_pmos w=0.4u l=10u ng=1
XMPBD boost boost vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1  ; one unit, the tail takes six
XMPBX boostn boost vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=2  ; two units
XMNBD boostn boostn vss vss sg13_lv_nmos w=1u l=0.13u ng=2  ; two units, the sinks take three times

.ends ota
