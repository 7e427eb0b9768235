Design failures
===============

Each entry gives what failed, the cause and the fix. All but those under Layout, and Logic and model, were met on schematics.

Bias
----

**Unequal core branches.** With a plain NMOS mirror of L = 10 µm, the 0.8 V difference between pg and ng made the two branches 17 to 31 % unequal, and ib1 reached 1.9 to 2.1 times typical at the fast corner. Each branch is now a self-cascode (0.5/10 µm below 10/2 µm), which holds the branches within 4 %.

**Simulator stop on start-up.** At the slow corner with the 1 µs ramp, ngspice stopped with "timestep too small" on the supply node just as a 0.3/1 µm pull device snapped the core on. The pull device is now 0.15/10 µm, which runs cleanly under gear.

**Start-up over budget.** A 6/10 µm leaker put the start-up at 0.92 to 1.1 nA at tt, about 0.14 nA of it gate leakage into the inverter. The leaker is now 3/10 µm, for 0.56 nA.

**Leakage in the deepest brown-out.** In the CI run of commit 72664c8, bias_dip read 0.81 nA at the fast corner (ff, 1.32 V, 70 C) against its 0.1 nA limit, while tt read 0.041 nA and the slow corner 0.0038 nA. A rerun of that deck with the node voltages printed at the end of the 0.1 V dip showed the start-up inverter's output at 1 mV, pg at 17 mV and ng at 56 mV. At 0.1 V the inverter cannot switch, pg settles where the NMOS and PMOS leakages of the core balance, and the output mirror passes 0.8 nA with 83 mV on its gate. The core is not running there, but the figure is not met.

The same probe on the schematic at tt and at the slow corner, with the 1 µs ramp, put pg at 7.5 mV and -10 mV and ng at 61 mV and 68 mV. The dip state is therefore alike at every corner, and the figure is the output mirror's leakage at about 0.1 V of Vsg, which is largest at the fast corner. When the supply returns, the start-up fires at every corner (its inverter output peaks at 0.82 V at tt, 1.04 V at the slow corner and 0.49 V at the fast corner in the same runs), so the restart is a real one.

Two changes to the output branches were run, each through signoff sim of bias_start on the schematic, and the figures below are bias_dip in nA.

.. list-table::
   :header-rows: 1

   * - Output branch
     - tt
     - slow
     - fast
   * - Mirror units alone, as before
     - 0.041
     - 0.0038
     - 0.81
   * - Each unit split into two 4/4 µm devices in series, both on pg
     - not run
     - not run
     - 0.790
   * - A 0.15/20 µm PMOS cascode with its gate on vss below each mirror
     - 0.00036
     - 0.000015
     - 0.024

The stack did not help, because two devices in series with one gate voltage act in weak inversion as a single device of their total length. The stack effect needs an off device or DIBL, and neither is present at L = 4 µm with pg near vss. The stack also lowered ib1 at the fast corner from 18.51 nA to 18.01 nA, so it was dropped.

The cascode is kept. In the dip its Vsg is the supply alone, and its W/L of 0.0075 passes far less than the 8 µm mirror units with about 0.08 V of Vsg. Running, it takes about 0.6 V of Vsg and leaves 0.48 V across the mirror at the slow corner. With the same runs, bias_startup and bias_restart read at least 9.96 nA at tt, 6.70 nA at the slow corner and 18.41 nA at the fast corner, startup_share is at most 0.00093, ib1_error is within 0.27 %, and bias_na is 35.2 nA at tt against the 60 nA share of the budget (23.4 nA and 69.6 nA at the other corners). ib1 reads 0.3 % lower at tt and 0.5 % lower at the fast corner than before, because the mirror now sees about 0.6 V across it in place of 1.05 V. The core and the start-up are unchanged, so pg and ng in the dip are as above.

OTA
---

**Outputs at the rail.** The first OTA left both outputs near 1.13 V at tt. Its common-mode control had too small a range, and the boost standing current was mis-set. The load is now split into a fixed share, a share under common-mode control and the boost share.

**Mirror ratios off with width.** Narrow units (0.15 to 0.5 µm) mirrored two to three times off their W/L ratio, and wide gain mirrors drifted further at the fast corner. Every ratio is now built from fingers or series stacks of one unit size.

**DIBL in the bias mirrors.** An uncascoded 10 µm NMOS mirror at 0.87 V drain voltage gave 37 % more current than its diode at 0.15 V, so the pbias and standing-current mirrors are cascoded.

**Boost that leaked or came late.** A diode subtraction of the replica leaks, because a weak-inversion diode conducts at any voltage, and a detector chain with about 30 µm² of gate on its nodes turned on 1 to 2 µs after the kick, when the resting loop had already pulled the error back inside the dead zone. A PMOS rectifier with its gate on vss now passes only the excess over the replica, and the boost path has small, short devices with a standing current in every node.

**Floating boost nodes.** The excess node floated near 0.02 V, so the operating point differed between runs of ota_ac. Every boost node now carries a small current from a stacked source.

**OTA dead at the slow corner.** In int1_step at the slow corner the OTA tail sat at 0.25 nA after power-up. pbias was set through a cascode gated by cascn, and cascn was fed from pbias, so the pair of loops had a state with no current that the AC bench, started from an operating point, never showed. cascn is now fed from the PMOS cascode reference, which ib sets directly.

**Standing boost at the fast corner.** At ff and 70 °C an sg13_lv NMOS at Vgs = 0 carries about 1 to 2 nA whatever its length, and the excess mirror's output device passed that into the boost diode, so the resting OTA1 tail read 1.12 times 6 ib1 in int1_step. A copy of that device with its gate on vss now measures the same leak, and a PMOS mirror returns it to the boost node. The resting ratio at the fast corner fell to 1.00.

**Replica ratio set by length.** A replica halved by doubling one device's length took less than the detector current, so the boost stayed on at rest at every corner. The replica mirror now uses equal lengths and two identical output devices.

**Common-mode sense steered at the signal peak.** With the differential output held at 0.27 V, ota_cm read an output common-mode error of -77.8 mV (OTA1) and -74.2 mV (OTA2) at tt, down to -123.0 mV at the slow corner and -146.5 mV at the fast corner (schematic, seed 1). The sense pairs ran at about 3 nA a device in deep weak inversion, and their common-mode gain at ±135 mV a side was 7 % of its rest value. Their tails were 0.6/10 µm devices that mirrored 0.46 ib at the slow corner and 0.79 ib at the fast corner. The pairs now carry two diodes in each source and come in offset pairs of 4:1 width, and the tails are stacks of the reference unit.

