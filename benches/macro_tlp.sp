* rail_clamp macro, extracted: TLP, 72 V, 100 ns, 10 ns edges, 50 ohm

* PULSER
Vtlp tsrc 0 pwl(0 0 10n 0 20n 72 120n 72 130n 0 400n 0)
Rtlp tsrc tres 50
Vitlp tres vpad 0

* CHIP AROUND THE CLAMP
Cdec vpad 0 1n
Rrail vpad vrail 0.5
Vivdd vrail vdd 0

* PINS
Ren en_n 0 1k
Rtest test 0 1k

* MACRO WITH ONE LATERAL N-P-N ON EACH BASE
* Extraction is capacitance only, so VDD, VSS and trig are ideal nets here.
xdut vdd 0 en_n test b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 rail_clamp
.include $ROOT/benches/array_cells.inc

.option method=gear reltol=1e-4 gmin=1e-10 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
tran 20p 400n 0 2n
let vsrc = v(tsrc)
let isrc = i(vitlp)
let ivdd = i(vivdd)
wrdata macro_tlp.dat vpad vsrc isrc ivdd
.endc
.end
