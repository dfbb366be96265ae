# jacbiquad

jacbiquad is a fully differential second-order Butterworth low-pass filter for the channel-select
baseband of a SKY130 radio receiver. Its cutoff is 20 MHz in wide mode and 10 MHz in narrow mode, and a
4-bit capacitor trim brings it within 4% of that at every corner. Two identical operational
transconductance amplifiers (OTAs) close a Tow-Thomas network. Each OTA is compensated by feedforward
through current mirrors, with no Miller capacitor: a PMOS feedforward pair drives the output through
NMOS mirrors and adds a left-half-plane zero near gm1*gm2/(gm3*C01). A real-number SystemVerilog model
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

## 2. Cells

The leaves are xschem schematics drawn by hand, each with the reason for every size beside the device;
`make schematics` exports each to a picture in `doc/plots/`. The levels above them are hand-written SPICE.

| cell | kind | content |
|---|---|---|
| `jb_ota` | xschem | NMOS first pair with PMOS loads and resistive CM sense, C01 shunt MIMs; NMOS second pair into PMOS mirrors (pull-up, ratio 3.15); PMOS feedforward pair into NMOS mirrors (pull-down, ratio 3.2); NMOS CM device; local n-well bias of the feedforward pair; no estimated parasitic capacitors, which the extraction of the drawn block gives |
| `jb_cmfb` | xschem | two 60 kOhm res_high_po sense resistors, mirror-loaded error amplifier, 2.6 pF on `cmc` as four 18 x 18 um MIM units (one instance, m = 4); no estimated parasitic capacitors |
| `jb_bias` | xschem | cascoded constant-gm beta multiplier, start-up, eight mode-switched current outputs, VCM divider |
| `jb_capbank` | xschem | 0.7 C0 fixed plus 0.04/0.08/0.16/0.32 C0 switched by transmission gates (lvt NMOS in an isolated p-well, lvt PMOS in an n-well on the virtual-ground side), an inverter per bit |
| `jb_modesw` | xschem | narrow-mode transmission gate with its inverter |
| `jb_otacm` | SPICE, drawn | one `jb_ota` and one `jb_cmfb`, drains and sense taps on separate ports; drawn in Magic by `layout/jb_otacm.tcl` and simulated as extracted, in the filter and in its own configuration `signoff/jb_otacm.toml` |
| `jb_ttnet` | SPICE | the eight resistors, eight banks and four mode switches |
| `jb_core` | SPICE | two `jb_otacm`, `jb_bias`, `jb_ttnet` and estimated wire loads beyond the OTA blocks, OTA drains apart from the nets they feed |
| `jb_filter` | SPICE | the IP: `jb_core` with the drains joined |

The pins of `jb_filter` are listed in the table below.

| pin | direction | function |
|---|---|---|
| `inp`, `inn` | in | differential input, common mode VDD/2, from a 50 Ohm source a side |
| `outp`, `outn` | out | low-pass output, 1 pF a side of load |
| `mode` | in | static CMOS: high for wide (20 MHz), low for narrow (10 MHz) |
| `t0`..`t3` | in | static CMOS trim code, `t3` the most significant bit; a higher code lowers the cutoff |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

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
`sky130::*`: MOS, `res_high_po_0p35`, `cap_mim_m3_1`) and wires them by hand-placed rails, lines and
trunks; `make layout` runs it and extracts the block (capacitance only). From the bottom: the NMOS bias
and tails; the first pair M1A/M1B as eight 2-finger units in two-dimensional common centroid (A B B A
over B A A B) with a dummy finger at each end and C01A/C01B beside it; the second pair interdigitated
A B A B A B; the NMOS and PMOS mirrors, each diode between the two halves of its output and the B side
the mirror image of the A side; the loads A B B A; the feedforward tail; the feedforward pair as sixteen
2-finger units in common centroid with end dummies, in its own n-well; the common-mode loop with its
sense resistors RSA/RSB side by side; CCMC on top. Each group has its own tap ring. The A side's nets run
in trunks on the left, the B side's at the mirrored tracks on the right; CFFA/CFFB and RL1A/RL1B sit
mirrored in the side columns.

## 3. Results

Two sign-off runs of `signoff run signoff/jacbiquad.toml`, both on this machine on 2026-12-25:

- **schematic, earlier run**: every leaf netlisted by xschem, with the estimated wire loads of the OTA,
  before the OTA was drawn and before the sizes changed for the layout (doc/failures.md, L1 and L9); run
  by `.ci/run` on a clean clone.
