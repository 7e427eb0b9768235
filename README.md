# fortrim_deltasigma

fortrim_deltasigma is a trimmed, fully differential, second-order switched-capacitor delta-sigma modulator, a hard macro for the always-on sensor ADC of a microcontroller on IHP SG13G2. It converts a 250 Hz band at a 64 kHz clock (oversampling ratio 128) on under 500 nA of analog current, from a 1.08 V to 1.32 V supply and 0 °C to 70 °C. Its first integrator uses an adaptive-bias, slew-boosted folded-cascode OTA in weak inversion, and a 6-bit capacitor trim brings the input offset under 0.3 mV (0.17 mV at worst over the ten fixed samples on the extraction, run S).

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

The first integrator and its OTA are drawn (layout/int1.tcl and layout/ota.tcl), and every row on them runs on their extraction: the three configurations in signoff/ give int1 and ota the layout key `build/layout/{cell}.gds`, which `make test` draws first. The bias, comparator, clock generator, divider and the second integrator's capacitors stay schematics with estimated wire loads. signoff's tables in the models configuration call these runs "schematic" because those blocks are, while the cells.spice of each run holds int1 and ota "extracted by Magic". The model rows come from the real-number model with its parameters from block runs on the same netlists.

The slow corner is ss, 1.08 V, 0 °C with wcs passives, and the fast corner ff, 1.32 V, 70 °C with bcs passives. Rows marked "project" are the project's own limits, the others are the specification's. Rows that are open stand in signoff/pending with their reasons. Run S is the whole of CI (`bash .ci/run` in a clean clone with shared/ beside it and an empty HOME) on commit 129906b. doc/datasheet.rst holds the same rows with their minimum, typical and maximum.

