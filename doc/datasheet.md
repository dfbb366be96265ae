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

The sign-off runs judge every row at the three corners in the table below, which is read from the
specification's own corner list.

<!-- generated: corners -->
| corner | process | supply (V) | temperature (C) | resistors | capacitors |
| --- | --- | --- | --- | --- | --- |
| tt | tt | 1.8 | 27 | typical | typical |
| ss | ss | 1.62 | -20 | high | high |
| ff | ff | 1.98 | 100 | low | low |
<!-- end: corners -->

## 4. Electrical characteristics

Two sign-off runs of the filter's configuration feed this section. The schematic run takes every leaf
from its xschem schematic, the OTA included, with no layout at all. The extracted-OTA run is the sign-off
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
| `func_pass` | `func.pass_db` | `benches/func.sp`, then `python3 benches/jbmeas.py func` | tt, ss, ff | defaults | none | locked specification of jacbiquad |
| `func_stop` | `func.stop_db` | `benches/func.sp`, then `python3 benches/jbmeas.py func` | tt, ss, ff | defaults | none | locked specification of jacbiquad |
| `ota_gain` | `ota.gain_db` | `python3 benches/jbsearch.py ota` | tt, ss, ff | wide = 1 | none | locked specification of jacbiquad |
| `ota_ugf` | `ota.ugf_mhz` | `python3 benches/jbsearch.py ota` | tt, ss, ff | wide = 1 | none | locked specification of jacbiquad |
| `ota_ugf_stretch` | `ota.ugf_mhz` | `python3 benches/jbsearch.py ota` | tt, ss, ff | wide = 1 | none | locked specification of jacbiquad |
| `pm_dm` | `ota.pm_dm_deg` | `python3 benches/jbsearch.py ota` | tt, ss, ff | wide = 0 and 1 | none | locked specification of jacbiquad |
| `pm_cm` | `ota.pm_cm_deg` | `python3 benches/jbsearch.py ota` | tt, ss, ff | wide = 0 and 1 | none | locked specification of jacbiquad |
| `startup` | `startup.vocm_err_mv` | `benches/startup.sp` | tt, ss, ff | tramp = 1e-07 and 0.0001 | none | locked specification of jacbiquad |
| `fc_wide` | `trim.fc_wide_mhz` | `python3 benches/jbsearch.py trim` | tt, ss, ff | defaults | none | locked specification of jacbiquad |
| `fc_narrow` | `trim.fc_narrow_mhz` | `python3 benches/jbsearch.py trim` | tt, ss, ff | defaults | none | locked specification of jacbiquad |
| `noise` | `noise.noise_uvrms` | `python3 benches/jbsearch.py noise` | tt, ss, ff | defaults | none | locked specification of jacbiquad |
| `hd3` | `hd3.hd3_dbc` | `python3 benches/jbsearch.py hd3` | tt, ss, ff | wide = 0 and 1 | none | locked specification of jacbiquad |
| `power` | `func.power_mw` | `benches/func.sp`, then `python3 benches/jbmeas.py func` | tt | defaults | none | locked specification of jacbiquad |
| `mc_pm_dm` | `ota.pm_dm_deg` | `python3 benches/jbsearch.py ota` | ss | wide = 0 and 1 | 40 | locked specification of jacbiquad |
| `mc_pm_cm` | `ota.pm_cm_deg` | `python3 benches/jbsearch.py ota` | ss | wide = 0 and 1 | 40 | locked specification of jacbiquad |
| `mc_vocm` | `ota.vocm_err_mv` | `python3 benches/jbsearch.py ota` | ss | wide = 0 and 1 | 40 | locked specification of jacbiquad |
| `mc_offset` | `ota.offset_mv` | `python3 benches/jbsearch.py ota` | ss | wide = 1 | 40, their sigma | locked specification of jacbiquad |
| `model_fc` | `model.fc_err_pct` | `python3 benches/jbmodel.py` | tt, ss, ff | defaults | none | locked specification of jacbiquad |
| `model_im3` | `model.im3_dbc` | `python3 benches/jbmodel.py` | tt, ss, ff | defaults | none | locked specification of jacbiquad |
| `startup_idd` | `startup.idd_ma` | `benches/startup.sp` | tt, ss, ff | tramp = 1e-07 and 0.0001 | none | project of jacbiquad |
| `startup_idd_narrow` | `startup.idd_ma` | `benches/startup.sp` | tt, ss, ff | tramp = 1e-07 and 0.0001, wide = 0 | none | project of jacbiquad |
| `startup_release` | `startup.vocm_err_mv` | `benches/startup.sp` | tt, ss, ff | tramp = 1e-07, release = 1 and -1 | none | project of jacbiquad |
| `startup_release_narrow` | `startup.vocm_err_mv` | `benches/startup.sp` | tt, ss, ff | tramp = 1e-07, release = 1 and -1, wide = 0 | none | project of jacbiquad |
| `ota_gain_low_supply` | `ota.gain_db` | `python3 benches/jbsearch.py ota` | tt, ss, ff | vdd = 1.62 | none | project of jacbiquad |
| `headroom_swing` | `hd3.headroom_mv` | `python3 benches/jbsearch.py hd3` | tt, ss, ff | wide = 0 and 1 | none | project of jacbiquad |
| `cm_loop_gain` | `ota.cm_loop_db` | `python3 benches/jbsearch.py ota` | tt, ss, ff | wide = 0 and 1 | none | project of jacbiquad |
| `well_forward` | `ota.well_forward_mv` | `python3 benches/jbsearch.py ota` | tt, ss, ff | wide = 0 and 1 | none | project of jacbiquad |
| `cmfb_margin` | `ota.cmfb_margin_mv` | `python3 benches/jbsearch.py ota` | tt, ss, ff | wide = 0 and 1 | none | project of jacbiquad |
| `cmrr_1mhz` | `rejection.cmrr_1mhz_db` | `benches/rejection.sp` | tt | defaults | none | project of jacbiquad |
| `cmrr_10mhz` | `rejection.cmrr_10mhz_db` | `benches/rejection.sp` | tt | defaults | none | project of jacbiquad |
| `psrr_1mhz` | `rejection.psrr_1mhz_db` | `benches/rejection.sp` | tt | defaults | none | project of jacbiquad |
| `psrr_10mhz` | `rejection.psrr_10mhz_db` | `benches/rejection.sp` | tt | defaults | none | project of jacbiquad |
| `psr_cm_1mhz` | `rejection.psr_cm_1mhz_db` | `benches/rejection.sp` | tt | defaults | none | project of jacbiquad |
| `psr_cm_10mhz` | `rejection.psr_cm_10mhz_db` | `benches/rejection.sp` | tt | defaults | none | project of jacbiquad |
| `otacm_ugf` | `otacm.ugf_mhz` | `benches/otacm.sp`, then `python3 benches/opcheck.py` | tt, ss, ff | defaults | none | locked specification of jb_otacm |
| `otacm_cm_margin` | `otacm.cm_margin_ua` | `benches/otacm.sp`, then `python3 benches/opcheck.py` | tt, ss, ff | defaults | none | project of jb_otacm |
| `otacm_well_forward` | `otacm.well_forward_mv` | `benches/otacm.sp`, then `python3 benches/opcheck.py` | tt, ss, ff | defaults | none | project of jb_otacm |
<!-- end: sources -->

