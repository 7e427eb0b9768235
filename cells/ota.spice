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
XMPT tail pbias vdd vdd sg13_lv_pmos w=10u l=10u ng=5  ; 5 ib, the standing boost adds about 0.5 ib
XMPTB tail boost vdd vdd sg13_lv_pmos w=3u l=0.5u ng=6  ; six boost units, short for a small boost node

* Input pair
XMP1 foldn inp tail vdd sg13_lv_pmos w=4u l=5u ng=1  ; 20 um2 for offset
XMP2 foldp inn tail vdd sg13_lv_pmos w=4u l=5u ng=1

* Folding sinks
XMNSP foldp ib vss vss sg13_lv_nmos w=6u l=10u ng=5  ; 5 ib, 60 um2 for offset
XMNSN foldn ib vss vss sg13_lv_nmos w=6u l=10u ng=5
XMNBP foldp boostn vss vss sg13_lv_nmos w=3u l=2u ng=6  ; six boost units, half the tail boost plus the load boost
XMNBN foldn boostn vss vss sg13_lv_nmos w=3u l=2u ng=6

* NMOS cascodes
XMNKP outp cascn foldp vss sg13_lv_nmos w=6u l=2u ng=1  ; three times the bias density lifts the folding nodes
XMNKN outn cascn foldn vss sg13_lv_nmos w=6u l=2u ng=1

* PMOS cascodes
XMPKP outp cascp loadp vdd sg13_lv_pmos w=2u l=2u ng=1
XMPKN outn cascp loadn vdd sg13_lv_pmos w=2u l=2u ng=1

* PMOS loads
XMPLP loadp pbias vdd vdd sg13_lv_pmos w=2u l=10u ng=1  ; 1 ib fixed share
XMPLN loadn pbias vdd vdd sg13_lv_pmos w=2u l=10u ng=1
XMPMP loadp cmref vdd vdd sg13_lv_pmos w=3u l=2u ng=1  ; 1.5 ib under common-mode control, three times the sense diode
XMPMN loadn cmref vdd vdd sg13_lv_pmos w=3u l=2u ng=1
XMPBP loadp boost vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=3  ; three boost units
XMPBN loadn boost vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=3

* Common-mode sense
* Each output is compared with vocm by two pairs, each with two diodes in its
* sources. The pairs are offset by about +-0.14 V through a 4:1 width ratio, so
* the common-mode gain holds within 3 % over +-0.135 V of output swing and
* falls by a sixth at +-0.2 V.
XMNTPA4 cmtpa ib cmtpa3 vss sg13_lv_nmos w=1.2u l=10u ng=1  ; four reference units in series, 0.25 ib
XMNTPA3 cmtpa3 ib cmtpa2 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNTPA2 cmtpa2 ib cmtpa1 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNTPA1 cmtpa1 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSOPA cmout outp csopa vss sg13_lv_nmos w=4u l=1u ng=4  ; four units against one, wider units slow the diode nodes
XMNDOPAA csopa csopa cdopa vss sg13_lv_nmos w=4u l=1u ng=4
XMNDOPAB cdopa cdopa cmtpa vss sg13_lv_nmos w=4u l=1u ng=4
XMNSRPA cmref vocm csrpa vss sg13_lv_nmos w=1u l=1u ng=1
XMNDRPAA csrpa csrpa cdrpa vss sg13_lv_nmos w=1u l=1u ng=1
XMNDRPAB cdrpa cdrpa cmtpa vss sg13_lv_nmos w=1u l=1u ng=1

XMNTPB4 cmtpb ib cmtpb3 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNTPB3 cmtpb3 ib cmtpb2 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNTPB2 cmtpb2 ib cmtpb1 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNTPB1 cmtpb1 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSOPB cmout outp csopb vss sg13_lv_nmos w=1u l=1u ng=1
XMNDOPBA csopb csopb cdopb vss sg13_lv_nmos w=1u l=1u ng=1
XMNDOPBB cdopb cdopb cmtpb vss sg13_lv_nmos w=1u l=1u ng=1
XMNSRPB cmref vocm csrpb vss sg13_lv_nmos w=4u l=1u ng=4
XMNDRPBA csrpb csrpb cdrpb vss sg13_lv_nmos w=4u l=1u ng=4
XMNDRPBB cdrpb cdrpb cmtpb vss sg13_lv_nmos w=4u l=1u ng=4