| Row | Limit | tt | slow | fast | Status | Run |
|---|---|---|---|---|---|---|
| dc_mean_tt, dc_mean: 256-cycle mean error at half scale (extracted int1) | 1 % FS at tt, 2 % FS at every corner | 0.00 | 0.00 | 0.00 | met | modulator_dc (S) |
| supply_current (extracted int1) | 500 nA at tt | 453.5 | (311.7, no limit) | (915.9, no limit) | met | modulator_dc (S) |
| model_agreement: model against transistors, same 256 cycles | 1 % FS | 0.00 | 0.00 | 0.00 | met | modulator_dc (S) |
| int1_settling: 200 mV step to 1 mV (extracted) | 7 µs | 4.10 | 5.49 | 2.64 | met | int1_step (S) |
| ota_gain, worst of stages and phases (extracted) | 50 dB | 65.6 | 66.4 | 62.2 | met | ota_ac (S) |
| ota_phase_margin, worst (extracted) | 60° | 75.6 | 75.4 | 76.6 | met | ota_ac (S) |
| ota_cm_phase_margin, worst (extracted) | 60° | 64.9 | 67.1 | 62.9 | met | ota_ac (S) |
| bias_startup, worst of 1 µs, 1 ms, 1 s ramps | 5 nA | 9.99 | 6.71 | 18.5 | met | bias_start (S) |
| bias_restart after brown-outs to 0.1, 0.2 and 0.3 V | 5 nA | 9.99 | 6.71 | 18.5 | met | bias_start (S) |
| offset_untrimmed, 10 fixed samples at tt (extracted) | ±6 mV | -3.01 to +2.55 | | | met | int1_offset (S) |
| offset_trimmed at 27 °C and 1.2 V, 10 samples (extracted) | 0.3 mV | 0.003 to 0.170 | | | met | trim_search (S) |
| offset_trimmed_temp, 0 °C and 70 °C, 10 samples (extracted) | 1 mV | 0.119 to 0.898 | | | met | trim_search (S) |
| offset_trimmed_supply, 1.08 V and 1.32 V, 10 samples (extracted) | 1 mV | 0.060 to 0.480 | | | met | trim_search (S) |
| trim_search_error, 10 samples (model) | 0.125 mV | 0.000 | | | met | trim_search (S) |
| offset_trimmed_stretch (extracted) | 0.2 mV, stretch | 0.003 to 0.170 | | | met | trim_search (S) |
| model_sndr at -6 dBFS in 250 Hz (model) | 68 dB at slow, 76 dB stretch | | 71.83 | | met, stretch missed | model_sndr (S) |
| decimator_bench, decimator_reset (RTL) | 0 failures, 0 unknown outputs | 0, 0 | | | met | decimator_tb (S) |
| decimator setup and hold slack, 5 % derate (routed) | at least 0 | slow: 4684.3 and 0.415 ns; fast: 4686.2 and 0.174 ns | | | met | decimator_flow (S) |
| decimator_route (routed) | 0 violations | 0 | | | met | decimator_flow (S) |
| offset_nomismatch (project, extracted) | ±0.3 mV | 0.213 | | | met | int1_offset (S) |
| int1_noise: in 250 Hz, both phases, estimate from .noise (project, extracted) | 40 µV at slow | | 38.9 | | met | int1_noise (S) |
| rhigh_noise: share of the rhigh resistors (project) | at least 1 nV | | 33.8 | | met | int1_noise (S) |
| ota_cm_error at 0.27 V differential output (project, extracted) | ±20 mV | 103 to 105 | 108 to 110 | 80 to 85 | open | ota_cm (S) |
| gain_swing_db at ±0.27 V, stage 1 and 2 (extracted, no limit) | | 68.0, 68.7 | 61.7, 64.6 | 64.5, 64.0 | printed | ota_cm (S) |
| trim_step (project, extracted) | 0.225 to 0.275 mV | 0.261 | | | met | int1_trim (S) |
| trim_low_end, code 0 (project, extracted) | at most -8.0 mV | -8.27 | | | met | int1_trim (S) |
| trim_high_end, code 63 (project, extracted) | at least +7.75 mV | +8.18 | | | met | int1_trim (S) |
| step_size (project, extracted) | 190 to 210 mV | 198.7 | 198.6 | 197.9 | met | int1_step (S) |
| boost_delay (project, extracted) | 1 µs | 1.08 | 2.00 | 0.50 | open | int1_step (S) |
| tail_rest_ratio, over 5 ib1 (project, extracted) | 1.1 | 1.046 | 1.041 | 1.090 | met | int1_step (S) |
| tail_rest_ratio_mismatch, 10 samples (project, extracted) | 1.1 | 0.966 to 1.136 | | 1.012 to 1.160 | open | int1_step (S) |
| tail_boost (project, extracted) | at least 2 | 6.68 | 7.23 | 4.11 | met | int1_step (S) |
| tail_return (project, extracted) | 1.2 | 0.99 | 0.98 | 1.00 | met | int1_step (S) |
| boost_rest_share (project, extracted) | 0.05 | 0.0004 | 0.00001 | 0.016 | met | int1_step (S) |
| boost_rest_share_mismatch, 10 samples (project, extracted) | 0.05 | 0.0003 to 0.0007 | | 0.011 to 0.031 | met | int1_step (S) |
| startup_share (project) | 0.2 | 3e-6 | 5e-9 | 9e-4 | met | bias_start (S) |
| ib1_error (project) | ±10 % | -0.008 | -0.005 | 0.26 | met | bias_start (S) |
| bias_dip: ib1 in the 0.1 V brown-out (project) | 0.1 nA | 0.041 | 0.0038 | 0.81 | open at fast | bias_start (S) |
| clock_nonoverlap (project) | 10 ns | 31.0 | 44.9 | 21.6 | met | clockgen_tran (S) |
| clock_lag (project) | 10 ns | 30.4 | 43.5 | 21.1 | met | clockgen_tran (S) |
| clock_select (project) | 0 errors | 0 | 0 | 0 | met | clockgen_tran (S) |
| comparator_resolve on 1 mV (project) | 100 ns | 1.13 | 2.08 | 0.76 | met | comparator_tran (S) |
| comparator_decisions (project) | 0 errors | 0 | 0 | 0 | met | comparator_tran (S) |

