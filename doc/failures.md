# Design failures

Each note gives what was seen, the cause and the fix. The runs are schematic runs with `signoff sim`.

## lnpn instances 1e6 times too small

The first hbm run peaked at 14.1 V with the base nodes at 7 V. The netlist generator wrote `w=160u` on the lnpn instances, but lnpn takes its width in micrometres, so every cell was modelled 1.6e-4 um wide, with kilohms of emitter resistance. The generator now writes `w=160`; the model file was not touched.

## Transient stops when the trigger releases

hbm stopped with 'timestep too small' on an lnpn base node at about 0.53 us, where the trigger turned off and a cell fell back toward self-triggered avalanche. Gear integration and a looser reltol did not help. A gmin of 1e-10 S did, and is set in every bench except standby, whose nanoamp figure it would disturb.

## A 60 mA trigger does nothing with a gain of 1

With the planned 200 um inv3 PMOS and 700 ohm limits the pad peaked at 6.45 V, with the cells at their self-sustained 5.82 V. lnpn's cited gain is about 1, so the base current must be comparable with the collector current. inv3 became a 1600 um PMOS and the limits 40 ohm, giving a 0.43 A trigger and a 5.47 V peak at typ with the eight cells of the first cut.

## Reservoir drained during the hold

trigger_hold read 0.67 us at typ. vres fell from 4.4 V to 2 V in the tail because inv1's NMOS conducted as soon as n1 passed its threshold, long before the trip point. inv1's NMOS became 3 um / 4 um, against a 12 um / 1 um PMOS, and the reservoir 20 pF. The hold became 1.28 us.

## Trigger current that never ended

After the release the rail fell from 0.7 V to 0.2 V and coupled n3 to -0.22 V through inv3's gate capacitance. inv3 then kept 1.6 uA flowing for the rest of the run, so trigger_end read the run length. inv2's PMOS, 10 um at first, could not pull n3 back up on a rail that low. At 40 um it holds n3 on VDD, and trigger_end is 1.35 us at typ.

## False trigger early in a supply ramp

ramp read 491 uA at fast_hot, against the 100 uA limit. At VDD = 1.1 V inv1, running in subthreshold from an 0.85 V reservoir, half-fired n2, and inv2 let inv3 pass 0.45 mA. This is case R10 of the design review. A 1 Mohm rhigh pull-down on n2 mended the three corners, but the crossing at ff with wcs passives and 70 C then drew 26 mA. The pull-down gave way to a keeper NMOS on n2 gated by n3, which holds the idle state while inv1 is subthreshold. ramp now reads at most 14.8 uA at the corners and 29 uA at that crossing.

## Short hold on a second zap

With the keeper and tau = 1.7 us, hbm_rearm held the trigger for only 0.88 us on its second zap at the ss, bcs, 0 C crossing. The bleed leaves the reservoir and n1 at about 0.4 V after 100 ms, which gives the timer a head start. tau went to 2 us (R_det 1 Mohm), and that hold is now 1.03 us.

## live_ilim stopped at a crossing

live_ilim at 10 mA stopped with 'timestep too small' just after test was released, at the ss, bcs, 0 C crossing only. rshunt of 1e12 ohm, now in every bench except standby, let it run.

## R_det fed from VDD

One try fed R_det from VDD instead of the reservoir, which widened the ramp margin. In hbm the rail then settled at 0.45 V with vres, n1 and n2 all near it. inv1 could no longer drive n2 low, so the trigger leaked microamps to the end of the run. A sagged rail could also refire the clamp when it recovered. R_det went back to the reservoir.

## Second zap with a 2 us edge

The first hbm_rearm run reported a 3.4 V peak. The second step in its PWL source was written as `100.01m ... 100.012m`, which is 2 us, not 2 ns. The times are now written to the nanosecond.

## Locked rows refused for want of a reason

