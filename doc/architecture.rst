Changes to the architecture
===========================

The loop, ports, levels and capacitors are as planned. This page lists where the built circuit departs from the plan, and why.

Trim toggling nodes
-------------------

The TA and TB switches of the trim array run on the delayed phases (p1d and p2d), not on p1 and p2. Node T is reset in phase 1 through a switch on p1, so T is released before the bottom plates of the trim capacitors move, as the left plates of Cs1 are. On p1 and p2 the two edges would have coincided, and the charge that the reset switch injects would have depended on the order in which they fell. The p1d and p2d lines now carry eight more switch gates each, and p1 and p2 eight fewer.

Comparator latch
----------------

A pair of minimum inverters on each side sits between the StrongARM outputs and the NAND set-reset latch. The latch loads its two inputs differently in each of its states, and without the inverters this biased the next decision toward the last one by more than 1 mV.

OTA bias
--------

The OTA makes its NMOS cascode gate (cascn) from a copy of the PMOS cascode reference, which the incoming ib sets directly. The PMOS bias (pbias) is mirrored from ib through a cascode on cascn, so a cascn fed from pbias would close a loop with a state that carries no current. That state appeared in a transient from power-up at the slow corner.

OTA common-mode loop
--------------------

Each output is compared with vocm by an NMOS pair in weak inversion with a diode in each source, which keeps 39 % of the rest gain with the outputs ±135 mV about vocm, against 4.6 % for the bare pair. At that gain the tails must match what the controlled loads need within a few percent at every corner, so each tail is built like that need: an NMOS from ib, less a small PMOS share from pbias, plus a copy of the boost sink that follows its leak at the fast corner (see Design failures). With the differential output held at 0.27 V, ota_cm reads the common mode within 9 mV of vocm at every corner on the extraction. The sense diode XMPCM has three units, one for each unit of a load, so the loads mirror cmref at a ratio of 1 and not 3. That places the loop's second pole, at cmref, three times higher for the same crossover. The diode and the loads are drawn as one interleaved group right above the sense pairs.

OTA offset and boost
--------------------

Each folding sink is ten stacks of two bias units (1.2 µm by 10 µm) in parallel, 5 ib on 240 µm², so the ratio is still set by count and the sinks no longer dominate the offset. The common-mode-controlled loads are 3 µm long, each three 1.5 µm by 3 µm units, the same units as the sense diode (XMPCM). At 4 µm, with the earlier sense diode of one unit, the extra gate area on cmref cut the common-mode phase margin of stage 2 in phase 1 to 52 degrees, and 3 µm with the three-unit diode keeps it at 65° on the extraction while int1_noise falls to 38.9 µV.

The boost devices carry no current at rest, so the resting tail is the 5 ib of the tail mirror alone and no longer the 6 ib of the plan. int1_step therefore divides the resting tail by 5 times ib1 for tail_rest_ratio. The boost node is held at vdd by a pull-up of about 0.8 ib, and a kick must outrun it before the boost diode conducts. The boost mirror keeps a standing current only in the excess node, where a stack of four pull-up units gives a trickle of a sixteenth of that pull-up, and the excess mirror (gain 8) turns it into half of it. The rectifier between the detector and the excess node is 1 µm by 0.5 µm, so the detector node need not climb far before the excess flows.

The detector and its replica are built from the same 2 µm by 2 µm PMOS units, four against one in each pair. The detector tails are two bias units (2 ib) and the replica tails one (1 ib), twice the plan's currents, because on the drawn cell the detect node carries about 22 fF of wiring and the detector's excess current is what lifts it at a kick, and the replica mirror takes eight units against three in its diode, which sinks a third more than the resting detector current. The mirror units are 0.3 µm by 14 µm. At 1 µm by 8 µm the diode carried 0.4 ib at a Vgs of 25 mV at ff and 70 °C, sat in triode, and the mirror passed 4.3 times the replica in place of 2.67.

Trim coupling
-------------

Ca is 23 fF (3.86 µm by 3.86 µm), not the plan's 20 fF. On the drawn int1, the wiring of node T and its coupling to its own bit nets lower the coupling ratio from 0.122 to 0.107, which gave a step of 0.231 mV and ends of -7.30 mV and +7.24 mV. With 23 fF the extracted step is 0.261 mV and the ends are -8.27 mV and +8.19 mV (int1_trim at tt on the extraction). The schematic alone, without that wiring, reads a larger step than the plan.

Whole-modulator run
-------------------

modulator_dc starts from its operating point with the supply at its level, and not from a supply ramp, and settles for 16 cycles before the 256 that it counts, in place of 64. From the ramp, the OTAs settled about 100 µs after power-up at the slow corner, the loop overloaded, and it took about 40 cycles to reach its period-4 cycle. From the operating point it is there by cycle 9 at the slow corner. The model therefore starts from the transistors' state at cycle 16. The drawn int1 and OTA are simulated in the models configuration with the fingers of each device joined into one instance (see Layout of the first integrator), because each extracted finger is a PSP instance of its own and the model's evaluation is most of the run time.

Budgets
-------

The current budget of the plan holds in total, but not block by block. Figures are from schematic runs at tt, 1.2 V and 27 °C, in the sign-off run of commit 78e7e30.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget
     - Measured
     - Run
   * - bias
     - 60 nA
     - 35 nA
     - bias_start (bias_na)
   * - OTA1
     - 170 nA
     - 180 nA
     - ota_ac at stage 1 (itotal_na), operating point
   * - OTA2
     - 90 nA
     - 87 nA
     - ota_ac at stage 2 (itotal_na), operating point
   * - comparator
     - 10 nA
     - 3.4 nA
     - comparator_tran (comparator_na)
   * - clock generator with switch gates
     - 50 nA
     - 26 nA
     - clockgen_tran (clockgen_na)

OTA1 is over its share because its common-mode loop, detector, replica, leak cancel and cascode references together draw about 12 times ib besides the 6 ib tail. The whole modulator is held to the specification's 500 nA by modulator_dc, which read 328.1 nA at tt with trtol = 1 (run C of the README).
