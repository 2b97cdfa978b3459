`timescale 1ns / 1ps

module column_search (
    input  logic       clk,
    input  logic       reset,
    input  logic       start,
    input  logic       cmp_out,
    output logic [5:0] code,
    output logic       cmp_clk,
    output logic       busy
);

  localparam logic [5:0] MIDSCALE = 6'b100000;

  logic [1:0] phase;
  logic [5:0] trial;
  logic       strobe_window;
  logic       strobe_armed;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      code          <= MIDSCALE;
      busy          <= 1'b0;
      phase         <= 2'd0;
      trial         <= 6'd0;
      strobe_window <= 1'b0;
    end else if (!busy) begin
      if (start) begin
        busy  <= 1'b1;
        phase <= 2'd1;
        trial <= 6'd0;
      end
    end else begin
      strobe_window <= phase == 2'd1 && trial != 6'd0;

      if (phase != 2'd2) phase <= phase + 2'd1;
      else begin
        phase <= 2'd0;
        trial <= trial == 6'd0 ? MIDSCALE : trial >> 1;

        if (trial == 6'd0) code <= MIDSCALE;
        else code <= (cmp_out ? code & ~trial : code) | (trial >> 1);

        if (trial == 6'd1) busy <= 1'b0;
      end
    end

  // strobe on the falling edge
  always_ff @(negedge clk or posedge reset)
    if (reset) strobe_armed <= 1'b0;
    else strobe_armed <= strobe_window;

  // cmp_clk rises with strobe_armed on a falling edge and falls with
  // strobe_window on the next rising edge. The two registers never switch
  // at the same edge, so the gate cannot glitch.
  assign cmp_clk = strobe_armed & strobe_window;

endmodule
