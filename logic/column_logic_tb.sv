`timescale 1ns / 1ps

module column_logic_tb;

  localparam realtime PERIOD = 10000.0;
  localparam int CYCLE_CLOCKS = 151;
  localparam int CODES = 64;

  logic       clk = 1'b0;
  logic       reset = 1'b0;
  logic       cmp_out;
  logic [5:0] code;
  logic       cmp_clk;
  logic       rst_b;
  logic       sel;
  logic       ref_rst_b;
  logic       ref_sel;
  logic       az;
  logic       smp;
  logic       main_valid;
  logic       reference_valid;
  real        out;

  real        photocurrent = 1e-9;
  real        reference_photocurrent = 1e-9;
  real        vtarget = 0.45;

  int         failures = 0;
  int         checks = 0;
  int         reset_unknowns = 0;

  realtime    last_edge = 0.0;
  realtime    cycle_start = -1.0;
  int         cycle = 0;
  bit         running = 1'b0;
  bit         searched[CODES];
  logic [5:0] searched_code = 6'd32;
  int         wanted_codes[$];

  column_logic dut (
      .clk(clk),
      .reset(reset),
      .cmp_out(cmp_out),
      .code(code),
      .cmp_clk(cmp_clk),
      .rst_b(rst_b),
      .sel(sel),
      .ref_rst_b(ref_rst_b),
      .ref_sel(ref_sel),
      .az(az),
      .smp(smp),
      .main_valid(main_valid),
      .reference_valid(reference_valid)
  );

  column_model model (
      .photocurrent(photocurrent),
      .reference_photocurrent(reference_photocurrent),
      .vtarget(vtarget),
      .rst_b(rst_b),
      .sel(sel),
      .ref_rst_b(ref_rst_b),
      .ref_sel(ref_sel),
      .az(az),
      .smp(smp),
      .code(code),
      .cmp_clk(cmp_clk),
      .cmp_out(cmp_out),
      .out(out)
  );

  always #(PERIOD / 2) clk = ~clk;
  always @(clk) last_edge = $realtime;

  function automatic void fail(string message);
    failures++;
    $display("FAIL at %t: %s", $realtime, message);
  endfunction

  // expected controls, by half clock from the start of a search
  // bits: rst_b sel ref_rst_b ref_sel az smp main_valid reference_valid cmp_clk
  function automatic logic [8:0] expected_controls(int half, bit first);
    int clock;
    logic [8:0] value;
    clock = half / 2;
    value = '0;

    if (clock < 20) begin
      value[6] = 1'b1;
      value[5] = 1'b1;
      value[2] = !first && half < 39;
      if (half >= 9 && half <= 39 && (half - 9) % 6 == 0) value[0] = 1'b1;
    end else if (clock < 27) begin
      value[5] = 1'b1;
      value[3] = 1'b1;
      value[6] = clock >= 22;
      value[4] = half < 43;
    end else if (clock < 48) begin
      value[5] = clock == 27;
      value[6] = clock == 27;
      value[1] = clock >= 28 && half < 95;
    end else if (clock < 50) begin
      value[7] = 1'b1;
      value[3] = 1'b1;
      value[4] = half < 99;
    end else if (clock < 150) begin
      value[8] = 1'b1;
      value[7] = 1'b1;
      value[3] = 1'b1;
    end else begin
      value[8] = 1'b1;
      value[7] = 1'b1;
    end
    return value;
  endfunction

  function automatic string control_names(logic [8:0] bits);
    string names[9] = '{"cmp_clk", "reference_valid", "main_valid", "smp", "az", "ref_sel",
                        "ref_rst_b", "sel", "rst_b"};
    string text = "";
    for (int index = 0; index < 9; index++) if (bits[index]) text = {text, " ", names[index]};
    return text;
  endfunction

  // a vtarget between the settled reference levels of code and code + 1, so that
  // the ideal code is the given one
  function automatic real target_for(int wanted);
    real below, above;
    below = model.settled_reference_column(wanted);
    if (wanted == CODES - 1) return below + 0.01;
    above = model.settled_reference_column(wanted + 1);
    return 0.5 * (below + above);
  endfunction

  // every output half a nanosecond before each clock edge
  always @(clk) begin
    logic [8:0] actual, expected;
    int half;
    if (running) begin
      #(PERIOD / 2 - 1.0);
      half = int'(($realtime + 1.0 - cycle_start) / (PERIOD / 2)) - 1;
      if (half >= 0) begin
        half = half % (2 * CYCLE_CLOCKS);
        actual = {rst_b, sel, ref_rst_b, ref_sel, az, smp, main_valid, reference_valid, cmp_clk};
        expected = expected_controls(half, $realtime < cycle_start + CYCLE_CLOCKS * PERIOD);
        checks++;
        if (actual !== expected)
          fail($sformatf("half clock %0d of a cycle: high%s, expected high%s", half,
                         control_names(actual), control_names(expected)));

        // the code holds from the end of one search to the start of the next
        if (half >= 42 && code !== searched_code)
          fail($sformatf("code %0d changed outside a search (searched %0d)", code, searched_code));
      end
    end
  end

  // outputs change only on clock edges
  always @(code or cmp_clk or rst_b or sel or ref_rst_b or ref_sel or az or smp or main_valid
           or reference_valid)
    if (running && !reset && $realtime != last_edge)
      fail($sformatf("an output changed %t after a clock edge", $realtime - last_edge));

  // each search against the model's ideal code
  task automatic check_search(int wanted);
    int ideal;
    ideal = model.ideal_code();
    checks++;
    if (ideal != wanted) fail($sformatf("vtarget %f V gives ideal code %0d, not %0d", vtarget, ideal, wanted));
    else if (code !== 6'(ideal)) fail($sformatf("search ended at code %0d, ideal code %0d", code, ideal));
    else searched[ideal] = 1'b1;
    searched_code = code;
  endtask

  task automatic check_reset_state(string label);
    logic [14:0] outputs;
    int unknowns;
    outputs = {code, cmp_clk, rst_b, sel, ref_rst_b, ref_sel, az, smp, main_valid, reference_valid};
    unknowns = 0;
    for (int index = 0; index < 15; index++) if ($isunknown(outputs[index])) unknowns++;
    reset_unknowns += unknowns;
    checks++;
    if (unknowns != 0) fail($sformatf("%s: %0d unknown outputs", label, unknowns));
    else if (outputs !== {6'd32, 9'd0})
      fail($sformatf("%s: code %0d, high%s", label, code,
                     control_names({rst_b, sel, ref_rst_b, ref_sel, az, smp, main_valid,
                                    reference_valid, cmp_clk})));
  endtask

  // reset released on a falling edge; the first search starts on the third rising edge
  task automatic release_reset();
    @(negedge clk);
    reset = 1'b0;
    repeat (3) @(posedge clk);
    cycle_start = $realtime;
    running = 1'b1;
  endtask

  initial begin
    int wanted;
    int steps[9];
    $timeformat(-6, 2, " us", 0);

    // reset test: reset asserted between edges before the first clock
    #(PERIOD / 4);
    reset = 1'b1;
    #1;
    check_reset_state("reset before the first clock");
    repeat (2) @(posedge clk);
    #1;
    check_reset_state("reset held for two clocks");

    // every code once, in an order with large steps, then steps of one and two codes and the ends
    for (int index = 0; index < CODES; index++) wanted_codes.push_back((index * 37) % CODES);
    steps = '{20, 21, 19, 22, 21, 63, 62, 0, 1};
    foreach (steps[index]) wanted_codes.push_back(steps[index]);

    for (cycle = 0; cycle < wanted_codes.size(); cycle++) begin
      wanted = wanted_codes[cycle];
      vtarget = target_for(wanted);
      if (cycle == 0) release_reset();
      repeat (20) @(posedge clk);
      #1;
      check_search(wanted);
      while ($realtime < cycle_start + (cycle + 1) * CYCLE_CLOCKS * PERIOD - PERIOD / 2) @(posedge clk);
    end

    // a second reset in the middle of an integration
    running = 1'b0;
    repeat (60) @(posedge clk);
    #(PERIOD / 4);
    reset = 1'b1;
    #1;
    check_reset_state("reset during integration");
    reset = 1'b0;

    for (int index = 0; index < CODES; index++) if (!searched[index]) fail($sformatf("code %0d never searched", index));

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
