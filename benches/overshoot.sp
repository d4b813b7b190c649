* rail_clamp overshoot on a powered rail, 3.3 to 5 V through 10 ohm

.param en_level = 0

* SUPPLY WITH OVERSHOOT
Vsup osrc 0 pwl(0 0 100u 3.3 200u 3.3 200.01u 5 200.21u 5 200.22u 3.3 215.22u 3.3)
Rsrc osrc vsense 10
Visrc vsense vpad 0

* CHIP AROUND THE CLAMP
Cdec vpad 0 1n
Rrail vpad vrail 0.5
Vivdd vrail vdd 0

* PINS
Ven ensrc 0 pwl(0 0 100u {en_level})
Ren en_n ensrc 1k
Rtest test 0 1k

.include $ROOT/spice/rail_clamp.spice
xdut vdd 0 en_n test rail_clamp
.include $ROOT/benches/overshoot_guide.inc

.option method=gear reltol=1e-4 gmin=1e-10 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
set datfile = overshoot.dat
save v(vpad) v(osrc) i(visrc) i(vivdd)
.endc
.include $ROOT/benches/probe_save.inc
.control
tran 1n 215.22u 0 20n
let vpad = v(vpad)
let vsrc = v(osrc)
let isrc = i(visrc)
let ivdd = i(vivdd)
.endc
.include $ROOT/benches/probe_write.inc
.end
