# ------------------------------------------------------------------
# jb_capbank.py  Generates the trimmed capacitor bank schematic
# ------------------------------------------------------------------
"""Writes cells/jb_capbank.sch. Run from the repository root: python3 cells/src/jb_capbank.py"""

import sys

sys.path.insert(0, "tools")
from schgen import Sheet  # noqa: E402

# MIM sizes (2 fF/um^2 on the drawn size grown by 0.15 um a side, typical)
UNIT_UM = 6.92       # 0.100 pF, 0.04 C0 with C0 = 2.5 pF
BASE_UM = 20.77      # 0.875 pF, two make 0.7 C0

# Switch finger: one 5 um finger per unit, so R_on * C is equal in every bit
FINGER_UM = 5.0
LENGTH_UM = 0.35     # minimum for nfet_01v8_lvt

# Isolated p-well of the four switches, and its deep n-well (estimated from a row of 15 fingers)
PWELL_AREA, PWELL_PERIMETER = 145, 53
DNW_AREA, DNW_PERIMETER = 268, 69

# Kit pw2dn junction at 0.9 V reverse, typical (cj, cjsw with mj, mjsw)
PW_CJ_FF_UM2 = 0.279
PW_CJSW_FF_UM = 0.297

# Kit ps2dn junction at zero bias. The kit's diode divides rs = 9e-10 Ohm by the area, a branch of
# about 1e11 S between the supplies that wipes out every MOS noise source in a .noise run, so the
# junction goes in as its estimated capacitance.
DNW_CJ_FF_UM2 = 0.0774
DNW_CJSW_FF_UM = 0.817


sheet = Sheet("jb_capbank", "Binary-trimmed MIM bank with virtual-ground switches")
for net in ("out", "vg", "t0", "t1", "t2", "t3"):
    sheet.pin(net, "in" if net.startswith("t") else "inout")
for net in ("vdd", "vss"):
    sheet.pin(net, "inout")

# Fixed part
for index in (1, 2):
    sheet.device(f"CB{index}", "cap_mim_m3_1", c0="vg", c1="out", W=BASE_UM, L=BASE_UM,
                 note="0.875 pF, half of the 0.7 C0 base; bottom plate on the OTA output")
sheet.capacitor("CPB", "out", "vss", "35f", note="estimated bottom-plate parasitic of CB1, CB2 (2%)")

# Trim bits
for bit in range(4):
    units = 1 << bit
    for unit in range(units):
        sheet.device(f"C{bit}_{unit}", "cap_mim_m3_1", c0=f"top{bit}", c1="out", W=UNIT_UM, L=UNIT_UM,
                     note=f"0.1 pF unit {unit + 1} of {units}, bit {bit}")
    sheet.capacitor(f"CP{bit}", "out", "vss", f"{2 * units}f",
                    note=f"estimated bottom-plate parasitic of the bit-{bit} units (2%)")
    width = FINGER_UM * units
    ron = {0: 1040, 1: 520, 2: 260, 3: 130}[bit]
    sheet.device(f"M{bit}", "nfet_01v8_lvt", D=f"top{bit}", G=f"t{bit}", S="vg", B="vg",
                 W=width, L=LENGTH_UM, nf=units,
                 note=f"R_on <= {ron} Ohm at ss, -20 C; body on vg in its own p-well, so Vth sees no body effect")

# Isolated well
# The kit's pw2dn model divides rs = 9e-10 Ohm by the area in um^2: a 1.6e11 S branch that costs ngspice
# microamps of KCL on vg, so the junction goes in as its estimated capacitance. ps2dn sits between supplies.
sheet.capacitor("CPW", "vg", "vdd", f"{PWELL_AREA * PW_CJ_FF_UM2 + PWELL_PERIMETER * PW_CJSW_FF_UM:.0f}f",
                note="estimated p-well to deep n-well junction, 145 um^2 and 53 um at 0.9 V reverse")
sheet.capacitor("CDNW", "vdd", "vss", f"{DNW_AREA * DNW_CJ_FF_UM2 + DNW_PERIMETER * DNW_CJSW_FF_UM:.0f}f",
                note="estimated deep n-well to substrate junction, 268 um^2 at zero bias")

sheet.write("cells/jb_capbank.sch")
