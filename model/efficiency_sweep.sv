// Efficiency sweep of the real-number model

`timescale 1ns / 1ps

module efficiency_sweep;

  logic sense;
  real vout;
  real vctrl;
  real vin = 2.2;
  real load;
  real table_loads[8] = '{5e-6, 10e-6, 20e-6, 50e-6, 100e-6, 200e-6, 500e-6, 1e-3};

  hatchpump_model model (
      .trim(5'd16),
      .hold(1'b1),
      .cal(1'b0),
      .boost(1'b0),
      .soft_start(1'b0),
      .pre(1'b0),
      .vin(vin),
      .iload(0.0),
      .sense(sense),
      .vout(vout),
      .vctrl(vctrl)
  );

  initial begin
    void'($value$plusargs("vin=%g", vin));
    #1;

    // Step the load in 24 equal ratios from 5 uA to 1 mA
    for (int index = 0; index <= 24; index++) begin
      load = 5e-6 * $pow(200.0, index / 24.0);
      $display("sweep %.6g %.4f %.6g", load, model.efficiency(load, vin, 1'b0), model.fsw_for(load, vin));
    end

    // Print the table's loads exactly
    foreach (table_loads[index])
      $display("table %.6g %.4f %.6g", table_loads[index], model.efficiency(table_loads[index], vin, 1'b0),
               model.fsw_for(table_loads[index], vin));
    $finish;
  end

endmodule
