# jacbiquad design failures

Each entry is a failure met while designing, with its cause and fix. Figures come from schematic
simulations (scratch benches around the cell named, or the sign-off benches where said).

## 1. OTA (`jb_ota`, `jb_cmfb`)

| # | what failed | cause | fix |
|---|---|---|---|
| O1 | First-stage CM at 0.71 V, second tail in triode, output CM 120 mV low with the CMFB railed | PMOS loads of 8/1 needed abs(Vgs) 1.09 V | loads 80/1 and a 4 uA sink at the load midpoint |
| O2 | Bias mirror tails in triode at tt | mirror units of 2/1 per 20 uA ran at Vdsat 0.24 V | units of 10/0.5 (Vdsat 0.09 V) |
| O3 | CM loop gain 12 dB, under the 20 dB that shows the probe opens the loop | diode-loaded error amplifier, gain about 4 | mirror-loaded error amplifier with a 2.6 pF MIM on `cmc`: 34-39 dB, PM at least 58 deg |
| O4 | CM loop crossed 0 dB three times, +8 dB peak near 100 MHz | load gates fed through 75 kOhm into 1 pF of gate | 0.66 pF MIM across each load resistor (also part of C01) |
| O5 | ss, 1.62 V, -20 C: second tail left 50 mV, output CM 77 mV low | first-stage CM at 0.74 V | the midpoint sink lifts the CM by 0.15 V; first pair 64/0.5 |
| O6 | ss wide: OTA2 CM-loop PM 30 deg | feedforward tail at L = 0.5 let the input CM move the pull-down current (positive CM feedback) | tail L = 1, 440 um: PM 58 deg |
| O7 | Outputs could latch at VDD at ss | CM device 4/0.5 sank 0.54 mA with `cmc` railed, under the 0.68 mA pull-up | CM device 6/0.5 sinks 0.78 mA |
| O8 | ff, 1.62 V, 100 C: feedforward pair in triode (-54 mV) | pull-down mirror diode 8/0.25 set its drain too high | diode 16/0.25, output 48/0.25. A later rerun (`ota --corner ff --at vdd=1.62`, schematic) showed that this left the pair at -39.6 mV of Vds - Vdsat, not the +19 mV first noted here, with ota_gain 40.4 dB; mended in O11 |
| O9 | Input noise 5.3 nV/rtHz | first pair at 0.14 mA gives 78% of the noise | first tail 15 to 18 units: 5.0 nV/rtHz |
| O10 | ota_ugf, attempt 1 (the first cut): 168 MHz at ss, wide, OTA2 at codes 8 and 15 and OTA1 at code 15, against 200 MHz (`ota` bench, schematic); 218 MHz at tt | the constant-gm bias holds gm times R constant, so the UGF falls with 1/(R*C): R +11% and C +13% at ss; code 15 adds 30% of C; OTA2 also drives the 1 pF load | open; 20% more output-stage gm costs about 1.6 mW against the 1 mW left under 12 mW |
| O11 | ota_ugf, attempt 2: see O10; also 148 MHz at ff transistors, 1.62 V, 100 C, high R and C (OTA2, code 15), and the feedforward pair in triode at ff, 1.62 V (O8) | C01 put the zero lower than needed; the nfet_01v8 pull-down mirror diode sat at Vgs 0.83 V hot at 1.62 V, leaving M3 at Vds 0.20 V against Vdsat 0.24 V, which cut gm3 | C01 halves 22 to 12 um (bottom-plate estimates follow), pull-down mirrors nfet_01v8_lvt (diode 16/0.25, output 46/0.25): OTA2 at code 15 reaches 205 MHz at ss, 269 MHz at tt, 344 MHz at ff and 206 MHz at that crossing; vdsat_margin_mv -39.6 to +66.0 mV at ff, 1.62 V; pm_dm worst 48.5 deg (ff, OTA2, code 15). `ota` at tt, ss, ff and the crossing, wide, schematic, with the former NMOS switches; with the transmission gates the sign-off run gives 201.97 MHz at ss and pm_dm 46.25 deg at ff, and `make crossings` 199.8 MHz at that crossing |
| O12 | Moving the CM device's standing current into the pull-down mirror (MDN 48 to 51 um, lvt): 12 of 40 mismatch samples at ss gave no figures, "the magnitude starts at 0.0049, under 1" (`ota --corner ss --samples 40 --at wide=1`, schematic) | the CM device's standing current fell to 36 uA at ss, under the mismatch between pull-up and pull-down currents, so it shut off and the CM loop opened | the standing current kept: the +7-20% of gm from this lever is not taken |
| O13 | With the pull-down mirror lvt at 48 um, 3 of 80 mismatch samples lost the CM loop, one with its output CM 42 mV off | the lvt diode sits at a lower Vds than the output, and DIBL raised the output's current, so the CM device's current at ss fell from 83 to 70 uA | output 48 to 46 um: 92 uA at ss |
| O14 | ota_ugf, attempt 3 (the margin, and 199.8 MHz at fast, hot, 1.62 V, high R and C): pull-up mirror ratio 3 to 2.4 (MP2 16 to 20 um, second tail 27 to 34 units) gave ota_gain_low_supply 39.36 dB at ff, 1.62 V and 198.3 MHz at ss | the ratio times gm2 fell, and the higher mirror pole bought about 0.2 deg | second pair 24 to 32 um restored 40.62 dB; then the feedforward pair 160 to 400 um (gm/Id 10.5 to 13 at the same current) and C01 halves 12.5 um gave 217.7 MHz at ss, 216.6 MHz at that crossing, pm_dm 51.5 deg at ff, 11.49 mW at tt, noise 139.4 uVrms at ff (`ota`, `func`, `noise`, `hd3`, schematic) |
| O15 | Attempt 3 under mismatch (`ota --corner ss --samples 40`, schematic): in wide mode two samples did not finish (one still in its first operating-point run after 25 minutes, one in its main deck after 18 minutes from the power-up start); with the wide feedforward pair alone one narrow-mode sample lost its loop ("the magnitude starts at 0.1518") | not found: the failing samples move with every netlist change | attempt 3 not taken; the OTA stays at attempt 2, whose 80 samples at ss run clean (wide 4.9 min, narrow 5.9 min on 6 and 4 cores) |
| O16 | CCMC, one 36 x 36 um MIM, can't be drawn by the kit's MIM generator | the generator draws 30 um a side at most | four 18 x 18 um units, one instance with MF = 4, which xschem writes as `MF=4 m=4` (the LVS multiplies by m alone): 2.639 pF against 2.616 pF at tt (a scratch AC deck on the kit's models), the more perimeter |
| O17 | The kit's LVS fails on ideal elements, and the leaves held estimated parasitic capacitors (CBM, CBA, CBB, CNW, CWP, CWN in `jb_ota`, CBS in `jb_cmfb`) | bottom plates, n-well and the OTA's own output wiring were estimated on the schematic before any layout | taken out; the extraction of the drawn block gives them. On the schematic, `ota` (ss, wide) then reads 202.85 MHz against 201.97 MHz for OTA2 at code 15, pm_dm 54.59 against 54.46 deg, pm_cm 55.90 against 55.44 deg, so until the block is drawn the schematic reads a little high |

## 2. Bias (`jb_bias`)

| # | what failed | cause | fix |
|---|---|---|---|
| B1 | ngspice refused the netlist, "device already exists" | ngspice ignores case, so MN2C clashed with MN2c | cascodes renamed MCN2, MCP3, MCNR |
| B2 | Outputs moved +-5.6% over 1.62-1.98 V at tt | channel-length modulation of the core's M2 and M3, amplified by the beta multiplier's loop | cascodes on M2 and M3: 0.44% over the range |
| B3 | Sourcing outputs changed 2.5% over the pin range at ss | PMOS cascode bias left the mirror at Vds 0.17 V | cascode bias diode at W/L / 8 and cascode L = 1: 0.33% |
| B4 | Output sigma 10%, vcm sigma 2 mV | small core, unit and divider devices, core offset amplified by the loop | four times the areas, vcm resistors 0p69 x 196 um: sigma 5%, vcm sigma 1.1 mV |
| B5 | Every output moved +3.7% after a cascode bias change | the same bias sets the core's cascode and so M2's Vds | the core resistor is set again after any cascode change (L 27.9 to 28.6 um) |
| B6 | A netlist typed without xschem differed by 0.1-0.2% | the kit's defaults for nrd, nrs, sa, sb, sd where left out | every MOS line writes them as 0, as the symbols do |
| B7 | After the redraw the mismatch figures of `ota` at tt moved (mc_pm_dm 71.44 to 71.25 deg, mc_pm_cm 57.88 to 58.37 deg), though every device and net was the same | xschem writes instances in the sheet's order and ngspice draws mismatch in netlist order, so each device got another draw | the sheet lists its instances in the former netlist order; the figures are then equal to the last digit |
| B8 | The halving between modes is off by up to 2.7% at tt (3.7% at ss) in mismatch samples, though within 0.15% at tt, ss and ff without mismatch (a scratch deck of the bias block into diode loads, schematic) | narrow mode keeps only the always-on half of each output, so the ratio is the mismatch of the two halves, about 1.2% (one sigma) for the PMOS outputs and 1.8% for the NMOS ones | open: halving it needs four times the gate area of all sixteen halves; no row depends on the ratio |

## 3. Capacitor banks, switches and network (`jb_capbank`, `jb_modesw`, `jb_ttnet`)

| # | what failed | cause | fix |
|---|---|---|---|
| N1 | Network .op did not converge; the transient fallback left vg 16 mV off and all 16 codes alike | the kit's pw2dn diode divides rs = 9e-10 Ohm by the area, a 1.6e11 S branch that loses microamps of KCL | the p-well junction is an estimated capacitor from the kit's junction capacitance; the ps2dn diode stays (it joins the two supplies only) |
| N2 | Switch R_on over target at ss, 100 C, 1.62 V (MSB 161 Ohm, mode switch 80 Ohm), though met at ss cold (125 / 62 Ohm) | a body-tied LVT switch with 0.8 V of drive is mobility-limited, so hot is worst | transmission gates: an lvt PMOS beside each NMOS, its n-well on the virtual-ground side (no body effect: 412 Ohm against 798 Ohm with the well on vdd for the bit-3 PMOS alone at ss, -20 C). In the filter (`trim` operating point, code 15, narrow, schematic) MSB 93.7 / 103.2 Ohm and mode switch 48.7 / 54.4 Ohm at ss, 1.62 V, -20 C / 100 C |
| N4 | Mode-switch PMOS of 112 and 120 um at L = 0.35 stopped ngspice ("could not find a valid modelname") in a scratch deck on the kit's binned models | the binned pfet_01v8_lvt models end near 100 um of total width; the sign-off's continuous models do not | 98 um in 14 fingers of 7 um |
| N5 | A scratch deck of the switch on-resistance stopped at ss with "Fatal: Pclm = -0.00102 is not positive" in the bias start-up PMOS | ngspice's BSIM4 parameter check, which the sign-off's own start-up file turns off (`set ng_nomodcheck`, `ngbehavior=hsa`) | scratch decks run with the same start-up file |
| N3 | Trim window full at the crossings of passives and temperature | RC spans 0.736 (low R and C, -20 C) to 1.337 (high R and C, 100 C), 1.82x, against a 1.86x trim range | the locked corners fit; with the transmission gates every crossing of `make crossings` (schematic) also lands inside the window: codes from 1 at slow, hot, high R and C to 14 at fast, low R and C, fc_wide 19.8-20.3 MHz, fc_narrow 9.95-10.12 MHz |

## 4. Benches and integration

| # | what failed | cause | fix |
|---|---|---|---|
| I1 | Cutoff of a known Butterworth read 0.12% low | -3 dB taken as 10^(-3/20) rather than half power | half power, 1/sqrt(2) |
| I2 | ngspice wrote no loop-gain files ("code.txt: no such variable") | `$code.txt` reads as one variable name | `{$code}` in file names |
| I3 | Every code gave the narrow-mode cutoff in wide mode, and the other way round (`trim`, tt) | the mode switch closed with `mode` high, but `mode` high is wide | an inverter inside `jb_modesw`: the switch closes when `mode` is low |
| I4 | Filter noise 41.5 uVrms, flat 14 nV/rtHz from 1 kHz, where the OTAs alone give about 90 uVrms (`noise`, tt) | the whole filter's operating point converged only by ngspice's transient fallback, after which .noise leaves out every MOS noise source | each AC and noise deck runs twice: alone to its operating point (`wrnodev`), then from there (`.nodeset`); `rshunt=1e12` among the simulator options; the benches now fail when the fallback is used |
| I4b | With `rshunt=1e10` the `ota` deck's operating point failed at ss even by the transient fallback ("timestep too small") | a 10 GOhm shunt on every node of the open-loop fixture (1 GH, 1 F) | `rshunt=1e12` with the two-run start above |
| I5 | The kit's ps2dn diode between the supplies (deep n-well to substrate) | same rs division as N1, a 1e11 S branch | an estimated 72-77 fF capacitor between vdd and vss |
| I6 | `power_mw` not measured | `.meas ... avg par('-i(vsup)*v(vdda)')` is not accepted | the product is a vector in `.control`, averaged by `meas` there |
| I7 | One of 40 mismatch samples of `ota` (ss, 1.62 V, -20 C, wide, sample 8) gave no figures: its first operating-point run failed in Newton's method, gmin stepping, source stepping and the transient fallback, with every node voltage NaN | the two-run start of I4 had no way round a sample whose DC solution diverges from the all-zero start | when the first run fails, a power-up transient (supplies ramped from 0 V by the fixture, 30 us, `uic`) gives the node voltages from which the real deck finds its own operating point; the note goes to the bench's error output. 40 of 40 samples then ran (`signoff sim signoff/jacbiquad.toml ota --corner ss --at wide=1 --samples 40`, schematic): mc_pm_dm 74.5 deg, mc_pm_cm 52.1 deg, mc_vocm 12.5 mV worst |
| I8 | Magic exited 0 with `layout/jb_otacm.tcl` missing, so `make layout` can't stop on Magic's exit code | `magic -dnull -noconsole` exits 0 when its script can't be read, and after an error in it (a scratch script with an unknown command stopped there, exit 0) | the target removes `build/layout/jb_otacm.gds` first and stops unless the script wrote it again |
| I9 | `signoff run signoff/jb_otacm.toml` failed otacm_ugf with "jb_bias, jb_otacm has no layout yet", and still named jb_bias once jb_otacm was drawn | signoff judges a row on the schematic while any cell that its bench instantiates has no layout, and the bench's bias was the cell jb_bias with layout "" | jb_bias left the configuration's cells: `benches/otacm.sp` includes the jb_bias schematic's netlist itself, as part of the bench like the network's banks; the row is then judged on the extracted block (SIGNOFF PASS) |
| I10 | The whole CI took 80.6 minutes and 588 CPU-minutes on 8 cores (a clean clone of the landed filter with the extracted OTA), against CI's 120-minute limit and machines of 2 cores | three costs. Each `alterparam` needs a `reset`, which parses the whole netlist again: about 2 s a step with the extracted OTAs against 0.1 to 0.3 s for the AC analysis itself, and the ota deck made 28 of them, the trim deck 16. The ota deck held the open-loop copies and the closed filter in one circuit, so every loop run solved both, and every mismatch sample ran a trim search and the open-loop half that no mismatch row reads. The `func` and `hd3` transients ran 4.5 us at a 50 ps step from power-up: 90,000 steps each | codes and injections are set by `alter` on the pin and probe sources, with no reset (the trim deck's 16 responses at ss, narrow mode, equal to the last digit); the open-loop copies are a deck of their own (`openloop.sp`), and a mismatch sample runs the loop deck alone; `hd3` starts from the operating point and steps 500 ps, `func` steps 100 ps and ends at 4 us. One ota run at ss, wide mode: 13 s as a sample, 38 s as a corner's run, against about 100 s (runs by hand on copies of one `signoff sim` run's folders). Section 4.1 compares the figures |
| I11 | `make filter` on a clean clone stopped with every row unmeasured: "there is no file build/layout/jb_otacm.gds" | the configuration simulates the drawn OTA as extracted, and `filter` (like `ota` and `mc`) drew no layout first; CI ran `make test` alone, which does | `ota`, `filter` and `mc` depend on `layout`; `.ci/run` runs `make filter` before `make test` |

