Design review
=============

The plan was reviewed before design work against the specification, by hand calculation and without simulation. Each finding below gives the failing case, its severity, the fix taken into the plan, and the test or run that covers it.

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
     - trim_search_error over 10 samples in trim_search (0 mV on every sample, runs S and T) and the unit test at 0.8 of a step in tests/test_trim.py
   * - R2
     - A 1.14 µm square cap_cmim breaks the 1.30 µm² area rule, and Magic clamps it to 2 µm
     - serious
     - Cu is 1.14 µm by 1.15 µm (2.15 fF). The layout script paints each trim unit by hand (mimcapcontact over the whole MIM, a Metal5 bottom plate and a TopMetal1 pad), because Magic's generator clamps the side to 2 µm and below about 1.54 µm leaves no MIM via
     - drc and lvs of the drawn int1 in signoff/int1.toml, and the trim step and range in int1_trim on its extraction
   * - R3
     - Phase margin was checked in phase 2 only, and OTA2 in phase 1 has about a quarter of its phase-2 load
     - serious
     - ota_ac measures both phases of both stages, differential and common mode
     - ota_phase_margin and ota_cm_phase_margin at stage 1 and 2, phase 1 and 2, in ota_ac on the schematic (extracted once the OTA is drawn)
   * - R4
     - The settling budget left out 130 fF of input-pair gate capacitance
     - serious
     - Cp of 130 fF in the budget, resting tail of 6 ib, trim coupled through Ca
     - int1_settling at every corner in int1_step (the crossing runs are not made yet)
   * - R5
     - A trim array directly on the Cs1 right plate multiplies OTA offset and noise by 1.7
     - serious
     - The array couples through Ca of 20 fF, with node T reset in phase 1
     - offset_untrimmed in int1_offset, model_sndr at the slow corner, and the trimmed rows at 0 °C and 70 °C in trim_search
   * - R6
     - The detector passes 0.39 of its tail at rest, the boost mirror takes 6 µs to turn on, and a boost of the tail alone starves the cascodes
     - moderate
     - Replica subtraction, a standing boost current, boost into tail, sinks and cascode loads together
     - supply_current, and the tail-current figures of int1_step with their rows tail_rest_ratio, tail_boost and tail_return
   * - R7
     - A 256-cycle mean moves in 0.78 % steps, so model and transistors can differ by 1.56 % on quantization alone
     - moderate
     - The model runs without noise from the transistor run's state at cycle 64
     - model_agreement at every corner in modulator_dc (0.00 % of full scale in run S; 0.00 % at the slow and fast corners and 0.78 % at tt in run T)
   * - R8
     - CI would take about 44 minutes
     - moderate
     - Offset benches fit the drift over 16 cycles, and the modulator holds its step near 100 ns between edges
     - the CPU times recorded beside the results table in README.md
   * - R9
     - The taps of a 400 kOhm string reach 133 kOhm at the slow corner
     - minor
     - The string is 300 kOhm (16 units of 18.75 kOhm)
     - cells/refdiv.spice
   * - R10
     - Non-overlap and delayed-phase lag were separate minimums
     - minor
     - The non-overlap loop closes through p1d and p2d
     - clock_nonoverlap and clock_lag in clockgen_tran at every corner
   * - R11
     - bias_startup did not say which current it reads
     - minor
     - It reads the current that bias sources into ib1
     - bias_startup and bias_restart in bias_start, which read the current into ib1
   * - R12
     - The output top is 0.81 V, and OTA2 clips at -1 dBFS
     - minor
     - None needed, no row is set at -1 dBFS
     - none
   * - R13
     - PMOS common-mode sensing leaves under 0.1 V for its tail at 1.08 V
     - minor
     - NMOS common-mode sensing
     - ota_cm_phase_margin and dc_mean at the slow corner
   * - R14
     - Mismatch of the tap segment moves the trim step
     - minor
     - The segment between vtrp and vtrn is two rhigh units of 13.8 µm², 27.6 µm² in all
     - cells/refdiv.spice
   * - R15
     - The trimmed offset and the phase margins were judged on schematics only, while 1 fF of stray from the t5 bottom-plate net to a Cs1 right plate adds about 1 mV to the t5 step
     - serious
     - The trimmed-offset and phase-margin rows are judged in signoff/fortrim.toml, which gives the drawn int1 and ota their layout keys, so those rows run on the extracted netlists, and the layout routes the trim bottom-plate nets away from the Cs1 right-plate nodes
     - offset_trimmed, offset_trimmed_temp, offset_trimmed_supply, ota_phase_margin and ota_cm_phase_margin in signoff/fortrim.toml, which gives int1 and ota their layout keys, so these rows and every other bench on int1 and the OTA run on the extraction
   * - R16
     - A 1 ms ramp drives 1.2 nA of displacement current into a 1 pF core and starts it without help, and a capacitor-timed start-up stays off after a brown-out
     - serious
     - The start-up senses the dead state at DC and holds no capacitor, and bias_start ramps over 1 µs, 1 ms and 1 s and restarts from 1 ms brown-outs to 0.1 V, 0.2 V and 0.3 V
     - bias_startup and bias_restart at every corner, ramp and brown-out depth
   * - R17
     - A dead boost or one that leaks at rest passes settling, current and offset, because the unboosted weak-inversion pair needs about 7 µs at the slow corner
     - moderate
     - int1_step reads the OTA1 tail current at rest, at its peak in the kicked phase and at the end of that phase
     - tail_boost and tail_return at every corner, with int1_settling and supply_current
   * - R18
     - A resting tail taken from the running loop already holds any standing boost, so a replica 20 % short leaves the OTAs 23 % over design with every row passing
     - moderate
     - int1_step holds the clock in phase 1 for 200 µs before the first edge and takes the resting tail there, against 6 times the ib1 of the same run
     - tail_rest_ratio at every corner
   * - R19
     - A leak-driven start-up sized at typical grows about 27 times at the fast corner and keeps injecting into the core while ib1 still reads over 5 nA
     - moderate
     - bias_start prints the start-up's own current over ib1 and ib1 against the core alone started by .ic
     - startup_share and ib1_error at every corner
   * - R20
     - The folding sinks carry 5 ib against about 2.75 ib in each input device, so their mismatch and noise reach the input about 1.8 times larger; σ of the untrimmed offset measured 2.3 mV over 17 seeds, and noise left 0.5 to 2 dB on the 68 dB row
     - serious
     - Sinks of 240 µm² as ten stacks of two bias units, boost devices without current at rest (the boost node is held at vdd), σ ≤ 1.5 mV over 100 seeds as the design target. The common-mode-controlled loads are 3 µm long, with a sense diode of three load units so that the common-mode margin holds (R29). On the schematic at tt the ten fixed seeds read -0.75 to +4.43 mV (mean 1.00 mV, σ 1.43 mV) and the mismatch-free offset -0.03 mV
     - offset_untrimmed on 10 seeds, the project row offset_nomismatch (at most 0.3 mV, tt), and the 100-sample `make mismatch` (mean -0.003 mV, σ 1.43 mV, worst +4.43 mV on the schematic before the common-mode sense gained its source diodes; mean +0.241 mV, σ 1.69 mV, worst +4.41 mV on the joined extraction of commit b9b7c32, over the 1.5 mV design target, Design failures, Untrimmed spread on the extraction). The .noise bench int1_noise reads 38.9 µV at the slow corner on the extraction, against 40 µV
   * - R21
     - The common-mode sense pairs have a linear range near ±35 mV, while int1's outputs swing ±136 mV a side at the -6 dBFS peak, so the output common mode can move by about 57 mV
     - moderate
     - Not closed. A sense of two offset pairs a side with two diodes in each source (common-mode gain within 3 % to ±0.135 V) and a slow integrator that trims a share of the load current met the row on the earlier OTA, but lost its balance on the repaired one (doc/failures.rst), so the cells keep the earlier sense
     - ota_cm_error in ota_cm, differential output held at 0.27 V, at most 20 mV for both stages at every corner
   * - R22
     - The replica sink takes 0.48 ib against the detector's 0.40 ib, a 20 % margin, while 1 µm² detector devices and unequal mirrors give the ratio a σ near 7 %
     - moderate
     - Detector and replica of identical 4 µm² PMOS units, four against one in each pair, tails of one and of two series bias units, and a replica mirror of eight 4.2 µm² units against three, a 33 % margin
     - The project row tail_rest_ratio_mismatch, 10 seeds at tt and at the fast corner (at most 1.1)
   * - R23
     - The 0.3 V brown-out never stopped the core, so bias_restart read a core that had never died
     - moderate
     - bias_start drops the supply to 0.1 V, 0.2 V and 0.3 V (brownout_v), and a project row reads ib1 at the end of the 0.1 V dip
     - bias_restart at three depths and three ramps at every corner, and bias_dip (ib1 at most 0.1 nA in the 0.1 V dip)
   * - R24
     - The taps sit at ±25.0 mV and k is 0.122, so the schematic step is 0.262 mV, and the extraction's CpT lowers it
     - moderate
     - The step and range are read from a run at codes 0 and 63 and held by project rows
     - int1_trim at tt on the extraction: trim_step (0.225 to 0.275 mV), trim_low_end (at most -8.0 mV) and trim_high_end (at least +7.75 mV). The extracted node T lowered the step to 0.231 mV, so Ca is 23 fF, which gives 0.261 mV
   * - R25
     - At half scale the loop falls into a period-4 cycle, so the 256-cycle mean reads exactly 0.5 and passes a model error below about 1 % of full scale
     - moderate
     - The rows stay as the specification states them, and the model's parameters are exercised by model_sndr and the trim search
     - model_sndr and trim_search_error
   * - R26
     - modulator_dc took 62 CPU minutes a corner, int1_offset 6 a seed and int1_step 6 a corner, so the remaining rows would not fit CI
     - serious
     - model_agreement becomes a figure of modulator_dc, the trimmed rows read all five conditions in one run a seed, and int1_offset and int1_step were shortened (a 120 µs hold and an offset fitted over cycles 4 to 8); a shorter modulator_dc (40 settling cycles, 300 ns largest step) stopped in CI and was set back
     - the CPU times that .ci/run prints and the README records (modulator_dc, int1_offset and int1_step are still over their budgets)
   * - R27
     - clockgen_tran, ota_ac and comparator_tran loaded the phase lines, the OTA and the comparator inputs unlike the circuit, and step_mv and boost_delay_us had no limit
     - minor
     - clockgen_tran carries the counted switch gates (p1 6, p2 4, p1d 10, p2d 6, da and db 4 each), comparator_tran 40 fF on each input, ota_ac the loads counted from int1 and int2 in each phase with its inputs held at vcmi by inductors, and project rows hold the step and the boost delay
     - clock_nonoverlap, clock_lag, comparator_resolve, ota_gain, ota_phase_margin, ota_cm_phase_margin, step_size (190 to 210 mV) and boost_delay (at most 1 µs) at every corner
   * - R28
     - The benches stopped with 'timestep too small' at clock edges on seeds and inputs they had not met, because a PSP Newton iterate ran away and the model returned NaN
     - serious
     - Cause found: the PSP devices have no voltage limiting, so a Newton iterate can run away, and once it reaches NaN ngspice retries every shorter step from it. Resetting the runaway iterate to the last accepted solution (tools/newton_reset.c, a diagnostic) took every stop case through, but no deck option can do this, so the guard needs ngspice itself. modulator_dc keeps trtol = 1 and the other clocked benches keep the edge breakpoints
     - the stop cases of doc/failures.rst, rerun with the reset; all 100 samples of `make mismatch` ran through; modulator_dc at the slow corner stopped once more in CI on the repaired OTA and now also takes the edge breakpoints; not closed
   * - R29
     - On the first drawing, cmref carried 36 fF of wiring against 2 fF estimated, because the sense diode and the common-mode-controlled loads sat in different bands, and the extracted common-mode phase margin read 55.2 degrees at tt
     - serious
     - The loads XMPMP and XMPMN and the sense diode XMPCM are one interleaved group (X A B C C A B B C A X) above the sense pairs, so cmref is a local wire (about 19 fF). The sense tails carry 1.5 ib and the diode has as many units as each load, which raises the loop's second pole at no cost to the differential loop. XMPLP and XMPLN are interleaved with dummies (X A B B A X)
     - ota_cm_phase_margin and int1_settling on the extraction at every corner in all three configurations (the layout keys of int1 and ota)
   * - R30
     - The output common mode moves with the swing, and the model took the OTA's gain at zero output only
     - moderate
     - ota_cm prints gain_swing_db with the output held at ±0.27 V, and the model's gain term falls with the integrator's output toward that gain. The sense pairs now carry source diodes and tails built like the loads' need (Design failures, Sense out of balance at the swing), and ota_cm_error is met
     - gain_swing_db and ota_cm_error in ota_cm at every corner, model_sndr at the slow corner
   * - R31
     - tail_rest_ratio over mismatch reads the tail mirror's own mismatch, not a boost that leaks at rest
     - moderate
     - The boost devices' share of the resting tail is read from the devices that the netlist shows between vdd and the tail, found by their terminals, so the same bench reads the schematic and the extraction. Three repairs of the mirror from ib1 to the tail were run (Design failures, Resting tail over mismatch (open)); the one that met the row raised int1_noise over its limit and was dropped
     - boost_rest_share at every corner and boost_rest_share_mismatch over 10 samples at tt and fast (at most 0.05; 0.023 at worst in run T); tail_rest_ratio_mismatch stays a listed miss (1.168 at worst in run T)
   * - R32
     - The untrimmed offset moves with temperature by seed, up to -0.70 mV from 27 °C to 70 °C, against the 1 mV trimmed rows
     - moderate
     - The drift came from the sink boost devices XMNBP and XMNBN. At 3 µm by 1 µm their threshold is about 0.25 V, so with boostn near 0 V each leaked about 0.6 nA into its folding node at 27 °C and 3.4 nA at 70 °C, and their threshold mismatch became a sink mismatch that grew with temperature. With one device group at a time drawn without mismatch (seeds 1 and 4, schematic), only that group took the drift away (-0.69 to -0.07 mV and +0.57 to -0.09 mV). They and their diode XMNBD are now 0.13 µm long, which puts their threshold near 0.46 V, and the ten fixed seeds drift by -0.21 to +0.12 mV (schematic)
     - trim_search prints each seed's drift beside residual_temp_mv
   * - R33
     - The simulator's runaway iterate stopped a -6 dBFS sine at the slow corner at 3.168 ms, with trtol = 1 and the edge breakpoints
     - moderate
     - The runaway is ngspice's (a rejected step retried from the NaN iterate of an OSDI device), so it stands as a 'tool:' row with its stop cases, and tools/newton_reset.c stands in as the check. The benches keep trtol = 1 and the edge breakpoints, and the signal-path figures come from the model
     - runaway_guard in signoff/pending and doc/failures.rst
   * - R34
     - The settling row gave no reference and claimed a margin over a design target
     - minor
     - The tables and the plot caption name the output at the end of phase 2; the margin claim is withdrawn
     - int1_settling in int1_step
