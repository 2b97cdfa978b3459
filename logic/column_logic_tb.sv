`timescale 1ns / 1ps

module column_logic_tb;

  localparam realtime PERIOD = 10000.0;
  localparam int SEARCH_CLOCKS = 20;
  localparam int COMPARATOR_DELAY = 200;

  logic       clk = 1'b0;
  logic       reset = 1'b0;
  logic       start = 1'b0;
  logic       cmp_out = 1'b0;
  logic [5:0] code;
  logic       cmp_clk;
  logic       busy;

  int         failures = 0;
  int         checks = 0;
  int         reset_unknowns = 0;

  int         hidden = 0;
  realtime    last_rise = 0.0;
  realtime    last_fall = 0.0;
  realtime    busy_rise = 0.0;
  realtime    busy_fall = 0.0;
  int         strobes = 0;

  column_search dut (
      .clk(clk),
      .reset(reset),
      .start(start),
      .cmp_out(cmp_out),
      .code(code),
      .cmp_clk(cmp_clk),
      .busy(busy)
  );

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;

  // behavioural comparator with its output latch
  always @(posedge cmp_clk) cmp_out <= #COMPARATOR_DELAY (code > hidden);

  function automatic logic [5:0] trial_code(int bit_index);
    logic [5:0] upper_mask;
    upper_mask = 6'b111111 << (bit_index + 1);
    return (6'(hidden) & upper_mask) | (6'd1 << bit_index);
  endfunction

  function automatic void fail(string message);
    failures++;
    $display("FAIL at %0t: %s (hidden code %0d)", $realtime, message, hidden);
  endfunction

  // strobe timing and trial codes
  always @(posedge cmp_clk) begin
    int bit_index;
    realtime expected;
    bit_index = 5 - strobes;
    expected = busy_rise + (4.5 + 3.0 * strobes) * PERIOD;
    if (!busy || strobes > 5) fail("cmp_clk rose outside a search");
    else begin
      if ($realtime != last_fall || clk !== 1'b0 || $realtime != expected)
        fail($sformatf("cmp_clk rose at %0t, expected %0t", $realtime, expected));
      if (code !== trial_code(bit_index))
        fail($sformatf("trial code %0d for bit %0d, expected %0d", code, bit_index,
                       trial_code(bit_index)));
    end
    strobes++;
  end

  always @(negedge cmp_clk)
    if (!reset && ($realtime != last_rise || clk !== 1'b1))
      fail("cmp_clk fell away from a rising clock edge");

  always @(code)
    if (!reset && $realtime > 0 && ($realtime != last_rise || clk !== 1'b1))
      fail("code changed away from a rising clock edge");

  always @(posedge busy) busy_rise = $realtime;
  always @(negedge busy) busy_fall = $realtime;

  task automatic check_reset_state(string label);
    int unknowns;
    unknowns = 0;
    for (int index = 0; index < 6; index++) if ($isunknown(code[index])) unknowns++;
    if ($isunknown(cmp_clk)) unknowns++;
    if ($isunknown(busy)) unknowns++;
    reset_unknowns += unknowns;
    if (unknowns != 0) fail($sformatf("%s: %0d unknown outputs", label, unknowns));
    else if (code !== 6'd32 || cmp_clk !== 1'b0 || busy !== 1'b0)
      fail($sformatf("%s: code %0d cmp_clk %b busy %b", label, code, cmp_clk, busy));
  endtask

  task automatic release_reset(string label);
    @(negedge clk);
    reset = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check_reset_state(label);
  endtask

  // one search, started by a one-clock pulse between edges
  task automatic run_search(int hidden_code, bit extra_start);
    logic [5:0] previous;
    int clocks;

    @(negedge clk);
    #(PERIOD / 4);
    hidden = hidden_code;
    previous = code;
    strobes = 0;
    start = 1'b1;

    @(posedge clk);
    #1;
    if (busy !== 1'b1) fail("busy did not rise at the first edge with start high");
    if ($realtime - 1 != last_rise || busy_rise != last_rise) fail("busy rose on the wrong edge");
    @(negedge clk);
    start = 1'b0;

    // a start pulse during a search must be ignored
    if (extra_start)
      fork
        begin
          repeat (9) @(negedge clk);
          start = 1'b1;
          @(negedge clk);
          start = 1'b0;
        end
      join_none

    clocks = 1;
    while (busy === 1'b1 && clocks < 4 * SEARCH_CLOCKS) begin
      @(posedge clk);
      #1;
      if (busy === 1'b1) clocks++;
      if (clocks <= 2 && busy === 1'b1 && code !== previous) fail("code moved while settling");
    end

    if (clocks != SEARCH_CLOCKS) fail($sformatf("busy seen for %0d clocks", clocks));
    if (busy !== 1'b0) fail("search did not end");
    if (busy_fall - busy_rise != SEARCH_CLOCKS * PERIOD)
      fail($sformatf("busy lasted %0t", busy_fall - busy_rise));
    if (strobes != 6) fail($sformatf("%0d strobes", strobes));
    if (code !== 6'(hidden_code)) fail($sformatf("result %0d", code));

    // the result must hold while idle
    repeat (3) @(posedge clk);
    #1;
    if (busy !== 1'b0 || code !== 6'(hidden_code)) fail("result or busy moved after the search");
    checks++;
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // reset from power-up with the clock running
    #(PERIOD / 8);
    reset = 1'b1;
    #1;
    check_reset_state("reset at power-up before any clock edge");
    repeat (2) @(posedge clk);
    #1;
    check_reset_state("reset held for two clocks");
    release_reset("after reset release");

    // every hidden code, rising then falling, with ignored extra starts
    for (int value = 0; value < 64; value++) run_search(value, value % 2 == 1);
    for (int value = 63; value >= 0; value--) run_search(value, value % 3 == 0);

    // reset in the middle of a search
    @(negedge clk);
    #(PERIOD / 4);
    hidden = 5;
    strobes = 0;
    start = 1'b1;
    repeat (11) @(posedge clk);

    // cmp_clk is high here, in the strobe of bit 3
    #(PERIOD * 0.7);
    start = 1'b0;
    reset = 1'b1;
    #1;
    check_reset_state("reset during a search");
    release_reset("after reset during a search");
    run_search(41, 1'b0);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  // bounded run time
  initial begin
    #(PERIOD * 200 * 30);
    fail("timeout");
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
