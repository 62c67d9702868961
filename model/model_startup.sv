// Start-up of the real-number model

`timescale 1ns / 1ps

module model_startup;

  localparam real HALF_PERIOD = 62.5;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic awake = 1'b0;
  logic sense;
  logic [4:0] trim;
  logic hold, cal, boost, soft_start, pre, ready, trim_fault;
  real vin = 2.2;
  real iload = 100e-6;
  real vout, vctrl;

  hatchpump_ctrl ctrl (
      .clk(clk), .rst_n(rst_n), .awake(awake), .sense(sense), .trim(trim), .hold(hold),
      .cal(cal), .boost(boost), .soft_start(soft_start), .pre(pre), .ready(ready),
      .trim_fault(trim_fault)
  );

  hatchpump_model model (
      .trim(trim), .hold(hold), .cal(cal), .boost(boost), .soft_start(soft_start), .pre(pre),
      .vin(vin), .iload(iload), .sense(sense), .vout(vout), .vctrl(vctrl)
  );

  // Run the clock half a nanosecond off the model's steps
  initial #0.5 forever #(HALF_PERIOD) clk = ~clk;

  real trace[0:26999];
  real hold_fall = -1.0;
  real highest, final_mean, limit;
  integer index, last_out;

  always @(negedge hold) if (hold_fall < 0.0) hold_fall = $realtime;

  initial begin
    void'($value$plusargs("vin=%g", vin));

    // Reset, then record VOUT each nanosecond for 27 us from its release
    #1 rst_n = 1'b0;
    #9 rst_n = 1'b1;
    for (index = 0; index < 27000; index = index + 1) begin
      #1 trace[index] = vout;
    end

    // Take the final level over the last 2 us and the last sample outside the 2% band
    final_mean = 0.0;
    for (index = 25000; index < 27000; index = index + 1) final_mean = final_mean + trace[index] / 2000.0;
    limit = 0.02 * final_mean;
    last_out = 0;
    highest = 0.0;
    for (index = 0; index < 27000; index = index + 1) begin
      if ((trace[index] - final_mean > limit) || (final_mean - trace[index] > limit)) last_out = index + 1;
      if (trace[index] > highest) highest = trace[index];
    end

    $display("trim_code = %0d", trim);
    $display("hold_fall_us = %.4f", (hold_fall - 10.0) / 1000.0);
    $display("settle_us = %.4f", last_out / 1000.0);
    $display("vout_100u_v = %.5f", final_mean);
    $display("vout_max_v = %.5f", highest);
    $display("overshoot_mv = %.3f", 1e3 * (highest - final_mean));
    $finish;
  end

endmodule
