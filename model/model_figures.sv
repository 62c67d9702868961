// Figures of the real-number model

`timescale 1ns / 1ps

module model_figures;

  logic [4:0] trim = 5'd16;
  logic hold = 1'b0;
  logic cal = 1'b0;
  logic boost = 1'b0;
  logic soft_start = 1'b0;
  logic pre = 1'b0;
  real vin = 2.2;
  real iload = 20e-6;
  logic sense;
  real vout;
  real vctrl;

  hatchpump_model model (
      .trim(trim),
      .hold(hold),
      .cal(cal),
      .boost(boost),
      .soft_start(soft_start),
      .pre(pre),
      .vin(vin),
      .iload(iload),
      .sense(sense),
      .vout(vout),
      .vctrl(vctrl)
  );

  real loads[8] = '{5e-6, 10e-6, 20e-6, 50e-6, 100e-6, 200e-6, 500e-6, 1e-3};
  string labels[8] = '{"5u", "10u", "20u", "50u", "100u", "200u", "500u", "1m"};

  real margin, lowest, settled, sum, deepest, crossing;
  integer count;

  initial begin
    void'($value$plusargs("vin=%g", vin));
    #1;

    // Print the steady-state efficiency
    $display("efficiency_1m_pct = %.4f", model.efficiency(1e-3, vin, 1'b0));
    $display("efficiency_20u_pct = %.4f", model.efficiency(20e-6, vin, 1'b0));
    $display("efficiency_5u_pct = %.4f", model.efficiency(5e-6, vin, 1'b0));
    $display("fsw_1m_hz = %.6g", model.fsw_for(1e-3, vin));
    $display("fsw_20u_hz = %.6g", model.fsw_for(20e-6, vin));
    $display("fsw_5u_hz = %.6g", model.fsw_for(5e-6, vin));
    $display("vctrl_1m_v = %.4f", model.vctrl_at(model.fsw_for(1e-3, vin)));
    $display("vctrl_5u_v = %.4f", model.vctrl_at(model.fsw_for(5e-6, vin)));
    $display("controller_5u_ua = %.4f", 1e6 * model.controller_current(model.fsw_for(5e-6, vin), 1'b0));

    // Print the phase margin against load, AWAKE low and high
    lowest = 1e9;
    for (int index = 0; index < 8; index++) begin
      for (int awake = 0; awake < 2; awake++) begin
        margin = model.phase_margin(loads[index], vin, awake[0]);
        crossing = model.crossover(loads[index], vin, awake[0]) / (2.0 * 3.14159265358979);
        if (awake) begin
          $display("pm_%s_high_deg = %.3f", labels[index], margin);
          $display("crossover_%s_high_hz = %.6g", labels[index], crossing);
        end else begin
          $display("pm_%s_low_deg = %.3f", labels[index], margin);
          $display("crossover_%s_low_hz = %.6g", labels[index], crossing);
        end
        if (margin < lowest) lowest = margin;
      end
    end
    $display("pm_min_deg = %.3f", lowest);

    // Step the load from 20 uA to 1 mA, AWAKE raised 2 us early
    iload = 20e-6;
    model.settle(20e-6, vin);
    #20000;
    boost = 1'b1;
    sum = 0.0;
    count = 0;
    repeat (2000) begin
      #1;
      sum = sum + vout;
      count = count + 1;
    end
    settled = sum / count;
    iload = 1e-3;
    deepest = vout;
    repeat (15000) begin
      #1;
      if (vout < deepest) deepest = vout;
    end
    $display("vout_before_step_v = %.5f", settled);
    $display("vout_lowest_v = %.5f", deepest);
    $display("undershoot_mv = %.3f", 1e3 * (settled - deepest));
    $display("vout_end_v = %.5f", vout);
    $finish;
  end

endmodule
