* logic supply, trim pins, supply and pd feeds, and the load of the macro
.param code=32
.csparam dvdd_level={dvdd}

vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 10

* the tester's trim code as a voltage; a plain dc source, because a transient form
* would override a code set by alter
vcode code 0 dc {code}
bcode code_int 0 v=floor(v(code)+0.5)
btrim0 trim0_src 0 v={dvdd}*(v(code_int)-2*floor(v(code_int)/2))
btrim1 trim1_src 0 v={dvdd}*(floor(v(code_int)/2)-2*floor(v(code_int)/4))
btrim2 trim2_src 0 v={dvdd}*(floor(v(code_int)/4)-2*floor(v(code_int)/8))
btrim3 trim3_src 0 v={dvdd}*(floor(v(code_int)/8)-2*floor(v(code_int)/16))
btrim4 trim4_src 0 v={dvdd}*(floor(v(code_int)/16)-2*floor(v(code_int)/32))
btrim5 trim5_src 0 v={dvdd}*(floor(v(code_int)/32)-2*floor(v(code_int)/64))
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
rtrim4 trim4_src trim4 1k
rtrim5 trim5_src trim5 1k

rpd pd_src pd 1k
rsup vsrc vdda 10

* next stage: adc reference input and a logic gate on vok
.param cload=5p
cload vref 0 {cload}
cvok vok 0 5f
