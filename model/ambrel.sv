// ----------------------------------------------------------------------------
// ambrel.sv    real-number model of the right-leg driver
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ambrel #(
  // ladder and its sources
  parameter real R_SOURCE_OHM        = 10.0e3,
  parameter real R_IN_OHM            = 90.0e3,
  parameter real R_1_OHM             = 1.01e6,
  parameter real R_2_OHM             = 3.03e6,
  parameter real C_ARM_F             = 9.6e-12,
  parameter real C_SUM_F             = 3.0e-12,

  // amplifier
  parameter real GBW_HZ              = 0.44e6,
  parameter real A0                  = 4.0e4,
  parameter real R_OUT_OHM           = 380.0,
  parameter real SLEW_RISE_V_PER_S   = 0.25e6,
  parameter real SLEW_FALL_V_PER_S   = 0.25e6,
  parameter real OUT_LOW_V           = 0.05,
  parameter real OUT_HEADROOM_V      = 0.05,

  // supply
  parameter real VDD33_V             = 3.3,
  parameter real PSRR_1K_DB          = 100.0,
  parameter real RIPPLE_GAIN_20M     = 0.016,

  // wake-up after EN
  parameter real BIAS_START_S        = 0.25e-6,
  parameter real WAKE_HOLD_S         = 18.0e-6,

  // current limit and lead-off flag
  parameter real I_LIM_SOURCE_A      = 31.0e-6,
  parameter real I_LIM_SINK_A        = 31.0e-6,
  parameter real DEGLITCH_RISE_S     = 16.0e-6,
  parameter real DEGLITCH_FALL_S     = 16.0e-6,

  parameter real STEP_S              = 50.0e-9
) (
  input  logic tick,
  input  logic en,
  input  logic g40,
  input  real  vdd33,
  input  real  ripple_pp,
  input  real  cms,
  input  real  ref_in,
  input  real  out_pin,
  output real  out_current,
  output real  out_conductance,
  output logic out_on,
  output real  out_ripple_pp,
  output logic lim,
  output logic loff,
  output logic wake
);

  localparam real PI = 3.14159265358979;

  // unity-gain and dominant-pole rates
  localparam real W_GBW  = 2.0 * PI * GBW_HZ;
  localparam real W_POLE = W_GBW / A0;

  // input-referred supply transfer at 1 kHz
  localparam real SUPPLY_TO_INPUT = 10.0 ** (-PSRR_1K_DB / 20.0);

  real  time_s;
  real  enabled_at_s;
  logic bias_up;
  logic gain40;
  real  g_feedback;
  real  v_cms_pin;
  real  v_sum;
  real  v_amp;
  real  v_next;
  logic push_up;
  logic push_down;
  real  deglitch;

  // input arm by backward Euler: CMS pin and SUM
  real  a11, a12, a21, a22, b1, b2, det, pin_next, sum_next;

  initial begin
    time_s          = 0.0;
    enabled_at_s    = 0.0;
    v_cms_pin       = 0.0;
    v_sum           = 0.0;
    v_amp           = 0.0;
    out_current     = 0.0;
    out_conductance = 0.0;
    out_on          = 1'b0;
    out_ripple_pp   = 0.0;
    push_up         = 1'b0;
    push_down       = 1'b0;
    lim             = 1'b0;
    deglitch        = 0.0;
    loff            = 1'b0;
    wake            = 1'b0;
  end

  // wake-up: bias first, then WAKE holds the gain at -10
  always @(posedge en) enabled_at_s = time_s;

  always @(posedge tick) begin
    time_s  = time_s + STEP_S;
    bias_up = en && (time_s - enabled_at_s >= BIAS_START_S);
    wake    = en && (time_s - enabled_at_s < BIAS_START_S + WAKE_HOLD_S);
    gain40  = g40 && !wake;
    g_feedback = 1.0 / (gain40 ? R_1_OHM + R_2_OHM : R_1_OHM);

    // CMS pin: (cms - pin) / Rs = (pin - SUM) / Rin + Carm d(pin - SUM)/dt
    // SUM:     Csum dSUM/dt = (pin - SUM) / Rin + Carm d(pin - SUM)/dt + (OUT - SUM) Gf
    a11 = 1.0 / R_SOURCE_OHM + 1.0 / R_IN_OHM + C_ARM_F / STEP_S;
    a12 = -(1.0 / R_IN_OHM + C_ARM_F / STEP_S);
    a21 = a12;
    a22 = 1.0 / R_IN_OHM + C_ARM_F / STEP_S + C_SUM_F / STEP_S + g_feedback;
    b1  = cms / R_SOURCE_OHM + C_ARM_F / STEP_S * (v_cms_pin - v_sum);
    b2  = C_SUM_F / STEP_S * v_sum - C_ARM_F / STEP_S * (v_cms_pin - v_sum) + g_feedback * out_pin;
    det = a11 * a22 - a12 * a21;
    pin_next  = (b1 * a22 - a12 * b2) / det;
    sum_next  = (a11 * b2 - a21 * b1) / det;
    v_cms_pin = pin_next;
    v_sum     = sum_next;

    if (!bias_up) begin
      // disabled or still waking: OUT floats and the amplifier follows it
      v_amp         = out_pin;
      out_on        = 1'b0;
      out_ripple_pp = 0.0;
      push_up       = 1'b0;
      push_down     = 1'b0;
    end else begin
      // dV/dt = W_GBW (REF + offset - SUM) - W_POLE (V - REF)
      v_next = v_amp
             + STEP_S * (W_GBW * (ref_in + (vdd33 - VDD33_V) * SUPPLY_TO_INPUT - v_sum)
                         - W_POLE * (v_amp - ref_in));

      // slew
      if (v_next > v_amp + SLEW_RISE_V_PER_S * STEP_S) v_next = v_amp + SLEW_RISE_V_PER_S * STEP_S;
      if (v_next < v_amp - SLEW_FALL_V_PER_S * STEP_S) v_next = v_amp - SLEW_FALL_V_PER_S * STEP_S;

      // output limits, which ride the supply
      push_up   = v_next > vdd33 - OUT_HEADROOM_V;
      push_down = v_next < OUT_LOW_V;
      if (push_up)   v_next = vdd33 - OUT_HEADROOM_V;
      if (push_down) v_next = OUT_LOW_V;

      v_amp         = v_next;
      out_on        = 1'b1;
      out_ripple_pp = RIPPLE_GAIN_20M * ripple_pp;
    end
    lim = push_up || push_down;

    // OUT as a Norton current and conductance
    // Linear, the amplifier drives OUT as a source behind 1/gm6 above its
    // dominant pole, so the load's pole stays in the loop. Saturated, the
    // limit holds I_LIM in the push's direction until OUT comes within
    // I_LIM R_OUT of the output limit, where the source takes over again, so
    // an open output draws nothing. The segment is picked from the last
    // step's OUT.
    if (!out_on) begin
      out_current     = 0.0;
      out_conductance = 0.0;
    end else if (push_up && v_amp - out_pin > I_LIM_SOURCE_A * R_OUT_OHM) begin
      out_current     = I_LIM_SOURCE_A;
      out_conductance = 0.0;
    end else if (push_down && out_pin - v_amp > I_LIM_SINK_A * R_OUT_OHM) begin
      out_current     = -I_LIM_SINK_A;
      out_conductance = 0.0;
    end else begin
      out_current     = v_amp / R_OUT_OHM;
      out_conductance = 1.0 / R_OUT_OHM;
    end

    // lead-off deglitch
    // d(deglitch)/dt = 1 / DEGLITCH_RISE_S while LIM is high
    //                = -1 / DEGLITCH_FALL_S while LIM is low
    // LOFF rises at 1 and falls at 0, so a LIM pulse shorter than the rise
    // leaves it low. EN low or WAKE high empties the timer, as OFF_B does.
    if (!en || wake) begin
      deglitch = 0.0;
      loff     = 1'b0;
    end else begin
      deglitch = lim ? deglitch + STEP_S / DEGLITCH_RISE_S : deglitch - STEP_S / DEGLITCH_FALL_S;
      if (deglitch >= 1.0) begin
        deglitch = 1.0;
        loff     = 1'b1;
      end
      if (deglitch <= 0.0) begin
        deglitch = 0.0;
        loff     = 1'b0;
      end
    end
  end

endmodule
