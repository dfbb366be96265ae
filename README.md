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
| `jb_ota` | xschem | NMOS first pair with PMOS loads and resistive CM sense, C01 shunt MIMs; NMOS second pair into PMOS mirrors (pull-up, ratio 3.75); PMOS feedforward pair into NMOS mirrors (pull-down, ratio 3.6); the CM loop's two ways: the NMOS CM device MCM at each output, and MCC into a PMOS mirror (MCD, MCI) that feeds the second tail node, so the pull-ups fall as `cmc` rises and rise as it falls; local n-well bias of the feedforward pair, at most 0.2 V below its source; no estimated parasitic capacitors, which the extraction of the drawn block gives |
| `jb_cmfb` | xschem | two 60 kOhm res_high_po sense resistors, mirror-loaded error amplifier in weak inversion on a 10 uA tail, 2.6 pF on `cmc` as four 18 x 18 um MIM units (one instance, m = 4) in series with RZ (res_high_po, 2.5 um, about 3.3 kOhm), the CM loop's zero; no estimated parasitic capacitors |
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
trunks; every size is in one table at the top of the script. `make layout` runs it and extracts the
block (capacitance only). Outside its device arrays the block is its own mirror image about its vertical
axis: the A half's nets run in trunks on the left, the B half's at the mirrored tracks on the right, and
each shared net has the same track on both sides; t2 and cd run on the axis. From the bottom: the NMOS
bias and tails; the first pair M1A/M1B as eight 2-finger units in two-dimensional common centroid (A B B
A over B A A B) with a dummy finger at each end and C01A/C01B beside it; the second pair in common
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

- **extracted OTA, before the revision**: the OTA as it stood before the design review's RV12 to RV18
  (jacbiquad design review), run by `.ci/run` on a clean clone on 2026-12-25.
- **extracted OTA, revised: this run**: the OTA of this revision (its two-way common-mode loop, the well
  bias, the symmetric layout; jacbiquad design failures, section 8), run in the working copy on
  2026-12-26 (11 min 45 s real, 70 min user on 8 cores); `.ci/run` on a clean clone then ran the same.

Corners: tt (1.8 V, 27 C), ss (1.62 V, -20 C, high R and C), ff (1.98 V, 100 C, low R and C). The worst
figure over every corner, mode and run of each row is shown; tramp is the supply ramp of the start-up
bench in seconds, release its start with every OTA output at VDD (1) or VSS (-1). With the revised OTA
every row is met, the model's included, and all 80 mismatch runs gave figures; the verdict is SIGNOFF
PASS, with the three planted faults caught. The datasheet's section 4 gives min, typ and max of every
row in this run and in the same run of every bench with every leaf from its schematic. The CMRR and PSRR
rows come from the `rejection` deck at tt without mismatch, so they measure only what the drawn halves
do not share; they are not figures a part would show.