### 4.1 Figures of the faster benches against the former ones

The loop deck now holds the closed filter alone, so it no longer carries the open-loop copies' supply
current through the fixture's 1 Ohm: the closed filter's supply sits about 6 mV higher, and the copies see
the drop of their own current only, as the filter's OTAs do in use. The mismatch samples' draws are
unchanged, since the closed filter comes first in both decks. The table compares
`signoff sim signoff/jacbiquad.toml ota --corner ss --samples 5` with the former decks (commit 666f14a)
and with these, row by row of values.csv (extracted OTA; 5 samples in each mode, each OTA, codes 0, 8, 15).

| row | values | largest difference, narrow | largest difference, wide | worst, former | worst, now |
|---|---|---|---|---|---|
| mc_pm_dm | 30 a mode | 0.022 deg | 0.033 deg | 52.754 deg (wide) | 52.730 deg (wide) |
| mc_pm_cm | 30 a mode | 0.038 deg | 0.090 deg | 48.913 deg (wide) | 48.960 deg (wide) |
| mc_vocm | 10 a mode | 0.043 mV | 0.069 mV | 10.276 mV (wide) | 10.225 mV (wide) |
| offset_mv, each sample | 5 a mode | 0.006 mV | 0.011 mV | | |
| mc_offset, sigma | 1 | | 0.003 mV | 3.949 mV | 3.952 mV |

