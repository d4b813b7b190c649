# rail_clamp

Power-rail ESD clamp for a 3.3 V domain on IHP SG13G2. It sits between VDD and VSS, holds the pad below 6.0 V through a 2 kV human-body-model discharge, draws a few nanoamps in standby, and stays off through supply ramps of 0 to 3.6 V as fast as 5 us. A ramp of 0 to 3.6 V in 1 us fires it at every corner: at typ, through the 1 ohm and 1 nF of the ramp bench, it fires 0.40 us into the ramp with VDD near 1.3 V, draws 615 mA into VDD (359 mA of it trigger current) and releases 2.15 us later, 2.55 us after the ramp starts. In 2 us the ramp fires it at fast_hot only. It is hard IP: one drawn macro of 332.9 x 176.0 um, with its GDS and LEF written by `make layout`.

## How it works

An RC edge detector (about 100 ns) sees the fast rise of a discharge and sets a 2 us timer that runs from a reservoir holding the peak of the rail. While the timer runs, a three-stage driver (its last stage a 3200 um PMOS) sends about 0.65 A through sixteen 25 ohm rppd limits into the local p-substrate of sixteen gate-grounded sg13_hv_nmos cells of 160 um each. The trigger current turns on each cell's lateral n-p-n, so the array conducts in every cell at 3.5 to 4 V at 1.33 A instead of waiting for its own snapback at 6.9 V. The gate never sees the trigger.

The detector reacts to the edge, not to the rail's level, so a zap on a powered 3.0 to 3.6 V rail fires the clamp as one on an unpowered chip does. A lockout of about a microsecond after each release keeps the rail's own recovery from firing it a second time, and every event starts from the same idle state. en_n disables the trigger through a 10 us filter for burn-in and IDDQ; a 2 ns detector of its own overrides it for the whole on-time of a 2 kV zap.

The kit has no snapback model, so every cell carries one lateral n-p-n subcircuit (`models/lateral_npn.lib`) whose gain and on-resistance are not cited. Every figure below that involves a cell in snapback is model-dependent; the section on the snapback model says what each would be if those two numbers were wrong.

## Pins

| pin | type | layer | function | open pin | asserted |
|---|---|---|---|---|---|
| VDD | supply | TopMetal2, landing 10 um wide along the left edge | protected rail, 3.0 to 3.6 V | | |
| VSS | supply | TopMetal2, landing 10 um wide beside the VDD landing | ground, substrate and the array's ring | | |
| en_n | input, 3.3 V logic | Metal2, right edge | high disables the trigger after a 10 us filter; a 2 kV edge still fires it | held low (armed) by a half latch | no current beyond leakage: VDD plus en_n 57 nA at fast_hot (row standby_en_high) |
| test | input, 3.3 V logic | Metal2, right edge | high fires the clamp and holds it on; for a production check at low VDD from a current-limited supply | held low by a 0.3 um x 10 um NMOS to VSS | 7.1 uA into the pin at typ with the clamp firing (bench test_pin, see below) |

The chip's VDD and VSS buses join the landings on TopMetal2 over their whole 176 um length. b0 to b15 are labels over the cells' bases in the macro's top cell, for attaching the snapback model to an extracted netlist; they take no connection.
Tie en_n and test to VSS in application. en_n wins when both are high. Drive test only from a driver that power-on reset holds low.

## Operating conditions

| condition | range |
|---|---|
| VDD | 3.0 to 3.6 V |
| temperature | 0 to 70 C |
| process and passives | tt, ss with wcs passives, ff with bcs passives (the corners typ, slow_cold, fast_hot) |
| chip around the clamp | at least 1 nF of decoupling at the pad and at most 0.5 ohm of rail from the pad to the VDD pin, as in every bench |
| stress | HBM to 2 kV (100 pF, 1500 ohm, 2 ns edge); TLP to 1.33 A (100 ns) |

## Figures

