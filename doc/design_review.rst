Design review
=============

The plan was reviewed before design work against the specification, by hand calculation and without simulation. Each finding below gives the failing case, its severity, the fix taken into the plan, and the test or run that covers it. A test named as "not built yet" is listed in signoff/pending until it exists.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A sign-only search ends just below the zero crossing, up to a whole step from the best code (offset +3.05 mV ends at code 19)
     - serious
     - After the six decisions the next code up is measured too and the smaller mean kept, and three words are dropped after each code change
     - trim_search_error row and a unit test at 0.8 of a step (not built yet)
   * - R2
     - A 1.14 µm square cap_cmim breaks the 1.30 µm² area rule, and Magic clamps it to 2 µm
     - serious
     - Cu is 1.14 µm by 1.15 µm, drawn with wmin and lmin of 1.14
     - drc and lvs of int1, and the trim step taken from the block run (not built yet)
   * - R3
     - Phase margin was checked in phase 2 only, and OTA2 in phase 1 has about a quarter of its phase-2 load
     - serious
     - ota_ac measures both phases of both stages, differential and common mode
     - ota_phase_margin and ota_cm_phase_margin at stage 1 and 2, phase 1 and 2 (not built yet)
   * - R4
     - The settling budget left out 130 fF of input-pair gate capacitance
     - serious
     - Cp of 130 fF in the budget, resting tail of 6 ib, trim coupled through Ca
     - int1_settling at every corner and the crossing runs (not built yet)
   * - R5
     - A trim array directly on the Cs1 right plate multiplies OTA offset and noise by 1.7
     - serious
     - The array couples through Ca of 20 fF, with node T reset in phase 1
     - model_sndr, offset_untrimmed and the trimmed rows (not built yet)
   * - R6
     - The detector passes 0.39 of its tail at rest, the boost mirror takes 6 µs to turn on, and a boost of the tail alone starves the cascodes
     - moderate
     - Replica subtraction, a standing boost current, boost into tail, sinks and cascode loads together
     - supply_current and the tail-current figures of int1_step (not built yet)
   * - R7
     - A 256-cycle mean moves in 0.78 % steps, so model and transistors can differ by 1.56 % on quantization alone
     - moderate
     - The model runs without noise from the transistor run's state at cycle 64
     - model_agreement (not built yet)
   * - R8
     - CI would take about 44 minutes
     - moderate
     - Offset benches fit the drift over 16 cycles, and the modulator holds its step near 100 ns between edges
     - CI run time, recorded beside the results table (not built yet)
   * - R9
     - The taps of a 400 kOhm string reach 133 kOhm at the slow corner
     - minor
     - The string is 300 kOhm (16 units of 18.75 kOhm)
     - cells/refdiv.spice
   * - R10
     - Non-overlap and delayed-phase lag were separate minimums
     - minor
     - The non-overlap loop closes through p1d and p2d
     - clock generator bench (not built yet)
   * - R11
     - bias_startup did not say which current it reads
     - minor
     - It reads the current that bias sources into ib1
     - bias_startup (not built yet)
   * - R12
     - The output top is 0.81 V, and OTA2 clips at -1 dBFS
     - minor
     - None needed, no row is set at -1 dBFS
     - none
   * - R13
     - PMOS common-mode sensing leaves under 0.1 V for its tail at 1.08 V
     - minor
     - NMOS common-mode sensing
     - ota_cm_phase_margin and dc_mean at the slow corner (not built yet)
   * - R14
     - Mismatch of the tap segment moves the trim step
     - minor
     - The segment between vtrp and vtrn is two rhigh units of 13.8 µm², 27.6 µm² in all
     - cells/refdiv.spice
