# fortrim_deltasigma

fortrim_deltasigma is a trimmed, fully differential, second-order switched-capacitor delta-sigma modulator for the always-on sensor ADC of a microcontroller on IHP SG13G2. It converts a 250 Hz band at a 64 kHz clock (oversampling ratio 128) on under 500 nA of analog current, from a 1.08 V to 1.32 V supply and 0 °C to 70 °C. Its first integrator uses an adaptive-bias, slew-boosted folded-cascode OTA in weak inversion, and a 6-bit capacitor trim brings the input offset under 0.3 mV.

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

## Status

The project is at its first step. The reference divider (cells/refdiv.spice) is the only block built so far. Every row of the specification is open and listed with its reason in signoff/pending, which CI prints. No figure of the modulator has been measured yet, so the results table has no entries.

| Row | Limit | Figure | Run |
|---|---|---|---|
| dc_mean_tt, dc_mean | 1 % FS at tt, 2 % FS at every corner | not measured | none yet |
| supply_current | 500 nA at tt | not measured | none yet |

## Commands

You need the `signoff` command, which judges the design against the specification's limits. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make sim-tt` | runs the whole modulator at the typical corner and prints the bitstream mean error and the supply current (once modulator_dc exists) |
| `make test` | runs the Python tests and then `signoff run` on each configuration in signoff/ |

`bash .ci/run` installs what CI needs (numpy, scipy, pytest) and runs `make test`.