| row | limit | extracted OTA, before the revision | extracted OTA, revised: this run | at | status on the revised OTA |
|---|---|---|---|---|---|
| passband gain at 1 MHz, whole filter from power-up, wide mode, typical | at least -1, at most 1 dB | -0.027366 dB | -0.026175 dB | tt | met |
| rejection of a 100 MHz tone against the 1 MHz tone, wide mode, typical | at least 20 dB | 27.01 dB | 27.084 dB | tt | met |
| passband gain at 1 MHz, whole filter from power-up, wide mode | at least -1, at most 1 dB | -0.085554 dB | -0.076666 dB | ff | met |
| rejection of a 100 MHz tone against the 1 MHz tone, wide mode | at least 20 dB | 23.757 dB | 23.798 dB | ff | met |
| OTA DC gain with the wide-mode filter as load, each OTA | at least 40 dB | 41.558 dB | 42.556 dB | ff wide=1 | met |
| OTA unity-gain frequency with the wide-mode filter as load, each OTA | at least 200 MHz | 208.5 MHz | 215.61 MHz | ss wide=1 | met |
| OTA unity-gain frequency, stretch | at least 350 MHz | 208.5 MHz | 215.61 MHz | ss wide=1 | missed (stretch) |
| phase margin of each differential loop, by Tian's injection in the closed filter, both modes | at least 45 deg | 48.549 deg | 49.106 deg | ff wide=1 | met |
| phase margin of each common-mode loop, by Tian's injection in the closed filter, both modes | at least 45 deg | 52.904 deg | 76.793 deg | ff wide=0 | met |
| each OTA's output common mode against its target 2 us after a supply ramp of 100 ns and of 100 us | at least -50, at most 50 mV | 4.444 mV | -7.9254 mV | ff tramp=1e-07 | met |
| wide-mode -3 dB cutoff at the best trim code for the corner | at least 19.2, at most 20.8 MHz | 20.477 MHz | 20.462 MHz | ss | met |
| narrow-mode -3 dB cutoff at the best trim code for the corner | at least 9.6, at most 10.4 MHz | 9.8118 MHz | 10.191 MHz | tt | met |
| wide-mode differential output noise, 1 kHz to 20 MHz, from .noise | at most 150 uVrms | 143.26 uVrms | 143.09 uVrms | ff | met |
| third harmonic at 1 MHz and 0.8 Vpp differential output, both modes | at most -50 dBc | -82.812 dBc | -87.162 dBc | ff wide=1 | met |
| idle supply power in wide mode, from a transient | at most 12 mW | 11.939 mW | 11.19 mW | tt | met |
| phase margin of each differential loop over 40 mismatch samples, slow corner, both modes | at least 40 deg | 49.877 deg (80 of 80 runs) | 54.95 deg (80 of 80 runs) | ss wide=1 sample 3 | met |
| phase margin of each common-mode loop over 40 mismatch samples, slow corner, both modes | at least 40 deg | 48.362 deg (80 of 80 runs) | 75.881 deg (80 of 80 runs) | ss wide=1 sample 31 | met |
| each OTA's output common mode against its target over 40 mismatch samples, slow corner, both modes | at least -50, at most 50 mV | 15.358 mV (80 of 80 runs) | -11.932 mV (80 of 80 runs) | ss wide=0 sample 12 | met |
| untrimmed differential output offset, sigma of 40 mismatch samples, slow corner, wide mode (reported) | no limit mV | 5.7168 mV (sigma of 40 samples) | 5.9088 mV (sigma of 40 samples) | ss wide=1 | reported (stretch) |
| model cutoff against the transistors' at the same corner and trim code, both modes | at least -3, at most 3 % | 0.57635 % | 0.55968 % | ss | met |
| IM3 of the model's long two-tone record, stretch | at most -60 dBc | -88.309 dBc | -93.192 dBc | ff | met (stretch) |
| settled supply current 2 us after each supply ramp, wide mode (a dead bias reads near zero) | at least 3.1, at most 11.7 mA | 10.707 mA | 4.0772 mA | ss tramp=1e-07 | met |
| settled supply current 2 us after each supply ramp, narrow mode | at least 1.6, at most 6.3 mA | 5.807 mA | 2.0976 mA | ss tramp=1e-07 wide=0 | met |
| each OTA's output CM 2 us after every OTA output is released from VDD (release = 1) or VSS (-1), wide mode | at least -50, at most 50 mV | 4.444 mV | -7.9254 mV | ff release=1 tramp=1e-07 | met |
| each OTA's output CM 2 us after every OTA output is released from VDD or VSS, narrow mode | at least -50, at most 50 mV | -5.4919 mV | -12.961 mV | ff release=1 tramp=1e-07 wide=0 | met |
| OTA DC gain with the wide-mode filter as load at the lowest supply, each OTA (the feedforward pair nears triode at fast, hot, 1.62 V) | at least 40 dB | 40.47 dB | 41.75 dB | ff vdd=1.62 | met |
| least Vds - Vdsat of any OTA or CMFB device over a period of the 0.8 Vppd, 1 MHz output, both modes | at least 0 mV | 26.89 mV | 29.812 mV | ff wide=1 | met |
| low-frequency gain of each common-mode loop by Tian's probe: above 20 dB shows that the probe opens the CMFB loop | at least 20 dB | 33.131 dB | 43.329 dB | ss wide=0 | met |
| forward bias of the feedforward pair's source to n-well junction (t3 - nw) at the closed filter's operating point, each OTA, both modes | at most 200 mV | 397 mV (ff, from the design review) | 155.44 mV | ff wide=1 | met |
| least Vds - Vdsat of the error amplifier's output devices (on cmc) at the closed filter's operating point, each OTA, both modes | at least 50 mV | none (-) | 347.38 mV | ff wide=0 | met |
| CMRR at 1 MHz, wide mode, typical (reported) | no limit dB | none (-) | 120.07 dB | tt | reported (stretch) |
| CMRR at 10 MHz (reported) | no limit dB | none (-) | 100.78 dB | tt | reported (stretch) |
| PSRR at 1 MHz, supply through 1 Ohm and 10 nH (reported) | no limit dB | none (-) | 122.31 dB | tt | reported (stretch) |
| PSRR at 10 MHz (reported) | no limit dB | none (-) | 91.843 dB | tt | reported (stretch) |
| output CM over the supply's AC at 1 MHz (reported) | no limit dB | none (-) | -7.5627 dB | tt | reported (stretch) |
| output CM over the supply's AC at 10 MHz (reported) | no limit dB | none (-) | -12.851 dB | tt | reported (stretch) |

