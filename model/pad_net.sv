// The rail_clamp model at its pad, fed as one of the transistor benches.

`timescale 1ps / 1fs
`include "rail_clamp_fit.svh"

// The network moves half a step after the model: vpad by forward Euler, and
// vdd by solving the 0.5 ohm rail against the model's current and slope.
module pad_net #(
    parameter int FEED = 0,  // 0 HBM unpowered, 1 HBM powered, 2 ramp 0 to 3.6 V in T_RAMP, 3 standby sweep
    parameter real T_STOP = 1e-6,  // s
    parameter real T_RAMP = 10e-6,  // s, rise of the ramp of FEED 2
    parameter real VZAP = 2000.0,  // V, HBM charge voltage
    parameter bit TABLE = 1'b0  // write model_hbm.dat
);
  import rail_clamp_pkg::*;

  localparam real C_DEC = 1e-9;  // F
  localparam real R_RAIL = 0.5;  // ohm
  localparam real C_HBM = 100e-12;  // F
  localparam real R_HBM = 1500.0;  // ohm
  localparam real T_ZAP = (FEED == 1) ? 12e-6 : 10e-9;  // s, start of the 2 ns zap edge
  localparam real R_SUP = (FEED == 1) ? 10.0 : 1.0;  // ohm
  localparam longint STEPS = longint'(T_STOP / DT);

  real vdd = 0.0;
  real vpad = 0.0;
  real vc = 0.0;
  real temp_c = `RAIL_CLAMP_TEMP;
  real i_vdd;
  real g_vdd;
  real i_trig;
  logic trig_on;

  rail_clamp `RAIL_CLAMP_FIT dut (
      .vdd(vdd),
      .temp_c(temp_c),
      .en_n(1'b0),
      .test(1'b0),
      .i_vdd(i_vdd),
      .g_vdd(g_vdd),
      .i_trig(i_trig),
      .trig_on(trig_on)
  );

  // FEEDS
  function automatic real zap(input real t);
    if (FEED > 1 || t < T_ZAP) return 0.0;
    else if (t < T_ZAP + 2e-9) return VZAP * (t - T_ZAP) / 2e-9;
    else return VZAP;
  endfunction

  function automatic real ramp(input real t, input real t0, input real t1, input real v0, input real v1);
    if (t <= t0) return v0;
    else if (t >= t1) return v1;
    else return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
  endfunction

  function automatic real supply(input real t);
    case (FEED)
      1: return ramp(t, 0.0, 10e-6, 0.0, 3.3);
      2: return ramp(t, 0.0, T_RAMP, 0.0, 3.6);
      3:
      if (t < 8e-6) return ramp(t, 0.0, 5e-6, 0.0, 3.0);
      else if (t < 12e-6) return ramp(t, 8e-6, 10e-6, 3.0, 3.3);
      else return ramp(t, 12e-6, 14e-6, 3.3, 3.6);
      default: return 0.0;
    endcase
  endfunction

  // RECORD
  int firings = 0;
  int firings_before_zap = 0;
  real t_first_on = -1.0;
  real t_last_off = -1.0;
  real vpeak = 0.0;
  real ipeak = 0.0;
  real itrig_peak = 0.0;
  int table_fd;
  real leak_3v0_27c = 0.0;
  real leak_3v3_27c = 0.0;
  real leak_3v6_27c = 0.0;
  real leak_3v6_70c = 0.0;
  bit done = 1'b0;
  bit was_on = 1'b0;

  // An unknown output (X or Z, or a real that is not a number) ends the run at once
  task automatic check_known(input real t);
    if ($isunknown(trig_on) || i_vdd != i_vdd || g_vdd != g_vdd || i_trig != i_trig)
      $fatal(1, "pad_net feed %0d: unknown output at %.3e s", FEED, t);
  endtask

  real t;
  real v_old;
  real i_rail;
  real i_src;
  initial begin
    if (TABLE) begin
      table_fd = $fopen("model_hbm.dat", "w");
      $fwrite(table_fd, "time vpad vdd isrc ivdd itrig\n");
    end
    #0.001;  // 1 fs: after every time-zero initial block
    check_known(0.0);
    #(DT_PS / 2 - 0.001);
    for (longint k = 0; k < STEPS; k++) begin
      t = (k + 0.5) * DT;
      check_known(t);
      if (FEED == 3) temp_c = (t < 16.5e-6) ? 27.0 : 70.0;
      v_old = vdd;
      vdd = (vpad / R_RAIL - i_vdd + g_vdd * v_old) / (1.0 / R_RAIL + g_vdd);
      i_rail = (vpad - vdd) / R_RAIL;
      i_src = (zap(t) - vc - vpad) / R_HBM;
      vc = vc + i_src * DT / C_HBM;
      vpad = vpad + (i_src + ((FEED == 0) ? 0.0 : (supply(t) - vpad) / R_SUP) - i_rail) * DT / C_DEC;

      if (vpad > vpeak) vpeak = vpad;
      if (i_vdd > ipeak) ipeak = i_vdd;
      if (i_trig > itrig_peak) itrig_peak = i_trig;
      if (TABLE && (t < 100e-9 || k % 100 == 0))
        $fwrite(table_fd, "%.6e %.6e %.6e %.6e %.6e %.6e\n", t, vpad, vdd, i_src, i_rail, i_trig);
      if (trig_on && !was_on) begin
        firings++;
        if (t < T_ZAP) firings_before_zap++;
        if (t_first_on < 0) t_first_on = t;
      end
      if (!trig_on && was_on) t_last_off = t;
      was_on = trig_on;
      // Standby: each level read 2 us after its ramp, the temperature raised at 16 us
      if (FEED == 3) begin
        if (k == longint'(7e-6 / DT)) leak_3v0_27c = i_vdd;
        if (k == longint'(12e-6 / DT) - 1) leak_3v3_27c = i_vdd;
        if (k == longint'(16e-6 / DT)) leak_3v6_27c = i_vdd;
        if (k == longint'(18e-6 / DT) - 1) leak_3v6_70c = i_vdd;
      end
      #(DT_PS);
    end
    if (TABLE) $fclose(table_fd);
    done = 1'b1;
  end
endmodule
