`timescale 1ns / 1ps

// Defaults are the fits at tt. scripts/model_bench.py overrides every parameter from block runs at its corner.
module column_model #(
    parameter real SUPPLY = 1.8,
    parameter real TEMPERATURE = 27.0,
    parameter real TIME_STEP = 100e-9,

    // pixel
    parameter real C_FD = 27.32e-15,
    parameter real RESET_RESISTANCE = 1604.0,
    parameter real RELEASE_STEP = 0.0705,
    parameter real WELL_LEAKAGE = 0.0,
    parameter real FOLLOWER_GAIN = 0.8259,
    parameter real FOLLOWER_OFFSET = -0.0791,
    parameter real COL_GAIN = 0.8253,
    parameter real COL_OFFSET = -0.0790,
    parameter real COL_FLOOR = 0.008,
    parameter real COL_CLIP = 1.207,

    // feedback transistor
    parameter real FEEDBACK_SPECIFIC_CURRENT = 48.18e-9,
    parameter real FEEDBACK_THRESHOLD = 0.8767,
    parameter real FEEDBACK_SLOPE = 1.6726,

    // amplifier
    parameter real COMMON_MODE = 0.5,
    parameter real AMPLIFIER_GAIN = 0.998,
    parameter real AMPLIFIER_OFFSET = -0.27e-3,
    parameter real HOLD_STEP = 0.83e-3,
    parameter real HOLD_COUPLING = -1.9e-3,
    parameter real OUT_LOW = 0.0045,
    parameter real OUT_HIGH = 1.8,

    // comparator, dac and vref buffer
    parameter real COMPARATOR_OFFSET = 0.0,
    parameter real BUFFER_OFFSET = 0.0
) (
    input  real        photocurrent,
    input  real        reference_photocurrent,
    input  real        vtarget,
    input  logic       rst_b,
    input  logic       sel,
    input  logic       ref_rst_b,
    input  logic       ref_sel,
    input  logic       az,
    input  logic       smp,
    input  logic [5:0] code,
    input  logic       cmp_clk,
    output logic       cmp_out,
    output real        out
);

  localparam real THERMAL_VOLTAGE = 8.617333e-5 * (TEMPERATURE + 273.15);

  // levels
  real vref;
  real vcm;
  real fd;
  real reference_fd;
  real follower;
  real reference_follower;
  real col;
  real reset_level;
  real held;
  real held_col;

  // the controls since the last event, and the time the state has reached
  real  state_time;
  real  main_current;
  real  reference_current;
  logic main_reset;
  logic main_selected;
  logic reference_reset;
  logic reference_selected;
  logic autozero;
  logic sampling;

  function automatic real softplus(input real argument);
    if (argument > 40.0) return argument;
    if (argument < -30.0) return $exp(argument);
    return $ln(1.0 + $exp(argument));
  endfunction

  // feedback transistor from weak to strong inversion: I_sat = I_s ln^2(1 + exp((vsg - V_t)/(2 n Ut)))
  function automatic real inversion(input real vsg);
    return (vsg - FEEDBACK_THRESHOLD) / (2.0 * FEEDBACK_SLOPE * THERMAL_VOLTAGE);
  endfunction

  function automatic real saturation_current(input real vsg);
    real level;
    level = softplus(inversion(vsg));
    return FEEDBACK_SPECIFIC_CURRENT * level * level;
  endfunction

  function automatic real saturation_conductance(input real vsg);
    return FEEDBACK_SPECIFIC_CURRENT * softplus(inversion(vsg)) / (1.0 + $exp(-inversion(vsg)))
           / (FEEDBACK_SLOPE * THERMAL_VOLTAGE);
  endfunction

  // vsg = V_t + 2 n Ut ln(exp(sqrt(I/I_s)) - 1)
  function automatic real settled_vsg(input real current);
    real root;
    root = $sqrt((current > 1e-18 ? current : 1e-18) / FEEDBACK_SPECIFIC_CURRENT);
    if (root < 40.0) root = $ln($exp(root) - 1.0);
    return FEEDBACK_THRESHOLD + 2.0 * FEEDBACK_SLOPE * THERMAL_VOLTAGE * root;
  endfunction

  // follower and select
  function automatic real follower_level(input real node);
    real level;
    level = FOLLOWER_GAIN * node + FOLLOWER_OFFSET;
    return level > COL_FLOOR ? level : COL_FLOOR;
  endfunction

  function automatic real column_level(input real node);
    real level;
    level = COL_GAIN * node + COL_OFFSET;
    if (level < COL_FLOOR) level = COL_FLOOR;
    if (level > COL_CLIP) level = COL_CLIP;
    return level;
  endfunction

  // C_FD dfd/dt = -(I_photo - I_feedback), I_feedback = (I_sat(vref - follower) + I_well) (1 - exp(-(vref - fd)/Ut)).
  // I_well is the saturation current of fd's drains in the n-well at vref. With the drain term it pulls fd
  // back to vref after the release step has lifted fd above vref.
  // Each step is an exponential-Euler step of the linearised equation, because the loop's time constant at
  // 100 nA is about 10 ns, far shorter than the step.
  function automatic real integrate(input real node, input real current, input real step);
    real vsg;
    real saturation;
    real drain;
    real rate;
    real slope;
    vsg = vref - follower_level(node);
    saturation = saturation_current(vsg);
    drain = 1.0 - $exp(-(vref - node) / THERMAL_VOLTAGE);
    rate = ((saturation + WELL_LEAKAGE) * drain - current) / C_FD;
    slope = -(saturation_conductance(vsg) * drain * FOLLOWER_GAIN
              + (saturation + WELL_LEAKAGE) * (1.0 - drain) / THERMAL_VOLTAGE) / C_FD;
    if (slope * step > -1e-6) return node + rate * step;
    return node + rate * ($exp(slope * step) - 1.0) / slope;
  endfunction

  function automatic real dac_vref(input int value);
    return SUPPLY * (94.5 + value) / 189.0 + BUFFER_OFFSET;
  endfunction

  function automatic real clip_out(input real level);
    if (level < OUT_LOW) return OUT_LOW;
    if (level > OUT_HIGH) return OUT_HIGH;
    return level;
  endfunction

  // settled levels, for the testbench
  function automatic real settled_fd(input real level, input real current);
    return (level - settled_vsg(current) - FOLLOWER_OFFSET) / FOLLOWER_GAIN;
  endfunction

  function automatic real settled_reference_column(input int value);
    return column_level(settled_fd(dac_vref(value), reference_photocurrent));
  endfunction

  function automatic int ideal_code();
    for (int value = 63; value > 0; value--) if (settled_reference_column(value) < vtarget) return value;
    return 0;
  endfunction

  // The knee is the photocurrent whose linear ramp over the integration time just reaches its logarithmic
  // level. It is searched down from 1 uA, because the logarithmic level of a tiny current lies above the
  // released reset level. It is 0 where the ramp lies under that level at every current, which a release step
  // near zero with the feedback's leakage at 85 C can give.
  function automatic logic linear_at(input real current, input real integration_time);
    return vref + RELEASE_STEP - current * integration_time / C_FD > settled_fd(vref, current);
  endfunction

  function automatic real knee_current(input real integration_time);
    real low;
    real high;
    real middle;
    high = 1e-6;
    low  = high;
    while (low > 1e-16 && !linear_at(low, integration_time)) begin
      high = low;
      low  = low / 1.25;
    end
    if (low <= 1e-16) return 0.0;
    repeat (30) begin
      middle = $sqrt(low * high);
      if (linear_at(middle, integration_time)) low = middle;
      else high = middle;
    end
    return $sqrt(low * high);
  endfunction

  task automatic update_levels();
    follower = follower_level(fd);
    reference_follower = follower_level(reference_fd);

    col = COL_FLOOR;
    if (main_selected && column_level(fd) > col) col = column_level(fd);
    if (reference_selected && column_level(reference_fd) > col) col = column_level(reference_fd);

    if (autozero) out = vcm;
    else if (sampling) out = clip_out(vcm + AMPLIFIER_OFFSET + AMPLIFIER_GAIN * (reset_level - col));
    else out = clip_out(held + HOLD_COUPLING * (col - held_col));
  endtask

  // both pixels up to the present, with the controls as they stood
  task automatic advance();
    real now;
    real step;
    now = $realtime * 1e-9;
    while (now > state_time) begin
      step = now - state_time < TIME_STEP ? now - state_time : TIME_STEP;
      if (main_reset) fd = vref - main_current * RESET_RESISTANCE;
      else fd = integrate(fd, main_current, step);
      if (reference_reset) reference_fd = vref - reference_current * RESET_RESISTANCE;
      else reference_fd = integrate(reference_fd, reference_current, step);
      state_time += step;
    end
    update_levels();
  endtask

  initial begin
    state_time = 0.0;
    vref = dac_vref(32);
    vcm = COMMON_MODE;
    fd = vref;
    reference_fd = vref;
    main_current = 0.0;
    reference_current = 0.0;
    main_reset = 1'b1;
    main_selected = 1'b0;
    reference_reset = 1'b1;
    reference_selected = 1'b0;
    autozero = 1'b0;
    sampling = 1'b0;
    reset_level = vcm;
    held = vcm;
    held_col = COL_FLOOR;
    cmp_out = 1'b0;
    update_levels();
  end

  always #(TIME_STEP * 1e9) advance();

  // Each event first brings the state up to its time with the old controls, then applies the edge.
  always @(rst_b or sel or ref_rst_b or ref_sel or az or smp or code or photocurrent or reference_photocurrent) begin
    advance();

    if (main_reset && rst_b === 1'b1) fd = fd + RELEASE_STEP;
    if (reference_reset && ref_rst_b === 1'b1) reference_fd = reference_fd + RELEASE_STEP;
    if (autozero && az !== 1'b1) reset_level = col;
    if (sampling && smp !== 1'b1) begin
      held = out + HOLD_STEP;
      held_col = col;
    end

    main_reset = rst_b !== 1'b1;
    main_selected = sel === 1'b1;
    reference_reset = ref_rst_b !== 1'b1;
    reference_selected = ref_sel === 1'b1;
    autozero = az === 1'b1;
    sampling = smp === 1'b1;
    main_current = photocurrent;
    reference_current = reference_photocurrent;
    if (!$isunknown(code)) vref = dac_vref(code);
    if (main_reset) fd = vref - main_current * RESET_RESISTANCE;
    if (reference_reset) reference_fd = vref - reference_current * RESET_RESISTANCE;
    update_levels();
  end

  always @(posedge cmp_clk) begin
    advance();
    cmp_out <= col + COMPARATOR_OFFSET > vtarget;
  end

endmodule
