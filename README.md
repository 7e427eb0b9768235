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

Every figure below is from schematic simulation, made by the runs named in the last column. The slow corner is ss, 1.08 V, 0 °C with wcs passives, and the fast corner ff, 1.32 V, 70 °C with bcs passives. Rows marked "project" are the project's own limits, the others are the specification's.

| Row | Limit | tt | slow | fast | Status | Run |
|---|---|---|---|---|---|---|
| dc_mean_tt, dc_mean: 256-cycle mean error at half scale | 1 % FS at tt, 2 % FS at every corner | 0.00 | 0.00 | 0.00 | met | modulator_dc (G) |
| supply_current: analog supply current | 500 nA at tt | 328.1 | (210.6, no limit) | (749.3, no limit) | met | modulator_dc (G) |
| int1_settling: 200 mV step to 1 mV | 7 µs | 3.11 | 4.85 | 1.70 | met | int1_step (F) |
| ota_gain, worst of two stages and phases | 50 dB | 58.7 | 59.0 | 55.9 | met | ota_ac (A) |
| ota_phase_margin, worst | 60° | 82.2 | 82.7 | 82.0 | met | ota_ac (A) |
| ota_cm_phase_margin, worst | 60° | 66.2 | 73.1 | 74.6 | met | ota_ac (A) |
| bias_startup, worst of 1 µs, 1 ms, 1 s ramps | 5 nA | 9.99 | 6.71 | 18.5 | met | bias_start (A) |
| bias_restart after brown-outs to 0.1, 0.2 and 0.3 V | 5 nA | 9.99 | 6.71 | | met | bias_start (E) |
| bias_dip: ib1 in the 0.1 V brown-out (project) | 0.1 nA | 0.041 | 0.0038 | | met | bias_start (E) |
| offset_untrimmed, 10 seeds at tt | ±6 mV | -5.95 to 1.26 | | | met | int1_offset (A) |
| trim_step (project) | 0.225 to 0.275 mV | 0.261 | | | met | int1_trim (E) |
| trim_low_end, code 0 (project) | at most -8.0 mV | -8.42 | | | met | int1_trim (E) |
| trim_high_end, code 63 (project) | at least +7.75 mV | +8.04 | | | met | int1_trim (E) |
| step_size (project) | 190 to 210 mV | 199.6 | 199.6 | 199.4 | met | int1_step (F) |
| boost_delay (project) | 1 µs | 0.46 | 0.83 | 0.17 | met | int1_step (F) |
| tail_rest_ratio (project) | 1.1 | 0.92 | 0.90 | 1.00 | met | int1_step (F) |
| tail_boost (project) | at least 2 | 2.53 | 2.47 | 2.33 | met | int1_step (F) |
| tail_return (project) | 1.2 | 1.01 | 1.03 | 1.00 | met | int1_step (F) |
| startup_share (project) | 0.2 | 3e-6 | 5e-9 | 9e-4 | met | bias_start (A) |
| ib1_error (project) | ±10 % | -0.01 | -0.005 | 0.26 | met | bias_start (A) |
| clock_nonoverlap (project) | 10 ns | 31.0 | 44.9 | 21.6 | met | clockgen_tran (E) |
| clock_lag (project) | 10 ns | 30.3 | 43.5 | 21.2 | met | clockgen_tran (E) |
| clock_select (project) | 0 errors | 0 | 0 | 0 | met | clockgen_tran (E) |
| comparator_resolve on 1 mV (project) | 100 ns | 1.13 | 2.08 | 0.76 | met | comparator_tran (E) |
| comparator_decisions (project) | 0 errors | 0 | 0 | 0 | met | comparator_tran (E) |

Run A is `signoff run signoff/fortrim.toml` on commit 78e7e30, and run D the whole of CI on commit 04ef9d7, both on the first build's benches. Runs E and F are `signoff sim signoff/fortrim.toml BENCH --corner C` on the present cells. Run E covers bias_start at tt (ib1 9.99 nA, bias_dip 0.041 nA) and at the slow corner with the 0.1 V brown-out (commit 21e6664), clockgen_tran and comparator_tran at every corner with the counted loads (commit 4a219ae, before the edge breakpoints, which moved the tt non-overlap by 0.08 ns), and int1_trim at tt (commit 00b3d83, whose cells differ from the present ones only in the estimated wire loads). Run F is int1_step at every corner on commit b141f83. Run G is modulator_dc at each corner on commit b141f83 (the 320-cycle deck at trtol = 1), each corner run by `signoff sim` in its own copy of the tree: all 320 cycles ran through with a bitstream mean of exactly 0.5 at every corner, the same figures as run D. The bias_restart figures at the fast corner and at the 0.2 V and 0.3 V depths were not rerun after the brown-out change, so those cells are left empty. The offset spread of ten seeds is wider than the plan's 2 mV sigma for the OTA, and sample 1 sits 0.05 mV inside the limit. The OTA repairs of the design review (R20 to R22), which are meant to narrow that spread, are not in this build.