The drawn block alone (`signoff run signoff/jb_otacm.toml`, on the revised block, 2026-12-26): SIGNOFF
PASS, with DRC (Magic's full rules and the kit's KLayout deck) and LVS clean (48 devices, 13 ports), the
planted layout fault caught, and its rows met: otacm_ugf, the UGF of the extracted block into OTA2's
heaviest wide-mode load, 215.7 MHz at ss, 273.7 MHz at tt and 348.4 MHz at ff (limit 200 MHz; 208.7 MHz
at ss before the revision); otacm_cm_margin, the common-mode current a side that the loop still sinks or
sources before the output CM moves 10 mV, 237.6 uA at ss, 432.2 at tt, 697.4 at ff (limit 150 uA); and
otacm_well_forward 73.1, 102.5 and 155.4 mV (limit 200 mV). Area 24,011 um2 (120.0 x 224.2 um outside),
extracted wiring capacitance 1,473 fF in all (pex figure jb_otacm.wiring_fF). `tests/test_symmetry.py`
reads the extraction: every A/B pair of nets within 10% or 0.5 fF of its twin, the worst inp/inn to t1,
3.299 against 3.181 fF.

The common-mode loop's range over mismatch (`make mc-otacm`, outside CI: 200 fixed-seed samples of the
otacm deck at ss on the extracted block; 7 min 12 s real on 8 cores on 2026-12-26) is in `doc/mc-otacm.md`:
all 200 samples gave figures, and the margin to the nearer limit, 237.2 uA mean, has a deviation of
39.15 uA, 6.06 sigma (at least 5 asked; least sample 147.2 uA); its row mc_cm_margin, deviation over
mean at most 0.2, reads 0.165. Over the same samples the otacm deck's UGF into OTA2's heaviest load
is 215.7 MHz mean with a deviation of 11.1 MHz (least 188.8 MHz); the UGF row is judged at the corners
without mismatch.

The same benches at the corners beyond the locked three (`make crossings`, run in the working copy with
the revised, extracted OTA, the other blocks from their schematics; 5 min 45 s real on 8 cores on
2026-12-26) are in `doc/crossings.md`. There the UGF reads 211.7 MHz at least (fast, hot, 1.62 V, high R
and C), the differential phase margin 48.73 deg (fast, cold, low R and C), the CM phase margin 62.54 deg
(slow, cold, 1.62 V, low R and C), the swing headroom 32.35 mV (fast, hot, 1.62 V, low R and C; -10.1 mV
before the revision), the well's forward bias 152.8 mV at most and the error amplifier's margin 301.5 mV
at least, all met. One row misses there and stands in `signoff/pending`: the noise, 172.0 uVrms at slow,
hot, high R and C and 169.2 uVrms at fast, hot, high R and C (the design review's RV16, taken up next).

The `ota` bench over the whole of the specification's ranges (`make ranges`, outside CI: tt, ss, ff, sf
and fs each with R and C low and high, 1.62 and 1.98 V, -20 and 100 C, both modes; 80 runs on the
extracted OTA; 7 min 17 s real on 8 cores on 2026-12-26) is in `doc/ranges.md`, each row judged in the
settings that it names (the UGF and DC-gain rows in wide mode). The error amplifier keeps its output
devices at least 211.5 mV out of triode everywhere (cmfb_margin; fs transistors, 100 C, 1.62 V, low R and
C), the well's forward bias stays at 155.9 mV at most, the wide-mode UGF at 208.6 MHz at least (fs,
-20 C, 1.62 V, high R and C), and the loops' phase margins at 47.46 deg (differential) and 49.14 deg
(common mode) at least. One row misses there and stands in `signoff/pending`: OTA1's DC gain, 39.55 dB
at fs transistors, 100 C, 1.62 V, low R and C in wide mode (ota_gain and ota_gain_low_supply, limit
40 dB; no attempt yet).

The OTA's UGF in each mode, at ss (the `ota` bench, OTA2 at code 15, its heaviest load; this run): 215.6
MHz in wide mode, 10.8 times the 20 MHz cutoff, and 94.5 MHz in narrow mode, 9.5 times the 10 MHz cutoff.
The UGF row is read as the wide mode's (the design review's RV18): narrow mode halves the OTA currents and
doubles the capacitance by the specification's own plan, so its UGF scales with its cutoff; each mode's
loops are judged by the phase-margin rows in both modes.

## 4. Set-up

Two commands do all the set-up on a fresh machine:

```
make filter      # response, noise and 1 MHz distortion at tt; MODE=wide|narrow, TRIM=-1 (search) or 0..15
make test        # the measurements' own tests, then every configuration in signoff/, as CI runs them
```

