* Clock edge breakpoints

* Restart the time step after each clock edge. A step that took a logic edge of the
* clock generator or comparator at once could send the PSP devices, which apply no
* voltage limiting, to an iterate where the model returns NaN. After a breakpoint
* ngspice restarts at a tenth of the spacing, so every edge within 200 ns of a clock
* edge, at every corner, is taken in steps of 2 ns or less. Each source drives its
* own resistor and nothing else.
.subckt edge_steps start=20u period=15.625u
V0 n0 0 pulse(0 1m {start} 5n 5n {period/2-5n} {period})
R0 n0 0 1meg
V1 n1 0 pulse(0 1m {start+10e-9} 5n 5n {period/2-5n} {period})
R1 n1 0 1meg
V2 n2 0 pulse(0 1m {start+20e-9} 5n 5n {period/2-5n} {period})
R2 n2 0 1meg
V3 n3 0 pulse(0 1m {start+30e-9} 5n 5n {period/2-5n} {period})
R3 n3 0 1meg
V4 n4 0 pulse(0 1m {start+40e-9} 5n 5n {period/2-5n} {period})
R4 n4 0 1meg
V5 n5 0 pulse(0 1m {start+50e-9} 5n 5n {period/2-5n} {period})
R5 n5 0 1meg
V6 n6 0 pulse(0 1m {start+60e-9} 5n 5n {period/2-5n} {period})
R6 n6 0 1meg
V7 n7 0 pulse(0 1m {start+70e-9} 5n 5n {period/2-5n} {period})
R7 n7 0 1meg
V8 n8 0 pulse(0 1m {start+80e-9} 5n 5n {period/2-5n} {period})
R8 n8 0 1meg
V9 n9 0 pulse(0 1m {start+90e-9} 5n 5n {period/2-5n} {period})
R9 n9 0 1meg
V10 n10 0 pulse(0 1m {start+100e-9} 5n 5n {period/2-5n} {period})
R10 n10 0 1meg
V11 n11 0 pulse(0 1m {start+110e-9} 5n 5n {period/2-5n} {period})
R11 n11 0 1meg
V12 n12 0 pulse(0 1m {start+120e-9} 5n 5n {period/2-5n} {period})
R12 n12 0 1meg
V13 n13 0 pulse(0 1m {start+130e-9} 5n 5n {period/2-5n} {period})
R13 n13 0 1meg
V14 n14 0 pulse(0 1m {start+140e-9} 5n 5n {period/2-5n} {period})
R14 n14 0 1meg
V15 n15 0 pulse(0 1m {start+150e-9} 5n 5n {period/2-5n} {period})
R15 n15 0 1meg
V16 n16 0 pulse(0 1m {start+160e-9} 5n 5n {period/2-5n} {period})
R16 n16 0 1meg
V17 n17 0 pulse(0 1m {start+170e-9} 5n 5n {period/2-5n} {period})
R17 n17 0 1meg
V18 n18 0 pulse(0 1m {start+180e-9} 5n 5n {period/2-5n} {period})
R18 n18 0 1meg
V19 n19 0 pulse(0 1m {start+190e-9} 5n 5n {period/2-5n} {period})
R19 n19 0 1meg
.ends edge_steps