`signoff run` refused hbm_peak, trigger_hold, trigger_end, ramp_current, overshoot_recovery, overshoot_no_latch and function. Their benches never use the corner's vdd, because the specification fixes the stimulus or the chip is unpowered, and such a row needs a reason that says so. The fault lay in the locked limits file, whose rows carried no reason, and not in signoff. For a while each row stood in `signoff/pending` with a 'tool:' reason behind a stand-in project row. The locked limits now carry the reasons, so signoff judges the seven rows directly and the stand-ins are gone.

## Fast path on VDD drained the reservoir

The first fast path (an inverter on e driving a PMOS from VDD onto n2) fired the clamp sooner, but once the rail sagged in the discharge tail the PMOS's drain junction to its VDD well emptied n2 and, through inv1, the reservoir into the rail, and the hold fell short. The e inverter and the fast PMOS now run from vres, like inv1.

## e alone could not set the timer on a powered rail

On a powered rail the clamp holds the zap's edge to about a volt within a few nanoseconds, so e rose for too short a time to empty C_det through the set NMOS; n1 dipped and recovered, and the driver released early. Every firing now also sets n1 through a 20 ns pulse taken from n3b at full swing (Xcs, Xrs, Xsets).

## A 250 V zap on a powered rail did not fire at tau_e of 20 ns

Through the supply's 10 ohm and the 1 nF a 250 V zap rises at about 0.17 V/ns, and with tau_e of 20 ns e stayed below the set NMOS's threshold. tau_e went to 50 ns (2 pF and 25 kohm); the 5 us ramp then lifts e by 36 mV, and the lockout keeps the longer detector from refiring at a release.

## Relaxation oscillation in test at 10 mA

With the lockout capacitor charged from VDD, live_ilim at 2.0 V and a 10 mA limit oscillated: the clamp pulled the rail below 1 V, the lockout never charged, the release let the rail recover, the recovery edge set the timer again, and so on. The lockout now charges from vres, which holds the level from before the firing.

## Timestep too small at the releases

live, live_ilim and overshoot stopped with 'timestep too small' on an lnpn node as the trigger released, at a different time in each run, once the new detector made the release sharper. The maximum step was 200 ns. The avalanche excess in lnpn is an unbounded B-source, and a large step across the release lands far up its curve. A 20 ns maximum step in those three benches, and breakpoints every 20 ns for 5 us after each zap in hbm_rearm and hbm_repeat (`benches/step_guide.inc`), let every run complete. A shunt capacitance on every node (cshunt) was tried first; it moved the failure around instead of removing it, and was taken out. The model file was not changed.

## Second firing at the release

On a powered rail the reservoir rises again with the rail after the release, and with a narrower reset PMOS n1 lagged vres by enough to let inv1 fire again. The reset PMOS became 5.4 um / 0.6 um, which returns n1 to vres within 10 ns of the release.

## A strong keeper blocked test at 2.0 V

A stronger keeper held n2 low through live_ilim at 2.0 V at slow_cold, where inv1 runs from a 1.5 V reservoir, so test never fired the clamp and live_ilim's rows read a clamp that did nothing. The keeper went back to 1 um / 4 um, and live_firings and live_ilim_firings now require exactly one firing, so a clamp that does not fire fails those rows.

## One firing counted twice

measure.py counted a firing on every upward crossing of 1 mA, so a trigger current that dipped below 1 mA and rose again within one firing counted twice. A firing now ends only when the trigger current falls below 10 uA, and `tests/test_measure.py` holds a dip to 0.5 mA to one firing and a dip to 5 uA to two.

## Powered zap with en_n held high

With en_n held at vdd on a powered rail, the 2 kV zap did not fire the clamp: the override's NOR tripped too late, the fast path read only e, which the asserted en_n clamps, and the array snapped back on its own (6.86 V at the pad, one cell at 2.1 A, and ngspice stopped with 'timestep too small' at some corners). Attempts, each a signoff sim of hbm_powered at en_high = 1 at typ, slow_cold and fast_hot:

