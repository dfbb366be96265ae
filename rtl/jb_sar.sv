// ------------------------------------------------------------------
// jb_sar.sv  Successive-approximation register of the RC tuning loop
// ------------------------------------------------------------------
// Four SAR steps, MSB first, on a trial code of its own that drives the
// replica (jb_rcrep); the filter's trim register loads the result once, at
// done. Synthesised to sky130_fd_sc_hd by tools/sar_netlist.py.
//
// Timing (T = 25 ns, clk 40 MHz). E0 is the clk rising edge at which a
// conversion starts, En the n-th rising edge after it, En.5 the falling edge
// half a period later; "period n" runs from En to En+1.
//   period 0, 1   preparation: rst = 1, trial = 1000, chg = 1 (the threshold
//                 divider settles)
//   step k = 0..3 (bit 3-k):
//     E(2+2k)     rst falls: the replica charges through R_T (window opens)
//     E(2.5+2k)   S is set (wclk low, so stb stays 0)
//     E(3+2k)     stb rises: the comparator evaluates (window closes: T);
//                 R is set (wclk high, so rst stays 0)
//     E(3.5+2k)   stb falls, rst rises (C_T reset); the decision cmp is
//                 written into trial bit 3-k and bit 2-k is set to 1, so
//                 the next trial code settles while C_T is reset
//   E10           trim loads the result, done rises, chg falls, trial shows
//                 1000 again, rst stays 1 (wclk has no pulse at E10)
// rst and stb are each one 2-input gate after the window clock wclk, so the
// window T is set by two like paths from clk (tools/sar_netlist.py maps them
// to and2b_1 and and2_2, whose delays match; see there):
//   rst = ~wclk & R   (R = ~w_q: 0 in window periods 2, 4, 6, 8; it moves
//                      only while wclk is high, when rst is 0 anyway)
//   stb =  wclk & S   (S: 1 in periods 3, 5, 7, 9; it moves only while wclk
//                      is low, when stb is 0 anyway)
//
// Storage, for a small transistor-level netlist (each flop of the kit is 24 to
// 32 transistors, a latch 18 or 20): a flop where a state feeds itself across
// a period, else a latch.
//   L latches, open while gclk is low and shut over its high half (they move
//   just after a falling edge and hold across the rising one): ew_l, s_q (S)
//   and sar[0]; sar[3:1] open only in the low half in which they are written
//   (their gates sg = ~gclk & write).
//   H latches, open in a high half of gclk: trim_q and v_q, on the load
//   pulse ld; rs1 is a latch opened by c1.
//   Flops on gclk: c1, c2, busy, w_q; on jclk = gclk & ~S: the sequencer j.
// S and w_q make a toggle: w_q takes ~S & ew_l at each rising edge and S takes
// w_q in the low half after, so R = ~w_q alternates through the steps and is
// 1 while ew_l is 0 (preparation, E10, idle).
//
// Sequencer: j is a 3-bit Johnson counter, cleared at a start, that advances
// at the rising edges after the periods in which R = 1 (0, 1, 3, 5, 7; jclk
// has no pulse after the window periods, nor at E10, where S is 1):
//   j = 000 in period 0, 001 in 1, 011 in 2-3, 111 in 4-5, 110 in 6-7,
//   100 in 8-9; each state is one 2-input decode.
// Decisions: sar[3:1] are written in the low half of the decision periods
// 3, 5, 7 (sar[3] takes cmp in period 3, sar[2] is set to 1 there and takes
// cmp in 5, sar[1] is set in 5 and takes cmp in 7); sar[0] is a plain L latch
// whose input is 1 in periods 7 and 8 and cmp in period 9. A start writes
// 1000. A latch written in a low half passes cmp from the falling edge on;
// cmp holds from a strobe to the next one, so the trial bit moves once, at
// the falling edge, as a flop's would. trim_q loads sar in the high half of
// E10 (ld = gclk & S & ~ew_l: S is 1 and ew_l 0 only there), when no sar
// latch is open.
//
// Starts: rst_n low resets everything at once (asynchronously). c1 is the
// synchroniser of c1_d = cal | ~rs1 and c2 is c1 one period late; a start is
// auto & c1 & ~c2, acted on at the next rising edge (E0). After the release
// rs1 is 0, so c1 rises at the first gclk edge as if cal had risen, and sets
// rs1, which only rst_n clears: the conversion starts at the second edge (the
// third if c1 missed the first edge, which may come right after the release),
// so done comes within 12 periods of rst_n's rise. c1 is one synchroniser
// stage: a metastable c1 has the period up to the next rising edge to settle
// before a flop or a shutting L latch reads it (the L latches, open in the low
// half, follow start until then). Every other flop and latch is released at once and safely:
// at the first edge its input equals its reset value (j, which has no reset,
// is read only after a start has cleared it, and the L latches without reset
// are open, so they follow their inputs, while rst_n holds gclk low). From
// then on a rising edge of cal starts a conversion one to two periods later,
// and restarts a running one from the MSB. cal must stay high, and low, two
// periods at least to be seen; a cal held high through reset is no rising
// edge (c1 rises once, for the reset's own start). Both starts need auto = 1.
// With auto = 0 no conversion starts, trim = tin and done = 0 (a conversion
// running when auto falls ends unseen: auto is a mode pin).
//
// Power: every flop and latch is clocked by gclk = clk & en_l (or by a gate of
// it), with en_l a latch that is transparent while clk is low (so gclk has no
// glitch) and reset by rst_n. The enable is on while the reset start, the cal
// synchroniser or a conversion needs a clock edge; after done the clock stops
// at the falling edge E10.5 and no flop's or latch's clock pin moves until
// cal or rst_n moves. Raw cal enters the enable (cal != c1): it is
// asynchronous, and the latch, not a flop, meets it, as it must to wake a
// stopped clock. The window clock wclk = gclk & ew_l has its latch on gclk,
// enabled for the pulses at E2..E9 only (tools/sar_netlist.py makes wclk one
// and3 on clk, en_l and ew_l, so its edges are clk's). Idle, clk still moves
// the first latch's clock inverters and one input of each AND on clk (gclk's,
// wclk's): their charge is the SAR's dynamic share of the loop's idle current.
//
// Reset: with rst_n low, gclk = wclk = ld = jclk = 0 whatever clk does (en_l
// is reset), and every output is a reset flop or latch through gates whose
// other inputs are reset states, latches held at 0 by them, or auto, so it is
// known: rst = 1 and stb = 0 (wclk is 0); done = auto & v_q & ~busy is 0 even
// with auto unknown; trial is 1000 whatever sar holds (busy is 0); trim =
// auto ? trim_q : tin is trim_q (1000) with auto = 1 and tin with auto = 0,
// and is known whenever auto is, and tin too when auto = 0.