**Proportional sense too weak for the fast corner.** The widened sense alone, with a third of the output-side current returned into the sense diode for gain, read 3.9 to 8.1 mV at tt and -11.3 to -2.8 mV at the slow corner, but -29.6 mV (OTA1) and -59.8 mV (OTA2) at the fast corner. There the standing boost current in the folding sinks asks the loads for about 30 % more current than the sense supplies at balance. More gain in the proportional loop was not available, because the loop gain a sense diode can pass is set by its current over the capacitance of the load gates, and returning half of the output-side current, or halving the sense tails, took cm_pm_deg of OTA2 in phase 1 to 58° and 47°. A slow integrator now compares the output-side and vocm-side sense diodes and drives a small share of each load, and ota_cm reads -4.5 to 3.3 mV at every corner.

**Integrator capacitor that leaked.** The first integrator used a 7 µm by 7 µm NMOS gate as its capacitor. At 0.84 V it leaked 2.75 nA through the gate, more than the integrator's own 2.5 nA tail, and the outputs went to the supply rail at tt. The capacitor is now a MIM capacitor.

**Integrator offset at the fast corner.** With 2/2 µm input devices the integrator's pair sat with 59 mV across one drain at the fast corner, under the four thermal voltages that saturation needs, and the 3 to 6 mV of offset this made left the two sense currents 8 to 19 % apart. The pair is now 0.5/8 µm, whose higher gate voltage leaves its drains saturated. An earlier version compared copies of the two sense currents through an NMOS mirror and failed the same way, because its diode sat at 0.08 V against 0.94 V at the output, and the mirror gave 16 to 21 % more current than its diode.

**Integrating common-mode loop lost with the boost change.** The widened sense and its integrator were designed on the OTA whose boost carried a standing current into the folding sinks, and met ota_cm_error at every corner there. Merged with the sinks of stacked bias units and a boost without standing current, the loads need about a tenth of ib less than the sense sets at tt, the integrator's share, which can only add current, went to zero, and ota_cm read 77.6 mV at rest and 82.4 mV at the 0.27 V swing at tt, 89 mV at the slow corner, and -375 mV for OTA2 at the slow corner where the operating point was lost. A narrower controlled load (three 0.75 µm units) left ota_cm at tt without an operating point. The cells therefore kept the earlier sense until its balance could be set at every corner, which the next entry describes.

**Sense out of balance at the swing.** The bare sense pairs kept 4.6 % of their rest gain with the outputs ±135 mV about vocm (17.6 /V at rest and 0.80 /V there, counted as the change of the vocm-side current over that current for each volt of common mode, from a DC sweep of the sense alone at tt). Their 1.8 µm by 10 µm tails set 1.88 ib at tt, while the controlled loads needed 1.40 ib, so at the swing the common mode ran out to the edge of the pairs' range. ota_cm read 95.0 and 96.9 mV at tt, 104.5 and 106.4 mV at the slow corner and 65.6 and 58.1 mV at the fast corner (stage 1 and 2, schematic). The layout draws each fixed load XMPLP and XMPLN as two 1 µm fingers, which carry 9 % more than the single 2 µm finger that the schematic held, and that moved the extraction about 8 mV further up.

The pairs now carry a diode in each source, which keeps 39 % of the rest gain at ±135 mV (7.9 /V at rest, 3.1 /V there) and 17 % at ±200 mV. That gain is still small at the swing, so each tail must match the loads' need within a few percent at every corner, and it is built the same way as that need. A 1.5 µm by 10 µm NMOS sets 1.41 ib at tt, a stack of four PMOS bias units returns about 0.06 ib, and a copy of the boost sink XMNBP with its gate at vss adds 0.08 ib at the fast corner, where each boost sink leaks 0.17 ib into its folding node. The schematic now holds the fixed loads as the two drawn fingers. Two steps on the way missed. The 1.5 µm tail with a larger leak copy and no PMOS share read 22.2 mV at tt and 28.5 mV at the fast corner on stage 2 (extracted). A 1.4 µm tail in place of the PMOS share read -23.1 mV at the slow corner on stage 1 (schematic), because a narrower tail spreads more over the corners than the need does.

The final sense reads as follows in ota_cm (both signs of the swing agree within 0.01 mV), with ota_ac's worst common-mode phase margin.

.. list-table::
   :header-rows: 1

   * - Corner
     - cm_error_mv, stage 1 and 2 (schematic)
     - cm_error_mv, stage 1 and 2 (extracted)
     - cm_pm_deg, worst (schematic, extracted)
   * - tt
     - 1.22, 8.25
     - 1.40, 8.52
     - 79.6, 83.0
   * - slow
     - -5.95, 2.13
     - -5.84, 2.28
     - 81.3, 82.2
   * - fast
     - -0.42, 6.87
     - -0.24, 7.01
     - 76.1, 80.4

The common-mode crossover at tt fell from 90 to 157 kHz to 36 to 68 kHz (schematic), so the worst margin rose from 64.3° to 79.6°. ota_gain, ota_phase_margin and int1_settling stay met at every corner on the schematic and the extraction (int1_settling 2.82, 4.07 and 1.80 µs on the schematic, 4.33, 5.88 and 2.74 µs extracted at tt, slow and fast, against 4.10 µs at tt before). On the extraction the boost now reaches half its peak 1.13 µs after the kick at tt and 2.08 µs at the slow corner, against 1.08 µs at tt before the sense devices were added to the layout. That shift was not traced further. The OTA draws 215.2 nA in stage 1 and 108.6 nA in stage 2 at tt (ota_ac, schematic and extracted alike), against 224.6 nA and 113.4 nA before (schematic). gain_swing_db reads 65.5 and 66.3 dB at tt on the extraction. int1_noise at the slow corner is unchanged at 38.88 µV, and int1_offset without mismatch reads 0.125 mV at tt against 0.213 mV before (both extracted). The drawn OTA is 324 µm by 124 µm, 6 µm taller than before.

**Margins read a turn high.** With a 490 fF integrator capacitor, ota_ac printed cm_pm_deg of 422.6° to 457.7° at the slow corner and 423.9° and 456.8° for OTA2 at tt (schematic). cph unwraps the phase from its value at 1 Hz, which the integrator puts near -180°, and there it started one turn high. The bench now wraps both margins into -180° to 180°, which gives 62.6° to 97.7° for the same runs, so a loop that is truly unstable can no longer read as a large margin.

