Design review of the rail_clamp plan
====================================

The plan was reviewed against the specification before any block was sized,
and again for three cases found later by reading the plan. Each finding below
was worked from the plan and the kit's numbers; the last column names the run
that now covers it. Findings R1 to R10 come from the first review, S1 to S3
from the second. The reservoir detector chosen in the first cut changed the
ports of rc_detector and trigger_driver (both gained ``vres``); the same
findings were rechecked against it.

The first cut's own review then ran cases its benches never ran (V1 to V9),
and a review of the revised detector plan found P1 to P6. The detector and
driver were rebuilt for them; P7 and G1 were found while doing so. A review
of the plan beyond the specification found B1 to B5; B3, B4 and B5 are
worked here, and B1 and B2 belong to the pad cell, still to build. Figures in
the last column come from the signoff run on the schematic at typ, slow_cold
and fast_hot unless a crossing is named; those of B2, B3 and B5 and the
figures of P7 come from the CI run on the extracted blocks with the
estimated wiring, and from the crossings run on them that the design notes
record, and those of B4 from the CI run at 5c6851d with the wiring computed
from the drawn macro. Every figure with a cell in
snapback is model-dependent (lnpn, whose gain and on-resistance are not
cited; the design notes give the sensitivity).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - An avalanche taken from the 12 V STI-bounded junction cannot hold
       1.33 A below 6 V; a high-gain model on the 6.1 V BVDSS latches below
       3.6 V.
     - blocker
     - lnpn takes its avalanche from the kit's BVDSS and its gain from cited
       data, fixed before sizing. No stored source gives TLP figures of a
       comparable device, so Vt1, Vh and on-resistance are outputs of the
       model, not fitted targets.
     - ``lnpn_cell`` at every corner; project row ``cell_holding``
       (5.84 V at 70 C, limit 3.6 V).
   * - R2
     - The trigger drains the rail in the HBM tail, the detector releases
       early, and trigger_hold reads 0.3 to 0.9 us.
     - blocker
     - R_det and inv1 run from a diode-isolated cmim reservoir (vres), so the
       detector keeps its RC timing while the rail sags. inv1 has a long NMOS
       so its crowbar current does not drain the reservoir.
     - ``trigger_hold`` at every corner (1.35 us at fast_hot) and the four
       crossings (1.25 us at ss with bcs passives, 0 C);
       ``doc/hbm_trigger.png`` at typ and fast_hot.
   * - R3
     - Clamp-cell current without the trigger current lets a false trigger
       pass the ramp row.
     - serious
     - The benches take clamp-cell current as the whole current into the VDD
       pin, which contains the drains, the lnpn collectors and the trigger
       current, and reads a few microamps high from the detector and driver.
     - ``ramp`` and ``overshoot``; the measurement tests in
       ``tests/test_measure.py``.
   * - R4
     - Only the R_lim mismatch is random, so the current-sharing row cannot
       fail.
     - serious
     - No cited matching data exist for the lateral n-p-n, so lnpn has no
       spread and the mismatch draw covers only the kit's devices. ``hbm``
       prints the largest single-cell collector current beside the cited It2.
     - ``hbm_peak_mismatch`` (10 seeds, 5.067 to 5.096 V); icell_max_ma
       48.0 mA at slow_cold against about 1.2 A per cell.
   * - R5
     - en_n driven by logic on the zapped rail disarms the clamp; an open pin
       has no defined state.
     - serious
     - en_n acts through a 1 Mohm, 10 pF filter (10 us). A half latch holds
       an open en_n low and a weak pull-down an open test pin, which is the
       armed state.
     - project row ``hbm_en_peak`` at every corner (5.44 V at slow_cold).
   * - R6
     - No bench fires the clamp on a live rail, so no latch is never tested.
     - serious
     - The live bench fires the clamp with test for 2 us on a rail fed through
       10 ohm. overshoot prints its peak trigger current and firings: the
       repaired detector fires once on the 3.3 to 5 V step (375 mA at typ)
       and releases within the 5 us recovery.
     - project rows ``live_no_latch`` and ``live_trigger_end`` at every
       corner.
   * - R7
     - The width allowed by the fast_hot leakage may be smaller than the width
       the on-voltage needs.
     - serious
     - Measured off-current is 8.6 pA/um at L = 0.45 um (ff, 3.6 V, 70 C), so
       the 60 nA array budget allows about 7 mm. The array is 16 cells of
       160 um (2.56 mm), chosen from runs at 4, 8 and 16 cells in the
       design notes.
     - ``scripts/windows.py``; ``standby_fast_hot`` (51 nA).
   * - R8
     - The model bench and its fault are serial chains of 30 minutes or more.
     - serious
     - Not built yet. The schematic runs take 1 to 60 s each.
     - pending ``model``; the README's run table.
   * - R9
     - The 0.5 V rise budget is really 0.38 ns of lateness.
     - minor
     - Treated as a time: the array must carry 90% of the HBM current by
       5.3 ns at slow_cold.
     - ``hbm`` prints t_clamp_ns, which measures 7.2 to 7.8 ns. This misses
       5.3 ns, but the clamp takes over gradually and the peak stays at
       5.44 V; the design notes give the takeover.
   * - R10
     - Ramp immunity fails first early in the ramp, where inv1 works in
       subthreshold.
     - minor
     - Seen at fast_hot in the first cut (491 uA at VDD = 1.1 V) and, after a
       first fix, at ff with wcs passives and 70 C (26 mA). A keeper NMOS on
       n2, gated by n3, holds the idle state; inv1 overpowers it only with n1
       far below vres, as in a real event.
     - ``ramp`` at every corner and over 10 seeds (at most 12.6 uA);
       the ramp no longer relies on the keeper alone (V3).
   * - S1
     - The reservoir stays charged after a discharge or power-off, so a second
       discharge finds the detector disarmed.
     - serious
     - A weak NMOS from vres to VDD, gated by n1, empties the reservoir into a
       fallen rail once the timer has expired, and never during the hold.
     - project row ``hbm_rearm_peak``: a second zap 100 ms after the first,
       the pad drained by a 1 Mohm board load (5.44 V at slow_cold). With
       the set NMOS and the reset PMOS a second event no longer depends on
       the bleed (V2).
   * - S2
     - A keeper can hold the clamp on when test is used at low VDD from a
       current-limited supply.
     - serious
     - No keeper is used. The fired state ends when n1, charged from the
       reservoir, crosses inv1's trip, whatever the rail does.
     - project rows ``live_ilim_no_latch`` and ``live_ilim_trigger_end`` at
       2.0 V with 1, 10 and 100 mA limits, every corner.
   * - S3
     - Scaling R_b with width gives 5x the real spreading resistance in small
       cells.
     - serious
     - The cell geometry is fixed (16 fingers of 10 um around one 1 um x 1 um
       tap). R_b comes from that tap through the kit's substrate-tap model and
       does not scale with w; the array scales by the number of cells.
     - ``models/lateral_npn.lib`` (rb); ``lnpn_cell``.
   * - V1
     - A zap on a powered rail: inv1 trips only once the lagging reservoir
       passes 5.3 V, so the pad peaks at 6.89 V (fast_hot) to above 6.99 V
       (slow_cold).
     - blocker
     - An edge detector (C_e 2 pF cmim, R_e 25 kohm rppd, tau_e 50 ns) sets
       the timer through Xset on every zap whatever the rail's level; a
       20 ns set pulse from n3b finishes the set on a powered rail, and a
       reset PMOS returns n1 to vres while idle. A fast path from e and the
       override detector lifts n2 directly (P2).
     - bench ``hbm_powered``, project rows ``hbm_powered_peak`` (5.21 V at
       fast_hot), ``_hold`` (1.30 us), ``_end`` (1.73 us), ``_no_latch``
       (0.11 uA), ``_firings`` (1), ``_rlim``; t_clamp_ns printed.
   * - V2
     - Three zaps 100 ms apart with the pad floating: the second holds
       0.63 to 0.86 us, the third peaks at 6.42 V.
     - serious
     - Every event starts the timer from 0 V through the set NMOS, and the
       reset PMOS leaves no head start.
     - bench ``hbm_repeat``, rows ``hbm_repeat_peak`` (5.45 V at
       slow_cold) and ``hbm_repeat_hold`` (1.34 us at fast_hot; 1.25 us at
       the ss, bcs, 0 C crossing).
   * - V3
     - A 0 to 3.6 V ramp in 5 us fires the first cut at every corner.
     - serious
     - Ramp immunity rests on tau_e: the 5 us ramp lifts e by about 36 mV,
       and n1 follows vres through the reset PMOS instead of lagging it.
     - rows ``ramp_fast_current`` (25.7 uA at slow_cold),
       ``ramp_fast_current_mismatch`` (10 seeds, 24.3 to 24.4 uA) and
       ``ramp_fast_firings`` (0).
   * - V4
     - en_n held high by another domain: the trigger stays off and the
       cells snap back one at a time: one cell at 1.03 A, and 4.27 A at the
       snap.
     - serious
     - A 2 ns override detector (0.5 pF, 4 kohm) frees n2 and e from the
       en_n pull-downs through a NOR with n3b, so it holds for the on-time
       (P5), and drives the fast path, which overpowers the en_n pull-down.
     - bench ``hbm_en_high``, rows ``hbm_en_high_peak`` (5.44 V),
       ``_hold`` (1.35 us), ``_cell`` (48 mA against 600 mA); on a powered
       rail ``hbm_powered_en_high_peak`` (5.69 V at fast_hot), ``_hold``,
       ``_firings``.
   * - V5
     - An asserted en_n draws 6 to 10 uA through the open-pin pull-down.
     - minor
     - A half latch (an inverter on en_n driving a 0.3 um / 10 um pull-down)
       holds an open pin low and lets go once a driver lifts it past its
       trip, so an asserted pin draws only leakage.
     - row ``standby_en_high`` (51.4 nA at fast_hot, the same as with en_n
       low).
   * - V6
     - Each 10 um R_lim carries 3 mA/um at the peak against the kit's DC
       rating of 1.2 mA/um.
     - serious
     - R_lim is 40 um wide at the same 40 ohm (6.16 um long). No pulse
       rating of rppd is published, so the DC rating stands.
     - rows ``hbm_rlim`` (0.87 mA/um at fast_hot) and
       ``hbm_powered_rlim`` (0.93 mA/um).
   * - V7
     - Every margin rests on an uncited gain and on-resistance in lnpn.
     - serious
     - ``make sensitivity`` runs hbm, hbm_powered, tlp, lnpn_cell and live on
       copies of the model at gain 0.5, 2 and 4 and on-resistance x10 and
       x100. The live rail latches at none of them (4.64 V self-sustained
       at gain 4, 70 C). Every row holds except at gain 0.5, where hbm_peak
       (6.16 V) and the TLP row (6.27 V) miss at slow_cold; the cited data
       show a gain above 1 at these currents. x100 on-resistance raises the
       hbm peak to 5.70 V. The search for citable data continues; none was
       found.
     - the table in the design notes, section Model sensitivity.
   * - V8
     - The first cut's three cmim cover 41,000 um2, the en_n filter alone
       26,600 um2.
     - minor
     - The 20 pF reservoir and the 10 pF en_n filter are thick-oxide gate
       capacitors, the 1 Mohm resistors narrow rppd; cmim remains where
       neither plate sits at a rail or the voltage sweeps through a MOS
       threshold (C_e, C_det, the set pulse, the lockout and the override).
     - the area estimate in the design notes; CELL.area_um2 once drawn.
   * - V9
     - Each new node can float or couple at VDD of 0.7 to 1.2 V.
     - by reading
     - Idle states: e and o are held by their resistors, n1 by the reset
       PMOS to vres, lk by R_lk, en_n by its half latch.
     - ``ramp``, ``ramp_fast`` and ``power_cycle`` (toff 1, 5 and 20 us) at
       the ff, wcs, 70 C crossing (``make crossings``): no firing, at most
       26.3 uA; recorded in the design notes.
   * - P1
     - Every release on a powered rail lifts e by 0.47 to 0.87 V and fires
       the detector again.
     - blocker
     - A lockout: lk charges from vres while n3 is low and decays through
       1 Mohm and 0.5 pF, holding e low for about 0.5 us after the release.
     - rows ``live_firings``, ``live_ilim_firings`` (exactly 1),
       ``hbm_powered_firings`` (at most 1), ``overshoot_firings`` (at most
       1; it fires once and recovers in at most 1.59 us).
   * - P2
     - A powered zap reaches 6.0 V with the clamp off at 3.03 to 3.60 ns.
     - serious
     - The fast path (e and o pull eb low, Xfast lifts n2 from vres) reaches
       inv2 before inv1 has switched.
     - ``hbm_powered`` t_clamp_ns: 2.36 ns (fast_hot, budget 3.03 ns),
       2.49 ns (typ, 3.31 ns), 3.68 ns (slow_cold at 3.0 V, 3.60 ns); the
       last misses its budget by 0.08 ns while the clamp, taking over
       gradually, holds the pad at 5.15 V.
   * - P3
     - A 1.2 us timer holds only 0.8 us.
     - serious
     - The timer stays at 1 Mohm and 2 pF (2 us).
     - ``trigger_hold`` (1.35 us at fast_hot) and its mismatch row.
   * - P4
     - An override that reads e cancels en_n during a 1.7 V burn-in step.
     - serious
     - The override has its own 2 ns detector o.
     - row ``overshoot_en_firings`` (0 at every corner and crossing).
   * - P5
     - The override lapses while the zap still flows.
     - serious
     - The NOR of o and n3b keeps the override on while n3 is low.
     - rows ``hbm_en_high_hold`` and ``hbm_powered_en_high_hold``.
   * - P6
     - A short edge detector misses 250 V and 500 V zaps.
     - serious
     - tau_e is 50 ns (a 20 ns tau_e did not fire at 250 V on a powered
       rail), with the lockout of P1.
     - rows ``hbm_weak_peak`` (at most 4.00 V) and
       ``hbm_powered_weak_peak`` (at most 4.94 V) at 250 V, 500 V, 1 kV.
   * - P7
     - With en_n held high on a powered rail, zaps of 250 V to 1 kV do not
       lift o to its threshold, so the array snaps back on its own: on
       the extracted blocks 6.02 V at 500 V (typ), and ngspice stops with
       the pad already at 6.16 to 6.52 V at 500 V and 1 kV (typ,
       fast_hot).
     - serious
     - None: o's threshold must sit above what the 0.17 V/ns burn-in step
       gives (P4), and a 250 V zap on the powered rail rises at about that
       rate. A level detector near 5.5 V, the next thing to try, was
       analysed first (B5) and not built. Three attempts are in the
       failure notes.
     - row ``hbm_powered_en_high_weak_peak``, listed in ``signoff/pending``
       as out of reach, with its figures.
   * - G1
     - Devices whose gate sits at the full rail while idle were drawn at
       L = 0.45 um, where the process specification rates 3.3 V on the gate
       only from L = 0.6 um.
     - serious
     - Each of them has L of 0.6 um or more at the same W/L. The
       specification's range reaches 3.6 V, above the 3.3 V of the rating;
       that holds for any thick-oxide gate at a 3.6 V rail and is not
       mended.
     - by reading ``spice/trigger_driver.spice`` and
       ``spice/rc_detector.spice``; no bench judges gate voltage.
   * - B1
     - The kit's diode models cannot carry an I/O pad's ESD current: their
       series resistance puts a forward 1.33 A at kilovolts.
     - blocker
     - Planned for the pad cell: a project subcircuit beside each drawn
       diode gives its forward high-current branch, fixed before sizing.
     - Not built yet: a one-diode 1.33 A bench, then every pad case, in
       the pad cell.
   * - B2
     - A pad zap to VSS puts the core node at the clamp's pins plus the bus
       drop plus a secondary diode, about 6.45 V at slow_cold with the
       clamp as it was.
     - blocker
     - The margin work brought the clamp's pins down: at 1.33 A they sit
       at 4.12 V at slow_cold (tlp's pad 4.79 V less the 0.67 V bench
       rail), 1.0 V lower than before. The rest of the budget is planned
       for the pad cell.
     - Not built yet: the five pad cases with their core-to-rail figures,
       in the pad cell.
   * - B3
     - The margin was sized at slow_cold, while ss at 3.0 V, 70 C with wcs
       passives is worse by about 0.1 V.
     - serious
     - The budget and the sizing are worked at that crossing; the
       half-gain configuration runs slow_cold and the crossing.
     - ``signoff/rail_clamp_half_gain.toml``, rows ``half_gain_hbm_peak``
       and ``half_gain_tlp`` at both points (hbm 5.22 and 5.35 V, tlp 5.45
       and 5.57 V at slow_cold and the crossing); the stretch at the
       crossing in the crossings run on the extracted blocks (hbm 4.73 V).
   * - B4
     - An extracted macro carries no wiring resistance, about 0.15 V
       optimistic at typ.
     - serious
     - The macro's row ``macro_tlp`` says that it carries no wiring
       resistance, and the main configuration keeps the three leaves with
       the resistance of every supply and trigger path computed from the
       drawn macro by ``scripts/wiring.py``, which every later bench uses.
     - ``signoff/rail_clamp_macro.toml``, row ``macro_tlp``: 4.27 V at typ
       on the extracted macro, 0.19 V under the 4.46 V of row
       ``function_typ`` on the leaves with the computed wiring; every row
       of ``signoff/rail_clamp.toml`` at every corner on that wiring
       (hbm 4.59 V and tlp 4.78 V at slow_cold).
   * - B5
     - A level detector for P7 spreads by more than its 0.5 V window from
       ff, 70 C to ss, 0 C.
     - serious
     - Not built: the trip of a four- and a five-stack was run at three
       corners and spreads by 0.75 and 0.87 V, against the 0.3 V it would
       need (the design notes, Weak powered zaps with en_n held high).
     - ``level_trip`` at fast_hot, typ and slow_cold in the crossings
       configuration; row ``overshoot_en_firings`` at every corner in CI
       (0 at typ, slow_cold and fast_hot) and at every crossing (0 at all
       four).
   * - M1
     - The model stayed off on a 1 us supply ramp that fires the clamp.
     - serious
     - The model's idle timer lags the reservoir while the reset is off and
       fires at inv1's trip.
     - ``signoff/rail_clamp_model_ramp.toml``, row ``model_ramp_firings``:
       one firing each.
