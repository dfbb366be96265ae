# jacbiquad datasheet

The tables and plots of this datasheet are written by `make datasheet` (tools/datasheet.py) from the last
sign-off runs, and the prose around them is written by hand. `make datasheet` runs no simulation. It
rewrites only the text between each pair of lines `<!-- generated: NAME -->` and `<!-- end: NAME -->`, and
it stops without writing anything when a run that it needs is missing.

## 1. Overview

jacbiquad is a fully differential second-order Butterworth low-pass filter for the channel-select baseband
of a SKY130 radio receiver. Its cutoff is 20 MHz in wide mode and 10 MHz in narrow mode. A 4-bit trim of
the integrating capacitors holds the cutoff within 4% of its target at every corner.

The filter is a Tow-Thomas biquad closed around two identical operational transconductance amplifiers
(OTAs). The first OTA with its capacitor and the damping resistor R_Q is a lossy integrator whose output
is the band-pass node. The second OTA with its capacitor is a plain integrator that drives the low-pass
output, and R3, with its sides crossed, feeds the output back to the first OTA's input. R2 = R3 = R =
3.33 kOhm, R_Q = 0.707 R and R_in = R - 50 Ohm, so that the 50 Ohm source on each side makes up the
input resistor. The DC gain is then 0 dB, Q is 0.707 and the cutoff is at 1/(2 pi R C).

Each integrating capacitor is a bank of (0.7 + 0.04 code) x 2.5 pF, so a higher code gives a lower
cutoff. Narrow mode joins a second, equal bank to each capacitor through the mode switch and halves
every bias current.

Neither OTA has a Miller capacitor. Each is compensated by feedforward through current mirrors: a PMOS
feedforward pair drives the output through NMOS mirrors, which adds a left-half-plane zero near
gm1 gm2 / (gm3 C01). Each OTA has its own common-mode loop, with a resistive sense and a one-stage error
amplifier that acts two ways: an NMOS device at each output sinks, and a current into the second stage's
tail takes current from its pull-ups, so the loop corrects the output common mode up and down. A constant-gm beta multiplier with a start-up circuit biases both OTAs, switches their
currents with the mode and sets the common-mode target VCM = VDD/2.

The block diagram below shows one side of the differential network.

```
                          R_Q
                   +-----/\/\-----+
                   |    C1 bank   |                C2 bank
                   +-----||-------+          +-------||------+
                   |              |          |               |
  inp/inn --R_in---+--[ OTA1 ]----+--o1--R2--+---[ OTA2 ]----+---> outp/outn
                   |                                         |
                   +--------------- R3, sides crossed -------+

  jb_bias: beta multiplier with start-up, mode switching of every current, VCM = VDD/2
  each OTA: feedforward compensation, its own common-mode loop
  narrow mode: a second bank joined across C1 and C2, bias currents halved
```

## 2. Pins

The pins of the filter (`jb_filter`) are listed in the table below.

| pin | direction | function |
|---|---|---|
| `inp`, `inn` | input | differential input, common mode VDD/2, driven from 50 Ohm on each side |
| `outp`, `outn` | output | low-pass output, 1 pF of load on each side |
| `mode` | input | static CMOS level: high for wide mode (20 MHz), low for narrow mode (10 MHz) |
| `t0`, `t1`, `t2`, `t3` | input | static CMOS trim code, `t3` the most significant bit, a higher code giving a lower cutoff |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

## 3. Operating conditions

The filter is specified for a supply of 1.62 to 1.98 V and a temperature of -20 to 100 C. Every bench
drives it from a 50 Ohm source on each side with the input common mode at VDD/2, and loads each output
with 1 pF. The mode and trim pins are held at static CMOS levels.

The sign-off runs judge every row at the five corners in the table below, which is read from the
specification's own corner list. tt, ss and ff judge the body of the specification. ss_hot and fs_hot sit
where a row is at its worst inside the specification's ranges: the noise at ss_hot, where the trim leaves
the least capacitance with the highest resistance at the highest temperature, and OTA1's gain at fs_hot.

<!-- generated: corners -->
| corner | process | supply (V) | temperature (C) | resistors | capacitors |
| --- | --- | --- | --- | --- | --- |
| tt | tt | 1.8 | 27 | typical | typical |
| ss | ss | 1.62 | -20 | high | high |
| ff | ff | 1.98 | 100 | low | low |
| ss_hot | ss | 1.62 | 100 | high | high |
| fs_hot | fs | 1.62 | 100 | low | low |
<!-- end: corners -->

## 4. Electrical characteristics

Two sign-off runs of the filter's configuration feed this section. The schematic run takes every leaf
from its xschem schematic, the OTA included, with no layout at all; for CI's time it runs at the typical
corner alone and leaves out the two benches that simulate the tuning loop's transistor-level SAR, tune and
func (jacbiquad design failures, T5), so its min, typ and max are the tt values and its func rows read
"not run". The extracted-OTA run is the sign-off
run that CI makes: the OTA with its common-mode loop (`jb_otacm`) is drawn and simulated as extracted
(capacitance only), while the bias, the capacitor banks and the switches are still schematics and the
routing beyond the OTAs is estimated. signoff labels every value of that run `schematic` because some
blocks of the bench have no layout yet, though the OTA in it is the extracted one. The row `otacm_ugf` comes from
the sign-off run of the drawn OTA block alone.

Each row's figure is printed by a bench and collected by signoff. The table below names, for every row,
the figure, the bench that prints it, the conditions it is judged at, and the file the row belongs to.

