// ----------------------------------------------------------------------------
// tb_ecg.sv    one second of ECG common mode in the right-leg loop
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`include "ambrel_params.svh"

module tb_ecg;

  localparam real STEP_S        = 50.0e-9;
  localparam real STOP_S        = 1.0;
  localparam real WRITE_S       = 20.0e-6;
  localparam real PI            = 3.14159265358979;

  // electrode, cable, body and mains
  localparam real C_CABLE       = 10.0e-12;
  localparam real R_ELECTRODE   = 51.0e3;
  localparam real C_ELECTRODE   = 47.0e-9;
  localparam real C_BODY        = 220.0e-12;
  localparam real C_MAINS       = 2.0e-12;
  localparam real MAINS_PEAK_V  = 230.0 * 1.41421356;
  localparam real MAINS_HZ      = 50.0;

  // baseline wander in the front end's common-mode sense
  localparam real WANDER_PEAK_V = 30.0e-3;
  localparam real WANDER_HZ     = 0.5;

  // battery droop and the 20 MHz square on VDD33
  localparam real VDD_START_V   = 3.3;
  localparam real VDD_DROOP_V   = 0.05;
  localparam real RIPPLE_PP_V   = 0.1;

  logic tick = 1'b0;
  logic en   = 1'b0;
  logic g40  = 1'b1;
  real  vdd33;
  real  mains, mains_before;
  real  cms, ref_in;
  real  out_pin, out_before;
  real  out_current, out_conductance, out_ripple_pp;
  logic out_on, lim, loff, wake;

  // body driven by OUT, the electrode's skin side, and a passive body on an
  // electrode at mid-rail
  real  body, body_before, skin, skin_before, body_passive, mid, mid_before;

  // skin contact, open from off_at to back_at
  real  off_at_s, back_at_s;
  logic contact;

  // OUT and the skin side by backward Euler
  real  a11, a12, a21, a22, b1, b2, det;

  real  out_low, out_high;
  real  out_off_low, out_off_high, body_off_low, body_off_high;
  real  limited_s;
  real  now_s;
  logic lim_before, loff_before;
  int   wave;
  int   levels;
  int   steps;
  int   write_every;

  ambrel #(.STEP_S(STEP_S), `AMBREL_PARAMS) dut (.ripple_pp(RIPPLE_PP_V), .*);

  initial begin
    string wave_path, levels_path;
    if (!$value$plusargs("wave=%s", wave_path))     $fatal(1, "tb_ecg: no +wave");
    if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "tb_ecg: no +levels");
    if (!$value$plusargs("off_at=%f", off_at_s))    $fatal(1, "tb_ecg: no +off_at");
    if (!$value$plusargs("back_at=%f", back_at_s))  $fatal(1, "tb_ecg: no +back_at");
    if (!(0.0 < off_at_s && off_at_s < back_at_s && back_at_s < STOP_S))
      $fatal(1, "tb_ecg: the electrode must come off and back inside the run");
    wave = $fopen(wave_path, "w");
    if (wave == 0) $fatal(1, "tb_ecg: cannot write %s", wave_path);
    levels = $fopen(levels_path, "w");
    if (levels == 0) $fatal(1, "tb_ecg: cannot write %s", levels_path);

    vdd33         = VDD_START_V;
    ref_in        = vdd33 / 2.0;
    mains         = 0.0;
    body          = vdd33 / 2.0;
    skin          = body;
    body_passive  = vdd33 / 2.0;
    mid           = vdd33 / 2.0;
    out_pin       = vdd33 / 2.0;
    cms           = body;
    out_low       = vdd33;
    out_high      = 0.0;
    out_off_low   = vdd33;
    out_off_high  = 0.0;
    body_off_low  = body;
    body_off_high = body;
    limited_s     = 0.0;
    steps         = 0;
    write_every   = $rtoi(WRITE_S / STEP_S + 0.5);
    en            = 1'b1;
  end

  always begin
    #(STEP_S * 1.0e9 / 2.0) tick = 1'b1;
    #(STEP_S * 1.0e9 / 2.0) tick = 1'b0;
    steps = steps + 1;
    now_s = steps * STEP_S;

    // supply and mains
    mains_before = mains;
    mid_before   = mid;
    vdd33        = VDD_START_V - VDD_DROOP_V * now_s / STOP_S;
    mid          = vdd33 / 2.0;
    ref_in       = mid;
    mains        = MAINS_PEAK_V * $sin(2.0 * PI * MAINS_HZ * now_s);
    contact      = now_s < off_at_s || now_s >= back_at_s;

    // OUT: the amplifier's Norton source, the cable and the electrode
    // skin side: the electrode, and in contact the body's 220 pF to VSS and
    // 2 pF to mains
    // The electrode keeps its charge while the contact is open, so at the
    // return the body jumps to the skin side's voltage.
    out_before  = out_pin;
    skin_before = skin;
    body_before = body;
    a11 = out_conductance + C_CABLE / STEP_S + 1.0 / R_ELECTRODE + C_ELECTRODE / STEP_S;
    a12 = -(1.0 / R_ELECTRODE + C_ELECTRODE / STEP_S);
    a21 = a12;
    a22 = 1.0 / R_ELECTRODE + C_ELECTRODE / STEP_S;
    b1  = out_current + C_CABLE / STEP_S * out_before
        + C_ELECTRODE / STEP_S * (out_before - skin_before);
    b2  = -C_ELECTRODE / STEP_S * (out_before - skin_before);
    if (contact) begin
      a22 = a22 + (C_BODY + C_MAINS) / STEP_S;
      b2  = b2 + (C_BODY + C_MAINS) / STEP_S * body_before + C_MAINS / STEP_S * (mains - mains_before);
    end
    det     = a11 * a22 - a12 * a21;
    out_pin = (b1 * a22 - a12 * b2) / det;
    skin    = (a11 * b2 - a21 * b1) / det;

    // body off the electrode: its capacitors alone
    if (contact) body = skin;
    else         body = body_before + C_MAINS / (C_BODY + C_MAINS) * (mains - mains_before);

    body_passive = ((C_BODY + C_MAINS) / STEP_S * body_passive + C_MAINS / STEP_S * (mains - mains_before)
                    + (1.0 / R_ELECTRODE + C_ELECTRODE / STEP_S) * mid
                    - C_ELECTRODE / STEP_S * (mid_before - body_passive))
                 / ((C_BODY + C_MAINS) / STEP_S + 1.0 / R_ELECTRODE + C_ELECTRODE / STEP_S);

    // front end: the body's common mode with the wander, as a unity buffer
    cms = body + WANDER_PEAK_V * $sin(2.0 * PI * WANDER_HZ * now_s);

    // output range with the ripple's band, after the wake-up and before the
    // electrode comes off
    if (out_on && !wake && now_s < off_at_s) begin
      if (out_pin - out_ripple_pp / 2.0 < out_low)  out_low  = out_pin - out_ripple_pp / 2.0;
      if (out_pin + out_ripple_pp / 2.0 > out_high) out_high = out_pin + out_ripple_pp / 2.0;
      if (lim) limited_s = limited_s + STEP_S;
    end

    // OUT and the body while off
    if (!contact) begin
      if (out_pin < out_off_low)  out_off_low   = out_pin;
      if (out_pin > out_off_high) out_off_high  = out_pin;
      if (body < body_off_low)    body_off_low  = body;
      if (body > body_off_high)   body_off_high = body;
    end

    // LIM and LOFF at the first step, at every change and at the end
    if (steps == 1 || lim !== lim_before || loff !== loff_before || now_s >= STOP_S)
      $fwrite(levels, "%.9e %0d %0d\n", now_s, lim, loff);
    lim_before  = lim;
    loff_before = loff;

    if (steps % write_every == 0)
      $fwrite(wave, "%.9e %.9e %.9e %.9e %.9e %0d %0d\n",
              now_s, vdd33, out_pin, body, body_passive, lim, loff);

    if (now_s >= STOP_S) begin
      $display("out_low_v = %.6f", out_low);
      $display("out_high_v = %.6f", out_high);
      $display("out_ripple_mvpp = %.4f", out_ripple_pp * 1.0e3);
      $display("limited_ms = %.4f", limited_s * 1.0e3);
      $display("out_off_low_v = %.6f", out_off_low);
      $display("out_off_high_v = %.6f", out_off_high);
      $display("body_off_low_v = %.6f", body_off_low);
      $display("body_off_high_v = %.6f", body_off_high);
      $fclose(wave);
      $fclose(levels);
      $finish;
    end
  end

endmodule
