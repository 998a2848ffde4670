// Low-noise converter real-number model
`timescale 1ns / 1ps

module lnc_model #(
    // Defaults are the tt block parameters of the model bench (README, Model)
    parameter real STEP_NS = 0.25,
    parameter bit  ENABLED_START = 0,

    // front end at 919 MHz, port to LNA input and LNA input to output current
    parameter real A_BALUN = 2.243,
    parameter real G_LNA = 0.01641,
    parameter real FE_F0_HZ = 8.245e+08,
    parameter real FE_Q = 1.303,
    parameter real FE_REF_HZ = 9.19e+08,
    parameter real IIP3_V = 0.1167,

    // parked path, pins to LNA output current at the tone frequency
    parameter real G_PARK = 0.01066,

    // commutation, IF load and follower
    parameter real ETA = 0.9885,
    parameter real R_LOAD = 983.8,
    parameter real C_LOAD = 4.855e-12,
    parameter real A_IF = 0.8853,
    parameter real I_HALF = 0.0008106,

    // comparator, supply and IF common mode
    parameter real V_TH = 0.1729,
    parameter real IDD_ON = 0.007032,
    parameter real IDD_OFF = 2.716e-09,
    parameter real IFCM_ON = 0.7571,
    parameter real IFCM_OFF = 1.48,

    // start-up and settling after EN
    parameter real T_BIAS_NS = 47.36,
    parameter real TAU_BIAS_NS = 5.732,
    parameter real TAU_LNA_NS = 435.1,
    parameter real TAU_IF_NS = 0.9994,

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

  real bias, lna, follower, v_load, t_enable;
  real front_end, envelope_sq, compression, i_rf, i_if, z_load, shape;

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

  initial begin
    bias = ENABLED_START ? 1.0 : 0.0;
    lna = bias;
    follower = bias;
    v_load = 0.0;
    t_enable = ENABLED_START ? 0.0 : -1.0;
    if_diff = 0.0;
    if_cm = ENABLED_START ? IFCM_ON : IFCM_OFF;
    idd = ENABLED_START ? IDD_ON : IDD_OFF;
    gain = 0.0;
    CMP = 1'b0;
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

    // commutation, 2/pi with the LO running, 1 when parked, and the parked tone
    if (PARK) begin
      i_if = G_PARK * lna * tone * (PARK_STATE ? -PARK_GAIN_B : PARK_GAIN_A);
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

    // comparator, unbiased and low when the bias is dead
    CMP = (bias > 0.5) ? (if_diff > V_TH) : DEAD_CMP;
  end

endmodule
