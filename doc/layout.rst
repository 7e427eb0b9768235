Layout of the first integrator
==============================

The first integrator (int1) and its OTA are drawn by two Magic Tcl scripts, layout/int1.tcl and layout/ota.tcl, from the kit's own device generators. int1 places the OTA as a subcell, so its extraction already holds the OTA. You build both with ``make layout``, which runs Magic in batch and writes build/layout/ota.gds and build/layout/int1.gds. Nothing under build/ is committed.

.. image:: int1.png

.. image:: ota.png

Floorplan
---------

Each cell has one bus of Metal4 tracks, one track a net, at 1 µm pitch with a vss shield between every two tracks. Every device terminal and every capacitor tap reaches its track through a vertical Metal3 stub, and a track runs only over the span of its own stubs. The MOS devices are the kit's sg13_lv_nmos and sg13_lv_pmos cells, one finger to a unit. NMOS units sit in a row below the bus and PMOS units in a row above it (int1 keeps both below, in separate sections). A unit is moved to the right wherever one of its stubs would meet a stub of another net from the other row. Every section has its own tap strip, so every NMOS is within a few micrometres of a substrate tie, and MPDC sits in a well of its own on detect.

int1 is laid out from left to right as the OTA, the Cs1 and Cf1 array, the Cs1 and input switches, Ca, the trim switches and inverters, and the two trim arrays. The OTA's ports are carried to columns at its right edge, where int1's stubs pick them up.

The OTA's device list is one table at the top of layout/ota.tcl (name, kind, drain, gate, source, total width, length, fingers), followed by the order of its two rows. When the OTA's sizes change, you edit that table and the row order, and ``make layout`` redraws the cell.

Matching
--------

.. list-table::
   :header-rows: 1

   * - Group
     - Arrangement
   * - Input pair (MP1, MP2)
     - two units each, X A B B A X, X a dummy with every terminal on vdd
   * - Folding sinks (MNSP, MNSN)
     - five units each, X A B B A B A A B B A X, dummies on vss
   * - Cs1
     - columns D P N N P D of two 50 fF units, between a row of dummies above and below
   * - Cf1
     - columns P N N P P N N P of four 50 fF units, with a dummy column on each side
   * - Trim array, each side
     - 4 by 16 units in a ring of dummies, paired through the array centre, with the pairs nearest the centre taken by the lowest bits, so that every bit is common centroid

Dummies have both plates, or every terminal, on one supply, so LVS drops them as shorted devices. Each capacitor column has its plates joined and is tapped once above its top unit. An earlier array with a stub for every unit coupled sump to sumn by 272 fF through neighbouring stubs (see Design failures, Layout).

The trim unit is painted by the script, because Magic's cap_cmim generator clamps to 2 µm and leaves no MIM via below about 1.54 µm. Each unit is mimcapcontact over the whole 1.14 µm by 1.15 µm MIM, a 2.8 µm by 2.35 µm Metal5 bottom plate, and a 1.64 µm TopMetal1 pad that is part of a strip along its row. The bottom plates of the trim array (bp0 to bp5, bn0 to bn5, tap, tbp, tan, tbn) have tracks only over the trim switches and arrays, and rp and rn end at the Cs1 switches and Ca, so the tracks never run side by side.

Sign-off
--------

.. list-table::
   :header-rows: 1

   * - Check
     - ota
     - int1
   * - drc, kit KLayout deck
     - pass
     - pass
   * - lvs
     - pass
     - pass (with ota)
   * - pex
     - pass
     - pass
   * - faults
     - 
     - trim_unit_wrong_bit caught by lvs
   * - Size
     - 497 µm by 60 µm
     - 1116 µm by 121 µm

The ota column is run L1, ``signoff run signoff/ota.toml`` on commit ee5b908, which ended in SIGNOFF PASS. The int1 column is run L2, ``signoff run signoff/int1.toml --only drc,lvs,pex,faults`` on the same layout. The sizes are of the GDS that ``make layout`` wrote for that commit.

In run L1 the extracted OTA with its integrator load gave these figures from ota_ac (extracted, with the bias schematic feeding the testbench):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - gain_db, worst of stages and phases
     - 58.68
     - 58.83
     - 56.00
   * - pm_deg, worst
     - 80.86
     - 80.77
     - 82.70
   * - cm_pm_deg, worst
     - 71.67
     - 76.86
     - 77.84

Extracted wiring
----------------

These are the extracted capacitances of a few nets, summed over the coupling capacitors of build/extracted/*.spice that ``signoff extract`` wrote for commit ee5b908, except node T, which is from the following commit that unshields it (run L3, extracted). The schematic wire loads that the drawn cells no longer carry are given for comparison.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To vss (fF)
     - Largest other (fF)
     - Schematic load (fF)
   * - int1 tp (node T)
     - 84
     - 33
     - bp5, 14.5
     - 6
   * - int1 rp
     - 100
     - 83
     - rn, 3.9
     - 4
   * - int1 sump
     - 241
     - 188
     - outp, 16.1
     - 5
   * - int1 outp
     - 212
     - 181
     - sump, 16.1
     - 10
   * - ota foldp
     - 93
     - 76
     - boostn, 5.0
     - 3
   * - ota outp
     - 126
     - 119
     - vdd, 1.8
     - 5
   * - ota inp
     - 167
     - 141
     - vdd, 7.4
     - 3

No trim bottom-plate net has any extracted capacitance to rp, rn, sump or sumn. Node T runs unshielded, between lp and ln tracks that end before Ca, because a shielded node T carried 119 fF to vss. Its remaining load still lowers the trim coupling. The bit nets couple to it by about 0.45 fF a unit (bp5 14.5 fF), mostly from the TopMetal1 row strips over the bottom-plate margins, which raises every unit alike, and tp couples to tn by 9.4 fF. From these figures k falls from 0.122 to about 0.08, and the step from 0.262 mV to about 0.21 mV, under the project's 0.225 mV (an estimate from the extracted capacitances, not a simulation). The trim step must be taken from a run on the extraction before the array is final.

Settling on the extraction
--------------------------

Run L4 is ``signoff sim signoff/int1.toml int1_step --corner tt`` and ``--corner slow`` on commit a56e6fe (extracted int1 and OTA, the other blocks as schematics). The bench printed these figures before it stopped on its tail probes, so signoff records the row as not measured.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - Schematic tt, slow
   * - settle_us
     - 7 µs
     - 7.23
     - 7.60
     - 3.10, 4.83
   * - step_mv
     - 190 to 210 mV (project)
     - 197.0
     - 185.9
     -

The drawn integrator misses int1_settling at both corners. The summing and output nodes carry about 190 fF and 180 fF of shielded wiring to vss against the 5 fF and 10 fF that the schematic assumed, and the OTA's internal nodes 75 to 140 fF, so the feedback factor and the OTA's speed both fall. The fix is a compact floorplan with short summing and output tracks, which is due when the OTA is redrawn with its new sizes.

Known limits
------------

- int1_step reads the OTA tail current from @n.xdut.xota.xmpt and @n.xdut.xota.xmptb. The extracted netlist names its devices X0 and up, and XMPT is five units, so int1_settling gives no value on the drawn integrator until the bench reads the tail another way.
- The OTA rows are about 500 µm long, which puts 75 to 140 fF of shielded wiring on each of its signal nets. A compact floorplan is due when the OTA is redrawn with its new sizes.
- Magic extracts the TopMetal1 over each MIM as 43 aF/µm² of extra top-to-bottom capacitance besides the cap_cmim device (1.1 fF on a 50 fF unit), which adds to every unit alike.
