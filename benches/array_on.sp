* clamp_array on-voltage at 1.33 A in a 100 ns pulse with a fixed trigger current

.param itrig = 0.45

* PULSER, 72 V into 50 ohm as in the TLP bench
Vtlp tsrc 0 pwl(0 0 10n 0 20n 72 120n 72 130n 0 200n 0)
Rtlp tsrc tres 50
Vitlp tres vdd 0

* TRIGGER, shared by the sixteen R_lim
* Taken from the rail, as the driver takes it, so the 1.33 A into vdd holds
* both the trigger and the cells' current.
Itrig vdd trig pwl(0 0 5n 0 15n {itrig} 125n {itrig} 135n 0)

xdut vdd 0 trig b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 clamp_array

* SNAPBACK, one lnpn per cell as at the top level
.include $ROOT/benches/array_cells.inc

.option method=gear reltol=1e-4 gmin=1e-10 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(tsrc) i(vitlp) i(v.xq0.vcol) i(v.xq1.vcol) i(v.xq2.vcol) i(v.xq3.vcol) i(v.xq4.vcol) i(v.xq5.vcol) i(v.xq6.vcol) i(v.xq7.vcol) i(v.xq8.vcol) i(v.xq9.vcol) i(v.xq10.vcol) i(v.xq11.vcol) i(v.xq12.vcol) i(v.xq13.vcol) i(v.xq14.vcol) i(v.xq15.vcol)
tran 20p 200n 0 1n
let vpad = v(vdd)
let vsrc = v(tsrc)
let ivdd = i(vitlp)

let icol0 = i(v.xq0.vcol)
let icol1 = i(v.xq1.vcol)
let icol2 = i(v.xq2.vcol)
let icol3 = i(v.xq3.vcol)
let icol4 = i(v.xq4.vcol)
let icol5 = i(v.xq5.vcol)
let icol6 = i(v.xq6.vcol)
let icol7 = i(v.xq7.vcol)
let icol8 = i(v.xq8.vcol)
let icol9 = i(v.xq9.vcol)
let icol10 = i(v.xq10.vcol)
let icol11 = i(v.xq11.vcol)
let icol12 = i(v.xq12.vcol)
let icol13 = i(v.xq13.vcol)
let icol14 = i(v.xq14.vcol)
let icol15 = i(v.xq15.vcol)
wrdata array_on.dat vpad vsrc ivdd icol0 icol1 icol2 icol3 icol4 icol5 icol6 icol7 icol8 icol9 icol10 icol11 icol12 icol13 icol14 icol15
.endc
.end
