* jacbiquad otacm: one OTA with its common-mode loop, open loop into its heaviest wide-mode load
* ------------------------------------------------------------------
* otacm.sp  Open-loop gain, UGF and phase margin of jb_otacm
* ------------------------------------------------------------------
* One jb_otacm, extracted from its layout and supplied by signoff/jb_otacm.toml,
* biased by the jb_bias schematic, which the deck includes as part of the bench. The load is OTA2's in the wide-mode filter at trim
* code 15, the heaviest one (ota_ugf was least for OTA2 at code 15): the
* network jb_ttnet on its o2 nets, with every other net at VCM as in (a) of
* ota.sp, so bank 2A at code 15, bank 2B through its open mode switch, R3 and
* the network's wire estimates; the sense taps joined to the drains; the 1 pF
* next stage; and 30 fF a side of routing beyond the block (Cw_ox* of
* jb_core). A DC-only loop (1 GH, 1 F) holds the operating point. The
* ratio is taken across the OTA's own inputs and outputs, so the loop drops out.
* Supply, mode and trim pins as in fixture.spice; no transient.
* Prints ugf_mhz, gain_db (at 1 kHz) and pm_deg (180 deg + the phase at the
* UGF, the margin in unity feedback).
* A figure that can't be measured fails the run: signoff fails a measure that
* later lines use, and any Error line. benches/opcheck.py, the post script,
* fails a run whose operating point needed the transient fallback.
* The leaves' netlists under build/cells come from `make netlist`.

.include ../cells/jb_ttnet.spice
.include ../build/cells/jb_capbank.spice
.include ../build/cells/jb_modesw.spice
.include ../build/cells/jb_bias.spice

.param wide=1 trim=15
.param bit0='floor(trim/1) - 2*floor(trim/2)'
.param bit1='floor(trim/2) - 2*floor(trim/4)'
.param bit2='floor(trim/4) - 2*floor(trim/8)'
.param bit3='floor(trim/8) - 2*floor(trim/16)'

* supply through 1 Ohm and 10 nH
Vsup vsup 0 dc {vdd}
Rsup vsup vsl 1
Lsup vsl vdda 10n

* static CMOS pins, each driven through 1 kOhm: wide mode, code 15
Vmode modes 0 dc {wide*vdd}
Rmode modes mode 1k
Vt0 t0s 0 dc {bit0*vdd}
Rt0 t0s t0 1k
Vt1 t1s 0 dc {bit1*vdd}
Rt1 t1s t1 1k
Vt2 t2s 0 dc {bit2*vdd}
Rt2 t2s t2 1k
Vt3 t3s 0 dc {bit3*vdd}
Rt3 t3s t3 1k

* bias: OTA2's outputs (b) feed the block; the a outputs, OTA1's, feed the
* reference diodes that OTA1 would give them (MB1, MB2, MBC: nfet 10/0.5; MB3:
* pfet lvt 20/1), so the bias runs as in the filter. Left open, they sat at the
* rails and some mismatch samples' transients failed at their first step.
Xbias mode vcm ib1_a ib2_a ib3_a ibc_a ib1_b ib2_b ib3_b ibc_b vdda 0 jb_bias
XMB1a ib1_a ib1_a 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB2a ib2_a ib2_a 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBCa ibc_a ibc_a 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB3a ib3_a ib3_a vdda vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* the block, its sense taps joined to its drains as in jb_filter
Xdut gp gn oxp oxn oxp oxn vcm ib1_b ib2_b ib3_b ibc_b vdda 0 jb_otacm

* OTA2's load: the network with its other nets at VCM, next stage, routing
Vref vref 0 dc {vdd/2}
Xnet vref vref vref vref vref vref vref vref oxp oxn mode t0 t1 t2 t3 vdda 0 jb_ttnet
Cnextp oxp 0 1p
Cnextn oxn 0 1p
Cw_oxp oxp 0 30f
Cw_oxn oxn 0 30f

* DC-only feedback holds the operating point; the AC drive comes through 1 F
Lfbp oxp gn 1e9
Lfbn oxn gp 1e9
Cinp gp acp 1
Cinn gn acn 1
Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac -0.5

* range of the common-mode loop: a common-mode current into both drains, set by
* Vinj (1 V stands for 1 A a side); zero but in the transient
Vinj inj 0 dc 0 pwl(0 0 15u 2m)
Ginjp 0 oxp inj 0 1
Ginjn 0 oxn inj 0 1

.control
op
let vocm_err_mv = ((v(oxp) + v(oxn)) / 2 - v(vdda) / 2) * 1000
echo "vocm_err_mv = $&vocm_err_mv"
let well_forward_mv = (v(xdut.xota.t3) - v(xdut.xota.nw)) * 1000
echo "well_forward_mv = $&well_forward_mv"
set vocm0 = "$&vocm_err_mv"

ac dec 50 1k 5g
let a = (v(oxp) - v(oxn)) / (v(gp) - v(gn))
let gdb = db(a)
let phd = cph(a) * 180 / pi

* a negative DC gain would be positive feedback through the fixture
if real(a[0]) le 0
  echo "Error: the open-loop gain at 1 kHz is not positive: the DC loop would not hold the operating point"
end

meas ac ugf_hz when gdb=0 fall=1
meas ac phase_at_ugf find phd at=$&ugf_hz
let ugf_mhz = ugf_hz / 1e6
let gain_db = gdb[0]
let pm_deg = 180 + phase_at_ugf
echo "ugf_mhz = $&ugf_mhz"
echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"

* range of the common-mode loop: the common-mode current a side that the loop can
* still take, sunk (into the drains) and sourced, each the current at which the
* output CM has moved 10 mV from its rest. Two transients from the operating
* point ramp the injection to +2 mA and to -1 mA a side in 15 us, slow against
* the CM loop (1 mA over 4 us read 18% short). For them the DC loop becomes
* 1 nH and 1 fF: each drain then feeds its input straight, as in the operating
* point (with 1 GH and 1 F some mismatch samples' transients failed at their
* first step). Gear integration and an operating point each, not a .dc sweep:
* the sweep needed gmin or source stepping at nearly every point, and single
* operating points past the limit failed in some samples.
alter lfbp = 1e-9
alter lfbn = 1e-9
alter cinp = 1e-15
alter cinn = 1e-15
option method=gear
tran 40n 15u
let shift_mv = ((v(oxp) + v(oxn)) / 2 - v(vdda) / 2) * 1000 - $vocm0
let injected_ua = v(inj) * 1e6
meas tran sink_at find injected_ua when shift_mv=10 rise=1
let cm_sink_ua = sink_at
set sink = "$&cm_sink_ua"
alter @vinj[pwl] = [ 0 0 15u -1m ]
tran 40n 15u
let shift_mv = ((v(oxp) + v(oxn)) / 2 - v(vdda) / 2) * 1000 - $vocm0
let injected_ua = v(inj) * 1e6
meas tran source_at find injected_ua when shift_mv=-10 fall=1
let cm_source_ua = -source_at
let cm_sink_ua = $sink
let cm_margin_ua = cm_sink_ua
if cm_source_ua lt cm_sink_ua
  let cm_margin_ua = cm_source_ua
end
echo "cm_sink_ua = $&cm_sink_ua"
echo "cm_source_ua = $&cm_source_ua"
echo "cm_margin_ua = $&cm_margin_ua"
.endc
.end
