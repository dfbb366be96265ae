# jacbiquad

jacbiquad is a fully differential second-order Butterworth low-pass filter for the channel-select
baseband of a SKY130 radio receiver. Its cutoff is 20 MHz in wide mode and 10 MHz in narrow mode, and a
4-bit capacitor trim brings it within 4% of that at every corner. Two identical operational
transconductance amplifiers (OTAs) close a Tow-Thomas network. Each OTA is compensated by feedforward
through current mirrors, with no Miller capacitor: a PMOS feedforward pair drives the output through
NMOS mirrors and adds a left-half-plane zero near gm1*gm2/(gm3*C01), and a small resistor in series with
C01 keeps the main path's phase near the crossover. A real-number SystemVerilog model
serves chip-level simulation, and the datasheet (`doc/datasheet.md`) gives the filter's figures at every
corner.

## 1. Block diagram

```
            R_in          C1 bank A (+ B), R_Q                         C2 bank A (+ B)
  inp/inn --/\/\--+----+--||--/\/\--+                          +----+--||--+
                  |    |            |                          |    |      |
                  |    +--[ OTA1 ]--+-- o1 (band-pass) --R2----+----+-[ OTA2 ]--+-- outp/outn
                  |       lossy integrator                          integrator  |
                  +------------------------- R3, sides crossed -----------------+

  jb_bias: beta multiplier with start-up, mode (wide/narrow), VCM = VDD/2
  each OTA: its own common-mode loop (resistive sense, one-stage error amplifier)
```