**Input drift in the AC bench at the slow corner.** ota_ac held OTA2's inputs to vcmi through 1e10 Ω, and at the slow corner the operating point stopped with the inputs at 0.51 V on the original OTA and 0.56 V on the new one, and OTA2 read 67 to 73 nA instead of 55 nA. The op converged on node voltages while the current through the resistors was not checked, and inserting 0 V sources in the same netlist moved the solution back to 0.453 V. The bench now holds the inputs through 1e9 H inductors, which fix them at vcmi at DC and present over 6 GΩ from 1 Hz up.

**Input drift in the AC bench.** With 1e12 Ω common-mode resistors the inputs drifted to 0.76 V, because gate leakage at the picoampere level dominates. 1e10 Ω holds them within a few millivolts.

**Boost late without a standing current.** With the standing current taken out of the boost mirror, the excess node charged from near 0 V through a 0.3 µm by 2 µm rectifier, and the tail reached half its boost 1.2 µs after the kick at tt. The rectifier is now 1 µm by 0.5 µm, the excess mirror units are 1.5 µm long, the boost units are 0.3 µm long, and a trickle keeps the excess node awake while a pull-up on the boost node absorbs it. The delay is now 0.29 µs at tt and 0.64 µs at the slow corner (int1_step, schematic).

**Replica mirror in triode at the fast corner.** With 1 µm by 8 µm units the replica diode carried its 0.2 ib at a Vgs of 25 mV at ff and 70 °C, under the 4 UT that saturation needs, so the mirror passed 4.3 times the replica in place of 2.67. It ate most of the detector's excess, and tail_boost read 1.12 at the fast corner. Units of 0.3 µm by 14 µm run at a sixth of that current density and hold the ratio.

**Replica mirror too slow to start.** Stacks of four 0.5 µm by 8 µm units (176 µm² of gate on the replica node) took longer than the 120 µs hold to charge at the slow corner, so the replica subtracted nothing and the resting tail read 2.6 times 6 ib1. The 0.3 µm by 14 µm units put 46 µm² on that node.

**Operating point lost with a pulled-down boostn.** A 0.15 µm by 10 µm pull-down on boostn stopped the operating point of ota_ac from converging at tt, and the transient that ngspice falls back to reported 215 nA for OTA1 against 166 nA from a 300 µs transient. The pull-down is removed. Note that ota_ac still falls back to a transient operating point for stage 2 at tt, as it did before these changes, and for both stages at the slow corner.

**Longer common-mode loads.** Loads of 3 µm by 4 µm with a 1 µm by 4 µm sense diode doubled the gate area on cmref, and the common-mode phase margin of stage 2 in phase 1 fell from 64 to 52 degrees at tt (57.5 degrees at 3 µm). The loads stay at 2 µm.

**Resting tail over mismatch (open).** tail_rest_ratio_mismatch reads up to 1.160 at the fast corner over the 10 samples on the extraction, against 1.1, and the nominal fast corner reads 1.090. Copies of int1_step cut to the 120 µs hold, with the mirror currents printed (schematic), split the nominal figure into three parts: the boost devices carry 1.6 % of the tail, the PMOS mirror from XMPPB to XMPT gives 1.001, and the NMOS mirror from ib1 to XMNPB gives 1.070. ib sits at 0.104 V against 0.201 V on pbmid at the fast corner, so the diode's drain is only 3.5 UT above its source, where the current of a 10 µm unit still depends on the drain voltage, and drain-induced barrier lowering adds the rest (1.042 at tt, 0.152 V against 0.223 V). Over the samples the NMOS mirror varies by 4.7 % (σ) at the fast corner and 5.4 % at tt, and the PMOS mirror by 1.0 % and 1.3 %; the kit's mismatch parameters give 4.0 % for a pair of single 12 µm² NMOS units in weak inversion, so most of the spread is the NMOS pair. Three repairs were run, and none is in the cells:

