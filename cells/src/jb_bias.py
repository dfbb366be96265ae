# ------------------------------------------------------------------
# jb_bias.py  Generates the bias block schematic
# ------------------------------------------------------------------
"""Generates cells/jb_bias.sch: beta multiplier, start-up, mode-switched mirrors, VCM divider."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
from schgen import Sheet  # noqa: E402

sheet = Sheet("jb_bias", "Beta-multiplier bias, start-up and VCM")
for net, direction in [("mode", "in"), ("vcm", "out"),
                       ("ib1_a", "out"), ("ib2_a", "out"), ("ib3_a", "out"), ("ibc_a", "out"),
                       ("ib1_b", "out"), ("ib2_b", "out"), ("ib3_b", "out"), ("ibc_b", "out"),
                       ("vdd", "inout"), ("vss", "inout")]:
    sheet.pin(net, direction)

# Unit sizes
NCORE = dict(W=8, L=4)      # core NMOS unit
PCORE = dict(W=16, L=4)     # core PMOS
RCORE = 28.6                # core resistor length (um, 0p69 wide), trimmed for 20 uA outputs at tt
PUNIT = dict(W=8, L=2)      # PMOS mirror unit, 5 uA
PCAS = dict(W=4, L=1)       # PMOS cascode unit
NUNIT = dict(W=4, L=2)      # NMOS mirror unit, 5 uA
NCAS = dict(W=4, L=1)       # NMOS cascode unit
PSW = dict(W=1, L=0.15)     # PMOS series switch unit
NSW = dict(W=0.5, L=0.15)   # NMOS series switch unit


def twice(size):
    return dict(W=2 * size["W"], L=size["L"], nf=2)


def nmos(name, d, g, s, size, note, model="nfet_01v8_lvt", b="vss"):
    sheet.device(name, model, D=d, G=g, S=s, B=b, note=note, **size)


def pmos(name, d, g, s, size, note, model="pfet_01v8_lvt", b="vdd"):
    sheet.device(name, model, D=d, G=g, S=s, B=b, note=note, **size)


# Beta multiplier core
nmos("MN1", "vbn", "vbn", "vss", NCORE, "5 uA at gm/Id ~12; W*L = 32 um2 keeps the loop offset (amplified about 2x) small")
for index in range(4):
    nmos(f"MN2{'abcd'[index]}", "n2", "vbn", "rs", NCORE, "K = 4 side, one of four units matched to MN1")
nmos("MCN2", "vbp", "vbnc", "n2", dict(W=8, L=1), "holds MN2 Vds near 0.25 V at every vdd: outputs move 0.5% over 1.62-1.98 V")
sheet.device("R1", "res_high_po_0p69", P="rs", M="vss", B="vss", L=RCORE,
             note="about 14 kOhm: I*R = 70 mV sets 5 uA a branch, gm = 1/R law")
pmos("MP3", "n3", "vbp", "vdd", PCORE, "5 uA, Vsg 0.7 V; W*L = 64 um2 for matching to MP4")
pmos("MCP3", "vbn", "vbpc", "n3", dict(W=8, L=1), "holds MP3 Vds near 0.38 V at every vdd")
pmos("MP4", "vbp", "vbp", "vdd", PCORE, "5 uA diode, same size as MP3")

# Start-up
pmos("MSU1", "su1", "vss", "vdd", dict(W=0.42, L=20), "long and narrow: 0.15-0.46 uA once started, the only start-up current", model="pfet_01v8")
pmos("MSU2", "x", "vss", "su1", dict(W=0.42, L=20), "second of two in series, halves the residual current", model="pfet_01v8")
nmos("MSU3", "x", "vbn", "vss", dict(W=1, L=1), "with vbn at 0.55 V it holds x below 30 mV against the pull-up")
nmos("MSU4", "vbp", "x", "vbn", dict(W=1, L=0.5), "Vgs -0.55 V once started; W=1 starts the core within 0.8 us of a 100 ns ramp")

# Mode complement
pmos("MI1", "modeb", "mode", "vdd", dict(W=1, L=0.15), "static inverter, drives the six PMOS switch gates", model="pfet_01v8")
nmos("MI2", "modeb", "mode", "vss", dict(W=0.5, L=0.15), "static inverter, pull-down", model="nfet_01v8")

# PMOS mirror reference (wide-swing cascode diode)
nmos("MNR", "nr0", "vbn", "vss", NCORE, "5 uA copy of MN1")
nmos("MCNR", "vbp2", "vbnc", "nr0", dict(W=8, L=1), "keeps MNR Vds fixed as vdd moves")
pmos("MPCR", "vbp2", "vbpc", "pr2", PCAS, "same W/L and bias as the output cascodes")
pmos("MPSR", "pr2", "vss", "pr1", PSW, "same drop as an output switch at half current", model="pfet_01v8")
pmos("MPR", "pr1", "vbp2", "vdd", PUNIT, "5 uA at gm/Id ~8, Vds 0.3 V, same as each output unit")

# PMOS cascode bias
nmos("MNB", "vbpc", "vbn", "vss", NCORE, "5 uA copy of MN1 for the cascode bias")
pmos("MPB", "vbpc", "vbpc", "vdd", dict(W=1, L=2), "W/L of a unit / 8: mirror Vds about 1.8 Vov")

# NMOS mirror reference (wide-swing cascode diode)
pmos("MPN", "nr4", "vbp2", "vdd", PUNIT, "5 uA copy of MPR into the NMOS reference")
pmos("MPSN", "nr5", "vss", "nr4", PSW, "same drop as MPSR", model="pfet_01v8")
pmos("MPCN", "vbn2", "vbpc", "nr5", PCAS, "fixes MPN Vds like the output cascodes")
nmos("MNCR", "vbn2", "vbnc", "nr2", NCAS, "same W/L and bias as the output cascodes")
nmos("MNSR", "nr2", "vdd", "nr1", NSW, "same drop as an output switch at half current", model="nfet_01v8")
nmos("MNR2", "nr1", "vbn2", "vss", NUNIT, "5 uA at gm/Id ~12, Vds 0.28 V, same as each output unit")

# NMOS cascode bias
pmos("MPV", "vbnc", "vbp", "vdd", PCORE, "5 uA copy of MP4, needs only the core to start")
nmos("MNV", "vbnc", "vbnc", "vss", dict(W=0.5, L=2), "W/L of a unit / 8: mirror Vds about 1.8 Vov")

# Outputs: two equal halves each, the second switched off in narrow mode
for side in "ab":
    for port in ("ib1", "ib2", "ibc", "ib3"):
        pin = f"{port}_{side}"
        for half, gate_p, gate_n in (("f", "vss", "vdd"), ("s", "modeb", "mode")):
            tag = f"{port.upper()}{side.upper()}{half.upper()}"
            m1, m2 = f"{pin}_{half}1", f"{pin}_{half}2"
            what = "always on" if half == "f" else "off in narrow mode"
            if port == "ib3":
                nmos(f"MN{tag}", m1, "vbn2", "vss", twice(NUNIT), "10 uA half: two units, 16 um2 for about 1% half mismatch")
                nmos(f"MS{tag}", m2, gate_n, m1, twice(NSW), f"series switch inside the cascode, {what}; R_on 1.1 kOhm, 11 mV", model="nfet_01v8")
                nmos(f"MC{tag}", pin, "vbnc", m2, twice(NCAS), "cascode: < 0.2% change over the pin range")
            else:
                pmos(f"MP{tag}", m1, "vbp2", "vdd", twice(PUNIT), "10 uA half: two units, 32 um2 for about 1% half mismatch")
                pmos(f"MS{tag}", m2, gate_p, m1, twice(PSW), f"series switch inside the cascode, {what}; R_on 2.3 kOhm, 23 mV", model="pfet_01v8")
                pmos(f"MC{tag}", pin, "vbpc", m2, twice(PCAS), "cascode: < 0.4% change over the pin range")

# Estimated wire loads
for net in ("vbp2", "vbpc", "vbn2", "vbnc"):
    sheet.capacitor(f"Cw_{net}", net, "vdd" if net.startswith("vbp") else "vss", "20f",
                    note="estimated wire load, 200 um of route to the sixteen halves")

# VCM divider
sheet.device("RV1", "res_high_po_0p69", P="vdd", M="vcm", B="vss", L=196, note="91 kOhm, 10 uA; 0p69 wide for about 1 mV sigma")
sheet.device("RV2", "res_high_po_0p69", P="vcm", M="vss", B="vss", L=196, note="lower half, same size as RV1")
sheet.device("CV1", "cap_mim_m3_1", c0="vcm", c1="vss", W=28, L=28, note="1.6 pF bypass; bottom plate on vss, so its parasitic is shorted")

sheet.write(sys.argv[1] if len(sys.argv) > 1 else ROOT / "cells" / "jb_bias.sch")
