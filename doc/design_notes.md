# rail_clamp design notes

rail_clamp holds VDD to VSS during an ESD event by turning on the lateral n-p-n of sixteen gate-grounded sg13_hv_nmos cells from their local substrate. An edge detector and timer (rc_detector) see the fast edge of the event whatever the rail's level before it, a three-stage inverter chain (trigger_driver) turns it into trigger current, and each cell's rppd limit (clamp_array) steers an equal share of that current into the cell's centre tap. The kit's MOS models have no snapback, so the top level (rail_clamp) places one lnpn subcircuit on every cell. Each figure here names its run. Most come from the CI runs of the present circuit (inv3 at 3200 um, R_lim 25 ohm) on the extracted blocks: those of the Layout section from the CI run at 5c6851d, with the wiring resistance computed from the drawn macro, and most others from the CI runs at bd5740d to 76da75a, with the hand-estimated wiring, which the computed wiring moved by 0.03 V or less (Wiring resistance). The sizing runs and the first cut's tables come from the schematic, and say so. Every figure that involves a cell in snapback is model-dependent.

## Snapback model

`models/lateral_npn.lib` was committed before any block was sized and has not been changed since, except for one comment corrected (the description of the smooth maximum in its avalanche factor). Its parameters come from the kit's own process data and from two papers; the file names the document and section beside each value.

| parameter | value | source |
|---|---|---|
| avalanche BV | 6.1 V | SG13G2 Process Specification, section 2.4 (BVDSSNHV045 typical, at 100 pA/um) |
| Miller exponent | 3 | Manduteanu, On Miller's approximation in silicon plane junctions, abstract (3 at 1e17 cm-3) |
| multiplied seed current | 0.32 pA/um | SG13G2 Process Specification, section 2.4 (IOFFNHV045 target) |
| forward gain | 1 | Ker et al., Substrate-triggered ESD clamp devices for power-rail ESD clamp circuits, section 4.1 (Fig. 11) |
| saturation current | 2.05e-20 A/um | kit junction model of sg13_hv_nmos (idsatrbot) over 0.38 um2 of source per um |
| emitter and collector resistance | 5.8 ohm um each | SG13G2 Process Specification, section 2.14 (17 ohm per contact), Layout Rules section 5.14 (0.34 um pitch) |
| junction capacitance | 0.33 fF/um | kit junction model (cjorbot) |
| R_b | 196 ohm per cell | kit substrate-tap model (ptap1) for the cell's 1 um x 1 um centre tap |

No stored source gives TLP figures (Vt1, Vh, on-resistance, It2) of a comparable 3.3 V device, so none of these was fitted. The single-cell bench `benches/lnpn_cell.sp` prints what the model gives (`signoff sim signoff/rail_clamp.toml lnpn_cell --corner typ`):

| figure | lnpn (model-dependent) | cited value |
|---|---|---|
| vt1_v | 6.86 V | onset cross-check: BVDSS 5.3 V min, 6.1 V typical at 100 pA/um (process specification, section 2.4) |
| vh_v | 5.87 V | none found |
| ron_ohm_mm | 0.0083 ohm mm | none found; contacts only, so this is a lower bound |
| vhold_3v6_70c_v | 5.84 V | must exceed 3.6 V, or the clamp would latch on a live rail |
| It2 per cell | not modelled | about 1.2 A for a 160 um cell: 3.3 kV HBM at W/L = 300/0.3 um (Operation principles of gate-driven and substrate-triggered designs for ESD protection, section Experimental verification) read through HBM = It2 x 1500 ohm (Ker et al., section 4.2, eq. 1) |

Two consequences drive the design. First, the holding voltage of 5.87 V at the cell, plus 0.67 V across the bench rail, puts a self-triggered clamp above 6.0 V at the pad. Second, with a gain near 1 the base current has to be comparable with the collector current, so the trigger has to carry a large share of the discharge itself. The on-resistance is optimistic because the model has no drift or spreading resistance in the collector path. A cited on-resistance would raise every peak figure, so the margins below are model-dependent.

## Width window

Off-current per micrometre of sg13_hv_nmos with gate, source and bulk at 0 V, from a settled transient (`make windows`, which runs `scripts/windows.py`):

| L (um) | ff, 3.6 V, 70 C (pA/um) | tt, 3.3 V, 27 C (pA/um) |
|---|---|---|
| 0.45 | 8.58 | 0.0814 |
| 0.6 | 1.21 | 0.0128 |
| 0.8 | 0.737 | 0.00897 |
| 1.0 | 0.692 | 0.00911 |

The 60 nA array budget at fast_hot allows about 7 mm at L = 0.45 um, far more than the design review feared. We keep L = 0.45 um because the kit's BVDSS, which sets the model's avalanche, is specified there. The cell is fixed at 16 fingers x 10 um (160 um) around one centre tap, so the width is set by the number of cells. More cells lower the on-voltage mainly because their limits in parallel pass more trigger current from the same inv3. Runs of the first cut's whole circuit (before the detector repairs) at 4, 8 and 16 cells, each made on a copy with only the cell count changed in `scripts/gen_netlists.py`:

| cells | array width (mm) | tlp vpad_v, typ | standby idd_na, fast_hot |
|---|---|---|---|
| 4 | 0.64 | 6.01 | 33.4 |
| 8 | 1.28 | 5.59 | 39.0 |
| 16 | 2.56 | 5.27 | 50.2 |

We take 16 cells (2.56 mm), which leak about 22 nA at fast_hot. In the present circuit the largest single-cell collector current in hbm is 39 mA (slow_cold, CI run, extracted), about 3% of the cited It2 per cell.

## Trigger sizing

At 1.33 A the cells must sit near 5.2 V, or lower, to leave room for the 0.67 V rail. There, M - 1 is about 0.5, and the collector current is (I_trig - N x V_be / R_b) / (1 - gain x (M - 1)) for N cells. Solving for 1.33 A of total current gives a trigger of about 0.4 A with eight cells, and more with sixteen, whose R_b also take their share. The first cut had inv3's PMOS at 1600 um and 40 ohm limits; the stretch at ss, 3.0 V, 70 C took it to 3200 um at L = 0.4 um (160 fingers of 20 um, drawn as two rows of 80) and the limits to 25 ohm (the Margin section below). Each cell's rppd limit is drawn 60 um wide and 5.77 um long, so that its current stays within the kit's DC rating for rppd of 1.2 mA/um (process specification); at 10 um wide the first cut's limit carried 3 mA/um. In the hbm bench the trigger peaks at 642 mA (typ) and the worst limit carries 0.68 mA/um (fast_hot), 0.91 mA/um in hbm_powered and 0.99 mA/um in hbm_powered with en_n held high (fast_hot; the CI run, extracted blocks).

inv3's gate is now about 7 pF. inv2's NMOS stays at 80 um: the powered takeover, which it sets, is 2.37 to 2.59 ns at the three corners (hbm_powered t_clamp_ns, the CI run), inside its budget (Takeover time, below). inv2's PMOS is 60 um at L = 0.6 um, larger than a trip point alone would need: after the release it must hold n3 on a falling rail, and with 10 um n3 was coupled below ground and inv3 kept a few microamps flowing for the whole run. Xn3, which holds trig low while idle, is 13 um.

## Margin

The specification's stretch asks for the 2 kV peak below 5.0 V. With inv3 at 1600 um and 40 ohm limits, the extracted blocks gave 5.65 V at slow_cold and 5.74 V at ss, 3.0 V, 70 C with wcs passives (the crossing where the trigger is weakest and the cells hold highest), and 6.34 V at slow_cold on a copy of lnpn with half its gain. The trigger was resized for the stretch at that crossing.

### Budget at 1.33 A

The tlp bench prints the pad voltage at 1.33 A along its two paths: the bench rail, the array's supply wiring and the array (collector to emitter) on one; the driver's supply wiring, inv3, the trigger wiring, R_lim and the cell's V_be on the other, with the trigger current; the rest of the second path is the array's VSS wiring. "Before" is the circuit of commit 772a0f0 (1600 um, 40 ohm) with this budget print, "after" the circuit of this run (3200 um, 25 ohm, redrawn driver and array); both on the extracted blocks with the hand-estimated wiring, slow_cold from the CI run, the crossing from the crossings run below. "Drawn macro" is the same circuit with the wiring computed from the drawn macro (the CI run at 5c6851d).

| part | crossing, before | crossing, after | slow_cold, before | slow_cold, after | slow_cold, drawn macro |
|---|---|---|---|---|---|
| pad, vpad_v (V) | 5.860 | 4.918 | 5.787 | 4.794 | 4.782 |
| trigger current (A) | 0.466 | 0.641 | 0.489 | 0.651 | 0.649 |
| bench rail (V) | 0.661 | 0.671 | 0.662 | 0.672 | 0.672 |
| array's supply wiring (V) | 0.154 | 0.144 | 0.152 | 0.143 | 0.109 |
| array, collector to emitter (V) | 5.045 | 4.103 | 4.972 | 3.979 | 4.001 |
| driver's supply wiring (V) | 0.051 | 0.063 | 0.054 | 0.064 | 0.060 |
| inv3 (V) | 2.655 | 1.814 | 2.465 | 1.622 | 1.619 |
| trigger wiring (V) | 0.134 | 0.198 | 0.141 | 0.201 | 0.237 |
| R_lim (V) | 1.342 | 1.155 | 1.394 | 1.162 | 1.158 |
| V_be (V) | 0.925 | 0.925 | 0.980 | 0.980 | 0.980 |

Before, the array sat at 5.0 V, where lnpn's avalanche factor M - 1 is about 0.4 and the cells' own multiplication carries much of the current. From lnpn's equations, the collector current is (I_trig - N V_be / R_b) / (1 - gain (M - 1)), and a pad under 5.0 V in hbm, about 5.15 V in tlp, leaves the array near 4.3 V after the rail and the wiring, where M - 1 must fall to about 0.16 (the junction at about 3.1 V). The estimate asked for roughly 0.6 A of trigger at slow_cold, read at first as 1.5 times inv3's width. Runs on the schematic checked it before the sizing was drawn. The 0.6 A estimate held: at 0.60 A the schematic's hbm peak was 4.84 V at slow_cold. The width did not: a wider PMOS drops more of the same falling rail across itself, so 1.5 times the width gave 17 % more trigger (0.563 A), and 0.60 A took twice the width (doc/failures.md, The stretch at 1.5 times inv3). After the resizing the array sits at 3.98 V at slow_cold in tlp (M - 1 about 0.14).

### Sizing runs

Each point is a copy of the circuit of commit 772a0f0 with only inv3's width and R_lim changed, on the schematic with that commit's wiring estimate (trig 288 mOhm): `signoff sim signoff/rail_clamp.toml hbm` and `tlp --corner slow_cold --schematic`, and the same benches of `crossings/rail_clamp_crossings.toml` at ss_hot (ss, 3.0 V, 70 C, wcs).

