* the trim switches' gate rail from vref_rail itself, past its kick, for the ladder's own benches;
* foot is a vbe at the core's branch current, where the ladder's foot sits in the core; newton
* needs nodesets on von and the rail's reference, set beside the instance
.subckt gate_rail von foot
vdda vdda 0 2.7
vpre vpre 0 2.5
xrail vdda vpre 0 von 0 vref_rail
ifoot 0 foot 6u
xqf 0 0 foot sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
