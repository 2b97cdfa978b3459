`timescale 1ns / 1ps

module transfer_tb;

  localparam realtime PERIOD = 10000.0;
  localparam realtime READ_DELAY = 5000.0;
  localparam int MAX_POINTS = 256;

  logic       clk = 1'b0;
  logic       reset = 1'b1;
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

  real        photocurrent = 1e-12;
  real        reference_photocurrent = 1e-9;
  real        vtarget = 0.45;
  real        out;

  real        currents[MAX_POINTS];
  int         points = 0;
  int         frame = 0;
  realtime    release_time = 0.0;
  realtime    integration_time = 0.0;
  logic       reference_read = 1'b0;

  column_logic sequencer (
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

  // clock from 10 us, reset released at 15 us as in the transistor benches
  initial begin
    #(PERIOD);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial #(1.5 * PERIOD) reset = 1'b0;

  // photocurrents from a file, one a line, or else the 1-2-5 sweep from 1 pA to 100 nA
  initial begin
    string path;
    int    handle;
    real   value;
    if ($value$plusargs("vtarget=%f", value)) vtarget = value;
    if ($value$plusargs("reference=%f", value)) reference_photocurrent = value;
    if ($value$plusargs("photocurrents=%s", path)) begin
      handle = $fopen(path, "r");
      if (handle == 0) begin
        $display("error: cannot open %s", path);
        $finish;
      end
      while (points < MAX_POINTS && $fscanf(handle, "%f", value) == 1) begin
        currents[points] = value;
        points++;
      end
      $fclose(handle);
    end else
      for (points = 0; points < 16; points++)
        currents[points] = (points % 3 == 0 ? 1.0 : points % 3 == 1 ? 2.0 : 5.0) * 10.0 ** (points / 3 - 12);
    if (points == 0) begin
      $display("error: no photocurrents");
      $finish;
    end
    photocurrent = currents[0];
  end

  // a sequencer that stops must not leave the run hanging
  initial begin
    wait (points > 0);
    #((points + 4) * 200 * PERIOD);
    $display("error: no held output after frame %0d", frame);
    $finish;
  end

  always @(posedge rst_b) release_time = $realtime;
  always @(negedge smp) if (rst_b === 1'b1) integration_time = $realtime - release_time;

  // Each frame's held output is read in the blanking search that follows it. The next photocurrent is
  // set as the search starts, while the main pixel is in reset.
  always @(posedge main_valid) begin
    int index;
    index = frame;
    frame++;
    if (frame < points) photocurrent = currents[frame];
    #(READ_DELAY);
    $display("held %0d %.6f", index, out);
    if (frame == points) begin
      $display("code %0d", code);
      $display("ideal_code %0d", model.ideal_code());
      $display("integration_time %.6e", integration_time * 1e-9);
      $display("knee %.6e", model.knee_current(integration_time * 1e-9));
      $finish;
    end
  end

  // log reference held after the power-up search
  always @(posedge reference_valid)
    if (!reference_read) begin
      reference_read = 1'b1;
      #(READ_DELAY);
      $display("log_reference %.6f", out);
    end

endmodule
