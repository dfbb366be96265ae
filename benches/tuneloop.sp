* jacbiquad tuneloop: the tuning loop alone, a calibration and its current after done
* ------------------------------------------------------------------
* tuneloop.sp  jb_rctune on a supply of its own, loaded by the eight banks it drives
* ------------------------------------------------------------------
* The loop gets its own supply source, so its current is read apart from the filter's;
* its trim pins drive the trim inputs of the filter's eight capacitor banks, which sit on
* a second supply. It calibrates from reset in the mode that {wide} names (the tune bench
* gives it the mode that tune.sp does not run). The clock keeps running after done: the
* loop's average current over two clock periods from 150 ns after done, once vth has
* fallen to vss (its 3 pF through the divider's lower part: about 45 ns a time constant,
* with the junctions on it drawing their displacement current from vdd meanwhile), is its
* idle current (static and clocked together).

.include ../cells/jb_rctune.spice

.param wide=1 t_reset=40n stop=540n

* the loop's supply, and the banks' own, each through 1 Ohm and 10 nH
Vsupl vsupl 0 dc {vdd}
Rsupl vsupl vsll 1
Lsupl vsll vddl 10n
Vsupf vddf 0 dc {vdd}

* 40 MHz reference clock through 50 Ohm, 100 ps edges
Vclk clks 0 dc 0 PULSE(0 {vdd} 20n 100p 100p 12.4n 25n)
Rclk clks clk 50

* static CMOS pins through 1 kOhm
Vrstn rstns 0 dc 0 PWL(0 0 {t_reset} 0 {t_reset + 1n} {vdd})
Rrstn rstns rst_n 1k
Vlow lows 0 dc 0
Rcal lows cal 1k
Rtin0 lows tin0 1k
Rtin1 lows tin1 1k
Rtin2 lows tin2 1k
Rtin3 lows tin3 1k
Vauto autos 0 dc {vdd}
Rauto autos auto 1k
Vmode modes 0 dc {wide*vdd}
Rmode modes mode 1k

Xloop clk rst_n cal auto mode tin0 tin1 tin2 tin3 trim0 trim1 trim2 trim3 done vddl 0 jb_rctune

* next stage: the trim inputs of the filter's eight banks, their plates held at VDD/2
Vvg vgs 0 dc {vdd/2}
Xb1 vgs vgs trim0 trim1 trim2 trim3 vddf 0 jb_capbank
Xb2 vgs vgs trim0 trim1 trim2 trim3 vddf 0 jb_capbank
Xb3 vgs vgs trim0 trim1 trim2 trim3 vddf 0 jb_capbank
Xb4 vgs vgs trim0 trim1 trim2 trim3 vddf 0 jb_capbank
Xb5 vgs vgs trim0 trim1 trim2 trim3 vddf 0 jb_capbank
Xb6 vgs vgs trim0 trim1 trim2 trim3 vddf 0 jb_capbank
Xb7 vgs vgs trim0 trim1 trim2 trim3 vddf 0 jb_capbank
Xb8 vgs vgs trim0 trim1 trim2 trim3 vddf 0 jb_capbank
Cwt0 trim0 0 30f
Cwt1 trim1 0 30f
Cwt2 trim2 0 30f
Cwt3 trim3 0 30f

.save v(done) v(rst_n) v(trim0) v(trim1) v(trim2) v(trim3) v(xloop.vc) v(xloop.vth) v(xloop.stb) v(xloop.cmp) v(xloop.xrep.b0) v(xloop.xrep.b1) v(xloop.xrep.b2) v(xloop.xrep.b3) v(xloop.xrep.vtop) v(xloop.xcmp.gp) v(xloop.xcmp.gn) v(xloop.xcmp.g) v(vddl) i(vsupl)
.tran 100p {stop} 0 1n

.control
run
let iloop = -i(vsupl)
wrdata tuneloop_wave.txt v(vddl) v(rst_n) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(xloop.vc) v(xloop.vth) v(xloop.stb) v(xloop.cmp) v(xloop.xrep.b0) v(xloop.xrep.b1) v(xloop.xrep.b2) v(xloop.xrep.b3) v(xloop.xrep.vtop) v(xloop.xcmp.gp) v(xloop.xcmp.gn) iloop v(xloop.xcmp.g)
.endc
