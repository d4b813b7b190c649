* Model bench: the detector and driver on a slow rail ramp with the timer node
* n1 held at 0 V, as C_det holds it while the reset is off; gives the lag at
* which inv1 fires and how inv1 lifts n2 against its keeper as the lag nears it

* SUPPLY
* 0 to 2 V in 20 us: 0.1 V/us, slow enough for n2 to settle at each level
* and for e to stay at 5 mV
Vsup sup 0 pwl(0 0 20u 2)
Rsup sup vdd 1

* TIMER NODE
* The source takes the place of C_det, R_det and the reset, so the lag
* vres - n1 is the reservoir itself.
Vfn n1 0 0

* PINS
Rtest test 0 1k
Ren en_n 0 1k

* DETECTOR AND ITS DRIVER, loaded by the array as in the detector_ontime bench
xdut vdd 0 n1 vres test e n2 n3 n3b rc_detector
xdrv vdd 0 vres n1 e n2 n3 n3b trig en_n trigger_driver
.include $ROOT/benches/trig_load.inc

.option method=gear reltol=1e-4 gmin=1e-10 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vitrig) v(vres) v(n2)
tran 5n 20u 0 5n
let vdd = v(vdd)
let itrig = i(vitrig)
let vres = v(vres)
let vn2 = v(n2)
wrdata det_lag.dat vdd itrig vres vn2
.endc
.end