XMNTNA4 cmtna ib cmtna3 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNTNA3 cmtna3 ib cmtna2 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNTNA2 cmtna2 ib cmtna1 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNTNA1 cmtna1 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSONA cmout outn csona vss sg13_lv_nmos w=4u l=1u ng=4
XMNDONAA csona csona cdona vss sg13_lv_nmos w=4u l=1u ng=4
XMNDONAB cdona cdona cmtna vss sg13_lv_nmos w=4u l=1u ng=4
XMNSRNA cmref vocm csrna vss sg13_lv_nmos w=1u l=1u ng=1
XMNDRNAA csrna csrna cdrna vss sg13_lv_nmos w=1u l=1u ng=1
XMNDRNAB cdrna cdrna cmtna vss sg13_lv_nmos w=1u l=1u ng=1

XMNTNB4 cmtnb ib cmtnb3 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNTNB3 cmtnb3 ib cmtnb2 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNTNB2 cmtnb2 ib cmtnb1 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNTNB1 cmtnb1 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNSONB cmout outn csonb vss sg13_lv_nmos w=1u l=1u ng=1
XMNDONBA csonb csonb cdonb vss sg13_lv_nmos w=1u l=1u ng=1
XMNDONBB cdonb cdonb cmtnb vss sg13_lv_nmos w=1u l=1u ng=1
XMNSRNB cmref vocm csrnb vss sg13_lv_nmos w=4u l=1u ng=4
XMNDRNBA csrnb csrnb cdrnb vss sg13_lv_nmos w=4u l=1u ng=4
XMNDRNBB cdrnb cdrnb cmtnb vss sg13_lv_nmos w=4u l=1u ng=4

* Sense diodes
XMPCO cmout cmout vdd vdd sg13_lv_pmos w=0.75u l=2u ng=1  ; copy of XMPCM, compared with it by the integrator
XMPCM cmref cmref vdd vdd sg13_lv_pmos w=0.75u l=2u ng=1  ; the common-mode-controlled loads take about 3.4 times its current

* Common-mode integrator
* The sense alone leaves an output error of the load imbalance over its gain,
* 30 to 60 mV at the fast corner. This slow loop compares the two sense diodes
* and trims a small share of the load current until they carry equal currents,
* which holds the output common mode at vocm at any swing.
XMNIT8 citail ib cit7 vss sg13_lv_nmos w=1.2u l=10u ng=1  ; eight reference units in series, 0.125 ib
XMNIT7 cit7 ib cit6 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNIT6 cit6 ib cit5 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNIT5 cit5 ib cit4 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNIT4 cit4 ib cit3 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNIT3 cit3 ib cit2 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNIT2 cit2 ib cit1 vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNIT1 cit1 ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
XMNIA cimir cmref citail vss sg13_lv_nmos w=0.5u l=8u ng=1  ; narrow and long, so the pair keeps its drains saturated at the fast corner
XMNIB cmint cmout citail vss sg13_lv_nmos w=0.5u l=8u ng=1
XMPIA cimir cimir vdd vdd sg13_lv_pmos w=1u l=4u ng=1
XMPIB cmint cimir vdd vdd sg13_lv_pmos w=1u l=4u ng=1
XCint vdd cmint cap_cmim w=12.7u l=12.7u  ; 245 fF, 120 fF takes the fast-corner common-mode margin to 60 degrees
* Use a MIM capacitor here, because a MOS gate of this size leaks nanoamperes
* into the node and pinned the outputs at the rail.
XMPFP loadp cmint vdd vdd sg13_lv_pmos w=2u l=2u ng=1  ; trimmed share, 0.1 ib at tt and about 1 ib at the fast corner
XMPFN loadn cmint vdd vdd sg13_lv_pmos w=2u l=2u ng=1

* Detector pairs
XMPDT1 dtail1 pbias vdd vdd sg13_lv_pmos w=2u l=10u ng=1  ; 1 ib
XMPDA1 vss inp dtail1 vdd sg13_lv_pmos w=4u l=1u ng=1  ; 4:1 sets a 47 mV dead zone
XMPDA2 detect inn dtail1 vdd sg13_lv_pmos w=1u l=1u ng=1
XMPDT2 dtail2 pbias vdd vdd sg13_lv_pmos w=2u l=10u ng=1
XMPDB1 vss inn dtail2 vdd sg13_lv_pmos w=4u l=1u ng=1
XMPDB2 detect inp dtail2 vdd sg13_lv_pmos w=1u l=1u ng=1

