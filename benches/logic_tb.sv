// Logic bench of the start-up controller on the converter model

`timescale 1ns / 1ps

module logic_tb;

  localparam realtime HALF_PERIOD = 62.5ns;
  localparam realtime PERIOD = 2 * HALF_PERIOD;
  localparam int START_LIMIT_CYCLES = 200;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       awake = 1'b0;
  logic       sense;
  logic       model_sense;
  logic [4:0] trim;
  logic       hold;
  logic       cal;
  logic       boost;
  logic       soft_start;
  logic       pre;
  logic       ready;
  logic       trim_fault;
  real        vin = 2.2;
  real        iload = 100e-6;
  real        vout;
  real        vctrl;

  // Sense from the model, or forced by a case
  bit         forcing = 1'b0;
  logic       forced_sense = 1'b0;
  assign sense = forcing ? forced_sense : model_sense;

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

  hatchpump_model model (
      .trim(trim),
      .hold(hold),
      .cal(cal),
      .boost(boost),
      .soft_start(soft_start),
      .pre(pre),
      .vin(vin),
      .iload(iload),
      .sense(model_sense),
      .vout(vout),
      .vctrl(vctrl)
  );

  // Run the clock, holding its level while running is low
  // Edges fall half a nanosecond off the model's time steps, so that the controller and the
  // monitors below read the same SENSE at each edge.
  bit running = 1'b0;
  initial begin
    #0.5ns;
    forever begin
      #HALF_PERIOD;
      if (running) clk = ~clk;
    end
  end

  // Count failures
  int    failures = 0;
  string case_name = "power-up";

  function automatic void fail(string what);
    failures++;
    $display("failed: %s: %s at %0t", case_name, what, $realtime);
  endfunction

  function automatic void check(bit condition, string what);
    if (!condition) fail(what);
  endfunction

  function automatic int cycles_since(realtime start);
    return int'(($realtime - start) / PERIOD);
  endfunction

  // Check the outputs of RESET
  function automatic void check_reset_outputs(string where);
    check(trim === 5'b10000, $sformatf("trim is %b %s, not 10000", trim, where));
    check(hold === 1'b1, $sformatf("HOLD is %b %s", hold, where));
    check(cal === 1'b1, $sformatf("CAL is %b %s", cal, where));
    check(boost === 1'b1, $sformatf("BOOST is %b %s", boost, where));
    check(soft_start === 1'b1, $sformatf("SOFT is %b %s", soft_start, where));
    check(pre === 1'b0, $sformatf("PRE is %b %s", pre, where));
    check(ready === 1'b0, $sformatf("READY is %b %s", ready, where));
    check(trim_fault === 1'b0, $sformatf("trim_fault is %b %s", trim_fault, where));
  endfunction

  // Record the times of the controls
  realtime edge_at = 0;
  realtime cal_fell_at = 0;
  realtime hold_fell_at = 0;
  realtime ready_rose_at = 0;
  realtime pre_rose_at = 0;
  logic    sense_at_edge;
  logic    cal_at_edge;
  int      pre_pulses = 0;
  int      park_cycles = 0;

  always @(posedge clk) begin
    edge_at = $realtime;
    sense_at_edge = sense;
    cal_at_edge = cal;
  end

  always @(negedge rst_n) pre_pulses = 0;

  always @(negedge cal) cal_fell_at = $realtime;

  // Check the order of the controls while reset is released
  always @(posedge cal)
    if (rst_n === 1'b1) fail("CAL rose without reset");

  always @(posedge pre)
    if (rst_n === 1'b1) begin
      pre_rose_at = $realtime;
      pre_pulses++;
      check(cal === 1'b1, "PRE rose with CAL low");
    end

  always @(negedge pre)
    if (rst_n === 1'b1)
      check(cycles_since(pre_rose_at) == dut.PRECHARGE_CYCLES,
            $sformatf("PRE lasted %0d cycles", cycles_since(pre_rose_at)));

  always @(trim)
    if (rst_n === 1'b1 && !($realtime == edge_at && cal_at_edge === 1'b1))
      fail($sformatf("trim changed to %b outside the search", trim));

  always @(negedge hold)
    if (rst_n === 1'b1) begin
      hold_fell_at = $realtime;
      park_cycles = cycles_since(cal_fell_at);
      check($realtime == edge_at, "HOLD fell between clock edges");
      check(cal === 1'b0 && cal_fell_at < $realtime, "HOLD fell before CAL had fallen");
      check(park_cycles >= dut.PARK_CYCLES, $sformatf("PARK lasted %0d cycles", park_cycles));
      check(soft_start === 1'b1, "SOFT was low when HOLD fell");
      check(pre === 1'b0, "PRE was high when HOLD fell");
      if (sense_at_edge !== 1'b0)
        check(trim_fault === 1'b1 && park_cycles == dut.PARK_LIMIT_CYCLES,
              "HOLD fell while SENSE read VCTRL high, before the park limit of a faulty search");
      if (!forcing)
        check(vctrl <= model.v_trip, $sformatf("HOLD fell with VCTRL at %.3f V, above the trip point", vctrl));
    end

  always @(posedge ready)
    if (rst_n === 1'b1) begin
      ready_rose_at = $realtime;
      check(hold === 1'b0 && cycles_since(hold_fell_at) == dut.RAMP_CYCLES,
            $sformatf("READY rose %0d cycles after HOLD fell", cycles_since(hold_fell_at)));
      check(pre_pulses == 5, $sformatf("the search had %0d precharges, not 5", pre_pulses));
    end

  // Check that RAMP arms the boost, PARK disarms it and the soft start ends with READY
  always @(negedge hold)
    if (rst_n === 1'b1) #1ns check(boost === 1'b1, "BOOST was low when HOLD fell");

  always @(negedge cal)
    if (rst_n === 1'b1) begin
      #1ns check(boost === 1'b0, "BOOST stayed high in PARK");
      check(soft_start === 1'b1, "SOFT was low in PARK");
    end

  always @(posedge ready)
    if (rst_n === 1'b1) #1ns check(soft_start === 1'b0, "SOFT stayed high after READY rose");

  always @(negedge boost)
    if (rst_n === 1'b1) begin
      if (ready === 1'b1)
        check(cycles_since(ready_rose_at) >= dut.SETTLE_CYCLES,
              $sformatf("BOOST fell %0d cycles after READY", cycles_since(ready_rose_at)));
      else #1ns check(cal === 1'b0 && hold === 1'b1 && soft_start === 1'b1, "BOOST fell outside PARK and RUN");
    end

  // Reset with the clock running and release between edges
  task automatic restart(string name);
    case_name = name;
    $display("case %s", name);
    running = 1'b1;
    @(posedge clk);
    #(HALF_PERIOD / 2) rst_n = 1'b0;
    #1ns check_reset_outputs("in reset");
    repeat (2) @(posedge clk);
    #(HALF_PERIOD / 2) rst_n = 1'b1;
  endtask

  // Wait for READY, counting a failure if it never rises
  task automatic wait_ready(output bit rose);
    int cycles = 0;
    while (ready !== 1'b1 && cycles < START_LIMIT_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    rose = (ready === 1'b1);
    if (!rose) fail($sformatf("READY did not rise within %0d cycles", START_LIMIT_CYCLES));
    else
      $display("  READY after %0d cycles, PARK %0d cycles, trim %b, trim_fault %b", cycles,
               park_cycles, trim, trim_fault);
  endtask

  // Wait until BOOST follows AWAKE
  task automatic wait_settled();
    repeat (dut.SETTLE_CYCLES + 1) @(posedge clk);
    #1ns check(boost === awake, $sformatf("BOOST is %b with AWAKE %b after the settling time", boost, awake));
  endtask

  // Mean, lowest and highest VOUT over a window
  task automatic watch_vout(input realtime length, output real mean, output real lowest, output real highest);
    int samples = 0;
    real total = 0;
    lowest = 1e9;
    highest = -1e9;
    repeat (int'(length / 10ns)) begin
      #10ns;
      total += vout;
      samples++;
      if (vout < lowest) lowest = vout;
      if (vout > highest) highest = vout;
    end
    mean = total / samples;
  endtask

  // Run one start-up at a given offset and check its code
  task automatic start_up(string name, real offset, bit fault_expected);
    bit rose;
    real centre;
    model.offset = offset;
    restart(name);
    wait_ready(rose);
    if (rose) begin
      centre = 16.0 + offset / model.trim_step;
      if (centre > 31.0) centre = 31.0;
      if (centre < 0.0) centre = 0.0;
      check(real'(trim) >= centre - 1.0 && real'(trim) <= centre + 1.0,
            $sformatf("trim %0d is more than one code from %.1f", trim, centre));
      check(trim_fault === fault_expected, $sformatf("trim_fault is %b", trim_fault));
    end
  endtask

  // Start with the sense stuck
  task automatic stuck_sense(logic level);
    bit rose;
    forcing = 1'b1;
    forced_sense = level;
    restart($sformatf("sense stuck at %b", level));
    wait_ready(rose);
    check(trim === {5{level}}, $sformatf("trim is %b", trim));
    check(trim_fault === 1'b1, "trim_fault is low");
    check(park_cycles == (level ? dut.PARK_LIMIT_CYCLES : dut.PARK_CYCLES),
          $sformatf("PARK lasted %0d cycles", park_cycles));
    forcing = 1'b0;
  endtask

  // Toggle AWAKE with the clock stopped at one level
  task automatic awake_without_clock(logic level);
    logic [11:0] others;
    real mean, lowest, highest;
    @(clk);
    while (clk !== level) @(clk);
    running = 1'b0;
    others = {trim, hold, cal, soft_start, pre, ready, trim_fault};
    $display("  clock stopped %s", level ? "high" : "low");
    repeat (2) begin
      #2us awake = 1'b1;
      #1ns check(boost === 1'b1, $sformatf("BOOST is %b after AWAKE rose, clock stopped", boost));
      #1us iload = 1e-3;
      watch_vout(4us, mean, lowest, highest);
      $display("  AWAKE high, 1 mA: VOUT %.3f V mean, %.3f to %.3f V", mean, lowest, highest);
      iload = 100e-6;
      #2us awake = 1'b0;
      #1ns check(boost === 1'b0, $sformatf("BOOST is %b after AWAKE fell, clock stopped", boost));
    end
    check({trim, hold, cal, soft_start, pre, ready, trim_fault} === others,
          "an output other than BOOST moved while the clock was stopped");
    check(clk === level, "the clock moved while stopped");
    running = 1'b1;
  endtask

  // Assert reset in a state, off the clock edge, and check the outputs of RESET
  task automatic reset_in(string state);
    case_name = $sformatf("reset in %s", state);
    #(HALF_PERIOD / 2) rst_n = 1'b0;
    #1ns check_reset_outputs($sformatf("just after reset in %s", state));
    if (running) begin
      repeat (2) @(posedge clk);
      #1ns check_reset_outputs($sformatf("two cycles after reset in %s", state));
    end
    $display("  reset in %s", state);
    running = 1'b1;
    @(posedge clk);
    #(HALF_PERIOD / 2) rst_n = 1'b1;
  endtask

  // Wait for READY and compare the code with the clean start-up's
  logic [4:0] clean_code;

  task automatic wait_same_code();
    bit rose;
    wait_ready(rose);
    if (rose) check(trim === clean_code, $sformatf("trim is %b, not %b as in the clean start-up", trim, clean_code));
  endtask

  // Reach each state from a fresh start and reset in it
  task automatic reset_in_every_state();
    model.offset = 3.4e-3;
    restart("reset in every state");

    repeat (3) @(posedge clk);
    check(cal === 1'b1 && pre === 1'b0 && hold === 1'b1, "not in WAIT three cycles after release");
    reset_in("WAIT");

    @(posedge pre);
    @(posedge clk);
    reset_in("SEARCH with PRE high");

    @(posedge pre);
    @(negedge pre);
    @(posedge clk);
    reset_in("SEARCH with PRE low");

    @(negedge cal);
    forcing = 1'b1;
    forced_sense = 1'b1;
    repeat (2) @(posedge clk);
    check(hold === 1'b1 && cal === 1'b0, "not in PARK");
    reset_in("PARK");
    forcing = 1'b0;

    @(negedge hold);
    repeat (3) @(posedge clk);
    reset_in("RAMP");

    wait_same_code();
    @(posedge clk);
    awake = 1'b0;
    reset_in("RUN with BOOST held");

    wait_same_code();
    wait_settled();
    awake = 1'b1;
    @(posedge clk);
    reset_in("RUN with AWAKE high");

    wait_same_code();
    wait_settled();
    @(posedge clk);
    running = 1'b0;
    #1us reset_in("RUN with the clock stopped");
    awake = 1'b0;

    case_name = "start after the resets";
    wait_same_code();
  endtask

  initial begin
    real mean, lowest, highest;
    bit rose;
    $timeformat(-6, 3, " us", 0);

    // Clean start-up at 100 uA
    start_up("clean start-up", 3.4e-3, 1'b0);
    clean_code = trim;
    wait_settled();
    #10us watch_vout(10us, mean, lowest, highest);
    $display("  VOUT over 10 us at 100 uA: %.4f V mean, %.4f to %.4f V", mean, lowest, highest);
    check(mean >= 0.875 && mean <= 0.925, $sformatf("VOUT mean %.4f V is out of regulation", mean));
    check(lowest >= 0.875 && highest <= 0.925, "VOUT left 0.875 to 0.925 V");

    // AWAKE with the clock stopped after READY
    case_name = "AWAKE with the clock stopped";
    $display("case %s", case_name);
    awake_without_clock(1'b0);
    awake_without_clock(1'b1);

    // Sense stuck at either level
    stuck_sense(1'b0);
    stuck_sense(1'b1);

    // Offsets beyond the trim range, with a working sense
    start_up("offset beyond the top of the range", 25e-3, 1'b1);
    start_up("offset beyond the bottom of the range", -25e-3, 1'b1);
    start_up("offset within the range", -7.6e-3, 1'b0);

    // SENSE held high into PARK
    model.offset = 3.4e-3;
    restart("SENSE high for six cycles of PARK");
    @(negedge cal);
    forcing = 1'b1;
    forced_sense = 1'b1;
    repeat (6) @(posedge clk);

    // Release SENSE between edges, since the controller reads it on the edge
    #(HALF_PERIOD / 2) check(hold === 1'b1, "HOLD fell while SENSE was high");
    forcing = 1'b0;
    wait_ready(rose);
    check(park_cycles >= 7, $sformatf("PARK lasted %0d cycles", park_cycles));

    // Reset in every state
    reset_in_every_state();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
