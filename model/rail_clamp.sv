// Real-number model of the rail_clamp ESD clamp for chip simulation.

`timescale 1ps / 1fs

// Every state advances once a step by forward Euler, but for the idle timer,
// whose step is exact for the step's conductance. The outputs include
// di/dv so that a bench can take an implicit step through the stiff clamp.
package rail_clamp_pkg;
  localparam real DT = 50.0e-12;  // s, the integration step of the model and its benches: 40 steps on a 2 ns edge
  localparam real DT_PS = DT * 1.0e12;  // the same step in the 1 ps time unit
endpackage

// Parameters come from the model bench's rail_clamp_fit.svh for one corner.
// None has a working default, and a run with one left unset stops at time 0.
module rail_clamp #(
    // EDGE DETECTOR AND OVERRIDE (rc_detector C_e R_e; trigger_driver C_o R_o)
    parameter real TAU_E = 0.0,  // s, edge detector time constant (ramp run)
    parameter real E_TH = 0.0,  // V, edge detector level that fires the trigger (forced-node run)
    parameter real TAU_O = 0.0,  // s, override detector time constant (edge run)
    parameter real O_TH = 0.0,  // V, override level that fires through an asserted en_n (forced-node run)
    parameter real TAU_EN = 0.0,  // s, en_n filter time constant (forced-node run)
    parameter real EN_TH = 0.0,  // V, filtered en_n level that disables the detector (taken as E_TH)
    // TIMER AND RESERVOIR (rc_detector R_det C_det, Xdio C_res, lockout)
    parameter real TAU_DET = 0.0,  // s, timer time constant (edge run)
    parameter real K_TRIP = 0.0,  // release when the timer reaches K_TRIP of the reservoir (edge run)
    parameter real V_DIO = 0.0,  // V, reservoir below the rail's peak (edge run)
    parameter real S_RES = 0.0,  // V/s, reservoir droop while the trigger runs from it (tail run)
    parameter real TAU_RES = 0.0,  // s, reservoir bleeding down to a fallen rail when idle (edge run)
    parameter real TAU_LK = 0.0,  // s, lockout decay after each release (edge run)
    // TIMER WHILE IDLE (rc_detector Xreset; trigger_driver inv1 and Xkeep)
    parameter real V_LAG = 0.0,  // V, lag vres - n1 at which inv1 fires against its keeper (lag run)
    parameter real N2_LAG = 0.0,  // V, n2 that inv1 holds against its keeper at that lag (lag run)
    parameter real V_N2 = 0.0,  // V, lag for one e-fold of n2 below V_LAG (lag run)
    parameter real V_RST = 0.0,  // V, gate drive vres - n2 at which the reset conducts as R_det does (reset run)
    parameter real V_SR = 0.0,  // V, gate drive for one e-fold of the reset's conductance (reset run)
    // CLAMP WITH ITS TRIGGER: TLP points of the whole clamp, pin voltage and current
    parameter real TLP_V1 = 0.0, TLP_I1 = 0.0,
    parameter real TLP_V2 = 0.0, TLP_I2 = 0.0,
    parameter real TLP_V3 = 0.0, TLP_I3 = 0.0,
    parameter real TLP_V4 = 0.0, TLP_I4 = 0.0,
    parameter real TLP_V5 = 0.0, TLP_I5 = 0.0,
    parameter real TLP_V6 = 0.0, TLP_I6 = 0.0,
    parameter real G_T = 0.0,  // S, trigger current against the rail (TLP runs)
    parameter real V_T0 = 0.0,  // V, rail at which the trigger current starts (TLP runs)
    // CLAMP WITHOUT ITS TRIGGER: one cell's snapback and the array wiring
    parameter real V_T1 = 0.0,  // V, snapback trigger voltage (cell sweep)
    parameter real V_H = 0.0,  // V, holding voltage (cell sweep)
    parameter real R_H = 0.0,  // ohm, on-resistance of one cell with the array wiring (cell sweep, top netlist)
    // PIN CAPACITANCE AND LEAKAGE
    parameter real C_PIN = 0.0,  // F, VDD to VSS (ramp run)
    parameter real I_LF = 0.0,  // A, standby floor at V_LKREF (standby grid)
    parameter real I_LT = 0.0,  // A, thermally activated standby current at V_LKREF, T_LKREF (standby grid)
    parameter real V_LKREF = 0.0,  // V
    parameter real T_LKREF = 0.0,  // C
    parameter real V_LK = 0.0,  // V, supply for one e-fold of standby current (standby grid)
    parameter real T_LK = 0.0  // C, temperature for one e-fold of the activated part (standby grid)
) (
    input real vdd,  // V, VDD to VSS at the pins, at or above 0: the model has no forward diode
    input real temp_c,  // C
    input logic en_n,  // high disables the trigger after its filter
    input logic test,  // high fires the trigger
    output real i_vdd,  // A, into VDD
    output real g_vdd,  // S, d(i_vdd)/d(vdd) at this step
    output real i_trig,  // A, trigger current into the array
    output logic trig_on  // trigger state
);
  import rail_clamp_pkg::*;

  localparam real K_Q = 8.617333e-5;  // V/K, Boltzmann constant over the electron charge

  // STATE
  real v_last;  // V, vdd at the last step
  real e;  // V, edge detector node: de/dt = dvdd/dt - e/TAU_E
  real o;  // V, override node: do/dt = dvdd/dt - o/TAU_O
  real enf;  // V, filtered en_n: denf/dt = (en_n * vdd - enf)/TAU_EN
  real vres;  // V, reservoir: max(vres, vdd - V_DIO), drooping or bleeding below the rail
  real n1;  // V, timer node: 0 on firing, then charged toward vres through R_det, and the reset while idle
  real n2;  // V, inv1's output while idle, which is the reset's gate
  real lk;  // V, lockout node: the reservoir at release, dlk/dt = -lk/TAU_LK, locked above E_TH
  bit override;  // override set, held while the trigger is on
  bit snapped;  // one cell in snapback without the trigger

  // An unpowered chip: every node at 0 and the trigger off
  initial begin
    v_last = 0.0;
    e = 0.0;
    o = 0.0;
    enf = 0.0;
    vres = 0.0;
    n1 = 0.0;
    n2 = 0.0;
    lk = 0.0;
    override = 1'b0;
    snapped = 1'b0;
    i_vdd = 0.0;
    g_vdd = 0.0;
    i_trig = 0.0;
    trig_on = 1'b0;
  end

  // PARAMETERS, all positive; a model with an unset one must not run
  initial begin
    if (!(TAU_E > 0 && E_TH > 0 && TAU_O > 0 && O_TH > 0 && TAU_EN > 0 && EN_TH > 0 &&
          TAU_DET > 0 && K_TRIP > 0 && K_TRIP < 1 && V_DIO > 0 && S_RES > 0 && TAU_RES > 0 && TAU_LK > 0 &&
          V_LAG > 0 && N2_LAG > 0 && V_N2 > 0 && V_RST > 0 && V_SR > 0 &&
          TLP_V1 > 0 && TLP_V2 > TLP_V1 && TLP_V3 > TLP_V2 && TLP_V4 > TLP_V3 &&
          TLP_V5 > TLP_V4 && TLP_V6 > TLP_V5 && TLP_I1 > 0 && TLP_I2 > TLP_I1 &&
          TLP_I3 > TLP_I2 && TLP_I4 > TLP_I3 && TLP_I5 > TLP_I4 && TLP_I6 > TLP_I5 &&
          G_T > 0 && V_T0 > 0 && V_T1 > V_H && V_H > 0 && R_H > 0 && C_PIN > 0 &&
          I_LF >= 0 && I_LT > 0 && V_LKREF > 0 && T_LKREF > -273.15 && V_LK > 0 && T_LK > 0))
      $fatal(1, "rail_clamp: a parameter is unset or out of order; take them from rail_clamp_fit.svh");
  end

  // CLAMP WITH ITS TRIGGER
  // Straight lines through the TLP points, on from the line through the first
  // two down to zero current, and the last slope beyond the last point.
  function automatic real seg(input real v, input real va, input real ia, input real vb, input real ib);
    return ia + (ib - ia) * (v - va) / (vb - va);
  endfunction

  function automatic real seg_slope(input real va, input real ia, input real vb, input real ib);
    return (ib - ia) / (vb - va);
  endfunction

  function automatic real i_on(input real v);
    if (v < TLP_V2) return (seg(v, TLP_V1, TLP_I1, TLP_V2, TLP_I2) > 0) ? seg(v, TLP_V1, TLP_I1, TLP_V2, TLP_I2) : 0.0;
    else if (v < TLP_V3) return seg(v, TLP_V2, TLP_I2, TLP_V3, TLP_I3);
    else if (v < TLP_V4) return seg(v, TLP_V3, TLP_I3, TLP_V4, TLP_I4);
    else if (v < TLP_V5) return seg(v, TLP_V4, TLP_I4, TLP_V5, TLP_I5);
    else return seg(v, TLP_V5, TLP_I5, TLP_V6, TLP_I6);
  endfunction

  function automatic real g_on(input real v);
    if (v < TLP_V2) return (seg(v, TLP_V1, TLP_I1, TLP_V2, TLP_I2) > 0) ? seg_slope(TLP_V1, TLP_I1, TLP_V2, TLP_I2) : 0.0;
    else if (v < TLP_V3) return seg_slope(TLP_V2, TLP_I2, TLP_V3, TLP_I3);
    else if (v < TLP_V4) return seg_slope(TLP_V3, TLP_I3, TLP_V4, TLP_I4);
    else if (v < TLP_V5) return seg_slope(TLP_V4, TLP_I4, TLP_V5, TLP_I5);
    else return seg_slope(TLP_V5, TLP_I5, TLP_V6, TLP_I6);
  endfunction

  always #(DT_PS) begin : step
    real dv;
    real i_arr;
    real g_arr;
    real vt;
    real lk_scale;
    real lk_junction;
    real trip;
    real g_rst;
    bit disabled;
    bit fire;

    dv = vdd - v_last;
    v_last = vdd;

    // DETECTORS: first-order high-pass of the rail, and the en_n filter
    e = e + dv - e * DT / TAU_E;
    o = o + dv - o * DT / TAU_O;
    enf = enf + ((en_n ? vdd : 0.0) - enf) * DT / TAU_EN;

    // RESERVOIR: charged through the diode; while the trigger runs from it
    // above a fallen rail it droops at S_RES, and when idle it bleeds to the rail
    if (vdd - V_DIO > vres) vres = vdd - V_DIO;
    else if (trig_on && vres > vdd) vres = (vres - S_RES * DT > vdd) ? vres - S_RES * DT : vdd;
    else if (!trig_on && vres > vdd) vres = vres - (vres - vdd) * DT / TAU_RES;

    // LOCKOUT AND OVERRIDE
    if (!trig_on) lk = lk - lk * DT / TAU_LK;
    if (o > O_TH && enf > EN_TH && lk <= E_TH) override = 1'b1;
    disabled = (enf > EN_TH) && !override;

    // IDLE TIMER
    // Below about 1 V of reservoir the reset PMOS is off, so n1 lags a fast
    // ramp through R_det alone. inv1 then lifts n2, the reset's gate, against
    // its keeper, which weakens the reset further, and fires once the lag
    // passes its trip. n2 answers the previous step's lag, so that a step of
    // the reservoir meets the reset as it was.
    trip = (V_LAG > (1.0 - K_TRIP) * vres) ? V_LAG : (1.0 - K_TRIP) * vres;  // the keeper holds n2 up to V_LAG
    if (!trig_on) begin
      g_rst = $exp((vres - n2 - V_RST) / V_SR);
      n1 = n1 + (vres - n1) * (1.0 - $exp(-(1.0 + g_rst) * DT / TAU_DET));  // exact: stiff once the reset is on
      n2 = disabled ? 0.0 : N2_LAG * $exp((vres - n1 - trip) / V_N2);  // an asserted en_n holds n2 low
      if (n2 > vres) n2 = vres;
    end

    // FIRING: an edge while armed and not locked out, the override through an
    // asserted en_n, the idle timer lagging past inv1's trip, or the test pin
    fire = !trig_on && ((lk <= E_TH && ((e > E_TH && !disabled) || override)) || (!disabled && vres - n1 > trip));

    // TIMER: set to 0 on firing and held there by the test pin, then charging
    // to the reservoir until it reaches K_TRIP of it
    if (fire || test) begin
      trig_on = 1'b1;
      n1 = 0.0;
    end else if (trig_on) begin
      n1 = n1 + (vres - n1) * DT / TAU_DET;
      if (n1 >= K_TRIP * vres) begin
        trig_on = 1'b0;
        override = 1'b0;
        lk = vres;
      end
    end

    // SNAPBACK without the trigger: set above V_T1, held down to V_H
    if (vdd > V_T1) snapped = 1'b1;
    else if (vdd < V_H) snapped = 1'b0;

    // CURRENT
    i_arr = snapped ? (vdd - V_H) / R_H : 0.0;
    g_arr = snapped ? 1.0 / R_H : 0.0;
    if (trig_on && i_on(vdd) > i_arr) begin
      i_arr = i_on(vdd);
      g_arr = g_on(vdd);
    end
    i_trig = (trig_on && vdd > V_T0) ? G_T * (vdd - V_T0) : 0.0;

    // LEAKAGE: (I_LF + I_LT exp((T - T_LKREF)/T_LK)) exp((v - V_LKREF)/V_LK),
    // times (1 - exp(-v/VT)) so that it vanishes with the rail as a
    // reverse-biased junction's current does
    vt = K_Q * (temp_c + 273.15);
    lk_scale = (I_LF + I_LT * $exp((temp_c - T_LKREF) / T_LK)) * $exp((vdd - V_LKREF) / V_LK);
    lk_junction = $exp(-((vdd > 0.0) ? vdd : 0.0) / vt);
    i_vdd = i_arr + lk_scale * (1.0 - lk_junction) + C_PIN * dv / DT;
    g_vdd = g_arr + lk_scale * ((1.0 - lk_junction) / V_LK + lk_junction / vt) + C_PIN / DT;
  end

endmodule