The corner runs moved as little. At ss in wide mode (`signoff sim ... ota --corner ss`, former decks
against these) the least UGF read 208.21 and 208.50 MHz and the least gain 48.454 and 48.477 dB. At ff
(`signoff sim ... ota --corner ff` with these decks) ota_gain read 41.558 dB, pm_dm 48.549 deg and
ota_gain_low_supply 40.470 dB, against 41.533 dB, 48.565 deg and 40.422 dB in the README's sign-off with
the former decks.

The `hd3` deck now starts from the operating point at full supply (`settled=1` in the fixture) and takes
its last microsecond from 1 us after the tone starts. At ss (schematic bias and banks, extracted OTA, by
hand on copies of one `signoff sim` run's folders) it gave:

| run | narrow: hd3 | narrow: headroom | wide: hd3 | wide: headroom |
|---|---|---|---|---|
| former: power-up, 50 ps, record from 3.4 us | -84.653 dBc | 139.066 mV | -92.895 dBc | 89.747 mV |
| from the operating point, 50 ps | -84.879 dBc | 139.067 mV | -91.047 dBc | 89.747 mV |
| from the operating point, 200 ps | -84.879 dBc | 139.067 mV | -91.048 dBc | 89.747 mV |
| from the operating point, 500 ps (taken) | -84.880 dBc | 139.067 mV | -91.050 dBc | 89.747 mV |
| from the operating point, 500 ps, record from 2.9 us | -84.880 dBc | 139.067 mV | -91.095 dBc | 89.747 mV |

The step does not move the figures, nor does a longer wait from the operating point. What moves the
wide mode's figure by 1.8 dB at -91 dBc is the start, power-up or operating point; it was not traced
further. At ff the
sign-off's worst figures stay: hd3 -82.812 dBc (-82.883 before), headroom_swing 26.890 mV (26.89).
`func` at ss with a 100 ps step to 4 us: pass_db -0.0142947 dB, stop_db 29.8762 dB and power 6.872523 mW,
against -0.0142946 dB, 29.8733 dB and 6.872532 mW at 50 ps to 4.5 us, in 183 s against 390 s.

## 5. Crossings (`make crossings`; X1 to X4 on the schematic, X5 with the extracted OTA; X6 from `make ranges`)

| # | what failed | cause | fix |
|---|---|---|---|
| X1 | `noise` stopped at slow transistors with low R and C, -20 C: no operating point but ngspice's transient fallback | the first operating-point run itself converged only by the fallback, whose node voltages (all near 0 V at time 0) made a useless nodeset; with it the noise analysis's own op also fell back | a first run that needs the fallback counts as failed, so the power-up transient gives the start; the noise analysis's own op gets a 10 GOhm shunt: 113.2 uVrms there |
| X2 | Noise 165.6 uVrms at slow, hot (100 C), 1.62 V, high R and C and 163.7 uVrms at fast, hot, 1.62 V, high R and C, over the 150 uVrms limit (met at the locked corners: 138.6 uVrms at ff) | hot, high R lands on the lowest trim codes, so the least capacitance, and the resistors' kT/C noise rises as sqrt(T/C) | a larger C0 with a smaller R lowers it but loads the OTAs, whose UGF had no margin left. With the extracted OTA (`make crossings`, the sizes of L9): 172.3 and 169.5 uVrms there; after the OTA revision of section 8, 172.0 and 169.2 uVrms. The slow, hot, high R and C point is now the locked corner ss_hot; mended by the noise revision of section 9 (W3 to W7): 143.17 uVrms at ss_hot in the sign-off, 142.9 uVrms at fast, hot, 1.62 V, high R and C (`make crossings`), both extracted |
| X3 | ota_ugf 199.8 MHz at fast, hot, 1.62 V, high R and C (OTA2, code 15) | high R lowers the constant-gm bias current and high C adds load; the transmission gates added about 2% of load | see the OTA's attempt 3. With the extracted OTA and the sizes of L1 and L9 (`make crossings`): 205.8 MHz there, met |
| X4 | pm_dm 43.8 deg at fast, cold, 1.98 V, low R and C (wide mode) | the fastest devices and the lightest load push the crossover up against the PMOS mirror pole | see the OTA's attempt 3. With the extracted OTA and the sizes of L1 and L9 (`make crossings`): 46.2 deg there, met |
| X5 | headroom_swing -10.1 mV at fast, hot (100 C), 1.62 V, low R and C, wide mode (`make crossings`, extracted OTA); 9.6 mV there on the schematic before the layout | OTA2's PMOS pull-up MUP on oxp comes 10 mV short of Vdsat at its least point over the 0.8 Vppd, 1 MHz period: the lowest supply with the hottest, fastest devices | met by the OTA revision of section 8 (MUP 60 um at ratio 3.75, MT2 332.1 um; V5): 32.3 mV there, 29.8 mV at ff in the sign-off (`make crossings` and `signoff run signoff/jacbiquad.toml`, extracted OTA); removed from the pending list |
| X6 | The first `make ranges` (the `ota` bench at every process corner, skewed ones included; extracted OTA, the revision of section 8): OTA1's DC gain 39.55 dB at fs transistors (fast NMOS, slow PMOS), 1.62 V, 100 C, low R and C, wide mode, under the 40 dB of ota_gain and ota_gain_low_supply (41.04 dB there with high R and C, 41.75 dB at ff); every other row of that run is met there | not analysed yet; at that point the least Vds - Vdsat of any OTA or CMFB device is 7.5 mV, so a device sits at the edge of saturation, as the feedforward pair does at ff, hot, 1.62 V (the row ota_gain_low_supply) | the point is now the locked corner fs_hot; mended by the revision of section 9 (W4): 43.77 dB at fs_hot in the sign-off, 43.77 dB at least over `make ranges` (extracted) |

## 6. Layout (`jb_otacm`, `layout/jb_otacm.tcl`)

| # | what failed | cause | fix |
|---|---|---|---|
| L1 | otacm_ugf 194.5 MHz at ss on the first extracted block, against 203.3 MHz on the schematic (`signoff run signoff/jb_otacm.toml`) | the wiring the extraction adds. Removing each net's extracted capacitors in turn from that netlist (otacm deck, ss) gave: x1a/x1b +5.1 MHz (of it, the x1a-x1b coupling of the two C01 MIMs' plate fringe, 38 fF, +2.0), d2a/d2b +2.8, the outputs +1.8, xm +1.1, all of them +6.2. The MIMs' fringe between the plates (19 fF on each C01, 37 fF on each CFF) is real capacitance that the kit's MIM model, area only, leaves out | C01 11.6 um and CFF 17.5 um (from 12 and 18) bring the two capacitances back to their design values (197.9 MHz); the feedforward pull-down MDN 52.8 um and the pull-up MUP 50.4 um (from 46 and 48) raise the mirrors' gain (+4.0 and +5.8 MHz for 10% more width of each, scaled in that netlist). With the drawing of L2: 213.8 MHz at ss, 273.9 at tt, 346.4 at ff, unity-feedback margin 46.1 deg at ss; MCM keeps 51 uA at ss (from 90), which L9 mends |
| L2 | The filter's `func` bench at tt took 10 min 49 s on the first extracted block, 2 min 19 s on the schematic | every finger is a transistor in the extracted netlist: 366 per OTA against 43 in the schematic | wider and fewer fingers where matching allows (tails of 15 and 20 um, mirrors of 8 to 8.8 um, loads and the feedforward pair of 10 um), one-finger dummies, no dummies beside the mirrors and the second pair: 187 per OTA |
| L3 | Magic's full rules: met1.3a (m1 within 0.28 um of large m1) at the ring beside the first pair's and the feedforward pair's dummies | the two rows' dummy straps, each joined to the ring, left a 0.6 um m1 gap along the ring between them | the upper row's dummy strap reaches down into the lower row's |
| L4 | Magic DRC: m1 minimum area at the second pair's unused gate contacts | a lone L = 0.35 contact pad (0.31 x 0.23 um) is under m1's 0.083 um2 | every row of gate contacts gets its bar, used or not |
| L5 | Magic DRC: capm.11, met3.3d and met3.6 around the sense MIMs CSA / CSB | a MIM keeps 1.34 um from unrelated m3, and the senp / senn via stacks were 0.7 to 0.9 um from the plates; their m3 pads were under m3's minimum area | resistors and MIMs moved apart, the via3 pads enlarged to 0.5 um |
| L6 | The first script stopped ("wrong # args") at its first port label | the script's own procedure `port` hid Magic's command `port` | the procedure is `pin` |
| L7 | The planted fault `feedforward_mirror_swapped`, a patch of `cells/jb_ota.sch`, would no longer reach the filter's rows | the filter simulates the extracted block, not the schematic | the patch makes the same slip in the schematic and in the layout script (the two still match in LVS: checked on a patched copy), and the fault's build runs `make netlist layout` |
| L8 | Magic DRC: m3 spacing in R7 | a drop from R7's upper rail to R8 at x = -1.185 ran 0.24 um beside a drop between R7's rails | those drops moved to x = +-2.0 |
| L9 | 8 of the 80 mismatch runs at ss gave no figures with MDN at 52.8 um, and 3 of 80 with MDN at 51.75 um and MT2 at 286.2 um (`signoff run signoff/jacbiquad.toml`, extracted block): in each, one OTA's output CM was 35 to 77 mV low and its open-loop copy had no gain | the CM device MCM carries what the pull-ups give beyond the pull-downs, 51 and then 89 uA at ss; with mismatch the difference varied by 38 uA (sigma; 40 samples of the otacm deck at ss on the schematic, whose MCM read 90.7 uA, least 8.1 uA), the same on both outputs (correlation 0.999), so some samples ran MCM dry and the loop lost the common mode. Doubling the area of one part at a time gave its share of that variance: the bias references about 39%, the NMOS mirrors 21%, the tails 19%, the PMOS mirrors 3% | more standing current in MCM and less spread, within the power limit: MT2 300.6 um (+11% over 270) with MT1 144 um (-20%) to pay for it, the NMOS mirrors at L 0.35 (W x 1.4), the bias's references and outputs twice as wide. On the schematic's otacm deck at ss: MCM 121.6 uA, sigma 35.5 uA (3.4 sigma), least of 40 samples 42.6 uA; on the extracted block MCM 119.1 uA at ss, otacm_ugf 208.7 MHz at ss, 267.4 at tt, 337.8 at ff |
| L10 | Mismatch sample 32 at ss, wide mode, gave no figures: its `ota` run had not finished after 30 minutes (`signoff run signoff/jacbiquad.toml`, extracted block, the sizes of L9); the other 79 of 80 runs met every mismatch row (pm_dm at least 49.9 deg, pm_cm 48.3 deg, output CM within 15.4 mV) | the closed filter with its two open-loop copies has no operating point by Newton's method, gmin or source stepping in that sample: the first run converged only by ngspice's transient fallback, the power-up start that followed did not give Newton a start it converged from, and every analysis of the deck then fell back to the transient op (2.7 minutes each). A start from the fallback's own solution (tried by hand on a copy) converged by gmin stepping at code 8 and failed at code 0. Attempt 1, on a copy of that sample's deck: the closed filter alone, and each open-loop copy alone, converged by source stepping; together they did not, with itl1 500 or 2000, gminsteps 100 or srcsteps 100. The power-up transient could not help the copies: their DC loop (1 GH into 1 F) holds each copy's inputs at 0 V for the whole 30 us, so its end state was far from the copies' operating point | the ota deck's DC loops take `lfb` and `cfb`, 1 GH and 1 F as before, and 1 nH and 1 fF when benches/jbsearch.py sets powerup=1 for the power-up transient: the copies then settle with the filter, and Newton's method converged from that end state, at once and at every code. Sample 32 at ss, wide mode, then gave every figure (`python3 benches/jbsearch.py ota` with that sample's header and netlist from the sign-off run's folder, 8.4 minutes): pm_dm 58.2 deg, pm_cm 59.7 deg, output CM within 6.2 mV |
| L11 | The redrawn block (symmetric halves, for RV17) failed LVS: MDN read W = 78 against 80 | Tcl's integer division made each of its six fingers 80/6 = 13 um | finger widths in floating point, rounded to 10 nm (MDN drawn 79.98 um, inside LVS's 1%) |
| L12 | Magic DRC: via3 width and m1 spacing at 13.335 um fingers | a finger's half-width off the 5 nm grid | finger widths rounded to 10 nm, so that their halves lie on the grid |
| L13 | LVS: x1a shorted to d2a | the load resistors' lines ran in m2 through a trunk's via | those lines run in m4 |
| L14 | The mirrored trunks alone left inp-nw at 8.17 against 5.90 fF, and inp-x1a against inn-x1b, x1a-d3a against x1b-d3b out of tolerance (tools/symmetry.py on the extraction) | an A line leaves an array at another height than its B twin, so it passes nearer one shared net | each array framed above and below by shared lines at equal distances from its centre (vss on the NMOS rings, vdd beside the loads, the nw ring tapped at all four corners): 12 pairs within tolerance, the worst inp/inn to t1, 3.299 against 3.181 fF |


