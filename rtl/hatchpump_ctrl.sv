// hatchpump start-up controller

`timescale 1ns / 1ps

module hatchpump_ctrl #(
    parameter int WAIT_CYCLES = 40,
    parameter int PRECHARGE_CYCLES = 3,
    parameter int HIGH_STEP_CYCLES = 6,
    parameter int LOW_STEP_CYCLES = 7,
    parameter int PARK_CYCLES = 2,
    parameter int PARK_LIMIT_CYCLES = 16,
    parameter int RAMP_CYCLES = 56,
    parameter int SETTLE_CYCLES = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       awake,
    input  logic       sense,
    output logic [4:0] trim,
    output logic       hold,
    output logic       cal,
    output logic       boost,
    output logic       soft_start,
    output logic       pre,
    output logic       ready,
    output logic       trim_fault
);

  typedef enum logic [2:0] {
    RESET,
    WAIT,
    SEARCH,
    PARK,
    RAMP,
    RUN
  } state_t;

  state_t       state;
  logic   [5:0] count;
  logic   [2:0] bit_index;
  logic         boost_hold;
  logic         run;

  // Step length of the current search bit
  logic   [5:0] step_cycles;
  assign step_cycles = (bit_index >= 3) ? 6'(HIGH_STEP_CYCLES) : 6'(LOW_STEP_CYCLES);

  // Sequence the start-up
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= RESET;
      count      <= '0;
      bit_index  <= 3'd4;
      trim       <= 5'b10000;
      hold       <= 1'b1;
      cal        <= 1'b1;
      soft_start       <= 1'b1;
      pre        <= 1'b0;
      boost_hold <= 1'b1;
      run        <= 1'b0;
      ready      <= 1'b0;
      trim_fault <= 1'b0;
    end else begin
      count <= count + 6'd1;
      case (state)
        RESET: begin
          state <= WAIT;
          count <= '0;
        end

        // Wait 5 us for the bias, since NG reached its level about 5 us after rst_n at ss
        // The floor lifts C_c meanwhile, so the search leaves it at the floor.
        WAIT: begin
          if (count == 6'(WAIT_CYCLES - 2)) begin
            state     <= SEARCH;
            count     <= '0;
            bit_index <= 3'd4;
            trim      <= 5'b10000;
            pre       <= 1'b1;
            soft_start <= 1'b0;
          end
        end

        // Precharge in the first cycles of a step, then latch the sign at its end
        // SOFT is low here, which cuts C_c from VCTRL and stops the floor, and CAL holds the
        // soft-start node high.
        // The precharge lasts three cycles, so that the bias line recovers from the bit change
        // (about 8 mV, settling over 0.5 us at tt) before VCTRL is released.
        SEARCH: begin
          if (count == 6'(PRECHARGE_CYCLES - 1)) pre <= 1'b0;
          if (count == step_cycles - 6'd1) begin
            trim[bit_index] <= sense;
            count <= '0;
            if (bit_index == 3'd0) begin
              state      <= PARK;
              cal        <= 1'b0;
              soft_start <= 1'b1;
              boost_hold <= 1'b0;
            end else begin
              bit_index <= bit_index - 3'd1;
              trim[bit_index-3'd1] <= 1'b1;
              pre <= 1'b1;
            end
          end
        end

        // Release hold only once VCTRL reads low
        // SOFT high with BOOST low holds the soft-start node at 0 V and disarms the pull-up, and
        // the floor keeps VCTRL and C_c at its level. RAMP raises BOOST with SOFT still high.
        // A sense stuck high also ends the search at 11111, so after a search that ended at
        // either end HOLD is released at the park limit whatever SENSE reads, and start-up goes on.
        PARK: begin
          trim_fault <= (trim == 5'b00000) || (trim == 5'b11111);
          if (count >= 6'(PARK_CYCLES - 1) &&
              (!sense || (trim_fault && count == 6'(PARK_LIMIT_CYCLES - 1)))) begin
            state      <= RAMP;
            count      <= '0;
            hold       <= 1'b0;
            boost_hold <= 1'b1;
          end
        end

        RAMP: begin
          if (count == 6'(RAMP_CYCLES - 1)) begin
            state      <= RUN;
            count      <= '0;
            run        <= 1'b1;
            ready      <= 1'b1;
            soft_start <= 1'b0;
          end
        end

        RUN: begin
          if (boost_hold && count == 6'(SETTLE_CYCLES - 1)) boost_hold <= 1'b0;
          if (!boost_hold) count <= count;
        end

        default: state <= RESET;
      endcase
    end
  end

  // Follow AWAKE without the clock once running
  assign boost = boost_hold | (run & awake);

endmodule