R2 = R3 = R = 3.33 kOhm, R_Q = 0.707 R, R_in = R - 50 Ohm (the source's 50 Ohm a side makes up R3),
so the DC gain is 0 dB, Q = 0.707 and w0 = 1/(RC). Each integrating capacitor is a bank of
(0.7 + 0.04 code) x 2.5 pF; narrow mode joins a second, equal bank through the mode switch and halves
every bias current.

The tuned filter `jb_tuned` adds the automatic RC tuning loop `jb_rctune`, which sets the trim code
after reset and on each rising edge of `cal`:

```
  clk (40 MHz) ---> jb_sar ----- trial[3:0], rst, chg ----> jb_rcrep: vc charges from vdd through
  rst_n, cal,       (the kit's                               R_T = 2R into C_T = 1.75 pF + 0.098 pF a
  auto, tin[3:0]     hd cells)                               trial unit (tt) for one period; vth = 0.79 vdd
        --------->     ^   |                                       | vc, vth
                       |   +-- stb -----------------------> jb_cmp (sampled StrongARM + NOR latch)
                       +------ cmp <------------------------------+
                           |
                           +-- trim[3:0] (loads once, at done; auto = 0: tin) ---> jb_filter t0..t3
                           +-- done
```

## 2. Cells

The leaves are xschem schematics drawn by hand, each with the reason for every size beside the device;
`make schematics` exports each to a picture in `doc/plots/`. The levels above them are hand-written SPICE.

| cell | kind | content |
|---|---|---|
| `jb_ota` | xschem | NMOS first pair (256/0.26 um, 0.34 mA a side at tt, for noise) with PMOS loads (184/1 um) and resistive CM sense, C01 shunt MIMs, each half in series with R01 (0.4 kOhm, a lead zero near 0.29 GHz); NMOS second pair into PMOS mirrors (pull-up, ratio 3.75); PMOS feedforward pair into NMOS mirrors (pull-down, ratio 3.6); the CM loop's two ways: the NMOS CM device MCM at each output, and MCC into a PMOS mirror (MCD, MCI) that feeds the second tail node, so the pull-ups fall as `cmc` rises and rise as it falls; local n-well bias of the feedforward pair, at most 0.2 V below its source; no estimated parasitic capacitors, which the extraction of the drawn block gives |
| `jb_cmfb` | xschem | two 60 kOhm res_high_po sense resistors, mirror-loaded error amplifier in weak inversion on a 10 uA tail, 2.6 pF on `cmc` as four 18 x 18 um MIM units (one instance, m = 4) in series with RZ (res_high_po, 2.5 um, about 3.3 kOhm), the CM loop's zero; no estimated parasitic capacitors |
| `jb_bias` | xschem | cascoded constant-gm beta multiplier, start-up, eight mode-switched current outputs, VCM divider |
| `jb_capbank` | xschem | 0.7 C0 fixed plus 0.04/0.08/0.16/0.32 C0 switched by transmission gates (lvt NMOS in an isolated p-well, lvt PMOS in an n-well on the virtual-ground side), an inverter per bit |
| `jb_modesw` | xschem | narrow-mode transmission gate with its inverter |
| `jb_otacm` | SPICE, drawn | one `jb_ota` and one `jb_cmfb`, drains and sense taps on separate ports; drawn in Magic by `layout/jb_otacm.tcl` and simulated as extracted, in the filter and in its own configuration `signoff/jb_otacm.toml` |
| `jb_ttnet` | SPICE | the eight resistors, eight banks and four mode switches |
| `jb_core` | SPICE | two `jb_otacm`, `jb_bias`, `jb_ttnet` and estimated wire loads beyond the OTA blocks, OTA drains apart from the nets they feed |
| `jb_filter` | SPICE | the IP: `jb_core` with the drains joined |
| `jb_rcrep` | xschem | the loop's replica of one integrator: R_T, two of the network's R units from vdd through the charge switch MPCHG (72/0.15 hvt); C_T, two fixed MIMs (CF1, CF2) on vc and four bits of the bank's own MIM unit (1, 2, 4, 8 units), each bit's plate switched to vss when on and shorted to vc when off, every well on a rail (RV21); the reset switch MNRST with a slow-rising gate and a fast copy of rst on each bit's second switch to vss; the threshold divider vth = 0.79 vdd (RA, four RB units, RN shorted in narrow mode) behind MPDIV (80/0.15 hvt) and 1 pF; every pfet that holds vdd across it when idle is hvt |
| `jb_cmp` | xschem | clocked comparator: its inputs sampled on 7 x 7 um MIMs by PMOS switches, each in an n-well on its own input, with NMOS beside them, until a buffered copy of the strobe (clkd) rises; a StrongARM stage (input pair 80/0.5 um) with its own clock delay chain, and a NOR SR latch; 2 pF MIM on `inn` (vth); every pfet under 0.25 um long that holds the supply across it while the clock is low is hvt, for the idle current |
| `jb_sar` | SystemVerilog, synthesised | `rtl/jb_sar.sv`: the 4-bit SAR with its sequencer, clock gates and the trim register; `tools/sar_netlist.py` maps it with Yosys to the kit's sky130_fd_sc_hd cells (tt Liberty) and writes `cells/jb_sar.spice` (generated, committed): 77 cells, 796 transistors, the kit's transistor-level cell netlists, a buf_4 on each trim line (`rtl/jb_sar_drive.sv`) |
| `jb_rctune` | SPICE | the loop: `jb_sar`, `jb_rcrep`, `jb_cmp` and estimated wire loads |
| `jb_tuned` | SPICE | the tuned IP: `jb_filter` with `jb_rctune` on its trim pins, 30 fF of wire a trim line |

The pins of `jb_filter` are listed in the table below.

| pin | direction | function |
|---|---|---|
| `inp`, `inn` | in | differential input, common mode VDD/2, from a 50 Ohm source a side |
| `outp`, `outn` | out | low-pass output, 1 pF a side of load |
| `mode` | in | static CMOS: high for wide (20 MHz), low for narrow (10 MHz) |
| `t0`..`t3` | in | static CMOS trim code, `t3` the most significant bit; a higher code lowers the cutoff |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

`jb_tuned` has the same pins with `clk rst_n cal auto tin0..tin3 done` in place of `t0..t3`:

| pin | direction | function |
|---|---|---|
| `clk` | in | 40 MHz reference clock, static CMOS; it may stop between calibrations |
| `rst_n` | in | asynchronous reset, low active; its release starts a calibration (with `auto` high) |
| `cal` | in | a rising edge starts a calibration, or restarts a running one; held two periods at least; repeat it after a change of `mode` and as the die warms: the 4% holds at the temperature of the last calibration, and at a held code the cutoff falls about 0.06% per degree C (jacbiquad datasheet, section 6: code 2 in wide mode, 19.51 MHz at ss, 18.08 MHz at ss_hot) |
| `auto` | in | high: the loop sets the trim code; low: `tin3..tin0` trim the filter directly and the loop stays idle |
| `tin0`..`tin3` | in | manual trim code, used with `auto` low |
| `done` | out | high once a calibration has loaded its code (ten periods after its start), low while one runs |

### Model

`model/jb_filter_rnm.sv` is a real-number SystemVerilog model of the filter for chip-level simulation,
with the filter's ports (`inp`, `inn`, `outp`, `outn` as `real` voltages, `mode`, `trim[3:0]`). It is a
bilinear biquad sampled at 1 GHz, whose gain, f0 and Q follow from the network's resistors and banks and
from each OTA's gain into its load, with an output cubic and a swing limit. The bench `model` takes every
parameter from block runs of its own corner (the network alone, each OTA open loop, the output OTA on a
slow large-signal ramp), writes them for that run, runs the model in Icarus Verilog and in Verilator, and
compares its cutoff with the transistor filter's at the same trim code in both modes. It also takes the
IM3 of a 1.2 ms two-tone record. The datasheet (section 8) gives the equations, the parameters of each
corner and the use; `model/jb_filter_tb.sv` is the bench's testbench.

### Layout of `jb_otacm`

![jb_otacm layout](doc/plots/jb_otacm_layout.png)

`layout/jb_otacm.tcl` places every device with the kit's own Magic generators (`magic::gencell`
`sky130::*`: MOS, `res_high_po_0p35`, `res_high_po_2p85`, `cap_mim_m3_1`) and wires them by hand-placed rails, lines and
trunks; every size is in one table at the top of the script. `make layout` runs it and extracts the
block (capacitance only). Outside its device arrays the block is its own mirror image about its vertical
axis: the A half's nets run in trunks on the left, the B half's at the mirrored tracks on the right, and
each shared net has the same track on both sides; t2 and cd run on the axis. From the bottom: the NMOS
bias and tails; the first pair M1A/M1B as eight 4-finger units of 16 um in two-dimensional common
centroid (A B B A over B A A B) with a dummy finger at each end, R01A above its centre on the left and
R01B below it on the right, and C01A/C01B in the side columns, two MIM units each, stacked about its centre
(the group maps onto itself under a half turn about that centre); the second pair in common
centroid in one row (A B B, a dummy unit, A A B, with end dummies); the NMOS mirrors with MCMA/MCMB at
the outer ends and MCC on the axis, and the PMOS mirrors with MCD between the two halves of MCI on the
axis, each diode between the two halves of its output; the loads A B B A B A A B; the feedforward tail;
the feedforward pair as sixteen 2-finger units in common centroid with end dummies, in its own n-well,
RW on the axis above it; the common-mode loop with its sense resistors RSA/RSB side by side; CCMC on
top, with RZ at its left end. Each array maps onto itself under a half turn with A and B exchanged, and is framed above and below
by shared lines at equal distances from its centre, so an A line and its B twin pass the same nets. The
test `tests/test_symmetry.py` runs `tools/symmetry.py` on the extraction: every A/B pair of nets has
equal capacitance to each shared net, to ground and to the other pairs within 10% or 0.5 fF. Each group
has its own tap ring.

## 3. Results

