// Supply ramp on the rail_clamp model, with the source and rail of benches/ramp.sp.

`timescale 1ps / 1fs

module ramp_tb #(
    parameter real T_RAMP = 1e-6  // s; model/bench.py sets it to the transistor run's
);
  localparam real T_STOP = 20e-6;  // s, as in benches/ramp.sp

  pad_net #(.FEED(2), .T_STOP(T_STOP), .T_RAMP(T_RAMP)) ramp ();

  initial begin
    wait (ramp.done);
    $display("firings = %0d", ramp.firings);
    // From the ramp's start to the first firing, and from there to the last
    // release or the end of the run; both 0 where the trigger never fired
    $display("fire_us = %.6f", (ramp.t_first_on > 0) ? ramp.t_first_on * 1e6 : 0.0);
    $display("ontime_us = %.6f", (ramp.t_first_on < 0) ? 0.0 :
             (((ramp.t_last_off > ramp.t_first_on) ? ramp.t_last_off : T_STOP) - ramp.t_first_on) * 1e6);
    $display("itrig_peak_ma = %.6f", ramp.itrig_peak * 1e3);
    $display("ivdd_peak_ma = %.6f", ramp.ipeak * 1e3);
    $finish;
  end
endmodule
