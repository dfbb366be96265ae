* jacbiquad cmp: the tuning loop's clocked comparator jb_cmp at the loop's cadence
* ------------------------------------------------------------------
* cmp.sp  Offset, hysteresis, delay, kickback and idle current of jb_cmp
* ------------------------------------------------------------------
* The comparator sees the tuning loop's sources: inp is vc, 6.66 kOhm (2R of
* res_high_po) into 2.4 pF (C_T near mid-code); inn is vth, the divider's 2.9 kOhm
* Thevenin (RA and MPDIV against RB and RN) with its 1 pF MIM, CTH, held at cm * VDD. clk comes through 50 Ohm with 100 ps
* edges, high 12.5 ns once every 50 ns (one strobe a SAR step); q carries the
* 2 fF D pin of the SAR's flip-flop and 10 fF of wire. Only inp moves: inp - inn
* is set on vc's source, whose 16 ns time constant leaves 5% of a step after the
* 48 ns it is given (a value for strobe k is set 2 ns after strobe k - 1).
*
* Run 1, strobes k = 0, 1, ... at tr0 + k * tper (clk at half supply):
*   k = 0, 1   inp at 0.95 and 0.40 of VDD against vth: q must be 1, then 0
*              (large_ok = 1 when both are right)
*   k >= 2     inp - inn ramps from ctr - span to ctr + span over nramp strobes
*              and back down over nramp more (0.1 mV a strobe)
* Run 2, the same strobes, around the offset found in run 1 (os):
*   k = 0..9   inp - inn = os - 1, os + 1, os - 1, os + 10, os - 10 mV, two strobes
*              each; the delay is taken at the first strobe of each new sign
* q is read just before each next strobe, so a decision must hold through the
* precharge. Figures:
*   offset_mv      inp - inn where q first goes high on the rising ramp, midway
*                  between the two strobes around the change
*   hysteresis_mv  that point less the one where q first goes low on the way down
*   delay_ns       clk rise to q at half supply, 1 mV overdrive (0.95 mV after the
*                  5% left of the step), the slower of q rising (k = 2) and falling
*                  (k = 4); delay10_ns at 10 mV (k = 6, 8)
*   kick_mv        largest move of inn from its value just before a strobe, over
*                  that strobe's period (three strobes of the ramp)
*   resid_mv       what is left of it just before the next strobe (inn against its
*                  source), the same three strobes
*   idle_ua        comparator supply current, clk low, 25 to 45 ns after a strobe
*                  (q high at the ramp's top, q low at its end), the larger; below
*                  the transient's resolution (about 1 nA) it can read a little
*                  negative, which prints as 0
* Time steps: at most 200 ps in run 1 (the switch points equal those at 50 ps;
* the kick within 1%) and 50 ps in run 2 (delays within 0.2% of 100 ps steps).
* A missing switch point prints nothing for its figure (and run 2 is skipped), so
* its row fails.

.param cm=0.79 span=8m ctr=0 nramp=160
.param tper=50n tr0=50n nstep=2
.param dhi={(0.95 - cm) * vdd} dlo={(0.40 - cm) * vdd}
.param t_ramp0={tr0 + nstep * tper}
.param t_ramp1={t_ramp0 + nramp * tper}
.param t_ramp2={t_ramp1 + nramp * tper}
.param tstop={t_ramp2 + tper}
.param tstop2={tr0 + 10 * tper}
.csparam vdd={vdd}
.csparam tper={tper}
.csparam tr0={tr0}
.csparam nstep={nstep}
.csparam nramp={nramp}
.csparam span={span}
.csparam ctr={ctr}
.csparam cm={cm}
.csparam tstop2={tstop2}

Vsup vdda 0 {vdd}
Vdut vdda vdd_dut 0

* strobe: high 12.5 ns every 50 ns, 100 ps edges, 50 Ohm
Vclk clks 0 PULSE(0 {vdd} {tr0 - 50p} 100p 100p {12.5n - 100p} {tper})
Rclk clks clk 50

* run 1 (sel = 0): d1 sets inp for strobes 0 and 1, then ramps inp - inn
* run 2 (sel = 1): d2 steps inp - inn around the offset (os, set by alter)
Vd1 d1 0 PWL(0 {dhi} {tr0 + 2n} {dhi} {tr0 + 2.1n} {dlo} {tr0 + tper + 2n} {dlo}
+ {tr0 + tper + 2.1n} {ctr - span} {t_ramp0} {ctr - span} {t_ramp1} {ctr + span} {t_ramp2} {ctr - span})
Vd2 d2 0 PWL(0 -1m {tr0 + tper + 2n} -1m {tr0 + tper + 2.1n} 1m
+ {tr0 + 3 * tper + 2n} 1m {tr0 + 3 * tper + 2.1n} -1m
+ {tr0 + 5 * tper + 2n} -1m {tr0 + 5 * tper + 2.1n} 10m
+ {tr0 + 7 * tper + 2n} 10m {tr0 + 7 * tper + 2.1n} -10m)
Vos os 0 dc 0
Vsel sel 0 dc 0
Bp vps 0 V={cm * vdd} + (1 - v(sel)) * v(d1) + v(sel) * (v(d2) + v(os))

* vc: 2R into C_T; vth: divider Thevenin and its bypass
Rp vps inp 6.66k
Cp inp 0 2.4p
Vn vns 0 {cm * vdd}
Rn vns inn 2.9k
Cn inn 0 1p
* flip-flop D pin and wire
Cq q 0 12f

Xdut inp inn clk q vdd_dut 0 jb_cmp

.save v(inp) v(inn) v(clk) v(q) i(vdut)
.tran 10p {tstop} 0 200p

.control
run
let half = $&vdd / 2
let tper = $&tper
let tr0 = $&tr0
let nstep = $&nstep
let nramp = $&nramp

* --- run 1: large differences, q just before strobes 1 and 2
let t1 = tr0 + 0.96 * tper
meas tran q0 find v(q) at=$&t1
let t1 = tr0 + 1.96 * tper
meas tran q1 find v(q) at=$&t1
let large_ok = 0
if q0 > half and q1 < half
  let large_ok = 1
end

* --- run 1: idle supply current, clk low: at the ramp's top (q high) and end (q low)
let t1 = tr0 + (nstep + nramp) * tper + 25n
let t2 = t1 + 20n
meas tran ia avg i(vdut) from=$&t1 to=$&t2
let t1 = tr0 + (nstep + 2 * nramp) * tper + 25n
let t2 = t1 + 20n
meas tran ib avg i(vdut) from=$&t1 to=$&t2
let idle_ua = max(0, max(ia, ib)) * 1e6

* --- run 1: kickback on inn and what is left of it at the next strobe
let kick = 0
let resid = 0
let vth = $&cm * $&vdd
foreach jj 0 80 160
  let t0 = tr0 + (nstep + $jj) * tper - 0.2n
  let t2 = t0 + tper
  meas tran vpre find v(inn) at=$&t0
  meas tran vmx max v(inn) from=$&t0 to=$&t2
  meas tran vmn min v(inn) from=$&t0 to=$&t2
  meas tran vnext find v(inn) at=$&t2
  let kick = max(kick, max(vmx - vpre, vpre - vmn))
  let resid = max(resid, abs(vnext - vth))
end
let kick_mv = kick * 1000
let resid_mv = resid * 1000

* --- run 1: switch points on the ramp, q read just before each next strobe
let n2 = 2 * nramp
let j = 0
let qprev = 0
let dprev = 0
let found_r = 0
let found_f = 0
let rise_mv = 0
let fall_mv = 0
while j <= n2
  let tq = tr0 + (nstep + j + 0.96) * tper
  meas tran qj find v(q) at=$&tq
  if j <= nramp
    let dj = $&ctr - $&span + 2 * $&span * j / nramp
  else
    let dj = $&ctr + $&span - 2 * $&span * (j - nramp) / nramp
  end
  if j > 0
    if found_r = 0 and j <= nramp and qprev < half and qj > half
      let rise_mv = (dprev + dj) / 2 * 1000
      let found_r = 1
    end
    if found_r = 1 and found_f = 0 and j > nramp and qprev > half and qj < half
      let fall_mv = (dprev + dj) / 2 * 1000
      let found_f = 1
    end
  end
  let qprev = qj
  let dprev = dj
  let j = j + 1
end

* --- run 1 figures (run 2 opens a new plot, which sees none of these vectors)
echo "cmp: figures"
print large_ok
print kick_mv
print resid_mv
print idle_ua
if found_r = 1
  let offset_mv = rise_mv
  print offset_mv
else
  echo "cmp: q never rose on the ramp: no offset_mv, no delays"
end
if found_f = 1
  let hysteresis_mv = rise_mv - fall_mv
  print hysteresis_mv
else
  echo "cmp: q never fell on the way down: no hysteresis_mv"
end

* --- run 2: delays around the offset
if found_r = 1
  let osv = rise_mv / 1000
  alter vos dc = osv
  alter vsel dc = 1
  tran 10p $&tstop2 0 50p
  let half = $&vdd / 2
  let tper = $&tper
  let tr0 = $&tr0
  let delay_ns = 0
  let delay10_ns = 0
  foreach kk 2 4 6 8
    let t1 = tr0 + $kk * tper - 1n
    let t2 = t1 + 12n
    meas tran tck when v(clk)=$&half rise=1 from=$&t1 to=$&t2
    if $kk = 4 or $kk = 8
      meas tran tqq when v(q)=$&half fall=1 from=$&t1 to=$&t2
    else
      meas tran tqq when v(q)=$&half rise=1 from=$&t1 to=$&t2
    end
    if $kk < 5
      let delay_ns = max(delay_ns, (tqq - tck) * 1e9)
    else
      let delay10_ns = max(delay10_ns, (tqq - tck) * 1e9)
    end
  end
  print delay_ns
  print delay10_ns
end
.endc
.end
