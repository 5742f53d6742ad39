# rigor-vref

rigor-vref is a trimmed 1.200 V bandgap reference hard macro on SKY130 for an
automotive sensor-interface chip, where it feeds the ADC and regulator
references. It runs from a 2.7 to 5.5 V battery-derived rail over -40 to
125 C, has a power-down pin and a 6-bit trim, and draws 48 uA at typical.

Every analog device is a g5v0d10v5 MOS, a pnp_05v5, a res_xhigh_po or a
cap_mim_m3_1. A pre-regulator makes a 2.5 V rail from the supply, and the
core runs from that rail through a series RC filter. The pre-regulator takes
its bias from a copy of the core's PTAT current and its reference from the
core's own output, so the two halves bias each other and no ideal source feeds
either. A supply monitor and a pull-down start-up break the zero-current state
and release both loops once the reference is up. The core and the trim ladder
are drawn in Magic Tcl and simulated from their extracted layouts. The IP
comes with a Verilog-A model fitted to the transistors, a small controller
(vref_ctrl) that sequences power-down and trim and raises ready once vref has
settled, taken through the kit's stock OpenROAD flow, and a datasheet
(`doc/datasheet.rst`).

```
 vdda ─┬──────────────────────┬──────────────────────────────┐
       │                      │                              │
  vref_startup          vref_prereg (OTA2, Mpass) ──── vpre ─┴─ R3/R4
  monitor, floor, kick,       ▲ vhalf     ▲ ipre (PTAT)   │
  pdi/pdbi, vok               │           │          vref_filter (Rf, Cf)
   │  pulls gb, lifts vhalf   │           │               │ vcore
   │                          │     vref_ota (OTA, Mdrv, Mrep) ── vtop
   │                          │                               │
   │                          │     vref_core (Q1, Q2 x8, R1, R2A, R2B) + vref_trim
   │                          │                               │
   │                          └──── vhalf ◄─ R5/R6 divider ◄──┴── vref
 dvdd ── vref_lshift x7 ── pd, trim[5:0]               vok ── dvdd logic
```

## Results

