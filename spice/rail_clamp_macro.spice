* The drawn macro for LVS: the three leaves and the nets between them. The
* snapback model is attached one level above, on b0 to b15.
.subckt rail_clamp VDD VSS en_n test b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15
Xdet VDD VSS n1 vres test e n2 n3 n3b rc_detector
Xdrv VDD VSS vres n1 e n2 n3 n3b trig en_n trigger_driver
Xarr VDD VSS trig b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 clamp_array
.ends rail_clamp