module jb_sar (
  input  logic       clk,     // 40 MHz reference clock
  input  logic       rst_n,   // asynchronous reset, low active
  input  logic       cal,     // a rising edge starts a calibration
  // the port list is fixed; `auto` is a C++ word, not a SystemVerilog one: the
  // linter's SYMRSVDWORD (about the C++ it would write) is waived for it alone
  /* verilator lint_off SYMRSVDWORD */
  input  logic       auto,    // 1: the loop sets trim; 0: trim = tin
  /* verilator lint_on SYMRSVDWORD */
  input  logic [3:0] tin,     // manual trim code
  input  logic       cmp,     // comparator: 1 when vc > vth (tau too small: keep the bit)
  output logic       rst,     // replica reset switch, high = reset
  output logic       chg,     // replica charge switch, high during a conversion
  output logic       stb,     // comparator strobe, high = evaluate
  output logic [3:0] trial,   // replica's trial code
  output logic [3:0] trim,    // filter's trim code
  output logic       done     // the last conversion has ended
);

  // Latches are written with nonblocking assignments, as flops are: in a zero-delay
  // simulation a latch that an edge opens then moves after every gate and latch that
  // the same edge shuts has seen the edge, as the cells' latch delay makes it do in
  // the circuit (with blocking ones the trim latches, shut by ld at E10.5, would read
  // sar[0], opened by the same edge). The linter's COMBDLY, which asks for blocking
  // assignments in always_latch, is waived for this module's latches alone.
  /* verilator lint_off COMBDLY */

  // ------------------------------------------------------------------
  // clocks: a latch transparent while its clock is low, reset by rst_n, then AND
  // ------------------------------------------------------------------
  logic en, ew;               // enables (ew from flops, en also from raw cal)
  logic en_l, ew_l;           // latched enables, steady while the clock is high
  logic s_q;                  // S (an L latch, below)
  (* keep *) logic gclk;      // clock of every flop and latch
  (* keep *) logic wclk;      // window clock of the rst and stb gates: E2..E9
  (* keep *) logic jclk;      // clock of the sequencer: no pulse where S is 1
  (* keep *) logic ld;        // trim load: the high half of E10

  always_latch begin
    if (!rst_n)    en_l <= 1'b0;
    else if (!clk) en_l <= en;
  end

  // no reset: open while rst_n holds gclk low, and ew is 0 then
  always_latch begin
    if (!gclk) ew_l <= ew;
  end

  assign gclk = clk & en_l;
  assign wclk = gclk & ew_l;
  assign jclk = gclk & ~s_q;
  assign ld   = gclk & s_q & ~ew_l;

  // ------------------------------------------------------------------
  // starts: c1 synchronises cal | ~rs1, c2 is c1 one period late
  // ------------------------------------------------------------------
  logic rs1;                  // latch: c1 has been 1 since the release
  logic c1, c2;

  // open while c1 is 1, its input 1 (rst_n): set once, cleared by rst_n only
  always_latch begin
    if (!rst_n)  rs1 <= 1'b0;
    else if (c1) rs1 <= rst_n;
  end

  logic c1_d;                 // cal, or 1 until the reset's own start
  assign c1_d = cal | ~rs1;

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      c1 <= 1'b0;
      c2 <= 1'b0;
    end else begin
      c1 <= c1_d;
      c2 <= c1;
    end
  end

  // a start at the next rising edge (E0; a restart from the MSB if busy)
  logic start;
  assign start = auto & c1 & ~c2;

  // ------------------------------------------------------------------
  // sequencer
  // ------------------------------------------------------------------
  logic       busy;           // a conversion runs (chg): periods 0..9
  logic       w_q;            // window (R = ~w_q): periods 2, 4, 6, 8
  logic [2:0] j;              // Johnson state (see the header)
  logic       s0, s5, last, ldg, dec;

  assign s0   = ~j[2] & ~j[0];        // period 0
  assign s5   =  j[2] & ~j[1];        // periods 8, 9
  assign last =  s5 & ~w_q;           // period 9
  assign ldg  =  busy & ~start & last;
  assign dec  =  busy & ~w_q & (j[1] | j[2]);   // periods 3, 5, 7, 9

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) busy <= 1'b0;
    else        busy <= start | (busy & ~last);
  end

  // no reset: read only after a start has cleared it
  always_ff @(posedge jclk) begin
    j <= start ? 3'b000 : {j[1:0], ~j[2]};
  end

  // w_q: from the L latches S and ew_l (steady at the rising edge)
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) w_q <= 1'b0;
    else        w_q <= ~s_q & ew_l;
  end

  // S: an L latch, w_q half a period late (none at a restart), and 1 in the
  // low half of period 9, for the load at E10. No reset: open, and 0, under reset.
  always_latch begin
    if (!gclk) s_q <= (w_q & ~start) | ldg;
  end

  // wclk pulses at E2..E9 (periods 1..8 enable the next edge), none at a (re)start
  assign ew = busy & ~start & ~s0 & ~last;

  // ------------------------------------------------------------------
  // trial register (L latches)
  // ------------------------------------------------------------------
  logic [3:0] sar;
  (* keep *) logic [3:1] sar_wn;  // write enable of sar[3:1], low active
  logic [3:1] sar_d;          // their input
  (* keep *) logic [3:1] sg;  // their gates: open in a low half only

  // sar[3]: 1 at a start, cmp in period 3 (j = 011)
  // sar[2]: 0 at a start, 1 in period 3 (j = 011), cmp in period 5 (j = 111)
  // sar[1]: 0 at a start, 1 in period 5 (j = 111), cmp in period 7 (j = 110)
  assign sar_wn = ~{start | (dec & j[1] & ~j[2]), start | (dec & j[1] & j[0]), start | (dec & j[2] & j[1])};
  assign sar_d  = {start | cmp, ~start & (cmp | ~j[2]), ~start & (cmp | j[0])};
  assign sg     = ~({3{gclk}} | sar_wn);

  always_latch begin
    if (sg[3]) sar[3] <= sar_d[3];
  end
  always_latch begin
    if (sg[2]) sar[2] <= sar_d[2];
  end
  always_latch begin
    if (sg[1]) sar[1] <= sar_d[1];
  end
  // sar[0]: 1 in periods 7 (j = 110, R) and 8 (j = 100, window), cmp in period 9
  always_latch begin
    if (!gclk) sar[0] <= busy & ~start & j[2] & ~j[0] & (j[1] ? ~w_q : (w_q | cmp));
  end

  // ------------------------------------------------------------------
  // trim register and done (latches open while ld is high)
  // ------------------------------------------------------------------
  logic [3:0] trim_q;
  logic       v_q;            // a result has been loaded since the reset

  always_latch begin
    if (!rst_n)  trim_q <= 4'b1000;
    else if (ld) trim_q <= sar;
  end

  // D is rst_n, which is 1 here: the same as a constant 1, without a tie cell
  always_latch begin
    if (!rst_n)  v_q <= 1'b0;
    else if (ld) v_q <= rst_n;
  end

  // ------------------------------------------------------------------
  // clock enable (read by en_l while clk is low)
  // ------------------------------------------------------------------
  // gclk: the synchroniser until c1 and c2 equal its input c1_d (cal, or 1 until
  // the reset's start: c1 is 0 after the release), and a conversion up to and
  // with its edge E10
  assign en = busy | (c1_d ^ c1) | (c1 ^ c2);

  // ------------------------------------------------------------------
  // outputs
  // ------------------------------------------------------------------
  (* keep *) logic r_q;       // R, the window gate's input
  assign r_q   = ~w_q;
  assign rst   = ~wclk & r_q;
  assign stb   =  wclk & s_q;
  assign chg   = busy;
  assign trial = {sar[3] | ~busy, sar[2:0] & {3{busy}}};
  // each trim line leaves through a line driver (jb_sar_drive: the kit's buf_4)
  logic [3:0] trim_d;
  assign trim_d = auto ? trim_q : tin;
  for (genvar k = 0; k < 4; k++) begin : g_drive
    jb_sar_drive u_drive (.a(trim_d[k]), .x(trim[k]));
  end
  assign done  = auto & v_q & ~busy;

  /* verilator lint_on COMBDLY */
endmodule