Two sign-off runs of `signoff run signoff/jacbiquad.toml`, both on this machine, both with `jb_otacm`
drawn (`make layout`) and extracted, capacitance only, in place of its two leaves; `jb_bias`,
`jb_capbank` and `jb_modesw` from their schematics, the network's routing beyond the OTAs estimated
(`jb_core`). signoff words every row "on the schematic" while any block of the bench has no layout: here
that is the bias, the banks and the switches, not the OTA.

- **previous revision, three corners**: the OTA of the design review's RV12 to RV18 (jacbiquad design
  failures, section 8), judged at tt, ss and ff only, run in the working copy on 2026-12-26.
- **this revision, five corners**: the noise revision (jacbiquad design failures, section 9: the first
  pair at 2.5 times its current, R01 in series with C01, the output stage at 0.8 of its currents, wider
  first-stage loads), judged at the five locked corners, run by `.ci/run` in the working copy on
  2026-12-26 (23 min 49 s real, 139.0 min user and 6.3 min sys on 8 cores); `.ci/run` on a clean clone
  then ran the same.
- **this revision (the tuning loop), five corners**: the same filter with the automatic RC tuning loop
  (`jb_tuned`), which now sets the code in `func` (its rows judge the tuned part), and the loop's own rows;
  first run by `.ci/run` on a clean clone with an empty HOME on 2026-12-26 (29 min 19 s real, 168.2 min
  user and 6.0 min sys on 8 cores), then, with the comparator's sampling and the replica's fixed part and
  divider mended (jacbiquad design failures, T14), on 2026-12-27 (43 min 29 s real, 254.5 min user and
  7.5 min sys; see "Where the time goes"), which the column gives. The verdict is SIGNOFF OPEN: every row
  is met but tune_code_error, which `signoff/pending` lists; the three planted faults are caught.

Corners: tt (1.8 V, 27 C), ss (1.62 V, -20 C, high R and C), ff (1.98 V, 100 C, low R and C), ss_hot
(slow, 1.62 V, 100 C, high R and C: the noise's worst point) and fs_hot (fast NMOS, slow PMOS, 1.62 V,
100 C, low R and C: OTA1's gain's least). The worst figure over every corner, mode and run of each row
is shown; tramp is the supply ramp of the start-up bench in seconds, release its start with every OTA
output at VDD (1) or VSS (-1). In the noise revision every row was met at the five corners, the model's
included, and all 80 mismatch runs gave figures; its verdict was SIGNOFF PASS, with the three planted
faults caught. The noise, 172.0 uVrms at ss_hot before that revision, is 143.17 uVrms there, and OTA1's
gain at fs_hot, 39.55 dB before, is 43.77 dB. In this revision the filter's figures are those of the noise
revision but for `func`, whose rows now read the part at the loop's code rather than at code 8 (the worst
100 MHz rejection 26.42 dB at tt, 23.91 dB at fs_hot before); the loop's rows follow the filter's. The
datasheet's section 4 gives min, typ and max of every row in the last run and in the same run at tt of
every bench but `func` and `tune` with every leaf from its schematic, and its section 7 the noise
budget at tt and ss_hot. The CMRR and PSRR rows come from the `rejection` deck at tt without mismatch,
so they measure only what the drawn halves do not share; they are not figures a part would show.