The table below gives every row of the specification and of the project with its limit, and min, typ and
max in each run. typ is the value at tt, and min and max span every value of the row at tt, ss and ff,
over the modes, OTAs, trim codes, ramps and releases that the row covers. The mismatch rows are judged on
their samples alone, whose statistics are in section 5. A row that a run did not measure reads "not run".
The status is met or missed against the limit, marked stretch for a stretch row, and "reported" for a row
with no limit.

<!-- generated: electrical -->
| row | parameter | limit | unit | schematic min | schematic typ | schematic max | schematic status | extracted OTA min | extracted OTA typ | extracted OTA max | extracted OTA status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| `func_pass_tt` | passband gain at 1 MHz, whole filter from power-up, wide mode, typical | -1 to 1 | dB | -0.026451 | -0.026451 | -0.026451 | met | -0.026175 | -0.026175 | -0.026175 | met |
| `func_stop_tt` | rejection of a 100 MHz tone against the 1 MHz tone, wide mode, typical | >= 20 | dB | 27.339 | 27.339 | 27.339 | met | 27.084 | 27.084 | 27.084 | met |
| `func_pass` | passband gain at 1 MHz, whole filter from power-up, wide mode | -1 to 1 | dB | -0.073802 | -0.026451 | -0.014314 | met | -0.076666 | -0.026175 | -0.013859 | met |
| `func_stop` | rejection of a 100 MHz tone against the 1 MHz tone, wide mode | >= 20 | dB | 23.994 | 27.339 | 30.352 | met | 23.798 | 27.084 | 30.082 | met |
| `ota_gain` | OTA DC gain with the wide-mode filter as load, each OTA | >= 40 | dB | 43.001 | 49.218 * | 52.904 | met | 42.556 | 49.223 * | 52.936 | met |
| `ota_ugf` | OTA unity-gain frequency with the wide-mode filter as load, each OTA | >= 200 | MHz | 224.41 | 285.31 * | 595.58 | met | 215.61 | 273.55 * | 563.42 | met |
| `ota_ugf_stretch` | OTA unity-gain frequency, stretch | >= 350 | MHz | 224.41 | 285.31 * | 595.58 | missed (stretch) | 215.61 | 273.55 * | 563.42 | missed (stretch) |
| `pm_dm` | phase margin of each differential loop, by Tian's injection in the closed filter, both modes | >= 45 | deg | 49.983 | 54.244 * | 75.214 | met | 49.106 | 52.93 * | 72.316 | met |
| `pm_cm` | phase margin of each common-mode loop, by Tian's injection in the closed filter, both modes | >= 45 | deg | 83.035 | 85.19 * | 97.1 | met | 76.793 | 80.033 * | 90.4 | met |
| `startup` | each OTA's output common mode against its target 2 us after a supply ramp of 100 ns and of 100 us | -50 to 50 | mV | -7.9297 | -4.1317 * | 0.32846 | met | -7.9254 | -4.1053 * | 0.38734 | met |
| `fc_wide` | wide-mode -3 dB cutoff at the best trim code for the corner | 19.2 to 20.8 | MHz | 19.716 | 20.045 | 20.337 | met | 19.759 | 20.132 | 20.462 | met |
| `fc_narrow` | narrow-mode -3 dB cutoff at the best trim code for the corner | 9.6 to 10.4 | MHz | 9.7762 | 10.154 | 10.154 | met | 9.826 | 10.191 | 10.191 | met |
| `noise` | wide-mode differential output noise, 1 kHz to 20 MHz, from .noise | <= 150 | uVrms | 137.03 | 138.99 | 143.06 | met | 137.7 | 139.36 | 143.09 | met |
| `hd3` | third harmonic at 1 MHz and 0.8 Vpp differential output, both modes | <= -50 | dBc | -94.578 | -93.897 * | -87.84 | met | -94.366 | -93.586 * | -87.162 | met |
| `power` | idle supply power in wide mode, from a transient | <= 12 | mW | 11.191 | 11.191 | 11.191 | met | 11.19 | 11.19 | 11.19 | met |
| `mc_pm_dm` | phase margin of each differential loop over 40 mismatch samples, slow corner, both modes | >= 40 | deg | not run | not run | not run | not run | section 5 | section 5 | section 5 | met |
| `mc_pm_cm` | phase margin of each common-mode loop over 40 mismatch samples, slow corner, both modes | >= 40 | deg | not run | not run | not run | not run | section 5 | section 5 | section 5 | met |
| `mc_vocm` | each OTA's output common mode against its target over 40 mismatch samples, slow corner, both modes | -50 to 50 | mV | not run | not run | not run | not run | section 5 | section 5 | section 5 | met |
| `mc_offset` | untrimmed differential output offset, sigma of 40 mismatch samples, slow corner, wide mode (reported) | none | mV | not run | not run | not run | not run | section 5 | section 5 | section 5 | reported |
| `model_fc` | model cutoff against the transistors' at the same corner and trim code, both modes | -3 to 3 | % | -0.0027516 | 0.5013 * | 0.56895 | met | -0.0049149 | 0.50038 * | 0.55968 | met |
| `model_im3` | IM3 of the model's long two-tone record, stretch | <= -60 | dBc | -105.35 | -101.84 * | -94.032 | met (stretch) | -105.18 | -101.85 * | -93.192 | met (stretch) |
| `startup_idd` | settled supply current 2 us after each supply ramp, wide mode (a dead bias reads near zero) | 3.1 to 11.7 | mA | 4.0992 | 6.2391 * | 9.9415 | met | 4.0772 | 6.2383 * | 9.9697 | met |
| `startup_idd_narrow` | settled supply current 2 us after each supply ramp, narrow mode | 1.6 to 6.3 | mA | 2.1119 | 3.2216 * | 5.1761 | met | 2.0976 | 3.2208 * | 5.1944 | met |
| `startup_release` | each OTA's output CM 2 us after every OTA output is released from VDD (release = 1) or VSS (-1), wide mode | -50 to 50 | mV | -7.9297 | -4.1317 * | 0.32846 | met | -7.9254 | -4.1053 * | 0.38734 | met |
| `startup_release_narrow` | each OTA's output CM 2 us after every OTA output is released from VDD or VSS, narrow mode | -50 to 50 | mV | -12.937 | -7.745 * | -2.2647 | met | -12.961 | -7.7299 * | -2.2075 | met |
| `ota_gain_low_supply` | OTA DC gain with the wide-mode filter as load at the lowest supply, each OTA (the feedforward pair nears triode at fast, hot, 1.62 V) | >= 40 | dB | 42.19 | 48.674 * | 52.411 | met | 41.75 | 48.682 * | 52.461 | met |
| `headroom_swing` | least Vds - Vdsat of any OTA or CMFB device over a period of the 0.8 Vppd, 1 MHz output, both modes | >= 0 | mV | 38.189 | 189.55 * | 236.81 | met | 29.812 | 189.23 * | 236.63 | met |
| `cm_loop_gain` | low-frequency gain of each common-mode loop by Tian's probe: above 20 dB shows that the probe opens the CMFB loop | >= 20 | dB | 43.407 | 44.363 * | 45.187 | met | 43.329 | 44.347 * | 45.142 | met |
| `well_forward` | forward bias of the feedforward pair's source to n-well junction (t3 - nw) at the closed filter's operating point, each OTA | <= 200 | mV | 31.983 | 90.173 * | 137.17 | met | 36.468 | 102.53 * | 155.44 | met |
| `cmfb_margin` | least Vds - Vdsat of the error amplifier's output devices (on cmc) at the closed filter's operating point, each OTA | >= 50 | mV | 346.96 | 425.04 * | 592.86 | met | 347.38 | 425.43 * | 591.81 | met |
| `cmrr_1mhz` | differential gain over common-mode-to-differential gain at 1 MHz, from the source's common mode, wide mode (reported) | none | dB | 234.84 | 234.84 | 234.84 | reported | 120.07 | 120.07 | 120.07 | reported |
| `cmrr_10mhz` | differential gain over common-mode-to-differential gain at 10 MHz, from the source's common mode, wide mode (reported) | none | dB | 217.81 | 217.81 | 217.81 | reported | 100.78 | 100.78 | 100.78 | reported |
| `psrr_1mhz` | differential gain over supply-to-differential gain at 1 MHz, AC on the supply source ahead of 1 Ohm and 10 nH, wide mode (reported) | none | dB | 231.18 | 231.18 | 231.18 | reported | 122.31 | 122.31 | 122.31 | reported |
| `psrr_10mhz` | differential gain over supply-to-differential gain at 10 MHz, AC on the supply source ahead of 1 Ohm and 10 nH, wide mode (reported) | none | dB | 213.08 | 213.08 | 213.08 | reported | 91.843 | 91.843 | 91.843 | reported |
| `psr_cm_1mhz` | output common mode over the supply's AC at 1 MHz, wide mode (reported) | none | dB | -7.5382 | -7.5382 | -7.5382 | reported | -7.5627 | -7.5627 | -7.5627 | reported |
| `psr_cm_10mhz` | output common mode over the supply's AC at 10 MHz, wide mode (reported) | none | dB | -13.121 | -13.121 | -13.121 | reported | -12.851 | -12.851 | -12.851 | reported |
| `otacm_ugf` | unity-gain frequency of the extracted OTA with its common-mode loop, loaded by the wide-mode filter at the largest trim code | >= 200 | MHz | not run | not run | not run | not run | 215.72 | 273.69 | 348.42 | met |
| `otacm_cm_margin` | CM current a side that the CM loop can still sink or source before the output CM moves 10 mV, the nearer of the two | >= 150 | uA | not run | not run | not run | not run | 237.6 | 432.18 | 697.43 | met |
| `otacm_well_forward` | forward bias of the feedforward pair's source to n-well junction (t3 - nw) | <= 200 | mV | not run | not run | not run | not run | 73.052 | 102.53 | 155.42 | met |

