* two-level netlist with the tail drawn both ways round
.subckt amp vdd vss inp inn ib
XMPT tail pbias vdd vdd sg13_lv_pmos w=10u l=10u ng=5
XMPTB tail boost vdd vdd sg13_lv_pmos w=1.8u l=0.3u ng=6
XMP1 foldn inp tail vdd sg13_lv_pmos w=4u l=5u ng=1
XMN1 foldn ib vss vss sg13_lv_nmos w=1.2u l=10u ng=1
.ends amp
.subckt int1 vdd vss inp inn ib
Xota vdd vss inp inn ib amp
XMX vdd xota_pbias xota_tail vdd sg13_lv_pmos w=2u
+ l=10u ng=1
.ends int1