On the extraction the first integrator settles with 1.51 µs of margin at the slow corner (22 % of the 7 µs row, against a design target of 10 %). Each trim_search sample prints its drift, the offset at 0 °C and at 70 °C less that at 27 °C at the code found: on the extraction, from 27 °C to 70 °C it is -0.38 to +0.05 mV over the ten samples, within the ±0.4 mV design target, and from 27 °C to 0 °C -0.07 to +0.73 mV (sample 2, whose residual at 0 °C is the worst, 0.90 mV). The drift on the schematic, in copies of int1_offset at tt with only the temperature changed, is -0.21 to +0.12 mV from 27 °C to 70 °C over the ten seeds, since the sink boost devices are drawn at the minimum length (doc/failures.rst). In signoff/int1.toml and signoff/ota.toml, the drawn cells pass drc, lvs and pex, int1_settling and ota_gain are met at every corner, and the layout fault trim_unit_wrong_bit is caught by lvs; both end in SIGNOFF PASS in run S.

## Run time

The budgets are CPU time on one thread: modulator_dc at most 40 minutes a corner with its block runs within 8 minutes more, int1_offset at most 90 s a seed, int1_step at most 3 minutes a corner, trim_search at most 10 minutes a seed, and the whole of CI under 75 minutes of wall time on 8 cores. .ci/run prints each bench's CPU time from the ngspice logs (fortrim/runtimes.py, which adds up every ngspice log of a command bench's run) and the run's wall and CPU time at its end.

| Bench | Budget | Time in run S | Run |
|---|---|---|---|
| whole of CI | 75 min wall on 8 cores | 108 min wall, 544 CPU min | S |
| modulator_dc, a corner | 40 min, and 8 min more for its block runs | 93.2 to 99.4 min for the transistor deck (schematic, run K: 60.6), 7.3 to 8.0 min for the block runs; 326.8 min for the three corners | S |
| int1_offset, a seed | 90 s | 118 to 189 s on the extraction (28.1 CPU min for 11 runs) | S |
| int1_step, a corner | 3 min | 2.2 min on average (23 runs), worst 3.5 min | S |
| trim_search, a seed | 10 min | 12.3 to 14.2 min (135.6 CPU min for 10 seeds) | S |
| model_sndr, slow corner | | 7.7 min, nearly all of it block runs | S |

The whole of CI and four of the benches are over their budgets, and modulator_dc's transistor deck sets CI's wall time. On the extraction it takes about 60 % more CPU time than on the schematic, because the drawn int1 carries its dummies, its extracted capacitors and more than 270 devices against 215. The attempts on modulator_dc are recorded in doc/failures.rst: a shorter deck (40 settling cycles, a 300 ns largest step, edge breakpoints and a pivot threshold of 0.1) that stopped in CI, a 100 ns breakpoint span, vntol and chgtol settings that gave no gain, and the default trtol, which saves 21 % of the CPU time but only with a guard against the runaway Newton iterate inside ngspice (tools/newton_reset.c, a diagnostic that CI does not use). About 89 % of the modulator's time is the PSP model's evaluation. int1_offset and trim_search, whose runs are the same int1 deck, follow the extraction's cost too, and each trim_search seed runs that deck seven times. In run S the three modulator corners, the 10 trim_search seeds and the 20 int1_step samples ran side by side, and the session's plot runs used up to two cores beside them for part of the run. Run S took 108 minutes of CI's 120, so a machine slower than this one may not finish CI in time.

## Commands

The `signoff` command is required. It is the project's sign-off tool: it runs the benches at every corner and holds each figure to its limit. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failure is on the pending list (signoff/pending), which CI prints.

