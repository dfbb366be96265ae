// ------------------------------------------------------------------
// jb_filter_tb.sv  Impulse and two-tone records of the model
// ------------------------------------------------------------------
// Plusargs: +mode=0|1 +trim=0..15 +record=impulse|twotone +out=FILE, and
// +amplitude=V (the impulse's height, or each tone's differential peak),
// +f1=HZ +f2=HZ +start=S +samples=N. The parameters of one corner come
// from jb_filter_params.svh on the include path; the input is set and the
// output read half a sample after each of the model's samples.

`timescale 1ps / 1fs

module jb_filter_tb;

  localparam real PI = 3.14159265358979323846;

  real        inp, inn, outp, outn;
  logic       mode;
  logic [3:0] trim;

  jb_filter_rnm #(
`include "jb_filter_params.svh"
  ) dut (
    .inp  (inp),
    .inn  (inn),
    .mode (mode),
    .trim (trim),
    .outp (outp),
    .outn (outn)
  );

  // ------------------------------------------------------------------
  // settings
  // ------------------------------------------------------------------
  integer     mode_arg, trim_arg, samples, file, n;
  real        amplitude, f1, f2, start, period, t, x;
  reg [8*16-1:0]  record;
  reg [8*256-1:0] out;

  initial begin
    if (!$value$plusargs("mode=%d", mode_arg))        $fatal(1, "jb_filter_tb: +mode= is missing");
    if (!$value$plusargs("trim=%d", trim_arg))        $fatal(1, "jb_filter_tb: +trim= is missing");
    if (!$value$plusargs("record=%s", record))        $fatal(1, "jb_filter_tb: +record= is missing");
    if (!$value$plusargs("out=%s", out))              $fatal(1, "jb_filter_tb: +out= is missing");
    if (!$value$plusargs("amplitude=%e", amplitude))  $fatal(1, "jb_filter_tb: +amplitude= is missing");
    if (!$value$plusargs("samples=%d", samples))      $fatal(1, "jb_filter_tb: +samples= is missing");
    if (!$value$plusargs("f1=%e", f1))                f1 = 0.0;
    if (!$value$plusargs("f2=%e", f2))                f2 = 0.0;
    if (!$value$plusargs("start=%e", start))          start = 0.0;

    mode   = (mode_arg != 0);
    trim   = 4'(trim_arg);
    inp    = dut.VCM;
    inn    = dut.VCM;
    period = 1.0 / dut.SAMPLE_HZ;
    file   = $fopen(out, "w");
    if (file == 0) $fatal(1, "jb_filter_tb: can't write %0s", out);

    #(0.5 * dut.SAMPLE_PS);
    if (record == "impulse") begin
      // one sample of height amplitude, then the response
      inp = dut.VCM + 0.5 * amplitude;
      inn = dut.VCM - 0.5 * amplitude;
      #(dut.SAMPLE_PS);
      inp = dut.VCM;
      inn = dut.VCM;
      for (n = 0; n < samples; n = n + 1) begin
        $fdisplay(file, "%.12e", (outp - outn) / amplitude);
        #(dut.SAMPLE_PS);
      end
    end else if (record == "twotone") begin
      // two tones, a settling time, then exactly samples samples
      for (n = 0; n < $rtoi(start / period) + samples; n = n + 1) begin
        t = $realtime * 1.0e-12;
        x = amplitude * ($sin(2.0 * PI * f1 * t) + $sin(2.0 * PI * f2 * t));
        inp = dut.VCM + 0.5 * x;
        inn = dut.VCM - 0.5 * x;
        if (n >= $rtoi(start / period)) $fdisplay(file, "%.12e", outp - outn);
        #(dut.SAMPLE_PS);
      end
    end else begin
      $fatal(1, "jb_filter_tb: +record=%0s is neither impulse nor twotone", record);
    end
    $fclose(file);
    $display("model_f0_hz = %.9e", dut.f0);
    $display("model_q = %.9e", dut.q);
    $display("model_gain = %.9e", dut.gain);
    $finish;
  end

endmodule
