known loop for the tian probe measurement
* gain 1000 with poles at 1 kHz, 1 MHz and 10 MHz, feedback 0.5: dc loop gain 500
e1 n1 0 0 fb 1000
r1 n1 n2 1k
c1 n2 0 159.155n
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 159.155p
e3 n5 0 n4 0 1
r3 n5 n6 1k
c3 n6 0 15.9155p
e4 x 0 n6 0 1
rout x xo 100
vi xo y dc 0 ac 1
ii 0 xo dc 0 ac 0
rf1 y fb 10k
rf2 fb 0 10k
.control
set wr_singlescale
set wr_vecnames
ac dec 50 1 10g
wrdata voltage_run.txt v(xo) i(vi)
alter vi ac = 0
alter ii ac = 1
ac dec 50 1 10g
wrdata current_run.txt v(xo) i(vi)
.endc
.end
