* The clamp array as the driver sees it: sixteen R_lim, each into its cell's
* base through the lnpn. The drains sit on a 3.3 V bench rail, under the
* avalanche onset, so the base takes only the trigger current.
.include $ROOT/spice/clamp_array.spice
Vitrig trig trigl 0
Vload vload 0 3.3
xload vload 0 trigl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 clamp_array
Xqload0 vload bl0 0 lnpn w=160
Xqload1 vload bl1 0 lnpn w=160
Xqload2 vload bl2 0 lnpn w=160
Xqload3 vload bl3 0 lnpn w=160
Xqload4 vload bl4 0 lnpn w=160
Xqload5 vload bl5 0 lnpn w=160
Xqload6 vload bl6 0 lnpn w=160
Xqload7 vload bl7 0 lnpn w=160
Xqload8 vload bl8 0 lnpn w=160
Xqload9 vload bl9 0 lnpn w=160
Xqload10 vload bl10 0 lnpn w=160
Xqload11 vload bl11 0 lnpn w=160
Xqload12 vload bl12 0 lnpn w=160
Xqload13 vload bl13 0 lnpn w=160
Xqload14 vload bl14 0 lnpn w=160
Xqload15 vload bl15 0 lnpn w=160