A typ marked * is the worst of several values at tt (one for each OTA, trim code, mode, ramp or release that the row covers), worst in the row's own sense: the least for a lower limit, the greatest for an upper one, the nearest either limit for a window.
<!-- end: electrical -->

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
| `mc_pm_dm` | wide | 40 | 240 | 62.472 | 4.0829 | 54.95 | >= 40 | deg | values.csv |
| `mc_pm_dm` | narrow | 40 | 240 | 66.486 | 4.4575 | 58.438 | >= 40 | deg | values.csv |
| `mc_pm_cm` | wide | 40 | 240 | 82.761 | 3.5979 | 75.881 | >= 40 | deg | values.csv |
| `mc_pm_cm` | narrow | 40 | 240 | 83.388 | 1.5721 | 79.52 | >= 40 | deg | values.csv |
| `mc_vocm` | wide | 40 | 80 | 0.6854 | 4.2325 | 8.9459 | -50 to 50 | mV | values.csv |
| `mc_vocm` | narrow | 40 | 80 | -1.9305 | 4.5488 | -11.932 | -50 to 50 | mV | values.csv |
| `mc_offset` | wide | 40 | 40 | -1.1341 | 5.9088 | -19.308 | none | mV | the runs' command.log |
<!-- end: mismatch -->

