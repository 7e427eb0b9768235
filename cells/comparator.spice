* StrongARM comparator with set-reset latch
.subckt comparator vdd vss inp inn clk q qb
* tail and input pair
XMT tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; fast turn-on, off in reset
XM1 dn inp tail vss sg13_lv_nmos w=2u l=0.5u ng=1  ; 1 um2 keeps the offset to a few mV
XM2 dp inn tail vss sg13_lv_nmos w=2u l=0.5u ng=1  ; 1 um2 keeps the offset to a few mV

* cross-coupled pair
XM3 outn outp dn vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; regeneration speed
XM4 outp outn dp vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; regeneration speed
XM5 outn outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; regeneration speed
XM6 outp outn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; regeneration speed

* reset to vdd while clk is low
XM7 outn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; small, resets within half a period
XM8 outp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; small, resets within half a period
XM9 dn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; clears the last decision from the pair
XM10 dp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; clears the last decision from the pair

* buffer both sides alike
* The latch loads its inputs differently in each state, which biased the next
* decision toward the last one by more than 1 mV. Inverters, whose input load
* is the same on both sides at every decision, are placed in front of it.
XB1P an outn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, light load on the latch node
XB1N an outn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, light load on the latch node
XB2P ap outp vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, light load on the latch node
XB2N ap outp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, light load on the latch node
XB3P sn an vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, drives one gate pair
XB3N sn an vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, drives one gate pair
XB4P rn ap vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, drives one gate pair
XB4N rn ap vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, drives one gate pair

* hold the decision through phase 2
XL1P q sn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; drives the DAC select gates
XL2P q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; drives the DAC select gates
XL1N q sn mq vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; stacked, as wide as the PMOS
XL2N mq qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; stacked, as wide as the PMOS
XL3P qb rn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; drives the DAC select gates
XL4P qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; drives the DAC select gates
XL3N qb rn mqb vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; stacked, as wide as the PMOS
XL4N mqb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; stacked, as wide as the PMOS

* wire loads
Xw1 outn vss cparasitic c=4f
Xw2 outp vss cparasitic c=4f
Xw3 dn vss cparasitic c=4f
Xw4 dp vss cparasitic c=4f
Xw5 tail vss cparasitic c=4f
.ends comparator
