Layout of the first integrator
==============================

The first integrator (int1) and its OTA are drawn by two Magic Tcl scripts, layout/int1.tcl and layout/ota.tcl, from the kit's own device generators. int1 places the OTA as a subcell, so its extraction already holds the OTA. You build both with ``make layout``, which runs Magic in batch and writes build/layout/ota.gds and build/layout/int1.gds. Nothing under build/ is committed.

.. image:: int1.png

.. image:: ota.png

Floorplan
---------

Every device terminal and every capacitor tap reaches a Metal4 track through a vertical Metal3 stub, and a track runs only over the span of its own stubs. Tracks are 1 µm apart and unshielded. An empty slot is left wherever two tracks must not run side by side, and two nets whose spans never meet can share one slot. The MOS devices are the kit's sg13_lv_nmos and sg13_lv_pmos cells, one finger to a unit. A unit is moved to the right wherever one of its stubs would meet another stub, except one of the same net at exactly the same place.

The OTA is drawn in three bands, stacked upwards. Each band has a row of units below its bus and a row above it, and each row is split into sections of one kind with their own tap strip on the side away from the bus. Every unit has its bus-side diffusion edge on one line, and its gate contact faces the bus. Drains and sources on the row's rail are tied to the tap strip in Metal1, so they need no stubs. A net that more than one band uses is joined by one Metal3 riser, placed where it clears every stub. The bands hold, from the bottom:

.. list-table::
   :header-rows: 1

   * - Band
     - Row below the bus
     - Row above the bus
   * - 1
     - reference and cascode gate bias
     - PMOS bias, replica tails, boost trickle stack
   * - 2
     - tail (MPT, MPTB), load boost, boost mirror, leak mirror, common-mode loads
     - boost sinks, leak cancel, excess mirror, boost pull-up, fixed PMOS loads
   * - 3
     - common-mode sense, replica mirror, folding sinks, NMOS cascodes
     - sense diode, detector tails, PMOS cascodes, MPDC, replica and detector pairs, input pair