## 7. Model (`model/jb_filter_rnm.sv`, the `model` bench)

Figures from `signoff sim signoff/jacbiquad.toml model --corner CORNER`, with the extracted OTA, on
2026-12-25. M1 and M2 are the model's first two cuts; the third is the model as it stands.

| # | what failed | cause | fix |
|---|---|---|---|
| M1 | The model's cutoff 1.7% (tt, wide) to 3.0% (ss, wide) under the transistors' at the same code, each OTA taken as two real poles from its DC gain, -3 dB bandwidth and UGF, and each integrator's biquad matched at its f0 | the OTA's gain near the cutoff is only 40 to 60, so whatever loads a virtual-ground node moves Q, and the cutoff of a Q near 0.75 moves by 1.2% for 1% of Q. Left out were each node's own capacitance to ground, 0.96 to 1.05 pF a side at ss in wide mode and 1.5 to 1.7 pF in narrow mode (the banks' switch wells and plates and the wiring; read from the network deck), and the OTA's input admittance, 0.45 pF and 20 uS at 20 MHz (the first pair's Miller capacitance). Analysed at every frequency with the measured gains, the network with these admittances gave the transistors' cutoff within 0.03% at ss, wide; without them 2.1% low | the network deck reads each node's capacitance beyond its bank, the openloop deck each OTA's input admittance, and the model adds both to every admittance at an OTA's input |
| M2 | With M1's admittances, the two-pole OTA from the UGF still left the cutoff 1.2% low at ss, wide; the biquad matched at f0 left it 2% under the same network analysed at every frequency | the UGF lies a decade above the cutoff, where the second pole fits the feedforward OTA's roll-off worst; and 1/A frozen at f0 also shifts the DC reference of the biquad | each OTA's A(s) = A0 / (1 + 2 zeta s/wn + (s/wn)^2) is fitted to its measured gain at the mode's cutoff, and the biquad equals the network's response at DC and at its own cutoff: the model then read +0.16%, +0.50% (tt, wide and narrow), -0.004%, +0.58% (ss), +0.19%, +0.50% (ff) |
| M3 | The first model held its output at VCM in Icarus whatever the pins | Icarus 13 reads `$isunknown` of a concatenation, `{mode, trim}`, as unknown when neither is | each pin is tested on its own |