## 6. Trim

The trim bench sweeps all 16 codes in one simulation for each mode and chooses the code whose cutoff lies
nearest the target by ratio, the lower code on a tie. The tables below give the cutoff at every code at
each corner, from the extracted-OTA run.

<!-- generated: trim_codes -->
The table below gives the cutoff at every code at tt, where the search chose code 6 in wide mode and code 6 in narrow mode.

| code | wide cutoff (MHz) | narrow cutoff (MHz) |
| --- | --- | --- |
| 0 | 26.932 | 13.644 |
| 1 | 25.517 | 12.929 |
| 2 | 24.192 | 12.257 |
| 3 | 23.052 | 11.678 |
| 4 | 21.971 | 11.128 |
| 5 | 21.032 | 10.65 |
| 6 | **20.132** (chosen) | **10.191** (chosen) |
| 7 | 19.343 | 9.7896 |
| 8 | 18.582 | 9.4016 |
| 9 | 17.91 | 9.0589 |
| 10 | 17.257 | 8.7261 |
| 11 | 16.678 | 8.4305 |
| 12 | 16.112 | 8.1418 |
| 13 | 15.607 | 7.8841 |
| 14 | 15.111 | 7.6312 |
| 15 | 14.666 | 7.4046 |

The table below gives the cutoff at every code at ss, where the search chose code 1 in wide mode and code 2 in narrow mode.

