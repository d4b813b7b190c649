* rc_detector on-time from a 2 ns edge to 5 V, closed through its driver

* SUPPLY
Vsup sup 0 pwl(0 0 10n 0 12n 5)
Rsup sup vdd 0.1

* PINS
Rtest test 0 1k
Ren en_n 0 1k

* DETECTOR AND ITS DRIVER
* The driver closes the loop through n2, n3 and n3b. Its trig output drives
* sixteen R_lim into a grounded local substrate, which is the array as the
* driver sees it before the cells snap back.
.include $ROOT/spice/trigger_driver.spice
xdut vdd 0 n1 vres test e n2 n3 n3b rc_detector
xdrv vdd 0 vres n1 e n2 n3 n3b trig en_n trigger_driver
.include $ROOT/benches/trig_load.inc

.option method=gear reltol=1e-4 gmin=1e-10 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vitrig) v(n1) v(vres)
tran 1n 6u 0 2n
let vsup = v(vdd)
let itrig = i(vitrig)
let vn1 = v(n1)
let vres = v(vres)
wrdata detector_ontime.dat vsup itrig vn1 vres
.endc
.end