| inv3 PMOS (um) | R_lim (ohm) | hbm vpeak_v, slow_cold / crossing | tlp vpad_v, slow_cold / crossing | tlp trigger (A), slow_cold / crossing | |
|---|---|---|---|---|---|
| 1600 | 40 | 5.59 / 5.65 | 5.73 / 5.77 | 0.481 / 0.455 | before |
| 1600 | 25 | 5.49 / 5.57 | 5.64 / 5.70 | 0.502 / 0.474 | |
| 2400 | 40 | 5.14 / 5.21 | 5.32 / 5.38 | 0.563 / 0.543 | 1.5 times the width |
| 3200 | 40 | 4.84 / 4.91 | 5.04 / 5.09 | 0.603 / 0.588 | |
| 3200 | 25 | 4.56 / 4.66 | 4.75 / 4.84 | 0.636 / 0.620 | chosen |
| 4000 | 25 | 4.30 / 4.39 | 4.49 / 4.57 | 0.660 / 0.648 | not taken |

A lower R_lim alone buys about 0.1 V, because inv3, not the limit, sets most of the trigger path's drop. 3200 um with 25 ohm was chosen: on the schematic it left 0.34 V to the stretch at the crossing, for the drawn blocks and wiring, which took about 0.2 V before. 4000 um would buy another 0.25 V, but at the schematic's fast_hot it drew 88 nA of standby against the 100 nA limit and held the trigger to 9.2 us after a 250 V zap, near the 10 us trigger_end limit; it was not taken. The R_lim at 25 ohm is drawn 60 um wide (5.77 um long), so each carries its larger share within the rppd rating: the same current through a 40 um limit would be about 1.4 mA/um (hbm_powered at fast_hot, scaled from the 60 um figure of the CI run).

### What it cost

Figures of the CI run of this circuit (extracted blocks), against the same rows before (the README's figures at commit 772a0f0, CI run at a70c125):

| figure | before | after | limit |
|---|---|---|---|
| hbm vpeak_v, slow_cold / typ / fast_hot | 5.65 / 5.30 / 5.10 V | 4.60 / 4.29 / 4.12 V | 6.0 V, stretch 5.0 V |
| tlp vpad_v, slow_cold / typ | 5.79 / 5.45 V | 4.79 / 4.47 V | 6.0 V |
| standby, fast_hot | 42 nA | 56.9 nA | 100 nA |
| standby, typ | 3.8 nA | 3.99 nA | 20 nA |
| area of the three blocks | 47,214 um2 | 48,471 um2 | |
| worst R_lim density, hbm / hbm_powered / powered with en_n high (fast_hot) | 0.89 / 0.91 / 0.93 mA/um | 0.68 / 0.91 / 0.99 mA/um | 1.2 mA/um |
| 5 us ramp, clamp-cell current (slow_cold) | 27.4 uA | 28.0 uA | 100 uA |
| powered takeover t_clamp_ns, fast_hot / typ / slow_cold | 2.35 / 2.49 / 4.38 ns | 2.37 / 2.47 / 2.59 ns | budget 3.03 / 3.31 / 3.60 ns |
| trigger hold, fast_hot | 1.34 us | 1.63 us | >= 1 us |
| trigger end, slow_cold | 1.81 us | 2.60 us | <= 10 us |

inv3's gate-edge leakage scales with its width, so the standby at fast_hot rose by 15 nA; inv3 now draws about 30 nA of the 57 nA there, and the array about 22 nA. The trigger holds longer with the larger inv3; the cause was not traced (the model's hold moved the other way, doc/failures.md). The powered takeover is now inside its budget at every corner, with inv2 unchanged driving the doubled gate. Every row met before is still met.

### Half the lateral gain

`signoff/rail_clamp_half_gain.toml` runs hbm and tlp at slow_cold and at ss, 3.0 V, 70 C with wcs passives on `models/sensitivity/lateral_npn_half_gain.lib`, which `scripts/gen_netlists.py` (`make netlists`) writes from `models/lateral_npn.lib` with only the gain changed (0.5); `tests/test_generated.py` checks that the copy differs from the model in that one line. Its rows hold both figures below 6.0 V. In its run on this circuit (`signoff run signoff/rail_clamp_half_gain.toml`, as CI runs it) the hbm peak is 5.22 V at slow_cold and 5.35 V at the crossing, and the TLP figure 5.45 V and 5.57 V, against 6.34 V and 6.46 V at slow_cold before the trigger was resized (the sensitivity run at commit ff6fbb0). Both rows are met. At half the gain the trigger carries more of the current (0.81 A at slow_cold in tlp), and the array sits at 4.65 V.

## Detector and driver

The first cut's detector tripped inv1 at a fraction of the reservoir, which on a powered rail fires only once the reservoir passes about 5.3 V. The repaired detector sets its timer on the zap's edge instead, so firing does not depend on the rail's level before the zap. Every size below is commented beside its device in `spice/rc_detector.spice` and `spice/trigger_driver.spice`.