<!-- generated: sources -->
| row | figure | printed by | corners | conditions | mismatch samples | row of |
| --- | --- | --- | --- | --- | --- | --- |
| `func_pass_tt` | `func.pass_db` | `benches/func.sp`, then `python3 benches/jbmeas.py func` | tt | defaults | none | locked specification of jacbiquad |
| `func_stop_tt` | `func.stop_db` | `benches/func.sp`, then `python3 benches/jbmeas.py func` | tt | defaults | none | locked specification of jacbiquad |
| `func_pass` | `func.pass_db` | `benches/func.sp`, then `python3 benches/jbmeas.py func` | tt, ss, ff, ss_hot, fs_hot | defaults | none | locked specification of jacbiquad |
| `func_stop` | `func.stop_db` | `benches/func.sp`, then `python3 benches/jbmeas.py func` | tt, ss, ff, ss_hot, fs_hot | defaults | none | locked specification of jacbiquad |
| `ota_gain` | `ota.gain_db` | `python3 benches/jbsearch.py ota` | tt, ss, ff, ss_hot, fs_hot | wide = 1 | none | locked specification of jacbiquad |
| `ota_ugf` | `ota.ugf_mhz` | `python3 benches/jbsearch.py ota` | tt, ss, ff, ss_hot, fs_hot | wide = 1 | none | locked specification of jacbiquad |
| `ota_ugf_stretch` | `ota.ugf_mhz` | `python3 benches/jbsearch.py ota` | tt, ss, ff, ss_hot, fs_hot | wide = 1 | none | locked specification of jacbiquad |
| `pm_dm` | `ota.pm_dm_deg` | `python3 benches/jbsearch.py ota` | tt, ss, ff, ss_hot, fs_hot | wide = 0 and 1 | none | locked specification of jacbiquad |
| `pm_cm` | `ota.pm_cm_deg` | `python3 benches/jbsearch.py ota` | tt, ss, ff, ss_hot, fs_hot | wide = 0 and 1 | none | locked specification of jacbiquad |
| `startup` | `startup.vocm_err_mv` | `benches/startup.sp` | tt, ss, ff, ss_hot, fs_hot | tramp = 1e-07 and 0.0001 | none | locked specification of jacbiquad |
| `fc_wide` | `trim.fc_wide_mhz` | `python3 benches/jbsearch.py trim` | tt, ss, ff, ss_hot, fs_hot | defaults | none | locked specification of jacbiquad |
| `fc_narrow` | `trim.fc_narrow_mhz` | `python3 benches/jbsearch.py trim` | tt, ss, ff, ss_hot, fs_hot | defaults | none | locked specification of jacbiquad |
| `noise` | `noise.noise_uvrms` | `python3 benches/jbsearch.py noise` | tt, ss, ff, ss_hot, fs_hot | defaults | none | locked specification of jacbiquad |
| `hd3` | `hd3.hd3_dbc` | `python3 benches/jbsearch.py hd3` | tt, ss, ff, ss_hot, fs_hot | wide = 0 and 1 | none | locked specification of jacbiquad |
| `power` | `func.power_mw` | `benches/func.sp`, then `python3 benches/jbmeas.py func` | tt | defaults | none | locked specification of jacbiquad |
| `mc_pm_dm` | `ota.pm_dm_deg` | `python3 benches/jbsearch.py ota` | ss | wide = 0 and 1 | 40 | locked specification of jacbiquad |
| `mc_pm_cm` | `ota.pm_cm_deg` | `python3 benches/jbsearch.py ota` | ss | wide = 0 and 1 | 40 | locked specification of jacbiquad |
| `mc_vocm` | `ota.vocm_err_mv` | `python3 benches/jbsearch.py ota` | ss | wide = 0 and 1 | 40 | locked specification of jacbiquad |
| `mc_offset` | `ota.offset_mv` | `python3 benches/jbsearch.py ota` | ss | wide = 1 | 40, their sigma | locked specification of jacbiquad |
| `model_fc` | `model.fc_err_pct` | `python3 benches/jbmodel.py` | tt, ss, ff, ss_hot, fs_hot | defaults | none | locked specification of jacbiquad |
| `model_im3` | `model.im3_dbc` | `python3 benches/jbmodel.py` | tt, ss, ff, ss_hot, fs_hot | defaults | none | locked specification of jacbiquad |
| `startup_idd` | `startup.idd_ma` | `benches/startup.sp` | tt, ss, ff, ss_hot, fs_hot | tramp = 1e-07 and 0.0001 | none | project of jacbiquad |
| `startup_idd_narrow` | `startup.idd_ma` | `benches/startup.sp` | tt, ss, ff, ss_hot, fs_hot | tramp = 1e-07 and 0.0001, wide = 0 | none | project of jacbiquad |
| `startup_release` | `startup.vocm_err_mv` | `benches/startup.sp` | tt, ss, ff, ss_hot, fs_hot | tramp = 1e-07, release = 1 and -1 | none | project of jacbiquad |
| `startup_release_narrow` | `startup.vocm_err_mv` | `benches/startup.sp` | tt, ss, ff, ss_hot, fs_hot | tramp = 1e-07, release = 1 and -1, wide = 0 | none | project of jacbiquad |
| `ota_gain_low_supply` | `ota.gain_db` | `python3 benches/jbsearch.py ota` | tt, ss, ff, ss_hot, fs_hot | vdd = 1.62 | none | project of jacbiquad |
| `headroom_swing` | `hd3.headroom_mv` | `python3 benches/jbsearch.py hd3` | tt, ss, ff, ss_hot, fs_hot | wide = 0 and 1 | none | project of jacbiquad |
| `cm_loop_gain` | `ota.cm_loop_db` | `python3 benches/jbsearch.py ota` | tt, ss, ff, ss_hot, fs_hot | wide = 0 and 1 | none | project of jacbiquad |
| `well_forward` | `ota.well_forward_mv` | `python3 benches/jbsearch.py ota` | tt, ss, ff, ss_hot, fs_hot | wide = 0 and 1 | none | project of jacbiquad |
| `cmfb_margin` | `ota.cmfb_margin_mv` | `python3 benches/jbsearch.py ota` | tt, ss, ff, ss_hot, fs_hot | wide = 0 and 1 | none | project of jacbiquad |
| `cmrr_1mhz` | `rejection.cmrr_1mhz_db` | `benches/rejection.sp` | tt | defaults | none | project of jacbiquad |
| `cmrr_10mhz` | `rejection.cmrr_10mhz_db` | `benches/rejection.sp` | tt | defaults | none | project of jacbiquad |
| `psrr_1mhz` | `rejection.psrr_1mhz_db` | `benches/rejection.sp` | tt | defaults | none | project of jacbiquad |
| `psrr_10mhz` | `rejection.psrr_10mhz_db` | `benches/rejection.sp` | tt | defaults | none | project of jacbiquad |
| `psr_cm_1mhz` | `rejection.psr_cm_1mhz_db` | `benches/rejection.sp` | tt | defaults | none | project of jacbiquad |
| `psr_cm_10mhz` | `rejection.psr_cm_10mhz_db` | `benches/rejection.sp` | tt | defaults | none | project of jacbiquad |
| `func_loop_done` | `func.done_v` | `benches/func.sp`, then `python3 benches/jbmeas.py func` | tt, ss, ff, ss_hot, fs_hot | defaults | none | project of jacbiquad |
| `tune_code_error` | `tune.code_error` | `python3 benches/jbtune.py` | tt, ss, ff, ss_hot, fs_hot | defaults | none | project of jacbiquad |
| `tune_fc` | `tune.fc_loop_err_pct` | `python3 benches/jbtune.py` | tt, ss, ff, ss_hot, fs_hot | defaults | none | project of jacbiquad |
| `tune_trim_changes` | `tune.trim_changes` | `python3 benches/jbtune.py` | tt, ss, ff, ss_hot, fs_hot | defaults | none | project of jacbiquad |
| `tune_done` | `tune.done_ns` | `python3 benches/jbtune.py` | tt, ss, ff, ss_hot, fs_hot | defaults | none | project of jacbiquad |
| `tune_idle` | `tune.idle_ua` | `python3 benches/jbtune.py` | tt, ss, ff, ss_hot, fs_hot | defaults | none | project of jacbiquad |
| `tune_forward` | `tune.forward_mv` | `python3 benches/jbtune.py` | tt, ss, ff, ss_hot, fs_hot | defaults | none | project of jacbiquad |
| `logic_failures` | `logic.logic_failures` | `python3 benches/jblogic.py` | tt | defaults | none | project of jacbiquad |
| `logic_gate_failures` | `logic.gate_failures` | `python3 benches/jblogic.py` | tt | defaults | none | project of jacbiquad |
| `logic_netlist` | `logic.netlist_stale` | `python3 benches/jblogic.py` | tt | defaults | none | project of jacbiquad |
| `logic_lint` | `logic.lint_warnings` | `python3 benches/jblogic.py` | tt | defaults | none | project of jacbiquad |
| `otacm_ugf` | `otacm.ugf_mhz` | `benches/otacm.sp`, then `python3 benches/opcheck.py` | tt, ss, ff | defaults | none | locked specification of jb_otacm |
| `otacm_cm_margin` | `otacm.cm_margin_ua` | `benches/otacm.sp`, then `python3 benches/opcheck.py` | tt, ss, ff | defaults | none | project of jb_otacm |
| `otacm_well_forward` | `otacm.well_forward_mv` | `benches/otacm.sp`, then `python3 benches/opcheck.py` | tt, ss, ff | defaults | none | project of jb_otacm |
<!-- end: sources -->

