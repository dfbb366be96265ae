# ------------------------------------------------------------------
# jb_ota.py  Generates the feedforward OTA schematic
# ------------------------------------------------------------------
"""Generates cells/jb_ota.sch. Run from the repository root: python3 cells/src/jb_ota.py

Currents below are for wide mode at tt, 1.8 V, 27 C with 20 uA references; narrow mode halves all of them.
"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
from schgen import Sheet  # noqa: E402

# Bias units, one per 20 uA reference
NUNIT = dict(W=10, L=0.5)   # nfet_01v8, Vdsat 0.09 V
PUNIT = dict(W=20, L=1)     # pfet_01v8_lvt, 2 fingers

# MIM sides (cap_mim_m3_1, about 2 fF/um^2)
C01_SIDE = 22               # 0.98 pF each, two antiparallel across the first-stage outputs
CFF_SIDE = 18               # 0.66 pF from each output to the load-gate node


def mim(side):
    return 2e-15 * (side + 0.15) ** 2


sheet = Sheet("jb_ota", "Feedforward OTA with mirror outputs")
for net, direction in [("inp", "in"), ("inn", "in"), ("oxp", "out"), ("oxn", "out"), ("cmc", "in"),
                       ("ib1", "in"), ("ib2", "in"), ("ib3", "in"), ("vdd", "inout"), ("vss", "inout")]:
    sheet.pin(net, direction)


def nmos(name, d, g, s, note, model="nfet_01v8", **size):
    sheet.device(name, model, D=d, G=g, S=s, B="vss", note=note, **size)


def pmos(name, d, g, s, note, b="vdd", model="pfet_01v8_lvt", **size):
    sheet.device(name, model, D=d, G=g, S=s, B=b, note=note, **size)


# First stage
for side, gate, drain in (("A", "inp", "x1a"), ("B", "inn", "x1b")):
    nmos(f"M1{side}", drain, gate, "t1", "0.17 mA, gm 2.7 mS (gm/Id 16) for 5 nV/rtHz; 32 um^2 for a 80 kHz flicker corner",
         model="nfet_01v8_lvt", W=64, L=0.5, nf=8)
for side, drain in (("A", "x1a"), ("B", "x1b")):
    pmos(f"ML1{side}", drain, "xm", "vdd", "load, gate on the resistor midpoint; gm 1.2 mS keeps its noise at a quarter",
         W=80, L=1, nf=16)
    sheet.device(f"RL1{side}", "res_high_po_0p35", P=drain, M="xm", B="vss", L=80,
                 note="about 75 kOhm: differential load, first-stage gain 32 dB with the device ro")
    sheet.device(f"CFF{side}", "cap_mim_m3_1", c0=drain, c1="xm", W=CFF_SIDE, L=CFF_SIDE,
                 note="bypasses the load resistor: steadies the load's common-mode loop, adds to C01")
sheet.device("C01A", "cap_mim_m3_1", c0="x1a", c1="x1b", W=C01_SIDE, L=C01_SIDE,
             note="C01 half: p1 2.4 MHz, zero gm1*gm2/(gm3*C01) near 120 MHz")
sheet.device("C01B", "cap_mim_m3_1", c0="x1b", c1="x1a", W=C01_SIDE, L=C01_SIDE,
             note="C01 half, mirrored so each side gets one bottom plate")
nmos("MLS", "xm", "ib1", "vss", "4 uA through the load resistors lifts the first-stage CM 0.15 V (M2 tail room at ss)",
     W=2, L=0.5, nf=1)
nmos("MB1", "ib1", "ib1", "vss", "reference diode, 20 uA", **NUNIT, nf=1)
nmos("MT1", "t1", "ib1", "vss", "first tail, 18 units: 0.33 mA", W=18 * NUNIT["W"], L=NUNIT["L"], nf=18)

# Second stage, pull-up mirrors
for side, gate, drain in (("A", "x1b", "d2a"), ("B", "x1a", "d2b")):
    nmos(f"M2{side}", drain, gate, "t2", "0.26 mA, gm 2.9 mS; wide for low Vgs at ss", model="nfet_01v8_lvt",
         W=24, L=0.35, nf=6)
for side, drain, out in (("A", "d2a", "oxp"), ("B", "d2b", "oxn")):
    pmos(f"MP2{side}", drain, drain, "vdd", "mirror diode, 0.26 mA; wide for M2 room at ff", W=16, L=0.35, nf=4)
    pmos(f"MUP{side}", out, drain, "vdd", "pull-up, ratio 3: 0.82 mA, Vdsat 0.38 V", W=48, L=0.35, nf=12)
nmos("MB2", "ib2", "ib2", "vss", "reference diode, 20 uA", **NUNIT, nf=1)
nmos("MT2", "t2", "ib2", "vss", "second tail, 27 units: 0.52 mA", W=27 * NUNIT["W"], L=NUNIT["L"], nf=27)

# Feedforward pair, pull-down mirrors
for side, gate, drain in (("A", "inp", "d3a"), ("B", "inn", "d3b")):
    pmos(f"M3{side}", drain, gate, "t3", "0.21 mA, gm 2.2 mS (gm/Id 10.5); n-well 0.27 V below its source",
         b="nw", W=160, L=0.35, nf=32)
for side, drain, out in (("A", "d3a", "oxp"), ("B", "d3b", "oxn")):
    nmos(f"MN3{side}", drain, drain, "vss", "mirror diode, 0.21 mA; wide so M3 keeps its Vds at ff", W=16, L=0.25, nf=4)
    nmos(f"MDN{side}", out, drain, "vss", "pull-down, ratio 3: 0.65 mA; 3 x gm3 = 6.7 mS sets the UGF",
         W=48, L=0.25, nf=12)
pmos("MB3", "ib3", "ib3", "vdd", "reference diode, 20 uA", **PUNIT, nf=2)
pmos("MT3", "t3", "ib3", "vdd", "feedforward tail, 22 units: 0.43 mA; L = 1 for its ro (CM loop at ss)",
     W=22 * PUNIT["W"], L=PUNIT["L"], nf=44)
sheet.device("RW", "res_high_po_0p35", P="t3", M="nw", B="vss", L=64,
             note="about 60 kOhm: n-well 0.27 V below the pair's source, so |Vgs| falls 50 mV and the tail keeps 0.1 V")
nmos("MW", "nw", "ib1", "vss", "4 uA well sink; I*R tracks with the constant-gm bias", W=2.5, L=0.5, nf=1)

# Common-mode control
for side, out in (("A", "oxp"), ("B", "oxn")):
    nmos(f"MCM{side}", out, "cmc", "vss", "0.16 mA; 0.78 mA at ss with cmc at 1.45 V, over the 0.68 mA pull-up (no latch at vdd)",
         W=6, L=0.5, nf=3)

# Estimated parasitics
sheet.capacitor("CWP", "oxp", "vss", "30f", note="estimated wire load")
sheet.capacitor("CWN", "oxn", "vss", "30f", note="estimated wire load")
sheet.capacitor("CBA", "x1a", "vss", f"{0.02 * mim(C01_SIDE) * 1e15:.1f}f", note="estimated MIM bottom plate, C01B")
sheet.capacitor("CBB", "x1b", "vss", f"{0.02 * mim(C01_SIDE) * 1e15:.1f}f", note="estimated MIM bottom plate, C01A")
sheet.capacitor("CBM", "xm", "vss", f"{2 * 0.02 * mim(CFF_SIDE) * 1e15:.1f}f", note="estimated MIM bottom plates, CFFA and CFFB")
sheet.capacitor("CNW", "nw", "vss", "100f", note="estimated n-well to substrate, about 450 um^2")

sheet.write(ROOT / "cells" / "jb_ota.sch")