Other targets: `make ota CORNER=ss VDD=1.62 T=-20` (open-loop gain and UGF into each OTA's load, and every
loop's margin by Tian's probe), `make mc VDD=1.62` (40 fixed-seed mismatch samples at ss), `make crossings`
(each block's shortest bench once at the corners beyond the locked three, written to `doc/crossings.md`),
`make ranges` (the `ota` bench at every process corner, skewed ones included, with R and C low and high,
both supplies, both temperatures and both modes, written to `doc/ranges.md`), `make mc-otacm` (200
fixed-seed mismatch samples of the otacm deck at ss, written to `doc/mc-otacm.md`),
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

The table below is from this revision's sign-off runs in the working copy on 2026-12-26, on this
machine (8 cores): `signoff run signoff/jacbiquad.toml` took 11 min 45 s real, 70.0 min user and 3.2 min
sys, `signoff run signoff/jb_otacm.toml` 37 s of checks, and the schematic pass (`signoff sim ... --schematic`,
as `make test` runs it) 3 min 25 s real and 19.5 min user. `make cost` (`tools/cost.py`) wrote it from
their run folders; CI prints the same table for its own runs at its end. A run's seconds are the span of
its folder's file times; each run is one ngspice thread on a core of its own, so they stand for its CPU
seconds (the model bench also builds and runs the model in Icarus and Verilator, about 30 s of a run).
The corner runs of a bench add up its modes, supplies and ramps at that corner. This is the budget that
later benches are planned against: CI's aim is 30 minutes real and 200 CPU-minutes. The revision before
this one took 13 min 8 s real, 73.0 min user and 3.9 min sys for the whole of `.ci/run` on a clean clone
(2026-12-25). No machine of 2 cores was tried; at about 95 CPU-minutes one would need about 50 minutes.

| bench | corner | kind | runs | seconds | longest run |
|---|---|---|---|---|---|
| func | ff | corner runs | 1 | 182 | 182 |
| func | ss | corner runs | 1 | 176 | 176 |
| func | tt | corner runs | 1 | 185 | 185 |
| hd3 | ff | corner runs | 2 | 62 | 32 |
| hd3 | ss | corner runs | 2 | 88 | 46 |
| hd3 | tt | corner runs | 2 | 80 | 46 |
| model | ff | corner runs | 1 | 100 | 100 |
| model | ss | corner runs | 1 | 129 | 129 |
| model | tt | corner runs | 1 | 123 | 123 |
| noise | ff | corner runs | 1 | 14 | 14 |
| noise | ss | corner runs | 1 | 25 | 25 |
| noise | tt | corner runs | 1 | 23 | 23 |
| ota | ff | corner runs | 3 | 81 | 28 |
| ota | ss | corner runs | 3 | 130 | 45 |
| ota | ss | mismatch samples | 80 | 1386 | 36 |
| ota | tt | corner runs | 3 | 122 | 43 |
| rejection | tt | corner runs | 1 | 22 | 22 |
| startup | ff | corner runs | 8 | 215 | 36 |
| startup | ss | corner runs | 8 | 239 | 43 |
| startup | tt | corner runs | 8 | 233 | 41 |
| trim | ff | corner runs | 1 | 20 | 20 |
| trim | ss | corner runs | 1 | 31 | 31 |
| trim | tt | corner runs | 1 | 26 | 26 |
| fault feedforward_mirror_swapped | | build and runs | 6 | 215 | 44 |
| fault startup_device_removed | | build and runs | 6 | 117 | 24 |
| fault trim_switches_minimum_width | | build and runs | 3 | 353 | 130 |
| all runs of `jacbiquad` | | | | 4377 | |
| otacm (`jb_otacm`) | tt, ss, ff | corner runs | 3 | 39 | 17 |
| fault first_pair_drain_crossed (`jb_otacm`) | | build | 0 | 2 | |
| every bench with every leaf from its schematic (`build/signoff/schematic`) | tt, ss, ff | corner runs | 52 | 1212 | 141 |

The wall time of the checks, from the two report.json files: the filter's spec 478 s and faults 227 s;
the drawn block's DRC 8 s, LVS 2 s, extraction 2 s, spec 20 s and fault 5 s. The benches before the
sign-off cost issue took 80.6 min real and 588 CPU-minutes on a clean clone (jacbiquad design failures,
I10).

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
- `doc/ranges.md`: the `ota` bench over the specification's ranges, written by `make ranges`.
- `doc/mc-otacm.md`: the common-mode loop's range over 200 mismatch samples, written by `make mc-otacm`.
- `doc/datasheet.md`: the datasheet, its tables and plots written by `make datasheet` from the last
  sign-off runs.
