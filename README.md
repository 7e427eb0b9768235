# fortrim_deltasigma

fortrim_deltasigma is a trimmed, fully differential, second-order switched-capacitor delta-sigma modulator, a hard macro for the always-on sensor ADC of a microcontroller on IHP SG13G2. It converts a 250 Hz band at a 64 kHz clock (oversampling ratio 128) on under 500 nA of analog current, from a 1.08 V to 1.32 V supply and 0 °C to 70 °C. Its first integrator uses an adaptive-bias, slew-boosted folded-cascode OTA in weak inversion, and a 6-bit capacitor trim brings the input offset under 0.3 mV (0.234 mV at worst over the ten fixed samples on the extraction, run T).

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

The first integrator and its OTA are drawn (layout/int1.tcl and layout/ota.tcl), and every row on them runs on their extraction. signoff/int1.toml and signoff/ota.toml give int1 and ota the layout key `build/layout/{cell}.gds` and judge drc, lvs, pex and their rows on Magic's extracted netlist. signoff/fortrim.toml gives them the same layout key and, as their extracted netlist, `build/joined/{cell}.spice`: `make extract` runs `signoff extract` on the drawn cells and joins the fingers of each extracted device into one instance with the summed width (fortrim/fingers.py), so that ngspice evaluates each device once, as on the schematic, with the extracted wiring capacitance kept. `make test` draws and extracts the cells first. The bias, comparator, clock generator, divider and the second integrator's capacitors stay schematics with estimated wire loads, so the rows on those blocks alone (bias_start, clockgen_tran and comparator_tran) are schematic figures. signoff's tables in the models configuration call these runs "schematic" because those blocks are, while the cells.spice of each run holds int1 and ota as extracted by the project. The model rows come from the real-number model with its parameters from block runs on the same netlists.

The slow corner is ss, 1.08 V, 0 °C with wcs passives, and the fast corner ff, 1.32 V, 70 °C with bcs passives. Rows marked "project" are the project's own limits, the others are the specification's. Rows that are open stand in signoff/pending with their reasons. Run T is the whole of CI (`bash .ci/run` in a clean clone with shared/ beside it and an empty HOME) on commit b9b7c32; it ended with SIGNOFF OPEN on signoff/fortrim.toml (every failed row pending) and SIGNOFF PASS on signoff/int1.toml and signoff/ota.toml. doc/datasheet.rst holds the same rows with their minimum, typical and maximum.

