# rail_clamp

rail_clamp is a substrate-triggered power-rail ESD clamp for the 3.3 V analog and radio domain of a battery-powered sensor chip on IHP SG13G2. It sits between VDD and VSS. During a 2 kV human-body-model discharge it holds the rail below 6.0 V, it draws nanoamps in standby, and it stays off through supply ramps of 0 to 3.6 V as fast as 5 us (a ramp in 1 us fires it, and draws about 0.6 A for 2 us). An RC detector sees the fast edge of the event, and a three-stage inverter driver turns it into trigger current. That current flows through one rppd limit per cell into the local p-substrate of sixteen gate-grounded sg13_hv_nmos cells, where it turns on each cell's lateral n-p-n. The gate never sees the trigger.

```
 VDD ──┬───────────┬───────────────┬─────────────────────────┬──────────── drains of every cell
       │           │               │                         │
     C_e (cmim)  Xdio (PMOS diode) trigger_driver            clamp_array (16 cells)
       │ e         │ vres      ┌───────────────────────┐ trig ┌──────────────────────────────┐
     R_e (rppd)  C_res, R_det  │ inv1 (on vres) inv2 inv3├─────►│ R_lim,k (rppd 25 ohm) ─► tap b_k│
       │           │ n1 ──────►│ fast path from e and o │      │ lnpn_k (model) from VDD to ring │
       │  e ──► set NMOS pulls n1 low; reset PMOS returns n1 to vres while idle               │
       │  lockout holds e low after each release       │      │ gate = source = ring = VSS      │
       │  C_det    en_n ──► 10 us filter ──► NMOS on n2 and e, opened by the override o (2 ns)  │
       │  test ──► NMOS pulls n1 low                   └──────────────────────────────┘
 VSS ──┴───────────────────────────────────────────────────────────────────────────────────────
```

An edge detector (tau_e = 50 ns) sets the timer on every fast edge, whatever the rail's level before it, so a zap on a powered 3.0 to 3.6 V rail fires the clamp as one on an unpowered chip does. The timer (R_det C_det, 2 us) and inv1 run from a reservoir (vres) that holds the peak of the rail, so the on-time follows the timer while the trigger pulls the rail down in the discharge tail. A reset PMOS returns the timer to vres while the driver is idle, so every event starts from the same state, and a lockout holds the detector off for about half a microsecond after each release, so the rail's own recovery cannot fire it again. en_n disables the trigger through a 10 us filter; its own 2 ns detector overrides it for the whole on-time of a 2 kV zap. The kit's MOS models have no snapback, so rail_clamp places one lnpn subcircuit (`models/lateral_npn.lib`) on every cell. Its parameters come from the kit's process data and cited papers and were fixed before any block was sized; its gain and on-resistance are not cited, so every figure with a cell in snapback is model-dependent, and the design notes give each figure at other values of them.

## Results

