# fortrim_deltasigma

fortrim_deltasigma is a trimmed, fully differential, second-order switched-capacitor delta-sigma modulator, a hard macro for the always-on sensor ADC of a microcontroller on IHP SG13G2. It converts a 250 Hz band at a 64 kHz clock (oversampling ratio 128) on under 500 nA of analog current, from a 1.08 V to 1.32 V supply and 0 °C to 70 °C. Its first integrator uses an adaptive-bias, slew-boosted folded-cascode OTA in weak inversion, and a 6-bit capacitor trim is meant to bring the input offset under 0.3 mV.

```
    inp,inn ──10k──┐
                   ▼
    vrefp,vrefn ─► refdiv ─► vcm, vcmi, vtrp, vtrn
    clk ─► clockgen ─► p1 p1d p2 p2d da db (and complements)
      ┌────────────────────────┐   ┌──────────────┐   ┌────────────┐
      │ int1: Cs1, Cf1, trim   ├──►│ int2: Cs2,   ├──►│ comparator ├──► y
      │ array, ota (ib1)       │   │ Cd2, Cf2, ota│   │ StrongARM  │
      └────────────▲───────────┘   └──────▲───────┘   └─────┬──────┘
               t0..t5          bias ──────┘ ib2              └─► y, yb to clockgen
```

## Results

Every figure below is from schematic simulation, made by the runs named in the last column. The slow corner is ss, 1.08 V, 0 °C with wcs passives, and the fast corner ff, 1.32 V, 70 °C with bcs passives. Rows marked "project" are the project's own limits, the others are the specification's. Rows that are open stand in signoff/pending with their reasons.

| Row | Limit | tt | slow | fast | Status | Run |
|---|---|---|---|---|---|---|
| dc_mean_tt, dc_mean: 256-cycle mean error at half scale | 1 % FS at tt, 2 % FS at every corner | 0.00 | 0.78 | 0.00 | met | modulator_dc (K) |
| supply_current: analog supply current | 500 nA at tt | 314.8 | (203.0, no limit) | (744.9, no limit) | met | modulator_dc (K) |
| int1_settling: 200 mV step to 1 mV | 7 µs | 3.36 | 5.01 | 2.30 | met | int1_step (I) |
| ota_gain, worst of two stages and phases | 50 dB | 65.2 | 66.1 | 58.3 | met | ota_ac (I) |
| ota_phase_margin, worst | 60° | 81.6 | 81.6 | 82.8 | met | ota_ac (I) |
| ota_cm_phase_margin, worst | 60° | 61.9 | 66.6 | 67.8 | met | ota_ac (I) |
| bias_startup, worst of 1 µs, 1 ms, 1 s ramps | 5 nA | 9.99 | 6.71 | 18.5 | met | bias_start (I) |
| bias_restart after brown-outs to 0.1, 0.2 and 0.3 V | 5 nA | 9.99 | 6.71 | 18.5 | met | bias_start (I) |
| bias_dip: ib1 in the 0.1 V brown-out (project) | 0.1 nA | 0.042 | 0.0038 | 0.81 | open at fast | bias_start (I) |
| offset_untrimmed, 10 fixed samples at tt | ±6 mV | -0.75 to 4.43 | | | met | int1_offset (I) |
| offset_untrimmed, 100 samples at tt | (σ ≤ 1.5 mV design target) | mean -0.003, σ 1.43, worst +4.43 (sample 6) | | | all 100 ran | make mismatch (J) |
| offset_nomismatch (project) | ±0.3 mV | -0.028 | | | met | int1_offset (I) |
| int1_noise: in 250 Hz, both phases, estimate from .noise (project) | 40 µV at slow | | 45.9 | | open | int1_noise (I) |
| rhigh_noise: share of the rhigh resistors (project) | at least 1 nV | | 106.7 | | met | int1_noise (I) |
| ota_cm_error at 0.27 V differential output (project) | ±20 mV | 82.7 to 85.6 | -375 to 52.1 | -114.6 to -44.3 | open | ota_cm (I) |
| trim_step (project) | 0.225 to 0.275 mV | 0.262 | | | met | int1_trim (I) |
| trim_low_end, code 0 (project) | at most -8.0 mV | -8.40 | | | met | int1_trim (I) |
| trim_high_end, code 63 (project) | at least +7.75 mV | +8.08 | | | met | int1_trim (I) |
| step_size (project) | 190 to 210 mV | 199.8 | 199.8 | 199.5 | met | int1_step (I) |
| boost_delay (project) | 1 µs | 0.29 | 0.64 | 0.15 | met | int1_step (I) |
| tail_rest_ratio, over 5 ib1 (project) | 1.1 | 1.045 | 1.041 | 1.091 | met | int1_step (I) |
| tail_rest_ratio_mismatch, 10 samples (project) | 1.1 | 0.92 to 1.12 | | 0.97 to 1.14 | open | int1_step (I) |
| tail_boost (project) | at least 2 | 4.05 | 3.87 | 2.78 | met | int1_step (I) |
| tail_return (project) | 1.2 | 1.00 | 0.99 | 1.00 | met | int1_step (I) |
| startup_share (project) | 0.2 | 3e-6 | 5e-9 | 9e-4 | met | bias_start (I) |
| ib1_error (project) | ±10 % | -0.008 | -0.005 | 0.26 | met | bias_start (I) |
| clock_nonoverlap (project) | 10 ns | 31.0 | 44.9 | 21.7 | met | clockgen_tran (I) |
| clock_lag (project) | 10 ns | 30.4 | 43.5 | 21.2 | met | clockgen_tran (I) |
| clock_select (project) | 0 errors | 0 | 0 | 0 | met | clockgen_tran (I) |
| comparator_resolve on 1 mV (project) | 100 ns | 1.13 | 2.08 | 0.76 | met | comparator_tran (I) |
| comparator_decisions (project) | 0 errors | 0 | 0 | 0 | met | comparator_tran (I) |