| code | wide cutoff (MHz) | narrow cutoff (MHz) |
| --- | --- | --- |
| 0 | 21.634 | 10.97 |
| 1 | **20.462** (chosen) | 10.378 |
| 2 | 19.372 | **9.826** (chosen) |
| 3 | 18.434 | 9.3499 |
| 4 | 17.551 | 8.9004 |
| 5 | 16.782 | 8.5087 |
| 6 | 16.05 | 8.1354 |
| 7 | 15.407 | 7.8076 |
| 8 | 14.791 | 7.4927 |
| 9 | 14.245 | 7.214 |
| 10 | 13.718 | 6.9447 |
| 11 | 13.249 | 6.705 |
| 12 | 12.793 | 6.4719 |
| 13 | 12.385 | 6.2634 |
| 14 | 11.987 | 6.0597 |
| 15 | 11.629 | 5.8768 |

The table below gives the cutoff at every code at ff, where the search chose code 13 in wide mode and code 13 in narrow mode.

| code | wide cutoff (MHz) | narrow cutoff (MHz) |
| --- | --- | --- |
| 0 | 33.751 | 17.162 |
| 1 | 32.023 | 16.285 |
| 2 | 30.393 | 15.457 |
| 3 | 28.993 | 14.744 |
| 4 | 27.658 | 14.063 |
| 5 | 26.5 | 13.472 |
| 6 | 25.384 | 12.903 |
| 7 | 24.409 | 12.405 |
| 8 | 23.463 | 11.921 |
| 9 | 22.63 | 11.495 |
| 10 | 21.816 | 11.079 |
| 11 | 21.096 | 10.71 |
| 12 | 20.389 | 10.349 |
| 13 | **19.759** (chosen) | **10.027** (chosen) |
| 14 | 19.139 | 9.7094 |
| 15 | 18.584 | 9.4257 |
<!-- end: trim_codes -->