| row | limit | previous revision, three corners | noise revision, five corners | this revision (the tuning loop), five corners | at | status |
|---|---|---|---|---|---|---|
| passband gain at 1 MHz, whole filter from power-up, wide mode, typical | at least -1, at most 1 dB | -0.026175 dB | -0.026416 dB | -0.02648 dB | tt | met |
| rejection of a 100 MHz tone against the 1 MHz tone, wide mode, typical | at least 20 dB | 27.084 dB | 27.62 dB | 26.422 dB | tt | met |
| passband gain at 1 MHz, whole filter from power-up, wide mode | at least -1, at most 1 dB | -0.076666 dB | -0.067914 dB | -0.067887 dB | fs_hot | met |
| rejection of a 100 MHz tone against the 1 MHz tone, wide mode | at least 20 dB | 23.798 dB | 23.911 dB | 26.422 dB | tt | met |
| OTA DC gain with the wide-mode filter as load, each OTA | at least 40 dB | 42.556 dB | 43.768 dB | 43.768 dB | fs_hot wide=1 | met |
| OTA unity-gain frequency with the wide-mode filter as load, each OTA | at least 200 MHz | 215.61 MHz | 247.77 MHz | 247.77 MHz | ss wide=1 | met |
| OTA unity-gain frequency, stretch | at least 350 MHz | 215.61 MHz | 247.77 MHz | 247.77 MHz | ss wide=1 | missed (stretch) |
| phase margin of each differential loop, by Tian's injection in the closed filter, both modes | at least 45 deg | 49.106 deg | 53.245 deg | 53.245 deg | fs_hot wide=1 | met |
| phase margin of each common-mode loop, by Tian's injection in the closed filter, both modes | at least 45 deg | 76.793 deg | 73.613 deg | 73.613 deg | ff wide=0 | met |
| each OTA's output common mode against its target 2 us after a supply ramp of 100 ns and of 100 us | at least -50, at most 50 mV | -7.9254 mV | -7.0654 mV | -7.0654 mV | ff tramp=1e-07 | met |
| wide-mode -3 dB cutoff at the best trim code for the corner | at least 19.2, at most 20.8 MHz | 20.462 MHz | 19.508 MHz | 19.508 MHz | ss | met |
| narrow-mode -3 dB cutoff at the best trim code for the corner | at least 9.6, at most 10.4 MHz | 10.191 MHz | 9.7466 MHz | 9.7466 MHz | ss_hot | met |
| wide-mode differential output noise, 1 kHz to 20 MHz, from .noise | at most 150 uVrms | 143.09 uVrms | 143.17 uVrms | 143.17 uVrms | ss_hot | met |
| third harmonic at 1 MHz and 0.8 Vpp differential output, both modes | at most -50 dBc | -87.162 dBc | -80.613 dBc | -80.613 dBc | fs_hot wide=1 | met |
| idle supply power in wide mode, from a transient | at most 12 mW | 11.19 mW | 11.115 mW | 11.114 mW | tt | met |
| phase margin of each differential loop over 40 mismatch samples, slow corner, both modes | at least 40 deg | 54.95 deg (80 of 80 runs) | 56.611 deg (80 of 80 runs) | 56.611 deg (80 of 80 runs) | ss wide=1 sample 34 | met |
| phase margin of each common-mode loop over 40 mismatch samples, slow corner, both modes | at least 40 deg | 75.881 deg (80 of 80 runs) | 76.207 deg (80 of 80 runs) | 76.207 deg (80 of 80 runs) | ss wide=0 sample 40 | met |
| each OTA's output common mode against its target over 40 mismatch samples, slow corner, both modes | at least -50, at most 50 mV | -11.932 mV (80 of 80 runs) | 13.092 mV (80 of 80 runs) | 13.092 mV (80 of 80 runs) | ss wide=1 sample 36 | met |
| untrimmed differential output offset, sigma of 40 mismatch samples, slow corner, wide mode (reported) | no limit mV | 5.9088 mV (sigma of 40 samples) | 4.4849 mV (sigma of 40 samples) | 4.4849 mV (sigma of 40 samples) | ss wide=1, sigma of 40 samples | reported (stretch) |
| model cutoff against the transistors' at the same corner and trim code, both modes | at least -3, at most 3 % | 0.55968 % | 0.90476 % | 0.90476 % | fs_hot | met |
| IM3 of the model's long two-tone record, stretch | at most -60 dBc | -93.192 dBc | -86.799 dBc | -86.799 dBc | fs_hot | met (stretch) |
| settled supply current 2 us after each supply ramp, wide mode (a dead bias reads near zero) | at least 3.1, at most 11.7 mA | 4.0772 mA | 4.0967 mA | 4.0967 mA | ss tramp=1e-07 | met |
| settled supply current 2 us after each supply ramp, narrow mode | at least 1.6, at most 6.3 mA | 2.0976 mA | 2.1065 mA | 2.1065 mA | ss tramp=1e-07 wide=0 | met |
| each OTA's output CM 2 us after every OTA output is released from VDD (release = 1) or VSS (-1), wide mode | at least -50, at most 50 mV | -7.9254 mV | -7.0654 mV | -7.0654 mV | ff release=-1 tramp=1e-07 | met |
| each OTA's output CM 2 us after every OTA output is released from VDD or VSS, narrow mode | at least -50, at most 50 mV | -12.961 mV | -12.427 mV | -12.427 mV | ff release=1 tramp=1e-07 wide=0 | met |
| OTA DC gain with the wide-mode filter as load at the lowest supply, each OTA (the feedforward pair nears triode at fast, hot, 1.62 V) | at least 40 dB | 41.75 dB | 43.768 dB | 43.768 dB | fs_hot vdd=1.62 | met |
| least Vds - Vdsat of any OTA or CMFB device over a period of the 0.8 Vppd, 1 MHz output, both modes | at least 0 mV | 29.812 mV | 35.071 mV | 35.071 mV | fs_hot wide=1 | met |
| low-frequency gain of each common-mode loop by Tian's probe: above 20 dB shows that the probe opens the CMFB loop | at least 20 dB | 43.329 dB | 37.729 dB | 37.729 dB | fs_hot wide=1 | met |
| forward bias of the feedforward pair's source to n-well junction (t3 - nw) at the closed filter's operating point, each OTA | at most 200 mV | 155.44 mV | 155.09 mV | 155.09 mV | ff wide=1 | met |
| least Vds - Vdsat of the error amplifier's output devices (on cmc) at the closed filter's operating point, each OTA | at least 50 mV | 347.38 mV | 151.73 mV | 151.73 mV | fs_hot wide=1 | met |
| differential gain over common-mode-to-differential gain at 1 MHz, from the source's common mode, wide mode (reported) | no limit dB | 120.07 dB | 123.4 dB | 123.4 dB | tt | reported (stretch) |
| differential gain over common-mode-to-differential gain at 10 MHz, from the source's common mode, wide mode (reported) | no limit dB | 100.78 dB | 104.16 dB | 104.16 dB | tt | reported (stretch) |
| differential gain over supply-to-differential gain at 1 MHz, AC on the supply source ahead of 1 Ohm and 10 nH, wide mode (reported) | no limit dB | 122.31 dB | 113.82 dB | 113.82 dB | tt | reported (stretch) |
| differential gain over supply-to-differential gain at 10 MHz, AC on the supply source ahead of 1 Ohm and 10 nH, wide mode (reported) | no limit dB | 91.843 dB | 90.843 dB | 90.843 dB | tt | reported (stretch) |
| output common mode over the supply's AC at 1 MHz, wide mode (reported) | no limit dB | -7.5627 dB | -7.5272 dB | -7.5272 dB | tt | reported (stretch) |
| output common mode over the supply's AC at 10 MHz, wide mode (reported) | no limit dB | -12.851 dB | -13.81 dB | -13.81 dB | tt | reported (stretch) |
| the loop's done pin at the start of func's idle window (high: the code is the loop's) | at least 0.8 V | - | - | 1.61 V | fs_hot | met |
| the loop's code against the search's best code, each mode: 0 when equal, or the neighbour within 0.5% of a tie; else 1 | at most 0 | - | - | 1 | ss | missed (listed in signoff/pending) |
| cutoff at the loop's code against 20 MHz (wide) and 10 MHz (narrow), from the search's sweep of every code | at least -4, at most 4 % | - | - | 3.0528 % | ss | met |
| changes of the filter's trim pins in one calibration (the trim register loads only at done) | at most 1 | - | - | 1 | tt | met |
| time from the rising edge of rst_n or cal to done | at most 500 ns | - | - | 291.47 ns | ss | met |
| the loop's supply current after done with the 40 MHz clock running, averaged over 2 periods from 150 ns after done (vth settled at vss) | at most 1 uA | - | - | 0.3882 uA | ff | met |
| largest forward bias of a junction of the replica over both calibrations | at most 300 mV | - | - | 158.31 mV | ss_hot | met |
| failures of the SAR's self-checking bench on its RTL, reset test included | at most 0 | - | - | 0 | tt | met |
| failures of the same bench on the synthesised netlist of the kit's cells | at most 0 | - | - | 0 | tt | met |
| cells/jb_sar.spice against a fresh synthesis of rtl/jb_sar.sv: 1 when they differ | at most 0 | - | - | 0 | tt | met |
| Verilator's lint warnings on the SAR's RTL (-Wall) | at most 0 | - | - | 0 | tt | met |

The noise bench's budget at ss_hot (this run, extracted OTA): of the output noise power, OTA1's first pair gives
10.40%, OTA2's 3.74%, their first-stage loads 2.76% and 0.97%, the rest of both OTAs 1.87%, and the
network's resistors 80.0% (R2 32.61%, R_Q 19.82%, R_in 13.81%, R3 13.80%); before this revision the
first pairs gave 34.2% and the loads 8.6% (the design review's RV25).

The drawn block alone (`signoff run signoff/jb_otacm.toml`, on this revision's block, in the same run):
SIGNOFF PASS, with DRC (Magic's full rules and the kit's KLayout deck) and LVS clean (50 devices, 13
ports), the planted layout fault caught, and its rows met: otacm_ugf, the UGF of the extracted block
into OTA2's heaviest wide-mode load, 247.9 MHz at ss, 322.5 MHz at tt and 416.9 MHz at ff (limit 200 MHz;
215.7 MHz at ss before this revision); otacm_cm_margin, the common-mode current a side that the loop
still sinks or sources before the output CM moves 10 mV, 274.1 uA at ss, 505.5 at tt, 814.0 at ff (limit
150 uA); and otacm_well_forward 72.9, 102.3 and 155.1 mV (limit 200 mV). Area 25,631 um2 (122.3 x 235.5
um outside), extracted wiring capacitance 1,796 fF in all (pex figure jb_otacm.wiring_fF).
`tests/test_symmetry.py` reads the extraction: every one of 13 A/B pairs of nets within 10% or 0.5 fF
of its twin, the worst x1a/x1b to t2, 1.831 against 1.712 fF (0.24 of the tolerance).

The common-mode loop's range over mismatch (`make mc-otacm`, outside CI: 200 fixed-seed samples of the
otacm deck at ss on the extracted block of this revision; 8 min 17 s real on 8 cores on 2026-12-26) is in
`doc/mc-otacm.md`: all 200 samples gave figures, and the margin to the nearer limit, 269.9 uA mean, has a
deviation of 33.04 uA, 8.17 sigma (at least 5 asked; least sample 186.6 uA); its row mc_cm_margin,
deviation over mean at most 0.2, reads 0.122. Over the same samples the otacm deck's UGF into OTA2's
heaviest load is 249.1 MHz mean with a deviation of 17.5 MHz (least 209.0 MHz); the UGF row is judged at
the corners without mismatch.

The same benches at the crossings, the corners of the specification's ranges beyond the five locked ones,
with the tuning loop's `tune` bench (`make crossings`, run in the working copy with this revision's
extracted OTA, the other blocks from their schematics and the SAR as the kit's cells; 15 min 29 s real
and 93.2 min user on 8 cores on 2026-12-27), are in `doc/crossings.md`, every row met there but
tune_code_error, which misses one code in narrow mode at fast transistors, 100 C, R and C high, at both
supplies (listed in `signoff/pending`). The loop's cutoff (tune_fc, and tune_fc_crossing at 1.98 V, where
it once fell to -4.90%: jacbiquad design failures, T14) stays within -3.04% to +2.49%. The noise reads
142.9 uVrms at most (fast, hot, 1.62 V, high R and C; 169.2 uVrms there before this
revision), the swing headroom 24.64 mV at least (slow, cold, 1.62 V, low R and C, OTA2's second tail;
jacbiquad design failures, W6), the UGF 246.6 MHz at least, the differential phase margin 54.25 deg and the
CM phase margin 70.79 deg at least, OTA1's gain 44.47 dB at least, the well's forward bias 152.5 mV at most
and the error amplifier's margin 245.7 mV at least.

