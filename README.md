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

Every figure below is from schematic simulation (no block is drawn yet), made by the runs named in the last column. The slow corner is ss, 1.08 V, 0 °C with wcs passives, and the fast corner ff, 1.32 V, 70 °C with bcs passives. Rows marked "project" are the project's own limits, the others are the specification's.

| Row | Limit | tt | slow | fast | Status | Run |
|---|---|---|---|---|---|---|
| dc_mean_tt, dc_mean: 256-cycle mean error at half scale | 1 % FS at tt, 2 % FS at every corner | 0.00 | 0.00 | 0.00 | met | modulator_dc (D) |
| supply_current: analog supply current | 500 nA at tt | 328.1 | (210.6, no limit) | (749.3, no limit) | met | modulator_dc (D) |
| int1_settling: 200 mV step to 1 mV | 7 µs | 3.10 | 4.83 | 1.71 | met | int1_step (A) |
| ota_gain, worst of two stages and phases | 50 dB | 58.7 | 59.0 | 55.9 | met | ota_ac (A) |
| ota_phase_margin, worst | 60° | 82.2 | 82.7 | 82.0 | met | ota_ac (A) |
| ota_cm_phase_margin, worst | 60° | 66.2 | 73.1 | 74.6 | met | ota_ac (A) |
| bias_startup, worst of 1 µs, 1 ms, 1 s ramps | 5 nA | 9.99 | 6.71 | 18.5 | met | bias_start (A) |
| bias_restart after a 0.3 V brown-out | 5 nA | 9.99 | 6.71 | 18.5 | met | bias_start (A) |
| offset_untrimmed, 10 seeds at tt | ±6 mV | -5.95 to 1.26 | | | met | int1_offset (A) |
| tail_rest_ratio (project) | 1.1 | 0.92 | 0.90 | 1.00 | met | int1_step (A) |
| tail_boost (project) | at least 2 | 2.54 | 2.48 | 2.31 | met | int1_step (A) |
| tail_return (project) | 1.2 | 1.01 | 1.03 | 1.00 | met | int1_step (A) |
| startup_share (project) | 0.2 | 3e-6 | 5e-9 | 9e-4 | met | bias_start (A) |
| ib1_error (project) | ±10 % | -0.01 | -0.005 | 0.26 | met | bias_start (A) |
| clock_nonoverlap (project) | 10 ns | 31.0 | 45.0 | 21.6 | met | clockgen_tran (A) |
| clock_lag (project) | 10 ns | 30.2 | 43.3 | 21.1 | met | clockgen_tran (A) |
| clock_select (project) | 0 errors | 0 | 0 | 0 | met | clockgen_tran (A) |
| comparator_resolve on 1 mV (project) | 100 ns | 1.08 | 1.98 | 0.72 | met | comparator_tran (A) |
| comparator_decisions (project) | 0 errors | 0 | 0 | 0 | met | comparator_tran (A) |

Run A is `signoff run signoff/fortrim.toml` on commit 78e7e30, with every bench at every corner. In it, modulator_dc ran all 320 cycles at the fast corner, with a bitstream mean of exactly 0.5 and 750 nA of analog current, but ngspice stopped with 'timestep too small' at a clock edge at tt (441.9 µs) and at the slow corner (496.6 µs). The stops came from NaN that the PSP model returned for a Newton iterate far from the solution on a logic edge (doc/failures.rst), and the modulator_dc deck now sets trtol = 1 against them. Run C is that deck, as signoff wrote it for tt and for the slow corner, with `.option trtol=1` added and run directly in ngspice with the trap library of tools/fpetrap.c preloaded (it trapped no invalid operation): both ran all 320 cycles, with a bitstream mean of exactly 0.5 (192 ones in 256). Run D is the whole of CI (`bash .ci/run`) on commit 04ef9d7, in a fresh clone with an empty HOME: modulator_dc, with trtol = 1 in its deck, ran all 320 cycles at every corner with a bitstream mean of exactly 0.5 at each, and read the same tt and slow currents as run C. Its extreme figures for the other rows (worst, least and greatest of each row over the corners) are the same as run A's to the digits shown. The offset spread of ten seeds is wider than the plan's 2 mV sigma for the OTA. Sample 1 sits 0.05 mV inside the limit.

## Run time

modulator_dc took 51 minutes of wall time for all 320 cycles at the fast corner in run A, on one ngspice thread, on an 8-core machine that was running other benches beside it. With trtol = 1, run C took 73 minutes at tt and 75 minutes at the slow corner, each on one thread, with six ngspice runs sharing the 8 cores, and in run D each corner took 62 minutes of wall time on one thread (256,160 time points at tt, about 800 a clock cycle). That is about six times the 10-minute target. Without trtol, in shorter runs of 20 and 40 cycles at tt, ngspice took about 520 time points a clock cycle, most of them on the edges of the clock generator and comparator, and about 3.6 ms of device evaluation per iteration. Run A as a whole took 51 minutes of wall time and 135 minutes of CPU time, with the tt and slow modulator runs stopping early. The whole of CI in run D took 62.8 minutes of wall time and 246 minutes of CPU time, on 8 cores.

## Commands

The `signoff` command is required. It is the project's sign-off tool: it runs the benches at every corner and holds each figure to its limit. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failure is on the pending list (signoff/pending), which CI prints.

| Command | What it does |
|---|---|
| `make sim-tt` | runs the whole modulator at the typical corner and prints the bitstream mean error (mean_error_pct) and the analog supply current (supply_na); it takes over an hour on one thread |
| `make test` | runs the Python tests and then `signoff run` on each configuration in signoff/ |
| `make help` | lists the targets |

`bash .ci/run` installs what CI needs (make, rsync, numpy, scipy, pytest) and runs `make test`. It expects signoff and ngspice on the machine.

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

The start-up reads the core's PMOS gate through a sense copy against a leaker. While the core is dead, an inverter turns on a long NMOS that pulls pg down and ng up. Once the core runs, that device sits at a negative Vgs and injects femtoamperes at tt. No capacitor sets when it acts. Note that the core keeps running through a 0.3 V brown-out at every corner, so bias_restart reads a core that never stopped.

## Where things live

| Topic | Place |
|---|---|
| Circuits, one block a file | cells/ |
| Benches (plain ngspice decks) | benches/ |
| Bitstream mean and its post script | fortrim/ |
| Sign-off configurations, locked limits and the pending list | signoff/ |
| Design review findings | doc/design_review.rst |
| Departures from the plan | doc/architecture.rst |
| Design failures, with cause and fix | doc/failures.rst |
| Planted faults | tests/faults/ |
| Diagnostic aid that traps the first NaN of a model in ngspice (not used by CI) | tools/fpetrap.c |

## Not built yet

The real-number SystemVerilog model, the trim search, the sinc3 decimator with its flow, and the Magic layout of int1 and its OTA are not built. Their rows (model_sndr, model_agreement, the trimmed-offset rows, trim_search_error, the decimator rows, and every row of the drawn int1 and ota configurations) stand in signoff/pending with their reasons, and no figure is given for them here.