| Row | Limit | tt | slow | fast | Status | Run |
|---|---|---|---|---|---|---|
| dc_mean_tt, dc_mean: 256-cycle mean error at half scale (extracted int1) | 1 % FS at tt, 2 % FS at every corner | 0.00 | 0.00 | 0.00 | met | modulator_dc (T) |
| supply_current (extracted int1) | 500 nA at tt | 437.5 | (298.2, no limit) | (897.0, no limit) | met | modulator_dc (T) |
| model_agreement: model against transistors, same 256 cycles | 1 % FS | 0.78 | 0.00 | 0.00 | met | modulator_dc (T) |
| int1_settling: 200 mV step to 1 mV of its value at the end of phase 2 (extracted) | 7 µs | 4.31 | 5.83 | 2.73 | met | int1_step (T) |
| ota_gain, worst of stages and phases (extracted) | 50 dB | 65.4 | 66.2 | 62.1 | met | ota_ac (T) |
| ota_phase_margin, worst (extracted) | 60° | 75.8 | 75.6 | 76.7 | met | ota_ac (T) |
| ota_cm_phase_margin, worst (extracted) | 60° | 82.9 | 82.1 | 80.4 | met | ota_ac (T) |
| bias_startup, worst of 1 µs, 1 ms, 1 s ramps | 5 nA | 9.96 | 6.70 | 18.4 | met | bias_start (T) |
| bias_restart after brown-outs to 0.1, 0.2 and 0.3 V | 5 nA | 9.96 | 6.70 | 18.4 | met | bias_start (T) |
| offset_untrimmed, 10 fixed samples at tt (extracted) | ±6 mV | -1.86 to +3.68 | | | met | int1_offset (T) |
| offset_untrimmed, 100 samples at tt, `make mismatch` (extracted) | ±6 mV; σ ≤ 1.5 mV design target | mean +0.241, σ 1.69, worst +4.41 (sample 20) | | | met; σ over its design target | int1_offset, make mismatch on b9b7c32 |
| offset_trimmed at 27 °C and 1.2 V, 10 samples (extracted) | 0.3 mV | 0.007 to 0.234 | | | met | trim_search (T) |
| offset_trimmed_temp, 0 °C and 70 °C, 10 samples (extracted) | 1 mV | 0.093 to 0.349 | | | met | trim_search (T) |
| offset_trimmed_supply, 1.08 V and 1.32 V, 10 samples (extracted) | 1 mV | 0.092 to 0.679 | | | met | trim_search (T) |
| trim_search_error, 10 samples (model) | 0.125 mV | 0.000 | | | met | trim_search (T) |
| offset_trimmed_stretch (extracted) | 0.2 mV, stretch | 0.007 to 0.234 | | | stretch missed (sample 10) | trim_search (T) |
| model_sndr at -6 dBFS in 250 Hz (model) | 68 dB at slow, 76 dB stretch | | 72.23 | | met, stretch missed | model_sndr (T) |
| decimator_bench, decimator_reset (RTL) | 0 failures, 0 unknown outputs | 0, 0 | | | met | decimator_tb (T) |
| decimator setup and hold slack, 5 % derate (routed) | at least 0 | slow: 4684.3 and 0.415 ns; fast: 4686.2 and 0.174 ns | | | met | decimator_flow (T) |
| decimator_route (routed) | 0 violations | 0 | | | met | decimator_flow (T) |
| offset_nomismatch (project, extracted) | ±0.3 mV | 0.121 | | | met | int1_offset (T) |
| int1_noise: in 250 Hz, both phases, estimate from .noise (project, extracted) | 40 µV at slow | | 38.9 | | met | int1_noise (T) |
| rhigh_noise: share of the rhigh resistors (project) | at least 1 nV | | 34.4 | | met | int1_noise (T) |
| ota_cm_error at 0.27 V differential output, stage 1 and 2 (project, extracted) | ±20 mV | 1.5, 8.6 | -5.8, 2.3 | -0.1, 7.1 | met | ota_cm (T) |
| gain_swing_db at ±0.27 V, stage 1 and 2 (extracted, no limit) | | 65.5, 66.3 | 66.4, 67.0 | 62.3, 62.1 | printed | ota_cm (T) |
| trim_step (project, extracted) | 0.225 to 0.275 mV | 0.261 | | | met | int1_trim (T) |
| trim_low_end, code 0 (project, extracted) | at most -8.0 mV | -8.38 | | | met | int1_trim (T) |
| trim_high_end, code 63 (project, extracted) | at least +7.75 mV | +8.09 | | | met | int1_trim (T) |
| step_size (project, extracted) | 190 to 210 mV | 198.7 | 198.4 | 197.9 | met | int1_step (T) |
| boost_delay (project, extracted) | 1 µs | 1.12 | 2.05 | 0.53 | open | int1_step (T) |
| tail_rest_ratio, over 5 ib1 (project, extracted) | 1.1 | 1.045 | 1.067 | 1.090 | met | int1_step (T) |
| tail_rest_ratio_mismatch, 10 samples (project, extracted) | 1.1 | 0.968 to 1.145 | | 1.023 to 1.168 | open | int1_step (T) |
| tail_boost (project, extracted) | at least 2 | 6.75 | 6.96 | 4.20 | met | int1_step (T) |
| tail_return (project, extracted) | 1.2 | 1.00 | 0.97 | 1.00 | met | int1_step (T) |
| boost_rest_share (project, extracted) | 0.05 | 0.0004 | 0.00001 | 0.016 | met | int1_step (T) |
| boost_rest_share_mismatch, 10 samples (project, extracted) | 0.05 | 0.0004 to 0.0006 | | 0.014 to 0.023 | met | int1_step (T) |
| startup_share (project) | 0.2 | 3e-6 | 5e-9 | 9e-4 | met | bias_start (T) |
| ib1_error (project) | ±10 % | -0.005 | -0.001 | 0.26 | met | bias_start (T) |
| bias_dip: ib1 in the 0.1 V brown-out (project) | 0.1 nA | 0.00036 | 0.000015 | 0.024 | met | bias_start (T) |
| clock_nonoverlap (project) | 10 ns | 31.0 | 44.9 | 21.6 | met | clockgen_tran (T) |
| clock_lag (project) | 10 ns | 30.4 | 43.5 | 21.1 | met | clockgen_tran (T) |
| clock_select (project) | 0 errors | 0 | 0 | 0 | met | clockgen_tran (T) |
| comparator_resolve on 1 mV (project) | 100 ns | 1.13 | 2.08 | 0.76 | met | comparator_tran (T) |
| comparator_decisions (project) | 0 errors | 0 | 0 | 0 | met | comparator_tran (T) |

