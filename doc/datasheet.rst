rigor-vref datasheet
====================

rigor-vref is a trimmed 1.200 V bandgap reference hard macro for SKY130, built
from g5v0d10v5 MOS devices, pnp_05v5 bipolars, res_xhigh_po resistors and
cap_mim_m3_1 capacitors. It feeds the ADC and regulator references of an
automotive sensor interface from a 2.7 to 5.5 V battery-derived rail over -40
to 125 C. It has a power-down pin, a 6-bit trim and a vok output that tells
when vref can be used. A small controller, vref_ctrl, sequences power-down and
trim from the digital side and raises ready once vref has settled.

The figures on this page come from ngspice 45 on the whole macro, with the
core (vref_core) and the trim ladder (vref_trim) extracted from their drawn
layouts and the other five cells as schematics with estimated wire loads,
except where a row names the model, the RTL or the routed layout as its
source.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 18 58

   * - Port
     - Direction
     - Range
     - Function
   * - vdda
     - supply
     - 2.7 to 5.5 V
     - battery-derived rail
   * - vssa
     - ground
     - 0 V
     - analog ground and substrate
   * - dvdd
     - supply
     - 1.62 to 1.98 V
     - supply of the input level shifters and of vok
   * - pd
     - input
     - dvdd logic
     - power-down, active high
   * - trim[5:0]
     - input
     - dvdd logic
     - trim code, binary, mid code 32; a higher code raises vref
   * - vref
     - output
     - 1.200 V
     - reference, up to 5 pF, no DC load beyond 10 nA
   * - vok
     - output
     - dvdd logic
     - vref settled; rises once the start-up has let go and the
       pre-regulator has been out of dropout for the vok timer's span; low in
       power-down, with dvdd missing, below the supply monitor's threshold,
       in dropout, during any restart and for the timer's span after a fast
       move of vdda

The controller vref_ctrl runs in the dvdd domain. Its parameters are
CLOCK_HZ (4 MHz by default) and WAIT_NS (40,000 ns).

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - clock, up to 20% above CLOCK_HZ
   * - rst_n
     - input
     - asynchronous reset, active low, released through a two-stage
       synchroniser
   * - enable
     - input
     - high to run the macro; pd follows its inverse one clock later
   * - trim_write
     - input
     - loads trim_data into trim; taken only while pd is high
   * - trim_data[5:0]
     - input
     - trim code to load
   * - vok
     - input
     - the macro's vok
   * - pd
     - output
     - to the macro's pd; high after reset
   * - trim[5:0]
     - output
     - to the macro's trim; 32 after reset
   * - ready
     - output
     - vref settled and usable; see the integration notes

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Typical
   * - vdda
     - 2.7 to 5.5 V
     - 5.0 V
   * - dvdd
     - 1.62 to 1.98 V
     - 1.8 V
   * - Junction temperature
     - -40 to 125 C
     - 27 C
   * - Load on vref
     - 0 to 5 pF, at most 10 nA
     - 5 pF
   * - Source impedance of vdda
     - as tested, 10 ohm
     - 10 ohm

The corners are tt (5.0 V, 27 C, dvdd 1.8 V), ss_cold (ss devices, high
resistors and capacitors, 2.7 V, -40 C, dvdd 1.62 V) and ff_hot (ff devices,
low resistors and capacitors, 5.5 V, 125 C, dvdd 1.98 V). Rows that name a
supply or a temperature run there at each corner.

Operation
---------

The core is a voltage-mode Kuijk core. Q1 (one pnp_05v5 W3p40L3p40) and Q2
(eight of them) carry about 6 uA each at 27 C. The core OTA forces the tops of
Q1's branch (na) and of R1 (nb) to the same voltage, so

   vtop = VEB1 + (R2B/R1) VT ln(8 R2B/R2A)

with R2A equal to R2B at mid code. vtop sits near 1.214 V, between the
zero-TC point that ngspice gives and the one that the kit's stated resistor
temperature coefficient would give, because ngspice drops that coefficient.
vref is taken from vtop through R5 and the R6 pair (ratio 0.98751), whose
middle tap vhalf is the pre-regulator's reference.

The pre-regulator is a two-stage OTA. It compares vhalf with vpre
R4/(R3+R4), and its second stage sinks a current from a PMOS diode that the
pass device mirrors at about 20:1, so vpre = 2.08 vref = 2.5 V and the pass
gate stays a diode's source-gate voltage under vdda on supply steps and
ripple. The compensation capacitor runs from the first stage's output to its
mirror's diode through a nulling resistor. Its bias is a copy of the core's PTAT current.
The core runs from vpre through a 3.5 kohm and 46 pF filter (vcore). The
compensation capacitor of the core OTA runs from the gate of the core's drive
device to vcore, so ripple on vcore does not reach vtop through it.

