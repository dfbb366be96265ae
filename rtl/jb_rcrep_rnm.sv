// ------------------------------------------------------------------
// jb_rcrep_rnm.sv  Real-number model of the replica and comparator
// ------------------------------------------------------------------
// The replica of the tuning loop (jb_rcrep) and its comparator (jb_cmp), for
// the SAR's logic bench. The bench sets R, C0, the offset and VDD; they may
// change between conversions.
//
//   R_T   = 2 R
//   C_T   = (0.68 + 0.04 code) C0             code = trial
//   tau   = R_T C_T
//   rst = 1:             vc = 0               (reset switch to vss)
//   rst = 0, chg = 1:    dvc/dt = (VDD - vc) / tau, so over a time dt
//                        vc -> VDD + (vc - VDD) exp(-dt / tau)
//   rst = 0, chg = 0:    vc holds
//   vth   = VDD (1 - exp(-pi/2))              (the threshold divider)
//   at stb's rising edge: cmp = (vc + vos > vth), CMP_DELAY_PS later
// cmp then holds until the next strobe (the comparator's SR latch). vc is
// brought up to date at every change of rst, chg, trial or stb, with the
// state that held since the last change, so a code that moves while C_T
// charges changes tau from then on (its charge sharing is not modelled).
// An unknown rst, chg or trial makes vc unknown (a flag), and a strobe of
// an unknown vc, or an unknown strobe, drives cmp to x.

`timescale 1ps / 1fs

module jb_rcrep_rnm #(
  parameter real CMP_DELAY_PS = 1000.0   // strobe to cmp: the comparator and its latch resolve
) (
  input  real        r_ohm,   // the filter's unit R (R_T = 2 R), Ohm
  input  real        c0_f,    // the filter bank's unit C0, F
  input  real        vos_v,   // comparator offset, input-referred, V
  input  real        vdd_v,   // supply, V
  input  logic       rst,
  input  logic       chg,
  input  logic       stb,
  input  logic [3:0] trial,
  output logic       cmp,
  output real        vc       // the replica's top plate, V (for the bench)
);

  localparam real PI = 3.14159265358979323846;

  real  t_last;               // time of the last update, ps
  logic rst_was, chg_was;     // the state that held since t_last
  logic [3:0] code_was;
  logic known;                // vc is known

  initial begin
    vc       = 0.0;
    t_last   = 0.0;
    rst_was  = 1'bx;
    chg_was  = 1'bx;
    code_was = 4'bx;
    known    = 1'b0;
    cmp      = 1'bx;          // the SR latch powers up in either state
  end

  function automatic real c_t(input logic [3:0] code);
    return (0.68 + 0.04 * code) * c0_f;
  endfunction

  // vc at now, from the state that held since t_last
  task automatic advance();
    real dt_s, tau_s;
    dt_s = ($realtime - t_last) * 1.0e-12;
    if ($isunknown(rst_was) || ($isunknown(chg_was) && rst_was !== 1'b1) ||
        ($isunknown(code_was) && rst_was !== 1'b1 && chg_was === 1'b1)) begin
      known = 1'b0;
    end else if (rst_was) begin
      vc    = 0.0;
      known = 1'b1;
    end else if (chg_was && dt_s > 0.0) begin
      tau_s = 2.0 * r_ohm * c_t(code_was);
      vc    = vdd_v + (vc - vdd_v) * $exp(-dt_s / tau_s);
    end
    t_last = $realtime;
  endtask

  always @(rst or chg or trial or stb) begin
    advance();
    rst_was  = rst;
    chg_was  = chg;
    code_was = trial;
  end

  // the strobe: compare at the rising edge, drive the latch's output later
  real vth;
  logic decision;
  always @(posedge stb) begin
    advance();
    vth = vdd_v * (1.0 - $exp(-PI / 2.0));
    if (!known || $isunknown(stb)) decision = 1'bx;
    else                            decision = (vc + vos_v > vth);
    cmp <= #(CMP_DELAY_PS) decision;
  end

endmodule