On the extraction the first integrator settles in 5.83 µs at the slow corner in signoff/fortrim.toml and 5.89 µs in signoff/int1.toml (Magic's netlist without joined fingers), run T. int1_step measures the 1 mV band around the differential output 100 ns before the end of phase 2, 7.71 µs after the kick, and not around the value that the step settles to, so the 1.11 µs left of the 7 µs row is a margin against that reference only. No run here measured the settling against the settled output. Each trim_search sample prints its drift, the offset at 0 °C and at 70 °C less that at 27 °C at the code found: on the extraction, from 27 °C to 70 °C it is -0.25 to -0.03 mV over the ten samples, within the ±0.4 mV design target, and from 27 °C to 0 °C -0.17 to +0.12 mV (run T; sample 3 has the worst temperature residual, 0.35 mV). The drift on the schematic, in copies of int1_offset at tt with only the temperature changed, was -0.21 to +0.12 mV from 27 °C to 70 °C over the ten seeds, since the sink boost devices are drawn at the minimum length (doc/failures.rst). offset_trimmed_stretch, a stretch goal that does not gate, is missed on sample 10 (0.234 mV against 0.2 mV): the model placed its code 0.130 mV from zero, and the transistors read 0.234 mV there. In signoff/int1.toml and signoff/ota.toml, the drawn cells pass drc, lvs and pex, int1_settling and ota_gain are met at every corner, and the layout fault trim_unit_wrong_bit is caught by lvs; both end in SIGNOFF PASS in run T.

## Run time

The budgets are CPU time on one thread: modulator_dc at most 40 minutes a corner with its block runs within 8 minutes more, int1_offset at most 90 s a seed, int1_step at most 3 minutes a corner, trim_search at most 10 minutes a seed, and the whole of CI under 75 minutes of wall time on 8 cores. .ci/run prints each bench's CPU time from the ngspice logs (fortrim/runtimes.py, which adds up every ngspice log of a command bench's run) and the run's wall and CPU time at its end.