The table below is signoff's own (spec/table.md) from the whole run that
`.ci/run` made in a clean clone of commit 13289f0 on 2026-12-23 (16 min 44 s
on 8 cores, empty HOME). Its last line for `signoff/vref.toml` was SIGNOFF
OPEN: every row is met except wake_time_slow_warm, which stands in
`signoff/pending` with its mechanism. vref_core and vref_trim ended SIGNOFF
PASS.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| vref_typ | at least 1.185, at most 1.215 V | 1.2001 V | tt | met |
| vref_spread | at least 1.125, at most 1.275 V | 1.167 V | ff_hot, 3sigma of 30 samples | met |
| ota_offset | at most 1.5 mV | 0.70579 mV | ff_hot, sigma of 30 samples | met |
| filter_drop | at most 0.1 V | 0.093577 V | ff_hot | met |
| dropout | at most 0.2 V | 0.0096319 V | ff_hot temp=125 | met |
| vpre | at least 2.45, at most 2.55 V | 2.5044 V | ff_hot | met |
| trim_error | at most 3 mV | 0.2125 mV | ff_hot | met |
| trim_error_mismatch | at most 3 mV | 1.2446 mV | ff_hot sample 18 | met |
| drift | at most 50 ppm/C | 32.708 ppm/C | ss_cold | met |
| drift_stretch | at most 25 ppm/C | 32.708 ppm/C | ss_cold | missed (stretch) |
| drift_mismatch | at most 50 ppm/C | 66.363 ppm/C | ss_cold sample 24 | missed (stretch) |
| trim_span | at least 70 mV | 75.867 mV | ss_cold | met |
| trim_step_min | at least 0.5 mV | 2.3344 mV | ss_cold | met |
| trim_step_max | at most 4 mV | 2.5014 mV | ff_hot | met |
| psrr_100hz | at least 60 dB | 115.78 dB | ff_hot vdd=5.5 | met |
| psrr_100hz_stretch | at least 80 dB | 115.78 dB | ff_hot vdd=5.5 | met (stretch) |
| psrr_1mhz | at least 20 dB | 50.517 dB | ff_hot vdd=2.7 | met |
| psrr_100hz_mismatch | at least 60 dB | 106.41 dB | tt vdd=2.7 sample 9 | met |
| ripple_100hz | at least 60 dB | 115.46 dB | ff_hot | met |
| ripple_1mhz | at least 20 dB | 54.35 dB | ff_hot | met |
| core_pm | at least 45 deg | 57.315 deg | ss_cold vdd=2.7 | met |
| core_gm | at least 10 dB | 15.73 dB | ff_hot vdd=3.0 | met |
| core_gain | no limit dB | 56.882 dB | tt vdd=2.7 | measured (stretch) |
| pre_pm | at least 45 deg | 51.54 deg | ff_hot vdd=5.5 | met |
| pre_gm | at least 10 dB | 10.552 dB | ss_cold vdd=5.5 | met |
| pre_gain | no limit dB | 56.887 dB | tt vdd=2.7 | measured (stretch) |
| wake_time | at most 40 us | 35.669 us | ff_hot vdd=2.7 | met |
| wake_final | at least 1.125, at most 1.275 V | 1.195 V | ff_hot vdd=2.7 | met |
| wake_peak | at most 1.32 V | 1.2411 V | ss_cold vdd=5.5 | met |
| ramp_time | at most 100 us | 32.33 us | tt tramp=1e-05 vdd=2.7 | met |
| ramp_final | at least 1.125, at most 1.275 V | 1.195 V | ff_hot tramp=1e-05 vdd=2.7 | met |
| ramp_peak | at most 1.32 V | 1.2382 V | ss_cold tramp=1e-05 vdd=5.5 | met |
| iq_active | at most 70 uA | 47.872 uA | tt | met |
| iq_pd | at most 2 uA | 0.32043 uA | ff_hot temp=125 vdd=5.5 | met |
| model_agreement | at most 0.5 mV | 0.0296 mV | tt | met |
| trim_yield | at least 99.73 % | 99.85 % | tt | met (stretch) |
| logic_bench | at most 0 count | 0 count | tt | met |
| flow_violations | at most 0 count | 0 count | tt | met |
| flow_setup_slow | at least 0 ns | 9.1706 ns | tt | met |
| flow_hold_slow | at least 0 ns | 0.2333 ns | tt | met |
| flow_setup_fast | at least 0 ns | 9.6655 ns | tt | met |
| flow_hold_fast | at least 0 ns | 0.0946 ns | tt | met |
| psrr_1mhz_unloaded | at least 20 dB | 41.804 dB | ff_hot cload=1f vdd=2.7 | met |
| wake_vok_error | at most 1.2 mV | 0.75533 mV | ff_hot vdd=5.5 | met |
| ramp_vok_error | at most 1.2 mV | 0.50131 mV | ff_hot tramp=1e-05 vdd=5.5 | met |
| step_up_time | at most 40 us | 7.2093 us | ss_cold vdd=2.7 | met |
| step_down_time | at most 40 us | 7.7437 us | ss_cold vdd=5.5 | met |
| step_peak | at most 1.32 V | 1.2053 V | ss_cold vdd=2.7 | met |
| step_low | at least 1.1 V | 1.1917 V | ff_hot vdd=2.7 | met |
| nodvdd_vref | at most 0.05 V | 0.00056192 V | ss_cold vdd=2.7 | met |
| nodvdd_vok | at most 0.1 V | 0.00079189 V | ss_cold vdd=5.5 | met |
| fall_vok_error | at most 1.2 mV | 0.16187 mV | ff_hot vdd=2.7 | met |
| step_restarts | at most 0 | 0 | tt vdd=2.7 | met |
| step_vok_error | at most 1.2 mV | 0.21144 mV | ff_hot vdd=2.7 | met |
| step_slow_vok_error | at most 1.2 mV | 0.35408 mV | ff_hot edge=1e-05 vdd=2.7 | met (stretch) |
| ripple_vok_falls | at most 0 | 0 | tt | met |
| ripple_200khz | no limit dB | 50.869 dB | tt | measured (stretch) |
| ripple_200khz_shift | no limit mV | -6.9267e-05 mV | tt | measured (stretch) |
| psrr_min | at least 20 dB | 38.539 dB | ff_hot cload=1f vdd=2.7 | met |
| brownout_peak | at most 1.32 V | 1.2149 V | ff_hot edge=0.001 vdd=2.7 | met |
| brownout_time | at most 40 us | 31.965 us | ff_hot edge=5e-06 vdd=2.7 | met |
| brownout_vok_error | at most 1.2 mV | 0.62963 mV | ff_hot edge=5e-06 vdd=2.7 | met |
| wake_time_slow_warm | at most 40 us | 51.582 us | ss_cold temp=125 vdd=2.7 | missed |
| wake_time_mismatch | at most 40 us | 35.115 us | ss_cold vdd=2.7 sample 24 | met |
| wake_peak_mismatch | at most 1.32 V | 1.2192 V | ss_cold vdd=2.7 sample 13 | met |
| wake_kick_margin | at least 0.1 V | 0.2061 V | ss_cold vdd=2.7 | met |
| core_pm_spare | at least 55 deg | 57.315 deg | ss_cold vdd=2.7 | met |
| core_gm_spare | at least 12 dB | 15.73 dB | ff_hot vdd=3.0 | met |
| model_emission | at least 1, at most 1.03 | 1.0162 | tt | met |
| flow_setup_slow_cold | at least 0 ns | 9.0974 ns | tt | met |
| flow_hold_slow_cold | at least 0 ns | 0.1529 ns | tt | met |