| Command | What it does |
|---|---|
| `make test` | runs the Python tests, draws the cells, and then `signoff run` on each configuration in signoff/ |
| `make layout` | draws the first integrator and its OTA in Magic and writes their GDS to build/layout |
| `make sim-tt` | runs the whole modulator at the typical corner with its block runs and the model, and prints mean_error_pct, supply_na and agreement_pct; it takes over an hour on one thread |
| `make mismatch` | runs offset_untrimmed over 100 seeds at tt and prints the mean, sigma and worst seed (fortrim/mismatch.py) |
| `make trim` | runs the trim search over the 10 fixed seeds at tt |
| `make sndr-sweep` | runs the block decks and the model at tt and slow from -80 dBFS to 0 dBFS and writes build/sndr_sweep.csv |
| `make decimator` | runs the decimator testbench around the model in Icarus |
| `make decimator-flow` | takes the decimator through the stock OpenROAD flow, results in build/decimator_flow |
| `make plots` | reruns the model sweep, the trim curve and the slow int1_step, and redraws the datasheet's plots in doc/ |
| `make help` | lists the targets |

`bash .ci/run` installs what CI needs (make, rsync, Icarus, numpy, scipy, pytest, matplotlib), runs `make test`, and prints the bench and run times. It expects signoff, ngspice, Magic, OpenROAD and Yosys on the machine, with $PDK_ROOT and $FLOW_HOME set. The configurations in signoff/ run side by side.

## Blocks

| Cell | File | Function |
|---|---|---|
| bias | cells/bias.spice | Beta multiplier with a 5.67 MΩ rhigh resistor and a start-up that senses the dead core at DC; 10 nA into ib1, 5 nA into ib2 at tt |
| ota | cells/ota.spice | Folded-cascode OTA, PMOS input pair in weak inversion, resting tail 5 ib, offset-sized detector pairs with replica subtraction that boost tail, sinks and cascode loads together, NMOS current-summing CMFB; drawn by layout/ota.tcl |
| int1 | cells/int1.spice | First integrator: Cs1 200 fF, Cf1 800 fF, the trim array coupled through a 23 fF Ca and static trim selection; drawn by layout/int1.tcl |
| int2 | cells/int2.spice | Second integrator: Cs2 200 fF, Cd2 100 fF, Cf2 400 fF |
| comparator | cells/comparator.spice | StrongARM latch on p1 with a NAND set-reset latch, no static current |
| clockgen | cells/clockgen.spice | Non-overlapping phases closed through the delayed phases, DAC select |
| refdiv | cells/refdiv.spice | rhigh string for vcm, vcmi and the trim taps |
| fortrim_dsm | cells/fortrim_dsm.spice | Top level |
| model | model/fortrim_dsm_model.sv | Real-number SystemVerilog model of the modulator |
| sinc3_dec | rtl/sinc3_dec.sv | sinc3 decimator by 128, 22-bit words |

The start-up reads the core's PMOS gate through a sense copy against a leaker. While the core is dead, an inverter turns on a long NMOS that pulls pg down and ng up. Once the core runs, that device sits at a negative Vgs and injects femtoamperes at tt. No capacitor sets when it acts. The core keeps running through a 0.3 V brown-out, so bias_start also drops the supply to 0.1 V, where ib1 falls to a few picoamperes, and the restart from there is read by bias_restart.

## Where things live

| Topic | Place |
|---|---|
| Datasheet | doc/datasheet.rst |
| Circuits, one block a file | cells/ |
| Benches (ngspice decks and their command scripts) | benches/, fortrim/ |
| Real-number model and its testbenches | model/, fortrim/model.py, fortrim/model_sndr.py |
| SNDR, bitstream mean, noise estimate, run-time report, mismatch summary and plots | fortrim/ |
| Trim search, model words and the trim_search bench | fortrim/trim.py, fortrim/trim_words.py, fortrim/trim_search.py, doc/trim.rst |
| Decimator, its testbench and its flow | rtl/, benches/decimator_tb.sh, flow/ |
| Magic layout scripts and their picture renderer | layout/, doc/layout.rst |
| Sign-off configurations, locked limits and the pending list | signoff/ |
| Design review findings | doc/design_review.rst |
| Departures from the plan | doc/architecture.rst |
| Design failures, with cause and fix | doc/failures.rst |
| Planted faults | tests/faults/ |
| Diagnostic aids for the simulator's runaway iterate (not used by CI) | tools/fpetrap.c, tools/newton_reset.c |

matplotlib draws the datasheet's plots; it is installed from PyPI with the other Python packages.