1. The fast path read e alone (the run above): no firing.
2. The override detector o also drives the fast path through a 4 um NMOS, Xfast grew to 40 um so that it overpowers the en_n pull-down on n2, and the NOR's pull-ups became 1 um / 1 um so that it trips lower (0.95 V on o at a 5 V rail, typ, DC): the clamp fires once, but t_clamp_ns is 3.25 ns and the pad peaks at 6.20 V at fast_hot.
3. That NMOS became 16 um, as o rises only to about 1.2 V on the powered zap: 5.69 V (fast_hot), 5.49 V (typ), 5.36 V (slow_cold), hold at least 1.30 us, one firing.

The same three attempts left weak zaps with en_n held high unclamped: at 250 V to 1 kV o does not reach its threshold, which must stay above what the 0.17 V/ns burn-in step gives, so the array snaps back on its own (6.25 V at 500 V, fast_hot; at 1 kV ngspice stops 9 to 10 ns into the zap at typ and fast_hot). The row hbm_powered_en_high_weak_peak stays in `signoff/pending` with these figures.

## Gates at the full rail on 0.45 um devices

The process specification (section 2.4) rates 3.3 V on the gate of the thick-oxide devices only for L of 0.6 um or more at 27 C. Several devices of the repaired driver had their gate at the full rail while idle at L = 0.45 um. Each of them (the reset PMOS, inv2's PMOS, inv3's NMOS, the n3b inverter's NMOS, the NOR's pull-ups and the four NMOS of the en_n disable stacks, whose gates an asserted en_n or the idle override holds at the rail) now has L of 0.6 um or more at the same W/L; the rest see the rail only during an event. The specification's supply range reaches 3.6 V, above the 3.3 V of that rating; this holds for every thick-oxide gate at the rail in a 3.3 V circuit on this kit and is not mended here.

## Timestep too small while the pad floated

The first CI run of the finished circuit stopped hbm_repeat at fast_hot with 'timestep too small' in one lnpn, 28 ms after the second zap, while the floating pad decayed through 0.23 V and the idle driver's subthreshold currents were shifting; the same bench had completed before the last change to the en_n stack. The maximum step there was 1 ms. With 100 us in hbm_repeat and hbm_rearm, both complete at the three corners and the four crossings, with figures within 1 mV of the earlier runs, and each takes about 6 s.

## R_lim probes lost in extraction

The benches read each R_lim's current from the device inside the array (@n.xdut.xarr.xrlim0.nr1[ibody]), but the extracted netlist renumbers its devices, so those probes would find nothing once the array is drawn. Each bench now drives a copy of R_lim with the voltage across the drawn one through an ideal follower and reads the copy's current (`benches/probe_save.inc`, typed out by `scripts/gen_netlists.py`). At typ on the schematic the copies give 0.83 mA/um for the worst limit, against 0.81 mA/um for the 520 mA trigger peak shared evenly by sixteen 40 um limits.

## Block benches that read the wrong load

The first driver bench loaded trig with the array's schematic with its drain grounded, so the trigger current ran into the cells' source and drain junctions alone. The kit's junction model carries 14 mA a cell only at about 4 V, and the bench read 227 mA at typ, while the driver delivers about 0.55 A in the tlp bench. The load is now sixteen R_lim into the lnpn bases with the drains on a 3.3 V bench rail, below the avalanche onset (`benches/trig_load.inc`), which reads 496 to 737 mA. The first detector bench took its on-time from trig above half the supply, which this load never reaches at slow_cold (0 us); it now takes the on-time from the trigger current, as the hbm bench does. With this load the detector bench stopped at fast_hot with 'timestep too small' in one lnpn at the trigger's release; its maximum step went from 10 ns to 2 ns.

## A second firing on the extracted clamp

The first signoff run on the extracted blocks counted two firings in hbm_powered at every corner. The trigger current was then the sum of the lnpn base currents, and on a fast edge those also carry each cell's drain-junction displacement current: it crossed 1 mA at 1.9 ns, fell below 10 uA for 45 ps and rose again as the driver took over. On the schematic the driver acted before that current reached 1 mA. The trigger current is now the sum of the currents through the sixteen R_lim, which the driver alone supplies; hbm_powered at typ reads one firing again.

