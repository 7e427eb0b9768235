Layout of the first integrator
==============================

The first integrator (int1) and its OTA are drawn by two Magic Tcl scripts, layout/int1.tcl and layout/ota.tcl, from the kit's own device generators. int1 places the OTA as a subcell, so its extraction already holds the OTA. You build both with ``make layout``, which runs Magic in batch and writes build/layout/ota.gds and build/layout/int1.gds. Nothing under build/ is committed.

.. image:: int1.png

.. image:: ota.png

Floorplan
---------

Every device terminal and every capacitor tap reaches a Metal4 track through a vertical Metal3 stub, and a track runs only over the span of its own stubs. Tracks are 1 µm apart and unshielded. An empty slot is left wherever two tracks must not run side by side, and two nets whose spans never meet can share one slot. The MOS devices are the kit's sg13_lv_nmos and sg13_lv_pmos cells, one finger to a unit. A unit is moved to the right wherever one of its stubs would meet a stub of another net.

The OTA is drawn in three bands, stacked upwards. Each band has a row of units below its bus and a row above it, and each row is split into sections of one kind with their own tap strip on the side away from the bus. Every unit has its bus-side diffusion edge on one line, and its gate contact faces the bus. Drains and sources on the row's rail are tied to the tap strip in Metal1, so they need no stubs. A net that more than one band uses is joined by one Metal3 riser, placed where it clears every stub. The bands hold, from the bottom:

.. list-table::
   :header-rows: 1

   * - Band
     - Row below the bus
     - Row above the bus
   * - 1
     - reference, cascode gate bias, boost standing-current stack
     - PMOS bias, replica tails
   * - 2
     - tail (MPT, MPTB), load boost, boost mirror, PMOS loads
     - boost sinks, leak cancel, excess mirror, replica sinks
   * - 3
     - folding sinks, NMOS cascodes
     - common-mode sense, detector tails, replica and detector pairs, MPDC, input pair, PMOS cascodes

The top band sits just below int1's bus. Its ports run to columns at its right edge, where int1's stubs pick them up. Each input column stands beside the output column that it feeds back from (inn beside outp), with quiet columns between the two halves. Within a band, the nets with most terminals in the lower row take the lowest tracks, the bias nets and rails go mid-bus, and a slot separates them from the signal nets and the two halves of a differential pair.

int1 is laid out from left to right as the OTA, Cf1, the right-plate switches (sm, cm), Cs1, the input and reference switches, Ca with node T's reset switches, the P and N trim arrays, and the trim switches with the bit inverters. The summing nodes therefore end at the sm switches, rp and rn at Ca, and node T shares the slots of the summing nodes beyond them.

The OTA's device list is one table at the top of layout/ota.tcl (name, kind, drain, gate, source, total width, length, fingers), followed by the rows of its three bands. When the OTA's sizes change, you edit that table and the rows, and ``make layout`` redraws the cell. MPDC starts a section of its own in a well on detect, and every port gets a track in the top band even when none of its devices is there.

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
     - columns P N N P of eight 50 fF units, with a dummy column on each side
   * - Trim array, each side
     - 4 by 16 units in a ring of dummies, paired through the array centre, with the pairs nearest the centre taken by the lowest bits, so that every bit is common centroid

Dummies have both plates, or every terminal, on one supply, so LVS drops them as shorted devices. Each capacitor column has its plates joined and is tapped once above its top unit. An earlier array with a stub for every unit coupled sump to sumn by 272 fF through neighbouring stubs (see Design failures, Layout).

The trim unit is painted by the script, because Magic's cap_cmim generator clamps to 2 µm and leaves no MIM via below about 1.54 µm. Each unit is mimcapcontact over the whole 1.14 µm by 1.15 µm MIM, a 2.8 µm by 2.35 µm Metal5 bottom plate, and a 1.64 µm TopMetal1 pad that is part of a strip along its row. Each row's strip is tapped in a gap near the array's left end, next to Ca. The bottom-plate tracks (bp0 to bp5, bn0 to bn5, tap, tbp, tan, tbn) start at the arrays, to the right of Ca, where rp, rn and the summing nodes have ended, so no stub of a bottom plate crosses them.

Sign-off
--------

The drawn cells pass LVS only without the schematic's estimated wire loads (the Xw lines of cells/int1.spice and cells/ota.spice), and signoff/int1.toml and signoff/ota.toml hold no layout key, so these runs were made in a scratch copy of commit 5b89847 with the wire loads removed and the configurations of commit 00b3d83, which carry the key ``layout = "build/layout/{cell}.gds"``.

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
     - 182 µm by 118 µm
     - 782 µm by 182 µm

The ota column is run L5, ``signoff run signoff/ota.toml``, in which every check passed and ota_gain was met (its only failure was the pending list, which still holds ota_gain as not yet drawn). The int1 column is run L6, ``signoff run signoff/int1.toml --only drc,lvs,pex``, and ``--only faults`` for the fault row. The sizes are of the GDS that ``make layout`` wrote.