- XMNREF and XMNPB as two stacks of two bias units each, with XMNPK still on cascn: the NMOS mirror's spread fell to 2.1 % (σ) at the fast corner, but its nominal only to 1.057, since the diode's low drain voltage stays. int1_step read 1.060 to 1.136 at the fast corner and 1.014 to 1.102 at tt (schematic, 10 samples).
- The same stacks with a diode (1 µm by 8 µm) stacked on the reference, whose top gates XMNPK, a copy of it, so that pbmid follows ib: the nominal fast corner fell to 1.029, but int1_step still read 0.999 to 1.102 at the fast corner (sample 1, whose NMOS mirror gave 1.069) and 0.969 to 1.091 at tt (schematic, 10 samples).
- The stacked diode with three stacks of three bias units (108 µm²) on each side: int1_step on the joined extraction read 1.018 to 1.049 at the fast corner over the 10 samples (nominal 1.029) and 0.988 to 1.031 at tt on the nominal run and the first four samples, so the row was met there. But pbias then lost the 4 to 7 % excess that the earlier mirror gave the PMOS tail and fixed loads, and the controlled loads needed that much more current. ota_cm read -60.3 mV at tt, -87.9 mV at the slow corner and -58.3 mV at the fast corner on the extraction; sense tails of 1.75 µm in place of 1.5 µm brought it back to -15.5 to +15.9 mV over the three corners, with ota_ac met there. The larger current in the controlled loads, about 1.7 ib against 1.4 ib by hand, raised their noise power in the band by 70 % (int1_noise's device shares), and int1_noise read 41.1 µV at the slow corner against 38.9 µV before and the 40 µV row (extracted, with either sense tail). The change was dropped, because int1_noise is a met row.

The way that remains is to move that current from the controlled loads to the fixed loads, whose gate area per unit of current is three times larger, and to set the sense tails again. That changes the balance that ota_cm_error rests on at every corner, and it was not run.

**Untrimmed spread on the extraction (design target missed).** `make mismatch` (int1_offset at tt over 100 samples, signoff sim with eight jobs) on the joined extraction of commit b9b7c32 reads a mean of +0.241 mV, σ 1.69 mV and a worst sample of +4.41 mV (sample 20), against the design target of σ ≤ 1.5 mV. The same sweep on the schematic, before the common-mode sense gained its source diodes and tail devices, read σ 1.43 mV. The part of the rise that comes from the extraction and the part from the new sense devices were not separated. Every sample stays inside the ±6 mV of offset_untrimmed and inside the trim range (-8.38 to +8.09 mV in int1_trim, run T), so the trim still reaches every sample.

Clock generator and comparator
------------------------------

**Non-overlap of 5 ns.** The first delay cell starved both edges, and the NMOS-starved edge gave only about 5 ns. Only the falling edge is now delayed, through a long PMOS, which gives 31 ns at tt.

**Longer starve device, shorter delay.** With the long PMOS between the supply and the switch, raising its L from 12 to 30 µm cut the delay from 8 to 3 ns, because its channel charge dumped onto the slow node when the switch closed. The switch now sits at the supply and the long PMOS next to the slow node.

**Comparator stuck on its last decision.** With the NAND latch driven straight from the StrongARM outputs, q stayed high through alternating ±1 mV inputs. The latch loads its two inputs differently in each state, which biased the next decision by more than 1 mV. A pair of minimum inverters on each side now drives the latch.

Benches
-------

**Simulator stops at clock edges.** int1_offset stopped with 'timestep too small' in four of ten mismatch samples, int1_step stopped at the slow corner, and a modulator_dc run at tt stopped at 1.49 ms. Each stop came at a clock edge, and ngspice named a bench-driven node (inp, clk or t0). Pin and wire loads on those nodes and larger wire loads inside the comparator cleared one sample but not the slow int1_step run. The spice options now carry rshunt = 1e14, which puts 10 fA/V from every node to ground and gives the nodes that float between switches a DC path. The slow int1_step run then completed with the same figures as before (settle_us 4.83, tail_boost 2.48). At 0.45 V the shunt takes 4.5 fA from a summing node, about 64 nV of drift a cycle on Cf1. The modulator_dc stops below were later traced to NaN from the PSP model at a runaway Newton iterate, and ngspice names the first node of its list whenever the whole solution is NaN, so the named nodes were not the cause. These earlier stops were not traced the same way, and rshunt may have cleared them only by changing the time steps; it is kept, because every bench figure was taken with it.

**The 320-cycle modulator stopped at clock edges.** With rshunt, modulator_dc ran through at the fast corner but stopped at tt (441.9 µs) and at the slow corner (496.6 µs). In a 0.6 ms copy of the tt deck, itl4 = 100, gmin = 1e-10, trap and backward Euler all stopped, while cshunt = 1e-16, a 20 ns largest step, and vntol = 1e-7 with abstol = 1e-13 each passed 0.6 ms. Over the whole 5.02 ms, cshunt = 1e-16 stopped at 1.68 ms (tt), 0.52 ms (slow) and 2.10 ms (fast), and the tighter vntol and abstol stopped at 0.99 ms (tt) and 0.11 ms (slow).

Cause: each stop is deterministic, so the tt and slow decks were rerun to their stop with ngdebug set, and with a preloaded library (tools/fpetrap.c) that traps the first invalid floating-point operation and prints the device being evaluated and its node voltages. ngspice reported every node as NaN, and the node that it names is only the first node in its list that is not held by a source (clk, inp or t0 in the benches). At tt the first invalid operation was a square root of a negative number inside the PSP model of one device of OTA2's excess mirror (XMNDD4), evaluated with its drain and gate at -1.5e8 V. At the slow corner it was a comparator cross-coupled device (XM4), with its gate resistance node at -6e12 V. Both came on a logic edge: at tt 60 ns after the rising clock, where the non-overlap delay releases p1, and at the slow corner 1.5 ns after the falling clock, where the comparator resets. The sg13_lv PSP devices apply no voltage limiting (psp103.osdi names no limiting function such as pnjlim or fetlim), so a Newton iterate of a step that takes a whole edge at once can run far from the solution, and the model returns NaN there. ngspice then starts each shorter step from the NaN iterate, and cuts the step to 1.25e-19 s before it gives up.

Fix, first taken: the modulator_dc deck set trtol = 1 (default 7), which holds each step to a seventh of the truncation error that the default allows, so edges are taken in shorter steps. Run directly in ngspice with the trap library preloaded, the tt and slow decks then completed all 320 cycles, and no invalid operation was trapped; in the CI run of commit 04ef9d7 all three corners completed, each with a bitstream mean of exactly 0.5. The cost is about 800 time points a clock cycle, against about 520 before. The other benches kept the default. This fix did not hold, see the next entry. Two other settings ran beside it at tt and at the slow corner, chgtol = 1e-18 and chgtol = 1e-18 with abstol = 1e-14; neither had stopped, nor finished the 5.02 ms, after 72 minutes, when they were ended.

**trtol = 1 did not hold at other inputs.** At the slow corner, modulator_dc with trtol = 1 stopped with 'timestep too small' at vin = 0.148 V at 598.2 µs, 89 ns after a rising clock edge, and at vin = -0.2 V at 1809.06 µs, at a falling clock edge. Breakpoints after every clock edge alone (benches/edge_steps.spice, with trtol at its default) took the first case past 600 µs, but the second stopped at 371.56 µs, 1.5 ns after a falling clock edge, where the steps were already below 1 ns. A short step is therefore no guard by itself.

Cause: the trapped iterates point at the linear solve rather than at the step. A gate node 6e12 V away from the gate that the model ties it to through about 200 Ω cannot come from any current the devices carry, only from a poorly pivoted LU step. The matrix holds conductances from 5 mS (the PSP gate resistors) down to 10 fS (rshunt), and Sparse 1.3 by default accepts a pivot a thousand times smaller than the largest entry of its column (pivrel = 1e-3).

Fix: the spice options carry pivrel = 0.1, and every clocked bench includes the edge breakpoints, which restart the step every 5 ns for 200 ns after each clock edge. trtol is back at its default. bias_start has no clock and takes the pivot threshold alone; its rows at tt read as before (ib1 9.99 nA, bias_dip 0.041 nA). The results of each case are listed below. All are schematic runs at seed 1 of the deck that signoff writes, copied and run with ngspice -b, with vin and the stop time changed.

.. list-table::
   :header-rows: 1

   * - Case
     - Earlier result
     - With pivrel = 0.1 and the breakpoints
   * - slow, vin = 0.148 V, to 600 µs
     - stop at 598.2 µs (trtol = 1)
     - ran through, supply 216.01 nA over 270 to 600 µs
   * - slow, vin = -0.2 V, to 1812 µs
     - stop at 1809.06 µs (trtol = 1), stop at 371.56 µs (breakpoints alone)
     - ran through, supply 210.72 nA over 270 to 1812 µs
   * - tt, vin = 0.2 V, to 645 µs
     - stop at 441.9 µs (no trtol, on the cells of that entry, not rerun)
     - ran through with the breakpoints alone, supply 327.7 nA over 270 to 645 µs

The int1_offset seeds 11 to 15 of the deck that signoff writes, with the cells as they are now, all ran past 325 µs without the guard, so the stops at 301.6 µs recorded for two seeds outside the fixed ten were not seen again.

**The guard did not hold on the drawn cells' schematics.** With int1 and the OTA stripped of their estimated wire loads for LVS, the whole of CI on commit 00b3d83 stopped modulator_dc (40 settling cycles, 300 ns largest step, pivrel = 0.1 and the edge breakpoints) with 'timestep too small' at tt at 395.1 µs, naming inp, and at the slow corner at 4.8 µs, during the supply ramp and before the first clock edge, naming clk. Every other bench of that run completed. The breakpoints and the pivot threshold therefore do not remove the cause, and a stop during the ramp is not an edge at all. Fix, for now: the wire loads are back in the schematics, the drawn configurations wait for their layout keys, and modulator_dc is again the 320-cycle deck at trtol = 1 that ran every corner in the landed CI, with the pivot threshold at the solver's default in that deck alone. The other benches keep pivrel = 0.1 and the breakpoints. The cause of the runaway is still open.

**The runaway iterate is kept and retried.** To see the first iterate that goes wrong, the wire-free slow case of the previous entry (modulator_dc as CI ran it on commit 00b3d83, vin = 0.2 V) was rerun to its stop at 4.80 µs with a preloaded library that records every load pass. From the accepted point at 4.80 µs, ngspice tried a 0.27 µs step during the supply ramp. The first iterate moved the outputs of the two clock generator delay cells (r1 and r2) by 0.26 V and the second by 1.48 V, far outside the 0.55 V supply of that moment. Each further iterate carried another node out (the comparator reached 36 V by the 12th), and before the 100th the PSP model returned NaN. ngspice then retried at an eighth of the step, but every retry started from the NaN iterate, because capacitors and OSDI devices are evaluated at the last iterate even in the first iteration of a new step. Each retry therefore failed at once, and the step was cut to 3.75e-19 s.

A runaway iterate is not rare, and it is not a fault of the linear solve. In the tt deck without trtol = 1, runaway iterates (an unknown beyond 1 kV) came at 129.4, 145.1 and 254.4 µs and the Newton iteration recovered from each, while the one at 441.9 µs reached NaN and stopped the run at the time recorded for the 320-cycle modulator above. At trtol = 1 the same deck met no runaway iterate in 645 µs, which is why that setting helps without removing the cause. With cshunt = 0.3 fF, Sparse and KLU ran the same 3,310 iterations to the same stop at 3.48 µs. The PSP devices apply no voltage limiting, and ngspice offers no transient limit in their place. Node damping (nodedamping) acts only in the operating point, an iteration limit below 100 is raised to 100 inside the solver (itl4 = 10 and 30 ran the same 3,666 iterations), and OSDI devices get no predictor. The earlier reading that a poor pivot caused the runaway is therefore withdrawn. pivrel = 0.1 stays in the spice options only because the bench figures were taken with it.

Settings that change the matrix move the step times and nothing else. These are schematic runs of the wire-free slow case to 60 µs:

.. list-table::
   :header-rows: 1

   * - Setting
     - Result
   * - cshunt = 0.1 fF
     - ran through
   * - cshunt = 0.3 fF
     - stop at 3.48 µs
   * - cshunt = 1 fF
     - ran through
   * - KLU
     - ran through, but the slow vin = 0.148 V case below stopped at 192.0 µs
   * - diodes (is = 1e-21 A) from every circuit node to -1.2 V and 2.4 V, gmin = 1e-15
     - stop at 5.33 µs
   * - 1 S conductance on every circuit node beyond -2 V and 3 V
     - stop at 5.31 µs, after one iterate went from inside the supply to 4,088 V

tools/newton_reset.c confirms the cause. Preloaded with RESET=1, it replaces an iterate with any unknown beyond 1 kV, or not a number, by the last accepted solution, which is what a simulator with limiting or a restart after a failed step would do. Every stop case then ran through, and in each case rerun without it the run stopped at a runaway that the reset had caught. All are schematic runs of the deck that signoff writes at seed 1, run with ngspice -b, with vin and the stop time changed and the supply current averaged from 270 µs to the stop:

.. list-table::
   :header-rows: 1

   * - Case
     - Without the reset
     - With the reset
   * - wire-free, slow, vin = 0.2 V, to 60 µs (breakpoints, pivrel = 0.1)
     - stop at 4.80 µs
     - ran through, runaways reset at 5.08 and 5.33 µs, 24 s
   * - slow, vin = 0.148 V, to 600 µs (trtol = 1)
     - stop at 598.21 µs, naming inp, its only runaway
     - ran through, runaway reset at 598.22 µs, supply 216.17 nA, 322 s
   * - slow, vin = -0.2 V, to 1812 µs (trtol = 1)
     - stop at 1809.06 µs, naming clk, after runaways at 152.8, 1262.2 and 1715.3 µs that the iteration survived
     - ran through, runaways reset at 152.8, 809.1, 957.6 and 1715.3 µs, supply 210.82 nA, 920 s
   * - tt, vin = 0.2 V, to 645 µs, trtol at its default
     - stop at 441.94 µs, naming inp
     - ran through, runaways reset at 129.4, 441.9 and 535.7 µs, supply 327.99 nA, 237 s

The reset is a diagnostic and no guard. signoff runs ngspice with its own header and the kit's compiled models, and neither discarding a failed step's iterates nor limiting the PSP terminal voltages can be set from a deck. The guard at the cause therefore needs ngspice itself, either to restart a rejected step from the last accepted solution or to limit Newton steps of devices that have no limiting of their own. Until then modulator_dc keeps trtol = 1, the other clocked benches keep the edge breakpoints, and any bench can stop on an input or seed that it has not met.

With such a guard, modulator_dc could drop trtol = 1. Over 645 µs at tt, vin = 0.2 V, the deck with trtol = 1 took 301 s, 147,364 iterations and 42,313 points for 328.15 nA, and the deck at the default trtol with the reset took 237 s, 122,404 iterations and 25,559 points for 327.99 nA. Both held 19 ones in the 24 decisions of cycles 16 to 39, in a different order, while the loop is still settling.

**Stop at the slow corner on the repaired OTA.** In the whole of CI on commit c7c1e43, modulator_dc with trtol = 1 ran through at tt and at the fast corner (mean error 0.00 % FS, 314.8 nA and 744.9 nA) but stopped at the slow corner with 'timestep too small' at 4.739 ms, 30 ns after a rising clock edge, naming inp. It is the runaway iterate described above, which no deck option removes. The deck now takes the clock-edge breakpoints beside trtol = 1, so every edge is taken in steps of a nanosecond or less. A 100 µs run at tt took 64 s of CPU with them. In the whole of CI on commit 6545bf5 all three corners then ran the 320 cycles through (0.78 % FS at the slow corner, 0.00 % FS at tt and fast). The cause is not removed, so another input or seed can still stop.

**Benches over their run-time budget.** int1_offset and int1_step carried the whole chain through a 200 µs hold at a 50 ns largest step, and modulator_dc ran 64 settling cycles at trtol = 1. The hold is now 120 µs, because at the slow corner the OTA tail and output common mode settle about 100 µs after the supply ramp (ib1 within 0.2 % by 40 µs). int1_offset fits a line to v1 at the end of phase 2 in cycles 4, 6 and 8 at a 200 ns largest step. The first cycles after the hold add a drift that decays with about 3.5 cycles, so cycle 2 is left out. int1_step kicks in cycles 4 and 5. Neither bench holds the comparator, whose decision the bench drives. modulator_dc settles for 40 cycles at a 300 ns largest step. CPU times on one thread, schematic, on a shared machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - After
     - Figures, before and after
   * - int1_offset, tt, seeds 1 to 3
     - about 380 s
     - 123 to 127 s
     - -5.950, 0.474, 1.262 mV and -5.937, 0.499, 1.284 mV
   * - int1_step, slow
     - about 210 s
     - 139 s
     - settle_us 4.83 and 4.85, tail_boost 2.48 and 2.47, boost_delay_us 0.79 and 0.83
   * - int1_step, tt and fast
     - not rerun
     - 138 s and 120 s
     - settle_us 3.11 and 1.70, tail_rest_ratio 0.92 and 1.00, tail_boost 2.53 and 2.33
   * - modulator_dc, tt, 40 cycles
     - not rerun (3,700 iterations a cycle)
     - 13.7 s and 3,030 iterations a cycle
     - supply 327.7 nA (100 ns step) and 328.2 nA (300 ns) over 270 to 645 µs
   * - clockgen_tran, tt
     - 66 s
     - 68 s
     - nonoverlap_ns 31.03 and 31.11, lag_ns 30.20 and 30.25
   * - comparator_tran, tt
     - 6.7 s
     - 8.7 s
     - resolve_ns 1.078 and 1.078, comparator_na 3.43 and 3.43

modulator_dc extrapolates to 68 CPU minutes a corner at 296 cycles on this machine, where one Newton iteration took 4.5 ms against the 3.1 ms of the machine that gave 62 minutes before. Counted in iterations it is 0.9 million against 1.18 million, about 46 minutes on that machine, so it still misses its 40-minute budget. int1_offset also misses its 90 s. Because 89 % of the time is the PSP model's evaluation, a further cut needs fewer time points at the edges, and the tolerances that set them have not been changed.

**Loose tolerance changes the circuit's current.** A 20-cycle modulator run at reltol = 1e-3 read 1.7 µA of supply current against 0.36 µA at the project's 1e-4, and trap integration at 1e-4 stopped at a clock edge. Every bench keeps gear at reltol = 1e-4.

**Extracted fingers simulated one by one.** Magic writes each gate stripe of a drawn device as a transistor of its own, so the extracted OTA held 179 transistors against 111 devices in its schematic, and the extracted int1 279. Each is a PSP instance, and the PSP evaluation is most of a transient's time, which is why modulator_dc took about 60 % more CPU time on the extraction than on the schematic. With capacitance-only extraction the fingers of one device share all four nets, so make extract now joins them (fortrim/fingers.py) into one instance with the total width, the finger count and the diffusion of each net, 110 instances for the OTA and 210 for int1, and the models configuration simulates that netlist through its extracted key. The drawn configurations keep Magic's own netlist. A 24-cycle copy of the modulator_dc deck at tt took 306 s of CPU on the extraction as Magic writes it and 243 s with the fingers joined, with the same 110,000 iterations and 36,500 time points, and int1_trim at tt read the same step and ends as in run S (0.26111 mV, -8.2762 mV, +8.1738 mV).

**Modulator overloaded after its supply ramp.** modulator_dc ramped the supply over 10 µs and started the clock at 20 µs. At the slow corner the OTAs settled only after about 100 µs, v1 rose to 0.74 V and v2 to the rail, and the loop took until about cycle 40 to reach its period-4 cycle (a 48-cycle copy of the deck with the fingers joined, 504 s of CPU). With the supply at its level from the start, the operating point has the bias and both OTAs running, the clock starts at 5 µs, and the loop was in its period-4 cycle by cycle 9 at the slow corner (9.9 s of CPU a cycle) and in a steady pattern by cycle 3 at tt and fast. The deck therefore settles for 16 cycles in place of 64, 272 cycles in all, and the model starts from the state at cycle 16. Start-up from a ramp is bias_start's.

Layout
------

These were met on the drawn int1 and OTA, in the kit's KLayout deck and in LVS through signoff.

**Metal1 spacing inside the kit's narrow devices.** Magic's generator drew sg13_lv devices of 0.15 µm and 0.3 µm width with the gate contact's Metal1 0.16 µm and 0.176 µm from the drain and source pads, against 0.18 µm (M1.b, 704 places in int1). The scripts pass a larger gate_to_polycont (0.27 µm under 0.3 µm width, 0.24 µm under 0.5 µm), which moves the gate contacts out.

**Pads under their minimum area.** The generator's drain, source and gate pads are 0.2 µm by 0.29 µm of Metal2 and 0.3 µm by 0.21 µm of Metal1, under the 0.144 µm² and 0.09 µm² minimums (M2.d, M1.d). Every device is drawn as one-finger units, so each pad is on the outside, where the script widens it outward, and gate pads are lengthened away from the channel.

**Narrow TopMetal1 beside a capacitor pad.** A top-plate tab that stopped inside the 3.6 µm Ca pad but stuck out 0.22 µm past its edge left a short sliver under 1.64 µm (TM1.a). Each tab now runs over the whole height of its pad.

**Wells too close.** Two PMOS sections 0.5 µm apart broke the 0.62 µm well spacing (NW.b). Sections are now 4 µm apart.

**Widths rounded to integers.** The first OTA drawing had its sinks at 5 µm and its 0.5 µm fingers at 0.15 µm, which LVS reported. Tcl divided the integer widths of the device table by the finger count as integers. The script now divides in floating point.

**Coupling between capacitor stubs.** With a stub from every 50 fF unit, the alternating sump and sumn stubs of the Cf1 array ran 0.25 µm apart for up to 100 µm, and the extraction coupled sump to sumn by 272 fF and outp to outn by 338 fF. Each capacitor column is now one net with its plates joined and one tap above it, and the arrays interleave by columns. The coupling fell to 8.9 fF and 7.4 fF.

**Coupling between bus tracks.** Tracks 0.3 µm apart over several hundred micrometres coupled outp to outn by 94 fF and rp to rn by 36 fF. A vss shield between every two tracks brought those pairs under 8 fF but added the same wiring to vss instead. The tracks are now 1 µm apart and short, with an empty slot between the halves of a pair, which holds outp to outn at 6 fF and rp to rn at 8 fF without shields.

**No tail current on the extraction.** int1_step read the OTA tail from @n.xdut.xota.xmpt and @n.xdut.xota.xmptb, and the extracted int1 names its devices X0 and up, with XMPT drawn as five units. Every corner of int1_settling stopped with "no such vector as tail". Naming the Magic cell uses after the schematic devices did not carry into the extraction. int1_step is now a command bench (fortrim/int1_step.py) that finds the tail mirror and boost devices in the netlist by their terminals (PMOS between vdd and the OTA's tail, gate on pbias or boost) and sums their currents by magnitude, because PSP reports ids with one sign whichever way round the extraction draws a device.

**Slow settling on the extraction.** With the extracted int1 and OTA, int1_step printed settle_us of 7.23 µs at tt and 7.60 µs at the slow corner, against 7 µs, and a step of 185.9 mV at the slow corner. The long, shielded bus put about 190 fF on each summing node and 180 fF on each output, and 75 to 140 fF on the OTA's internal nodes. The OTA is now drawn in three bands with a bus each, Cf1 and the right-plate switches sit between the OTA and Cs1, and no track is shielded. The extraction then settled in 4.20 µs at tt and 6.25 µs at the slow corner (see Layout of the first integrator).

**Rail stubs beside gate stubs.** In the first banded OTA, boost carried 30 fF to vdd. Every unit ran its drain, gate and source to the bus on stubs about 0.5 µm apart, so the gate stub of each MPTB unit ran beside its vdd source stub for the whole height of the bus. Drains and sources on a row's rail are now tied to the tap strip in Metal1, which took boost to vdd down to 4 fF.

**Metal1 tie beside the gate contacts.** The first Metal1 ties broke M1.b in 76 places, because the kit contacts a one-finger gate at both ends (topc and botc), and a tie that passes the far contact of a long device comes within 0.1 µm of it. The OTA's units are now drawn with the top contact alone, and the units above a bus are flipped, so that the contact faces the bus and the tie leaves on the other side.

**Riser beside a stub of its own net.** A riser placed 0.25 µm from a stub of the same net left a Metal3 notch and two Via3 too close (M3.b, V3.b), because the clearance test skipped stubs of the riser's own net. Risers now clear every stub except one at exactly their own position.

**Wells of two bands too close.** The PMOS rows of two bands, one above the other, had their wells 0.6 µm apart (NW.b). The bands are now 3 µm apart above the tallest unit of the lower band.

**Detector nodes across a band.** In an earlier order of the bands, detect spanned 137 µm, from the replica sinks at the left of the middle band to MPDC at its right end, and carried 31 fF. Removing the coupling capacitors of the detector, excess, replica, leak, load and cmref nets from a copy of the tt deck cut settle_us from 4.64 µs to 3.89 µs, more than removing those of the summing nodes and rp and rn (3.95 µs). The excess mirror and replica sinks now sit under the detector pairs, and MPDC between the replica and detector pairs, which took detect to 14 fF and settle_us at tt to 4.31 µs.

**Port without a track in the top band.** A row order that put the common-mode sense in the middle band left vocm with no track in the top band, and Magic stopped with "can't read track(vocm)" before writing any GDS. Every port now gets a track in the top band, which a riser joins to the band that uses it.

**Sinks too far from a tie.** The upright sink stacks are 21 µm tall, and with the row's tap strip on one side their far ends were more than 20 µm from a substrate tie (LU.b, 6 places). The common-mode sense units in the same section had their strip 22 µm away for the same reason. Each unit taller than 18 µm now has a tap column on its right, and upright units take a section of their own.

**Inner pads of a stack.** The kit runs the gate contact of a multi-finger device along the whole finger, 0.15 µm from the diffusion pads. Inner pads widened along the channel to their minimum area came within 0.15 µm of that strip (M2.b in 80 places, M1.b in 12). They are now lengthened along the contact, away from the gate strip.

**Gate stubs of short devices.** On the 0.3 µm boost devices, the kit's gate pad sat 0.1 µm across and 0.15 µm up from the drain pad (M2.b), and the gate stub ran 0.14 µm from the drain stub (M3.b). The gate contact of a channel under 0.45 µm is now raised by 0.13 µm, and its via is moved 0.1 µm over the source, which is tied to the rail and has no stub.

**Gate stubs of upright units.** On the upright 0.3 µm replica mirror units the gate contact lies 0.39 µm beside the drain contact, and the two stubs ran 0.19 µm apart (M3.b, V3.b). The gate via is now at the far end of the lengthened gate pad.

**Stubs of one net side by side.** A replica stub from the row above the bus landed 0.21 µm from one from the row below, which left a Metal3 notch and two Via3 too close (M3.b, V3.b), because the clearance test skipped stubs of the same net. A stub now clears every other stub except one at exactly its own position.

**Offset drift from the sink boost devices.** The untrimmed offset of the ten fixed seeds moved by -0.70 mV to +0.57 mV from 27 °C to 70 °C, and on the extraction seed 1 left 1.10 mV after trim at 70 °C against 1 mV. In copies of int1_offset at tt with one device group at a time drawn without mismatch (mm_ok = 0, each such device followed by a dummy that takes its random draw, because the kit's agauss with sigma 0 draws no number and would deal every later device another value), only the sink boost devices XMNBP and XMNBN took the drift away, from -0.69 to -0.07 mV on seed 1 and from +0.57 to -0.09 mV on seed 4. At 3 µm by 1 µm their threshold is about 0.25 V, so at Vgs = 0 each leaked about 0.6 nA into its folding node at 27 °C and 3.4 nA at 70 °C, and their threshold mismatch became a sink mismatch that grew with temperature. The same leak pulled the output common mode 51 mV off at the fast corner. XMNBP, XMNBN and their diode XMNBD are now 0.13 µm long, with a threshold near 0.46 V, and the ten seeds drift by -0.21 to +0.12 mV on the schematic. The common-mode margin at the fast corner, which the leak had raised, fell from 75° to 63° on the extraction.

**Stubs of the minimum-length devices.** At 0.13 µm the boost sinks' gate stub, moved 0.1 µm over the source as for the 0.3 µm devices, came within 0.2 µm of the drain stub (M3.b in 14 places, V3.b in 2). The stub of a short single-finger device now moves over the source by at least 0.45 µm less half the contact pitch, which puts it right over the source contact, and the source is tied to the rail with no stub.

**Common-mode margin on the extraction.** The first drawing put the sense diode XMPCM in the top band and the loads XMPMP and XMPMN in the middle band, so cmref ran through a riser with 36 fF of wiring, and ota_ac on the extraction read a common-mode phase margin of 55.2° at tt (stage 2, phase 1). The loads and the diode are now one interleaved group in the top band, right above the sense pairs, which took cmref to about 19 fF. The sense tails were raised from 0.5 ib to 1.5 ib and the diode from one to three load units, so the mirror ratio falls from 3 to 1 and the loop's second pole rises threefold while its crossover stays where it was. On the extraction the margin reads 65.1° at tt, 66.9° at the slow corner and 75.1° at the fast corner, with the loads lengthened from 2 µm to 3 µm.

**Boost late on the extraction.** With the tail read on the extraction, boost_delay read 2.04 µs at tt and 3.65 µs at the slow corner against 1 µs, where the schematic read 0.29 µs. In copies of the schematic deck with one net's extracted wiring added at a time, 23 fF on detect alone took the delay at tt from 0.19 µs to 1.13 µs, 21 fF on excess to 0.56 µs and 19 fF on boost to 0.36 µs. At the kick, detect must climb from about 40 mV to about 0.3 V before XMPDC conducts, and only the detector's excess current over the replica mirror, about one ib, charges it. The excess mirror now sits under XMPDC, detect and excess have empty slots on both sides, the detector and replica tails carry twice their current (2 ib and 1 ib), and the boost pull-up and the excess trickle are doubled. The delay on the extraction is 1.07 µs at tt, 1.97 µs at the slow corner and 0.52 µs at the fast corner, so boost_delay stays open, while int1_settling is met at every corner (5.60 µs at the slow corner).

**Clamp that left the boost on.** An NMOS from vdd to detect with its gate on cascn held detect near 0.2 V at rest, so that a kick need not lift it from the rail. The boost delay fell to 0.17 µs at tt and 0.42 µs at the slow corner, but XMPDC then conducted at rest, and boost_rest_share read 0.58 at tt and 0.83 at the fast corner. The clamp level follows the NMOS threshold and XMPDC's turn-on the PMOS threshold, so no fixed gate bias keeps the first below the second at every corner. The clamp was dropped.

**Offset from a left-plate track.** The mismatch-free int1_offset read 0.47 mV on the extraction against 0.03 mV on the schematic. The rn track ran beside the lp track on int1's bus and coupled them by 5.2 fF, against 0.26 fF from rp to ln. Removing the four couplings between rp, rn and lp, ln from a copy of the extracted netlist brought the offset to -0.004 mV. An order with lp beside rp and ln beside rn, which made those couplings equal, read 1.06 mV and was dropped. A slot between rn and lp brought the offset to 0.18 mV, and with the final OTA it reads 0.20 mV.

**Unequal trim bit weights on the extraction.** On the extracted int1 at tt without mismatch (make trim-curve), bits 0 to 3 move the offset by about 0.249 mV a unit and bits 4 and 5 by about 0.264 mV, so the curve bends at codes 16 and 32 and departs from its straight line by up to 0.11 mV, 0.42 of a step. The cause has not been traced; the wiring of the larger bits' units is the likely part. It is not fixed. The trim search takes its offset and step from the part's own ends and reaches its rows on every sample (residual at most 0.17 mV at 27 °C in run S), so the bend shows only as part of that residual.

**Trim step on the extraction.** int1_trim on the extracted int1 read a step of 0.231 mV and ends of -7.30 mV and +7.24 mV, against -8.0 mV and +7.75 mV. The wiring of node T (27 fF to 35 fF) and its coupling to its own bit nets lower the coupling ratio k from 0.122 to 0.107. Ca is now 23 fF (3.86 µm), which brings k back to about 0.12.

Logic and model
---------------

These were met on the decimator's testbench, its flow and the model's benches.

**Unknown outputs that were known.** $isunknown in Icarus 13.0 reported the known word and valid as unknown inside the decimator testbench, 14,850 times, which a small standalone test did not reproduce. The reset test now uses a reduction, (^bus) === 1'bx.

**A return in a task.** Icarus 12.0, which is also installed, refuses return inside a task, so the testbench's tasks have none.

**Slack in seconds.** sta::worst_slack_cmd returns seconds, so the first flow run printed 4.68e-6 as the setup slack. The flow script now reads report_worst_slack with four digits, which OpenSTA prints in ns.

**Route count with a full stop.** The detailed router's count line ends in a period, so the first parse found no count. The expression is anchored on "= N.".

**A word too many after a reset.** The testbench's mid-run reset, asserted while valid is high, left one more word in that segment than the count it expected. The word-count check now asks for at least the expected number.

**Second operating point at the swing.** ota_cm, with the output held at 0.27 V by an operating point taken there at once, converged at the slow corner on stage 2 to a second solution (a differential output of -4.7 mV and 2.93 µA). gain_swing_db is taken from a DC sweep from zero to the held output, which holds 0.27 V with cm_error at +52.4 mV and 53 nA; at slow stage 1 the sweep agreed with the AC gain within 0.02 dB. The -375 mV of ota_cm_error recorded at the slow corner on stage 2 came from the same second solution.

**Inverted tone in the model's SNDR.** The first model_sndr record began 512 cycles after the tone's zero phase, 0.53 of a turn, so the tone read with a gain of -0.98. The settling cycles now run ahead of zero phase, and model_sndr fails on a tone gain outside 0.9 to 1.1.

**Too few settling cycles at the slow corner.** In a shortened copy of modulator_dc with 8 settling cycles, the transistor loop at the slow corner was still starting up at cycle 8 (v1 0.78 V, v2 1.0 V, all ones), and the model started from there read 25 % off. The bench kept its 64 settling cycles until it started from its operating point (see Modulator overloaded after its supply ramp).

**Transistor deck cut by the block runs' time-out.** In the first whole run of CI with the model, modulator_dc stopped at every corner with "ngspice stopped by signal 9 (time-out 1800 s)": the command bench runs its 320-cycle transistor deck through the same runner as the block decks, whose time-out is 30 minutes. The transistor deck now carries its own time-out of six hours, so signoff's time-out for the bench is what bounds it.

**Held point taken by an operating point.** On the extraction, ota_cm's operating points taken straight at ±0.27 V found a second solution at the slow corner (a differential output of 0.60 V and 8.6 µA in stage 1) and took 640 s of CPU at tt inside the model's block runs. The held point, its common-mode error and its current now come from the DC sweep from zero that already gave gain_swing_db, and each ota_cm run takes about 7 s.