A supply monitor holds the macro in power-down until vdda clears a replica of
the core OTA's headroom (2.41 V at ss, -40 C; 1.52 V at ff, 125 C; about
0.09 V of hysteresis), and a detector holds it there while dvdd is missing.
Once released, the start-up raises vhalf through a source follower to a
floor near a VEB, so the pre-regulator brings vpre up to 2.2 to 2.5 V at
2.7 V (more at a higher supply), and turns the core OTA's output into the
diode of a copy of the drive device that sinks about 12 uA (the kick). The
core OTA's tail comes from a VEB over a resistor, not from vcore, and is
boosted 4.5 times while the kick pulls, so it follows the core's inputs as
they rise. The kick lets go only once vref is above about 0.8 V and the OTA's
input pair carries at least half its tail, and it stays released until vref
falls again. The floor lets go at about 0.95 V of vref, and the two loops
settle on their own. vok rises on a timer that starts once the floor is
released and the pre-regulator is out of dropout, and falls at once if either
condition is lost.

Trim
----

Six binary xhigh_po segments sit at the bottom of R2B. Each has a bypass
switch and an always-on series switch, so every code has six switch
resistances in the path and the code is monotonic. A higher code raises vref
by about 2.4 mV a step, with a reach of about 76 mV either side of mid code.

The production trim runs on the tester at 27 C and 5.0 V. It reads vref at
mid code and at mid code +-8, takes the slope from those reads, predicts the
code, then steps one code at a time until the error changes sign. It keeps the
better of the last two codes, reads it again, and rejects the part if a step
between that code and its neighbours has the wrong sign or departs from the
measured slope by half of it or more. The tool ``vref-trim TABLE.csv`` runs
the same trim on a table of reads (columns ``code,vref_v``) and prints the code
with the error before and after trim. The trim bench runs it on the simulated
macro at every corner and mismatch sample, and its rows give the error after
trim.

Power-down
----------

pd high pulls the pass device's gate to vdda, the core OTA's output and bias
to their rails, disables the monitor and the start-up, and pulls vref to vssa.
The same state holds whenever vdda is below the monitor's threshold or dvdd is
below about one threshold voltage.

Integration notes
-----------------

vok is the macro's own monitor. It rises only once vref is within the error
that the wake_vok_error and ramp_vok_error rows allow, and it falls at once on
a restart, in dropout or when vdda falls below the monitor's threshold, before
vref leaves its band (fall_vok_error row). A supply step across the whole
range restarts nothing (step_restarts row).

vok also falls on any fast move of vdda, and stays low for the vok timer's
span after it. An edge detector compares vdda, high-passed with a time
constant of about 3 us, with thresholds near 0.1 V either way, so a supply
step or a collapse trips it within a fraction of a microsecond while a
100 mVpp tone (the largest ripple the rejection rows allow, 0.31 V/us at
1 MHz) does not. vref's largest error while vok is high is given by the
step_vok_error (1 us edges), step_slow_vok_error (10 us edges) and
brownout_vok_error (5 us and 1 ms collapses) rows, and vok's falls under
100 mVpp tones at 100 Hz and 1 MHz by the ripple_vok_falls row.

In the wake bench of the clean-clone run of commit 13289f0, vok rose 34.5 us
(ff_hot, 5.5 V) to 101.2 us (ss_cold, 2.7 V) after pd fell, 65.9 us at tt and
5.5 V, with vref within 0.76 mV of its final value by then. At ss with high
resistors, 125 C and 2.7 V, where vref takes 51.6 us, vok rose at 78.9 us with
vref within 0.03 mV.

vref settles within 40 us of pd falling at the locked corners (row
wake_time). It does not at slow transistors with their high resistors above
-40 C (row wake_time_slow_warm: 51.6 us at 125 C and 2.7 V, 41.6 us at 27 C),
nor at fast transistors with high resistors (43.3 us at 27 C and 2.7 V, in the
crossings record), where the trim switches' gates, which follow vpre, are
still climbing as vref makes its last 25 mV.

ready is the controller's view of the same state. It rises only after pd has
been low and the synchronised vok high for WAIT_NS without a break, counted
in cycles of a clock 20% faster than CLOCK_HZ, so that the hold lasts 40 us
or more at any clock up to that speed (192 cycles at 4 MHz). A fall of vok
clears ready at once, without waiting for the clock, and restarts the count,
as does pd. The controller takes a trim write only while pd is high, so the
code never changes under a ready reference. Load the trim code after reset and
before enable is raised. With the wake above and a clock of 4 to 4.8 MHz, ready
rises some 75 to 150 us after enable.

The macro needs no power sequence. Without dvdd it holds itself in
power-down with vref and vok low (nodvdd rows), and with vdda below the
monitor's threshold it stays off whatever pd reads. The vok level comes from
dvdd, so vok reads low when dvdd is missing.

Specification
-------------

The row table below is generated by ``python3 -m rigor_vref.datasheet`` from
the spec folder (spec/table.md and spec/values.csv) of the whole run named in
the README, and names that run at its top. Every row of the specification is
listed, with its limit and the least, typical and greatest figure over the
corners and mismatch samples. A row that the run did not measure is written
as not run. Stretch rows are reported and gate nothing.
The drift rows read the res_xhigh_po bodies as flat, because ngspice drops
the kit's stated temperature coefficient, and with that coefficient the
trimmed drift misses the 50 ppm/C limit.

.. include:: datasheet_rows.rst

Curves
------

