// ----------------------------------------------------------------------------
// tb_fault.sv    model with OUT shorted, open or loaded
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`include "ambrel_params.svh"

module tb_fault;

  localparam real STEP_S      = 10.0e-9;
  localparam real R_SHORT_OHM = 1.0;
  localparam real R_LOAD_OHM  = 100.0e3;
  localparam real R_HEAVY_OHM = 10.0e3;
  localparam real C_LOAD_F    = 10.0e-12;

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

  // load beside 10 pF: mid (100 kOhm to mid-rail), heavy (10 kOhm), open,
  // vss or vdd (1 Ohm)
  string load;
  real   load_conductance;
  real   load_far_v;
  real   drawn;

  real   offset_v;
  real   offset_at_s;
  real   offset_until_s;
  real   en_low_at_s;
  real   stop_at_s;
  string wave_path;
  int    wave;

  ambrel #(.STEP_S(STEP_S), `AMBREL_PARAMS) dut (.ripple_pp(0.0), .*);

  initial begin
    if (!$value$plusargs("load=%s", load))                 $fatal(1, "tb_fault: no +load");
    if (!$value$plusargs("offset=%f", offset_v))           $fatal(1, "tb_fault: no +offset");
    if (!$value$plusargs("offset_at=%f", offset_at_s))     $fatal(1, "tb_fault: no +offset_at");
    if (!$value$plusargs("offset_until=%f", offset_until_s)) $fatal(1, "tb_fault: no +offset_until");
    if (!$value$plusargs("stop_at=%f", stop_at_s))         $fatal(1, "tb_fault: no +stop_at");
    if (!$value$plusargs("wave=%s", wave_path))            $fatal(1, "tb_fault: no +wave");
    if (!$value$plusargs("en_low_at=%f", en_low_at_s))     en_low_at_s = 2.0 * stop_at_s;
    wave = $fopen(wave_path, "w");
    if (wave == 0) $fatal(1, "tb_fault: cannot write %s", wave_path);

    vdd33   = dut.VDD33_V;
    ref_in  = vdd33 / 2.0;
    cms     = vdd33 / 2.0;
    out_pin = vdd33 / 2.0;

    // Icarus cannot take a case on a string, hence the chain.
    if (load == "mid") begin
      load_conductance = 1.0 / R_LOAD_OHM;
      load_far_v       = vdd33 / 2.0;
    end else if (load == "heavy") begin
      load_conductance = 1.0 / R_HEAVY_OHM;
      load_far_v       = vdd33 / 2.0;
    end else if (load == "open") begin
      load_conductance = 0.0;
      load_far_v       = 0.0;
    end else if (load == "vss") begin
      load_conductance = 1.0 / R_SHORT_OHM;
      load_far_v       = 0.0;
    end else if (load == "vdd") begin
      load_conductance = 1.0 / R_SHORT_OHM;
      load_far_v       = vdd33;
    end else
      $fatal(1, "tb_fault: unknown load %s", load);
    en = 1'b1;
  end

  // one model step: EN and the CMS offset, then the OUT node
  always begin
    real now_s;
    #(STEP_S * 1.0e9 / 2.0) tick = 1'b1;
    #(STEP_S * 1.0e9 / 2.0) tick = 1'b0;
    now_s = $realtime * 1.0e-9;

    if (now_s >= en_low_at_s) en = 1'b0;
    cms = vdd33 / 2.0 + (now_s >= offset_at_s && now_s < offset_until_s ? offset_v : 0.0);

    // OUT by backward Euler, and the current that the driver puts into it
    out_pin = (out_current + C_LOAD_F / STEP_S * out_pin + load_conductance * load_far_v)
            / (out_conductance + C_LOAD_F / STEP_S + load_conductance);
    drawn   = out_current - out_conductance * out_pin;

    $fwrite(wave, "%.9e %.9e %.9e %0d %0d %0d\n", now_s, out_pin, drawn, lim, loff, wake);

    if (now_s >= stop_at_s) begin
      $fclose(wave);
      $finish;
    end
  end

endmodule