The first integrator and its OTA are drawn (layout/int1.tcl and layout/ota.tcl, `make layout`), and a run of their drawn configurations on commit 45816f8 passed drc, lvs and pex, with ota_gain on the extracted OTA from 56.0 to 59.5 dB. That run needed the schematics without their estimated wire loads, which the models configuration still simulates, and on the extraction int1 settles in 7.23 µs at tt and 7.60 µs at the slow corner, over the 7 µs limit, because each summing node carries about 190 fF of bus wiring. So the drawn configurations have no layout key yet, and no extracted figure is claimed here. doc/layout.rst describes the drawing.

## Run time

The budgets are CPU time on one thread: modulator_dc at most 40 minutes a corner, int1_offset at most 90 s a seed, int1_step at most 3 minutes a corner, and the whole of CI under 75 minutes of wall time on 8 cores. .ci/run prints each bench's CPU time from the ngspice logs (fortrim/runtimes.py) and the run's wall and CPU time at its end.

| Bench | Budget | Best time | Run |
|---|---|---|---|
| modulator_dc, a corner | 40 min | 62 min (320 cycles at trtol = 1); 83 to 84 min in run G, with about 15 runs sharing 8 cores | D, G |
| int1_offset, a seed | 90 s | 123 to 127 s (seeds 1 to 3, tt) | signoff sim on commit 3acfb7d, loaded machine |
| int1_step, a corner | 3 min | 2.0 to 2.3 min (tt, slow, fast) | signoff sim on commit 3acfb7d, loaded machine |

modulator_dc is still over its budget. A shorter deck (40 settling cycles, a 300 ns largest step, edge breakpoints and a pivot threshold of 0.1) cut the Newton iterations from about 3,700 to 3,030 a cycle and the cycles from 320 to 296, which extrapolates to about 46 minutes a corner on the machine of run D, but in the whole of CI it stopped with 'timestep too small' at tt and at the slow corner (doc/failures.rst), so the deck is back at 320 cycles and trtol = 1. Those stops come from a runaway Newton iterate that ngspice retries from once it has reached NaN, and no deck option can guard against it (doc/failures.rst). In a 645 µs run at tt the deck at the default trtol, with the runaway reset by a diagnostic library, took 21 % less CPU time than at trtol = 1, a saving that needs that guard in ngspice itself. About 89 % of its time is the PSP model's evaluation. int1_offset and int1_step were cut from about 380 s and 210 s by a 120 µs hold, an offset fitted over cycles 4 to 8 and the comparator left out of their chains. int1_offset still misses its 90 s, because stopping at cycle 6 would move seed 2 by 0.036 mV against the 0.05 mV that the shortened bench may differ from the first one. In run F, with the machine loaded by 15 ngspice runs on 8 cores, int1_step took 246 to 262 s a corner. The whole of CI has not been run on the present commit, so its wall and CPU times are not recorded yet. On commit 00b3d83 it was stopped after 25 minutes, once modulator_dc had stopped at tt and at the slow corner. int1_trim prints the analysis time of each of its two runs, and the run-time report takes the last, so it shows about half of that bench's CPU time.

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
| Bitstream mean, run-time report and mismatch summary | fortrim/ |
| Magic layout scripts and their picture renderer | layout/, doc/layout.rst |
| Sign-off configurations, locked limits and the pending list | signoff/ |
| Design review findings | doc/design_review.rst |
| Departures from the plan | doc/architecture.rst |
| Design failures, with cause and fix | doc/failures.rst |
| Planted faults | tests/faults/ |
| Diagnostic aid that traps the first NaN of a model in ngspice (not used by CI) | tools/fpetrap.c |

## Not built yet

The real-number SystemVerilog model, the trim search and the sinc3 decimator with its flow are not built. The OTA repairs of the design review (R20 to R22), the noise bench int1_noise and the 100-seed mismatch sweep are not in this build. The drawn int1 and OTA are not yet judged in CI. Their rows and items stand in signoff/pending with their reasons, and no figure is given for them here.