The `ota` bench over the whole of the specification's ranges (`make ranges`, outside CI: tt, ss, ff, sf
and fs each with R and C low and high, 1.62 and 1.98 V, -20 and 100 C, both modes; 80 runs on the
extracted OTA of this revision; 7 min 15 s real on 8 cores on 2026-12-26) is in `doc/ranges.md`, each row
judged in the settings that it names (the UGF and DC-gain rows in wide mode), every row met. OTA1's DC
gain is 43.77 dB at least (fs transistors, 100 C, 1.62 V, low R and C; 39.55 dB there before this
revision), the wide-mode UGF 239.8 MHz at least (fs, -20 C, 1.62 V, high R and C), the loops' phase
margins 52.61 deg (differential) and 61.53 deg (common mode) at least, the error amplifier keeps its
output devices 151.7 mV out of triode at least and the well's forward bias stays at 155.6 mV at most.
signoff's own verdict on that run counts the narrow mode's UGF, under 200 MHz by the plan (see below),
so `make ranges` ends non-zero; the table judges the UGF row in wide mode only. One of the 80 runs, the
open-loop deck at tt, high R and C, -20 C, 1.98 V, wide mode, first did not finish: its power-up start
rang (jacbiquad design failures, I13); the run above is after that fix.

The OTA's UGF in each mode, at ss (the `ota` bench, OTA2 at code 15, its heaviest load; this run, extracted OTA): 247.8
MHz in wide mode, 12.4 times the 20 MHz cutoff, and 90.1 MHz in narrow mode, 9.0 times the 10 MHz cutoff.
The UGF row is read as the wide mode's (the design review's RV18): narrow mode halves the OTA currents and
doubles the capacitance by the specification's own plan, so its UGF scales with its cutoff; each mode's
loops are judged by the phase-margin rows in both modes.

