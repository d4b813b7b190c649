.subckt rc_detector VDD VSS n1 vres test e n2 n3 n3b

* RESERVOIR
* vres feeds R_det and inv1, so the detector keeps its timing while the rail
* sags in the discharge tail. Gate and bulk on vres, so the device blocks once
* the rail falls below the reservoir.
Xdio vres vres VDD vres sg13_hv_pmos w=200u l=0.4u ng=20 as=41p ad=38p ps=228.2u pd=207.6u  ; vres within about 2 V of VDD on a 1.33 V/ns edge
Xcres VSS vres VSS VSS sg13_hv_nmos w=460u l=10u ng=46 as=90.4p ad=87.4p ps=498.1u pd=477.5u  ; 20 pF gate capacitor, ten times C_det in a third of a cmim's area
Xbleed vres n1 VDD VSS sg13_hv_nmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; empties vres into a fallen rail once n1 is high, which rearms the detector

* EDGE DETECTOR
* tau_e = 50 ns: a 250 V zap lifts e past 1 V even where a 10 ohm supply
* slows the rail's rise to 10 ns; a 5 us ramp lifts it 36 mV.
Xce0 VDD e cap_cmim w=25.81u l=25.81u                  ; 2 pF with Xce1, eight times the gates on e
Xce1 VDD e cap_cmim w=25.81u l=25.81u                  ; two halves of a 36.5 um square, as the kit's cmim stops at 30 um
Xre e VSS VSS rppd w=0.5u l=96u b=0                    ; 25 kohm
Xset n1 e VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* SET PULSE
* On a powered rail the clamp holds the edge to about a volt within a few
* nanoseconds, too little for e alone to empty C_det. Every firing therefore
* also sets n1 through a 20 ns pulse taken from n3b at full swing.
Xcs n3b s cap_cmim w=11.5u l=11.5u                     ; 0.2 pF
Xrs s VSS VSS rppd w=0.5u l=192u b=0                   ; 100 kohm
Xsets n1 s VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; empties C_det within about 1 ns

* TIMER
Xrdet vres n1 VSS rppd w=0.5u l=1923u b=0              ; 1 Mohm at 260 ohm/sq
Xcdet0 n1 VSS cap_cmim w=25.81u l=25.81u               ; 2 pF with Xcdet1, tau 2 us
Xcdet1 n1 VSS cap_cmim w=25.81u l=25.81u
Xreset n1 n2 vres vres sg13_hv_pmos w=5.4u l=0.6u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u  ; returns n1 to vres within 10 ns of release, faster than vres rises with a recovering rail; loses to Xsets

* LOCKOUT
* lk charges while the trigger is on and decays through R_lk after release, so
* the rail's own recovery edge cannot set the timer again. It charges from vres:
* a current-limited supply leaves the rail under 1 V while the clamp is on.
Xlkp lk n3 vres vres sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; slow, so the set pulse ends before e is clamped
Xclk lk VSS cap_cmim w=18.3u l=18.3u                   ; 0.5 pF
Xrlk lk VSS VSS rppd w=0.5u l=1923u b=0                ; 1 Mohm, lockout of about 0.5 us after release
Xlock e lk VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* TEST
Xtest n1 test VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; overpowers Xreset
Xtestpd test VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; holds an open test pin low

.ends rc_detector