Every figure is from `signoff run` on every configuration in `signoff/`, the CI run on a clean clone at commit 5c6851d: the transistor figures on the extracted netlists of the three drawn leaves with the wiring resistance computed from the drawn macro at the top level, the model figures from its model bench at typ on the same extracted leaves. The worst of the three corners is given unless a corner is named. The first fifteen rows are the specification's; the rest are the project's.

| figure | limit | value | source | conditions |
|---|---|---|---|---|
| HBM peak, VDD to VSS at the pad | < 6.0 V | 4.59 V (typ 4.28 V, fast_hot 4.12 V) | extracted, model-dependent | 2 kV, unpowered, slow_cold |
| HBM peak over mismatch | < 6.0 V | 4.29 V | extracted | 10 seeds at typ |
| HBM peak, stretch goal | < 5.0 V | 4.59 V, met | extracted | slow_cold |
| trigger hold | >= 1.0 us | 1.63 us (typ 1.96 us) | extracted | 2 kV, fast_hot |
| trigger hold over mismatch | >= 1.0 us | 1.94 us | extracted | 10 seeds at typ |
| trigger end | <= 10 us | 2.60 us | extracted | slow_cold |
| clamp-cell current on a 10 us supply ramp | < 100 uA | 13.7 uA | extracted | 0 to 3.6 V through 1 ohm, slow_cold |
| the same over mismatch | < 100 uA | 12.9 uA | extracted | 10 seeds at typ |
| overshoot recovery | <= 5 us | 1.59 us | extracted | slow_cold |
| current at the end of the overshoot run | <= 1 uA | 0.11 uA | extracted | fast_hot |
| standby current | < 20 nA | 4.0 nA | extracted | 3.3 V, 27 C, typ |
| standby current | < 100 nA | 57 nA | extracted | 3.6 V, 70 C, fast_hot |
| TLP pad voltage at 1.33 A, typ | < 6.0 V | 4.46 V | extracted, model-dependent | 100 ns, 50 ohm, 70 to 90 ns window |
| TLP pad voltage at 1.33 A, every corner | < 6.0 V | 4.78 V | extracted, model-dependent | slow_cold |
| model against transistors | < 10 % | 0.61 % | model and extracted | HBM peak at typ |
| HBM peak on a powered rail | < 6.0 V | 5.25 V | extracted | rail at the corner's VDD through 10 ohm, fast_hot |
| clamp-cell current on a 5 us supply ramp | < 100 uA | 28.0 uA, no firing | extracted | slow_cold |
| current 15 us after test on a live rail | <= 1 uA | 0.12 uA | extracted | fast_hot |
| cell holding voltage | > 3.6 V | 5.84 V | lnpn model | 70 C, one cell |
| HBM peak at half the lateral gain | < 6.0 V | 5.34 V (slow_cold 5.21 V) | extracted, lnpn copy with gain 0.5 | ss, 3.0 V, 70 C, wcs |
| TLP at 1.33 A at half the lateral gain | < 6.0 V | 5.56 V (slow_cold 5.44 V) | extracted, lnpn copy with gain 0.5 | ss, 3.0 V, 70 C, wcs |
| clamp on a 1 us supply ramp | | fires: 615 mA into VDD for 2.15 us (slow_cold 566 mA for 2.42 us, fast_hot 650 mA for 1.93 us) | extracted, model-dependent current | 0 to 3.6 V through 1 ohm, typ; `signoff sim ... ramp --at tramp=1u` at 7d16a24 |
| model's firings on the 1 us ramp, less the transistors' | 0 | 0 (one each) | model and extracted | typ; the CI run at 2a905e3 |
| model's HBM peak | < 6.0 V | 4.258 V (Icarus and Verilator alike) | model | typ |
| model's trigger hold | | 1.26 us (transistors 1.96 us) | model | typ |
| model's standby current | | 4.04 nA (transistors 3.99 nA) | model | 3.3 V, 27 C, tt |
| model's standby current | | 14.6 nA (transistors 15.0 nA) | model | 3.6 V, 70 C, tt |
| TLP pad voltage on the extracted macro, no wiring resistance | < 6.0 V | 4.27 V | extracted macro, model-dependent | typ; reads low by the wiring's drop (row function_typ: 4.46 V) |

