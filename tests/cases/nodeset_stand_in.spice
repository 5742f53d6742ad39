* stand-in for the generated nodeset files in the tests of the transient benches: the
* stand-in macro needs no nodeset, and the decks set the fit's temperature
.param nodeset_temp=27 nodeset_vdd={vdd}
