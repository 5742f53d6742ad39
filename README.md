# rigor-vref

rigor-vref is a trimmed 1.200 V bandgap reference hard macro on SKY130 for an
automotive sensor-interface chip, where it feeds the ADC and regulator
references. It runs from a 2.7 to 5.5 V battery-derived rail over -40 to
125 C, has a power-down pin and a 6-bit trim, and draws about 50 uA.

Every analog device is a g5v0d10v5 MOS, a pnp_05v5, a res_xhigh_po or a
cap_mim_m3_1. A pre-regulator makes a 2.5 V rail from the supply, and the
core runs from that rail through a series RC filter. The pre-regulator takes
its bias from a copy of the core's PTAT current and its reference from the
core's own output, so the two halves bias each other and no ideal source feeds
either. A supply monitor and a pull-down start-up break the zero-current state
and release both loops once the reference is up.

```
 vdda ─┬──────────────────────┬──────────────────────────────┐
       │                      │                              │
  vref_startup          vref_prereg (OTA2, Mpass) ──── vpre ─┴─ R3/R4
  monitor, kick,              ▲ vhalf     ▲ ipre (PTAT)   │
  pdi/pdbi, vok               │           │          vref_filter (Rf, Cf)
   │  pulls gb, ga            │           │               │ vcore
   │                          │     vref_ota (OTA, Mdrv, Mrep) ── vtop
   │                          │                               │
   │                          │     vref_core (Q1, Q2 x8, R1, R2A, R2B) + vref_trim
   │                          │                               │
   │                          └──── vhalf ◄─ R5/R6 divider ◄──┴── vref
 dvdd ── vref_lshift x7 ── pd, trim[5:0]               vok ── dvdd logic
```

## Results

No whole sign-off run has completed yet, so signoff's own table (spec/table.md)
is not reproduced here. The figures below were taken by reading each run log
of the clean-clone run of .ci/run on commit db40131 (2026-12-21, 20:48 to
21:55 on 8 cores), which was stopped during the psrr bench because the whole
run would not have fitted CI's time. Its dc, dropout and trim benches, the
ones that CI now runs, took about 57 minutes. Every open row is listed with
its reason in `signoff/pending`. The mismatch figures are from 30 fixed-seed
samples at each corner. All figures are from the schematic with estimated
wire loads.

| Row | Limit | Figure | Status |
|---|---|---|---|
| vref_typ | 1.185 to 1.215 V at tt | 1.1992 V | met |
| filter_drop | at most 0.1 V | 0.0717 (tt), 0.0530 (ss_cold), 0.0910 V (ff_hot) | met |
| vref_spread | 1.125 to 1.275 V, 3 sigma | ff_hot 1.1953 V, sigma 7.2 mV; tt and ss_cold samples on false or start-up states | not met |
| ota_offset | sigma at most 1.5 mV | ff_hot 0.53 mV; tt and ss_cold as above | not met |
| dropout | at most 0.2 V at -40 and 125 C | 3 to 9 mV at four points; tt -40 C 0.276 V and ff_hot -40 C -1.99 V on false states | not met |
| trim_error, vpre, drift | 3 mV, 2.45 to 2.55 V, 50 ppm/C | ff_hot 0.69 mV, 2.4985 V, 21.5 ppm/C; tt and ss_cold runs failed | not met |
| trim_error_mismatch | at most 3 mV in every sample | 34 of 90 samples trimmed (worst 1.18 mV), 50 rejected for a flat step, 6 failed | not met |
| trim_span, trim_step_min, trim_step_max | 70 mV, 0.5 mV, 4 mV | ff_hot table holds a false read (steps of -46.6 and 46.6 mV) | not met |
| psrr, ripple, loop, wake, ramp, iq, pd rows | | benches kept out of CI (benches/all.toml) | pending |
| model, logic and flow rows | | not built | pending |

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vdda | supply | 2.7 to 5.5 V | battery-derived rail |
| vssa | ground | 0 V | analog ground and substrate |
| dvdd | supply | 1.62 to 1.98 V | supply of the input level shifters and of vok |
| pd | input | dvdd logic | power-down, active high |
| trim[5:0] | input | dvdd logic | trim code, binary, mid code 32, a higher code raises vref |
| vref | output | 1.200 V | reference, up to 5 pF, no DC load beyond 10 nA |
| vok | output | dvdd logic | vdda above the lockout threshold and the start-up released |

## Cells

| Cell | Contents | View |
|---|---|---|
| vref_core | Q1, Q2 x8 with dummies, R1, R2A, fixed part of R2B, R5, R6 | schematic (layout pending) |
| vref_trim | six binary R2B segments, bypass and series switches | schematic (layout pending) |
| vref_ota | core OTA, Mdrv, Mrep, bias mirrors, power-down switches | schematic |
| vref_prereg | OTA2, Mpass, R3, R4, Cc, Rz, power-down switches | schematic |
| vref_filter | Rf, Cf | schematic |
| vref_startup | supply monitor, start-up, internal power-down, vok | schematic |
| vref_lshift | one static level shifter | schematic |

The leaf cells are xschem schematics in `xschem/`, with the reason for each
size beside the device. `spice/vref_top.spice` is the hand-written top level.
It places the leaves, the seven level shifters and the estimated wire loads.

## Setting up and running

The project needs the tools of this machine image on PATH: ngspice 45,
xschem, the SKY130 PDK under `$PDK_ROOT`, Python 3.11, and `signoff`, the
sign-off command that judges every row of the specification. Only a last line
of SIGNOFF PASS from `signoff` is signed off. Until every row is met the last
line is SIGNOFF OPEN, with the open rows listed from `signoff/pending`.

Two commands cover a fresh machine:

    make typical    # builds the netlists and runs every bench at the typical corner, nominal
    make check      # what CI runs: the pytest suite, then signoff run on each configuration in signoff/

`make check` is the test command that `.ci/run` calls. `signoff/vref.toml`
holds the benches that CI runs (dc, dropout, trim); `benches/all.toml` adds
the psrr, ripple, loop, wake, ramp, iq and pd benches, which `make typical`
runs and which stay out of CI until a whole run fits its time. Both commands
set up a virtual environment in `build/venv` with the project's Python package, which holds
the production trim (`vref-trim`), the trim bench and the bench measurements.

## Production trim

The tester reads vref at 27 C and 5.0 V at mid code and at mid code +-8,
takes the slope from those reads, predicts the code, then steps one code at a
time until the error changes sign. It keeps the better of the last two codes,
reads it again, and rejects the part if a step between that code and its
neighbours has the wrong sign or departs from the measured slope by half of
it or more. `vref-trim TABLE.csv` runs it on a table of reads (columns
`code,vref_v`), and prints the code with the error before and after trim.

## Documents

- `doc/design_review.rst`: the faults found in the plan before design, their fixes and the runs that cover them.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