The table below gives every row of the specification and of the project with its limit, and min, typ and
max in each run. typ is the value at tt, and min and max span every value of the row at its corners,
over the modes, OTAs, trim codes, ramps and releases that the row covers. The mismatch rows are judged on
their samples alone, whose statistics are in section 5. A row that a run did not measure reads "not run".
The status is met or missed against the limit, marked stretch for a stretch row, and "reported" for a row
with no limit.

<!-- generated: electrical -->
| row | parameter | limit | unit | schematic min | schematic typ | schematic max | schematic status | extracted OTA min | extracted OTA typ | extracted OTA max | extracted OTA status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| `func_pass_tt` | passband gain at 1 MHz, whole filter from power-up, wide mode, typical | -1 to 1 | dB | not run | not run | not run | not run | -0.02648 | -0.02648 | -0.02648 | met |
| `func_stop_tt` | rejection of a 100 MHz tone against the 1 MHz tone, wide mode, typical | >= 20 | dB | not run | not run | not run | not run | 26.422 | 26.422 | 26.422 | met |
| `func_pass` | passband gain at 1 MHz, whole filter from power-up, wide mode | -1 to 1 | dB | not run | not run | not run | not run | -0.067887 | -0.02648 | -0.0086678 | met |
| `func_stop` | rejection of a 100 MHz tone against the 1 MHz tone, wide mode | >= 20 | dB | not run | not run | not run | not run | 26.422 | 26.422 | 26.933 | met |
| `ota_gain` | OTA DC gain with the wide-mode filter as load, each OTA | >= 40 | dB | 48.74 | 48.74 * | 52.728 | met | 43.768 | 48.727 * | 52.741 | met |
| `ota_ugf` | OTA unity-gain frequency with the wide-mode filter as load, each OTA | >= 200 | MHz | 336.19 | 336.19 * | 580.24 | met | 247.77 | 322.33 * | 698.09 | met |
| `ota_ugf_stretch` | OTA unity-gain frequency, stretch | >= 350 | MHz | 336.19 | 336.19 * | 580.24 | missed (stretch) | 247.77 | 322.33 * | 698.09 | missed (stretch) |
| `pm_dm` | phase margin of each differential loop, by Tian's injection in the closed filter, both modes | >= 45 | deg | 59.46 | 59.46 * | 72.081 | met | 53.245 | 56.704 * | 74.294 | met |
| `pm_cm` | phase margin of each common-mode loop, by Tian's injection in the closed filter, both modes | >= 45 | deg | 83.048 | 83.048 * | 97.634 | met | 73.613 | 77.476 * | 93.35 | met |
| `startup` | each OTA's output common mode against its target 2 us after a supply ramp of 100 ns and of 100 us | -50 to 50 | mV | -3.5812 | -3.5812 * | -3.5782 | met | -7.0654 | -3.5512 * | 0.77352 | met |
| `fc_wide` | wide-mode -3 dB cutoff at the best trim code for the corner | 19.2 to 20.8 | MHz | 20.149 | 20.149 | 20.149 | met | 19.508 | 20.233 | 20.233 | met |
| `fc_narrow` | narrow-mode -3 dB cutoff at the best trim code for the corner | 9.6 to 10.4 | MHz | 9.8468 | 9.8468 | 9.8468 | met | 9.7466 | 9.8819 | 10.095 | met |
| `noise` | wide-mode differential output noise, 1 kHz to 20 MHz, from .noise | <= 150 | uVrms | 115.96 | 115.96 | 115.96 | met | 113.76 | 116.24 | 143.17 | met |
| `hd3` | third harmonic at 1 MHz and 0.8 Vpp differential output, both modes | <= -50 | dBc | -94.497 | -90.889 * | -90.889 | met | -94.305 | -90.507 * | -80.613 | met |
| `power` | idle supply power in wide mode, from a transient | <= 12 | mW | not run | not run | not run | not run | 11.114 | 11.114 | 11.114 | met |
| `mc_pm_dm` | phase margin of each differential loop over 40 mismatch samples, slow corner, both modes | >= 40 | deg | not run | not run | not run | not run | section 5 | section 5 | section 5 | met |
| `mc_pm_cm` | phase margin of each common-mode loop over 40 mismatch samples, slow corner, both modes | >= 40 | deg | not run | not run | not run | not run | section 5 | section 5 | section 5 | met |
| `mc_vocm` | each OTA's output common mode against its target over 40 mismatch samples, slow corner, both modes | -50 to 50 | mV | not run | not run | not run | not run | section 5 | section 5 | section 5 | met |
| `mc_offset` | untrimmed differential output offset, sigma of 40 mismatch samples, slow corner, wide mode (reported) | none | mV | not run | not run | not run | not run | section 5 | section 5 | section 5 | reported |
| `model_fc` | model cutoff against the transistors' at the same corner and trim code, both modes | -3 to 3 | % | 0.192 | 0.49291 * | 0.49291 | met | 0.043217 | 0.48882 * | 0.90476 | met |
| `model_im3` | IM3 of the model's long two-tone record, stretch | <= -60 | dBc | -105.89 | -99.517 * | -99.517 | met (stretch) | -105.85 | -99.489 * | -86.799 | met (stretch) |
| `startup_idd` | settled supply current 2 us after each supply ramp, wide mode (a dead bias reads near zero) | 3.1 to 11.7 | mA | 6.1964 | 6.1964 * | 6.1964 | met | 4.0967 | 6.1962 * | 10.033 | met |
| `startup_idd_narrow` | settled supply current 2 us after each supply ramp, narrow mode | 1.6 to 6.3 | mA | 3.1923 | 3.1923 * | 3.1924 | met | 2.1065 | 3.1919 * | 5.2192 | met |
| `startup_release` | each OTA's output CM 2 us after every OTA output is released from VDD (release = 1) or VSS (-1), wide mode | -50 to 50 | mV | -3.5812 | -3.5812 * | -3.5782 | met | -7.0654 | -3.5512 * | 0.77351 | met |
| `startup_release_narrow` | each OTA's output CM 2 us after every OTA output is released from VDD or VSS, narrow mode | -50 to 50 | mV | -7.3788 | -7.3788 * | -7.3745 | met | -12.427 | -7.3612 * | -1.9165 | met |
| `ota_gain_low_supply` | OTA DC gain with the wide-mode filter as load at the lowest supply, each OTA (the feedforward pair nears triode at fast, hot, 1.62 V) | >= 40 | dB | 48.189 | 48.189 * | 52.14 | met | 43.768 | 48.18 * | 52.215 | met |
| `headroom_swing` | least Vds - Vdsat of any OTA or CMFB device over a period of the 0.8 Vppd, 1 MHz output, both modes | >= 0 | mV | 202.75 | 202.75 * | 245.68 | met | 35.071 | 202.48 * | 245.52 | met |
| `cm_loop_gain` | low-frequency gain of each common-mode loop by Tian's probe: above 20 dB shows that the probe opens the CMFB loop | >= 20 | dB | 45.897 | 45.897 * | 46.694 | met | 37.729 | 45.865 * | 46.641 | met |
| `well_forward` | forward bias of the feedforward pair's source to n-well junction (t3 - nw) at the closed filter's operating point, each OTA | <= 200 | mV | 45.042 | 90.01 * | 90.01 | met | 36.413 | 102.35 * | 155.09 | met |
| `cmfb_margin` | least Vds - Vdsat of the error amplifier's output devices (on cmc) at the closed filter's operating point, each OTA | >= 50 | mV | 443.18 | 443.18 * | 563.63 | met | 151.73 | 443.71 * | 572.38 | met |
| `cmrr_1mhz` | differential gain over common-mode-to-differential gain at 1 MHz, from the source's common mode, wide mode (reported) | none | dB | 235.05 | 235.05 | 235.05 | reported | 123.4 | 123.4 | 123.4 | reported |
| `cmrr_10mhz` | differential gain over common-mode-to-differential gain at 10 MHz, from the source's common mode, wide mode (reported) | none | dB | 217.51 | 217.51 | 217.51 | reported | 104.16 | 104.16 | 104.16 | reported |
| `psrr_1mhz` | differential gain over supply-to-differential gain at 1 MHz, AC on the supply source ahead of 1 Ohm and 10 nH, wide mode (reported) | none | dB | 232.73 | 232.73 | 232.73 | reported | 113.82 | 113.82 | 113.82 | reported |
| `psrr_10mhz` | differential gain over supply-to-differential gain at 10 MHz, AC on the supply source ahead of 1 Ohm and 10 nH, wide mode (reported) | none | dB | 216.69 | 216.69 | 216.69 | reported | 90.843 | 90.843 | 90.843 | reported |
| `psr_cm_1mhz` | output common mode over the supply's AC at 1 MHz, wide mode (reported) | none | dB | -7.5028 | -7.5028 | -7.5028 | reported | -7.5272 | -7.5272 | -7.5272 | reported |
| `psr_cm_10mhz` | output common mode over the supply's AC at 10 MHz, wide mode (reported) | none | dB | -14.614 | -14.614 | -14.614 | reported | -13.81 | -13.81 | -13.81 | reported |
| `func_loop_done` | the loop's done pin at the start of func's idle window (high: the code is the loop's) | >= 0.8 | V | not run | not run | not run | not run | 1.61 | 1.7938 | 1.9702 | met |
| `tune_code_error` | the loop's code against the search's best code, each mode: 0 when equal, or the neighbour within 0.5% of a tie; else 1 | <= 0 |  | not run | not run | not run | not run | 0 | 0 | 1 | missed |
| `tune_fc` | cutoff at the loop's code against 20 MHz (wide) and 10 MHz (narrow), from the search's sweep of every code | -4 to 4 | % | not run | not run | not run | not run | -2.5338 | -1.1808 * | 3.0528 | met |
| `tune_trim_changes` | changes of the filter's trim pins in one calibration (the trim register loads only at done) | <= 1 |  | not run | not run | not run | not run | 1 | 1 | 1 | met |
| `tune_done` | time from the rising edge of rst_n or cal to done | <= 500 | ns | not run | not run | not run | not run | 290.31 | 290.61 | 291.47 | met |
| `tune_idle` | the loop's supply current after done with the 40 MHz clock running, averaged over 2 periods from 150 ns after done (vth settled at vss) | <= 1 | uA | not run | not run | not run | not run | 0.27948 | 0.3221 | 0.3882 | met |
| `tune_forward` | largest forward bias of a junction of the replica over both calibrations | <= 300 | mV | not run | not run | not run | not run | 37.369 | 69.057 | 158.31 | met |
| `logic_failures` | failures of the SAR's self-checking bench on its RTL, reset test included | <= 0 |  | not run | not run | not run | not run | 0 | 0 | 0 | met |
| `logic_gate_failures` | failures of the same bench on the synthesised netlist of the kit's cells | <= 0 |  | not run | not run | not run | not run | 0 | 0 | 0 | met |
| `logic_netlist` | cells/jb_sar.spice against a fresh synthesis of rtl/jb_sar.sv: 1 when they differ | <= 0 |  | not run | not run | not run | not run | 0 | 0 | 0 | met |
| `logic_lint` | Verilator's lint warnings on the SAR's RTL (-Wall) | <= 0 |  | not run | not run | not run | not run | 0 | 0 | 0 | met |
| `otacm_ugf` | unity-gain frequency of the extracted OTA with its common-mode loop, loaded by the wide-mode filter at the largest trim code | >= 200 | MHz | not run | not run | not run | not run | 247.93 | 322.53 | 416.87 | met |
| `otacm_cm_margin` | CM current a side that the CM loop can still sink or source before the output CM moves 10 mV, the nearer of the two | >= 150 | uA | not run | not run | not run | not run | 274.15 | 505.51 | 814 | met |
| `otacm_well_forward` | forward bias of the feedforward pair's source to n-well junction (t3 - nw) | <= 200 | mV | not run | not run | not run | not run | 72.942 | 102.35 | 155.07 | met |

A typ marked * is the worst of several values at tt (one for each OTA, trim code, mode, ramp or release that the row covers), worst in the row's own sense: the least for a lower limit, the greatest for an upper one, the nearest either limit for a window.
<!-- end: electrical -->

The tuning loop's rows are simulated with its SAR as the kit's standard cells (`cells/jb_sar.spice`),
whose netlists carry no junction areas and no wiring inside the cells, which the specification asks of a
simulated schematic: `tune_idle` is the current of the cells without them.

## 5. Mismatch statistics

The mismatch rows run 40 fixed-seed samples of the OTA bench at ss in each mode they name. Only the
extracted-OTA run has samples. The table below gives, for each row and mode, the number of sample runs,
the number of values (one for each OTA and trim code that the bench reads), their mean, their sample
standard deviation and the worst of them. The untrimmed offset row keeps only its standard deviation in
the run's table of values, so its samples are read from each run's log, and `make datasheet` checks that
their standard deviation is the one that signoff judged.

<!-- generated: mismatch -->
| row | mode | runs | values | mean | sigma | worst | limit | unit | read from |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| `mc_pm_dm` | wide | 40 | 240 | 62.341 | 2.6523 | 56.611 | >= 40 | deg | values.csv |
| `mc_pm_dm` | narrow | 40 | 240 | 70.073 | 2.8276 | 64.603 | >= 40 | deg | values.csv |
| `mc_pm_cm` | wide | 40 | 240 | 84.51 | 3.7027 | 77.39 | >= 40 | deg | values.csv |
| `mc_pm_cm` | narrow | 40 | 240 | 83.179 | 2.231 | 76.207 | >= 40 | deg | values.csv |
| `mc_vocm` | wide | 40 | 80 | 1.2305 | 4.3884 | 13.092 | -50 to 50 | mV | values.csv |
| `mc_vocm` | narrow | 40 | 80 | -1.4916 | 4.6768 | -11.465 | -50 to 50 | mV | values.csv |
| `mc_offset` | wide | 40 | 40 | -0.45895 | 4.4849 | -10.613 | none | mV | the runs' command.log |
<!-- end: mismatch -->

## 6. Trim

The trim bench sweeps all 16 codes in one simulation for each mode and chooses the code whose cutoff lies
nearest the target by ratio, the lower code on a tie. The tables below give the cutoff at every code at
each corner, from the extracted-OTA run.

<!-- generated: trim_codes -->
The table below gives the cutoff at every code at tt, where the search chose code 6 in wide mode and code 7 in narrow mode.

| code | wide cutoff (MHz) | narrow cutoff (MHz) |
| --- | --- | --- |
| 0 | 27.106 | 13.817 |
| 1 | 25.676 | 13.085 |
| 2 | 24.336 | 12.399 |
| 3 | 23.184 | 11.807 |
| 4 | 22.091 | 11.246 |
| 5 | 21.142 | 10.758 |
| 6 | **20.233** (chosen) | 10.291 |
| 7 | 19.436 | **9.8819** (chosen) |
| 8 | 18.668 | 9.4869 |
| 9 | 17.989 | 9.1381 |
| 10 | 17.331 | 8.7997 |
| 11 | 16.746 | 8.4992 |
| 12 | 16.175 | 8.2059 |
| 13 | 15.666 | 7.9442 |
| 14 | 15.166 | 7.6875 |
| 15 | 14.718 | 7.4575 |

The table below gives the cutoff at every code at ss, where the search chose code 2 in wide mode and code 2 in narrow mode.

| code | wide cutoff (MHz) | narrow cutoff (MHz) |
| --- | --- | --- |
| 0 | 21.795 | 11.129 |
| 1 | 20.611 | 10.524 |
| 2 | **19.508** (chosen) | **9.9595** (chosen) |
| 3 | 18.559 | 9.4728 |
| 4 | 17.665 | 9.0133 |
| 5 | 16.887 | 8.6133 |
| 6 | 16.147 | 8.2322 |
| 7 | 15.497 | 7.8977 |
| 8 | 14.874 | 7.5763 |
| 9 | 14.322 | 7.2922 |
| 10 | 13.79 | 7.0177 |
| 11 | 13.316 | 6.7733 |
| 12 | 12.855 | 6.536 |
| 13 | 12.444 | 6.3238 |
| 14 | 12.041 | 6.1165 |
| 15 | 11.68 | 5.9304 |

The table below gives the cutoff at every code at ff, where the search chose code 13 in wide mode and code 13 in narrow mode.

| code | wide cutoff (MHz) | narrow cutoff (MHz) |
| --- | --- | --- |
| 0 | 34.132 | 17.363 |
| 1 | 32.375 | 16.466 |
| 2 | 30.718 | 15.62 |
| 3 | 29.296 | 14.893 |
| 4 | 27.94 | 14.199 |
| 5 | 26.764 | 13.597 |
| 6 | 25.632 | 13.017 |
| 7 | 24.642 | 12.51 |
| 8 | 23.683 | 12.018 |
| 9 | 22.838 | 11.585 |
| 10 | 22.014 | 11.163 |
| 11 | 21.283 | 10.789 |
| 12 | 20.567 | 10.422 |
| 13 | **19.93** (chosen) | **10.095** (chosen) |
| 14 | 19.302 | 9.7735 |
| 15 | 18.74 | 9.486 |

The table below gives the cutoff at every code at ss_hot, where the search chose code 0 in wide mode and code 1 in narrow mode.

| code | wide cutoff (MHz) | narrow cutoff (MHz) |
| --- | --- | --- |
| 0 | **20.145** (chosen) | 10.296 |
| 1 | 19.082 | **9.7466** (chosen) |
| 2 | 18.084 | 9.2311 |
| 3 | 17.227 | 8.7877 |
| 4 | 16.413 | 8.367 |
| 5 | 15.707 | 8.0015 |
| 6 | 15.03 | 7.6514 |
| 7 | 14.436 | 7.3449 |
| 8 | 13.864 | 7.0493 |
| 9 | 13.359 | 6.7885 |
| 10 | 12.868 | 6.5352 |
| 11 | 12.433 | 6.3107 |
| 12 | 12.008 | 6.0914 |
| 13 | 11.628 | 5.8959 |
| 14 | 11.256 | 5.7041 |
| 15 | 10.922 | 5.5325 |

The table below gives the cutoff at every code at fs_hot, where the search chose code 13 in wide mode and code 13 in narrow mode.

| code | wide cutoff (MHz) | narrow cutoff (MHz) |
| --- | --- | --- |
| 0 | 33.89 | 17.266 |
| 1 | 32.167 | 16.385 |
| 2 | 30.53 | 15.547 |
| 3 | 29.135 | 14.831 |
| 4 | 27.794 | 14.143 |
| 5 | 26.638 | 13.549 |
| 6 | 25.517 | 12.973 |
| 7 | 24.543 | 12.473 |
| 8 | 23.593 | 11.985 |
| 9 | 22.761 | 11.557 |
| 10 | 21.943 | 11.137 |
| 11 | 21.224 | 10.768 |
| 12 | 20.512 | 10.402 |
| 13 | **19.884** (chosen) | **10.08** (chosen) |
| 14 | 19.26 | 9.7593 |
| 15 | 18.706 | 9.475 |
<!-- end: trim_codes -->

The table below sums up the chosen code of each corner and mode, its cutoff, and its distance from the
target.

<!-- generated: trim_chosen -->
| corner | mode | code | cutoff (MHz) | off target (%) | 4% band |
| --- | --- | --- | --- | --- | --- |
| tt | wide | 6 | 20.233 | +1.16 | within |
| tt | narrow | 7 | 9.8819 | -1.18 | within |
| ss | wide | 2 | 19.508 | -2.46 | within |
| ss | narrow | 2 | 9.9595 | -0.40 | within |
| ff | wide | 13 | 19.93 | -0.35 | within |
| ff | narrow | 13 | 10.095 | +0.95 | within |
| ss_hot | wide | 0 | 20.145 | +0.72 | within |
| ss_hot | narrow | 1 | 9.7466 | -2.53 | within |
| fs_hot | wide | 13 | 19.884 | -0.58 | within |
| fs_hot | narrow | 13 | 10.08 | +0.80 | within |
<!-- end: trim_chosen -->

<!-- generated: fig_codes -->
![Response over the 16 trim codes](plots/ds_codes.png)

Differential response at every trim code, wide mode above and narrow mode below, the chosen codes (6 wide, 7 narrow) in black. Trim bench at tt, extracted-OTA sign-off run.
<!-- end: fig_codes -->

<!-- generated: fig_cutoff_corners -->
![Cutoff against trim code at each corner](plots/ds_cutoff_corners.png)

Cutoff against trim code at tt, ss, ff, ss_hot, fs_hot in each mode, the chosen code of each corner ringed, the 4% band shaded. Trim bench, extracted-OTA sign-off run.
<!-- end: fig_cutoff_corners -->

## 7. Noise, distortion and loops

The plots of this section come from the extracted-OTA run. The noise bench runs `.noise` in wide mode at
the corner's chosen code and integrates the differential output noise from 1 kHz to 20 MHz.

<!-- generated: fig_noise -->
![Output noise density](plots/ds_noise.png)

Differential output noise density in wide mode at the corner's chosen code, 116.2 uVrms at tt (code 6), 113.8 uVrms at ss (code 2), 120.5 uVrms at ff (code 13), 143.2 uVrms at ss_hot (code 0), 120.5 uVrms at fs_hot (code 13) from 1 kHz to 20 MHz. Noise bench at tt, ss, ff, ss_hot, fs_hot, extracted-OTA sign-off run.
<!-- end: fig_noise -->

The noise bench also prints each device group's share of the integrated output noise power, from
ngspice's per-generator totals. The groups follow the nets of each device, since the drawn block's
devices have other names than the schematic's. The table below gives the budget at tt and at ss_hot, the
noise corner (slow, 1.62 V, 100 C, high R and C), where the trim holds R C, so the least capacitance and the
highest resistance meet at the highest temperature.

<!-- generated: noise_budget -->
| group | tt (% of the power) | ss_hot (% of the power) |
| --- | --- | --- |
| OTA1 first pair | 9.73 | 10.40 |
| OTA1 first-stage PMOS loads | 2.63 | 2.76 |
| OTA1, the rest | 0.70 | 1.19 |
| OTA2 first pair | 3.39 | 3.74 |
| OTA2 first-stage PMOS loads | 0.89 | 0.97 |
| OTA2, the rest | 0.38 | 0.68 |
| R_in | 14.13 | 13.81 |
| R_Q | 20.35 | 19.82 |
| R2 | 33.30 | 32.61 |
| R3 | 14.23 | 13.80 |
| trim and mode switches | 0.05 | 0.04 |
| bias | 0.00 | 0.00 |
| source and pin resistors | 0.21 | 0.18 |
| **integrated noise (uVrms)** | 116.2 | 143.2 |
<!-- end: noise_budget -->

The distortion bench drives the filter to 0.8 Vppd of differential output at 1 MHz and takes the third
harmonic over the last microsecond of the record.

<!-- generated: fig_hd3 -->
![Output spectrum at 1 MHz](plots/ds_hd3.png)

Spectrum of the last microsecond of the output, 1 MHz at 0.8 Vppd, code 6, with HD3 at -94.31 dBc. HD3 bench at tt, wide mode, extracted-OTA sign-off run.
<!-- end: fig_hd3 -->

The OTA bench opens each loop in the closed filter by Tian's probe and combines its two injections by
Middlebrook's formula. The phase margin of a loop is the least over all its 0 dB crossings.

<!-- generated: fig_loops -->
![Loop gains of the two OTAs](plots/ds_loops.png)

Loop gain of each OTA's differential (DM) and common-mode (CM) loop by Tian's probe in the closed filter, magnitude above and phase below. The least phase margins are OTA1 DM 58.2 deg at 472.9 MHz, OTA2 DM 57.8 deg at 340.7 MHz, OTA1 CM 90.2 deg at 17.09 MHz, OTA2 CM 80.2 deg at 19.82 MHz. OTA bench at tt, wide mode, code 8, extracted-OTA sign-off run.
<!-- end: fig_loops -->

## 8. Model

The model is a real-number SystemVerilog model of the filter, `jb_filter_rnm` in
`model/jb_filter_rnm.sv`. It is meant for a receiver's chip-level simulation, where the transistors
would cost too much, and for records too long for SPICE, such as a two-tone test over thousands of
cutoff periods. Its ports are those of the filter. `inp`, `inn`, `outp` and `outn` are `real` voltages,
`mode` is high for wide mode and `trim[3:0]` is the trim code.

### 8.1 Equations

The model samples `inp - inn` at `SAMPLE_HZ`, 1 GHz, so 50 samples fall in a period at 20 MHz. Each sample
passes a biquad made by the bilinear transform, prewarped at its centre frequency f0, whose DC gain K,
f0 and Q follow from the network and the OTAs. Each integrator's feedback admittance grows by every
admittance at its OTA's input divided by the OTA's gain:

```
Y1 = G_Q + sC1 + (G_IN + G_3 + G_Q + GVG1 + s(C1 + CVG1)) / A1(s)
Y2 = sC2 + (G_2 + GVG2 + s(C2 + CVG2)) / A2(s)
H(s) = G_IN G_2 / (Y1 Y2 + G_2 G_3),    A(s) = A0 / (1 + 2 zeta s/wn + (s/wn)^2)
```

G_IN is the conductance of the input resistor in series with the source's `R_SOURCE`, 50 Ohm by default.
C1 and C2 are the banks at the trim code, each a fixed part and four bits. CVG and GVG load each
virtual-ground node, the node's own wiring and switch parasitics and the OTA's input. The biquad
K / (1 - (f/f0)^2 + j f/(Q f0)) equals H at DC and at its own cutoff, which a few passes find. The output
then takes a third-order term, v = y + K3 y^3, and is clipped at +-SWING before it is split about `VCM`.

### 8.2 Use

The defaults of the parameters are those of tt. For another corner, the table below gives the
overrides, which the model bench writes in each run's folder as `jb_filter_params.svh`, one `.NAME(value)`
a line, to be included in the instance's parameter list. A change of `mode` or `trim` takes effect at the
next sample and keeps the biquad's state; the transient of the switching itself is not modelled. An unknown `mode` or `trim`
holds both outputs at `VCM`. The model runs in Icarus Verilog 13 (`iverilog -g2012`) and in Verilator 5
(`--binary`, or `--timing` in a larger bench), since its sample loop is a delay.

The model leaves out the input's common mode, the supply, noise, offset and mismatch. Each OTA's gain is
taken into its load at the corner's chosen code, so at a code far from it the cutoff may stray somewhat
further from the transistors' than the table in section 8.3 shows. K3 is the output OTA's open-loop cubic,
fitted over 0.8 Vppd on a slow ramp, divided by its loop gain in the filter at 1 MHz; the first OTA's
distortion is left out, since at 1 MHz its output swings about a twentieth of the second's.
`make model-check CORNER=ss` runs the model bench at one corner and prints its comparison.

### 8.3 Parameters and agreement

The table below gives the model's parameter overrides at each corner. A parameter that a corner does not
set keeps the model's default.

<!-- generated: model_params -->
| parameter | tt | ss | ff | ss_hot | fs_hot |
| --- | --- | --- | --- | --- | --- |
| `R_SOURCE` | `50` | `50` | `50` | `50` | `50` |
| `R_IN` | `3280.04508` | `3642.40622` | `2926.99236` | `3874.66045` | `2915.71146` |
| `R_Q` | `2354.60376` | `2615.07885` | `2100.67874` | `2779.40732` | `2092.58845` |
| `R_2` | `3330.16535` | `3698.04413` | `2971.74395` | `3933.97752` | `2960.28956` |
| `R_3` | `3330.16535` | `3698.04413` | `2971.74395` | `3933.97752` | `2960.28956` |
| `C1_FIXED_WIDE` | `1.86207831e-12` | `2.09317019e-12` | `1.64507009e-12` | `2.09852877e-12` | `1.6627359e-12` |
| `C1_BIT0_WIDE` | `9.4145242e-14` | `1.08419606e-13` | `8.10857311e-14` | `1.07624178e-13` | `8.01706643e-14` |
| `C1_BIT1_WIDE` | `1.92689731e-13` | `2.21539376e-13` | `1.66310032e-13` | `2.20398939e-13` | `1.65062532e-13` |
| `C1_BIT2_WIDE` | `3.85268528e-13` | `4.42891628e-13` | `3.32542095e-13` | `4.40695688e-13` | `3.30066192e-13` |
| `C1_BIT3_WIDE` | `7.70167152e-13` | `8.85175056e-13` | `6.64847649e-13` | `8.81085995e-13` | `6.59952646e-13` |
| `C2_FIXED_WIDE` | `1.86207831e-12` | `2.09317019e-12` | `1.64507009e-12` | `2.09852877e-12` | `1.6627359e-12` |
| `C2_BIT0_WIDE` | `9.41452422e-14` | `1.08419607e-13` | `8.10857312e-14` | `1.07624178e-13` | `8.01706643e-14` |
| `C2_BIT1_WIDE` | `1.92689731e-13` | `2.21539376e-13` | `1.66310032e-13` | `2.20398939e-13` | `1.65062532e-13` |
| `C2_BIT2_WIDE` | `3.85268528e-13` | `4.42891628e-13` | `3.32542095e-13` | `4.40695688e-13` | `3.30066192e-13` |
| `C2_BIT3_WIDE` | `7.70167152e-13` | `8.85175055e-13` | `6.64847649e-13` | `8.81085995e-13` | `6.59952646e-13` |
| `CVG1_WIDE` | `1.85217483e-12` | `1.7702226e-12` | `2.07307823e-12` | `1.72883844e-12` | `2.02777157e-12` |
| `GVG1_WIDE` | `7.62489247e-05` | `5.50137687e-05` | `9.43470641e-05` | `5.65354818e-05` | `8.87491994e-05` |
| `CVG2_WIDE` | `1.84771711e-12` | `1.76344081e-12` | `2.06984408e-12` | `1.72130829e-12` | `2.02397222e-12` |
| `GVG2_WIDE` | `7.59007734e-05` | `5.48046304e-05` | `9.3789997e-05` | `5.63315059e-05` | `8.82482054e-05` |
| `A1_GAIN_WIDE` | `273.129118` | `252.222289` | `182.456531` | `250.494417` | `154.305615` |
| `A1_FN_WIDE` | `19707183.1` | `17894907.6` | `27655950.5` | `20190273.8` | `28898648.1` |
| `A1_ZETA_WIDE` | `2.56694383` | `3.14950695` | `1.7937973` | `3.25933748` | `1.74823782` |
| `A2_GAIN_WIDE` | `433.563163` | `408.061757` | `282.885686` | `391.25529` | `234.674236` |
| `A2_FN_WIDE` | `12010122.2` | `10049224.9` | `18037553.7` | `11141985.8` | `19165686.2` |
| `A2_ZETA_WIDE` | `1.75528905` | `2.01762091` | `1.35261431` | `2.03343315` | `1.33460809` |
| `SWING_WIDE` | `1.55608261` | `1.41436026` | `1.38958507` | `1.3484225` | `1.04921124` |
| `K3_WIDE` | `-0.000171144057` | `-0.000208667545` | `-0.000395761763` | `-0.000404226813` | `-0.00155150293` |
| `C1_FIXED_NARROW` | `3.62621593e-12` | `4.07599022e-12` | `3.20215054e-12` | `4.08160506e-12` | `3.21964797e-12` |
| `C1_BIT0_NARROW` | `1.87482038e-13` | `2.15430137e-13` | `1.61719072e-13` | `2.14674114e-13` | `1.60016554e-13` |
| `C1_BIT1_NARROW` | `3.83782301e-13` | `4.40326034e-13` | `3.31706219e-13` | `4.39654932e-13` | `3.29445951e-13` |
| `C1_BIT2_NARROW` | `7.67583687e-13` | `8.80668195e-13` | `6.63397284e-13` | `8.7929328e-13` | `6.58883019e-13` |
| `C1_BIT3_NARROW` | `1.53519788e-12` | `1.76137777e-12` | `1.32677434e-12` | `1.75856243e-12` | `1.31775076e-12` |
| `C2_FIXED_NARROW` | `3.62621593e-12` | `4.07599022e-12` | `3.20215054e-12` | `4.08160506e-12` | `3.21964797e-12` |
| `C2_BIT0_NARROW` | `1.87482038e-13` | `2.15430137e-13` | `1.61719072e-13` | `2.14674114e-13` | `1.60016554e-13` |
| `C2_BIT1_NARROW` | `3.83782301e-13` | `4.40326034e-13` | `3.31706219e-13` | `4.39654932e-13` | `3.29445951e-13` |
| `C2_BIT2_NARROW` | `7.67583687e-13` | `8.80668195e-13` | `6.63397284e-13` | `8.7929328e-13` | `6.58883019e-13` |
| `C2_BIT3_NARROW` | `1.53519788e-12` | `1.76137777e-12` | `1.32677434e-12` | `1.75856243e-12` | `1.31775076e-12` |
| `CVG1_NARROW` | `2.50912673e-12` | `2.34119247e-12` | `2.75773006e-12` | `2.36384639e-12` | `2.71568846e-12` |
| `GVG1_NARROW` | `4.09732827e-05` | `2.97077154e-05` | `5.19843277e-05` | `3.04463481e-05` | `4.95609797e-05` |
| `CVG2_NARROW` | `2.50418269e-12` | `2.33369423e-12` | `2.75408133e-12` | `2.35680256e-12` | `2.71142768e-12` |
| `GVG2_NARROW` | `4.07649979e-05` | `2.95782976e-05` | `5.16459161e-05` | `3.03034038e-05` | `4.92379617e-05` |
| `A1_GAIN_NARROW` | `183.267976` | `160.047051` | `152.689442` | `170.608973` | `136.991706` |
| `A1_FN_NARROW` | `10413921.3` | `9556206.96` | `13931115.3` | `10061472.6` | `14458921.2` |
| `A1_ZETA_NARROW` | `2.28195304` | `2.78630246` | `1.74397311` | `2.75126391` | `1.69081591` |
| `A2_GAIN_NARROW` | `321.783432` | `285.960298` | `262.314295` | `295.170155` | `233.080791` |
| `A2_FN_NARROW` | `6566548.42` | `5606432.32` | `9214536.97` | `5973266.9` | `9643477.23` |
| `A2_ZETA_NARROW` | `1.60992247` | `1.83983054` | `1.32418445` | `1.82968603` | `1.29867764` |
| `SWING_NARROW` | `1.47404766` | `1.23957894` | `1.44613572` | `1.32551328` | `1.15012741` |
| `K3_NARROW` | `-0.000355227503` | `-0.000682372172` | `-0.000368204019` | `-0.000499617745` | `-0.000853328013` |
| `VCM` | `0.9` | `0.81` | `0.99` | `0.81` | `0.81` |
<!-- end: model_params -->

The table below gives the centre frequency f0, the Q and the DC gain that the model takes from its parameters at each corner
and mode, at the chosen trim code.

<!-- generated: model_figures -->
| corner | mode | code | f0 (MHz) | Q | DC gain (dB) |
| --- | --- | --- | --- | --- | --- |
| tt | wide | 6 | 18.541 | 0.7808 | -0.03545 |
| tt | narrow | 7 | 9.0576 | 0.7833 | -0.04353 |
| ss | wide | 2 | 17.29 | 0.8139 | -0.02324 |
| ss | narrow | 2 | 8.7376 | 0.8306 | -0.03501 |
| ff | wide | 13 | 18.791 | 0.7553 | -0.07148 |
| ff | narrow | 13 | 9.5417 | 0.7552 | -0.07008 |
| ss_hot | wide | 0 | 17.935 | 0.809 | -0.0181 |
| ss_hot | narrow | 1 | 8.7069 | 0.8116 | -0.02657 |
| fs_hot | wide | 13 | 18.71 | 0.7588 | -0.08279 |
| fs_hot | narrow | 13 | 9.5518 | 0.7564 | -0.07719 |
<!-- end: model_figures -->

The table below compares the model's cutoff with the transistors' at the same corner and trim code on
each simulator, against the row's window of -3 to 3%, and gives the model's IM3 against its stretch limit
of -60 dBc.

<!-- generated: model_fc -->
| corner | mode | simulator | code | transistor cutoff (MHz) | model cutoff (MHz) | error (%) | IM3 (dBc) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | wide | icarus | 6 | 20.233 | 20.272 | +0.19 | -105.8 |
| tt | wide | verilator | 6 | 20.233 | 20.272 | +0.19 | -105.8 |
| tt | narrow | icarus | 7 | 9.8819 | 9.9302 | +0.49 | -99.49 |
| tt | narrow | verilator | 7 | 9.8819 | 9.9302 | +0.49 | -99.49 |
| ss | wide | icarus | 2 | 19.508 | 19.517 | +0.04 | -104.1 |
| ss | wide | verilator | 2 | 19.508 | 19.517 | +0.04 | -104.1 |
| ss | narrow | icarus | 2 | 9.9595 | 10.009 | +0.49 | -93.77 |
| ss | narrow | verilator | 2 | 9.9595 | 10.009 | +0.49 | -93.77 |
| ff | wide | icarus | 13 | 19.93 | 19.982 | +0.26 | -98.64 |
| ff | wide | verilator | 13 | 19.93 | 19.982 | +0.26 | -98.64 |
| ff | narrow | icarus | 13 | 10.095 | 10.147 | +0.51 | -99.25 |
| ff | narrow | verilator | 13 | 10.095 | 10.147 | +0.51 | -99.25 |
| ss_hot | wide | icarus | 0 | 20.145 | 20.154 | +0.05 | -98.35 |
| ss_hot | wide | verilator | 0 | 20.145 | 20.154 | +0.05 | -98.35 |
| ss_hot | narrow | icarus | 1 | 9.7466 | 9.8094 | +0.64 | -96.47 |
| ss_hot | narrow | verilator | 1 | 9.7466 | 9.8094 | +0.64 | -96.47 |
| fs_hot | wide | icarus | 13 | 19.884 | 19.976 | +0.46 | -86.8 |
| fs_hot | wide | verilator | 13 | 19.884 | 19.976 | +0.46 | -86.8 |
| fs_hot | narrow | icarus | 13 | 10.08 | 10.171 | +0.90 | -91.96 |
| fs_hot | narrow | verilator | 13 | 10.08 | 10.171 | +0.90 | -91.96 |
<!-- end: model_fc -->

<!-- generated: fig_model_twotone -->
![Two-tone spectra of the model](plots/ds_model_twotone.png)

Output spectrum of the model's 1.2 ms two-tone record at 1.0 and 1.1 MHz from 0.6 to 1.5 MHz, which holds the tones and their third-order products at 0.9 and 1.2 MHz, wide mode above and narrow mode below, on each simulator. Model bench at tt, at the transistors' chosen codes of the extracted-OTA sign-off run.
<!-- end: fig_model_twotone -->

## 9. Layout and schematics

The OTA with its common-mode loop (`jb_otacm`) is the one drawn block. Its layout, drawn in Magic with the
kit's own device generators, is shown below.

![Layout of jb_otacm](plots/jb_otacm_layout.png)

The leaves are xschem schematics, with the reason for each device's size beside it. The OTA (`jb_ota`) is
shown below.

![Schematic of jb_ota](plots/jb_ota.png)

The common-mode loop of each OTA (`jb_cmfb`) is shown below.

![Schematic of jb_cmfb](plots/jb_cmfb.png)

The bias (`jb_bias`) is shown below.

![Schematic of jb_bias](plots/jb_bias.png)

The capacitor bank with its four trim switches (`jb_capbank`) is shown below.

![Schematic of jb_capbank](plots/jb_capbank.png)

The mode switch (`jb_modesw`) is shown below.

![Schematic of jb_modesw](plots/jb_modesw.png)
