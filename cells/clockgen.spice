* Two-phase clock generator

.subckt clockgen_inv in out vdd vss
XMP out in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; 1 ns edges into 30 fF of switch gates and wire
XMN out in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum width, matches the PMOS
.ends clockgen_inv

.subckt clockgen_nor a b out vdd vss
XMPA mid a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; drives one inverter
XMPB out b mid vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; drives one inverter
XMNA out a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum width
XMNB out b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum width
.ends clockgen_nor

.subckt clockgen_nand a b out vdd vss
XMPA out a vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum width
XMPB out b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum width
XMNA out a mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; stacked, twice the inverter width
XMNB mid b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; stacked, twice the inverter width
.ends clockgen_nand

* Delay the falling edge only. The long PMOS is placed next to the slow node,
* because on the supply side its inverted channel dumped its charge onto the
* node when the switch closed and cut the delay to a few nanoseconds. The weak
* restoring inverter keeps the crowbar current of the ramp small.
.subckt clockgen_delay in out vdd vss
XMPW top in vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, switched
XMPS slow vss top vdd sg13_lv_pmos w=0.15u l=15u ng=1  ; about 0.2 uA at tt, 30 ns at tt and 21 ns at fast
XMNW slow in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, switched
XC slow vss cap_cmim w=2.5u l=2.5u  ; 10 fF, linear part of the delay node
XMPR out slow vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1  ; weak, limits crowbar on the 30 ns ramp
XMNR out slow vss vss sg13_lv_nmos w=0.15u l=1u ng=1  ; weak, limits crowbar on the 30 ns ramp
Xw out vss cparasitic c=1f
.ends clockgen_delay

.subckt clockgen vdd vss clk y yb p1 p1b p1d p1db p2 p2b p2d p2db da dab db dbb
* buffer the clock
Xbuf1 clk clkb vdd vss clockgen_inv
Xbuf2 clkb clkt vdd vss clockgen_inv

* raise p1 only once p2d has been low for one delay
Xg1 clkb p2e n1 vdd vss clockgen_nor
Xo1b n1 p1b vdd vss clockgen_inv
Xo1 p1b p1 vdd vss clockgen_inv
Xd1 p1 r1 vdd vss clockgen_delay
Xo1db r1 p1db vdd vss clockgen_inv
Xo1d p1db p1d vdd vss clockgen_inv
Xe1 p1d p1e vdd vss clockgen_delay

* raise p2 only once p1d has been low for one delay
Xg2 clkt p1e n2 vdd vss clockgen_nor
Xo2b n2 p2b vdd vss clockgen_inv
Xo2 p2b p2 vdd vss clockgen_inv
Xd2 p2 r2 vdd vss clockgen_delay
Xo2db r2 p2db vdd vss clockgen_inv
Xo2d p2db p2d vdd vss clockgen_inv
Xe2 p2d p2e vdd vss clockgen_delay

* select the DAC reference, y changes only while p2d is low
Xsa p2d y dab vdd vss clockgen_nand
Xoa dab da vdd vss clockgen_inv
Xsb p2d yb dbb vdd vss clockgen_nand
Xob dbb db vdd vss clockgen_inv

* wire loads
Xw1 clkb vss cparasitic c=1f
Xw2 clkt vss cparasitic c=1f
Xw3 n1 vss cparasitic c=1f
Xw4 n2 vss cparasitic c=1f
Xw5 p1e vss cparasitic c=2f
Xw6 p2e vss cparasitic c=2f
.ends clockgen
