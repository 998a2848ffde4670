// Low-noise converter real-number model
`timescale 1ns / 1ps

module lnc_model #(
    // Defaults are the tt parameters, nominal setting, of the make records run in doc/records.rst
    parameter real STEP_NS = 0.25,
    parameter bit  ENABLED_START = 0,

    // bias-current setting, and the setting whose block runs gave the parameters
    parameter logic [1:0] ISET = 2'b01,
    parameter logic [1:0] PARAM_ISET = 2'b01,

    // front end at 919 MHz, port to LNA input and LNA input to output current
    parameter real A_BALUN = 1.813,
    parameter real G_LNA = 0.01994,
    parameter real FE_F0_HZ = 8.297e+08,
    parameter real FE_Q = 1.153,
    parameter real FE_REF_HZ = 9.19e+08,
    parameter real IIP3_V = 0.1005,

    // parked path, pins to LNA output current at the tone frequency, and its high-pass corner
    parameter real G_PARK = 0.01304,
    parameter real PARK_HP_HZ = 1.866e+05,

    // commutation, IF load and follower
    parameter real ETA = 0.9884,
    parameter real R_LOAD = 983.8,
    parameter real C_LOAD = 4.855e-12,
    parameter real A_IF = 0.8839,
    parameter real I_HALF = 0.0008841,

    // comparator on a 1 MHz sine, smallest tripping peak, ramp hysteresis and delays from each crossing
    // These four are the tt values of make model-corners, because the fall is timed from V_TRIP - V_HYST.
    parameter real V_TRIP = 0.1953,
    parameter real V_HYST = 0.05968,
    parameter real CMP_RISE_NS = 15.53,
    parameter real CMP_FALL_NS = 8.849,

    // comparator's static threshold on a slow ramp, for testbenches that predict from it
    parameter real V_TH = 0.196,

    // supply and IF common mode
    parameter real IDD_ON = 0.008104,
    parameter real IDD_OFF = 2.454e-09,
    parameter real IFCM_ON = 0.725,
    parameter real IFCM_OFF = 1.447,

    // start-up and settling after EN
    parameter real T_BIAS_NS = 81.83,
    parameter real TAU_BIAS_NS = 20.22,
    parameter real TAU_LNA_NS = 174.7,
    parameter real TAU_IF_NS = 1.007,

    // faults
    parameter bit  BIAS_STARTS = 1,
    parameter logic DEAD_CMP = 1'b0,
    parameter int  OPEN_SWITCH_STATE = -1,
    parameter real PARK_GAIN_A = 1.0,
    parameter real PARK_GAIN_B = 1.0
) (
    input  logic EN,
    input  logic LO_ON,
    input  logic PARK,
    input  logic PARK_STATE,
    input  real  rf_i,
    input  real  rf_q,
    input  real  rf_hz,
    input  real  tone,
    output real  if_diff,
    output real  if_cm,
    output real  idd,
    output real  gain,
    output logic CMP
);

  localparam real Pi = 3.141592653589793;
  localparam real IfHz = 4e6;
  localparam real ToneHz = 1e6;

  // Scale the parked high-pass so that the parked gain at the tone is G_PARK
  localparam real ParkPassband = G_PARK * $sqrt(1.0 + (PARK_HP_HZ / ToneHz) ** 2);

  real bias, lna, follower, v_load, t_enable;
  real front_end, envelope_sq, compression, i_rf, i_if, z_load, shape;
  real tone_low, tone_high, if_before, crossing_at;
  real rise_due = -1.0, fall_due = -1.0;
  int unsigned rise_id = 0, fall_id = 0;
  logic cmp_late, cmp_alive, cmp_above;

  // Weight a first-order lag over one step
  function automatic real lag_step(input real tau_ns);
    return 1.0 - $exp(-STEP_NS / tau_ns);
  endfunction

  // Shape the front end as one resonance, unity at FE_REF_HZ
  function automatic real resonance(input real freq);
    real detune, detune_ref;
    detune = FE_Q * (freq / FE_F0_HZ - FE_F0_HZ / freq);
    detune_ref = FE_Q * (FE_REF_HZ / FE_F0_HZ - FE_F0_HZ / FE_REF_HZ);
    return $sqrt((1.0 + detune_ref * detune_ref) / (1.0 + detune * detune));
  endfunction

  // Refuse a setting that the parameters were not fitted in; 11 decodes as 10
  function automatic logic [1:0] decoded(input logic [1:0] setting);
    return (setting == 2'b11) ? 2'b10 : setting;
  endfunction

  initial begin
    if ((^ISET) === 1'bx || (^PARAM_ISET) === 1'bx)
      $fatal(1, "lnc_model: ISET %b or PARAM_ISET %b is not a setting", ISET, PARAM_ISET);
    if (decoded(ISET) != decoded(PARAM_ISET))
      $fatal(1, "lnc_model: ISET %b asked of parameters fitted in setting %b", ISET, PARAM_ISET);
    bias = ENABLED_START ? 1.0 : 0.0;
    lna = bias;
    follower = bias;
    v_load = 0.0;
    t_enable = ENABLED_START ? 0.0 : -1.0;
    if_diff = 0.0;
    if_before = 0.0;
    if_cm = ENABLED_START ? IFCM_ON : IFCM_OFF;
    idd = ENABLED_START ? IDD_ON : IDD_OFF;
    gain = 0.0;
    tone_low = 0.0;
    cmp_late = 1'b0;
    cmp_above = 1'b0;
    cmp_alive = bias > 0.5;
  end

  // Time the enable edge
  always @(posedge EN) t_enable = $realtime;
  always @(negedge EN) t_enable = -1.0;

  always #(STEP_NS) begin
    // bias start-up, a dead time then a lag, and each block's settling behind it
    if (EN && BIAS_STARTS && t_enable >= 0.0 && $realtime - t_enable >= T_BIAS_NS)
      bias = bias + (1.0 - bias) * lag_step(TAU_BIAS_NS);
    else if (!EN)
      bias = 0.0;
    lna = lna + (bias - lna) * lag_step(TAU_LNA_NS);
    follower = follower + (bias - follower) * lag_step(TAU_IF_NS);

    // LNA output current, envelope about the LO, with third-order compression
    shape = resonance(rf_hz);
    front_end = A_BALUN * G_LNA * shape * lna;
    // Hold the cubic at its peak, |X| = V_IIP3 / sqrt(3), so that it saturates rather than folds over
    envelope_sq = rf_i * rf_i + rf_q * rf_q;
    if (envelope_sq < IIP3_V * IIP3_V / 3.0) compression = 1.0 - envelope_sq / (IIP3_V * IIP3_V);
    else compression = 2.0 / 3.0 * IIP3_V / $sqrt(3.0 * envelope_sq);
    i_rf = front_end * compression * rf_i;

    // parked tone through the first-order high-pass
    if (PARK_HP_HZ > 0.0) tone_low = tone_low + (tone - tone_low) * lag_step(1e9 / (2.0 * Pi * PARK_HP_HZ));
    tone_high = tone - tone_low;

    // commutation, 2/pi with the LO running, 1 when parked
    if (PARK) begin
      i_if = ParkPassband * lna * tone_high * (PARK_STATE ? -PARK_GAIN_B : PARK_GAIN_A);
      if (OPEN_SWITCH_STATE == int'(PARK_STATE))
        i_if = i_if / 2.0 + I_HALF / 2.0 * lna;
    end else if (LO_ON) begin
      i_if = ETA * (2.0 / Pi) * i_rf;
    end else begin
      i_if = 0.0;
    end

    // IF load, R_LOAD in parallel with C_LOAD
    v_load = v_load + (i_if * R_LOAD - v_load) * lag_step(1e9 * R_LOAD * C_LOAD);

    // follower, supply current and common mode
    if_diff = A_IF * follower * v_load;
    if_cm = IFCM_OFF + (IFCM_ON - IFCM_OFF) * follower;
    idd = IDD_OFF + (IDD_ON - IDD_OFF) * (lna + follower) / 2.0;

    // conversion gain as the chain gives it, port to IF at 4 MHz
    z_load = R_LOAD / $sqrt(1.0 + (2.0 * Pi * IfHz * R_LOAD * C_LOAD) ** 2);
    gain = A_BALUN * G_LNA * shape * lna * ETA * (2.0 / Pi) * z_load * A_IF * follower;

    // comparator edges, rising through V_TRIP and falling through V_TRIP - V_HYST
    // Each edge is timed from the crossing found between the two steps.
    if (!cmp_above && if_diff > V_TRIP) begin
      cmp_above = 1'b1;
      crossing_at = $realtime - STEP_NS * (1.0 - (V_TRIP - if_before) / (if_diff - if_before));
      schedule_edge(1'b1, crossing_at + CMP_RISE_NS);
    end else if (cmp_above && if_diff < V_TRIP - V_HYST) begin
      cmp_above = 1'b0;
      crossing_at = $realtime - STEP_NS * (1.0 - (V_TRIP - V_HYST - if_before) / (if_diff - if_before));
      schedule_edge(1'b0, crossing_at + CMP_FALL_NS);
    end
    if_before = if_diff;
    cmp_alive = bias > 0.5;
  end

  // Schedule an output edge, or swallow it with the opposite edge that it would overtake
  // A pulse shorter than the difference of the two delays then leaves no output pulse, as in the
  // comparator, rather than an output stuck in the wrong state.
  task automatic schedule_edge(input logic value, input real due_ns);
    if (value && fall_due >= due_ns) begin
      fall_id++;
      fall_due = -1.0;
    end else if (!value && rise_due >= due_ns) begin
      rise_id++;
      rise_due = -1.0;
    end else if (value) begin
      rise_due = due_ns;
      fork deliver_edge(1'b1, rise_id, due_ns); join_none
    end else begin
      fall_due = due_ns;
      fork deliver_edge(1'b0, fall_id, due_ns); join_none
    end
  endtask

  // Deliver a scheduled edge unless it was swallowed meanwhile
  task automatic deliver_edge(input logic value, input int unsigned id, input real due_ns);
    #(due_ns > $realtime ? due_ns - $realtime : 0.0);
    if (value && id == rise_id) begin
      cmp_late = 1'b1;
      rise_due = -1.0;
    end else if (!value && id == fall_id) begin
      cmp_late = 1'b0;
      fall_due = -1.0;
    end
  endtask

  // comparator, unbiased and low or unknown when the bias is dead
  assign CMP = cmp_alive ? cmp_late : DEAD_CMP;

endmodule
