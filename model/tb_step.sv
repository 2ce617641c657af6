// ----------------------------------------------------------------------------
// tb_step.sv    model on a CMS step at gain -40
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`include "ambrel_params.svh"

module tb_step;

  localparam real STEP_S      = 10.0e-9;
  localparam real EDGE_S      = 100.0e-9;
  localparam real R_LOAD_OHM  = 100.0e3;
  localparam real C_LOAD_F    = 10.0e-12;
  localparam int  WRITE_EVERY = 10;

  logic  tick = 1'b0;
  logic  en   = 1'b0;
  logic  g40  = 1'b1;
  real   vdd33;
  real   cms;
  real   ref_in;
  real   out_pin;
  real   out_current;
  real   out_conductance;
  real   out_ripple_pp;
  logic  out_on;
  logic  lim;
  logic  loff;
  logic  wake;

  real   cms_step_v;
  real   step_at_s;
  real   stop_at_s;
  string wave_path;
  int    wave;

  ambrel #(.STEP_S(STEP_S), `AMBREL_PARAMS) dut (.ripple_pp(0.0), .*);

  initial begin
    if (!$value$plusargs("cms_step=%f", cms_step_v)) $fatal(1, "tb_step: no +cms_step");
    if (!$value$plusargs("step_at=%f", step_at_s))   $fatal(1, "tb_step: no +step_at");
    if (!$value$plusargs("stop_at=%f", stop_at_s))   $fatal(1, "tb_step: no +stop_at");
    if (!$value$plusargs("wave=%s", wave_path))      $fatal(1, "tb_step: no +wave");
    wave = $fopen(wave_path, "w");
    if (wave == 0) $fatal(1, "tb_step: cannot write %s", wave_path);

    vdd33   = dut.VDD33_V;
    ref_in  = vdd33 / 2.0;
    cms     = vdd33 / 2.0;
    out_pin = vdd33 / 2.0;
    en      = 1'b1;
  end

  // one model step: CMS source with a linear edge, then the OUT node
  always begin
    real now_s;
    #(STEP_S * 1.0e9 / 2.0) tick = 1'b1;
    #(STEP_S * 1.0e9 / 2.0) tick = 1'b0;
    now_s = $realtime * 1.0e-9;

    if (now_s <= step_at_s)               cms = vdd33 / 2.0;
    else if (now_s >= step_at_s + EDGE_S) cms = vdd33 / 2.0 + cms_step_v;
    else                                  cms = vdd33 / 2.0 + cms_step_v * (now_s - step_at_s) / EDGE_S;

    // OUT: the amplifier's Norton source into 10 pF and 100 kOhm to
    // mid-rail, by backward Euler
    out_pin = (out_current + C_LOAD_F / STEP_S * out_pin + vdd33 / 2.0 / R_LOAD_OHM)
            / (out_conductance + C_LOAD_F / STEP_S + 1.0 / R_LOAD_OHM);

    if ($rtoi(now_s / STEP_S + 0.5) % WRITE_EVERY == 0)
      $fwrite(wave, "%.9e %.9e\n", now_s, out_pin);

    if (now_s >= stop_at_s) begin
      $fclose(wave);
      $finish;
    end
  end

endmodule
