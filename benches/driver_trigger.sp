* trigger_driver output current into sixteen R_lim at a 5 V rail

* SUPPLY AND RESERVOIR
Vsup vdd 0 5
Vres vres 0 5

* DETECTOR OUTPUTS
* n1 falls as the timer is set; e stays low, as after the edge has passed
Vn1 n1src 0 pwl(0 5 20n 5 22n 0)
Rn1 n1src n1 1k
Re e 0 25k

* PINS
Ren en_n 0 1k

xdut vdd 0 vres n1 e n2 n3 n3b trig en_n trigger_driver
.include $ROOT/benches/trig_load.inc

.option method=gear reltol=1e-4 gmin=1e-10 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save v(n1) i(vitrig) v(trig)
tran 0.2n 400n
let vn1 = v(n1)
let itrig = i(vitrig)
let vtrig = v(trig)
wrdata driver_trigger.dat vn1 itrig vtrig
.endc
.end