Every curve is a PNG generated by ``python3 doc/plots.py SPEC "RUN LABEL"``
from the spec folder of the whole run named in the README, with that run's
label printed under the plot. The layout images are drawn by layout/png.py
from the GDS that ``make layout`` writes.

.. figure:: img/vref_temperature.png

   vref over temperature at codes 0, 32 and 63, tt, from the transistors and
   from the Verilog-A model, with their difference (model bench).

.. figure:: img/vref_trimmed.png

   vref over temperature at each corner's supply, after trim at 27 C and
   5.0 V (trim bench).

.. figure:: img/code_table.png

   vref against trim code at tt, 27 C and 5.0 V, as the production trim
   reads it, and the step of each code (trim bench).

.. figure:: img/psrr.png

   Supply rejection against frequency after trim, at 2.7 and 5.5 V, with a
   10 ohm source and a 5 pF load (psrr bench).

The rows state the rejection at 100 Hz and 1 MHz. Between them it has a
minimum near the core loop's crossover, where the core alone rejects 15 to
16 dB and the pre-regulator supplies most of the rest. In psrr bench
runs on commit 2f719f4 at tt, ss_cold and ff_hot and at 2.7, 3.0 and 5.5 V
the lowest rejection from 10 Hz to 10 MHz is 37.7 dB at 200 kHz (ff_hot,
2.7 V) with the 5 pF load and 35.6 dB at 398 kHz (ff_hot, 2.7 V) with no load
on vref but its wiring.

Records made on the model outside CI, over many parts and over supply and
temperature, are in the records folder beside this page (trim yield over
20,000 parts; supply rejection over 2.7 to 5.5 V and -40 to 125 C at the
typical process), each with the model bench run that fitted it.

.. figure:: img/wake.png

   vref and vok after pd falls with the supply up, at 2.7 and 5.5 V (wake
   bench).

.. figure:: img/ramp.png

   vdda, vref and vok for a supply ramp from 0 V in 10 us and in 10 ms, and
   the supply's fall at the end of the record (ramp bench).

.. figure:: img/vref_core.png

   Layout of vref_core.

.. figure:: img/vref_trim.png

   Layout of vref_trim.

.. figure:: img/vref_ctrl.png

   Routed layout of vref_ctrl.

Noise
-----

The noise figures are an estimate. They come from ngspice's small-signal
.noise analysis of the whole macro at its operating point (code 32, untrimmed,
10 ohm supply source, 5 pF load, dvdd up, pd low), from 0.1 Hz to 10 MHz, with
the noise bench (benches/noise.sp) and ``python3 -m rigor_vref.noise``. The
bench has no row, so a whole sign-off run does not run it. The figures below
are from ``signoff sim signoff/vref.toml noise --corner CORNER --samples 0``
at each corner, run on 2026-12-23 on the circuit of commit 13289f0. Each run
took about 8 s.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Density at 1 kHz (nV/rtHz)
     - 929
     - 906
     - 1000
   * - 0.1 to 10 Hz (uV rms)
     - 56.1
     - 57.0
     - 53.8
   * - 10 Hz to 100 kHz (uV rms)
     - 127
     - 113
     - 158
   * - res_xhigh_po body, estimated, at 1 kHz (nV/rtHz)
     - 132
     - 123
     - 128
   * - Negative device noise at 1 kHz (nV/rtHz)
     - 0.021
     - 0.008
     - 0.032
   * - Density at 1 kHz with both corrections (nV/rtHz)
     - 939
     - 915
     - 1008
   * - 10 Hz to 100 kHz with both corrections (uV rms)
     - 133
     - 119
     - 161

Below about 1 kHz the density falls as 1/f, and at 1 Hz about 64% of it comes
from Q1 and most of the rest from the other PNP units and the core OTA. From
10 kHz to 1 MHz the core OTA's devices give 75 to 98% of it, with a local
peak at 100 to 180 kHz, about the core loop's crossover. The 0.1 to 10 Hz figure is flicker noise
almost entirely.

Two limits of the kit's models in ngspice bear on these figures. The body of
res_xhigh_po is a behavioural source whose value depends on its own voltage,
and ngspice gives such a source no noise, so only the two head resistors of
each res_xhigh_po show thermal noise. A head is in series with its body and
nothing else connects between them, so the body's thermal noise reaches vref
as the head's does, scaled by the ratio of their resistances. The noise post
step adds that scaled share for all 146 res_xhigh_po of the macro. It raises
the 1 kHz density by about 1% and the 0.1 to 10 Hz figure by less than 0.01%.
The kit gives res_xhigh_po no flicker noise at all, so none is included.

A fully-on nfet_g5v0d10v5 shows negative thermal noise in ngspice. At tt 16
devices have a negative share (9 at ff_hot, 14 at ss_cold), the largest being
a power-down switch of the core OTA, then level-shifter and start-up devices.
The trim ladder's switches show none. Together the negative shares at 1 kHz
amount to 0.008 nV/rtHz, under 1e-10 of the total power, so they do not lower
the figures visibly. The corrected figures count them as zero. The noise
post step fails the run on any density that is negative, zero, not a number
or missing within a band it integrates.