Run I is the whole of CI (`bash .ci/run` in a clean clone, with an empty HOME) on commit c7c1e43, which holds the repaired OTA: folding sinks of stacked bias units (240 µm² each), a boost that carries no current at rest, and detector and replica pairs of identical units. Run J is `signoff sim signoff/fortrim.toml int1_offset --corner tt --samples 100` on the same commit, summarised by fortrim/mismatch.py. In run I, modulator_dc at the slow corner stopped with 'timestep too small' at 4.739 ms, 30 ns after a rising clock edge, and CI failed. The deck now also takes the clock-edge breakpoints (benches/edge_steps.spice) beside trtol = 1. Run K is the whole of CI in a clean clone on commit 6545bf5, which holds that deck and the same cells: every configuration ended in SIGNOFF OPEN, and modulator_dc ran all 320 cycles at every corner, with a mean error of 0.00 % FS at tt and at the fast corner and 0.78 % FS (one step of 2/256) at the slow corner. The other rows of run K read as in run I.

The first integrator and its OTA are drawn with the repaired sizes (layout/int1.tcl and layout/ota.tcl, `make layout`). In a scratch copy without the schematic's estimated wire loads, they passed drc, lvs and pex, the extracted int1 settled in 4.96 µs at tt, 6.74 µs at the slow corner and 3.17 µs at the fast corner, and the extracted OTA met ota_gain (worst 58.4 dB) but read a common-mode phase margin of 55.2° at tt, under 60°. So the drawn configurations have no layout key yet, and no extracted figure is claimed in the table. doc/layout.rst describes the drawing and its runs.

## Run time

The budgets are CPU time on one thread: modulator_dc at most 40 minutes a corner, int1_offset at most 90 s a seed, int1_step at most 3 minutes a corner, and the whole of CI under 75 minutes of wall time on 8 cores. .ci/run prints each bench's CPU time from the ngspice logs (fortrim/runtimes.py) and the run's wall and CPU time at its end.

| Bench | Budget | Time | Run |
|---|---|---|---|
| whole of CI | 75 min wall on 8 cores | 60 min wall, 226 CPU min (run K); 59 min, 215 CPU min (run I, with the mismatch sweep beside it) | K, I |
| modulator_dc, a corner | 40 min | 60.6 min at worst, 180.4 min for the three corners | K |
| int1_offset, a seed | 90 s | 72 s on average (11 runs, 13.2 CPU min), worst 76 s; 109 s on average in run I | K, I |
| int1_step, a corner | 3 min | 1.1 min on average (23 runs), worst 1.2 min | K |

