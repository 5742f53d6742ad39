rigor-vref datasheet
====================

rigor-vref is a trimmed 1.200 V bandgap reference for SKY130, built from
g5v0d10v5 MOS devices, pnp_05v5 bipolars, res_xhigh_po resistors and
cap_mim_m3_1 capacitors. It runs from a 2.7 to 5.5 V rail over -40 to 125 C.
Every figure on this page comes from ngspice 45 on the whole macro, with the
core (vref_core) and the trim ladder (vref_trim) extracted from their drawn
layouts and the other five cells as schematics with estimated wire loads.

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

The pre-regulator is a two-stage Miller OTA with a nulling resistor. It
compares vhalf with vpre R4/(R3+R4) and drives a PMOS pass device from vdda,
so vpre = 2.08 vref = 2.5 V. Its bias is a copy of the core's PTAT current.
The core runs from vpre through a 3.5 kohm and 46 pF filter (vcore). The
compensation capacitor of the core OTA runs from the gate of the core's drive
device to vcore, so ripple on vcore does not reach vtop through it.

A supply monitor holds the macro in power-down until vdda clears a replica of
the core OTA's headroom (2.41 V at ss, -40 C; 1.52 V at ff, 125 C; about
0.09 V of hysteresis), and a detector holds it there while dvdd is missing.
Once released, the start-up raises vhalf to about a VEB through a source
follower, so the pre-regulator brings vpre up to 2.5 to 3.4 V at once, and
turns the core OTA's output into the diode of a copy of the drive device that
sinks about 8 uA. vref releases this kick at about 0.8 V and the vhalf floor
at about 0.95 V (tt), and the two loops settle on their own. vok rises on a
timer that starts once the floor is released and the pre-regulator is out of
dropout, and falls at once if either condition is lost.

Trim
----

Six binary xhigh_po segments sit at the bottom of R2B. Each has a bypass
switch and an always-on series switch, so every code has six switch
resistances in the path and the code is monotonic. A higher code raises vref
by about 2.4 mV a step, with a reach of about 76 mV either side of mid code.
The production trim is described in the README.

Power-down
----------

pd high pulls the pass device's gate to vdda, the core OTA's output and bias
to their rails, disables the monitor and the start-up, and pulls vref to vssa.
The same state holds whenever vdda is below the monitor's threshold or dvdd is
below about one threshold voltage.

Results
-------

The results, with every row of the specification and the run that made them,
are in the README. The datasheet's curves (vref against temperature after
trim, supply rejection against frequency, the wake-up transient) are to be
drawn by doc/plots.py from a whole sign-off run; none is committed yet.