Figures from `signoff run` on every configuration in `signoff/`, the run that CI makes (here the CI run on a clean clone at commit 5c6851d, repeated figure for figure at f8f00ae, 5d3dddf, 2a905e3 and 55ede59, whose changes since are the netlist fault patches, documents, clean-ups and the model's idle timer, which leave the drawn GDS and the netlists unchanged; the rows of the model's ramp configuration come from the run at 2a905e3), on the extracted netlists of the three drawn leaves with the wiring resistance computed from the drawn macro at the top level. Every figure that involves a cell in snapback (every HBM, TLP, overshoot and live figure, and the array's own rows) is model-dependent. The worst corner is named; "10 seeds" is the mismatch run at typ. The pad is the bench's vpad, 0.5 ohm of rail before the clamp's pins.

The specification's rows, every one of them met:

| row | limit | worst figure, extracted | where |
|---|---|---|---|
| HBM peak, VDD to VSS at the pad (hbm_peak) | < 6.0 V | 4.59 V | slow_cold (typ 4.28 V, fast_hot 4.12 V) |
| HBM peak over mismatch | < 6.0 V | 4.29 V | 10 seeds |
| trigger hold | >= 1.0 us | 1.63 us | fast_hot (typ 1.96 us) |
| trigger hold over mismatch | >= 1.0 us | 1.94 us | 10 seeds |
| trigger end | <= 10 us | 2.60 us | slow_cold |
| stretch: HBM peak | < 5.0 V | 4.59 V, met | slow_cold; 4.12 V at fast_hot |
| supply ramp (10 us), clamp-cell current | < 100 uA | 13.7 uA | slow_cold |
| supply ramp over mismatch | < 100 uA | 12.9 uA | 10 seeds |
| overshoot recovery | <= 5 us | 1.59 us | slow_cold (the clamp fires once and releases) |
| overshoot, current at the end | <= 1 uA | 0.11 uA | fast_hot |
| standby, 3.3 V, 27 C, typ | < 20 nA | 4.0 nA | typ |
| standby, 3.6 V, 70 C, fast | < 100 nA | 57 nA | fast_hot |
| TLP 1.33 A, pad voltage (function_typ) | < 6.0 V | 4.46 V | typ |
| TLP 1.33 A at every corner (function) | < 6.0 V | 4.78 V | slow_cold |
| model agreement, HBM peak of the real-number model against the transistors | < 10 % | 0.61 % | typ (model bench; the model's own peak 4.258 V under Icarus and Verilator alike) |

The project's own rows, in the same run; every one is met except the weak powered zaps with en_n held high, which stay in `signoff/pending`:

| row (project) | limit | worst figure, extracted | where |
|---|---|---|---|
| powered zap: peak | < 6.0 V | 5.25 V | fast_hot; t_clamp 2.38 to 2.61 ns |
| powered zap: hold, end, current after 15 us, firings | >= 1 us, <= 10 us, <= 1 uA, 1 | 1.31 us, 1.84 us, 0.12 uA, 1 | fast_hot, slow_cold, fast_hot, every corner |
| powered zap: worst R_lim current density | <= 1.2 mA/um | 0.91 mA/um | fast_hot |
| weak zaps of 250 V, 500 V, 1 kV, unpowered / powered | < 6.0 V | 3.16 V / 4.97 V | slow_cold / fast_hot, 1 kV |
| three zaps 100 ms apart, pad floating: peak, hold | < 6.0 V, >= 1 us | 4.60 V, 1.63 us | slow_cold, fast_hot |
| en_n held at 3.3 V, unpowered: peak, hold, worst cell | < 6.0 V, >= 1 us, <= 600 mA | 4.59 V, 1.65 us, 39 mA | slow_cold, fast_hot, slow_cold |
| en_n held at vdd, powered 2 kV zap: peak, hold, firings | < 6.0 V, >= 1 us, 1 | 5.72 V, 1.30 us, 1 | fast_hot |
| en_n held at vdd, powered 250 V to 1 kV zaps | < 6.0 V | unmet: 6.02 V at 500 V (typ, no firing); three runs stop in ngspice with the pad already at 6.16 V (fast_hot, 500 V), 6.33 V (typ, 1 kV) and 6.50 V (fast_hot, 1 kV); 250 V peaks at 4.96 V | pending, design review P7; out of reach by analysis (design notes) |
| overshoot with en_n held high: firings | 0 | 0 | every corner |
| test raised with en_n held high: firings | 0 | 0 | every corner |
| overshoot, live, live_ilim: firings | overshoot <= 1; live, live_ilim exactly 1 | 1 | every corner |
| supply ramp in 5 us, current and firings | < 100 uA, 0 | 28.0 uA, 0 | slow_cold; 10 seeds 26.6 uA |
| standby with en_n held high, VDD plus pin | < 100 nA | 57 nA | fast_hot |
| hbm worst R_lim current density | <= 1.2 mA/um | 0.68 mA/um | fast_hot |
| hbm with en_n driven from the pad | < 6.0 V | 4.59 V | slow_cold |
| live rail, current 15 us after test, trigger end | <= 1 uA, <= 10 us | 0.12 uA, 2.02 us | fast_hot, slow_cold |
| second zap 100 ms after a first, 1 Mohm board load | < 6.0 V | 4.59 V | slow_cold |
| test at 2.0 V from a 1, 10, 100 mA supply | <= 1 uA, <= 10 us | 0.096 uA, 3.84 us | fast_hot, slow_cold |
| cell holding voltage at 70 C | > 3.6 V | 5.84 V | every corner |
| half the lateral gain: HBM peak (`signoff/rail_clamp_half_gain.toml`) | < 6.0 V | 5.34 V | ss, 3.0 V, 70 C, wcs (slow_cold 5.21 V) |
| half the lateral gain: TLP at 1.33 A | < 6.0 V | 5.56 V | ss, 3.0 V, 70 C, wcs (slow_cold 5.44 V) |
| model's firings on 0 to 3.6 V in 1 us, less the transistors' (`signoff/rail_clamp_model_ramp.toml`) | 0 | 0, one firing each | typ |

The wiring computed from the drawn macro moved every figure by 0.03 V or less against the hand estimate of the previous CI runs (bd5740d, 59a7b96 and 76da75a, all alike): the HBM peak from 4.60 to 4.59 V and the TLP figure from 4.79 to 4.78 V at slow_cold, the powered zap from 5.23 to 5.25 V and with en_n held high from 5.69 to 5.72 V at fast_hot (design notes, Wiring resistance). On the extracted macro, whose netlist carries no wiring resistance, the TLP figure at typ is 4.27 V, 0.19 V under the 4.46 V of the leaves with the computed wiring (design review B4). Against the circuit before its trigger was resized for margin (inv3 1600 um, R_lim 40 ohm; the CI run at a70c125), the HBM peak fell from 5.65 to 4.59 V at slow_cold and the TLP figure from 5.79 to 4.78 V; the standby at fast_hot rose from 42 to 57 nA (of 100), and the three leaves grew from 47,214 to 48,471 um2. The design notes (Margin) give the budget, the sizing runs and every cost.

The real-number model (`model/rail_clamp.sv`) takes its parameters from block runs that the model bench makes at typ on the same extracted blocks, and gives these figures beside the transistors' (the model bench of the same CI run):

| figure at typ | model, Icarus and Verilator | transistors, extracted |
|---|---|---|
| HBM peak at the pad | 4.258 V | 4.285 V |
| trigger hold | 1.26 us | 1.96 us |
| standby, 3.3 V, 27 C | 4.04 nA | 3.99 nA (row standby_typ) |
| standby, 3.6 V, 70 C (tt) | 14.6 nA | 15.0 nA |
| 0 to 3.6 V in 1 us: firings | 1 | 1 |
| the same: firing, on-time | 0.36 us into the ramp, 2.39 us | 0.40 us, 2.15 us |
| the same: peak trigger current, peak current into VDD | 373 mA, 616 mA | 359 mA, 615 mA |

The ramp rows come from the bench of `signoff/rail_clamp_model_ramp.toml` in the CI run at 2a905e3, whose model's idle timer lags the reservoir while the reset PMOS is off, below about 1 V of reservoir, as the circuit's does (design notes, Real-number model); before that the model stayed off on this ramp (doc/failures.md). The model's hold is now 0.70 us shorter than the transistors': with the larger trigger the transistors' hold rose from 1.55 to 1.96 us, while the model's, whose reservoir droops at a rate fitted to a run with the rail falling to 1 V, fell from 1.40 to 1.26 us. The cause was not traced further, and no row judges the model's hold; it is recorded in doc/failures.md.

Each drawn block also has rows of its own, judged on its extracted netlist alone in the same CI run; DRC and LVS pass in each, and the own rule check counts no LU.b or wide-metal spacing violation in any block.

| block row (project) | limit | extracted, over the three corners |
|---|---|---|
| rc_detector on-time from a 2 ns edge to 5 V | 1.0 to 4.0 us | 1.84 to 2.55 us |
| trigger_driver trigger current into sixteen R_lim at 5 V | >= 450 mA | 940 mA (slow_cold) to 1,377 mA |
| clamp_array on-voltage, 1.33 A with 450 mA of trigger | <= 5.33 V | 5.13 V (slow_cold) |
| clamp_array least over most cell current | >= 0.8 | 1.0 |

With the first sizes, the drawn blocks and the wiring raised the HBM peak by 0.21 V against the schematic (5.44 to 5.65 V at slow_cold), most of it with the estimated wiring (0.14 ohm in the array's supply, then 0.29 ohm in the trigger path). With the present sizes, the schematic with the wiring estimate of the first drawing (the sizing run of the design notes, Margin) gave 4.56 V at slow_cold, the redrawn, extracted blocks with their recounted wiring gave 4.60 V, and with the wiring computed from the drawn macro they give 4.59 V.

The four crossings of the specification's ranges (`make crossings`, outside CI) and the model sensitivity (`make sensitivity`, outside CI) are in the design notes, each naming its run; both were made on the circuit of commit c87413a with the hand-estimated wiring and were not rerun with the wiring computed from the macro, which moved no CI figure by more than 0.03 V. In brief: on the extracted blocks every figure meets its limit at the crossings except the pending weak powered zaps with en_n held high and the 20 nA standby limit, which the specification sets at typ alone (worst hbm 4.73 V and TLP 4.92 V at ss, 3.0 V, 70 C with wcs passives, so the stretch holds there too; shortest hold 1.28 us, the powered zap with en_n held high at ss, 3.0 V, 0 C). On the extracted blocks (hbm and tlp at typ and slow_cold, `scripts/sensitivity.py` on the circuit of commit c87413a): if the lnpn gain were 0.5 instead of 1, the hbm peak would be 5.22 V and the TLP figure 5.45 V at slow_cold, within their limits but over the stretch; at a gain of 2 or 4 every peak drops by 0.5 to 1.2 V, and on the schematic the live rail did not latch at either; ten times the on-resistance raises the hbm peak to 4.63 V, and a hundred times to 4.96 V at slow_cold.

The single-cell bench gives these lnpn figures (`signoff sim signoff/rail_clamp.toml lnpn_cell --corner typ`). No stored source gives TLP figures of a comparable 3.3 V device, so the kit's BVDSS is the only cited cross-check:

| figure | lnpn | cited |
|---|---|---|
| trigger voltage Vt1 | 6.86 V | BVDSS 5.3 V min, 6.1 V typical at 100 pA/um (SG13G2 Process Specification, section 2.4) |
| holding voltage Vh | 5.87 V | none found |
| on-resistance times width | 0.0083 ohm mm | none found; contacts only, a lower bound |
| self-sustained holding voltage at 70 C | 5.84 V | must exceed 3.6 V |

## Layout

![The rail_clamp macro: VDD and VSS landings at the left, then the clamp array, the driver and the detector](doc/layout.png)

The deliverable is one macro, `rail_clamp`, 332.9 x 176.0 um. `make layout` writes its GDS and LEF into `build/layout/rail_clamp.gds` and `build/layout/rail_clamp.lef` (neither is committed). `layout/rail_clamp.tcl` places the three drawn leaves and draws only the wiring between them and the pins, and the macro passes the kit's DRC deck, LVS against `spice/rail_clamp_macro.spice`, signoff's LEF check and the own rule check in its own configuration (`signoff/rail_clamp_macro.toml`).

| pin | layer | place |
|---|---|---|
| VDD | TopMetal2 | landing 10 um wide along the whole left edge, x 0 to 10 um |
| VSS | TopMetal2 | landing 10 um wide, x 15 to 25 um |
| en_n, test | Metal2 | pads at the right edge |
| b0 to b15 | Metal2 | labels over the cells' bases, for attaching the snapback model to the extracted macro; not for connection |

The chip's VDD and VSS buses join the two landings on TopMetal2 over their whole 176 um length. The LEF covers the rest of the macro with obstructions on every metal from Metal1 to TopMetal2, so no chip wiring crosses it, and en_n and test take a Metal2 connection from the right.

The leaves are drawn in Magic from the kit's device generators, and each also passes DRC and LVS in its own configuration (`signoff/rc_detector.toml`, `signoff/trigger_driver.toml`, `signoff/clamp_array.toml`). Areas are signoff's figures (CELL.area_um2) of the CI run at 5c6851d, each configuration's own; the kit cell's is its drawn size:

| block | width x height (um) | area (um2) |
|---|---|---|
| rc_detector | 90.0 x 170.1 | 15,305 |
| trigger_driver | 69.5 x 169.25 | 11,763 |
| clamp_array | 127.4 x 168.0 | 21,403 |
| sum of the three leaves | | 48,471 |
| rail_clamp, the macro | 332.9 x 176.0 | 58,590 |
| the kit's IOPadIOVdd, for scale | 80 x 180 | 14,400 |

The macro is 21 % larger than the sum of its leaves and 4.1 times the kit's IOPadIOVdd. It was meant to come below the leaves' sum; the landings, the gaps between the leaves and the trig band under the array take the difference, and the miss is listed in `signoff/pending`. The design notes give the floorplan, the wiring resistance computed from the drawing, the current density at 1.33 A and the block rows.

## Use

Two commands do all the set-up on a fresh machine and run the work:

```
make hbm     # the HBM bench at the typical corner
make test    # signoff run on every configuration in signoff/, then the measurement tests
```

`make test` is what `.ci/run` calls. It draws the three leaves and the macro, then runs every configuration in `signoff/` side by side (the main one, the half-gain one, the model's ramp configuration, the three leaves and the macro, each into its own log, printed in turn), then the tests. On a clean clone at commit 55ede59, in a fresh `python3 -m venv` with an empty HOME, `.ci/run` took 67 min 55 s of wall time on 8 cores, green (the main configuration's spec check 3,346 s and its planted faults 577 s, the model's ramp configuration's spec check 961 s, pytest 102 s; the figures read, ten main rows at their worst corner and every figure of the ramp configuration, equal to the run at 2a905e3); at 2a905e3 it took 54 min 53 s, green (the main configuration's spec check 2,766 s and its planted faults 412 s, the model's ramp configuration beside it with its spec check 856 s, pytest 81 s), over the 30 minute aim. On the same machine `make hbm` in that clone, its layout already drawn, took 68 s against the 39 s recorded below for a fresh clone at 9b08c61, which puts much of the difference on the machine; the model's ramp configuration (its block runs took 2,770 s of ngspice under that load) and the two new block runs in each model bench (219 s at typ) add to it. How the two shares split was not measured. At 5d3dddf `.ci/run` took 23 min 58 s of wall time on 8 cores (the main configuration's spec check 1,235 s, its planted faults 158 s, pytest 28 s); at f8f00ae it took 24 min 54 s (the main configuration's spec check 1,272 s and its planted faults 174 s, the half-gain configuration's spec check 62 s, the macro's configuration beside them with DRC 44 s, LVS 28 s, extraction 22 s, its TLP row 37 s and its planted layout fault 25 s, pytest 29 s), both with every figure equal to those of the run at 5c6851d that the Results give. Before the macro, the same job took 26 min 8 s to 29 min 29 s in three runs (bd5740d, 59a7b96, 76da75a), so the wall time varies by several minutes from run to run; before the model's ramp configuration it sat a few minutes under the 30 minute aim. `make hbm` on a fresh clone in a fresh venv took 39 s at 9b08c61 (hbm peak 4.28 V at typ). Both need the project's tools: ngspice 45, Magic 8.3, Icarus Verilog and Verilator for the model (`.ci/run` installs the last two from Debian when they are missing), the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command, which runs the benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test` prints. Outside CI, `make crossings` runs every bench at the four crossings of the specification's ranges, `make sensitivity` runs hbm, hbm_powered, tlp, lnpn_cell and live on copies of the lnpn model with its gain or on-resistance changed (written into `build/sensitivity/`, the model file untouched), `make windows` reruns the leakage window, `make plots` redraws `doc/hbm_trigger.png`, `make datasheet-plots` redraws the datasheet's plots from the run folders that `make test` leaves, and `make layout-plot` redraws `doc/layout.png`. `make model CORNER=slow_cold` (or typ, fast_hot) runs the model bench at one corner and leaves the model's parameters for that corner in `build/model/spec/model/CORNER/rail_clamp_fit.svh`. `make test` draws the leaves and the macro (`make layout`) before it signs them off; the layout scripts need Magic and the kit's Magic technology, and `scripts/kit_layers.py` and the rule check need Python's klayout module.

## Files

| path | contents |
|---|---|
| `spice/rc_detector.spice` | reservoir, edge detector, set pulse, timer, reset, lockout, test pull-down (hand-written) |
| `spice/trigger_driver.spice` | inv1 on the reservoir with its keeper, fast path, inv2, inv3, en_n filter, open-pin hold, override and disable stacks (hand-written) |
| `spice/clamp_array.spice`, `spice/rail_clamp.spice` | the array and the top level with the wiring resistance computed from the drawn macro, typed out by `scripts/gen_netlists.py` |
| `spice/rail_clamp_macro.spice` | the macro's schematic for LVS: the three leaves and the nets between them (hand-written) |
| `models/lateral_npn.lib` | the lnpn snapback subcircuit with its sources |
| `models/sensitivity/lateral_npn_half_gain.lib` | a copy of lnpn with its gain at 0.5, a sensitivity case typed out by `scripts/gen_netlists.py`, run by `signoff/rail_clamp_half_gain.toml` |
| `benches/*.sp` | one ngspice deck per bench: hbm, hbm_en, hbm_en_high, hbm_powered, hbm_rearm, hbm_repeat, ramp, power_cycle, overshoot, live, live_ilim, standby, tlp, lnpn_cell, test_pin, level_trip, and macro_tlp on the extracted macro; `probe_*.inc` and `step_guide.inc` are generated with the netlists |
| `model/rail_clamp.sv` | the real-number SystemVerilog model for chip simulation |
| `model/bench.py`, `model/runs.py`, `model/fit.py`, `model/decks/` | the model bench: block runs at the corner, the parameter fit and the model's runs; tests in `tests/test_model_*.py` |
| `model/hbm_tb.sv`, `model/ramp_tb.sv`, `model/tb_rail_clamp.sv`, `model/tb_misses.txt` | the model's HBM and supply ramp benches, its self-checking testbench and the list of its checks that are allowed to miss (none) |
| `benches/measure.py` | the figures of each bench, read from its waveform table; tests in `tests/test_measure.py` |
| `layout/*.tcl` | one Magic script per drawn leaf and `layout/rail_clamp.tcl` for the macro, run by `make layout` into `build/layout/` |
| `scripts/wiring.py` | the wiring resistance of every supply and trigger path, measured on the macro's GDS; tests in `tests/test_wiring.py` |
| `scripts/kit_layers.py` | adds EXTBlock and DigiSub, which Magic does not write, to each GDS |
| `scripts/layout_rules.py` | the own LU.b and wide-metal spacing check; tests in `tests/test_layout_rules.py` |
| `scripts/plot_layout.py` | draws `doc/layout.png` from the macro's written GDS (`make layout-plot`) |
| `signoff/` | the configuration of the whole clamp, its half-gain configuration, the model's ramp configuration, one of kind analog per drawn leaf and one for the macro, the locked limits (a copy) and the pending list |
| `tests/faults/` | the planted faults, patches that signoff applies to a copy: one limit off the array's trigger tree (layout, caught by the macro's LVS), the driver's supply on the reservoir and en_n swapped with test (top-level netlist) |
| `crossings/` | the configuration that adds the four crossings and the power_cycle rows, and the level_trip analysis deck (`benches/level_trip.sp`) |
| `scripts/sensitivity.py` | the model-sensitivity run; tests in `tests/test_sensitivity.py` |
| `scripts/plot_datasheet.py` | draws the datasheet's HBM, TLP and ramp plots from a CI run's folders; tests in `tests/test_plot_datasheet.py` |
| `doc/` | datasheet, design notes, design review, failure notes, plots |

## Pins

| pin | function |
|---|---|
| VDD | protected rail, 3.0 to 3.6 V |
| VSS | ground and substrate |
| en_n | high disables the trigger after a 10 us filter, so slow stress (burn-in, IDDQ, supply steps up to 1.7 V in 10 ns) never fires the clamp. A zap with a 2 kV edge still fires it through the override; weaker zaps with en_n high are left to the cells' own snapback (design review P7). An open pin is held low (armed) by a half latch (by design; no bench leaves the pin open); an asserted pin draws only leakage (VDD plus pin 42 nA at fast_hot, the same as with en_n low). Tie to VSS in application |
| test | high pulls n1 low and fires the clamp. Drive it only from a driver that power-on reset holds low, and only at low VDD from a current-limited supply. Tie to VSS in application; an open pin is pulled low by a 0.3 um / 10 um NMOS. en_n wins when both are high (live with en_n held high: no firing at any corner) |

## Status

The detector and driver are the repaired ones of the design review (V1 to V9, P1 to P6). rail_clamp is drawn as one macro that places the three leaves and wires them, and the macro and each leaf are DRC-clean and LVS-matched in their own configurations. Every row of the main configuration is judged on the extracted leaves (capacitance only) with the wiring resistance of every supply and trigger path computed from the drawn macro (`scripts/wiring.py`) at the top level, which replaced the hand estimate and adds the wiring between the blocks. The macro's own TLP row runs on its extracted netlist, which carries no wiring resistance, and says so (design review B4). At 1.33 A the trig path into the array carries up to 5.1 times the kit's DC current rating and the VDD and VSS straps and the TopVia2 into them up to 2.8 times; the kit gives no pulse rating (design notes).

The real-number model, its agreement row, its ramp row (`signoff/rail_clamp_model_ramp.toml`) and its self-checking testbench run in CI under Icarus and Verilator, and the three planted faults (one in the layout, caught by the macro's LVS, and two in the top-level netlist, one of which moves the model's HBM peak with the transistors') are caught in `signoff run`. The datasheet is `doc/datasheet.md`.

`signoff/pending` now holds three rows, and nothing of the specification is left unbuilt:

- the powered weak zap with en_n held high, out of reach by analysis after three recorded attempts (doc/failures.md; design notes, Weak powered zaps with en_n held high): the pad reaches 6.02 V at 500 V (typ), and three runs stop in ngspice with the pad already at 6.16 to 6.52 V;
- a 'tool:' row: the kit's DRC deck, as signoff runs it, passes gaps between two wide lines that the wide-metal rules forbid, and the own rule check stands in;
- the macro's area, 58,590 um2 against the 48,471 um2 of its leaves, which it was meant to stay under.

The stretch goal of 5.0 V is met at every corner (4.59 V at slow_cold) and at the crossing ss, 3.0 V, 70 C with wcs passives (4.73 V, crossings run), after inv3 went from 1600 to 3200 um and R_lim from 40 to 25 ohm; at half the lateral gain the clamp still holds the HBM and TLP figures below 6.0 V at both points (`signoff/rail_clamp_half_gain.toml`, in CI).

The crossing and sensitivity runs were made once, outside CI; the design notes record them, the crossings on the extracted blocks and the sensitivity on both the schematic (every bench) and the extracted blocks (hbm and tlp at typ and slow_cold).