One row of the project stays unmet and is listed in `signoff/pending`: the powered weak zap with en_n held high (250 V to 1 kV zaps on a live rail while another domain holds en_n high). The pad reaches 6.02 V at 500 V (typ), and three runs stop in ngspice with the pad already at 6.16 to 6.50 V; the design notes record it as out of reach by analysis. The model's hold is 0.70 us shorter than the transistors'; no row judges it (doc/failures.md).

The test pin's current comes from the bench `benches/test_pin.sp`, which is outside CI and was run once with `signoff sim crossings/rail_clamp_crossings.toml test_pin` at typ, fast_hot and slow_cold on the extracted blocks.

## Plots

![HBM pad voltage and trigger current at the three corners, with the model at typ](hbm_corners.png)

![TLP V-I curve of the clamp with its trigger at typ, transistors and model](tlp_vi.png)

![Clamp-cell current on the 10 us supply ramp at the three corners](ramp_current.png)

![The rail_clamp macro](layout.png)

`scripts/plot_datasheet.py` (`make datasheet-plots`) drew the first three from the run folders of the CI run at 5c6851d (`build/signoff/rail_clamp/spec` of that clean clone); `scripts/plot_layout.py` draws the macro from its written GDS.

## Area

| block | width x height (um) | area (um2) |
|---|---|---|
| rc_detector | 90.0 x 170.1 | 15,305 |
| trigger_driver | 69.5 x 169.25 | 11,763 |
| clamp_array | 127.4 x 168.0 | 21,403 |
| sum of the leaves | | 48,471 |
| rail_clamp, the macro | 332.9 x 176.0 | 58,590 |

The macro places the three leaves in a row from the pin edge (landings, array, driver, detector) and passes the kit's DRC deck, LVS, signoff's LEF check and the project's own LU.b and wide-metal check. It is 21 % larger than the sum of its leaves, which it was meant to stay under, and 4.1 times the kit's IOPadIOVdd cell (14,400 um2). The wiring between the leaves and inside them is counted from the drawing into the top-level netlist that every figure above uses. At 1.33 A the trig path into the array carries up to 5.1 times the kit's DC current rating and the VDD and VSS straps and the TopVia2 into them up to 2.8 times; the kit publishes no pulse rating, and the test mode's 100 mA stays within every rating.

## Model for chip simulation

`model/rail_clamp.sv` is a real-number SystemVerilog model for chip simulation. It runs under Icarus Verilog (`-g2012`) and Verilator (`--binary --timing`).

| port | direction | type | meaning |
|---|---|---|---|
| vdd | input | real | VDD to VSS at the pins, V, at or above 0 |
| temp_c | input | real | temperature, C |
| en_n | input | logic | as the pin |
| test | input | logic | as the pin |
| i_vdd | output | real | current into VDD, A |
| g_vdd | output | real | d(i_vdd)/d(vdd) at this step, S |
| i_trig | output | real | trigger current into the array, A |
| trig_on | output | logic | trigger state |

