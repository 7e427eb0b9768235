* Second-order delta-sigma modulator
.subckt fortrim_dsm vdd vss inp inn vrefp vrefn clk t0 t1 t2 t3 t4 t5 y

* references and bias
Xref vrefp vrefn vss vcm vcmi vtrp vtrn refdiv
Xbias vdd vss ib1 ib2 bias

* phases
Xclk vdd vss clk y yb p1 p1b p1d p1db p2 p2b p2d p2db da dab db dbb clockgen

* loop
Xint1 vdd vss inp inn vrefp vrefn vcmi vtrp vtrn vcm t0 t1 t2 t3 t4 t5
+ p1 p1b p2 p2b p1d p1db p2d p2db da dab db dbb ib1 v1p v1n int1
Xint2 vdd vss v1p v1n vrefp vrefn vcmi vcm p1 p1b p2 p2b p1d p1db p2d p2db
+ da dab db dbb ib2 v2p v2n int2
Xcmp vdd vss v2p v2n p1 y yb comparator

* estimated wire loads
Xw_v1p v1p vss cparasitic c=10f
Xw_v1n v1n vss cparasitic c=10f
Xw_y y vss cparasitic c=5f
.ends fortrim_dsm
