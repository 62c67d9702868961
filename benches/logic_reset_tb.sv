// Reset test of the start-up controller

`timescale 1ns / 1ps

module logic_reset_tb;

  localparam realtime HALF_PERIOD = 62.5ns;
  localparam int RUN_CYCLES = 200;

  logic       clk;
  logic       rst_n;
  logic       awake;
  logic       sense;
  logic [4:0] trim;
  logic       hold;
  logic       cal;
  logic       boost;
  logic       soft_start;
  logic       pre;
  logic       ready;
  logic       trim_fault;

  hatchpump_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .awake(awake),
      .sense(sense),
      .trim(trim),
      .hold(hold),
      .cal(cal),
      .boost(boost),
      .soft_start(soft_start),
      .pre(pre),
      .ready(ready),
      .trim_fault(trim_fault)
  );

  logic [11:0] outputs;
  assign outputs = {trim, hold, cal, boost, soft_start, pre, ready, trim_fault};

  string names[12] = '{
      "trim[4]", "trim[3]", "trim[2]", "trim[1]", "trim[0]",
      "hold", "cal", "boost", "soft_start", "pre", "ready", "trim_fault"
  };

  // Unknown output bits, while reset is asserted and after it is released
  bit          watching = 0;
  bit          released = 0;
  logic [11:0] unknown_in_reset = '0;
  logic [11:0] unknown_after = '0;
  logic [15:0] lfsr = 16'hace1;
  int          cycles;
  int          in_reset;
  int          after;
  int          either;

  task automatic sample();
    for (int i = 0; i < 12; i++) begin
      if (outputs[11-i] !== 1'b0 && outputs[11-i] !== 1'b1) begin
        if (released && !unknown_after[11-i])
          $display("unknown: %s is %b at %0t after reset was released", names[i], outputs[11-i],
                   $time);
        if (!released && !unknown_in_reset[11-i])
          $display("unknown: %s is %b at %0t while reset is asserted", names[i], outputs[11-i],
                   $time);
        if (released) unknown_after[11-i] = 1'b1;
        else unknown_in_reset[11-i] = 1'b1;
      end
    end
  endtask

  // Sample on every change of the outputs and every 10 ns, so a constant X is seen too
  always @(outputs) if (watching) #0 sample();
  always #10ns if (watching) sample();

  task automatic cycle();
    #HALF_PERIOD clk = 1'b1;
    #HALF_PERIOD clk = 1'b0;
  endtask

  // Drive sense from a pseudo-random sequence between clock edges
  task automatic known_cycle();
    #(HALF_PERIOD / 2) sense = lfsr[0];
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    #(HALF_PERIOD / 2) clk = 1'b1;
    #HALF_PERIOD clk = 1'b0;
  endtask

  // Assert reset with every other input unknown or floating, then release it
  task automatic reset_with_unknowns(string where);
    $display("reset test: asserting reset %s with the other inputs at X and Z", where);
    released = 1'b0;
    #40ns rst_n = 1'b0;
    #1ns watching = 1'b1;
    repeat (4) begin
      clk = 1'bx;
      awake = 1'bz;
      sense = 1'bx;
      #50ns clk = 1'b1;
      awake = 1'bx;
      sense = 1'bz;
      #50ns clk = 1'bz;
      #50ns clk = 1'b0;
      #50ns clk = 1'bx;
      awake = 1'b1;
      sense = 1'b0;
      #50ns clk = 1'b0;
    end

    // Clock in reset with awake and sense unknown
    awake = 1'bx;
    sense = 1'bz;
    repeat (3) cycle();

    // Release between clock edges, awake and sense still unknown for four cycles
    #(HALF_PERIOD / 2) rst_n = 1'b1;
    released = 1'b1;
    repeat (4) begin
      cycle();
      awake = (awake === 1'bx) ? 1'bz : 1'bx;
      sense = (sense === 1'bz) ? 1'bx : 1'bz;
    end
    awake = 1'b0;
    sense = 1'b0;
  endtask

  // Run to RUN, with awake toggled once READY is high
  task automatic run_to_ready();
    cycles = 0;
    while (ready !== 1'b1 && cycles < RUN_CYCLES) begin
      known_cycle();
      cycles++;
    end
    if (ready === 1'b1) $display("reset test: ready rose %0d cycles after the inputs were known", cycles);
    else $display("reset test: ready did not rise within %0d cycles", RUN_CYCLES);
    repeat (30) begin
      known_cycle();
      awake = lfsr[3];
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    $display("reset test: every input at X, then at Z, before reset");
    {clk, rst_n, awake, sense} = 4'bxxxx;
    #300ns;
    {clk, rst_n, awake, sense} = 4'bzzzz;
    #300ns;
    reset_with_unknowns("from power-up");
    run_to_ready();
    reset_with_unknowns("in RUN");
    run_to_ready();

    in_reset = 0;
    after = 0;
    either = 0;
    for (int i = 0; i < 12; i++) begin
      in_reset += unknown_in_reset[i];
      after += unknown_after[i];
      either += unknown_in_reset[i] | unknown_after[i];
    end
    $display("reset test: unknown output bits while reset is asserted: %0d", in_reset);
    $display("reset test: unknown output bits after release: %0d", after);
    $display("unknown_outputs = %0d", either);
    $finish;
  end

endmodule