| part | devices | size and reason |
|---|---|---|
| reservoir | Xdio, Xcres, Xbleed | 200 um PMOS diode (bulk on vres, blocks once the rail sags); 20 pF thick-oxide gate capacitor, ten times C_det; a 0.3 um / 5 um bleed from vres to VDD, gated by n1, empties it into a fallen rail after the hold |
| edge detector | Xce0, Xce1, Xre, Xset | C_e 2 pF cmim (two 25.81 um squares, as Magic's generator stops at 30 um) and R_e 25 kohm rppd, tau_e = 50 ns: a 250 V zap, which rises at about 0.17 V/ns through the 10 ohm supply and the 1 nF, lifts e past 1 V, while the 5 us ramp lifts it 36 mV. Xset (20 um) pulls n1 low from e |
| set pulse | Xcs, Xrs, Xsets | on a powered rail the clamp holds the edge to a volt within nanoseconds, too short for e alone; each firing also sets n1 through a 20 ns pulse (0.2 pF, 100 kohm) from n3b |
| timer | Xrdet, Xcdet0, Xcdet1 | 1 Mohm rppd and 2 pF cmim (two 25.81 um squares) on vres, tau 2 us, which holds 1.35 us at fast_hot while the rail sags |
| reset | Xreset | 5.4 um / 0.6 um PMOS from vres to n1, gated by n2: above about 1 V of reservoir it returns n1 to vres within 10 ns of a release and holds it there while idle, so no event starts with a head start; it loses to Xset and Xsets. Below about 1 V of reservoir it is off (at typ it conducts as R_det does at 0.63 V of gate drive, e-fold more every 61 mV), n1 lags the reservoir through R_det alone, and on a ramp of 0 to 3.6 V in 1 us the lag reaches inv1's trip and fires the clamp (Real-number model, below) |
| lockout | Xlkp, Xclk, Xrlk, Xlock | lk charges from vres while n3 is low and decays through 1 Mohm and 0.5 pF (0.5 us) after the release; Xlock holds e low meanwhile, so the rail's own recovery edge cannot set the timer again. Charged from vres because a current-limited supply leaves the rail below 1 V while the clamp is on |
| inv1 | Xn1, Xp1, Xkeep | 3 um / 4 um NMOS against a 12 um / 1 um PMOS on vres (long NMOS: little crowbar current from the reservoir); a 1 um / 4 um keeper on n2, gated by n3, holds the idle state in subthreshold |
| fast path | Xien, Xieo, Xiep, Xfast | e (4 um) or the override detector o (16 um) pulls eb low and a 40 um PMOS from vres lifts n2 before inv1 has switched; it carries 1.8 times the en_n pull-down stack's current at mid-rail (typ, DC) |
| inv2, inv3 | Xn2, Xp2, Xn3, Xp3 | as in the trigger sizing above |
| en_n filter | Xren, Xcen | 1 Mohm rppd and a 10 pF gate capacitor, 10 us, so en_n driven by logic on the zapped rail acts only after the event |
| open-pin hold | Xhn, Xhp, Xhpd | a half latch: an inverter on en_n drives a 0.3 um / 10 um pull-down on the pin, which holds an open pin low and lets go once a driver lifts it past the inverter's trip, so an asserted pin draws only leakage |
| override | Xco, Xro, n3b inverter, NOR | its own detector o (0.5 pF cmim, 4 kohm, tau_o = 2 ns): a 2 kV zap lifts o past 1 V within 2 ns, the 1.7 V burn-in step in 10 ns only to about 0.34 V. The NOR of o and n3b drives ovb low, which opens both disable stacks, and holds it low while n3 is low, for the whole on-time. Weak 1 um / 1 um pull-ups make the NOR trip at 0.95 V on o at a 5 V rail (typ, DC) |
| disable | Xen, Xenb, Xeen, Xeenb | en_n's filtered level pulls n2 and e low through stacks that ovb opens |
| test | Xtest, Xtestpd | 10 um NMOS from n1 overpowers the reset PMOS; a 0.3 um / 10 um pull-down holds an open pin low. With en_n held high the disable stack holds n2 low against inv1, so en_n wins (row live_en_high_firings, no firing at any corner) |

Every device whose gate sits at the full rail while idle, or while en_n is asserted, has L of 0.6 um or more, the shortest for which the process specification (section 2.4) rates 3.3 V on the thick-oxide gate. The specification's range reaches 3.6 V, above that figure; this holds for any thick-oxide gate at a 3.6 V rail and is not mended here.

Figures of the CI run on the extracted blocks (the hbm bench, 2 kV, unpowered, and the ramp bench):

| corner | trigger_hold_us | trigger_end_us | ramp icell_peak_ua (10 us) | ramp_fast icell_peak_ua (5 us) |
|---|---|---|---|---|
| typ | 1.96 | 2.22 | 12.9 | 26.6 |
| fast_hot (bcs passives) | 1.63 | 1.77 | 12.0 | 25.3 |
| slow_cold (wcs passives) | 2.23 | 2.60 | 13.8 | 28.0 |

The ramp peak is the reservoir and detector charging current; no ramp fires the clamp. `doc/hbm_trigger.png` (`make plots`, which runs hbm at typ and fast_hot on the circuit as it is now) shows the pad voltage and the trigger current against time: about 0.65 A at the peak, then following the discharge down as the rail sags, until the timer releases at 1.6 to 2.0 us.

## Takeover time

t_clamp_ns is the time from the edge start until the VDD pin carries 90% of the zap current. Unpowered (hbm) it is 6.0 to 6.9 ns against the plan's 5.3 ns; the clamp takes over gradually, the 1 nF never carries the full current, and the pad peaks at 4.60 V (slow_cold). On a powered rail (hbm_powered) the budget is the time at which the pad would pass 6.0 V with the clamp off. Figures of the CI run and of the crossings run, extracted blocks:

| corner | vdd | t_clamp_ns | budget (ns) | vpeak_v |
|---|---|---|---|---|
| fast_hot | 3.6 V | 2.37 | 3.03 | 5.23 |
| typ | 3.3 V | 2.47 | 3.31 | 5.03 |
| slow_cold | 3.0 V | 2.59 | 3.60 | 4.84 |
| ss, 3.0 V, 70 C, wcs (crossing) | 3.0 V | 2.64 | 3.60 | 4.88 |

With inv3 at 1600 um the takeover at slow_cold and at the crossing was 0.1 to 0.8 ns late; with 3200 um it is inside the budget at every corner. With en_n held high the takeover is about 0.4 ns later (2.80, 2.89 and 3.05 ns at fast_hot, typ and slow_cold), still inside, and the pad reaches 5.69 V (fast_hot).

## Weak powered zaps with en_n held high

With en_n held at vdd on a powered rail, the trigger can fire only through the override detector o (tau_o 2 ns), whose threshold must sit above what the 0.17 V/ns burn-in step gives (design review, P4); a 250 V to 1 kV zap on the powered rail rises at about that rate, so o stays below its threshold and the array snaps back on its own or not at all. The row `hbm_powered_en_high_weak_peak` stays in `signoff/pending`; three attempts are in doc/failures.md. hbm_powered now prints the pad's peak whether or not the clamp takes over (`took_over = 0`, and no t_clamp_ns), so the row shows a figure wherever ngspice completes. In the CI run of this circuit (extracted blocks):

| corner | 250 V | 500 V | 1 kV |
|---|---|---|---|
| slow_cold | 4.36 V, no firing | 5.72 V, no firing | 5.35 V, fired and took over |
| typ | 4.66 V, no firing | 6.02 V, no firing | stopped 9 ns into the zap, pad at 6.31 V |
| fast_hot | 4.96 V, no firing | stopped 20 ns into the zap, pad at 6.16 V | stopped 7 ns into the zap, pad at 6.52 V |

The stopped runs end with 'timestep too small' in one cell (xq15) as it crosses bv without its trigger; the figure is the last pad voltage written before the stop, so the true peak is at least that (doc/failures.md, Weak powered zaps with en_n held high stop in ngspice). signoff counts the three as runs with no value.

The next thing the failure notes propose is a level detector that fires the trigger through an asserted en_n once the rail passes about 5.5 V, whatever its slope. It was analysed before anything was built (design review, B5). `benches/level_trip.sp` (bench level_trip of the crossings configuration) sweeps VDD on two candidate stacks, four and five diode-connected thick-oxide PMOS over a 1 Mohm rppd sensed by an NMOS, and runs the bench's powered 1 kV zap with the clamp off for the time from each trip to 6.0 V. `signoff sim crossings/rail_clamp_crossings.toml level_trip --corner CORNER --samples 0`, in the crossings run below:

| figure | fast_hot (ff, 3.6 V, 70 C) | typ | slow_cold (ss, 3.0 V, 0 C) |
|---|---|---|---|
| four-stack trip (V) | 4.46 | 4.88 | 5.21 |
| four-stack current at 3.6 V (nA) | 411 | 287 | 186 |
| four-stack trip to 6.0 V on a powered 1 kV zap (ns) | 3.17 | 2.61 | 2.07 |
| five-stack trip (V) | 5.52 | 5.99 | 6.38 |
| five-stack current at 3.6 V (nA) | 166 | 70 | 20 |
| five-stack trip to 6.0 V (ns) | 1.12 | 0.02 | -1.21 |
| pad from 5.5 to 6.0 V (ns) | 1.16 | 1.25 | 1.37 |

Neither stack fits, on either test. The trip must lie above 5.0 V, the top of the 3.3 to 5.0 V overshoot that en_n must ride through (row overshoot_en_firings, 0 at every corner and crossing), and early enough that the driver takes over before the pad reaches 6.0 V: on the powered rail the takeover takes 2.3 to 2.6 ns from the zap's edge with en_n low and 2.6 to 3.2 ns with en_n high (t_clamp_ns at the three corners and four crossings), while the pad climbs from 5.5 to 6.0 V in 1.16 to 1.37 ns. That leaves a window from 5.0 V to somewhat under 5.5 V, and the trip would have to spread by less than about 0.3 V across the corners to sit in it. The four-stack spreads by 0.75 V: it trips at 4.46 V at fast_hot, inside the overshoot, where it would fire the clamp on every burn-in step, and it draws 411 nA at 3.6 V, four times the 100 nA standby limit. The five-stack spreads by 0.87 V: it leaves 1.12 ns at fast_hot, less than the takeover, none at typ, and trips 1.21 ns after the pad has passed 6.0 V at slow_cold. A stack of thick-oxide diodes follows each device's threshold across process and temperature, so a longer or a shorter stack moves the spread with it. A trip that held still across the corners would need a reference that does not follow them, such as a bandgap, which would have to run from an unpowered rail within a nanosecond. P7 is therefore recorded as out of reach by analysis, and no level detector was built; the row stays pending with the figures above.

## Layout

The deliverable is one macro, `rail_clamp`, drawn by `layout/rail_clamp.tcl`. That script reads the three leaves as written, places them and draws only the wiring between them and the pins. It generates no device. Each leaf is drawn by its own short Magic script (`layout/*.tcl`, run by `make layout`) from the kit's device generators, and `scripts/kit_layers.py` then adds two layers that Magic's IHP technology does not write: EXTBlock over every rppd, without which no deck sees the resistor, and DigiSub (60/0) over Magic's digisub, which Magic writes as DigiBnd (16/0). Each leaf has its own configuration of kind analog (`signoff/BLOCK.toml`) with DRC, LVS, extraction, one row on the block alone and the own rule check below, and so has the macro (`signoff/rail_clamp_macro.toml`, the Macro section). Every figure of `signoff/rail_clamp.toml` is simulated on the three extracted leaves (capacitance only) with the wiring resistance computed from the drawn macro at the top level (Wiring resistance, below).

| block | width x height (um) | area (um2) | estimate before drawing (um2) |
|---|---|---|---|
| rc_detector | 90.0 x 170.1 | 15,305 | 23,000 |
| trigger_driver | 69.5 x 169.25 | 11,763 | 13,000 |
| clamp_array | 127.4 x 168.0 | 21,403 | 15,000 |
| total of the three | | 48,471 | 51,000 |
| rail_clamp, the macro | 332.9 x 176.0 | 58,590 | |

The leaves add up to 3.4 times the kit's IOPadIOVdd cell (80 x 180 um, 14,400 um2) and the macro to 4.1 times.

- rc_detector: the six rows of the 20 pF gate capacitor at the bottom, each in its own guard ring, then the rppd bank (R_e, R_det, R_lk, R_s), with R_det and R_lk drawn the same way side by side (35 straight segments of 54.94 um each), then a routing channel and the row of small MOS with the vres n-well at the right. Every cmim lies over the rppd bank, where each capacitor net meets the bank or the top row. C_e and C_det are each two 25.81 um squares, because Magic's cmim generator stops at 30 um; the schematic lists the same parallel parts. About 85 x 75 um of Metal5 and TopMetal1 over the gate capacitor is still free.
- trigger_driver: inv3's PMOS (160 fingers of 20 um, two rows of 80 one above the other in one well) along the bottom edge with the trig bus (TopMetal1) below it, its drains and sources rising through Metal3 and Metal4 bands to Metal5 and TopMetal1 fingers over both rows; the VDD bus ends in three TopMetal2 plates tied to the TopMetal1 bus over its whole height; two logic rows with the VDD and vres wells on the right and the disable stacks and NOR pull-downs as adjacent pairs, R_en (64 segments of 30.05 um) and the 10 pF gate capacitor at the top. The override capacitor lies over the logic rows, its top plate part of the VDD bus.
- clamp_array: sixteen copies of one square cell (20.4 um ring) on a 28 x 43 um lattice, two cells to a unit, with each cell's R_lim beside its tap (one above the unit, one below; a 60 um limit is longer than a unit is wide, so each unit's limits sit outward and reach under the spines, and the tree is mirrored with them so that every limit sees the same wiring from the feed). A cell is two 8-finger halves around the centre p+ tap, inside a grounded p+ ring, with digisub over the interior only. The trigger tree is drawn to be fed at the array's centre (trig on TopMetal2) and reaches every R_lim over the same path (trunk, branch, riser, cross-piece, leg); the macro feeds it at the bottom end of the trunk instead (Macro, below). VDD and VSS run on TopMetal2 straps, two a row, joined by TopMetal1 spines at both edges.

In `build/extracted/clamp_array.spice` each of b0 to b15 reaches exactly the bulks of its cell's sixteen fingers and one end of its R_lim, and signoff's LVS keeps the sixteen bases apart. The kit's DRC deck passes with the DigiSub layer drawn.

### Macro

The floorplan is a row from the pin edge on the left: the VDD and VSS landings, the array, the driver and the detector. The array sits beside the landings, so the discharge current takes the shortest path, and the driver sits between the array and the detector, so trig stays short. The detector is flipped left to right, which brings its pins to face the driver, and its sensitive nodes (e, o, n1) sit at its far side and top, away from the trig band along the bottom edge and from the landings.

| pin | layer | place |
|---|---|---|
| VDD | TopMetal2 | landing 10 um wide along the whole left edge (x 0 to 10 um, 176 um long) |
| VSS | TopMetal2 | landing 10 um wide, 5 um from the VDD landing (x 15 to 25 um, 176 um long) |
| en_n, test | Metal2 | 1 um pads at the right edge (y 152.25 and 146.79 um) |
| b0 to b15 | Metal2 | labels over the array's own base straps, in the top cell, so that the snapback model can be attached to the extracted macro |

The chip's VDD and VSS buses join the landings over their whole length. The VDD landing feeds a TopMetal1 plate through 237 TopVia2 cuts along its length, and the plate runs under the VSS landing into the array's outer TopMetal1 spine, so that spine carries almost no current along its length. The plate stops at 29 um of width, under the 30 um above which the kit asks for slits. The array's VSS straps run on into the VSS landing on TopMetal2. Each strap is fed from its left end only, where the hand estimate took both spines fed at their middles.

The driver's trig bus, along its bottom edge on TopMetal1, carries the whole trigger to its left end. There it meets a band of TopMetal1 and TopMetal2 in parallel, which runs under the array to a TopMetal1 column that rises at the array's centre into the bottom pad of the trigger trunk. The array is raised 8 um to leave room for the band, which keeps 1.7 um of TopMetal1 from the array's feet and 5.1 um of TopMetal2 from its lowest strap, as the kit's wide-metal rule asks. A TopMetal2 strip over the driver's bus, 2 um below its VDD plates, doubles the bus. The column fills the only free TopMetal1 path into the array from outside (12 um wide between the cells' bars), so the trunk is fed at its bottom end instead of its centre: the cells of the upper row pair see the trunk's 0.13 ohm at half the trigger current more than those of the lower pair, about 42 mV at 0.65 A, or 1.7 mA less trigger in a cell of about 40 mA.

The driver's VDD comes from the right ends of the array's four VDD straps, three of them bridged on TopMetal2 into the driver's first VDD plate, which the macro extends over the driver's upper half (free of top metal) to the fourth strap. That top strap runs on over the driver to the detector, where it drops through its own stack (TopVia2, TopVia1, Via4, Via3) onto the detector's Metal3 VDD band. The lowest VSS strap runs into the gap between the array and the driver and drops through a stack to Metal2 onto the driver's VSS spine, and a Metal2 and Metal3 line along the bottom edge carries VSS on to the detector's bottom band. The signals between driver and detector run on Metal4 tracks in the two 8 um gaps and on Metal5 over the driver's upper half. en_n and test cross the detector on Metal5, in a band free of it, and drop to Metal2 in a 3 um column at the right edge.