## Overshoot stopped on the extracted clamp

The same run stopped overshoot at typ with 'timestep too small' in one lnpn 1.5 us after the overshoot, as the trigger released. A maximum step of 5 ns carried it but took about fifteen minutes. Breakpoints every 5 ns from the overshoot to 4 us after it (`benches/overshoot_guide.inc`), with 20 ns elsewhere, carry it in 95 s, with one firing and release in 1.35 us.

## The first planted layout faults were caught before any row

A layout fault must fail a row of the specification. Leaving the digisub marker out of the array cell, or bringing two supply straps closer, shorted ports to the substrate or to each other; LVS fails and the extracted netlist cannot be simulated, so no row is judged. Leaving one limit off the trigger tree keeps the netlist simulable, but array_on_voltage then falls by 0.02 V, because fifteen cells share the same trigger. The row array_uniform (least over most cell current at 1.33 A) was added with the fault, since the substrate trigger exists to turn on every cell, and it reads 4e-8 with the fault and 1.0 without.

## The clamp without its trigger could not be swept

The model bench's first V-I run without the trigger held inv3 off (n3 tied to the driver's supply) and fired the TLP bench at 40 and 72 V. Both stopped with 'timestep too small' in one lnpn at the snapback, 25 ns and 126 ns in. A quasi-static current sweep into the whole clamp, as in the lnpn_cell bench, stopped at 3.3 us with 6.06 V on the pins. Without its trigger the array conducts in the first cell to snap back, so the model's untriggered branch now comes from the lnpn_cell sweep of one cell, with the array's wiring from the top netlist added to its on-resistance.

## The model held the trigger for the steady-rail on-time

The first model took its timer from the 2 ns edge to a steady 5 V rail and held the trigger 2.11 us in the HBM bench, where the transistors hold 1.55 us. In a discharge the rail falls below the reservoir and inv1's crowbar drains it (4.1 V to 3.1 V by 1.3 us at typ), so the timer reaches its trip sooner. The reservoir now droops while the trigger runs from it, at a rate fitted to a second edge run whose rail falls to 1 V; the model holds 1.40 us.

## Leakage fit off by 21 %

A single exponential in supply and temperature fitted the 3 x 3 standby grid within a factor of 1.21, with 4.59 nA at 3.3 V, 27 C against 3.79 nA. The current has a floor of about 3 nA that barely moves with temperature, and a part that rises about e-fold every 19 C. A floor plus an activated part with one shared supply dependence fits every point within 4 %.

## A timer fault that the layout script could not draw

The first candidate for the circuit fault that moves a model figure was the timer resistor written with a tenth of its length. The layout script places the resistor bank and the capacitors above it from the timer resistor's full height, so the shorter resistor shorted VDD to VSS and to the reservoir in the extraction, and no row could be judged. The fault that moves the model is now the trigger driver's supply pin tied to the reservoir in the top-level netlist, which raises both the transistors' and the model's HBM peak.

## The standby current is not settled at 300 us

While fitting the leakage, the standby current at typ read 13.9 nA at 150 us, 7.0 nA at 200 us, 4.8 nA at 250 us and 3.8 nA at 300 us, still falling. The standby rows are upper limits, so a figure read before the current settles is on the safe side, but it is not the settled leakage. The bench was not lengthened.


## A 1 kV powered zap stopped at its release

With inv3's PMOS at 3200 um, hbm_powered at 1 kV stopped at typ with 'timestep too small' in one lnpn 1.5 us after the zap, as the trigger released; the other eight weak-zap runs completed. Breakpoints every 5 ns from the zap to 4 us after it (`benches/powered_guide.inc`, typed out by `scripts/gen_netlists.py`), with the 10 ns maximum step elsewhere, carry it (4.73 V at typ on the schematic), in the same way as the overshoot's guide.

## The trigger tree's vias were counted at half their current