| Bench | Budget | Time in run T | Run |
|---|---|---|---|
| whole of CI | 75 min wall on 8 cores | 74 min wall, 418 CPU min | T |
| whole of CI, again | 75 min wall on 8 cores | 90 min wall, 535 CPU min; the same figures and verdicts as run T, with every bench 20 to 55 % slower (modulator_dc 97.3 min at worst, trim_search 19.0 min a seed) | U |
| whole of CI, a third time | 75 min wall on 8 cores | 76 min wall, 431.5 CPU min; the same figures and verdicts as run T (modulator_dc 75.5 to 79.9 min a corner with its block runs, int1_offset 86 to 161 s a seed, trim_search 11.2 to 12.7 min a seed, int1_step 3.19 min at worst in signoff/int1.toml) | V |
| whole of CI, a fourth time | 75 min wall on 8 cores | 84 min wall, 468.8 CPU min; the same figures and verdicts as run T (modulator_dc 83.1 to 87.4 min a corner with its block runs, int1_offset 117 to 176 s a seed, trim_search 10.9 to 15.0 min a seed, int1_step 3.54 min at worst in signoff/int1.toml) | W |
| modulator_dc, a corner | 40 min, and 8 min more for its block runs | 65.8 to 70.4 min for the transistor deck on the joined extraction (ngspice's analysis time), about 7.4 min for the block runs, 77.8 min for the worst corner in all; 225.8 min for the three corners | T |
| int1_offset, a seed | 90 s | 86 to 174 s on the extraction (28.0 CPU min for 11 runs) | T |
| int1_step, a corner | 3 min | 73 to 151 s a run in signoff/fortrim.toml (23 runs, 33.7 CPU min); 3.44 min at worst in signoff/int1.toml, which runs Magic's netlist without joined fingers | T |
| trim_search, a seed | 10 min | 10.8 to 12.3 min (113.9 CPU min for 10 seeds) | T |
| model_sndr, slow corner | | 5.1 min, nearly all of it block runs | T |

Run U is the whole of CI once more, on commit bf361db, which differs from run T only in documents, the plot target and a test; it took 90 minutes on the same machine. Runs V and W, on commits b45600f and 3de6ebf, which differ from run U only in documents, took 76 and 84 minutes. The 75 minutes are therefore not held: the four runs took 74, 90, 76 and 84 minutes. In run T the whole of CI is within its 75 minutes, by one minute, and modulator_dc, int1_offset, trim_search and int1_step in signoff/int1.toml are over their budgets; runtime_budget in signoff/pending holds them. modulator_dc's transistor deck sets CI's wall time. Since run S (108 min wall, modulator_dc 93.2 to 99.4 min a corner) two changes cut it: the extracted fingers of each device are joined into one instance (`make extract`, fortrim/fingers.py), which took a 24-cycle copy of the deck at tt from 306 s to 243 s at the same number of iterations, and the deck starts from its operating point on a steady supply with 16 settling cycles in place of a supply ramp and 64 (doc/failures.rst). The earlier attempts are recorded there too: a shorter deck (40 settling cycles, a 300 ns largest step, edge breakpoints and a pivot threshold of 0.1) that stopped in CI, a 100 ns breakpoint span, vntol and chgtol settings that gave no gain, and the default trtol, which saves 21 % of the CPU time but only with a guard against the runaway Newton iterate inside ngspice (tools/newton_reset.c, a diagnostic that CI does not use). About 89 % of the modulator's time is the PSP model's evaluation, about 4,500 Newton iterations a clock cycle in run T. The CPU times of run T were taken with all eight cores busy: the same 24-cycle copy run alone, before the common-mode sense gained its source diodes, took about 9.9 s a cycle at tt and at the slow corner, against 14.9 s a cycle for the 272 cycles of run T, and int1_offset took 60 to 78 s a seed alone. int1_offset and trim_search, whose runs are the same int1 deck, follow the extraction's cost, and each trim_search seed runs that deck seven times. A machine 1.5 times slower than this one would take about 111 minutes, inside CI's 120.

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
| bias | cells/bias.spice | Beta multiplier with a 5.67 MΩ rhigh resistor and a start-up that senses the dead core at DC; 10 nA into ib1 (9.96 nA, bias_start in run T, schematic), 5 nA into ib2 at tt |
| ota | cells/ota.spice | Folded-cascode OTA, PMOS input pair in weak inversion, resting tail 5 ib, offset-sized detector pairs with replica subtraction that boost tail, sinks and cascode loads together, NMOS current-summing CMFB; drawn by layout/ota.tcl |
| int1 | cells/int1.spice | First integrator: Cs1 200 fF, Cf1 800 fF, the trim array coupled through a 23 fF Ca and static trim selection; drawn by layout/int1.tcl |
| int2 | cells/int2.spice | Second integrator: Cs2 200 fF, Cd2 100 fF, Cf2 400 fF |
| comparator | cells/comparator.spice | StrongARM latch on p1 with a NAND set-reset latch, no static current |
| clockgen | cells/clockgen.spice | Non-overlapping phases closed through the delayed phases, DAC select |
| refdiv | cells/refdiv.spice | rhigh string for vcm, vcmi and the trim taps |
| fortrim_dsm | cells/fortrim_dsm.spice | Top level |
| model | model/fortrim_dsm_model.sv | Real-number SystemVerilog model of the modulator |
| sinc3_dec | rtl/sinc3_dec.sv | sinc3 decimator by 128, 22-bit words |

The start-up reads the core's PMOS gate through a sense copy against a leaker. While the core is dead, an inverter turns on a long NMOS that pulls pg down and ng up. Once the core runs, that device sits at a negative Vgs and injects femtoamperes at tt. No capacitor sets when it acts. The core keeps running through a 0.3 V brown-out, so bias_start also drops the supply to 0.1 V, where ib1 falls to a few picoamperes, and the restart from there is read by bias_restart (ib1 at most 0.024 nA in that dip and at least 6.70 nA after it, bias_start in run T, schematic).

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
