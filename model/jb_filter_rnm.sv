// ------------------------------------------------------------------
// jb_filter_rnm.sv  Real-number model of the jacbiquad low-pass
// ------------------------------------------------------------------
// A bilinear biquad sampled at SAMPLE_HZ (1 GHz: 50 samples a period at
// 20 MHz), prewarped at f0. Gain, f0 and Q follow from the Tow-Thomas
// network and the two OTAs' gains into their loads. The defaults are the
// typical corner's, from the model bench at tt; the bench writes each
// corner's overrides. The output stage adds a third-order term and clips
// at the swing limit. The input common mode is not modelled.

`timescale 1ps / 1fs

module jb_filter_rnm #(
  parameter real SAMPLE_HZ       = 1.0e9,

  // network a side, Ohm; R_SOURCE is the driver's, in series with R_IN
  parameter real R_SOURCE        = 50.0,
  parameter real R_IN            = 3280.0,
  parameter real R_Q             = 2355.0,
  parameter real R_2             = 3330.0,
  parameter real R_3             = 3330.0,

  // integrating capacitance a side, F: fixed part and trim bits 0..3
  parameter real C1_FIXED_WIDE   = 1.862e-12,
  parameter real C1_BIT0_WIDE    = 9.415e-14,
  parameter real C1_BIT1_WIDE    = 1.927e-13,
  parameter real C1_BIT2_WIDE    = 3.853e-13,
  parameter real C1_BIT3_WIDE    = 7.702e-13,
  parameter real C2_FIXED_WIDE   = 1.862e-12,
  parameter real C2_BIT0_WIDE    = 9.415e-14,
  parameter real C2_BIT1_WIDE    = 1.927e-13,
  parameter real C2_BIT2_WIDE    = 3.853e-13,
  parameter real C2_BIT3_WIDE    = 7.702e-13,
  parameter real C1_FIXED_NARROW = 3.626e-12,
  parameter real C1_BIT0_NARROW  = 1.875e-13,
  parameter real C1_BIT1_NARROW  = 3.838e-13,
  parameter real C1_BIT2_NARROW  = 7.676e-13,
  parameter real C1_BIT3_NARROW  = 1.535e-12,
  parameter real C2_FIXED_NARROW = 3.626e-12,
  parameter real C2_BIT0_NARROW  = 1.875e-13,
  parameter real C2_BIT1_NARROW  = 3.838e-13,
  parameter real C2_BIT2_NARROW  = 7.676e-13,
  parameter real C2_BIT3_NARROW  = 1.535e-12,

  // each virtual-ground node to AC ground, its wiring and bank parasitics and the OTA's input:
  // capacitance (F) and conductance (S) at the mode's cutoff
  parameter real CVG1_WIDE       = 1.511e-12,
  parameter real GVG1_WIDE       = 2.787e-05,
  parameter real CVG2_WIDE       = 1.506e-12,
  parameter real GVG2_WIDE       = 2.774e-05,
  parameter real CVG1_NARROW     = 2.171e-12,
  parameter real GVG1_NARROW     = 1.549e-05,
  parameter real CVG2_NARROW     = 2.167e-12,
  parameter real GVG2_NARROW     = 1.535e-05,

  // each OTA into its load, A(s) = A0 / (1 + 2 zeta s/wn + (s/wn)^2): A0 (V/V), fn = wn/2pi (Hz), zeta
  parameter real A1_GAIN_WIDE    = 280.3,
  parameter real A1_FN_WIDE      = 1.887e+07,
  parameter real A1_ZETA_WIDE    = 2.212,
  parameter real A2_GAIN_WIDE    = 424.9,
  parameter real A2_FN_WIDE      = 1.271e+07,
  parameter real A2_ZETA_WIDE    = 1.627,
  parameter real A1_GAIN_NARROW  = 204.1,
  parameter real A1_FN_NARROW    = 1.122e+07,
  parameter real A1_ZETA_NARROW  = 1.973,
  parameter real A2_GAIN_NARROW  = 339.0,
  parameter real A2_FN_NARROW    = 7.611e+06,
  parameter real A2_ZETA_NARROW  = 1.478,

  // output: differential swing limit (V peak), third-order coefficient (1/V^2), common mode (V)
  parameter real SWING_WIDE      = 1.499,
  parameter real SWING_NARROW    = 1.431,
  parameter real K3_WIDE         = -2.750e-04,
  parameter real K3_NARROW       = -3.650e-04,
  parameter real VCM             = 0.9
) (
  input  real        inp,
  input  real        inn,
  input  logic       mode,
  input  logic [3:0] trim,
  output real        outp,
  output real        outn
);

  localparam real PI        = 3.14159265358979323846;
  localparam real SAMPLE_PS = 1.0e12 / SAMPLE_HZ;

  // ------------------------------------------------------------------
  // the biquad's parameters at a mode and code
  // ------------------------------------------------------------------
  real gain, f0, q, swing, k3;

  function automatic real bank(input real fixed, bit0, bit1, bit2, bit3, input logic [3:0] code);
    return fixed + (code[0] ? bit0 : 0.0) + (code[1] ? bit1 : 0.0) + (code[2] ? bit2 : 0.0) + (code[3] ? bit3 : 0.0);
  endfunction

  // 1/A(jf) = (1 - (f/fn)^2 + j 2 zeta f/fn) / A0
  task automatic inverse_gain(input real a0, fn, zeta, f, output real re, output real im);
    re = (1.0 - (f / fn) ** 2) / a0;
    im = 2.0 * zeta * f / fn / a0;
  endtask

  // Each integrator's feedback admittance grows by every admittance at its input over A,
  //   Y1 = G_Q + sC1 + (G_IN + G_3 + G_Q + GVG1 + s(C1 + CVG1)) / A1,
  //   Y2 = sC2 + (G_2 + GVG2 + s(C2 + CVG2)) / A2,
  // and H(s) = G_IN G_2 / D(s) with D = Y1 Y2 + G_2 G_3 (G_IN takes in the source).
  real g_in, g_q, g_2, g_3, c1, c2, cvg1, gvg1, cvg2, gvg2;
  real a1_gain, a1_fn, a1_zeta, a2_gain, a2_fn, a2_zeta;

  task automatic network(input real f, output real re, output real im);
    real w, r1, i1, r2, i2, t1r, t1i, t2r, t2i, y1r, y1i, y2r, y2i;
    w = 2.0 * PI * f;
    inverse_gain(a1_gain, a1_fn, a1_zeta, f, r1, i1);
    inverse_gain(a2_gain, a2_fn, a2_zeta, f, r2, i2);
    t1r = g_in + g_3 + g_q + gvg1;
    t1i = w * (c1 + cvg1);
    t2r = g_2 + gvg2;
    t2i = w * (c2 + cvg2);
    y1r = g_q + t1r * r1 - t1i * i1;
    y1i = w * c1 + t1r * i1 + t1i * r1;
    y2r = t2r * r2 - t2i * i2;
    y2i = w * c2 + t2r * i2 + t2i * r2;
    re  = y1r * y2r - y1i * y2i + g_2 * g_3;
    im  = y1r * y2i + y1i * y2r;
  endtask

  // The biquad K / (1 - (f/f0)^2 + j f/(Q f0)) that equals H at DC and at its own cutoff fc:
  // D(jfc)/D(0) = 1 - (fc/f0)^2 + j fc/(Q f0). fc moves with f0 and Q: a few passes.
  task automatic biquad(input logic wide, input logic [3:0] code);
    real d0, unused, dr, di, fc, x;
    g_in = 1.0 / (R_SOURCE + R_IN);
    g_q  = 1.0 / R_Q;
    g_2  = 1.0 / R_2;
    g_3  = 1.0 / R_3;
    if (wide) begin
      c1 = bank(C1_FIXED_WIDE, C1_BIT0_WIDE, C1_BIT1_WIDE, C1_BIT2_WIDE, C1_BIT3_WIDE, code);
      c2 = bank(C2_FIXED_WIDE, C2_BIT0_WIDE, C2_BIT1_WIDE, C2_BIT2_WIDE, C2_BIT3_WIDE, code);
      cvg1 = CVG1_WIDE;         gvg1 = GVG1_WIDE;
      cvg2 = CVG2_WIDE;         gvg2 = GVG2_WIDE;
      a1_gain = A1_GAIN_WIDE;   a1_fn = A1_FN_WIDE;       a1_zeta = A1_ZETA_WIDE;
      a2_gain = A2_GAIN_WIDE;   a2_fn = A2_FN_WIDE;       a2_zeta = A2_ZETA_WIDE;
      swing = SWING_WIDE;
      k3 = K3_WIDE;
    end else begin
      c1 = bank(C1_FIXED_NARROW, C1_BIT0_NARROW, C1_BIT1_NARROW, C1_BIT2_NARROW, C1_BIT3_NARROW, code);
      c2 = bank(C2_FIXED_NARROW, C2_BIT0_NARROW, C2_BIT1_NARROW, C2_BIT2_NARROW, C2_BIT3_NARROW, code);
      cvg1 = CVG1_NARROW;       gvg1 = GVG1_NARROW;
      cvg2 = CVG2_NARROW;       gvg2 = GVG2_NARROW;
      a1_gain = A1_GAIN_NARROW; a1_fn = A1_FN_NARROW;     a1_zeta = A1_ZETA_NARROW;
      a2_gain = A2_GAIN_NARROW; a2_fn = A2_FN_NARROW;     a2_zeta = A2_ZETA_NARROW;
      swing = SWING_NARROW;
      k3 = K3_NARROW;
    end

    network(0.0, d0, unused);
    gain = g_in * g_2 / d0;

    // ideal network, then matched at fc
    fc = 1.0 / (2.0 * PI * $sqrt(R_2 * R_3 * c1 * c2));
    repeat (8) begin
      network(fc, dr, di);
      f0 = fc / $sqrt(1.0 - dr / d0);
      q  = fc / (f0 * di / d0);
      x  = 1.0 - 0.5 / (q * q);
      fc = f0 * $sqrt(x + $sqrt(x * x + 1.0));
    end
  endtask

  // ------------------------------------------------------------------
  // bilinear biquad, prewarped at f0 (direct form I)
  // ------------------------------------------------------------------
  real b0, b1, b2, a1, a2;
  real x1, x2, y1, y2;

  task automatic coefficients();
    real k, norm;
    k    = $tan(PI * f0 / SAMPLE_HZ);
    norm = 1.0 / (1.0 + k / q + k * k);
    b0   = gain * k * k * norm;
    b1   = 2.0 * b0;
    b2   = b0;
    a1   = 2.0 * (k * k - 1.0) * norm;
    a2   = (1.0 - k / q + k * k) * norm;
  endtask

  logic       mode_used;
  logic [3:0] trim_used;
  logic       known;
  real        x, y, v;

  initial begin
    x1 = 0.0; x2 = 0.0; y1 = 0.0; y2 = 0.0;
    outp = VCM;
    outn = VCM;
    known = 1'b0;
  end

  // ------------------------------------------------------------------
  // one sample
  // ------------------------------------------------------------------
  // A mode or trim that is unknown holds the output at VCM. A change of either recomputes the
  // coefficients and keeps the state; the switching transient is not modelled. Each pin is
  // tested on its own, since Icarus 13 reads $isunknown of a concatenation as unknown.
  always #(SAMPLE_PS) begin
    if ($isunknown(mode) || $isunknown(trim)) begin
      known = 1'b0;
      outp  = VCM;
      outn  = VCM;
    end else begin
      if (!known || mode !== mode_used || trim !== trim_used) begin
        mode_used = mode;
        trim_used = trim;
        known     = 1'b1;
        biquad(mode, trim);
        coefficients();
      end
      x  = inp - inn;
      y  = b0 * x + b1 * x1 + b2 * x2 - a1 * y1 - a2 * y2;
      x2 = x1;  x1 = x;
      y2 = y1;  y1 = y;

      // output stage
      v = y + k3 * y * y * y;
      if (v > swing) v = swing;
      if (v < -swing) v = -swing;
      outp = VCM + 0.5 * v;
      outn = VCM - 0.5 * v;
    end
  end

endmodule
