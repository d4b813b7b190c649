* Model bench: the detector and driver on the 5 us supply ramp with n2 held at
* 0 V, as the keeper holds it while idle; gives the reset's conductance
* against the reservoir from the lag of the timer node n1

* SUPPLY
* 0 to 3.6 V in 5 us, the ramp bench's fast ramp, without its decoupling:
* R_det alone would leave n1 1.6 V behind, so the lag shows where the reset
* takes over
Vsup sup 0 pwl(0 0 5u 3.6)
Rsup sup vdd 1

* INV1'S OUTPUT
* Held low, so the reset's gate drive is the reservoir itself and the trigger
* stays off.
Vfn2 n2 0 0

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
save v(vdd) v(vres) v(n1)
tran 2n 3u 0 2n
let vdd = v(vdd)
let vres = v(vres)
let vn1 = v(n1)
wrdata det_reset.dat vdd vres vn1
.endc
.end