A series stack (the folding sinks, the replica tails, the excess mirror's diode stack and the boost trickle) is drawn as one kit device of several fingers in one diffusion, so its inner nodes need no stub. The folding sinks and the replica mirror are turned a quarter, with their channels upright, the drain on the bus side and the source at the tap strip. Drawn flat, the twenty sink stacks of two 10 µm units and their dummies would have made the sink row about 490 µm long, and upright they take 85 µm. A turned unit taller than 18 µm has a tap column on its right, so that no NMOS is more than 20 µm from a substrate tie (LU.b), and turned units take a section of their own, so that the short units of the same row keep their tap strip close.

The top band sits just below int1's bus. Its ports run to columns at its right edge, where int1's stubs pick them up. Each input column stands beside the output column that it feeds back from (inn beside outp), with quiet columns between the two halves. Within a band, the nets with most terminals in the lower row take the lowest tracks, the bias nets and rails go mid-bus, and a slot separates them from the signal nets and the two halves of a differential pair.

int1 is laid out from left to right as the OTA, Cf1, the right-plate switches (sm, cm), Cs1, the input and reference switches, Ca with node T's reset switches, the P and N trim arrays, and the trim switches with the bit inverters. The summing nodes therefore end at the sm switches, rp and rn at Ca, and node T shares the slots of the summing nodes beyond them.

The OTA's device list is one table at the top of layout/ota.tcl (name, kind, drain, gate, source, total width, length, fingers, units in series in each finger), followed by the rows of its three bands. A row names devices, or a matched group as its devices and a pattern with one letter a unit (A for the first device, B for the second, X for a dummy), and each device is split into as many units as its letter appears. The devices drawn upright are listed apart. When the OTA's sizes change, you edit that table and the rows, and ``make layout`` redraws the cell. MPDC starts a section of its own in a well on detect, and every port gets a track in the top band even when none of its devices is there.

Matching
--------

.. list-table::
   :header-rows: 1

   * - Group
     - Arrangement
   * - Input pair (MP1, MP2)
     - two units each, X A B B A X, X a dummy with every terminal on vdd
   * - Folding sinks (MNSP, MNSN)
     - ten upright stacks of two units each, X A B B A A B B A A B B A A B B A A B B A X, dummies on vss
   * - Detector pairs (MPDA1, MPDA2 against MPDB1, MPDB2)
     - A C A C B D C A C A, with the single units B and D beside the centre
   * - Replica pairs (MPRA1, MPRA2 against MPRB1, MPRB2)
     - A C A C B D C A C A, beside the detector pairs
   * - Replica mirror (MNRM, MNRD)
     - eight and three upright units, A A B A A B A A B A A
   * - Cs1
     - columns D P N N P D of two 50 fF units, between a row of dummies above and below
   * - Cf1
     - columns P N N P of eight 50 fF units, with a dummy column on each side
   * - Trim array, each side
     - 4 by 16 units in a ring of dummies, paired through the array centre, with the pairs nearest the centre taken by the lowest bits, so that every bit is common centroid

Dummies have both plates, or every terminal, on one supply, so LVS drops them as shorted devices. The Metal1 tie of a dummy sink stack runs over its inner diffusion too, so both of its units are shorted. Each capacitor column has its plates joined and is tapped once above its top unit. An earlier array with a stub for every unit coupled sump to sumn by 272 fF through neighbouring stubs (see Design failures, Layout).

The trim unit is painted by the script, because Magic's cap_cmim generator clamps to 2 µm and leaves no MIM via below about 1.54 µm. Each unit is mimcapcontact over the whole 1.14 µm by 1.15 µm MIM, a 2.8 µm by 2.35 µm Metal5 bottom plate, and a 1.64 µm TopMetal1 pad that is part of a strip along its row. Each row's strip is tapped in a gap near the array's left end, next to Ca. The bottom-plate tracks (bp0 to bp5, bn0 to bn5, tap, tbp, tan, tbn) start at the arrays, to the right of Ca, where rp, rn and the summing nodes have ended, so no stub of a bottom plate crosses them.

Sign-off
--------

The drawn cells pass LVS only without the schematic's estimated wire loads (the Xw lines of cells/int1.spice and cells/ota.spice), and signoff/int1.toml and signoff/ota.toml hold no layout key, so these runs were made in a scratch copy of commit a028e15 with the wire loads removed and the configurations of commit 00b3d83, which carry the key ``layout = "build/layout/{cell}.gds"``.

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
     - 200.7 µm by 119.2 µm (23,926 µm²)
     - 799.9 µm by 183.4 µm

The ota column is run L9, ``signoff run signoff/ota.toml``, in which every check passed and ota_gain was met (its only failure was the pending list, which still holds ota_gain as not yet drawn). The int1 column is run L8, ``signoff run signoff/int1.toml --only drc,lvs,pex``, and ``--only faults`` for the fault row. The sizes are of the GDS that ``make layout`` wrote. The compact floorplan on the earlier OTA sizes was 182 µm by 118 µm.

In run L9 the extracted OTA with its integrator load gave these figures from ota_ac (extracted, with the bias schematic feeding the testbench):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - gain_db, worst of stages and phases
     - 65.29
     - 66.19
     - 58.41
   * - pm_deg, worst
     - 77.44
     - 77.01
     - 80.45
   * - cm_pm_deg, worst
     - 55.17
     - 60.55
     - 62.52

Extracted wiring
----------------

These are the extracted capacitances of the nets that set int1's speed, summed over the coupling capacitors of the netlist that signoff wrote in run L8 (build/signoff/int1/netlists/int1.spice, extracted). The int1 nets include the OTA's wiring on the same net, so sump and sumn hold the OTA's inn and inp. Two parts come with the capacitor arrays and do not shrink with the floorplan: Cf1's TopMetal1 over its bottom-plate margins puts about 14 fF between each summing node and its output, which only adds to Cf1, and node T couples to its own bit nets by about 27 fF, which adds to every trim unit alike. Both are listed apart. The last column is the compact floorplan on the earlier OTA sizes (run L6).

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - Array part (fF)
     - Wiring (fF)
     - Goal (fF)
     - Before (fF)
   * - int1 sump, sumn
     - 71.9, 65.4
     - 14.1, 13.6
     - 57.8, 51.8
     - 30
     - 58.1, 53.3
   * - int1 outp, outn
     - 55.3, 51.4
     - 14.1, 13.6
     - 41.2, 37.8
     - 40
     - 52.8, 50.5
   * - int1 tp, tn (node T)
     - 53.4, 62.1
     - 26.5, 27.3
     - 26.9, 34.8
     - 10
     - 53.4, 62.1
   * - int1 rp, rn
     - 43.2, 48.6
     -
     - 43.2, 48.6
     -
     - 43.2, 48.6
   * - ota foldp, foldn
     - 35.9, 32.3
     -
     - 35.9, 32.3
     - 20
     - 24.7, 23.8
   * - ota tail
     - 30.5
     -
     - 30.5
     - 20
     - 30.6
   * - ota boost, boostn
     - 19.4, 21.3
     -
     - 19.4, 21.3
     - 20
     - 23.5, 27.2
   * - ota loadp, loadn
     - 23.8, 24.1
     -
     - 23.8, 24.1
     - 20
     - 16.8, 14.9
   * - ota cmref
     - 36.0
     -
     - 36.0
     - 20
     - 24.3
   * - ota detect, excess
     - 23.1, 21.1
     -
     - 23.1, 21.1
     - 20
     - 13.8, 13.3
   * - ota inp, inn
     - 28.2, 27.9
     -
     - 28.2, 27.9
     -
     - 17.1, 19.8

The OTA's inputs now reach 12 gates each in place of 6, because the detector and replica pairs are built from four units against one. On sump, 11 fF is to vdd from the PMOS gates, 7.5 fF to the detector and replica tails, and 9.9 fF to sumn. On the folding nodes, 11 fF is to vss and 5 fF each to ib and detect. The replica node carries 50 fF, 36 fF of it to vss. The trim step has not been rerun on this extraction.

Settling on the extraction
--------------------------

Run L10 is ``signoff sim signoff/int1.toml int1_step --corner tt``, ``--corner slow`` and ``--corner fast`` on the same scratch copy (extracted int1 and OTA, the other blocks as schematics). The bench printed these figures before it stopped on its tail probes, so signoff records the row as not measured.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Before (run L7), tt, slow, fast
   * - settle_us
     - 7 µs
     - 4.96
     - 6.74
     - 3.17
     - 4.20, 6.25, 2.31
   * - step_mv
     - 190 to 210 mV (project)
     - 197.1
     - 196.5
     - 195.7
     - 197.0, 196.9, 195.7

The drawn integrator with the repaired OTA meets int1_settling at every corner, with 0.26 µs of margin at the slow corner. The earlier figures were taken on the earlier OTA sizes, so the difference holds the change of circuit as well as of wiring. In run L11, the boost sinks (MNBP, MNBN) were moved beside the folding sinks, which took foldp and foldn to 27.8 fF and 22.8 fF, but boostn rose to 30.8 fF, tail to 33.4 fF and boost to 23.3 fF, and settle_us at tt rose to 5.19 µs, so they stay in the middle band.

Known limits
------------

- int1_step reads the OTA tail current from @n.xdut.xota.xmpt and @n.xdut.xota.xmptb. The extracted netlist names its devices X0 and up, and XMPT is five units, so int1_settling gives no value on the drawn integrator until the bench reads the tail another way.
- The summing nodes (58 fF and 52 fF of wiring), the folding nodes (36 fF and 32 fF), node T (27 fF and 35 fF), the tail (31 fF), cmref (36 fF) and the detector, excess and load nets are over their goals. The summing and folding nodes are also above the compact floorplan's figures, because the repaired OTA has twice the gates on its inputs and four times the sink units.
- Magic extracts the TopMetal1 over each MIM as 43 aF/µm² of extra top-to-bottom capacitance besides the cap_cmim device (1.1 fF on a 50 fF unit), which adds to every unit alike.