### Automatic RC tuning

The `tune` bench (`benches/jbtune.py`) runs `jb_tuned` from power-up with a 40 MHz clock through 50 Ohm
with 100 ps edges, `auto` high, and lets it calibrate after reset in wide mode; the loop alone
(`jb_rctune` on a supply of its own, its trim pins on the eight banks) calibrates in narrow mode and then
idles with the clock running. The search's codes come from the `trim` bench's sweep of every code at the
same corner. The table is from the `tune` bench of this revision's run (the clean clone's `.ci/run`; OTA
extracted, the loop's leaves from their schematics, the SAR as the kit's transistor-level cells). x_search is the continuous code at
which the search's cutoff meets its target; x_loop the continuous code at which the comparator's held
inputs would meet, less half a code (the loop keeps the largest code whose replica reaches vth); the loop's
code is x_loop rounded. At ss_hot in wide mode every step reads below vth, so x_loop has no value there.

| corner | mode | x_search | search's code (cutoff) | x_loop | loop's code (cutoff, against target) | code_error | rst_n to done (ns) |
|---|---|---|---|---|---|---|---|
| tt | wide | 6.288 | 6 (20.23 MHz) | 6.15 | 6 (20.23 MHz, +1.16%) | 0 | 290.6 |
| tt | narrow | 6.707 | 7 (9.882 MHz) | 6.533 | 7 (9.882 MHz, -1.18%) | 0 | 280.6 |
| ss | wide | 1.547 | 2 (19.51 MHz) | 1.337 | 1 (20.61 MHz, +3.05%) | 1 | 291.5 |
| ss | narrow | 1.926 | 2 (9.96 MHz) | 1.634 | 2 (9.96 MHz, -0.40%) | 0 | 281.5 |
| ff | wide | 12.89 | 13 (19.93 MHz) | 13 | 13 (19.93 MHz, -0.35%) | 0 | 290.3 |
| ff | narrow | 13.29 | 13 (10.10 MHz) | 13.47 | 13 (10.10 MHz, +0.95%) | 0 | 280.3 |
| ss_hot | wide | 0.133 | 0 (20.14 MHz) | - | 0 (20.14 MHz, +0.72%) | 0 | 291.2 |
| ss_hot | narrow | 0.532 | 1 (9.747 MHz) | 0.567 | 1 (9.747 MHz, -2.53%) | 0 | 281.2 |
| fs_hot | wide | 12.81 | 13 (19.88 MHz) | 12.85 | 13 (19.88 MHz, -0.58%) | 0 | 290.8 |
| fs_hot | narrow | 13.25 | 13 (10.08 MHz) | 13.28 | 13 (10.08 MHz, +0.80%) | 0 | 280.8 |

The filter's trim pins change once a calibration at every corner; the loop draws 0.28 to 0.39 uA after
done with the clock running (averaged over two periods from 150 ns after done, row at most 1 uA), a figure
from the SAR's cells without junction areas (`cells/jb_sar.spice`); the replica's largest junction forward
bias is 158.3 mV (ss_hot, row at most 300 mV). The cutoff at the loop's code is within 4% at the five
locked corners (row tune_fc; worst +3.05% at ss) and at the five crossings of `make crossings` (worst
-3.04% in narrow mode at fast transistors, 1.98 V, 100 C with R and C high; `doc/crossings.md`). The
code is the search's, or a neighbour within 0.5% of a tie, at 9 of the 10 corners and modes; at ss in
wide mode it is one code low, so row tune_code_error stands in `signoff/pending` (jacbiquad design
failures, T13 and T14).

The error budget (the design review's RV23), measured:

| source | measured | where |
|---|---|---|
| comparator offset | sigma 1.165 mV over 40 samples of `jb_cmp` alone at ss (1.62 V, -20 C; mean +0.14 mV, -2.55 to +3.05 mV; run in the working copy on 2026-12-27, schematic), 0.66% of the replica's time constant at 3 sigma (the budget's 1.1%, 1.94 mV sigma on the full-supply step) | `make mc-cmp`, `doc/mc-cmp.md` |
| the OTAs' lift of the cutoff over the same network with ideal integrators, wide / narrow, at the search's code | tt 3.31 / 2.67%, ss 4.91 / 4.51%, ff 1.38 / 0.95%, ss_hot 4.58 / 3.59%, fs_hot 1.11 / 0.45% | the `model` bench of this revision's run (`lift_wide_pct`, `lift_narrow_pct`; OTA extracted, the ideal network from the same corner's block runs) |
| the loop's code against the search's | the table above: x_loop - x_search from -0.29 (ss, narrow) to +0.18 (ff, narrow) | the `tune` bench of this revision's run (OTA extracted) |

The lift grows with R and C: with the same fast transistors at 1.98 V and 100 C it is 3.9% with R and C
high and 1.4% with them low (scratch runs of the `model` bench at the crossings), and slow transistors and
the cold add up to 1% to it. The replica's fixed part is 1.6 trial units short of a filter bank's, so its
C_T rises against the bank's C from 0.94 at code 0 to 0.97 at code 15 (scratch .ac at tt), and the loop
follows the share of the lift that goes with R and C. The share that goes with the transistors and the
temperature is left, about 0.2 code at ss, where the lift is largest.