## 8. OTA revision (the design review's RV12 to RV18)

Runs named here are `signoff sim` runs of the benches named, on the schematic (`--schematic`) unless
they say extracted. The otacm deck's CM range figures (cm_sink_ua, cm_source_ua, cm_margin_ua) are the
common-mode current a side that the loop can still sink into or source from the outputs before the
output CM moves 10 mV.

| # | what failed | cause | fix |
|---|---|---|---|
| V1 | The feedforward pair's source to n-well junction 0.397 V forward at ff (extracted, `ota`), 0.273 V at tt (otacm, schematic) | the well sat one resistor drop (RW, about 65 kOhm, times the 4.2 uA of MW) below the pair's source, and the constant-gm current times the low-R resistance grows at ff, 100 C | RW 64 to 24 um: 107 mV at tt, 76 mV at ss, 163 mV at ff (otacm, schematic), but 181 mV at ff on the drawn block (`signoff run signoff/jb_otacm.toml`); RW 20 um (about 20 kOhm): 155 mV at ff, 103 mV at tt, 73 mV at ss there. The ota bench prints well_forward_mv, held at 200 mV by a row at every corner |
| V2 | The otacm deck's first measure of the CM loop's range, a `.dc` sweep of a CM current: 9 min 18 s at ss (against 5 s for the deck before), and a transient fallback at some points | each point of the sweep needed gmin or source stepping (about 1 s each) | an operating point a step (50 uA steps, one halving): 22 s at ss, but 6 of 16 mismatch samples failed past the limit, where the fallback's transient itself failed |
| V3 | A transient ramp of the CM current instead: 1 mA in 4 us read the source limit 18% short (136.8 against 168.8 uA, the operating points' figure); then 3 of 24 and 6 of 40 mismatch samples failed at the transient's first step ("timestep too small", at vdda or the bias's start-up node) | the CM loop's dominant pole (2.6 pF on cmc) lags a fast ramp; the 1 GH and 1 F of the DC loop, and the bias's unloaded a outputs at the rails, made the first step stiff | 15 us a ramp (168.4 uA), the a outputs into the reference diodes that OTA1 would give them, and for the transients the DC loop at 1 nH and 1 fF (each drain straight to its input, as in the operating point), Gear integration: 40 of 40 samples ran |
| V4 | Two-way CM control, attempt 1: an NMOS MS from VDD into the second tail node t2, gate on cmc (it takes tail current from the second pair as cmc rises): cmc 1.56 V at ff, the error amplifier's PMOS MEP2 119 mV into triode, output CM 21 mV off (otacm, ff) | MS is a source follower on t2, which follows the first stage's CM: 0.17 V at ss, 0.47 V at tt, 0.78 V at ff, so cmc had to follow it up | the control current is made from cmc against ground and mirrored into t2: MCC (gate cmc) into the PMOS diode MCD, MCI = 8 x MCD into t2; cmc then sits at 0.84 to 0.91 V at ss, tt and ff |
| V5 | Attempt 2 (MCC 4/0.5, MCI 4 x MCD, MUP and MDN unchanged): the source margin 203.1 uA mean over 24 samples at ss with a deviation of 41.5 uA, 4.9 sigma | the pull-ups ran only 0.13 mA over the pull-downs | MUP 60 um (ratio 3.75) and MDN 80 um (ratio 3.6): the pull-ups need more of MCI's current, and the UGF at ss rose from 209.6 to 224.1 MHz (otacm); MT2 332 um and MCI 8 x MCD (MCC 3.6/1) keep the power at 11.22 mW at tt (`func`): 5.8 sigma over 39 samples |
| V6 | With that, the CM loop's phase margin 13.1 deg at ss (OTA2, code 15, crossover 33 MHz; `ota`), and the release from VSS ended in a CM oscillation of +-0.7 V (`startup`, ss) | MCI's path added about 10 dB of CM loop gain (47 against 37 dB), which took the crossover past the outputs' CM pole | attempt 3: the error pair 2/1 (from 8/1), its tail halved and MCC 2/1 gave 51.0 deg, but the CMFB tail MTC then lost its headroom at fast, hot, 1.62 V, low R and C (-2.5 mV over the swing; `hd3` at that crossing): the narrow pair's larger Vgs pulled te down |
| V7 | (the schematic's design, before the layout) | - | the error pair back to 8/1, in weak inversion on a quarter of the former tail (MTC 5/0.5, 9 uA at tt), MCC 2/1: pm_cm 49.4 deg at ss, headroom 40.6 mV at that crossing, the CM range 241.8 uA mean against a deviation of 36.5 uA over 40 samples at ss (6.6 sigma); the error amplifier's output devices keep at least 533 mV of Vds - Vdsat at ss, tt, ff (otacm probe) |
| V8 | On the drawn block the CM loop's phase margin 44.2 deg at ss (OTA2, wide mode, code 8, crossover 12.5 MHz), and 32.9 deg at worst over the 40 mismatch samples at ss (14 of 480 values under 40 deg; `signoff run signoff/jacbiquad.toml`, extracted) | MCI's second way raised the CM loop's gain to 44 dB, and its crossover (10 to 15 MHz over the samples) came near the outputs' CM pole, where the phase fell about 4 deg a MHz | attempt: the CMFB tail MTC 2.5 um (5 uA), half the error pair's gm: crossover 5.9 MHz, pm_cm 64.0 deg at ss and 58.1 deg at worst over 16 samples (ss, wide; `signoff sim ... ota` in a copy of the project), but the narrow-mode power-up at ss with a 100 ns ramp then failed startup_idd_narrow (1.06 mA against at least 1.6): cmc, charged by the halved tail at about 0.45 V/us, reached its 0.82 V 0.2 us after the measurement, and both outputs' CM stood 0.67 V high there (the same deck run on to 8 us settled at -3.8 mV and 2.09 mA) |
| V9 | (the design taken) | - | MTC back to 5 um (10 uA) and RZ (res_high_po_0p35, 2.5 um, about 3.3 kOhm) in series with CCMC: a zero at about 18 MHz. With RZ put by hand into the extracted netlist of the design of V8, pm_cm at ss rose from 44.2 to 76.5 deg (RZ 2.5 um) or 84.3 deg (5 um). Drawn (RZ at the left end of the CCMC row, DRC and LVS clean): pm_cm at least 76.8 deg at tt, ss, ff in both modes and 75.9 deg over the 80 mismatch runs at ss, startup_idd_narrow 2.10 mA at ss, the CM range 237.6 uA at ss (otacm), power 11.19 mW at tt (`signoff run signoff/jacbiquad.toml` and `signoff run signoff/jb_otacm.toml`, extracted, SIGNOFF PASS both) |
| V10 | `make ranges`, first try: at ss and at sf transistors, 100 C, 1.62 V, low R and C, wide mode, the open-loop deck had no operating point by Newton's method, ngspice's default gmin stepping or source stepping (the first try's node voltages NaN), and the power-up transient that jbsearch.py then runs had not ended after 13 minutes, so the whole run was stopped. Attempt: `.option gminsteps=50 srcsteps=50 itl1=1000` in `benches/openloop.sp`; its op converged on copies of those two decks, but in the second try of `make ranges` eight other open-loop decks (tt and ss, -20 C among them) then failed where the defaults had converged, and their power-up transients ran past 20 minutes: gminsteps above its default replaces ngspice's dynamic gmin stepping with the older one, and 50 source steps failed on a tt deck that the default steps solve | the copies' DC loops (1 GH, 1 F) hold each OTA's inputs on its own outputs, and from zero which stepping reaches the operating point differs from corner to corner (a nodeset of every loop node at VDD/2 did not help) | the options left at their defaults in every deck; where the first op fails, `benches/jbsearch.py` tries it again with `.option srcsteps=50 itl1=1000` before the power-up transient, and the real deck starts from whichever attempt found the operating point (`tests/test_jbsearch.py`). By hand on the three decks: the defaults solve the tt deck, the second attempt the ss and sf decks, each in seconds |

## 9. Noise revision at five corners (the design review's RV16 and RV25)

The lock added two corners where rows bound inside the specification's ranges: ss_hot (slow, 1.62 V,
100 C, high R and C), where the noise is worst, and fs_hot (fast NMOS, slow PMOS, 1.62 V, 100 C, low R and
C), where OTA1's gain was least. Attempts W1 to W3 are the noise's three; W4 is the gain and headroom at
fs_hot. Runs are `signoff sim signoff/jacbiquad.toml BENCH --corner CORNER --schematic` on copies of the
project with the OTA's netlist changed (schematic), or the sign-off on the drawn block (extracted).
The noise bench's budget (jacbiquad datasheet, section 7) gave each group's share; an analysis of the network with
ideal OTAs, R taken 18% over its typical value (the high corner at 100 C), gives the resistors alone
16.06e3 uV^2 (126.7 uVrms) at ss_hot, where the budget read 16.19e3 uV^2, 55% of the power: the OTAs'
43% had to fall by about half.

| # | what failed | cause | fix |
|---|---|---|---|
| W1 | Noise 172.0 uVrms at ss_hot (extracted), 171.25 uVrms on the schematic. Attempt 1, the first pair's gm per current (schematic, ss_hot): M1 at 128 and 256 um (L 0.5) gave 163.0 and 158.4 uVrms, at L 0.25 156.8 and 153.9, the first tail 1.5 times 161.8, and M1 192/0.25 with the 1.5 times tail 146.6 uVrms. With that first stage pm_dm fell to 29.6 deg at fs_hot (`ota`, schematic); C01 20 um brought it back to 50.1 deg, but the UGF at ss fell from 224.4 to 216.5 MHz and the noise rose to 148.8 uVrms | gm1 moved the zero gm1 gm2/(gm3 C01) up; a larger C01 lowers the OTA's gain in band, which lifts even the resistors' noise by 2% | not taken: 1% under the limit on the schematic, and the UGF margin spent |
| W2 | Attempt 2, on W1's first stage with C01 20 um: R 5% lower and the banks 5.3% larger (every MIM 2.6% wider): 146.05 uVrms at ss_hot, but the UGF 211.0 MHz at ss (schematic; the drawn block reads about 8 MHz lower) | the larger banks load the OTAs | not taken: the UGF margin |
| W3 | (attempt 3, taken) | - | R01A and R01B, 0.4 kOhm of res_high_po_2p85, in series with each half of C01 (two 18.4 um MIM units each): above 1/(R01 C01), about 0.29 GHz, the first stage is resistive, so the main path keeps its phase where the slow PMOS mirror pole acts at fs, hot. R01 against pm_dm at fs_hot and the UGF at ss (schematic, C01 20 and 24 um of one unit): 0.3 kOhm 56.4 and 63.6 deg, 242 and 238 MHz; 0.6 kOhm 56.4 and 58.3 deg, 271 and 272 MHz; 1 kOhm 47.2 and 47.7 deg, 307 and 312 MHz. The UGF gained this way paid for the noise: M1 256/0.26 um, the first tail MT1 2.5 times (360 um), the output stage at 0.8 of its currents (MT2 311.58 um, MT3 352 um, the NMOS mirrors 0.8 as wide), ML1 104 um for the second tail's room at ss (184 um after W6 and W7), and 40 uA more in MT2 for the CM loop's source margin (214 to 251 uA at ss, otacm deck, schematic). Extracted, in the sign-off with ML1 at 184 um (`.ci/run` in the working copy): noise 143.17 uVrms at ss_hot, 116.24 at tt; UGF 247.8 MHz at ss; pm_dm 53.2 deg at fs_hot; power 11.12 mW at tt |
| W4 | OTA1's gain 39.55 dB and headroom_swing -14.9 mV (OTA2's load ML1A) at fs_hot | at fs, 100 C, 1.62 V, low R the constant-gm currents are 1.6 times those at ss_hot, so ML1 ran at Vdsat 0.36 V, and the lift of MLS, which grows hot (85 mV at ss, 190 mV at fs_hot), left it 16 mV of Vds - Vdsat at the operating point (gm/gds 7.9): the first stage lost about 6 dB | W3's first stage raised gm1 and the loads' Vgs: 43.5 dB at fs_hot, but headroom_swing 7.45 mV, now at OTA2's pull-up MUP (extracted). MUP 60 and MP2 16 um (the former widths at 0.8 of the current) and MLS 1.5 um (3 uA, a 0.11 V lift): 42.6 mV at fs_hot (the feedforward pair M3A) and 38.8 mV at ss (MT2) on the schematic; extracted, in the sign-off: gain 45.34 dB, headroom_swing 34.6 mV at fs_hot with ML1 at 104 um, and 43.77 dB and 35.07 mV with ML1 at 184 um (W6, W7) |
| W5 | The first sign-off at five corners took 1034 s for the rows and 339 s for the faults on 8 cores, 9,479 run-seconds: `func` 400 s a corner and `startup` 405 to 548 s a corner, against 182 s and 215 to 239 s on the former block at three corners (`make cost`) | the drawn block grew from 187 to 248 transistors (the first pair in 64 fingers of 8 um). On an idle machine `func` at tt took 189 s against 142 s (the same 97,500 Newton iterations in 40,080 steps); with eight runs at once it took twice as long | the first pair in 16 um fingers (216 transistors); `func` at 200 ps, 50 points a period of 100 MHz; the `startup` deck's step tramp/100. With both changes (16 um fingers, 200 ps or tramp/100, against 8 um fingers at 100 ps or tramp/200): `func` at tt stop_db 27.622 against 27.602 dB, power 11.0675 mW both; `startup` at ss startup_idd 4.0458 against 4.0455 mA, startup_release 0.4316 against 0.4320 mV. `.ci/run` in the working copy then took 17 min 31 s real, 101.7 min user and 4.3 min sys |
| W6 | `make crossings` after W3 and W4: headroom_swing -36.1 mV at slow transistors, 1.62 V, -20 C, low R and C, wide mode, in OTA2's second tail MT2 (45.4 mV there before the revision) | the first stage's 2.5 times current through ML1 at 104 um took its Vgs to 0.94 V there (low R raises the constant-gm currents, cold and slow raise the PMOS threshold), so x1a sat at 0.75 V and MT2 at 43 mV of Vds against a Vdsat of 79 mV (operating point, schematic) | wider loads, a lower Vov and so a higher x1a everywhere (the loads' own room at fs_hot stays, since in strong inversion it is about their threshold less the lift). At that crossing on the schematic ML1 144, 184, 240 um gave 0.2, 25.1 and 49.8 mV; 240 um was taken first (16 fingers of 15 um; W7), then 184 um: 24.6 mV there, 35.1 mV at fs_hot, noise 143.2 uVrms at ss_hot, ota_gain 43.8 dB and pm_dm 53.2 deg at fs_hot (extracted) |
| W7 | With ML1 at 240 um, `make crossings`: startup_release 681.8 mV at slow, 1.62 V, -20 C, low R and C (every output released from VDD, wide mode); the whole filter at tt also lost its operating point by Newton's method (I12) | the output CM rang on after the release: from VDD it fell to 0.06 V in 0.1 us, which starved the first pair's tail through the network's CM, so x1 rose to 1.25 V and drove the pull-ups, and back, a relaxation that outlasted the 2 us (schematic: 104, 184 um settle, 208 and 240 um do not); the higher x1a of the wider load gave the pull-ups the more drive | ML1 184 um, the widest of the loads tried whose release settles (2.33 mV there, extracted); listed as a limit on the loads' width beside the device |
| I12 | The planted fault `feedforward_mirror_swapped` ran its `ota` deck at tt, wide mode, for more than 16 minutes before it was stopped (the first sign-off with W6) | the faulted filter oscillates, about 2.4 V peak to peak at about 16 MHz; Newton's method, gmin and source stepping found no operating point there, and the power-up start, a 30 us transient from 0 V, crawled through the oscillation (6,111 steps, 1,958 of them rejected, for its first 2 us) | a second attempt, a 10 GOhm shunt on every node (`rshunt`, as the noise analysis's own op has), which finds that circuit's operating point, as a gmin of 10 pS also did (the fault's run at tt then read pm_dm -29.8 deg); the same attempt found the healthy filter's at tt while the loads were 240 um (W7), where Newton's method, gmin and source stepping with the default options had failed and each deck at tt powered up, and the real deck's op converged from it at once; and the power-up start, 4 us now with a deck's tone off, fails when an output still swings over 1 mV in its last microsecond, since an oscillating circuit has no operating point to give. Source stepping, which took about 2.5 minutes a run where it failed, now comes after the power-up: with the loads at 184 um and source steps before the power-up, 12 of the 80 mismatch runs at ss found their start only by the power-up, and the sign-off's mismatch runs took 2,994 s (1,524 s before W6); with the power-up first they took 1,864 s, 10 of them powering up (`.ci/run` in the working copy; `tests/test_jbsearch.py`) |
| I13 | `make ranges` with the loads at 184 um (extracted OTA): at tt transistors, high R and C, -20 C, 1.98 V, wide mode, the `ota` bench had not finished after signoff's 30 minutes; every other of the 80 runs gave figures | the open-loop deck had no operating point by Newton's method, the 10 GOhm shunt or 50 source steps, and its power-up start rang: the 1 nH of each copy's DC loop with the first pair's gate capacitance is a tank near 9 GHz, which the OTA's output did not damp at that corner. It grew out of numerical noise about 2 us after the ramp, settled until then (0.15 mV of common mode swing at 9 GHz after it, the time step 80 ps); the same corner in narrow mode powered up in 45 s | 100 Ohm in series with each 1 nH in the power-up transient (`rfb` in `benches/openloop.sp`, and in `benches/otaswing.sp`, which has the same fixture): that deck powered up in 10 s with its outputs still within 0.04 nV over the last microsecond. In the real deck the resistor is 1 uOhm in series with 1 GH: on that run's extracted deck of tt, 100 C, 1.62 V, low R and C from the same start the open-loop gains agreed to the eighth digit, the input conductance by 1 pS |
| L15 | LVS: 22 nfet_01v8_lvt in the layout against 10 in the schematic, the first pair's gates split | the kit's generator interleaves the gate contacts of a multi-finger device under L = 0.26 um (top and bottom alternately), so with a bar on one row half of each unit's fingers floated; a lone contact pad at L 0.25 is also under m1's minimum area | L 0.26 um, and a bar on both rows of gate contacts |
| L16 | LVS: one drain finger of each side's outer first-pair unit on a net of its own | the drain lines started at the outer unit's centre, as they could for the former two-finger units | each drain line starts over the far unit's last drain stripe |
| L17 | Magic DRC: MB3 overlapped R6's ring, then its gate bar left 0.09 um of m1 to its own drain strap | MT3's fingers went from 20 to 16 um, and MB3, one 20 um finger centred on them, reached down into the ring | MB3 two fingers of 10 um, top-aligned with MT3's lower half, the shared gate bar across the whole of MB3 |
| L18 | Magic DRC: capm.11 between the two stacked C01 units, met4.2 at the join of their top plates, and CFFA/CFFB overlapping the upper unit | 1.0 um between the units left a top plate 1.2 um from the other unit's bottom plate (1.34 um asked); the join stopped 0.1 um short of the plates; the side column's CFF sat at its former height | 1.4 um between the units, the join over both plates, CFF above the stack and its top plate's line |


## 10. Automatic RC tuning (`jb_rcrep`, `jb_cmp`, `jb_sar`, `jb_rctune`, `jb_tuned`; the design review's RV20 to RV24)

Runs are `signoff sim` of the `tune` bench (or of the replica's and the comparator's own decks on scratch
configurations) at the corner named, with the OTA extracted unless the entry says schematic; the SAR's are
its logic bench (`benches/jblogic.py`) and its transistor-level smoke runs.

| # | what failed | cause | fix |
|---|---|---|---|
| T1 | The replica's first deck gave every bit the same weight | `MF` of the kit's `cap_mim_m3_1` scales only its mismatch, not its capacitance | one MIM unit an instance, as in the filter bank (the schematic draws 15 units) |
| T2 | An `alter` loop over the trial codes in a control block set every code to 0, silently | the deck's `.csparam vdd` was shadowed by the node vector `vdd` after the first transient, so `alter ... = b * $&vdd` read a vector | the parameter is named `vsupply` in the decks that have a node `vdd` |
| T3 | Replica forward bias 848.4 mV (bit 3's plate at -0.85 V at the MSB decision, tt, schematic OTA): the junction row (RV21) caught it | the reset switch (20 um) emptied vc in about 0.1 ns, and the plate of a bit that was on followed vc down through its switch's drop, or floated once the SAR cleared the bit at the same edge | the reset switch's gate driver rises slowly (MPD2, 0.42/1 um: about 2 ns) and falls fast (MND2, 4 um), and each bit has a second switch to vss (MNRk, as MNk) on a fast copy of rst, closed before the next trial code arrives: 71.6 mV at tt (extracted) |
| T4 | SAR, first cuts (logic bench and smoke runs): Yosys's `read_slang` turned the latch with asynchronous reset into a plain latch; `check -assert` failed on every output; abc merged the window clock's AND into stb; the window read 25.064 ns at tt (rst a one-stage nor2b_1 of 56 ps, stb a two-stage and2_0 of 109 ps); a restart landing at the end loaded trim without done; rst fell for half a period at the last edge; the idle clock still toggled the window latch | read_slang's mapping; the cells had no port directions without the Liberty; one abc pass; unequal gates on the two edges of the window; the load and the restart in the same edge; one clock gate for the loads and the window; that latch on the free clock | `read_verilog -sv` (maps to dlrtn_1); `read_liberty -lib` first; the two clock ANDs mapped in their own abc call and a techmap to and2b_1 (rst, 128 ps) and and2_2 (stb, 127 ps): 24.991 ns at tt, 24.998 ns at ff; trim loads only when no start is pending; a second, window-only clock (wclk) for rst and stb, its latch on the gated clock |
| T5 | The tune bench's first cut (schematic OTA, tt) took 8 min 17 s, and `func` with the tuned filter more than 15 minutes before it was stopped (113 s with the plain filter) | the SAR at transistor level is 85 cells and 1,087 transistors: every time point of a transient that holds it costs about three times as much (in `func`: 23,113 points, 70,450 iterations, 420 s with the clock stopped after done), and a running clock adds about 60 points an edge | the tune bench calibrates in wide mode on jb_tuned and in narrow mode on the loop alone (which also gives the idle current), with short records; `func` stops its clock after done, and its record is 2.8 us instead of 4 (a 0.2 us ramp, the idle window 0.3 us, the tones measured 0.3 us after they start; it still took 12.4 min at tt before that, with the 3.5 us record of a first cut); the schematic pass runs at tt alone, without the tune and func benches; the SAR slimmed to 76 cells and 734 transistors (latches where a state does not feed itself across a period, a Johnson sequencer), 77 cells and 796 transistors with the trim lines' drivers (T11) |
| T6 | `jb_rctune` could not instantiate the kit's buf_4 and clkbuf_2 as drivers ("unknown subckt") | the sign-off keeps, of a cell's netlist, only the subcircuits that the cell reaches: kit cells that jb_sar does not use are dropped | the drivers are in the leaves: the replica drives its reset switch, the comparator its own clock; the reference clock goes straight to the SAR's clock gate |
| T7 | One calibration counted as two trim changes (tt, schematic OTA) | trim3 settles 3 ns after the other pins: the SAR's mux2_1 drives the eight banks' trim inputs, about 1 pF with the MSB switches' gates | the bench takes pin edges within 5 ns as one change; the lines change once, at done |
| T8 | The search's best code in narrow mode is not the wide mode's at tt (7 against 6) and ss_hot (1 against 0): the continuous code where the cutoff meets its target lies 0.38 to 0.43 code higher in narrow mode at all five corners (trim bench, extracted) | at half current, the OTAs lift the narrow cutoff less | the replica's threshold follows the mode: narrow mode shorts RN (4 um of res_high_po_2p85), vth 0.55% of the step lower, about 0.4 code (later 7.83 um, about 0.8 code: T13); the loop is calibrated again after a change of mode (cal) |
| T9 | The loop's code moved with what the comparator had sampled before: a trial that followed a high vc read differently from one that followed a low one (tt, extracted) | the comparator's sampling switches were PMOS alone (20/0.15): near 0 V they barely conduct, so the hold capacitors kept the last step's voltage, and at the next sampling phase dumped that charge into vc | an NMOS switch (2/0.15) beside each PMOS one, on the inverted clock (MSPN, MSNN with MGIP/MGIN), so the hold capacitors follow vc from 0 V up |
| T10 | The loop's current after done: 2.5 to 6.8 uA at first (tt to ff, extracted), then 5.89 uA at ff and 1.59 uA at fs_hot, then 1.03 to 1.31 uA at every corner (tune bench) | three causes, one under the other: after done vth recharged through RA while the divider's switch sat at its bottom; the charge switch MPCHG (60/0.15), the divider's switch and the small inverters were svt pfets of 0.15 um, which leak about 0.1 uA/um at ff, 100 C with vdd across them (a probe of the loop on separate supplies at ff: replica 5.06 uA, comparator 0.57 uA, SAR 0.36 uA); and the bench's window, 25 to 75 ns after done, caught the displacement current that the junctions on vth draw from vdd while vth falls to vss (about 45 ns a time constant: 0.3 to 0.9 uA at tt) | the divider's switch at its top; MPCHG 72/0.15 hvt, MPDIV 80/0.15 hvt, the replica's inverters and the comparator's pfets of 0.15 to 0.18 um hvt; the window two periods from 150 ns after done: 0.28 to 0.40 uA at the five corners |
| T11 | At ss_hot the decisions gave code 0 and the trim pins read 8 at done + 5 ns, so the bench stopped | the SAR drove the MSB trim line with an a21oi_1: eight banks' 40/0.35 lvt switch gates, about 1.3 pF, took about 12 ns to fall at ss_hot | each trim line leaves the SAR through a line driver (`rtl/jb_sar_drive.sv`) that the netlist generator maps to the kit's buf_4 |
| T12 | The bench's margin, vc - vth at the strobe's midpoint, disagreed with the decision: +4.3 mV at the last step in narrow mode at tt, and the bit was cleared | the comparator's PMOS sampling switches open as the strobe rises, about 0.23 ns before its midpoint, while vc rises 25 to 30 mV/ns; what the latch compares is the held pair gp - gn (a probe run at tt: equal to vc - vth 0.22 to 0.25 ns before the midpoint at each of the four steps) | the bench reads the comparator's held inputs at the strobe's midpoint; x_loop is interpolated from them |
| T13 | The loop's code against the search's best code (tune bench, five corners, extracted OTA): one code off at some corners in every centring tried | the replica sees only R and C; the filter's cutoff also carries the OTAs' lift, which the model bench measures at the search's code as wide 3.31% (tt), 4.91% (ss), 1.38% (ff), 4.58% (ss_hot), 1.11% (fs_hot) and narrow 2.67, 4.51, 0.95, 3.59, 0.45%: a spread of about 0.9 code in each mode, more than the window of one code that the search's code leaves at each corner. The windows in which every corner returns the search's code do not overlap: in wide mode ss needs the loop at least 0.40 code above its position at tt and ss_hot at most 0.16 above it (code 1 there is -4.6%); in narrow mode ff needs it 0.27 code below and ss 0.04 above | three attempts. (1) The fixed part from its estimate (CF 19.76 um): x_loop - x_search about -2.1 at tt, ff and fs_hot, code 0 at ss and ss_hot. (2) Centring by CF alone (18.38, 19.11, then 18.86 um, read from the comparator's held inputs, T12): x_loop - x_search wide / narrow +0.05 / +0.07 at tt, -0.21 / -0.24 at ss, +0.35 / +0.52 at ff, +0.66 / +0.76 at fs_hot; missed at ss wide, ff narrow and fs_hot narrow. (3) After the hvt switches of T10 (0.7 code lower, CF 18.72 um), CF 18.17 um with RN 2.16 um put ss_hot at code 1 (-4.59%), so RN went to 7.83 um (narrow mode 0.8 code above wide) and the loop now keeps every cutoff at the five locked corners within 4% (worst +3.05% at ss) and misses one code at ss wide, ff narrow and fs_hot narrow: the row stands in the pending list. What would meet it: a replica term that follows the OTAs' speed (the lift follows the NMOS corner, hardly the supply or the temperature), or a calibration of the filter itself |
| T14 | At fast transistors with high R and C, 1.98 V, 100 C (a crossing of `make crossings`), the loop returned code 1 where the search's best is 0: -4.90% in wide mode, -3.04% in narrow; at ss transistors, 1.62 V, -20 C with low R and C it returned 14 for 15 in wide mode, +4.02% (tune bench, extracted OTA) | Not the replica's C_T/C_bank rising with the code: the OTAs' lift falls with R and C too (scratch runs of the model bench at the crossings: 3.8 to 4.0% with fast transistors, hot, at high R and C against 1.3 to 1.4% at low R and C, and 2.1 to 2.2% cold at low R and C), and with the comparator as it was the loop's own cutoff target (its continuous code, R and the bank's C at each corner) moved 4.2% with temperature, supply and transistor corner (scratch runs of the loop alone at 13 corners). The comparator's sampling switches, hvt PMOS in wells on vdd with a 2 um NMOS beside them, reached 0.4 MOhm at 0.55 VDD at ss, cold, so the hold nodes caught up with vc late and drew their charge from it at each corner's own time; their gate followed the strobe line's own edge (0.5 ns at ss), so they opened over a corner's own share of it while their kick split unequally between vc and vth: the held inputs equalled vc - vth 0.16 ns (ff) to 0.85 ns (ss) before the strobe's midpoint | Three attempts. (1) The replica's fixed part 18.96 um a side (less of the shortfall that makes C_T/C_bank rise with the code), RA 34.0 um, RN 4.5 um: the code's share flattened, but the corners still spread 4.2% and the crossing returned code 1 (-4.88%). (2) lvt PMOS switches (20/0.35), RA 32.31 um, RN 4.15 um: the spread fell to 1.6%, but the longer switches opened after the strobe's midpoint by a corner's own amount, and ff, 1.62 V, 100 C, high R and C returned code 1 in wide mode (-4.88%) on a held margin of -4.2 mV. (3) svt PMOS switches each in a well on its own input, a strong clkd (8/0.18 over 4/0.15) for the switches' pass gate, ev and the delay chain, the tune bench reading the held inputs at the switches' gate g rather than at the strobe (T12), the fixed part 18.51 um, RA 30.13 um, RN 3.46 um: tune_fc met at the five corners (worst +3.05% at ss, as before) and at the five crossings (worst -3.04% at the crossing above, narrow mode; +0.47% wide), the loop's code the search's at 9 of 10 corners and modes (ss in wide mode stays one code low, +3.05% against -2.46%), the comparator's offset sigma 1.17 mV at ss (0.94 mV before). The crossing is a row of `make crossings` (tune_fc_crossing) |
