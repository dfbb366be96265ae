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
sheet.isolated_well("vg", (PWELL_AREA, PWELL_PERIMETER), (DNW_AREA, DNW_PERIMETER))

sheet.write("cells/jb_capbank.sch")