The table below sums up the chosen code of each corner and mode, its cutoff, and its distance from the
target.

<!-- generated: trim_chosen -->
| corner | mode | code | cutoff (MHz) | off target (%) | 4% band |
| --- | --- | --- | --- | --- | --- |
| tt | wide | 6 | 20.132 | +0.66 | within |
| tt | narrow | 6 | 10.191 | +1.92 | within |
| ss | wide | 1 | 20.462 | +2.31 | within |
| ss | narrow | 2 | 9.826 | -1.74 | within |
| ff | wide | 13 | 19.759 | -1.20 | within |
| ff | narrow | 13 | 10.027 | +0.27 | within |
<!-- end: trim_chosen -->

<!-- generated: fig_codes -->
![Response over the 16 trim codes](plots/ds_codes.png)

Differential response at every trim code, wide mode above and narrow mode below, the chosen codes (6 wide, 6 narrow) in black. Trim bench at tt, extracted-OTA sign-off run.
<!-- end: fig_codes -->

<!-- generated: fig_cutoff_corners -->
![Cutoff against trim code at each corner](plots/ds_cutoff_corners.png)

Cutoff against trim code at tt, ss and ff in each mode, the chosen code of each corner ringed, the 4% band shaded. Trim bench, extracted-OTA sign-off run.
<!-- end: fig_cutoff_corners -->

## 7. Noise, distortion and loops

The plots of this section come from the extracted-OTA run. The noise bench runs `.noise` in wide mode at
the corner's chosen code and integrates the differential output noise from 1 kHz to 20 MHz.

<!-- generated: fig_noise -->
![Output noise density](plots/ds_noise.png)

Differential output noise density in wide mode at the corner's chosen code, 139.4 uVrms at tt (code 6), 137.7 uVrms at ss (code 1), 143.1 uVrms at ff (code 13) from 1 kHz to 20 MHz. Noise bench at tt, ss and ff, extracted-OTA sign-off run.
<!-- end: fig_noise -->

The distortion bench drives the filter to 0.8 Vppd of differential output at 1 MHz and takes the third
harmonic over the last microsecond of the record.

<!-- generated: fig_hd3 -->
![Output spectrum at 1 MHz](plots/ds_hd3.png)

Spectrum of the last microsecond of the output, 1 MHz at 0.8 Vppd, code 6, with HD3 at -94.37 dBc. HD3 bench at tt, wide mode, extracted-OTA sign-off run.
<!-- end: fig_hd3 -->

The OTA bench opens each loop in the closed filter by Tian's probe and combines its two injections by
Middlebrook's formula. The phase margin of a loop is the least over all its 0 dB crossings.

<!-- generated: fig_loops -->
![Loop gains of the two OTAs](plots/ds_loops.png)