In run L5 the extracted OTA with its integrator load gave these figures from ota_ac (extracted, with the bias schematic feeding the testbench):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - gain_db, worst of stages and phases
     - 58.68
     - 59.40
     - 56.00
   * - pm_deg, worst
     - 78.42
     - 78.73
     - 79.73
   * - cm_pm_deg, worst
     - 69.71
     - 76.05
     - 75.06

Extracted wiring
----------------

These are the extracted capacitances of the nets that set int1's speed, summed over the coupling capacitors of build/extracted/*.spice that ``signoff extract`` wrote in run L6 (extracted). The int1 nets include the OTA's wiring on the same net, so sump and sumn hold the OTA's inn and inp. Two parts come with the capacitor arrays and do not shrink with the floorplan: Cf1's TopMetal1 over its bottom-plate margins puts about 14 fF between each summing node and its output, which only adds to Cf1, and node T couples to its own bit nets by about 27 fF, which adds to every trim unit alike. Both are listed apart.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - Array part (fF)
     - Wiring (fF)
     - Goal (fF)
     - Before (fF)
   * - int1 sump, sumn
     - 58.1, 53.3
     - 14.2, 13.7
     - 43.9, 39.6
     - 30
     - 241
   * - int1 outp, outn
     - 52.8, 50.5
     - 14.2, 13.7
     - 38.6, 36.8
     - 40
     - 212
   * - int1 tp, tn (node T)
     - 53.4, 62.1
     - 26.5, 27.3
     - 26.9, 34.8
     - 10
     - 84
   * - int1 rp, rn
     - 43.2, 48.6
     -
     - 43.2, 48.6
     -
     - 100
   * - ota foldp, foldn
     - 24.7, 23.8
     -
     - 24.7, 23.8
     - 20
     - 93
   * - ota tail
     - 30.6
     -
     - 30.6
     - 20
     - 124
   * - ota boost, boostn
     - 23.5, 27.2
     -
     - 23.5, 27.2
     - 20
     - 347, 151
   * - ota loadp, loadn
     - 16.8, 14.9
     -
     - 16.8, 14.9
     - 20
     - 46
   * - ota cmref
     - 24.3
     -
     - 24.3
     - 20
     - 61
   * - ota detect, excess
     - 13.8, 13.3
     -
     - 13.8, 13.3
     - 20
     - 57
   * - ota inp, inn
     - 17.1, 19.8
     -
     - 17.1, 19.8
     -
     - 166

No trim bottom-plate net has any extracted capacitance to rp, rn, sump or sumn. The OTA's inp and inn carry about 6 fF each to vdd and 4 fF to vss from the gates of the pair, detectors and replicas, which is most of what the summing nodes hold beyond Cf1's columns. Node T's wiring is mostly the dummy ring beside the outer active rows (about 18 fF to vss on tp), and tp couples to tn by 4.4 fF. tn runs over the P array to reach the N array, so the P array's bottom-plate stubs cross it and couple it to bp0 to bp5 and tbp by 1.8 fF in all, against none between tp and the N side. The trim step has not been rerun on this extraction.

Settling on the extraction
--------------------------

Run L7 is ``signoff sim signoff/int1.toml int1_step --corner tt`` and ``--corner slow`` on the same scratch copy (extracted int1 and OTA, the other blocks as schematics). The bench printed these figures before it stopped on its tail probes, so signoff records the row as not measured.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - Before (a56e6fe), tt, slow
     - Schematic tt, slow
   * - settle_us
     - 7 µs
     - 4.20
     - 6.25
     - 7.23, 7.60
     - 3.10, 4.83
   * - step_mv
     - 190 to 210 mV (project)
     - 197.0
     - 196.9
     - 197.0, 185.9
     -

The drawn integrator now meets int1_settling at both corners. At the fast corner the same bench printed settle_us 2.31 µs and step_mv 195.7. In copies of the tt deck of an earlier step of this floorplan (settle_us 4.64), removing the coupling capacitors of a group of nets gave 3.89 µs without the OTA's detector, excess, replica, leak, load and cmref nets, 3.95 µs without sump, sumn, rp and rn, 4.23 µs without the outputs, and 2.83 µs without any wiring, so the detector nodes were the largest single term. They were then moved under the detector pairs, which brought detect from 31 fF to 14 fF.

Known limits
------------

- int1_step reads the OTA tail current from @n.xdut.xota.xmpt and @n.xdut.xota.xmptb. The extracted netlist names its devices X0 and up, and XMPT is five units, so int1_settling gives no value on the drawn integrator until the bench reads the tail another way.
- The summing nodes (44 fF and 40 fF of wiring), node T (27 fF and 35 fF), the tail (31 fF) and cmref (24 fF) are still over their goals. The OTA's inputs are most of the summing-node wiring, and node T's is mostly its dummy ring.
- Magic extracts the TopMetal1 over each MIM as 43 aF/µm² of extra top-to-bottom capacitance besides the cap_cmim device (1.1 fF on a 50 fF unit), which adds to every unit alike.
