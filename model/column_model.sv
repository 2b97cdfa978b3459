`timescale 1ns / 1ps

// Defaults are the fits at tt. scripts/model_bench.py overrides every parameter from block runs at its corner.
module column_model #(
    parameter real SUPPLY = 1.8,
    parameter real TEMPERATURE = 27.0,
    parameter real TIME_STEP = 100e-9,

    // pixel
    parameter real C_FD = 27.26e-15,
    parameter real RESET_RESISTANCE = 1604.7,
    parameter real RELEASE_STEP = 0.000616,
    parameter real WELL_LEAKAGE = 5.75e-16,
    parameter real FOLLOWER_GAIN = 0.8325,
    parameter real FOLLOWER_OFFSET = -0.0232,
    parameter real COL_GAIN = 0.8321,
    parameter real COL_OFFSET = -0.0231,
    parameter real COL_FLOOR = 0.0180,
    parameter real COL_CLIP = 1.2489,

    // feedback transistor
    parameter real FEEDBACK_CURRENT = 1e-9,
    parameter real FEEDBACK_VOLTAGE = 0.7082,
    parameter real FEEDBACK_SLOPE = 1.9761,
    parameter real FEEDBACK_SLOPE_RISE = 0.1385,
    parameter real FEEDBACK_SLOPE_CURVATURE = 0.00395,
    parameter real FEEDBACK_LOW_CURRENT = 1e-12,
    parameter real FEEDBACK_HIGH_CURRENT = 1e-7,

    // amplifier
    parameter real COMMON_MODE = 0.5,
    parameter real AMPLIFIER_GAIN = 0.9976,
    parameter real AMPLIFIER_OFFSET = -0.000419,
    parameter real HOLD_STEP = 0.00115,
    parameter real HOLD_COUPLING = 0.0,
    parameter real OUT_LOW = 0.0045,
    parameter real OUT_HIGH = 1.8,

    // comparator, dac and vref buffer
    parameter real COMPARATOR_OFFSET = 4.88e-06,
    parameter real BUFFER_OFFSET = -1.16e-05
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
  localparam real LOW_LEVEL = $ln(FEEDBACK_LOW_CURRENT / FEEDBACK_CURRENT);
  localparam real HIGH_LEVEL = $ln(FEEDBACK_HIGH_CURRENT / FEEDBACK_CURRENT);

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

  // feedback transistor: V_SG = V_1 + Ut (n l + m l^2/2 + q l^3/3) with l = ln(I_sat/I_1), so its slope factor
  // n + m l + q l^2 follows the current. Outside the fitted range the slope factor is held at the nearer end.
  function automatic real slope_factor(input real level);
    real bounded;
    bounded = level < LOW_LEVEL ? LOW_LEVEL : level > HIGH_LEVEL ? HIGH_LEVEL : level;
    return FEEDBACK_SLOPE + FEEDBACK_SLOPE_RISE * bounded + FEEDBACK_SLOPE_CURVATURE * bounded * bounded;
  endfunction

  function automatic real polynomial(input real level);
    return level * (FEEDBACK_SLOPE + level * (FEEDBACK_SLOPE_RISE / 2.0 + level * FEEDBACK_SLOPE_CURVATURE / 3.0));
  endfunction

  // (V_SG - V_1)/Ut
  function automatic real law_offset(input real level);
    if (level < LOW_LEVEL) return polynomial(LOW_LEVEL) + slope_factor(LOW_LEVEL) * (level - LOW_LEVEL);
    if (level > HIGH_LEVEL) return polynomial(HIGH_LEVEL) + slope_factor(HIGH_LEVEL) * (level - HIGH_LEVEL);
    return polynomial(level);
  endfunction

  // l at a source-gate voltage, by Newton's method kept inside its bracket
  function automatic real feedback_level(input real vsg);
    real target;
    real low;
    real high;
    real level;
    real error;
    target = (vsg - FEEDBACK_VOLTAGE) / THERMAL_VOLTAGE;
    if (target <= polynomial(LOW_LEVEL))
      return LOW_LEVEL + (target - polynomial(LOW_LEVEL)) / slope_factor(LOW_LEVEL);
    if (target >= polynomial(HIGH_LEVEL))
      return HIGH_LEVEL + (target - polynomial(HIGH_LEVEL)) / slope_factor(HIGH_LEVEL);
    low = LOW_LEVEL;
    high = HIGH_LEVEL;
    level = low + (high - low) * (target - polynomial(low)) / (polynomial(high) - polynomial(low));
    repeat (60) begin
      error = polynomial(level) - target;
      if (error < 1e-12 && error > -1e-12) break;
      if (error > 0.0) high = level;
      else low = level;
      level = level - error / slope_factor(level);
      if (level <= low || level >= high) level = (low + high) / 2.0;
    end
    return level;
  endfunction

  function automatic real settled_vsg(input real current);
    return FEEDBACK_VOLTAGE + THERMAL_VOLTAGE * law_offset($ln((current > 1e-30 ? current : 1e-30) / FEEDBACK_CURRENT));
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
    real level;
    real saturation;
    real drain;
    real rate;
    real slope;
    level = feedback_level(vref - follower_level(node));
    saturation = FEEDBACK_CURRENT * $exp(level);
    drain = 1.0 - $exp(-(vref - node) / THERMAL_VOLTAGE);
    rate = ((saturation + WELL_LEAKAGE) * drain - current) / C_FD;
    slope = -(saturation / (slope_factor(level) * THERMAL_VOLTAGE) * drain * FOLLOWER_GAIN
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

  // FD held in reset, a photocurrent's drop across the reset switch below VREF
  function automatic real reset_fd(input real current);
    return vref - current * RESET_RESISTANCE;
  endfunction

  // FD at the end of an integration with a steady photocurrent, from the released reset level
  function automatic real integrated_fd(input real current, input real integration_time);
    real node;
    real elapsed;
    real step;
    node = reset_fd(current) + RELEASE_STEP;
    elapsed = 0.0;
    while (elapsed < integration_time) begin
      step = integration_time - elapsed < TIME_STEP ? integration_time - elapsed : TIME_STEP;
      node = integrate(node, current, step);
      elapsed += step;
    end
    return node;
  endfunction

  function automatic real integrated_gain(input real current, input real integration_time);
    return (integrated_fd(current / 1.05, integration_time) - integrated_fd(current * 1.05, integration_time))
           / (current * (1.05 - 1.0 / 1.05));
  endfunction

  // The knee is the photocurrent where the gain of the integrated FD falls to half its gain in the dark. The
  // integrated level is used rather than the settled one, because at 85 C a picoampere settles over more than
  // a frame. It is searched down from 100 nA, since the model's FD falls without limit above about 500 nA,
  // and is 0 where no such current lies between 1 fA and 100 nA.
  function automatic real knee_current(input real integration_time);
    real dark;
    real low;
    real high;
    real middle;
    dark = integrated_gain(1e-15, integration_time);
    high = 100e-9;
    if (dark <= 0.0 || integrated_gain(high, integration_time) > dark / 2.0) return 0.0;
    low = high / 2.0;
    while (low > 1e-15 && integrated_gain(low, integration_time) <= dark / 2.0) begin
      high = low;
      low  = low / 2.0;
    end
    if (low <= 1e-15) return 0.0;
    repeat (16) begin
      middle = $sqrt(low * high);
      if (integrated_gain(middle, integration_time) > dark / 2.0) low = middle;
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
      if (main_reset) fd = reset_fd(main_current);
      else fd = integrate(fd, main_current, step);
      if (reference_reset) reference_fd = reset_fd(reference_current);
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
    if (main_reset) fd = reset_fd(main_current);
    if (reference_reset) reference_fd = reset_fd(reference_current);
    update_levels();
  end

  always @(posedge cmp_clk) begin
    advance();
    cmp_out <= col + COMPARATOR_OFFSET > vtarget;
  end

endmodule