* Replica of the resting detector current
XMPRT1 rtail1 pbias vdd vdd sg13_lv_pmos w=1u l=20u ng=1  ; 0.25 ib
XMPRA1 vss inp rtail1 vdd sg13_lv_pmos w=3u l=1u ng=1  ; 3:2 passes 0.4, as 4:1 passes 0.2 twice
XMPRA2 replica inp rtail1 vdd sg13_lv_pmos w=2u l=1u ng=1
XMPRT2 rtail2 pbias vdd vdd sg13_lv_pmos w=1u l=20u ng=1
XMPRB1 vss inn rtail2 vdd sg13_lv_pmos w=3u l=1u ng=1
XMPRB2 replica inn rtail2 vdd sg13_lv_pmos w=2u l=1u ng=1

* Subtract the replica from the detector
XMNRD replica replica vss vss sg13_lv_nmos w=0.5u l=14u ng=1  ; long so 0.2 ib stays well above the ff off current
XMNRM1 detect replica vss vss sg13_lv_nmos w=0.6u l=14u ng=1  ; the pair takes 2.4 times the replica, because narrow-width effects eat part of the ratio at ff
XMNRM2 detect replica vss vss sg13_lv_nmos w=0.6u l=14u ng=1
XMPDC excess vss detect detect sg13_lv_pmos w=0.3u l=2u ng=1  ; own well, opens only once the detector beats the replica, long against leakage at ff

* Excess mirror
XMNDD4 excess excess dd3 vss sg13_lv_nmos w=0.15u l=3u ng=1  ; stack of four units against one output gives a gain of 4 on little gate area
XMNDD3 dd3 excess dd2 vss sg13_lv_nmos w=0.15u l=3u ng=1
XMNDD2 dd2 excess dd1 vss sg13_lv_nmos w=0.15u l=3u ng=1
XMNDD1 dd1 excess vss vss sg13_lv_nmos w=0.15u l=3u ng=1
XMNDM dmid excess vss vss sg13_lv_nmos w=0.15u l=3u ng=1  ; 3 um long holds its Vgs = 0 leakage near 2 nA at ff, longer slows the excess node
XMNDK boost cascn dmid vss sg13_lv_nmos w=1u l=1u ng=1

* Leak cancel
* XMNDM sits at Vgs = 0 at rest and its channel leaks about 0.1 ib at ff and 70 C,
* which the boost mirror multiplies into the tail. An unbiased copy with the same
* cascode draws the same leak, and a PMOS mirror returns it to the boost node.
XMNLK lkmid vss vss vss sg13_lv_nmos w=0.15u l=3u ng=1  ; copy of XMNDM with its gate at vss
XMNLKK leak cascn lkmid vss sg13_lv_nmos w=1u l=1u ng=1  ; copy of XMNDK
XMPLD leak leak vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XMPLM boost leak vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1

* Boost mirror
XMNST6 stmid ib st5 vss sg13_lv_nmos w=0.3u l=12u ng=1  ; stack of six, about 0.04 ib keeps the boost mirror awake
XMNST5 st5 ib st4 vss sg13_lv_nmos w=0.3u l=12u ng=1
XMNST4 st4 ib st3 vss sg13_lv_nmos w=0.3u l=12u ng=1
XMNST3 st3 ib st2 vss sg13_lv_nmos w=0.3u l=12u ng=1
XMNST2 st2 ib st1 vss sg13_lv_nmos w=0.3u l=12u ng=1
XMNST1 st1 ib vss vss sg13_lv_nmos w=0.3u l=12u ng=1
XMNSK boost cascn stmid vss sg13_lv_nmos w=1u l=1u ng=1
XMPBD boost boost vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1  ; one unit, the tail takes six
XMPBX boostn boost vdd vdd sg13_lv_pmos w=1u l=0.5u ng=2  ; two units
XMNBD boostn boostn vss vss sg13_lv_nmos w=1u l=2u ng=2  ; two units, the sinks take three times

* Wire loads
Xw1 foldp vss cparasitic c=3f
Xw2 foldn vss cparasitic c=3f
Xw3 outp vss cparasitic c=5f
Xw4 outn vss cparasitic c=5f
Xw5 tail vss cparasitic c=3f
Xw6 inp vss cparasitic c=3f
Xw7 inn vss cparasitic c=3f
Xw8 loadp vss cparasitic c=2f
Xw9 loadn vss cparasitic c=2f
Xw10 cmref vss cparasitic c=2f
Xw11 boost vss cparasitic c=2f
Xw12 boostn vss cparasitic c=2f
Xw13 detect vss cparasitic c=1f
Xw14 excess vss cparasitic c=1f
Xw15 leak vss cparasitic c=1f
Xw16 cmout vss cparasitic c=2f
Xw17 cmint vss cparasitic c=2f
.ends ota