- **extracted OTA, this run**: `jb_otacm` drawn (`make layout`) and extracted, capacitance only, in place
  of its two leaves; `jb_bias`, `jb_capbank` and `jb_modesw` still from their schematics, the network's
  routing beyond the OTAs still estimated (`jb_core`). Run by `.ci/run` on a clean clone of the sources
  with the faster benches of section 4, whose cost table it gives; its values.csv equals that of the
  run before the model line for line, with the model's rows added. signoff words every row "on
  the schematic" while any block of the bench has no layout: here that is the bias, the banks and the
  switches, not the OTA.

Corners: tt (1.8 V, 27 C), ss (1.62 V, -20 C, high R and C), ff (1.98 V, 100 C, low R and C). The worst
figure over every corner, mode and run of each row is shown; tramp is the supply ramp of the start-up
bench in seconds, release its start with every OTA output at VDD (1) or VSS (-1). With the extracted OTA
every row is met, the model's included, and all 80 mismatch runs gave figures; the verdict is SIGNOFF
PASS, with the three planted faults caught. The datasheet's section 4 gives min, typ and max of every
row in this run and in the same run of every bench with every leaf from its schematic. Against the former
benches' run on the same circuit no worst figure moved by more than 0.21 dB (cm_loop_gain, 33.131
against 32.927 dB), 0.1 deg, 0.3 MHz or 0.06 mV; doc/failures.md, section 4.1, gives the causes.

| row | limit | schematic, earlier run | extracted OTA, this run | at | status on the extracted OTA |
|---|---|---|---|---|---|
| passband gain at 1 MHz, whole filter from power-up, wide mode, typical | at least -1, at most 1 dB | -0.028498 dB (tt) | -0.027366 dB | tt | met |
| rejection of a 100 MHz tone against the 1 MHz tone, wide mode, typical | at least 20 dB | 27.033 dB (tt) | 27.01 dB | tt | met |
| passband gain at 1 MHz, whole filter from power-up, wide mode | at least -1, at most 1 dB | -0.083909 dB (ff) | -0.085554 dB | ff | met |
| rejection of a 100 MHz tone against the 1 MHz tone, wide mode | at least 20 dB | 23.826 dB (ff) | 23.757 dB | ff | met |
| OTA DC gain with the wide-mode filter as load, each OTA | at least 40 dB | 41.581 dB (ff wide=1) | 41.558 dB | ff wide=1 | met |
| OTA unity-gain frequency with the wide-mode filter as load, each OTA | at least 200 MHz | 201.97 MHz (ss wide=1) | 208.5 MHz | ss wide=1 | met |
| OTA unity-gain frequency, stretch | at least 350 MHz | 201.97 MHz (ss wide=1) | 208.5 MHz | ss wide=1 | missed (stretch) |
| phase margin of each differential loop, by Tian's injection in the closed filter, both modes | at least 45 deg | 46.252 deg (ff wide=1) | 48.549 deg | ff wide=0 | met |
| phase margin of each common-mode loop, by Tian's injection in the closed filter, both modes | at least 45 deg | 55.44 deg (ss wide=1) | 52.904 deg | ss wide=1 | met |
| each OTA's output common mode against its target 2 us after a supply ramp of 100 ns and of 100 us | at least -50, at most 50 mV | 3.7261 mV (ss tramp=0.0001) | 4.444 mV | ss tramp=0.0001 | met |
| wide-mode -3 dB cutoff at the best trim code for the corner | at least 19.2, at most 20.8 MHz | 20.366 MHz (ss) | 20.477 MHz | ss | met |
| narrow-mode -3 dB cutoff at the best trim code for the corner | at least 9.6, at most 10.4 MHz | 9.7675 MHz (ss) | 9.8118 MHz | ss | met |
| wide-mode differential output noise, 1 kHz to 20 MHz, from .noise | at most 150 uVrms | 140.02 uVrms (ff) | 143.26 uVrms | ff | met |
| third harmonic at 1 MHz and 0.8 Vpp differential output, both modes | at most -50 dBc | -82.74 dBc (ss wide=0) | -82.812 dBc | ff wide=1 | met |
| idle supply power in wide mode, from a transient | at most 12 mW | 10.951 mW (tt) | 11.939 mW | tt | met |
| phase margin of each differential loop over 40 mismatch samples, slow corner, both modes | at least 40 deg | 50.799 deg (ss wide=1 sample 3) | 49.877 deg (80 of 80 runs) | ss wide=1 sample 11 | met |
| phase margin of each common-mode loop over 40 mismatch samples, slow corner, both modes | at least 40 deg | 48.892 deg (ss wide=1 sample 10) | 48.362 deg (80 of 80 runs) | ss wide=1 sample 35 | met |
| each OTA's output common mode against its target over 40 mismatch samples, slow corner, both modes | at least -50, at most 50 mV | 12.404 mV (ss wide=1 sample 19) | 15.358 mV (80 of 80 runs) | ss wide=1 sample 16 | met |
| untrimmed differential output offset, sigma of 40 mismatch samples, slow corner, wide mode (reported) | no limit mV | 6.2931 mV (ss wide=1, sigma of 40 samples) | 5.7168 mV (sigma of 40 samples) | ss wide=1 | reported (stretch) |
| model cutoff against the transistors' at the same corner and trim code, both modes | at least -3, at most 3 % | none (-) | 0.57635 % | ss | met |
| IM3 of the model's long two-tone record, stretch | at most -60 dBc | none (-) | -88.309 dBc | ff | met (stretch) |
| settled supply current 2 us after each supply ramp, wide mode (a dead bias reads near zero) | at least 3.1, at most 11.7 mA | 3.944 mA (ss tramp=1e-07) | 10.707 mA | ff tramp=1e-07 | met |
| settled supply current 2 us after each supply ramp, narrow mode | at least 1.6, at most 6.3 mA | 2.089 mA (ss tramp=0.0001 wide=0) | 5.807 mA | ff tramp=1e-07 wide=0 | met |
| each OTA's output CM 2 us after every OTA output is released from VDD (release = 1) or VSS (-1), wide mode | at least -50, at most 50 mV | 3.7261 mV (ss release=1 tramp=1e-07) | 4.444 mV | ss release=1 tramp=1e-07 | met |
| each OTA's output CM 2 us after every OTA output is released from VDD or VSS, narrow mode | at least -50, at most 50 mV | -6.7818 mV (ff release=1 tramp=1e-07 wide=0) | -5.4919 mV | ff release=1 tramp=1e-07 wide=0 | met |
| OTA DC gain with the wide-mode filter as load at the lowest supply, each OTA (the feedforward pair nears triode at fast, hot, 1.62 V) | at least 40 dB | 40.363 dB (ff vdd=1.62) | 40.47 dB | ff vdd=1.62 | met |
| least Vds - Vdsat of any OTA or CMFB device over a period of the 0.8 Vppd, 1 MHz output, both modes | at least 0 mV | 39.056 mV (ff wide=1) | 26.89 mV | ff wide=1 | met |
| low-frequency gain of each common-mode loop by Tian's probe: above 20 dB shows that the probe opens the CMFB loop | at least 20 dB | 34.294 dB (ff wide=1) | 33.131 dB | ff wide=1 | met |