modulator_dc is still over its budget, and int1_offset met its own only in run K, with no other work on the machine; in run I, beside the 100-sample sweep, it took 109 s a seed. The attempts so far are recorded in doc/failures.rst: a shorter modulator deck (40 settling cycles, a 300 ns largest step, edge breakpoints and a pivot threshold of 0.1) that stopped in CI, a 100 ns breakpoint span, vntol and chgtol settings that gave no gain, and the default trtol, which saves 21 % of the modulator's CPU time but only with a guard against the runaway Newton iterate inside ngspice (tools/newton_reset.c, a diagnostic that CI does not use). About 89 % of the modulator's time is the PSP model's evaluation. int1_offset misses its 90 s, because stopping at cycle 6 would move seed 2 by 0.036 mV against the 0.05 mV that the shortened bench may differ from the first one. int1_trim prints the analysis time of each of its two runs, and the run-time report takes the last, so it shows about half of that bench's CPU time.

## Commands

The `signoff` command is required. It is the project's sign-off tool: it runs the benches at every corner and holds each figure to its limit. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failure is on the pending list (signoff/pending), which CI prints.

| Command | What it does |
|---|---|
| `make sim-tt` | runs the whole modulator at the typical corner and prints the bitstream mean error (mean_error_pct) and the analog supply current (supply_na); it takes over an hour on one thread |
| `make test` | runs the Python tests and then `signoff run` on each configuration in signoff/ |
| `make layout` | draws the first integrator and its OTA in Magic and writes their GDS to build/layout |
| `make mismatch` | runs offset_untrimmed over 100 seeds at tt and prints the mean, sigma and worst seed (fortrim/mismatch.py) |
| `make help` | lists the targets |

`bash .ci/run` installs what CI needs (make, rsync, numpy, scipy, pytest), runs `make test`, and prints the bench and run times. It expects signoff, ngspice and Magic on the machine. The configurations in signoff/ run side by side.

## Blocks

| Cell | File | Function |
|---|---|---|
| bias | cells/bias.spice | Beta multiplier with a 5.67 MΩ rhigh resistor and a start-up that senses the dead core at DC; 10 nA into ib1, 5 nA into ib2 at tt |
| ota | cells/ota.spice | Folded-cascode OTA, PMOS input pair in weak inversion, resting tail 6 ib, offset-sized detector pairs with replica subtraction that boost tail, sinks and cascode loads together, NMOS current-summing CMFB |
| int1 | cells/int1.spice | First integrator: Cs1 200 fF, Cf1 800 fF, the trim array coupled through Ca and static trim selection |
| int2 | cells/int2.spice | Second integrator: Cs2 200 fF, Cd2 100 fF, Cf2 400 fF |
| comparator | cells/comparator.spice | StrongARM latch on p1 with a NAND set-reset latch, no static current |
| clockgen | cells/clockgen.spice | Non-overlapping phases closed through the delayed phases, DAC select |
| refdiv | cells/refdiv.spice | rhigh string for vcm, vcmi and the trim taps |
| fortrim_dsm | cells/fortrim_dsm.spice | Top level |

The start-up reads the core's PMOS gate through a sense copy against a leaker. While the core is dead, an inverter turns on a long NMOS that pulls pg down and ng up. Once the core runs, that device sits at a negative Vgs and injects femtoamperes at tt. No capacitor sets when it acts. The core keeps running through a 0.3 V brown-out, so bias_start also drops the supply to 0.1 V, where ib1 falls to a few picoamperes, and the restart from there is read by bias_restart.

## Where things live

| Topic | Place |
|---|---|
| Circuits, one block a file | cells/ |
| Benches (plain ngspice decks) | benches/ |
| Bitstream mean, noise estimate, run-time report and mismatch summary | fortrim/ |
| Magic layout scripts and their picture renderer | layout/, doc/layout.rst |
| Sign-off configurations, locked limits and the pending list | signoff/ |
| Design review findings | doc/design_review.rst |
| Departures from the plan | doc/architecture.rst |
| Design failures, with cause and fix | doc/failures.rst |
| Planted faults | tests/faults/ |
| Diagnostic aid that traps the first NaN of a model in ngspice (not used by CI) | tools/fpetrap.c |

## Not built yet

The real-number SystemVerilog model, the trim search and the sinc3 decimator with its flow are not built. The wide-range common-mode sense, the longer common-mode-controlled loads and a guard against the simulator's runaway iterate are not in this build, and the drawn int1 and OTA are not yet judged in CI. Their rows and items stand in signoff/pending with their reasons.