The macro's figures come from the whole macro with vref_core and vref_trim
extracted from their layouts and the other cells as schematics with estimated
wire loads; model_agreement, trim_yield and model_emission come from the model
bench (the Verilog-A model against the transistors at tt), logic_bench from
the controller's RTL around the model, and the flow rows from the routed
controller. Mismatch rows use 30 fixed-seed samples at each corner (10 at tt
for the psrr row, 30 at ss_cold and 2.7 V for the wake rows in mismatch). A
statistic names its sample count. Rows whose limit the locked file does not
set are the project's own: the rejection with no load and its lowest point
over the band, vok's meaning in every transient, the supply steps, the
brown-out, the missing logic supply, a slow fall of the supply, the wake at
ss with its high resistors and capacitors at 27 and 125 C, the kick's
headroom, the core loop's spare margin, the model's fitted emission and the
slow corner at -40 C of the flow. ngspice drops the body temperature
coefficient of res_xhigh_po, so the drift rows read the kit's resistors as
flat; the curvature correction that the stretch drift row waits for is the
next work.

The iq bench splits the active current by block from the current of every
device at the end of its wake (ngspice's savecurrents), with each rail that
one block passes to another (vpre, vcore, vtop) charged to the devices that
draw from it, and fails when the blocks and the supplies differ by more than
0.05 uA or 0.2 %. At tt in that run:

| Block | Current |
|---|---|
| core branches and R5/R6 (vref_core, vref_trim) | 12.23 uA |
| core OTA, its tail reference and Mrep (vref_ota) | 10.92 uA |
| pre-regulator, bias and OTA2 (vref_prereg without R3/R4) | 16.99 uA |
| R3/R4 divider | 2.00 uA |
| start-up, supply monitor, edge detector and vok (vref_startup) | 5.72 uA |
| level shifters | 0.13 nA |
| total | 47.87 uA |

Wall time of each bench in that run, summed over its corners, supplies and
samples, from the times of the files in each run folder (the runs share the
cores, and the model and logic benches run three ngspice runs at a time):

| Bench | Runs | Time | Longest run |
|---|---|---|---|
| brownout | 6 | 10.8 min | 155.8 s |
| dc | 93 | 3.4 min | 2.7 s |
| dropout | 6 | 1.5 min | 14.8 s |
| fall | 3 | 2.1 min | 46.3 s |
| flow | 1 | 1.6 min | 98.2 s |
| iq | 1 | 0.5 min | 30.1 s |
| logic | 1 | 2.4 min | 141.3 s |
| loop | 9 | 0.3 min | 2.3 s |
| model | 1 | 2.9 min | 174.5 s |
| nodvdd | 6 | 1.9 min | 26.4 s |
| pd | 3 | 0.1 min | 2.0 s |
| psrr | 47 | 3.4 min | 8.1 s |
| ramp | 12 | 25.1 min | 510.2 s |
| ripple | 3 | 1.5 min | 30.5 s |
| step | 12 | 7.9 min | 52.8 s |
| trim | 93 | 17.5 min | 35.6 s |
| wake | 40 | 21.7 min | 37.4 s |

## Ports

The ports, their ranges and their functions are tabled once, in the
datasheet (`doc/datasheet.rst`, section Ports).

## Cells

| Cell | Contents | View |
|---|---|---|
| vref_core | Q1, Q2 x8 with dummies, R1, R2A, fixed part of R2B, R5, R6, Cvh | drawn, extracted |
| vref_trim | six binary R2B segments, bypass and series switches, gate filters | drawn, extracted |
| vref_ota | core OTA, Mdrv, Mrep, tail reference and its boost, tail detector, power-down switches | schematic |
| vref_prereg | OTA2, gate diode, Mpass, R3, R4, Cc, Rz, power-down switches | schematic |
| vref_filter | Rf, Cf | schematic |
| vref_startup | supply monitor, dvdd detector, vhalf floor, kick and its release on the OTA, internal power-down, supply edge detector, vok | schematic |
| vref_lshift | one static level shifter | schematic |

The leaf cells are xschem schematics in `xschem/`, with the reason for each
size beside the device. `spice/vref_top.spice` is the hand-written top level.
It places the leaves, the seven level shifters and the estimated wire loads
of the cells that are not drawn.

## Layout

`layout/vref_core.tcl` and `layout/vref_trim.tcl` are Magic scripts that draw
the two cells from the kit's own device generators; `make layout` writes their
GDS into `build/layout` (no GDS is committed). In vref_core, Q1 sits in the
centre of a 3 by 3 common-centroid array of the nine PNP units, inside a ring
of 16 dummies, and the units of R1, R2A and R2B are interdigitated in one row
with a dummy at each end. vref_trim holds the six segments in a row of
identical units, the series and bypass switches below them and the gate
filters beside them. Each cell is judged on its own by `signoff/vref_core.toml`
and `signoff/vref_trim.toml` (DRC in the kit's KLayout deck and Magic's full
rules, LVS with netgen, capacitance extraction and one row), and
`signoff/vref.toml` simulates both extracted layouts inside the whole macro.

The figures below come from the clean-clone run of 27eb744; the drawn cells have not changed since.

| Cell | Area | Wiring capacitance | Row (extracted) | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| vref_core | 12,841 um2 | 240 fF | core_vbg, 1.0 to 1.25 V | 1.1340 V | 1.1516 V | 1.1009 V |
| vref_trim | 18,944 um2 | 1,324 fF | ladder_dnl, 0.5 LSB at most | 0.0185 | 0.0152 | 0.0141 |

![vref_core](doc/img/vref_core.png)
![vref_trim](doc/img/vref_trim.png)

## Setting up and running

The project needs the tools of this machine image on PATH: ngspice 45,
xschem, Magic, OpenVAF, Icarus Verilog, Yosys and OpenROAD, the SKY130 PDK
under `$PDK_ROOT`, the stock OpenROAD flow under `$FLOW_HOME`, Python 3.11,
and `signoff`, the sign-off command that judges every row of the
specification. Only a last line
of SIGNOFF PASS from `signoff` is signed off. Until every row is met the last
line is SIGNOFF OPEN, with the open rows listed from `signoff/pending`.

Two commands cover a fresh machine:

    make typical    # builds the netlists and runs every bench at the typical corner, nominal
    make check      # what CI runs: the pytest suite, then signoff run on each configuration in signoff/

`make typical` runs all eighteen benches (the noise bench, which no row
uses, included), even after a miss, and lists the benches with a missed row or
a failed run at the end. `make check` is the test command that `.ci/run`
calls. Both set up a virtual environment in `build/venv` with the project's
Python package, which holds the production trim (`vref-trim`), the trim,
model and logic benches, the model's fits and records, the nodeset generator,
the bench measurements and the datasheet's table. One bench at
one corner runs as

    signoff sim signoff/vref.toml BENCH --corner tt --samples 0

Every operating point comes from Newton, started from the nodesets in
`benches/nodeset.spice`, `benches/nodeset_macro.spice` (the loop bench) and
`benches/nodeset_pd.spice` (the power-down state where a wake starts). Those
files are generated: after a change to the circuit, `make nodesets` walks
each corner and the power-down state again (about 4 minutes) and refits
them. The inner nets of the drawn cells get no nodeset, so a redraw needs no
new walk. A deck whose Newton fails stops with
no figure, and an operating point or a record with a node beyond the rails is
refused as a false state of the resistor model.

## Production trim

The tester reads vref at 27 C and 5.0 V at mid code and at mid code +-8,
takes the slope from those reads, predicts the code, then steps one code at a
time until the error changes sign. It keeps the better of the last two codes,
reads it again, and rejects the part if a step between that code and its
neighbours has the wrong sign or departs from the measured slope by half of
it or more. `vref-trim TABLE.csv` runs it on a table of reads (columns
`code,vref_v`), and prints the code with the error before and after trim.

## Model

`model/vref.va` is the macro's Verilog-A model, continuous-time, compiled by
OpenVAF (`make model`, into `build/model/vref.osdi`). It has the macro's
ports and reads like the core's equations: VEB of Q1 over temperature with
its curvature (vg0, xti), the PTAT term from the PNP pair's area ratio and
current ratio (nf, nq), the ladder's code step and its temperature law, the
leakage of the trim switches to the substrate above 100 C, the core OTA's
offset, the output divider behind its resistance, the supply's static law
(line terms and the dropout knee), the supply rejection as RC sections (the
pre-regulator's shelf, the filter's pole, the core's shelf and its roll-off)
and the wake as a settle behind the release. vok follows its timer once the
supply monitor has let go and the pre-regulator is out of dropout, and the
power-down, supply monitor and missing-dvdd lockouts turn the model off.

The model bench (`signoff sim signoff/vref.toml model --corner tt --samples 0`,
about 3 minutes) fits every parameter but the few listed below, in the same
run, from simulations of the transistors at that corner, each operating
point by Newton:

| Run | Parameters |
|---|---|
| core balanced without its amplifier, codes 0, 32 and 63, seven temperatures | pair law, VEB curve, resistor law |
| ladder alone, resistor units | ladder segments and their law, leakage |
| whole macro at codes 0, 32 and 63 on a 15 C grid from -40 C | offset and divider laws |
| whole macro at mid code and 27 C at 2.7, 5.0 and 5.5 V | line terms |
| slow fall of vdda from 2.7 to 1.6 V and back at 2 V/ms (27 C, mid code) | monitor and dropout thresholds, dropout knee |
| psrr deck at 5.0 and 2.7 V and at -40 and 125 C | rejection sections |
| wake | release delay, settle, vok timer |
| thirty mismatch samples of the macro and the ladder | covariance for the trim yield |

On the slow supply record the thresholds are read where the transistors'
edges are, and the rising ones are set back by the model's own delay, so
that the model's edges land where the transistors' do:

| Parameter | Read from the record |
|---|---|
| vmonitor | vdda where vref falls through half its value |
| vmonhys | vdda at vref's return through half its value less trelease + tsettle ln 2, above vmonitor |
| vdropout | vdda where vok falls |
| vdrophys | vdda at vok's rise less tvok, above vdropout |

The knee is a sum of eight hinges spaced from 20 mV above vmonitor to 0.1 V
above vdropout, each zero above its knot, fitted to vref's shift along the
fall. It acts on vdda at once, so a dropout in a transient moves vref. The
line terms, a slope and a curvature about the trim supply, pass through the
three Newton points less the knee. They act on the supply as held below
0.1 Hz, so the rejection sections alone carry its ripple. In dropout the
transistors' vref depends on the way there (at tt and 2.45 V it sits about
1 mV lower on the rise than on the fall); the knee follows the fall, where
vok is last high. The bench prints the thresholds, each of the four edges
that the model gives on the same record against the transistors'
(edge_*_err_mv), and the knee's worst error.

The offset and divider laws come from the 15 C grid alone, and the model is
compared with the transistors at the grid's eleven midpoints and at -40 and
125 C (row model_agreement, at mid code; codes 0 and 63 and the worst on the
fit grid are printed). It then prints the trim yield: 2000 model parts drawn
(seed 20261222) from a multivariate normal with the covariance of the thirty
samples' parameters (the offset, VEB, dVBE, the resistor ratio, the
divider, the ladder's code-0 resistance and its six segments), each trimmed
by the production trim's own code at 5.0 V, counted within 3 mV at 2.7, 5.0
and 5.5 V (row trim_yield). Beside it, trim_yield_lcb_pct is the one-sided
95% Clopper-Pearson lower bound on that count of model parts. It bounds only
the sampling of the 2000 parts, not the covariance estimated from thirty
samples. The fitted emission of the pair's area term must stay that of the
kit's pnp_05v5 (row model_emission), so a pair drawn with the wrong count is
caught.

A few parameters are not fitted. tnom, area and the knee's shape are set in
the bench's code, the hold's corner in `model/vref.va`, and the rest stand
as the model's defaults, which the card leaves alone:

| Parameter | Value | Reason |
|---|---|---|
| tnom | 27 C | reference temperature of every law |
| area | 8 | the pair's drawn ratio; nf takes up any departure (row model_emission) |
| vdetect | 0.9 V | the dvdd detector's threshold; no bench moves dvdd slowly through it, and the nodvdd bench only holds it at 0 V |
| vlogic | 20 mV | width of the thresholds on pd, the trim pins and dvdd, for Newton's sake |
| vedge | 1 mV | width of the monitor's and the dropout detector's thresholds, far below their hysteresis |
| tfall | 50 ns | how fast the lockouts and vok act; the record's edges agree within about 1 mV at 2 V/ms |
| vband | 1 mV | keeps the model's vok low while its own settle is still under way; vok's time comes from tvok |
| knee shape | 8 knots, width a third of their spacing | form of the dropout knee |
| hold corner | 0.1 Hz | splits the static supply law from the rejection sections |

The other defaults in `model/vref.va` are a typical part rounded from a fit
at tt, for an integrator without a card. No bench uses them: the model bench
and the logic bench pass the card that the fit gives.

Records too long for CI run on the model with the parameters of a model bench
run, and write their page in `doc/records/`, a miss too:

    make yield-record   # trim yield over 20,000 model parts
    make psrr-record    # supply rejection over 2.7 to 5.5 V and -40 to 125 C

## Controller

`rtl/vref_ctrl.sv` is the macro's controller in synthesisable SystemVerilog for
sky130hd, in the dvdd domain. It resets to pd = 1, ready = 0 and trim = 32,
takes a trim write only while pd is high, and raises ready only once pd has
been low and the synchronised vok high for 40 us without a break, counted at
a clock 20% above its CLOCK_HZ parameter (192 cycles at 4 MHz). A fall of vok
clears ready at once and restarts the count, as pd does.

The logic bench (`signoff sim signoff/vref.toml logic --corner tt --samples 0`,
about 2 minutes) first runs a reset test in Icarus that fails on any unknown
output. Benches share no results, so it then runs the model bench's own fit
of the transistors at tt (the same code, netlists and corner, so the same
card) and runs the controller through ngspice's d_cosim around the model
with that card, at 2.7 V with a 10 ohm source: a wake, a trim write in
power-down and one attempted while active, a slow supply dip to 0.1 V below
the supply at which the card's vok falls, a brown-out to 1.5 V below the
card's monitor and a late vok. The bench refuses a card whose thresholds the
2.7 V supply or the brown-out do not clear by 50 mV. It checks that ready is
never high while the model's vref is outside 1.2 mV of its final value and
prints the failures (row logic_bench) with the card's falling thresholds.

`flow/run.py` (`make flow`, about 2 minutes) runs the kit's stock OpenROAD
flow from `$FLOW_HOME` on vref_ctrl (platform sky130hd, `flow/config.mk`,
`flow/constraint.sdc` at 4.8 MHz), then counts the routed result's DRC and
antenna violations and times it in OpenSTA with a 5% derate at three corners,
each of which the flow also repairs:

| Corner | Liberty file | Figures |
|---|---|---|
| slow | ss, 100 C, 1.60 V | setup_slack_slow_ns, hold_slack_slow_ns |
| slow cold | ss, -40 C, 1.60 V | setup_slack_slow_cold_ns, hold_slack_slow_cold_ns |
| fast | ff, -40 C, 1.95 V | setup_slack_fast_ns, hold_slack_fast_ns |

Both slow files are timed because the controller is slower at ss and -40 C
than at ss and 100 C. The kit's sky130hd Liberty files stop at 100 C, so the
hot corner is timed there and not at 125 C. They also stop at 1.95 V, so the
fast corner is timed at 1.95 V, 30 mV below the top of dvdd's range
(1.98 V). The routed layout:

![vref_ctrl](doc/img/vref_ctrl.png)

## Documents

- `doc/design_review.rst`: the faults found in the plan before design, their fixes and the runs that cover them.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
- `doc/crossings.rst`: the crossings of process, supply, temperature and resistor corner that `make crossings` runs outside CI, with every figure of its last run (generated by `python3 -m rigor_vref.crossings`).
- `doc/datasheet.rst`: the datasheet: ports, operating conditions, operation, trim, power-down, integration notes, the row table (`doc/datasheet_rows.rst`, generated by `python3 -m rigor_vref.datasheet`), the curves (`doc/img`, generated by `python3 doc/plots.py`) and the noise estimate.
- `doc/records/`: the records made on the model outside CI (generated by `make yield-record` and `make psrr-record`), and the map of the 10 ms ramp's held step (`doc/records/slow_ramp_steps.rst`), from runs of the ramp bench.

## Planted faults

Each [[fault]] is a patch under `tests/faults/` that signoff applies to a copy
of the project, and it must make a passing check fail there. In
`signoff/vref_core.toml`, one Q2 unit of the core's array loses its emitter
via, which LVS catches. In `signoff/vref.toml`, one device of the core OTA's
output mirror is drawn 14 um wide where its partners are 16 um, which moves
vref at tt out of the vref_typ row; the core is drawn and captured with seven
Q2 units where the design has eight (schematic and layout agree, so LVS
passes), which moves the model's fitted emission from 1.016 to 0.951 and out
of the model_emission row; and the controller's count restarts on pd only,
not on a vok dip, which the logic bench catches.