The drawn block alone (`signoff run signoff/jb_otacm.toml`, this run): SIGNOFF PASS, with DRC (Magic's
full rules and the kit's KLayout deck) and LVS clean, the planted layout fault caught, and otacm_ugf, the
UGF of the extracted block into OTA2's heaviest wide-mode load, 208.7 MHz at ss, 267.4 MHz at tt and
337.8 MHz at ff (limit 200 MHz; 203.3 MHz at ss on the schematic before the layout). Area 22,711 um2
(119.6 x 212.0 um outside), extracted wiring capacitance 1,300 fF in all (pex figure
jb_otacm.wiring_fF; the nets that cost the UGF are in doc/failures.md, L1).

The same benches at the corners beyond the locked three (`make crossings`, run in the working copy with
the extracted OTA, the other blocks from their schematics and the faster benches of section 4; 4 min 16 s
real on 8 cores) are in `doc/crossings.md`. There the UGF reads 206.1 MHz at least (fast, hot, 1.62 V,
high R and C; 199.8 MHz on the schematic before the layout) and the differential phase margin 46.15 deg
at least (fast, cold, low R and C; 43.8 deg before), both met. Two rows miss there and stand in
`signoff/pending`: the noise, 172.3 uVrms at slow, hot, high R and C and 169.5 uVrms at fast, hot, high R
and C, and the swing headroom, -10.1 mV at fast, hot, 1.62 V, low R and C in wide mode (OTA2's PMOS
pull-up).

## 4. Set-up

Two commands do all the set-up on a fresh machine:

```
make filter      # response, noise and 1 MHz distortion at tt; MODE=wide|narrow, TRIM=-1 (search) or 0..15
make test        # the measurements' own tests, then every configuration in signoff/, as CI runs them
```

Other targets: `make ota CORNER=ss VDD=1.62 T=-20` (open-loop gain and UGF into each OTA's load, and every
loop's margin by Tian's probe), `make mc VDD=1.62` (40 fixed-seed mismatch samples at ss), `make crossings`
(each block's shortest bench once at the corners beyond the locked three, written to `doc/crossings.md`),
`make netlist`, `make schematics` and `make layout` (runs `layout/jb_otacm.tcl` in Magic, which writes
`build/layout/jb_otacm.gds`, then `signoff extract signoff/jb_otacm.toml jb_otacm`, then draws
`doc/plots/jb_otacm_layout.png` with KLayout's Python module from `$PYTHON_EXE`, or `python3` when that
is unset; `make ota`, `make filter`, `make mc` and `make test` run it first, since their benches simulate
the extracted block), `make model-check CORNER=ss` (the model bench at one corner, then its table of the
model's cutoff against the transistors') and `make datasheet` (rewrites the tables and plots of
`doc/datasheet.md` from the last sign-off runs, without simulating). `make test` also runs every bench
once more with every leaf from its schematic, without mismatch samples (`build/signoff/schematic`), for the
datasheet's schematic columns, and `.ci/run` ends with `make datasheet`. `make filter` writes small plots of the response, the noise density and the output
spectrum into `doc/plots/`; on a clean clone with an empty HOME it took 55 s real on 2026-12-25 (11 min
47 s with the former benches), and `.ci/run` runs it before `make test`.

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

`time bash .ci/run` on a clean clone with an empty HOME and the lock beside it, on this machine (8 cores)
on 2026-12-25, took 13 min 8 s real, 73.0 min user and 3.9 min sys, with `make filter`, the schematic
pass of `make test` and `make datasheet`. The table below is that run's, written by `make cost`
(`tools/cost.py`), which reads the run folders of the last sign-off runs and which CI prints at its end. A
run's seconds are the span of its folder's file times; each run is one ngspice thread on a core of its
own, so they stand for its CPU seconds (the model bench also builds and runs the model in Icarus and
Verilator, about 30 s of a run). The corner runs of a bench add up its modes, supplies and ramps at that
corner. This is the budget that later benches are planned against: CI's aim is 30 minutes real and 200
CPU-minutes. No machine of 2 cores was tried; at this run's 77 CPU-minutes one would need about 40
minutes.

| bench | corner | kind | runs | seconds | longest run |
|---|---|---|---|---|---|
| func | ff | corner runs | 1 | 150 | 150 |
| func | ss | corner runs | 1 | 153 | 153 |
| func | tt | corner runs | 1 | 152 | 152 |
| hd3 | ff | corner runs | 2 | 60 | 35 |
| hd3 | ss | corner runs | 2 | 71 | 36 |
| hd3 | tt | corner runs | 2 | 64 | 35 |
| model | ff | corner runs | 1 | 97 | 97 |
| model | ss | corner runs | 1 | 108 | 108 |
| model | tt | corner runs | 1 | 101 | 101 |
| noise | ff | corner runs | 1 | 12 | 12 |
| noise | ss | corner runs | 1 | 17 | 17 |
| noise | tt | corner runs | 1 | 15 | 15 |
| ota | ff | corner runs | 3 | 75 | 29 |
| ota | ss | corner runs | 3 | 102 | 36 |
| ota | ss | mismatch samples | 80 | 1093 | 34 |
| ota | tt | corner runs | 3 | 90 | 32 |
| startup | ff | corner runs | 8 | 197 | 32 |
| startup | ss | corner runs | 8 | 215 | 40 |
| startup | tt | corner runs | 8 | 207 | 36 |
| trim | ff | corner runs | 1 | 17 | 17 |
| trim | ss | corner runs | 1 | 23 | 23 |
| trim | tt | corner runs | 1 | 22 | 22 |
| fault feedforward_mirror_swapped | | build and runs | 6 | 184 | 36 |
| fault startup_device_removed | | build and runs | 6 | 112 | 23 |
| fault trim_switches_minimum_width | | build and runs | 3 | 313 | 118 |
| all runs of `jacbiquad` | | | | 3651 | |
| otacm (`jb_otacm`) | tt, ss, ff | corner runs | 3 | 10 | 5 |
| fault first_pair_drain_crossed (`jb_otacm`) | | build | 0 | 2 | |
| every bench with every leaf from its schematic (`build/signoff/schematic`) | tt, ss, ff | corner runs | 51 | 822 | 70 |

The wall time of the checks, from the two report.json files: the filter's spec 397 s and faults 198 s; the
drawn block's DRC 5 s, LVS 2 s, extraction 2 s, spec 8 s and fault 4 s. The former benches took 80.6 min
real and 588 CPU-minutes on a clean clone of the same circuit (doc/failures.md, I10).

The project needs ngspice 45, xschem with the sky130A kit under `$PDK_ROOT`, Icarus Verilog 13 and
Verilator 5 with a C++ compiler (for the model), Python 3 with NumPy (the
Makefile installs matplotlib, cairosvg and pytest into `build/venv`) and the sign-off command `signoff`.
`signoff` runs every bench at every corner and judges each figure against the specification. Its last line
is the verdict, and only SIGNOFF PASS is signed off: SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which CI prints.

## 5. Documents

- `doc/design_review.rst`: the design review's findings, their fixes, the row, run or test that guards
  each, and its status.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- `doc/crossings.md`: the benches at the crossings, written by `make crossings`.
- `doc/datasheet.md`: the datasheet, its tables and plots written by `make datasheet` from the last
  sign-off runs.
