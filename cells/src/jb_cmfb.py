# ------------------------------------------------------------------
# jb_cmfb.py  Generates the common-mode feedback schematic
# ------------------------------------------------------------------
"""Generates cells/jb_cmfb.sch. Run from the repository root: python3 cells/src/jb_cmfb.py

Currents below are for wide mode at tt, 1.8 V, 27 C with a 20 uA reference; narrow mode halves them.
"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
from schgen import Sheet  # noqa: E402

CS_SIDE = 5                 # sense bypass MIM, 55 fF
CC_SIDE = 36                # cmc compensation MIM, 2.6 pF

sheet = Sheet("jb_cmfb", "Resistive sense and one-stage error amplifier")
for net, direction in [("senp", "in"), ("senn", "in"), ("vcm", "in"), ("cmc", "out"), ("ibc", "in"),
                       ("vdd", "inout"), ("vss", "inout")]:
    sheet.pin(net, direction)

# Sense
for side, tap in (("A", "senp"), ("B", "senn")):
    sheet.device(f"RS{side}", "res_high_po_0p35", P=tap, M="sm", B="vss", L=64,
                 note="about 60 kOhm: loads each output with under 2% of R_Q")
    sheet.device(f"CS{side}", "cap_mim_m3_1", c0=tap, c1="sm", W=CS_SIDE, L=CS_SIDE,
                 note="55 fF: keeps the sense pole above 300 MHz")

# Error amplifier
sheet.device("ME1", "nfet_01v8_lvt", D="e1", G="sm", S="te", B="vss", W=8, L=1, nf=2,
             note="18 uA, gm 0.25 mS; L = 1 for gain 35 dB")
sheet.device("ME2", "nfet_01v8_lvt", D="cmc", G="vcm", S="te", B="vss", W=8, L=1, nf=2,
             note="matches ME1; cmc rises when the sensed CM rises")
sheet.device("MEP1", "pfet_01v8_lvt", D="e1", G="e1", S="vdd", B="vdd", W=4, L=1, nf=2,
             note="mirror diode; balanced cmc sits at vdd - Vsg, near the CM devices' need at tt")
sheet.device("MEP2", "pfet_01v8_lvt", D="cmc", G="e1", S="vdd", B="vdd", W=4, L=1, nf=2,
             note="mirror output, 1:1")
sheet.device("MBC", "nfet_01v8", D="ibc", G="ibc", S="vss", B="vss", W=10, L=0.5, nf=1,
             note="reference diode, 20 uA")
sheet.device("MTC", "nfet_01v8", D="te", G="ibc", S="vss", B="vss", W=20, L=0.5, nf=2,
             note="tail, 2 units: 37 uA")
sheet.device("CCMC", "cap_mim_m3_1", c0="cmc", c1="vss", W=CC_SIDE, L=CC_SIDE,
             note="dominant CM pole: crossover 8-17 MHz, PM 58-76 deg over corners and modes")

# Estimated parasitics
sheet.capacitor("CBS", "sm", "vss", "2.2f", note="estimated MIM bottom plates, CSA and CSB")

sheet.write(ROOT / "cells" / "jb_cmfb.sch")
