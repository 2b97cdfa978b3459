`timescale 1ns / 1ps

module column_logic #(
    parameter int INTEGRATION_CLOCKS = 100
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       cmp_out,
    output logic [5:0] code,
    output logic       cmp_clk,
    output logic       rst_b,
    output logic       sel,
    output logic       ref_rst_b,
    output logic       ref_sel,
    output logic       az,
    output logic       smp,
    output logic       main_valid,
    output logic       reference_valid
);

  localparam int SEARCH_CLOCKS = 20;
  localparam int RESET_CLOCKS = 2;
  localparam int REFERENCE_CLOCKS = 7;
  localparam int HOLD_CLOCKS = 21;
  localparam int COUNT_BITS = $clog2(INTEGRATION_CLOCKS > HOLD_CLOCKS ? INTEGRATION_CLOCKS : HOLD_CLOCKS);

  typedef enum logic [2:0] {
    POWER_UP,
    SEARCH,
    REFERENCE,
    REFERENCE_HOLD,
    RESET,
    INTEGRATION,
    SAMPLE
  } step_t;

  logic [1:0] reset_sync;
  logic       reset_local;
  step_t      step, next_step;
  logic [COUNT_BITS-1:0] count, next_count;
  logic       first_search;
  logic       search_start;
  logic       search_busy;
  logic       az_window;
  logic       az_cut;
  logic       main_window;
  logic       reference_window;
  logic       valid_cut;

  // reset asserts at once and is released on a rising edge, so no register
  // leaves reset one clock before the others
  always_ff @(posedge clk or posedge reset)
    if (reset) reset_sync <= 2'b11;
    else reset_sync <= {reset_sync[0], 1'b0};

  assign reset_local = reset_sync[1];

  // step lengths
  function automatic int unsigned step_clocks(step_t value);
    case (value)
      SEARCH:         step_clocks = SEARCH_CLOCKS;
      REFERENCE:      step_clocks = REFERENCE_CLOCKS;
      REFERENCE_HOLD: step_clocks = HOLD_CLOCKS;
      RESET:          step_clocks = RESET_CLOCKS;
      INTEGRATION:    step_clocks = INTEGRATION_CLOCKS;
      default:        step_clocks = 1;
    endcase
  endfunction

  function automatic step_t step_after(step_t value);
    case (value)
      SEARCH:         step_after = REFERENCE;
      REFERENCE:      step_after = REFERENCE_HOLD;
      REFERENCE_HOLD: step_after = RESET;
      RESET:          step_after = INTEGRATION;
      INTEGRATION:    step_after = SAMPLE;
      default:        step_after = SEARCH;
    endcase
  endfunction

  always_comb
    if (count + 1 >= step_clocks(step)) begin
      next_step  = step_after(step);
      next_count = '0;
    end else begin
      next_step  = step;
      next_count = count + 1'b1;
    end

  assign search_start = next_step == SEARCH && next_count == 0;

  // frame sequencer
  // The outputs are registered from the next step, so each changes on a
  // rising edge without glitches.
  always_ff @(posedge clk or posedge reset_local)
    if (reset_local) begin
      step            <= POWER_UP;
      count           <= '0;
      first_search    <= 1'b1;
      rst_b           <= 1'b0;
      sel             <= 1'b0;
      ref_rst_b       <= 1'b0;
      ref_sel         <= 1'b0;
      smp             <= 1'b0;
      az_window       <= 1'b0;
      main_window      <= 1'b0;
      reference_window <= 1'b0;
    end else begin
      step  <= next_step;
      count <= next_count;
      if (step == SEARCH && next_step != SEARCH) first_search <= 1'b0;

      sel   <= next_step == RESET || next_step == INTEGRATION || next_step == SAMPLE;
      rst_b <= next_step == INTEGRATION || next_step == SAMPLE;
      smp   <= next_step == RESET || next_step == INTEGRATION || next_step == REFERENCE;

      // the reference stays selected for one clock after smp falls, because
      // its column step on the sampling edge would reach the held output
      ref_sel <= next_step == SEARCH || next_step == REFERENCE
          || (next_step == REFERENCE_HOLD && next_count == 0);
      ref_rst_b <= next_step == SEARCH
          || (next_step == REFERENCE && next_count >= RESET_CLOCKS)
          || (next_step == REFERENCE_HOLD && next_count == 0);

      az_window <= (next_step == RESET || next_step == REFERENCE) && next_count < RESET_CLOCKS;

      main_window <= next_step == SEARCH && !first_search;
      reference_window <= next_step == REFERENCE_HOLD && next_count != 0;
    end

  // az falls half a clock before the reset is released, so the reset level
  // is sampled with fd still clamped, and each valid window closes half a clock
  // before the edge that starts the next sample
  always_ff @(negedge clk or posedge reset_local)
    if (reset_local) begin
      az_cut    <= 1'b0;
      valid_cut <= 1'b0;
    end else begin
      az_cut    <= az_window && count == RESET_CLOCKS - 1;
      valid_cut <= (step == SEARCH || step == REFERENCE_HOLD) && count + 1 == step_clocks(step);
    end

  // each output rises with its window on a rising edge and falls with its cut
  // on a falling edge, so the gates cannot glitch
  assign az              = az_window & ~az_cut;
  assign main_valid      = main_window & ~valid_cut;
  assign reference_valid = reference_window & ~valid_cut;

  column_search search (
      .clk(clk),
      .reset(reset_local),
      .start(search_start),
      .cmp_out(cmp_out),
      .code(code),
      .cmp_clk(cmp_clk),
      .busy(search_busy)
  );

endmodule