The macro's configuration (`signoff/rail_clamp_macro.toml`) holds the kit's DRC deck, LVS against `spice/rail_clamp_macro.spice` (the three leaves and the nets between them), extraction, the LEF that `make layout` writes into `build/layout/rail_clamp.lef` (signoff's lef check), the own rule check at zero and one row on the macro alone: the TLP pad voltage at typ on the extracted macro with an lnpn on every base. Extraction is capacitance only, so VDD, VSS and trig are ideal nets in that run and the row carries no wiring resistance; at typ it reads 4.27 V (the macro configuration's run at commit 5c6851d), against the main configuration's tlp figure on the leaves with the computed wiring given in the comparison below.

The area is not below the leaves' sum, which was the aim. The three leaves stand side by side in 286.9 um of width at three heights (168.0 to 170.1 um). The landings and the gap between them take 27 um of the width, the two 8 um gaps between the leaves and the 3 um column for the en_n and test stacks 19 um, and the trig band under the array raises the height to 176 um. Of the 10,119 um2 over the leaves' sum, 4,752 um2 are the landings, 3,344 um2 the gaps and the column, and 2,023 um2 the unequal heights and the band. Meeting the aim would need leaves redrawn to one height, with the landings over the array and the band inside the driver. The miss stays listed in `signoff/pending`.

### Block rows

| row | bench | limit | schematic | extracted |
|---|---|---|---|---|
| detector_ontime | a 2 ns edge to 5 V; the detector closed through the driver into the array's trigger load | 1.0 to 4.0 us | 1.79 to 2.49 us | 1.84 to 2.55 us |
| driver_trigger_current | n1 falls with the rail at 5 V; sixteen R_lim into the cells' bases through the lnpn | >= 450 mA | 496 to 737 mA (1600 um, 40 ohm) | 940 to 1,377 mA |
| array_on_voltage | 1.33 A in 100 ns with 450 mA of trigger taken from VDD | <= 5.33 V | 4.99 to 5.05 V | 5.12 to 5.13 V |
| array_uniform | least over most cell collector current in that window | >= 0.8 | 1.0 | 1.0 |

The figures span typ, slow_cold and fast_hot: the schematic's from `signoff sim ... --schematic` with the first sizes, the extracted from `signoff run signoff/BLOCK.toml` on the blocks as drawn now (the CI run). The array row keeps its 450 mA of trigger, so its figure did not move with the new limits. The driver and array rows are a pair: the driver must deliver the trigger current that the array row assumes. The array's limit is 6.0 V less the 0.67 V that the bench rail drops at 1.33 A, not the 5.0 V budget of the whole clamp: with 450 mA of trigger the array alone sits at 5.0 to 5.1 V, while in the tlp bench the driver delivers more. The array figures are model-dependent.

### Own rule check

`scripts/layout_rules.py` measures LU.b (every part of an N+ area outside a well within 20 um of a substrate tie, with a 64-sided disc) and the wide-metal spacing rules on each written GDS, and checks that the GDS's top cell labels every port of the block in the netlist under test. The bench rules in each block's configuration holds every count at zero; all fifteen are zero. The kit's DRC deck, as signoff runs it, misses a gap between two lines that are both wide: a test layout with two 12 um Metal2 lines 0.5 um apart over 12 um, and two 6 um TopMetal2 lines 4 um apart over 60 um, passed it, while the own script flags both (its tests build the same cases). The kit's Metal1 rule file measures the layer against its own wide part, so that a wide line's own edge, lying in both, shields the gap to the next wide line; the other failures look the same but their rule files were not read. This stays listed in `signoff/pending`.

### Planted layout fault

`tests/faults/limit_off_trigger_tree.patch` leaves out the TopVia1 under the foot of one limit in `layout/clamp_array.tcl`, so that cell's R_lim is off the trigger tree. The fault's entry sits in the macro's configuration, whose build draws the leaf and then the macro again from the patched script, and the macro's LVS catches it (the macro configuration's faults check in the CI run at 5c6851d). Before the macro was drawn the entry sat in the array's configuration, where the array_uniform row failed on the extracted netlist (4e-8, the untriggered cell carries no collector current); array_on_voltage alone would not catch it, since with fifteen cells sharing the trigger the array sits 0.02 V lower.

### Wiring resistance

Extraction gives capacitance only, so the resistance of the supply and trigger wiring is computed from the drawn macro by `scripts/wiring.py` and typed into `spice/rail_clamp.spice` by the netlist generator, which every bench of the main, half-gain and crossings configurations uses. Each path is a list of pieces measured on the written GDS: a straight strap on one layer, whose squares come from its drawn width sampled every 0.1 um along it, and a via array, whose cuts are counted in a box. The kit's typical sheet and via resistances apply (the kit's interconnect description for its extraction tools, conductor and via tables): Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018 and TopMetal2 0.011 ohm per square; contact 17, Via1 to Via4 9, TopVia1 2.2 and TopVia2 1.1 ohm each. A strap that collects or delivers evenly along its length counts a third of its end-to-end resistance, a supply strap feeding four cells from one end 0.42 of its length to the last cell (the mean cell), a level of the trigger tree counts with the share of the trigger current that it carries, and identical parallel pieces divide. `tests/test_wiring.py` holds the measurement to a known strap, a strap of two widths, a via array, parallel branches and failing inputs.

| resistor | path | main parts (mOhm) | computed (mOhm) | hand estimate (mOhm) |
|---|---|---|---|---|
| Rwvdda | VDD landing to the array's cells | TopVia2 from the spine into the four straps (23), straps (14), per-cell TopVia2 (9), Via3 and Via4 (8), contacts (5), landing and plate (7), the rest (10) | 75.7 | 73 |
| Rwvssa | VSS landing to the array's cells | straps (14), per-cell TopVia2 (9), Via3 and Via4 (6), contacts (4), the rest (10) | 42.2 | 69 |
| Rwvddd | VDD landing to inv3's sources | the four straps end to end (41), the landing, plate and spine (30), inv3's Via2 to Via4 (15), the rest (7) | 91.9 | 98 |
| Rwtrig | inv3's drains to each R_lim | trig bus with its TopMetal2 strip (41), band under the array (65), column (60), TopVia2 between tree levels (112), trunk (29), inv3's vias and fingers (24), the rest (34) | 364.9 | 309 |
| Rwvddt | VDD landing to the detector's VDD band | top strap (163) and its run over the driver (219), the detector's stack (140), the rest (49) | 571.8 | not counted |
| Rwvssd | VSS landing to the driver's VSS spine | the lowest strap (169), the stack's TopVia2 (138), Via2 to Via4 (241), the rest (95) | 642.6 | not counted |
| Rwvsst | driver's VSS to the detector's bottom band | Metal2 and Metal3 line along the bottom edge | 1,272.5 | not counted |

`python3 scripts/wiring.py` prints every piece of every path. The hand estimate left out the wiring between the blocks and took the driver's trig pin as one ideal net; the computed trig path counts the band and the column (125 mOhm together) and the driver's bus carrying the whole trigger to its left end (41 mOhm), while the tree counts less than the hand figure because the bottom feed takes the lower pair's half of the trigger straight off the trunk's end. The array's VSS is lower because the landing feeds the straps directly on TopMetal2. The detector and the driver's VSS carry milliamps, so their resistors move no figure that a row judges by more than a few millivolts, but they are in the netlist so that every drawn path is. The lnpn instances sit on the array's side of the resistors.

Every row of the main configuration is judged on this netlist at every corner in CI. Against the hand estimate (the CI runs at bd5740d, 59a7b96 and 76da75a, figure for figure alike) the CI run at 5c6851d gives:

| row | worst corner | hand estimate | computed wiring | change |
|---|---|---|---|---|
| hbm_peak | slow_cold | 4.60 V | 4.59 V | -0.01 V |
| hbm_peak at typ, fast_hot | | 4.29, 4.12 V | 4.28, 4.12 V | -0.01, 0.00 V |
| function (tlp) | slow_cold | 4.79 V | 4.78 V | -0.01 V |
| function_typ (tlp) | typ | 4.47 V | 4.46 V | -0.01 V |
| hbm_powered_peak | fast_hot | 5.23 V | 5.25 V | +0.02 V |
| hbm_powered_en_high_peak | fast_hot | 5.69 V | 5.72 V | +0.03 V |
| hbm_powered_weak_peak | fast_hot, 1 kV | 4.96 V | 4.97 V | +0.01 V |
| hbm_repeat_peak | slow_cold | 4.61 V | 4.60 V | -0.01 V |
| hbm_en_peak, hbm_en_high_peak, hbm_rearm_peak | slow_cold | 4.60 V | 4.59 V | -0.01 V |
| trigger_hold, hbm_repeat_hold, hbm_powered_hold | fast_hot | 1.63, 1.63, 1.31 us | 1.63, 1.63, 1.31 us | none |
| live_trigger_end | slow_cold | 2.01 us | 2.02 us | +0.01 us |
| ramp_current | slow_cold | 13.8 uA | 13.7 uA | -0.1 uA |
| hbm_powered_rlim, hbm_rlim | fast_hot | 0.91, 0.68 mA/um | 0.91, 0.68 mA/um | none |
| model_agreement | typ | 0.58 % | 0.61 % | +0.03 % |
| half_gain_hbm_peak | ss, 3.0 V, 70 C, wcs | 5.35 V | 5.34 V | -0.01 V |
| half_gain_tlp | ss, 3.0 V, 70 C, wcs | 5.57 V | 5.56 V | -0.01 V |