## 4. Set-up

Two commands do all the set-up on a fresh machine:

```
make filter      # response, noise and 1 MHz distortion at tt; MODE=wide|narrow, TRIM=-1 (search) or 0..15
make test        # the measurements' own tests, then every configuration in signoff/, as CI runs them
```

Other targets: `make ota CORNER=ss VDD=1.62 T=-20` (open-loop gain and UGF into each OTA's load, and every
loop's margin by Tian's probe), `make mc VDD=1.62` (40 fixed-seed mismatch samples at ss), `make crossings`
(the benches `ota`, `startup`, `trim`, `noise`, `hd3` and the tuning loop's `tune`, once at the corners
beyond the five locked ones, written to `doc/crossings.md`),
`make ranges` (the `ota` bench at every process corner, skewed ones included, with R and C low and high,
both supplies, both temperatures and both modes, written to `doc/ranges.md`), `make mc-otacm` (200
fixed-seed mismatch samples of the otacm deck at ss, written to `doc/mc-otacm.md`), `make tune CORNER=ss`
(the `tune` bench at one corner, then its table: the loop's code and cutoff against the search's in both
modes), `make mc-cmp` (the comparator alone over 40 fixed-seed mismatch samples at ss, written to
`doc/mc-cmp.md`), `make sar` (synthesises `rtl/jb_sar.sv` and writes its cell netlist to
`build/sar/jb_sar.spice`; `cells/jb_sar.spice` is the committed copy, which the `logic` bench compares with
a fresh one),
`make netlist`, `make schematics` and `make layout` (runs `layout/jb_otacm.tcl` in Magic, which writes
`build/layout/jb_otacm.gds`, then `signoff extract signoff/jb_otacm.toml jb_otacm`, then draws
`doc/plots/jb_otacm_layout.png` with KLayout's Python module from `$PYTHON_EXE`, or `python3` when that
is unset; `make ota`, `make filter`, `make mc` and `make test` run it first, since their benches simulate
the extracted block), `make model-check CORNER=ss` (the model bench at one corner, then its table of the
model's cutoff against the transistors') and `make datasheet` (rewrites the tables and plots of
`doc/datasheet.md` from the last sign-off runs, without simulating). `make test` also runs every bench
but `func` and `tune` (the two that simulate the loop's transistor-level SAR) once more at tt with every
leaf from its schematic, without mismatch samples (`build/signoff/schematic`), for the datasheet's
schematic columns, and `.ci/run` ends with `make datasheet`. `make filter` writes small plots of the response, the noise density and the output
spectrum into `doc/plots/`; in `.ci/run` in the working copy on 2026-12-26 it took about 1 minute real
with the drawing and extraction of `jb_otacm` (its three runs 30 s), and `.ci/run` runs it before `make test`.

The OTA's unity-gain frequency is taken open loop: each OTA drives a copy of its own load in the filter
(its bank at codes 0, 8 and 15, the network's resistors, the sense taps and, for the second OTA, the 1 pF
next stage), with every far end of those branches returned to AC ground at VCM and the operating point held
by a DC-only feedback fixture (1 GH, 1 F). `ota` also prints the UGF at the corner's own trim code
(`ugf_trimmed_mhz`). The phase margins come from Tian's probe inside the closed filter, and each is the
least margin over every 0 dB crossing of its loop. The two halves are separate decks, `benches/openloop.sp`
and `benches/ota.sp`; a mismatch sample, whose rows read only the loops' margins, the output CM and the
offset, runs the second alone. Every deck sets trim codes and probe injections with `alter` on its sources,
since a `reset` parses the whole netlist again (about 2 s with the extracted OTAs).

### Where the time goes

The table below is from the tuning loop's first `.ci/run` on a clean clone with an empty HOME on
2026-12-26, on this machine (8 cores): 29 min 19 s real, 168.2 min user and 6.0 min sys, 174.2
CPU-minutes, for `make filter`, the tests, both sign-off runs at the five locked corners, the schematic
pass and the datasheet. `make cost` (`tools/cost.py`) wrote it from the run folders; CI prints the same
table for its own runs at its end. A run's seconds are the span of its folder's file times; each run is
one ngspice thread on a core of its own, so they stand for its CPU seconds (the model bench also builds
and runs the model in Icarus and Verilator, about 30 s of a run). The corner runs of a bench add up its
modes, supplies and ramps at that corner. CI's aim is 30 minutes real and 200 CPU-minutes; this run is
within both, the real time by 41 s. The noise revision took 23 min 49 s real and 145.3 CPU-minutes in the working copy. The tuning loop
added the `tune` bench (306 to 363 s a corner) and made `func` 372 to 452 s a corner (113 to 144 s with
the plain filter): the loop's transistor-level SAR costs about five times the filter's a time point
(jacbiquad design failures, T5), so `func` records 2.8 us instead of 4, and the schematic pass runs at tt
alone without `func` and `tune` (234 s; 1,362 s at five corners before). No machine of 2 cores was tried;
at about 175 CPU-minutes one would need about 90 minutes, within CI's limit of 120. The run of the mended
comparator (2026-12-27, the same benches, the comparator's devices resized and rewired) took 43 min 29 s real
and 262.0 CPU-minutes, over the aim: benches whose circuits it does not touch ran 1.3 to 1.6 times as
long as in the table (ota at tt 215 s against 141 s, the 80 mismatch runs 2,802 s against 1,791 s, trim
at tt 38 s against 29 s, the filter's spec 1,838 s against 1,228 s); `make cost` printed that run's table
at CI's end. The next clean clone's run, of a revision of the documents alone (2026-12-27), took 38 min
14 s real and 222.1 CPU-minutes; the trim bench at tt, run alone on the same machine after it, took 43 s
against the table's 29 s with the same circuit and deck.

Where an operating point fails by Newton's method, gmin and source stepping (some mismatch samples, the
open-loop deck at a few corners of the ranges), `benches/jbsearch.py` tries a 10 GOhm shunt on every
node, then a power-up transient of 4 us, then 50 source steps, and the real deck starts from the point
found (jacbiquad design failures, I12 and I13); the 80 mismatch runs took 1,791 s in this run.

| bench | corner | kind | runs | seconds | longest run |
|---|---|---|---|---|---|
| func | ff | corner runs | 1 | 390 | 390 |
| func | fs_hot | corner runs | 1 | 372 | 372 |
| func | ss | corner runs | 1 | 430 | 430 |
| func | ss_hot | corner runs | 1 | 419 | 419 |
| func | tt | corner runs | 1 | 452 | 452 |
| hd3 | ff | corner runs | 2 | 63 | 34 |
| hd3 | fs_hot | corner runs | 2 | 63 | 34 |
| hd3 | ss | corner runs | 2 | 92 | 52 |
| hd3 | ss_hot | corner runs | 2 | 89 | 48 |
| hd3 | tt | corner runs | 2 | 75 | 42 |
| logic | tt | corner runs | 1 | 6 | 6 |
| model | ff | corner runs | 1 | 126 | 126 |
| model | fs_hot | corner runs | 1 | 119 | 119 |
| model | ss | corner runs | 1 | 156 | 156 |
| model | ss_hot | corner runs | 1 | 139 | 139 |
| model | tt | corner runs | 1 | 141 | 141 |
| noise | ff | corner runs | 1 | 15 | 15 |
| noise | fs_hot | corner runs | 1 | 14 | 14 |
| noise | ss | corner runs | 1 | 28 | 28 |
| noise | ss_hot | corner runs | 1 | 23 | 23 |
| noise | tt | corner runs | 1 | 22 | 22 |
| ota | ff | corner runs | 3 | 100 | 40 |
| ota | fs_hot | corner runs | 3 | 105 | 42 |
| ota | ss | corner runs | 3 | 237 | 110 |
| ota | ss | mismatch samples | 80 | 1791 | 58 |
| ota | ss_hot | corner runs | 3 | 137 | 54 |
| ota | tt | corner runs | 3 | 141 | 59 |
| rejection | tt | corner runs | 1 | 36 | 36 |
| startup | ff | corner runs | 8 | 220 | 41 |
| startup | fs_hot | corner runs | 8 | 241 | 51 |
| startup | ss | corner runs | 8 | 277 | 59 |
| startup | ss_hot | corner runs | 8 | 236 | 47 |
| startup | tt | corner runs | 8 | 223 | 43 |
| trim | ff | corner runs | 1 | 23 | 23 |
| trim | fs_hot | corner runs | 1 | 22 | 22 |
| trim | ss | corner runs | 1 | 37 | 37 |
| trim | ss_hot | corner runs | 1 | 30 | 30 |
| trim | tt | corner runs | 1 | 29 | 29 |
| tune | ff | corner runs | 1 | 306 | 306 |
| tune | fs_hot | corner runs | 1 | 310 | 310 |
| tune | ss | corner runs | 1 | 363 | 363 |
| tune | ss_hot | corner runs | 1 | 335 | 335 |
| tune | tt | corner runs | 1 | 346 | 346 |
| fault feedforward_mirror_swapped | | build and runs | 10 | 403 | 49 |
| fault startup_device_removed | | build and runs | 10 | 225 | 48 |
| fault trim_switches_minimum_width | | build and runs | 5 | 612 | 141 |
| all runs of `jacbiquad` | | | | 10020 | |
| otacm (`jb_otacm`) | ff | corner runs | 1 | 6 | 6 |
| otacm (`jb_otacm`) | ss | corner runs | 1 | 18 | 18 |
| otacm (`jb_otacm`) | tt | corner runs | 1 | 17 | 17 |
| fault first_pair_drain_crossed (`jb_otacm`) |  | build and runs | 0 | 3 | 0 |
| every bench but func and tune with every leaf from its schematic (`build/signoff/schematic`) | tt | corner runs | 17 | 234 | 68 |

The wall time of the checks, from the two report.json files: the filter's spec 1,228 s and faults 349 s;
the drawn block's DRC 6 s, LVS 3 s, extraction 2 s, spec 21 s and fault 6 s. The benches before the sign-off cost issue took 80.6 min real and 588 CPU-minutes on a clean
clone (jacbiquad design failures, I10).

The project needs ngspice 45, xschem with the sky130A kit under `$PDK_ROOT`, Icarus Verilog 13 and
Verilator 5 with a C++ compiler (for the model), Python 3 with NumPy (the
Makefile installs matplotlib, cairosvg and pytest into `build/venv`) and the sign-off command `signoff`.
`signoff` runs every bench at every corner and judges each figure against the specification. Its last line
is the verdict, and only SIGNOFF PASS is signed off: SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which CI prints. That list now holds the tuning loop's code row
(tune_code_error, missed at one of the ten locked corners and modes, ss in wide mode), the loop's parts
not built yet (its SAR
through the OpenROAD flow, its mismatch, its planted logic fault, the model's loop and the datasheet's
section) and the fourth-order cascade.

## 5. Documents

- `doc/design_review.rst`: the design review's findings, their fixes, the row, run or test that guards
  each, and its status.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- `doc/crossings.md`: the benches at the crossings, written by `make crossings`.
- `doc/ranges.md`: the `ota` bench over the specification's ranges, written by `make ranges`.
- `doc/mc-otacm.md`: the common-mode loop's range over 200 mismatch samples, written by `make mc-otacm`.
- `doc/datasheet.md`: the datasheet, its tables and plots written by `make datasheet` from the last
  sign-off runs.
