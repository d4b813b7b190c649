// Self-checking testbench of the rail_clamp model.

`timescale 1ps / 1fs

// Seven copies run side by side, each at its own pad (1 nF, 0.5 ohm of rail):
// a 2 kV zap unpowered; the same zap at 12 us on a rail ramped to 3.3 V in
// 10 us through 10 ohm; both again at 250 V; 0 to 3.6 V in 10 us and in 5 us
// through 1 ohm; and 3.0, 3.3 and 3.6 V at 27 C then 3.6 V at 70 C, each
// reached too slowly to fire. Each check prints PASS, MISS when it fails and is listed with
// +miss_NAME (model/tb_misses.txt), or FAIL. A FAIL or a listed check that
// passes ends the run with $fatal, and so does any unknown output at once.
module tb_rail_clamp;
  pad_net #(.FEED(0), .T_STOP(12e-6)) hbm ();
  pad_net #(.FEED(1), .T_STOP(24e-6)) powered ();
  pad_net #(.FEED(2), .T_STOP(12e-6)) ramp10 ();
  pad_net #(.FEED(2), .T_STOP(7e-6), .T_RAMP(5e-6)) ramp5 ();
  pad_net #(.FEED(3), .T_STOP(18e-6)) standby ();
  pad_net #(.FEED(0), .T_STOP(12e-6), .VZAP(250.0)) zap250 ();
  pad_net #(.FEED(1), .T_STOP(24e-6), .VZAP(250.0)) zap250_powered ();

  int failures = 0;

  task automatic judge(input string name, input bit passed, input string figures);
    bit listed;
    listed = $test$plusargs({"miss_", name});
    if (passed && !listed) $display("PASS %s: %s", name, figures);
    else if (!passed && listed) $display("MISS %s (listed): %s", name, figures);
    else if (!passed) begin
      $display("FAIL %s: %s", name, figures);
      failures++;
    end else begin
      $display("FAIL %s: listed as a miss but passes, take it off the list: %s", name, figures);
      failures++;
    end
  endtask

  initial begin
    real hold;
    real hold_powered;
    wait (hbm.done && powered.done && ramp10.done && ramp5.done && standby.done && zap250.done && zap250_powered.done);

    judge("hbm_fires_once", hbm.firings == 1,
          $sformatf("%0d firing(s), pad peak %.3f V", hbm.firings, hbm.vpeak));
    judge("powered_fires_once", powered.firings_before_zap == 0 && powered.firings == 1,
          $sformatf("%0d firing(s) before the zap, %0d in all, pad peak %.3f V",
                    powered.firings_before_zap, powered.firings, powered.vpeak));
    judge("weak_zaps_fire_once",
          zap250.firings == 1 && zap250_powered.firings_before_zap == 0 && zap250_powered.firings == 1,
          $sformatf("250 V: %0d firing(s) unpowered, %0d on the powered rail; pad peaks %.3f V and %.3f V",
                    zap250.firings, zap250_powered.firings, zap250.vpeak, zap250_powered.vpeak));
    judge("ramp_10us_off", ramp10.firings == 0 && ramp10.ipeak < 100e-6,
          $sformatf("%0d firing(s), peak current %.3f uA", ramp10.firings, ramp10.ipeak * 1e6));
    judge("ramp_5us_off", ramp5.firings == 0 && ramp5.ipeak < 100e-6,
          $sformatf("%0d firing(s), peak current %.3f uA", ramp5.firings, ramp5.ipeak * 1e6));
    hold = (hbm.t_last_off > 0) ? (hbm.t_last_off - 10e-9) : 1.0;
    hold_powered = (powered.t_last_off > 0) ? (powered.t_last_off - 12e-6) : 1.0;
    judge("ontime_window", hold >= 1e-6 && hold <= 10e-6 && hold_powered >= 1e-6 && hold_powered <= 10e-6,
          $sformatf("on-time %.3f us unpowered, %.3f us powered (1 to 10 us)", hold * 1e6, hold_powered * 1e6));
    judge("leakage_rises",
          standby.leak_3v0_27c < standby.leak_3v3_27c && standby.leak_3v3_27c < standby.leak_3v6_27c &&
          standby.leak_3v6_27c < standby.leak_3v6_70c && standby.leak_3v0_27c > 0,
          $sformatf("%.3f, %.3f, %.3f nA at 3.0, 3.3, 3.6 V and 27 C; %.3f nA at 3.6 V and 70 C",
                    standby.leak_3v0_27c * 1e9, standby.leak_3v3_27c * 1e9, standby.leak_3v6_27c * 1e9,
                    standby.leak_3v6_70c * 1e9));

    // Figures for the model bench
    $display("leak_3v3_27c_na = %.6f", standby.leak_3v3_27c * 1e9);
    $display("leak_3v6_70c_na = %.6f", standby.leak_3v6_70c * 1e9);
    $display("ramp_icell_peak_ua = %.6f", ramp10.ipeak * 1e6);
    $display("powered_hold_us = %.6f", hold_powered * 1e6);

    if (failures > 0) $fatal(1, "tb_rail_clamp: %0d check(s) failed", failures);
    $display("tb_rail_clamp: every check passed or is a listed miss");
    $finish;
  end
endmodule