The hand estimate of the array's trigger wiring gave 190 mOhm. Counted again from the drawn array for the wider limits, the TopVia2 between the tree's levels had been taken at half the current that each level carries, and the vias at the feed were left out, so the drawn 40 um array came to about 278 mOhm. The estimate for the redrawn array, counted the same full way, is 207 mOhm, and the top level carries that.

## Two firings counted in one powered turn-on

The first CI-configuration run on the extracted blocks with inv3 at 3200 um counted two firings in hbm_powered at 2 kV, with en_n low and high, at typ, fast_hot and slow_cold. Read from the typ waveform, itrig stays at 1.4 to 1.5 mA from 0.3 to 2.2 ns into the zap while the pad climbs from 3.3 to 4.7 V (inv3's drain junction and gate overlap, now twice as wide), swings to -2 mA for 70 to 100 ps as n3 falls, and then rises to 0.77 A by 2.6 ns: one turn-on, counted twice because the count re-armed on a single sample below 10 uA. At 1600 um the same pre-pulse stayed under 1 mA. Widening Xn3 to shunt it would take about 200 um. The count now re-arms only after itrig has stayed below 10 uA for 1 ns (RELEASE_DWELL in benches/measure.py), far shorter than a release and refiring, which takes tens of nanoseconds.

## The stretch at 1.5 times inv3

The budget from lnpn's own equations asked for about 0.6 A of trigger at slow_cold, read as 1.5 times the 1600 um inv3. At 2400 um (R_lim still 40 ohm) the schematic gave 0.563 A and 5.14 V at slow_cold, 5.21 V at ss, 3.0 V, 70 C with wcs passives: the wider PMOS drops more of the same rail across itself, so the trigger grew by 17 %, not 50 %. 0.60 A took twice the width (3200 um, 4.84 V and 4.91 V), and the drawn blocks and wiring add about 0.2 V, so R_lim also went from 40 to 25 ohm (the design notes, Margin).

## Weak powered zaps with en_n held high stop in ngspice

With inv3 at 3200 um, hbm_powered at 1 kV with en_n held high stopped at typ on the extracted blocks 150.009 us into the run, 9 ns after the zap's edge began, with 'timestep too small' in one lnpn (xq15); the pad had reached 6.31 V. Four reruns of the same deck, each in its own folder with the kit's .spiceinit, changed only the solver options: itl4 at 50, 100 and 200; abstol 1e-9; trapezoidal integration; maxord 2. Each stopped at the same time point. The cause is the model beyond bv: the trigger never takes over, one cell crosses bv on its own, and the avalanche factor's smooth maximum leaves no floor there (M - 1 is 2e6 at bv and passes 1e10 about 20 mV beyond), so that cell's current jumps by amperes within the smallest step ngspice allows. Changing the model's corner width would change models/lateral_npn.lib, which was fixed before sizing, so it was not done. The row stays in `signoff/pending`, with the peak each stopped run reached before the stop.

## The model's hold after the trigger was resized

With inv3 at 3200 um and 25 ohm limits, the model bench of the CI run at typ gave a model hold of 1.26 us against the transistors' 1.96 us; with 1600 um and 40 ohm it was 1.40 against 1.55 us. The model's reservoir droops at S_RES, which the bench fits so that the model's timer gives the on-time of a run with the rail falling to 1 V; the likely cause is that this run no longer stands for the discharge, but it was not traced. The HBM peak still agrees within 0.58 %, and every check of the model's testbench passes; no row judges the model's hold. Not mended yet.

## Trig shorted to VSS in the first macro drawing

The macro's first LVS run found 36 nets against the schematic's 37: trig, with its sixteen R_lim ends and inv3's drains, was on VSS. The Metal2 that joins the VSS stack in the gap to the driver's VSS spine ran 3 um into the driver, across one of inv3's drain strips, which lies in a notch of the spine 2.4 um from the driver's edge. The Metal2 now stops 1 um into the driver, on the spine (at y 13 to 25 um the spine is the driver's first 1.2 um). A connectivity flood from the driver's trig bus over the written GDS found the crossing.

## The first macro drawing broke two DRC rules

The kit's deck flagged the VDD plate under the landings, 33 um of TopMetal1 without slits where the kit allows 30 um (Slt.c), and 18 TopVia1 cuts of the VSS stack in the gap, whose TopMetal1 enclosure was zero on two sides (TV1.d asks 0.42 um). The plate now starts 4 um into the VDD landing and is 29 um wide, and the stack's TopVia1 area sits 0.5 um inside its TopMetal1 on every side.

## Supply paths that the computed wiring showed weak

The first count from the drawn macro gave 3.0 ohm from VDD to the detector and 135 mOhm to the driver. The detector's VDD reached its Metal3 band only through the four TopVia1 and nine Via4 and Via3 cuts of the detector's own corner stack, and the driver's VDD came from two of the array's four straps, each carried end to end. The macro now drops the detector's VDD through its own stack of 44 TopVia1 and 200 Via4 and Via3 cuts onto the band, and extends the driver's first VDD plate over its upper half to the top strap, with a third strap bridged into it: 572 mOhm and 92 mOhm.

## The netlist faults stopped applying

The first CI run with the computed wiring (at 5c6851d) failed in the main configuration's faults check: the patches of the two top-level faults carried the old instance lines of the detector and the driver and the old wiring header as context, so `patch` refused them and signoff counted each as an error. Every spec row of that run was met or pending as before. The patches were written again against the present generator and netlist; `signoff run signoff/rail_clamp.toml --only faults` then showed each planted fault failing its row (function 6.48 V at slow_cold, model_hbm_peak 6.39 V, standby_en_high 6.5e8 nA). That run's clean baseline, a whole spec check, was stopped once the faults had finished, since the next CI run repeats it.

## The model stayed off on a 1 us supply ramp

On 0 to 3.6 V in 1 us through 1 ohm into the ramp bench's rail, the extracted transistors fire once at typ, 0.40 us into the ramp, with 359 mA of trigger current, 615 mA into the pin and 2.15 us of on-time, while the model stayed off and drew 106 uA, the pin capacitance's charging current (`signoff run signoff/rail_clamp_model_ramp.toml` at d6ce7c2). The model set n1 to vres whenever the trigger was off and fired only on e, which this ramp lifts to 0.34 V. In the circuit the reset PMOS conducts less than R_det below about 0.6 V of gate drive, so n1 charges through R_det alone and falls behind the reservoir; a 1 us ramp leaves it 0.9 V behind at 1.0 V of reservoir, inv1 lifts n2, which cuts the reset off further, and inv2 fires. No row saw it: the model bench compared the model on the HBM peak alone, and the ramp benches ran at 10 and 5 us, where neither fires.

- A Python replay of a repaired timer on the transistors' reservoir waveform, with the reset's conductance a function of the reservoir alone (n2 at 0 V), left the model's largest lag on the 1 us ramp at 0.68 V, under inv1's 0.75 V trip: without inv1's lift of n2 the model still stayed off.
- The model's idle timer now charges n1 through R_det and the reset, whose conductance is exp((vres - n2 - V_RST)/V_SR) times R_det's; inv1 lifts n2 by N2_LAG exp((lag - trip)/V_N2) and fires once the lag passes its trip. Two new block runs give the five parameters at the corner: n1 held at 0 V on a slow ramp (V_LAG 0.750 V, N2_LAG 0.419 V, V_N2 58 mV at typ) and n2 held at 0 V on the 5 us ramp (V_RST 0.628 V, V_SR 61 mV, n1's lag fitted to 3.8 mV rms).
- The first build of it fired twice on the 1 us ramp: n2 came from the same step's lag, and at the release the rail's recovery lifted the model's reservoir by 0.3 V in one step, so n2 rose to the reservoir and cut the reset off. n2 now answers the previous step's lag. The model then fires once, 0.36 us into the ramp, with 373 mA of trigger current, 616 mA into the pin and 2.39 us of on-time; its on-time is 11 % long because inv1 trips at 0.59 of a 2.3 V reservoir against the 0.63 of K_TRIP, fitted at 4.5 V.