Every other row of the main configuration (ramps, overshoot, standby, live, live_ilim, the cell's holding voltage, the mismatch rows and the firing counts) reads the same to the digits the README gives. The pending weak powered zaps with en_n held high read as before (6.02 V at 500 V at typ, no firing), and the three runs that stop in ngspice stop with the pad at 6.16, 6.33 and 6.50 V (6.16, 6.31 and 6.52 V before). The computed supply wiring of the array is lower than the estimate (118 against 142 mOhm for VDD and VSS together), which the array's 0.11 V of supply drop in tlp shows (0.14 V before), and the computed trig wiring is higher (365 against 309 mOhm, 0.24 against 0.20 V), so the pad barely moved. The powered zaps rise by 0.02 to 0.03 V, and their takeover times by 0.01 to 0.02 ns (t_clamp 2.38 to 2.61 ns against 2.37 to 2.59 ns); the cause was not traced further. The crossings and the sensitivity runs of these notes were made with the hand estimate and were not rerun.

### Current density at 1.33 A

The kit gives DC ratings only (SG13G2 Process Specification, current density section): Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um, contact 0.3 mA, Via1 to Via4 0.4 mA, TopVia1 1.4 mA and TopVia2 10 mA each, and rppd 1.2 mA/um.

The macro's own wiring is counted at 1.33 A into the clamp with 0.65 A of trigger (tlp at slow_cold), so 0.68 A through the array's VDD and 0.65 A through the driver's, from the drawn widths and the cut counts of `scripts/wiring.py`. Where TopMetal1 and TopMetal2 run in parallel the current divides by their conductance.

| path | layer | element | load | DC rating | ratio |
|---|---|---|---|---|---|
| VDD | TopVia2 | 237 from the landing into the plate | 5.6 mA | 10 | 0.56 |
| VDD | TopMetal1 | plate under the VSS landing, 154.8 um long | 8.6 mA/um | 15 | 0.57 |
| VDD | TopVia2 | 48 from the spine into the four straps | 27.7 mA | 10 | 2.8 |
| VDD, VSS | TopMetal2 | four straps of 8.4 um at their fed ends | 39.6 mA/um | 16 | 2.5 |
| driver VDD | TopMetal2 | three bridges and the extended plate, 33.6 um | 19.3 mA/um | 16 | 1.2 |
| trig | TopMetal2 | strip over the driver's bus, 4.8 um, at the bus's left end | 82 mA/um | 16 | 5.1 |
| trig | TopMetal1 | the driver's bus, 5.1 um, at its left end | 49 mA/um | 15 | 3.3 |
| trig | TopMetal2 | band under the array, 9.5 um | 49 mA/um | 16 | 3.0 |
| trig | TopMetal1 | band under the array, 6.3 um | 30 mA/um | 15 | 2.0 |
| trig | TopMetal1 | column into the trunk, 12 um | 54 mA/um | 15 | 3.6 |
| trig | TopMetal1 | trunk to the upper pair, 12 um | 27 mA/um | 15 | 1.8 |
| trig | TopVia2 | 20 at each pair's pad | 16 mA | 10 | 1.6 |

The trig path into the array is the worst part of the macro, up to 5.1 times its DC rating. The driver's bus, drawn in the leaf, would carry 8.4 times its rating without the macro's TopMetal2 strip. The test mode's 100 mA, the only continuous current in this path, stays within every rating above.

The table below covers the leaves. It was counted on the first drawing, with inv3 at 1600 um, 40 um limits and about 0.5 A of trigger (0.83 A through the array's VDD, 1.33 A through its VSS, 52 and 83 mA a cell, 31 mA an R_lim), and has not been recounted for the redrawn driver and array. With the trigger at 0.65 A the trigger tree carries about 1.3 times these loads and the array's VDD about 0.8 times; the driver's current per finger is about 0.65 times as large, over twice the fingers. The straps, spines and trunk, whose feed the macro changed, are in the table above. The R_lim row is from the CI run of the circuit as drawn now.

| path | layer | element | load | DC rating | ratio |
|---|---|---|---|---|---|
| array VSS | TopVia2 | 8 a cell | 10.4 mA | 10 | 1.04 |
| array VDD, VSS | TopVia1 | 80 a cell | 0.65 to 1.04 mA | 1.4 | 0.74 |
| array VDD, VSS | Via4 | 150 / 216 a cell | 0.35 to 0.38 mA | 0.4 | 0.95 |
| array VDD, VSS | Via3 | 120 / 180 a cell | 0.43 to 0.46 mA | 0.4 | 1.15 |
| array VDD, VSS | Via1, Via2 | 192 / 240 a cell | 0.27 to 0.35 mA | 0.4 | 0.88 |
| array VDD, VSS | contact | 232 / 290 a cell | 0.22 to 0.29 mA | 0.3 | 0.97 |
| array trig | TopMetal2 | branch, 5.6 um | 22.3 mA/um | 16 | 1.39 |
| array trig | TopVia2 | 4 from branch to riser | 15.6 mA | 10 | 1.56 |
| array trig | rppd | R_lim, 60 um | 0.64 to 0.68 mA/um (hbm row); 0.91 in hbm_powered, 0.99 with en_n held high (fast_hot) | 1.2 | 0.57 to 0.83 |
| driver trig, VDD | Metal1 + Metal2 | diffusion strips | 1 to 1.6 mA over 0.66 mA | | 2.4 |
| driver trig, VDD | Via2, Via4 | | 0.56 to 0.78 mA | 0.4 | 1.95 |
| driver trig | TopMetal1 | fingers into the bus | 18 mA/um | 15 | 1.2 |
| driver VDD | Metal3 + Metal4 | band ends | 11 mA over 8 mA | | 1.4 |
| driver | contact, Via1, Via3, TopVia1, TopVia2, TopMetal2 | | | | under 1 |

These are electromigration ratings for continuous current, while an HBM discharge lasts about a microsecond; the kit publishes no pulse rating, so these figures are not a pass or fail for the discharge. The only continuous current through this path is the test mode's, at most 100 mA from a current-limited supply, which every part carries within its rating. Bringing the trigger tree within its DC rating costs about 20% more array area (wider cell and row pitches); the driver's strips sit at the finger pitch and would need another finger layout. Neither is done.

## Measurement

`benches/measure.py` reads each bench's wrdata table and prints the figures; `tests/test_measure.py` holds its tests. Clamp-cell current is the current into the VDD pin, read by a 0 V source in the bench. It contains the array's drain current, the lnpn collector currents and the trigger current, plus the detector's and driver's own currents, so it can only read high. Trigger current is the sum of the currents through the sixteen R_lim. Extraction renumbers the array's devices, so each R_lim's current is read from a copy of it in the bench (`benches/probe_save.inc`), driven through an ideal follower by the voltage across the drawn one; the copy draws nothing from the clamp. The lnpn base terminals are not used for the trigger, because on a fast edge they also carry each cell's drain-junction displacement current, which on the extracted array crossed 1 mA before the driver acted and read as a second firing. A firing is the trigger current rising through 1 mA from the off state; it is off again only once the current has stayed below 10 uA for 1 ns (RELEASE_DWELL), so a dip within one firing, or the capacitive pre-pulse and swing of a powered zap's turn-on, is not counted twice (doc/failures.md, Two firings counted in one powered turn-on). rlim_ma_um is the largest current through any R_lim divided by its width.

## Mismatch

The mismatch rows draw ten fixed seeds at typ. No cited matching data exist for the lateral n-p-n, so every lnpn is identical and the draw covers only the kit's devices: the detector and driver MOS, the resistors, the capacitors and the sixteen R_lim. Over the ten seeds (the CI run at commit ff03a48) the hbm peak spans 5.067 to 5.096 V, the hold 1.551 to 1.563 us, the 10 us ramp 11.72 to 11.77 uA and the 5 us ramp 24.33 to 24.42 uA, so the rows say little about current sharing between real cells.

## Standby

Figures of the CI run, extracted blocks:

| corner | idd_na, en_n low | VDD plus en_n pin, en_n held high | limit |
|---|---|---|---|
| typ (3.3 V, 27 C) | 3.99 | | 20 |
| fast_hot (3.6 V, 70 C) | 56.9 | 56.9 | 100 |

At fast_hot the array leaks about 22 nA (the width window above). Doubling inv3 to 3200 um raised the figure from 42 to 57 nA, so inv3's PMOS now draws about 30 nA, most of it gate-edge leakage to the well, which scales with width and not with length. An asserted en_n adds under 0.01 nA: the half latch's pull-down is off once the pin is high.

## Simulation

Every run except standby sets gmin to 1e-10 S and rshunt to 1e12 ohm. Without them, the avalanche generator stopped the transient with 'timestep too small' as the trigger released (gmin), and once in live_ilim at the ss with bcs crossing (rshunt). live, live_ilim and overshoot keep the step at or below 20 ns, and hbm_rearm and hbm_repeat place breakpoints every 20 ns for 5 us after each zap (`benches/step_guide.inc`) and keep the step at or below 100 us while the pad floats between zaps; with larger steps the sharper release of the repaired driver stopped those runs at random points (doc/failures.md). The added conductance is far below the currents those benches judge. standby keeps the defaults, because 1e-10 S across a 3.6 V junction is already 0.36 nA. On the schematic the runs took 1 to 60 s each on one thread; on the extracted blocks they take longer (overshoot about 95 s), and the spec check of `signoff/rail_clamp.toml` took 714 s of the 12 min 35 s CI run at commit 487bb7d. With inv3 at 3200 um, `signoff run signoff/rail_clamp.toml` alone took 22 min 57 s on this machine, its spec check 1,179 s and the planted faults 197 s. hbm_powered with its sweeps is the longest bench.

## Crossings

The four crossings of the specification's ranges (`crossings/rail_clamp_crossings.toml`) were run once, outside CI, on the schematic: `make crossings` for every bench at commit 9f04312, and `make crossings CROSSING_BENCHES="hbm_powered hbm_en_high overshoot standby"` again at commit 0630e54, after the en_n disable NMOS went to L = 0.6 um at the same W/L; the table takes those four benches from the second run, whose figures differ from the first by at most 0.02 V, 0.01 us and 0.1 ns. hbm_repeat and hbm_rearm were run once more at the four crossings with `signoff sim crossings/rail_clamp_crossings.toml hbm_repeat hbm_rearm` after their maximum step went from 1 ms to 100 us (at commit 0630e54's circuit); their figures moved by at most 1 mV and 1 ns. Each cell is the worst figure of the bench at that crossing; swept rows give the worst over their points. Every run completed except those listed below the table, and every figure meets its limit. signoff sim also prints two misses there that do not apply: the stretch goal, and the 20 nA standby limit, which the specification sets at typ alone.

| bench, figure | ss, 3.0 V, 70 C, wcs | ff, 3.0 V, 70 C, bcs | ff, 3.6 V, 70 C, wcs | ss, 3.0 V, 0 C, bcs |
|---|---|---|---|---|
| hbm vpeak_v | 5.51 | 4.87 | 4.94 | 5.40 |
| hbm trigger_hold_us | 1.83 | 1.35 | 1.91 | 1.25 |
| hbm t_clamp_ns | 7.78 | 7.16 | 7.26 | 7.82 |
| hbm rlim_ma_um | 0.70 | 0.87 | 0.85 | 0.75 |
| hbm at 250 V to 1 kV, vpeak_v | 4.12 | 3.52 | 3.57 | 3.95 |
| hbm_powered vpeak_v | 5.22 | 4.69 | 5.14 | 5.11 |
| hbm_powered trigger_hold_us | 1.77 | 1.31 | 1.77 | 1.25 |
| hbm_powered t_clamp_ns | 3.84 | 2.50 | 2.31 | 3.14 |
| hbm_powered icell_end_ua | 0.062 | 0.093 | 0.115 | 0.037 |
| hbm_powered firings | 1 | 1 | 1 | 1 |
| hbm_powered at 250 V to 1 kV, vpeak_v | 4.51 | 4.35 | 4.88 | 4.53 |
| hbm_powered, en_n high, vpeak_v | 5.37 | 5.14 | 5.53 | 5.56 |
| hbm_powered, en_n high, trigger_hold_us | 1.77 | 1.32 | 1.77 | 1.25 |
| hbm_en vpeak_v | 5.51 | 4.87 | 4.94 | 5.40 |
| hbm_en_high vpeak_v | 5.51 | 4.87 | 4.94 | 5.40 |
| hbm_en_high trigger_hold_us | 1.84 | 1.35 | 1.92 | 1.26 |
| hbm_en_high icell_max_ma | 49.7 | 43.1 | 43.6 | 47.4 |
| hbm_rearm vpeak_v | 5.51 | 4.87 | 4.94 | 5.40 |
| hbm_rearm trigger_hold_us | 1.83 | 1.34 | 1.91 | 1.25 |
| hbm_repeat vpeak_v | 5.51 | 4.87 | 4.94 | 5.40 |
| hbm_repeat trigger_hold_us | 1.83 | 1.34 | 1.91 | 1.25 |
| ramp icell_peak_ua (10 us) | 11.8 | 11.0 | 12.1 | 11.3 |
| ramp icell_peak_ua (5 us) | 24.5 | 23.5 | 26.3 | 23.5 |
| power_cycle firings (off 1, 5, 20 us) | 0 | 0 | 0 | 0 |
| overshoot recover_us | 1.65 | 1.13 | 1.63 | 1.09 |
| overshoot firings, en_n low / high | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 |
| live trigger_end_us | 2.02 | 1.45 | 1.91 | 1.41 |
| live icell_end_ua | 0.063 | 0.094 | 0.116 | 0.049 |
| live_ilim trigger_end_us (worst limit) | 2.29 | 1.62 | 2.30 | 1.91 |
| live_ilim firings | 1 | 1 | 1 | 1 |
| standby idd_na (en_n high the same within 0.01 nA) | 4.9 | 35.7 | 51.5 | 2.8 |
| tlp vpad_v | 5.62 | 5.02 | 5.09 | 5.53 |
| lnpn_cell vh_v | 5.84 | 5.84 | 5.84 | 5.89 |

hbm_powered with en_n held high at 250 V and 500 V gave no figure at any crossing: the clamp does not take over (P7 of the design review). At 1 kV it fired and held at ss, 3.0 V, 70 C (5.24 V) and ff with wcs passives (5.38 V), fired only for 8 ns at ff, 3.0 V, 70 C (6.85 V, one cell carrying the zap), and stopped with 'timestep too small' at ss, 0 C. These belong to the row hbm_powered_en_high_weak_peak, which stays pending.

At ss, 3.0 V, 70 C the powered takeover (3.84 ns) is 0.24 ns later than the time at which the pad would pass 6.0 V with the clamp off; as at slow_cold the takeover is gradual and the pad stays at 5.22 V.

### Crossings on the resized circuit

The crossings were run once more, outside CI, on the circuit of commit c87413a (inv3 3200 um, R_lim 25 ohm, redrawn driver and array, extracted blocks with the recounted wiring): every bench of `make crossings` at every crossing, as `signoff sim crossings/rail_clamp_crossings.toml BENCH --corner CROSSING --samples 0 --out DIR`, four at a time, each into its own folder. Every run completed except three of the weak powered zaps with en_n held high, and every figure meets its limit except the rows that do not apply or stay pending: the 20 nA standby limit, which the specification sets at typ alone (43.8 and 57.0 nA at the two ff crossings), and the weak zaps with en_n held high. The stretch is met at every crossing.

| bench, figure | ss, 3.0 V, 70 C, wcs | ff, 3.0 V, 70 C, bcs | ff, 3.6 V, 70 C, wcs | ss, 3.0 V, 0 C, bcs |
|---|---|---|---|---|
| hbm vpeak_v | 4.73 | 4.12 | 4.21 | 4.52 |
| hbm trigger_hold_us | 2.20 | 1.63 | 2.46 | 1.48 |
| hbm trigger_end_us | 2.50 | 1.77 | 3.04 | 1.55 |
| hbm rlim_ma_um | 0.64 | 0.68 | 0.68 | 0.65 |
| hbm at 250 V to 1 kV, vpeak_v | 3.27 | 2.89 | 2.94 | 3.12 |
| hbm_powered vpeak_v | 4.88 | 4.67 | 5.16 | 4.91 |
| hbm_powered t_clamp_ns (budget 3.60, 3.60, 3.03, 3.60) | 2.64 | 2.43 | 2.31 | 2.65 |
| hbm_powered trigger_hold_us | 1.87 | 1.36 | 1.79 | 1.31 |
| hbm_powered rlim_ma_um | 0.65 | 0.80 | 0.86 | 0.71 |
| hbm_powered firings | 1 | 1 | 1 | 1 |
| hbm_powered at 250 V to 1 kV, vpeak_v | 4.53 | 4.37 | 4.89 | 4.56 |
| hbm_powered, en_n high, vpeak_v | 5.31 | 5.11 | 5.53 | 5.52 |
| hbm_powered, en_n high, trigger_hold_us | 1.84 | 1.34 | 1.78 | 1.28 |
| hbm_powered, en_n high, rlim_ma_um | 0.71 | 0.88 | 0.92 | 0.79 |
| hbm_powered, en_n high, 250 V / 500 V / 1 kV, vpeak_v | 4.36 / 5.72 / 5.22 | 4.36 / 5.72 / stopped at 6.29 | 4.96 / stopped at 6.16 / 5.38 | 4.36 / 5.72 / stopped at 6.29 |
| hbm_en, hbm_en_high, hbm_rearm, hbm_repeat vpeak_v | 4.73 | 4.12 | 4.21 | 4.53 |
| hbm_en_high icell_max_ma | 39.5 | 37.3 | 37.5 | 38.9 |
| hbm_repeat trigger_hold_us | 2.20 | 1.63 | 2.46 | 1.48 |
| ramp icell_peak_ua (10 us / 5 us) | 12.9 / 26.7 | 12.0 / 25.3 | 13.1 / 27.5 | 12.5 / 25.8 |
| power_cycle firings (off 1, 5, 20 us) | 0 | 0 | 0 | 0 |
| overshoot recover_us | 1.66 | 1.14 | 1.63 | 1.09 |
| overshoot firings, en_n low / high | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 |
| live trigger_end_us, icell_end_ua | 2.07, 0.069 | 1.49, 0.106 | 1.95, 0.127 | 1.46, 0.053 |
| live with en_n high, firings | 0 | 0 | 0 | 0 |
| live_ilim trigger_end_us (worst limit), firings | 3.64, 1 | 3.07, 1 | 3.67, 1 | 3.18, 1 |
| standby idd_na (en_n high within 0.01 nA) | 5.8 | 43.8 | 57.0 | 2.9 |
| tlp vpad_v | 4.92 | 4.29 | 4.39 | 4.71 |
| tlp itrig_a | 0.64 | 0.70 | 0.69 | 0.66 |
| lnpn_cell vh_v | 5.84 | 5.84 | 5.84 | 5.89 |

The three stopped runs are weak powered zaps with en_n held high; each ended with 'timestep too small' in one cell (xq15) 8 to 20 ns into the zap, and the figure is the last pad voltage written before the stop. They belong to the pending row hbm_powered_en_high_weak_peak. Against the first sizes (the table below), the hbm peak fell by 0.97 to 1.09 V and the TLP figure by 0.94 to 1.03 V at the four crossings.

### Crossings on the extracted blocks, first sizes

The same four crossings were run once more, outside CI, on the extracted blocks with the estimated wiring resistance, on the circuit committed as d0c9eda (inv3 1600 um, R_lim 40 ohm): every bench of `make crossings` at every crossing, as `signoff sim crossings/rail_clamp_crossings.toml BENCH --corner CROSSING --samples 0`, six at a time. Every figure meets its limit except the rows that do not apply or stay pending (the stretch goal, the 20 nA standby limit at typ alone, and the weak zaps with en_n held high). The drawn blocks and the wiring raise the unpowered peak by 0.21 to 0.24 V and the TLP figure by 0.21 to 0.25 V against the schematic table above; the holds move by less than 0.05 us.

| bench, figure | ss, 3.0 V, 70 C, wcs | ff, 3.0 V, 70 C, bcs | ff, 3.6 V, 70 C, wcs | ss, 3.0 V, 0 C, bcs |
|---|---|---|---|---|
| hbm vpeak_v | 5.74 | 5.10 | 5.18 | 5.61 |
| hbm trigger_hold_us | 1.82 | 1.34 | 1.87 | 1.26 |
| hbm rlim_ma_um | 0.71 | 0.89 | 0.87 | 0.76 |
| hbm at 250 V to 1 kV, vpeak_v | 4.33 | 3.69 | 3.75 | 4.11 |
| hbm_powered vpeak_v | 5.41 | 4.84 | 5.14 | 5.27 |
| hbm_powered trigger_hold_us | 1.77 | 1.32 | 1.77 | 1.25 |
| hbm_powered firings | 1 | 1 | 1 | 1 |
| hbm_powered at 250 V to 1 kV, vpeak_v | 4.52 | 4.36 | 4.88 | 4.54 |
| hbm_powered, en_n high, vpeak_v | 5.42 | 5.08 | 5.50 | 5.49 |
| hbm_en, hbm_en_high, hbm_rearm, hbm_repeat vpeak_v | 5.75 | 5.10 | 5.18 | 5.61 |
| hbm_repeat trigger_hold_us | 1.82 | 1.34 | 1.87 | 1.26 |
| ramp icell_peak_ua (10 us / 5 us) | 12.6 / 26.1 | 11.7 / 24.7 | 12.8 / 26.9 | 12.2 / 25.2 |
| power_cycle firings (off 1, 5, 20 us) | 0 | 0 | 0 | 0 |
| overshoot recover_us | 1.66 | 1.14 | 1.64 | 1.10 |
| overshoot firings, en_n low / high | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 |
| live trigger_end_us | 2.06 | 1.48 | 1.94 | 1.44 |
| live_ilim trigger_end_us (worst limit), firings | 2.33, 1 | 1.65, 1 | 2.35, 1 | 1.93, 1 |
| standby idd_na (en_n high within 0.01 nA) | 5.0 | 32.3 | 42.0 | 2.9 |
| tlp vpad_v | 5.86 | 5.26 | 5.34 | 5.74 |

With en_n held high, the 250 V and 500 V zaps again gave no figure at any crossing; at 1 kV the clamp fired and held at ss, 3.0 V, 70 C (5.21 V) and ff with wcs passives (5.37 V), and ngspice stopped with 'timestep too small' at the other two. The extracted standby is lower than the schematic's at the fast crossings (42.0 against 51.5 nA); the extracted devices carry Magic's junction areas finger by finger instead of the schematic's estimates, which is the likely cause; it was not traced further.

## Idle state at low VDD

Each node the repairs added has a defined idle state while VDD is still low: e and o sit on their resistors to VSS, n1 follows vres through R_det and, above about 1 V of reservoir, through the reset PMOS, lk decays through R_lk, and an open en_n is held by its half latch. The runs that judge it are ramp (10 us), ramp at 5 us, and power_cycle (3.6 V to 0 in 10 us, off for 1, 5 or 20 us, back in 10 us), each at every crossing in the runs above. At ff with wcs passives and 70 C, the crossing where the first cut failed, none fires; on the resized circuit the 5 us ramp draws 27.5 uA and the 10 us ramp 13.1 uA (26.3 and 12.1 uA on the first cut's schematic). power_cycle's peak current is that of its first power-up at every crossing (13.1 uA there), so the second ramp, with the reservoir and lockout partly charged, draws less. power_cycle is a crossings-only bench, held by rows in the crossings configuration.

Faster ramps fire the clamp. Below about 1 V of reservoir the reset PMOS is off and n1 follows the reservoir through R_det alone (2.2 us), so a fast ramp leaves it behind: at typ, 0.40 us into a ramp of 0 to 3.6 V in 1 us, the reservoir is at 0.99 V and n1 at 0.07 V. inv1, on the reservoir with its gate on n1, lifts n2 against its keeper, n2 takes the reset's drive away, and the trigger fires with the VDD pin at about 1.3 V; e stays below 0.34 V and has no part in it. The clamp then draws what the supply gives through the bench's 1.5 ohm until the timer releases it. On the extracted leaves with the computed wiring (`signoff sim signoff/rail_clamp.toml ramp --corner CORNER --at tramp=1u` or `tramp=2u`, at 7d16a24's circuit, which is that of every CI run since the macro):

| ramp, 0 to 3.6 V in | typ | slow_cold | fast_hot |
|---|---|---|---|
| 1 us | fires at 0.40 us: 615 mA into VDD, 359 mA of it trigger current, on for 2.15 us | fires at 0.45 us: 566 mA, 332 mA, on for 2.42 us | fires at 0.32 us: 650 mA, 381 mA, on for 1.93 us |
| 2 us | off, 69 uA | off, 70 uA | fires at 0.66 us: 650 mA, 381 mA, on for 2.16 us |
| 5 us, 10 us | off (CI rows ramp_fast_firings and ramp_current) | off | off |

The specification's ramp is 10 us, and the project's own row holds 5 us at every corner; nothing faster is asked, and the circuit was left as it is. Every current figure after the firing involves the cells in snapback and is model-dependent; the firing itself comes at 1.3 V, far below any cell's snapback. At half the lateral gain the 1 us run at typ stopped in ngspice ('timestep too small' in one cell at 0.374 us, as the trigger turned on), so it gave no figure.

## Real-number model

`model/rail_clamp.sv` is the clamp as chip simulation sees it: the rail voltage and temperature in, the current into VDD and its slope di/dv out, en_n and test as logic inputs. Every state advances by forward Euler once every 50 ps (`rail_clamp_pkg::DT`), but the idle timer, whose step is exact for the step's conductance, as the reset makes it stiff; a 2 ns HBM edge gets 40 steps, and a 10 ps step moved the model's HBM peak by 1.3 mV. The slope output lets a bench take an implicit step through the clamp, which the snapback branch needs (0.19 ohm against a 0.5 ohm rail). The model has no parameter defaults, and a run with one left unset stops at time zero.

| part | state and equation | parameters | block run |
|---|---|---|---|
| edge detector | de/dt = dv/dt - e/TAU_E, fires above E_TH | TAU_E, E_TH | whole clamp on the 10 us ramp (e plateau over slope); detector and driver with e driven slowly |
| override | do/dt = dv/dt - o/TAU_O, fires above O_TH through an asserted en_n | TAU_O, O_TH | 2 ns edge to 5 V (fall of o); o driven slowly with en_n settled high |
| en_n filter | denf/dt = (en_n v - enf)/TAU_EN, disables above EN_TH | TAU_EN, EN_TH = E_TH | en_n asserted on a 3.3 V rail |
| reservoir | vres = max(vres, v - V_DIO); droops at S_RES while the trigger runs from it, bleeds with TAU_RES when idle | V_DIO, S_RES, TAU_RES | 2 ns edge to 5 V; the same edge with the rail falling to 1 V |
| timer | n1 = 0 on firing, dn1/dt = (vres - n1)/TAU_DET, release at K_TRIP vres | TAU_DET, K_TRIP | 2 ns edge to 5 V (n1 from 10% to 30% of vres, and the on-time) |
| idle timer | dn1/dt = (vres - n1)(1 + exp((vres - n2 - V_RST)/V_SR))/TAU_DET, R_det and the reset; inv1's trip is the larger of V_LAG and (1 - K_TRIP) vres, short of it inv1 lifts n2 = N2_LAG exp((vres - n1 - trip)/V_N2) (0 with en_n asserted), beyond it the clamp fires | V_LAG, N2_LAG, V_N2, V_RST, V_SR | detector and driver on 0 to 2 V in 20 us with n1 held at 0 V (the reservoir at the firing; ln n2 from 0.2 to 0.05 V below it, once n2 has risen to twice its least value near the firing); on 0 to 3.6 V in 5 us with n2 held at 0 V (the model's lag of n1 on the run's reservoir, least squares) |
| lockout | lk = vres at release, dlk/dt = -lk/TAU_LK, armed again below E_TH | TAU_LK | 2 ns edge to 5 V (fall of lk) |
| clamp with trigger | straight lines through six TLP points; trigger current G_T (v - V_T0) | TLP_Vk, TLP_Ik, G_T, V_T0 | tlp bench at 10 to 95 V |
| clamp without trigger | above V_T1 one cell conducts (v - V_H)/R_H down to V_H | V_T1, V_H, R_H | lnpn_cell sweep, plus the array's wiring from the top netlist |
| pin | C_PIN dv/dt | C_PIN | 10 us ramp (current over slope) |
| leakage | (I_LF + I_LT exp((T - 27)/T_LK)) exp((v - 3.3)/V_LK) (1 - exp(-v/VT)) | I_LF, I_LT, V_LK, T_LK | standby bench at 3.0 and 3.6 V and 0, 27, 70 C |

The model bench (`model/bench.py`, bench model of `signoff/rail_clamp.toml`) makes these runs through signoff's header and netlist, so at typ in CI they are the extracted blocks at that corner. It fits the parameters into `rail_clamp_fit.svh` in its run folder, writes `fit.txt` beside it, and runs `model/hbm_tb.sv` (the hbm bench's source, rail and decoupling) and `model/tb_rail_clamp.sv` under Icarus and under Verilator. The fits are in `model/fit.py`, with known-answer tests in `tests/test_model_fit.py`. The bench of `signoff/rail_clamp_model_ramp.toml` (`model/bench.py ramp`, at typ in CI) makes the same runs and fit, then the ramp of 0 to 3.6 V in 1 us on the transistors (`benches/ramp.sp`) and on the model (`model/ramp_tb.sv`, the ramp bench's source and rail) under both simulators; its row requires equal firings.

Three choices came from the runs:

- On a steady 5 V rail the timer releases after 2.19 us, but in a discharge the rail falls below the reservoir and inv1's crowbar drains it, so the transistors release after 1.45 to 1.55 us. The model's reservoir therefore droops at S_RES while the trigger runs from it. S_RES is the droop for which the model's own timer gives the on-time of the falling-rail run (a bisection on the model's equations), 1.32 V/us at typ.
- While idle below about 1 V of reservoir the reset PMOS is off, and n1 follows the reservoir through R_det alone. On a fast ramp the lag can reach inv1's trip; short of the trip inv1 already lifts n2, the reset's gate, against its keeper, which takes the reset's drive away, so the lag runs on to the trip. The model carries both: the reset's conductance against its gate drive vres - n2, and n2 against the lag. Without the lift of n2 the model's largest lag on the 1 us ramp stays under the trip (doc/failures.md). n2 answers the previous step's lag, so that a step of the model's reservoir, such as the rail's recovery at a release, meets the reset as it was.
- Without its trigger the whole clamp could not be swept through snapback: a TLP or a quasi-static current sweep into it stopped with 'timestep too small' in one cell (doc/failures.md). Without a trigger the array conducts in the first cell to snap back, so that branch is the lnpn_cell sweep of one cell plus the array's wiring.

What the model leaves out: the driver's delay (about 1 ns from the rail's edge to 600 mA in the edge run), the trigger current's exponential tail at a rail under 1.5 V (the model's trigger current is zero below V_T0, so its hold is the timer's), the lockout that a reservoir above a fallen rail renews after an unpowered zap, forward conduction with VDD below VSS, and the test pin's own current. A rail below V_DIO leaves the reservoir at 0 V, and then the timer releases at once; no bench of the specification fires the clamp there.

At typ (the model bench, `signoff sim signoff/rail_clamp.toml model --corner typ`, and the bench of `signoff run signoff/rail_clamp_model_ramp.toml`, both on the extracted leaves with the model of 7d16a24; the CI run at 2a905e3 gave the same figures):

| figure | model, Icarus and Verilator | transistors |
|---|---|---|
| HBM peak at the pad | 4.258 V (the two simulators agree to the last digit) | 4.285 V |
| hbm_error_pct | 0.61 % | limit 10 % |
| trigger hold | 1.26 us | 1.96 us |
| standby at 3.3 V, 27 C | 4.04 nA | 3.99 nA (row standby_typ) |
| standby at 3.6 V, 70 C (tt) | 14.6 nA | 15.0 nA |
| worst leakage point of the standby grid | within 3 % | |
| 0 to 3.6 V in 1 us: firings | 1 | 1 (row model_ramp_firings: equal) |
| the same: firing, from the ramp's start | 0.36 us | 0.40 us |
| the same: on-time | 2.39 us | 2.15 us |
| the same: peak trigger current | 373 mA | 359 mA |
| the same: peak current into VDD | 616 mA | 615 mA |
| 0 to 3.6 V in 2, 5 and 10 us | no firing (`model/ramp_tb.sv` under Verilator with the same fit, outside CI; 5 and 10 us also in the testbench's checks) | no firing (2 us above; 5 and 10 us in CI) |

The model fires 0.04 us early and holds 11 % long on the 1 us ramp. inv1 releases the trigger at 0.59 of a 2.3 V reservoir in the transistors, and the model at K_TRIP, 0.63, fitted on a 4.5 V reservoir; no row judges the on-time.

With each corner's own fit (`signoff sim signoff/rail_clamp.toml model --corner slow_cold` and `--corner fast_hot` on the model of 7d16a24, `model/ramp_tb.sv` under Verilator, outside CI; at fast_hot the first fit_lag took in the keeper's take-over of n2, and V_LAG, N2_LAG and V_N2 were fitted again from that run's det_lag table by the fit_lag of 7d16a24), the model fires on the same ramps as the transistors in the table of Idle state at low VDD: at slow_cold on 1 us only (0.41 us, 568 mA, 336 mA, 2.73 us), at fast_hot on 1 and 2 us (1 us: 0.28 us, 650 mA, 400 mA, 2.10 us; 2 us: 0.59 us, 650 mA, 400 mA, 2.36 us), and on neither 5 nor 10 us at either corner.

With the first sizes (the CI run at commit a70c125) the model's hold was 1.40 us against 1.55 us; with the larger trigger the transistors hold longer and the model shorter. The likely cause is the droop S_RES, fitted to a run with the rail falling to 1 V, which no longer stands for the discharge; it was not traced or mended (doc/failures.md). No row judges the hold.

At the other two corners, outside CI (the same model bench runs at slow_cold and fast_hot, on the extracted leaves with the model of 7d16a24), every check of the testbench passed and:

| corner | model HBM peak | transistors | error | model hold | transistors | model standby at 3.6 V, 70 C | transistors |
|---|---|---|---|---|---|---|---|
| slow_cold | 4.558 V | 4.589 V | 0.66 % | 1.51 us | 2.23 us | 6.26 nA | 6.35 nA |
| fast_hot | 4.089 V | 4.116 V | 0.64 % | 1.08 us | 1.63 us | 60.0 nA | 56.9 nA |

On the first sizes (commit 5ca8f34) they were 5.616 against 5.653 V at slow_cold and 5.067 against 5.098 V at fast_hot, with holds of 1.67 against 1.76 us and 1.19 against 1.34 us.

The standby grid was first 3 x 3, with 3.3 V as well. The CI run at commit d4eceb8 took 30 min 13 s, over the 30 minute aim, so the grid dropped its 3.3 V row (three 300 us standby runs, in the model bench and again in its planted fault). Fitted to the six remaining points of that run, the model gives 3.19, 3.82 and 10.61 nA at 3.3 V and 0, 27 and 70 C, against 3.18, 3.79 and 10.54 nA simulated, within 0.8 %.

The standby bench reads the mean of the last 10 us of 300 us, and its current is still falling then (4.8 nA at 250 us, 3.8 nA at 300 us at typ), so both the standby figures and the model's leakage are upper bounds of the settled leakage.

With the driver's supply pin planted on the reservoir (`tests/faults/driver_on_reservoir.patch`), the same bench gave a transistor HBM peak of 6.49 V and a model peak of 6.48 V (0.14 %) with the first sizes, so the model follows a weakened trigger through its TLP points. With the present sizes the planted faults of the CI run catch it at 6.40 V (model HBM peak at typ) and at 6.50 V (the function row, slow_cold).

## Model sensitivity

lnpn's gain is a flat 1, cited only where the substrate-triggered device of Ker et al. crosses 1 and rises above it, and its on-resistance comes from contacts alone.

On the resized circuit (inv3 3200 um, R_lim 25 ohm, extracted blocks), `python3 scripts/sensitivity.py --benches hbm,tlp --corners slow_cold,typ -j 2` on the circuit of commit c87413a (24 runs in 763 s, none failed) gave:

| model point | Ron (ohm mm) | hbm vpeak_v, typ | hbm vpeak_v, slow_cold | tlp vpad_v, typ | tlp vpad_v, slow_cold | rows missed |
|---|---|---|---|---|---|---|
| nominal (gain 1, rcon 5.8 ohm um) | 0.0089 | 4.29 | 4.60 | 4.47 | 4.79 | none |
| gain 0.5 | 0.0095 | 4.80 | 5.22 | 5.02 | 5.45 | the stretch at slow_cold |
| gain 2 | 0.0079 | 3.77 | 3.98 | 3.91 | 4.13 | none |
| gain 4 | 0.0063 | 3.32 | 3.46 | 3.42 | 3.57 | none |
| rcon x10 | 0.061 | 4.32 | 4.63 | 4.50 | 4.83 | none |
| rcon x100 | 0.56 | 4.60 | 4.96 | 4.82 | 5.20 | none |

(The Ron column is the lnpn_cell figure of the schematic sensitivity run below; the single-cell bench does not depend on the rest of the circuit.) What each margin would be if the two uncited numbers were wrong:

- At half the gain every row of this run still holds; the stretch is lost at slow_cold (5.22 V), and the HBM limit keeps 0.78 V and the TLP limit 0.55 V of margin there. At the crossing, the half-gain configuration gives 5.35 and 5.57 V. How far below 0.5 the gain could fall before a limit breaks was not run.
- At two or four times the gain every peak falls by 0.5 to 1.2 V. The live rail did not latch at a gain of 4 in the schematic run below (self-sustained holding voltage 4.64 V at 70 C, above the 3.6 V rail); that figure belongs to one cell and does not depend on the trigger's size.
- Ten times the on-resistance adds 0.03 to 0.04 V. A hundred times (0.56 ohm mm) adds 0.31 to 0.41 V and leaves the stretch at 4.96 V. Read linearly between the two rcon points, the TLP limit at slow_cold breaks near 1.6 ohm mm (about 190 times the modelled on-resistance) and the HBM limit near 2.1 ohm mm; with the first sizes these were 0.27 and 0.47 ohm mm. The design review's estimate from the kit's silicide-blocked ESD devices (at least seven times the model's) lies well below both.

The tables below are from the first sizes (inv3 1600 um, R_lim 40 ohm). `make sensitivity` (`scripts/sensitivity.py`) writes copies of the model into `build/sensitivity/` with one parameter changed, leaves `models/lateral_npn.lib` as it is, and runs hbm, hbm_powered, tlp, lnpn_cell and live at typ, slow_cold and fast_hot on each copy through `signoff sim -D lnpn_model=...`. The table is from `SENSITIVITY_JOBS=5 make sensitivity` at commit 281822a, on the schematic; each figure is the worst over the three corners (slow_cold for every hbm and tlp figure, fast_hot for hbm_powered, where it ran).

| model point | Ron (ohm mm) | hbm vpeak_v | hbm_powered vpeak_v | tlp vpad_v | Vh (V) | Vh at 3.6 V, 70 C (V) | live icell_end_ua | rows missed |
|---|---|---|---|---|---|---|---|---|
| nominal (gain 1, rcon 5.8 ohm um) | 0.0089 | 5.44 | 5.21 | 5.57 | 5.84 | 5.84 | 0.11 | stretch only |
| gain 0.5 | 0.0095 | 6.16 | 5.73 | 6.27 | 6.30 | 6.30 | 0.11 | hbm_peak and function at slow_cold (typ 5.74 V and 5.89 V) |
| gain 2 | 0.0079 | 4.68 | 5.18 | 4.81 | 5.27 | 5.27 | 0.11 | none; the stretch goal is met |
| gain 4 | 0.0063 | 3.99 | 4.96 (typ; fast_hot did not run) | 4.10 | 4.64 | 4.64 | 0.11 | none; hbm_powered at fast_hot stopped with 'timestep too small' at the zap's edge |
| rcon x10 | 0.061 | 5.47 | 5.21 | 5.60 | 5.90 | 5.90 | 0.11 | stretch only |
| rcon x100 | 0.56 | 5.70 | 5.32 | 5.86 | 6.10 | 6.10 | 0.11 | stretch only |

On the extracted blocks, `python3 scripts/sensitivity.py --benches hbm,tlp --corners slow_cold,typ -j 2` at commit ff6fbb0 (24 runs in 749 s, none failed) gave:

| model point | hbm vpeak_v, typ | hbm vpeak_v, slow_cold | tlp vpad_v, typ | tlp vpad_v, slow_cold | rows missed |
|---|---|---|---|---|---|
| nominal | 5.30 | 5.65 | 5.45 | 5.79 | stretch only |
| gain 0.5 | 5.94 | 6.34 | 6.10 | 6.46 | hbm_peak at slow_cold, function and function_typ at both |
| gain 2 | 4.63 | 4.92 | 4.77 | 5.05 | none |
| gain 4 | 4.05 | 4.26 | 4.16 | 4.37 | none |
| rcon x10 | 5.33 | 5.69 | 5.49 | 5.83 | stretch only |
| rcon x100 | 5.67 | 6.07 | 5.85 | 6.23 | hbm_peak and function at slow_cold |

The extracted blocks and the wiring take 0.2 to 0.3 V of the margin that the schematic had. A hundred times the on-resistance now breaks hbm_peak (by 0.07 V) and the TLP row (by 0.23 V) at slow_cold. Read linearly between the two rcon points, the TLP row at slow_cold breaks near 0.27 ohm mm, 45 times the modelled on-resistance, and hbm_peak near 0.47 ohm mm. The design review's estimate from the kit's silicide-blocked ESD devices (at least seven times the model's) lies below both.

The schematic runs below are the earlier, fuller set.

Which rows hold:

- A higher gain only helps the peaks, and the live rail does not latch at any gain run: even at 4 the self-sustained holding voltage at 70 C is 4.64 V, above the 3.6 V rail, and the clamp current 15 us after test is 0.11 uA at every point. The design review's hand estimate from the model's equations (3.57 V at a gain of 4) is not borne out by the simulation, which gives 4.64 V; no gain above 4 was run. Ker et al. (section 4.1) show the gain crossing 1 and rising above it; no stored source gives its value at the tens of milliamps per cell seen here, so a gain above 4 is not excluded by data and no further defence or row was added.
- A gain of 0.5 breaks hbm_peak (6.16 V) and the TLP row (6.27 V) at slow_cold, by 0.16 V and 0.27 V; they hold at typ and fast_hot, and every powered, weak and repeated case stays below 6.0 V. The cited data show a gain above 1 at these currents, so this case lies below what the one cited device does; were it the case, the array would need more trigger current or more cells, which was not run.
- Ten times the on-resistance (0.061 ohm mm; the design review reads at least seven times from the kit's silicide-blocked ESD devices) moves the hbm peak by 24 mV, and a hundred times (0.56 ohm mm) by 0.26 V to 5.70 V; every row holds. The design review's break-even near 1.0 ohm mm at slow_cold is not reached in either run.
- With en_n held high on a powered rail, the weak-zap row stays unmet at every point (P7), and at gain 2 the 2 kV case at fast_hot stopped with 'timestep too small' in one cell.

Two runs of the ninety gave no figure, both non-convergence in the avalanche of one cell at the zap's edge on a powered rail (gain 4, hbm_powered at fast_hot; gain 2, the en_n-held-high point at fast_hot); the target exits with 1 for them. A search of the stored literature (documentation, issue threads and web pages) for TLP figures of a gate-grounded or substrate-triggered 3.3 V NMOS, and for any TLP data of this kit's ESD devices, found none that can be cited: the kit's own NMOS clamps (nmoscl_2, nmoscl_4) are described as clamps for a 2 kV and a 4 kV rating (gdsfactory's IHP cell library, Source code for ihp.cells2.passives, function esd), but their model has no snapback and no TLP figures are given with them. A second search, with the model and datasheet, found no TLP figures of a comparable device either. A third, with the trigger resized, again found nothing citable for the gain or the on-resistance: the stored copy of Huang and Chiu, A Substrate-and-Gate Triggering NMOS Device for High ESD Reliability in Deep Submicrometer Technology, gives its abstract only (second breakdown current 18 to 29 % above a GGNMOS, no figure of holding voltage, on-resistance or gain that can be read); an article on a floating-bulk GGNMOS in the Journal of Semiconductor Technology and Science gives, in its introduction, about 10 V of trigger voltage for a conventional GGNMOS in 3.3 V I/O and no holding voltage, on-resistance or gain in the stored part; a textbook, Amerasekera and Duvvury, ESD in Silicon Integrated Circuits, is stored as its front matter only; and a public compact model of an ESD clamp (the Berkeley ESD clamp model, BESD 1.0.0) carries default parameters for a 48 V trigger, not a measurement. Two figures of the background papers bear on the uncited numbers. Ker et al. (section 4.1, Fig. 10(a)) show their 0.6 um, 5 V device holding at about 7.6 V against a 12 V breakdown; the same ratio on our 6.1 V breakdown would hold near 3.9 V, close to a 3.6 V rail, which a gain well above 4 would approach. Operation principles of gate-driven and substrate-triggered designs for ESD protection (section Experimental verification, Fig. 8(b)) gives 2.8 kV HBM for a 200 um / 0.5 um NMOS in a 0.35 um process, about 9 mA/um of It2 through Ker et al.'s eq. 1, or about 1.5 A for one of our cells. A fourth search, made while the macro was drawn (TLP on-resistance and holding voltage of multi-finger and substrate-triggered NMOS, and the parasitic n-p-n's gain, in the stored web pages and issue threads), again found nothing citable: the pages give abstracts only (a compact distributed multi-finger MOSFET model for circuit-level ESD simulation, and Luchies, de Kort and Verweij, Fast turn-on of an NMOS ESD protection transistor: measurements and simulations), and the kit's issue threads on its ESD devices (the pull requests that added diodevdd, diodevss and nmoscl) give symbols, models and layouts but no TLP figures.