Loop gain of each OTA's differential (DM) and common-mode (CM) loop by Tian's probe in the closed filter, magnitude above and phase below. The least phase margins are OTA1 DM 61.5 deg at 419.4 MHz, OTA2 DM 53.9 deg at 306.9 MHz, OTA1 CM 90.2 deg at 15.24 MHz, OTA2 CM 82.4 deg at 18.26 MHz. OTA bench at tt, wide mode, code 8, extracted-OTA sign-off run.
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
| parameter | tt | ss | ff |
| --- | --- | --- | --- |
| `R_SOURCE` | `50` | `50` | `50` |
| `R_IN` | `3280.04508` | `3642.40622` | `2926.99236` |
| `R_Q` | `2354.60376` | `2615.07885` | `2100.67874` |
| `R_2` | `3330.16535` | `3698.04413` | `2971.74395` |
| `R_3` | `3330.16535` | `3698.04413` | `2971.74395` |
| `C1_FIXED_WIDE` | `1.86207831e-12` | `2.09317019e-12` | `1.64507009e-12` |
| `C1_BIT0_WIDE` | `9.4145242e-14` | `1.08419606e-13` | `8.10857311e-14` |
| `C1_BIT1_WIDE` | `1.92689731e-13` | `2.21539376e-13` | `1.66310032e-13` |
| `C1_BIT2_WIDE` | `3.85268528e-13` | `4.42891628e-13` | `3.32542095e-13` |
| `C1_BIT3_WIDE` | `7.70167152e-13` | `8.85175056e-13` | `6.64847649e-13` |
| `C2_FIXED_WIDE` | `1.86207831e-12` | `2.09317019e-12` | `1.64507009e-12` |
| `C2_BIT0_WIDE` | `9.41452422e-14` | `1.08419607e-13` | `8.10857312e-14` |
| `C2_BIT1_WIDE` | `1.92689731e-13` | `2.21539376e-13` | `1.66310032e-13` |
| `C2_BIT2_WIDE` | `3.85268528e-13` | `4.42891628e-13` | `3.32542095e-13` |
| `C2_BIT3_WIDE` | `7.70167152e-13` | `8.85175055e-13` | `6.64847649e-13` |
| `CVG1_WIDE` | `1.49446493e-12` | `1.4534113e-12` | `1.59855761e-12` |
| `GVG1_WIDE` | `2.57444607e-05` | `1.90438408e-05` | `2.61352071e-05` |
| `CVG2_WIDE` | `1.4900002e-12` | `1.446496e-12` | `1.59424132e-12` |
| `GVG2_WIDE` | `2.53522368e-05` | `1.87922292e-05` | `2.55471834e-05` |
| `A1_GAIN_WIDE` | `289.172815` | `268.179561` | `134.219585` |
| `A1_FN_WIDE` | `18717294.8` | `16732602.5` | `32262006.3` |
| `A1_ZETA_WIDE` | `2.19931265` | `2.56075461` | `1.45156682` |
| `A2_GAIN_WIDE` | `443.389151` | `419.796036` | `200.649201` |
| `A2_FN_WIDE` | `12506446.1` | `10600166.7` | `22453077.9` |
| `A2_ZETA_WIDE` | `1.61162745` | `1.79093652` | `1.18609995` |
| `SWING_WIDE` | `1.54160468` | `1.40812566` | `1.16354539` |
| `K3_WIDE` | `-0.000184749573` | `-0.000192168678` | `-0.00074329763` |
| `C1_FIXED_NARROW` | `3.62621593e-12` | `4.07599022e-12` | `3.20215054e-12` |
| `C1_BIT0_NARROW` | `1.87482038e-13` | `2.15430137e-13` | `1.61719072e-13` |
| `C1_BIT1_NARROW` | `3.83782301e-13` | `4.40326034e-13` | `3.31706219e-13` |
| `C1_BIT2_NARROW` | `7.67583687e-13` | `8.80668195e-13` | `6.63397284e-13` |
| `C1_BIT3_NARROW` | `1.53519788e-12` | `1.76137777e-12` | `1.32677434e-12` |
| `C2_FIXED_NARROW` | `3.62621593e-12` | `4.07599022e-12` | `3.20215054e-12` |
| `C2_BIT0_NARROW` | `1.87482038e-13` | `2.15430137e-13` | `1.61719072e-13` |
| `C2_BIT1_NARROW` | `3.83782301e-13` | `4.40326034e-13` | `3.31706219e-13` |
| `C2_BIT2_NARROW` | `7.67583687e-13` | `8.80668195e-13` | `6.63397284e-13` |
| `C2_BIT3_NARROW` | `1.53519788e-12` | `1.76137777e-12` | `1.32677434e-12` |
| `CVG1_NARROW` | `2.16183297e-12` | `2.03972611e-12` | `2.28007477e-12` |
| `GVG1_NARROW` | `1.44130208e-05` | `1.0585616e-05` | `1.70051786e-05` |
| `CVG2_NARROW` | `2.15705436e-12` | `2.03291944e-12` | `2.27587999e-12` |
| `GVG2_NARROW` | `1.41347801e-05` | `1.04149188e-05` | `1.65921601e-05` |
| `A1_GAIN_NARROW` | `192.804622` | `161.126485` | `154.430834` |
| `A1_FN_NARROW` | `11221260.5` | `9981666.22` | `15191985.2` |
| `A1_ZETA_NARROW` | `1.9782084` | `2.22233562` | `1.53235354` |
| `A2_GAIN_NARROW` | `327.208717` | `278.917773` | `256.065231` |
| `A2_FN_NARROW` | `7489747.34` | `6386792.28` | `10540887.3` |
| `A2_ZETA_NARROW` | `1.4671822` | `1.58750861` | `1.22522738` |
| `SWING_NARROW` | `1.49772653` | `1.30789872` | `1.40884253` |
| `K3_NARROW` | `-0.000270865797` | `-0.000489585281` | `-0.000388573077` |
| `VCM` | `0.9` | `0.81` | `0.99` |
<!-- end: model_params -->

