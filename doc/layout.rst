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
     - PMOS bias, replica tails
   * - 2
     - tail (MPT, MPTB), load boost, boost mirror, leak mirror
     - boost sinks, leak cancel, boost cascode, boost pull-up, fixed PMOS loads
   * - 3
     - common-mode sense, excess mirror, replica mirror, folding sinks, NMOS cascodes
     - common-mode-controlled loads with the sense diode, detector tails, PMOS cascodes, boost trickle stack, MPDC, detector and replica pairs, input pair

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
   * - Common-mode-controlled loads and sense diode (MPMP, MPMN, MPCM)
     - three units each, X A B C C A B B C A X, right above the sense pairs, so that cmref stays in one section
   * - Fixed loads (MPLP, MPLN)
     - two units each, X A B B A X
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

The drawn cells carry no estimated wire loads. signoff/int1.toml and signoff/ota.toml give them the layout key ``layout = "build/layout/{cell}.gds"`` and simulate Magic's own extraction. signoff/fortrim.toml gives int1 and ota the same key, with ``extracted = "build/joined/{cell}.spice"``, so every bench on them runs on the extraction with the fingers of each device joined. ``make extract`` draws the cells, has ``signoff extract`` write Magic's netlists, and joins the fingers with fortrim/fingers.py. Magic writes each gate stripe as a transistor of its own (179 in the OTA), while the kit's devices take a finger count with the total width and the diffusion of each net, as the schematic writes them. Joined, the OTA has 110 instances and int1 210, with every net and capacitor as Magic extracted it, and signoff checks that this netlist matches the schematic. ``make test`` runs ``make extract`` before signoff.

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
     - 324.3 µm by 124.2 µm
     - 923.5 µm by 190.4 µm

These are run T (``signoff run signoff/ota.toml`` and ``signoff run signoff/int1.toml`` in the whole of CI on commit b9b7c32, both SIGNOFF PASS), with the sizes read from the GDS that run drew. The OTA grew from 200.7 µm by 119.2 µm in an earlier drawing, because its top band now holds the common-mode loads and the sense diode, the excess mirror, the trickle stack and two detector tail units.

The extracted OTA with its integrator load gives these figures from ota_ac (run T, signoff/fortrim.toml on the joined extraction, with the bias schematic feeding the testbench):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - gain_db, worst of stages and phases
     - 65.41
     - 66.19
     - 62.08
   * - pm_deg, worst
     - 75.80
     - 75.55
     - 76.69
   * - cm_pm_deg, worst
     - 82.95
     - 82.14
     - 80.38

Extracted wiring
----------------

These are the extracted capacitances of the nets that set int1's speed, summed over the coupling capacitors of the netlist that ``signoff extract`` wrote for int1 and of the OTA's netlist from run R, an earlier drawing made before the common-mode sense gained its source diodes and tail devices; they were not summed again for the drawing of run T. The int1 nets include the OTA's wiring on the same net, so sump and sumn hold the OTA's inn and inp. Two parts come with the capacitor arrays and do not shrink with the floorplan: Cf1's TopMetal1 over its bottom-plate margins puts about 14 fF between each summing node and its output, which only adds to Cf1, and node T couples to its own bit nets by about 27 fF, which adds to every trim unit alike. Both are counted in the totals. The last column is the first drawing with the repaired OTA (run L8).

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - Goal for the wiring (fF)
     - First drawing (fF)
   * - int1 sump, sumn
     - 68.8, 65.2
     - 30
     - 71.9, 65.4
   * - int1 outp, outn
     - 64.4, 59.2
     - 40
     - 55.3, 51.4
   * - int1 tp, tn (node T)
     - 53.5, 62.1
     - 10
     - 53.4, 62.1
   * - int1 rp, rn
     - 43.2, 45.7
     -
     - 43.2, 48.6
   * - ota foldp, foldn
     - 42.7, 47.6
     - 20
     - 35.9, 32.3
   * - ota tail
     - 42.7
     - 20
     - 30.5
   * - ota boost, boostn
     - 22.6, 20.1
     - 20
     - 19.4, 21.3
   * - ota loadp, loadn
     - 25.2, 31.5
     - 20
     - 23.8, 24.1
   * - ota cmref
     - 25.0
     - 20
     - 36.0
   * - ota detect, excess
     - 21.9, 25.1
     - 20
     - 23.1, 21.1
   * - ota inp, inn
     - 29.2, 30.7
     -
     - 28.2, 27.9

cmref fell from 36 fF to 25 fF with the common-mode loop drawn in one section, although the sense diode now has three units. The summing nodes, the folding nodes and the tail are still over their goals, and the folding nodes and the tail grew with the wider top band. The common-mode margin is held by the sense current and the diode's units rather than by the wiring alone (see Design failures).

Settling on the extraction
--------------------------

Run R also holds ``signoff sim signoff/fortrim.toml int1_step --corner C --samples 0`` at each corner, with the extracted int1 and OTA and the other blocks as schematics. int1_step finds the tail devices in the netlist by their terminals (fortrim/int1_step.py), so it reads the tail current on the extraction too.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - settle_us
     - 7 µs
     - 4.10
     - 5.49
     - 2.64
   * - step_mv
     - 190 to 210 mV (project)
     - 198.7
     - 198.6
     - 197.9
   * - boost_delay_us
     - 1 µs (project)
     - 1.08
     - 2.00
     - 0.50
   * - tail_boost
     - at least 2 (project)
     - 6.68
     - 7.23
     - 4.11
   * - boost_rest_share
     - 0.05 (project)
     - 0.0004
     - 0.00001
     - 0.016

settle_us is the time to within 1 mV of the differential output 100 ns before the end of phase 2, not of the value that the step settles to. The boost comes late on the extraction, because the detect node carries 22 fF of wiring, so boost_delay stays open (see Design failures).

Known limits
------------

- The summing nodes, the folding nodes, the tail and node T are over their wiring goals.
- Magic extracts the TopMetal1 over each MIM as 43 aF/µm² of extra top-to-bottom capacitance besides the cap_cmim device (1.1 fF on a 50 fF unit), which adds to every unit alike.
- The mismatch-free offset reads 0.21 mV on the extraction (0.03 mV on the schematic). A slot between the rn and lp tracks took it down from 0.47 mV.