Every state advances once every 50 ps (`rail_clamp_pkg::DT`). A bench samples the outputs between two steps and should solve its rail against i_vdd and g_vdd, as `model/hbm_tb.sv` does, because the clamp is stiff against a fraction of an ohm of rail. The model covers the edge detector; the idle timer, which lags the reservoir below about 1 V of it, so that on each ramp run (0 to 3.6 V in 1, 2, 5 and 10 us at the three corners, each with its corner's fit) the model fires where the transistors fire and stays off where they stay off (at typ it fires on 1 us, 0.36 us into the ramp against 0.40 us, for 2.39 us against 2.15 us, and stays off in 2, 5 and 10 us); the en_n filter and its override, the timer with its reservoir and lockout, the clamp's V-I curve with and without the trigger, the pin capacitance, and the leakage against supply and temperature. It leaves out the driver's delay of about 1 ns, the trigger current's tail below 1.5 V, forward conduction with VDD below VSS, and the test pin's own current.

The model bench in CI compares the model with the transistors at typ, on the HBM bench and on the 1 us ramp. Run outside CI at the two other corners with each corner's fit (the model of 7d16a24), the model's HBM peak was 4.558 V against 4.589 V at slow_cold and 4.089 V against 4.116 V at fast_hot, 0.66 % and 0.64 % low; its hold was 1.51 us against 2.23 us and 1.08 us against 1.63 us; and it fired on the same ramps as the transistors (slow_cold: 1 us; fast_hot: 1 and 2 us).

The model has no parameter defaults. Its parameters for a corner come from `make model CORNER=typ` (or slow_cold, fast_hot), which runs the blocks at that corner and writes `build/model/spec/model/CORNER/rail_clamp_fit.svh`; include that file and instantiate the model as `rail_clamp `RAIL_CLAMP_FIT clamp (...)`. `fit.txt` beside it names the run each parameter came from. The design notes give the equations and the fits.

## Snapback model and its uncited numbers

The lateral n-p-n's avalanche onset follows the kit's BVDSS (5.3 V minimum, 6.1 V typical at 100 pA/um; SG13G2 Process Specification, section 2.4), and the model's trigger voltage of 6.86 V lies above it. Its forward gain of 1 and its on-resistance of 5.8 ohm um from contacts alone are not cited: no stored source gives TLP figures of a comparable 3.3 V device. What is published points both ways:

- Ker et al., Substrate-triggered ESD clamp devices for power-rail ESD clamp circuits (Solid-State Electronics 46, 2002), section 4.1, Fig. 11, show the gain of a substrate-triggered lateral device crossing 1 at 12.7 mA and rising above it. A higher gain lowers every peak. Their 0.6 um, 5 V device holds at about 7.6 V against a 12 V breakdown; the same ratio applied to our 6.1 V breakdown would put the holding voltage near 3.9 V, which is close to a 3.6 V rail.
- Operation principles of gate-driven and substrate-triggered designs for ESD protection, section Experimental verification, gives 2.8 kV HBM for a 200 um / 0.5 um NMOS in a 0.35 um process, about 9 mA/um of failure current read through HBM = It2 x 1500 ohm (Ker et al., section 4.2, eq. 1). At that density a 160 um cell carries about 1.5 A, and the largest cell current in the hbm bench is 39 mA.

The sensitivity run on copies of the lnpn model (`scripts/sensitivity.py --benches hbm,tlp --corners slow_cold,typ` on the circuit of commit c87413a, extracted blocks) gives:

| lnpn point | HBM peak, typ | HBM peak, slow_cold | TLP at 1.33 A, typ | TLP at 1.33 A, slow_cold | rows missed |
|---|---|---|---|---|---|
| nominal (gain 1, 5.8 ohm um) | 4.29 V | 4.60 V | 4.47 V | 4.79 V | none |
| gain 0.5 | 4.80 V | 5.22 V | 5.02 V | 5.45 V | the stretch at slow_cold |
| gain 2 | 3.77 V | 3.98 V | 3.91 V | 4.13 V | none |
| gain 4 | 3.32 V | 3.46 V | 3.42 V | 3.57 V | none |
| on-resistance x 10 | 4.32 V | 4.63 V | 4.50 V | 4.83 V | none |
| on-resistance x 100 | 4.60 V | 4.96 V | 4.82 V | 5.20 V | none |

If the gain were half the model's, the clamp would still meet its HBM and TLP limits, with 0.78 V and 0.55 V to spare at slow_cold (5.35 V and 5.57 V at ss, 3.0 V, 70 C with wcs passives, the half-gain configuration in CI), and would lose the stretch. If it were two to four times higher, every peak would drop by 0.5 to 1.2 V, and on the schematic the live rail did not latch even at a gain of 4 (4.64 V of holding voltage at 70 C, `make sensitivity` at commit 281822a). Ten times the on-resistance costs 0.04 V, a hundred times 0.41 V. Read linearly between the last two rows, the TLP limit at slow_cold is reached near 1.6 ohm mm, about 190 times the modelled on-resistance, and the HBM limit near 2.1 ohm mm.