The table below gives the centre frequency f0, the Q and the DC gain that the model takes from its parameters at each corner
and mode, at the chosen trim code.

<!-- generated: model_figures -->
| corner | mode | code | f0 (MHz) | Q | DC gain (dB) |
| --- | --- | --- | --- | --- | --- |
| tt | wide | 6 | 18.746 | 0.7656 | -0.02994 |
| tt | narrow | 6 | 9.5335 | 0.7643 | -0.03941 |
| ss | wide | 1 | 18.432 | 0.796 | -0.01827 |
| ss | narrow | 2 | 8.9179 | 0.7939 | -0.03305 |
| ff | wide | 13 | 18.855 | 0.7445 | -0.08217 |
| ff | narrow | 13 | 9.6337 | 0.7413 | -0.06633 |
<!-- end: model_figures -->

The table below compares the model's cutoff with the transistors' at the same corner and trim code on
each simulator, against the row's window of -3 to 3%, and gives the model's IM3 against its stretch limit
of -60 dBc.

<!-- generated: model_fc -->
| corner | mode | simulator | code | transistor cutoff (MHz) | model cutoff (MHz) | error (%) | IM3 (dBc) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | wide | icarus | 6 | 20.132 | 20.166 | +0.17 | -105.2 |
| tt | wide | verilator | 6 | 20.132 | 20.166 | +0.17 | -105.2 |
| tt | narrow | icarus | 6 | 10.191 | 10.242 | +0.50 | -101.8 |
| tt | narrow | verilator | 6 | 10.191 | 10.242 | +0.50 | -101.8 |
| ss | wide | icarus | 1 | 20.462 | 20.461 | -0.00 | -104.8 |
| ss | wide | verilator | 1 | 20.462 | 20.461 | -0.00 | -104.8 |
| ss | narrow | icarus | 2 | 9.826 | 9.881 | +0.56 | -96.67 |
| ss | narrow | verilator | 2 | 9.826 | 9.881 | +0.56 | -96.67 |
| ff | wide | icarus | 13 | 19.759 | 19.798 | +0.20 | -93.19 |
| ff | wide | verilator | 13 | 19.759 | 19.798 | +0.20 | -93.19 |
| ff | narrow | icarus | 13 | 10.027 | 10.076 | +0.50 | -98.78 |
| ff | narrow | verilator | 13 | 10.027 | 10.076 | +0.50 | -98.78 |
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
