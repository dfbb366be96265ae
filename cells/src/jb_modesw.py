# ------------------------------------------------------------------
# jb_modesw.py  Generates the mode switch schematic
# ------------------------------------------------------------------
"""Writes cells/jb_modesw.sch. Run from the repository root: python3 cells/src/jb_modesw.py"""

import sys

sys.path.insert(0, "tools")
from schgen import Sheet  # noqa: E402

# Isolated p-well of the switch (16 fingers of 5 um), and its deep n-well
PWELL_AREA, PWELL_PERIMETER = 130, 49
DNW_AREA, DNW_PERIMETER = 244, 65

# Kit pw2dn junction at 0.9 V reverse, typical (cj, cjsw with mj, mjsw)
PW_CJ_FF_UM2 = 0.279
PW_CJSW_FF_UM = 0.297

# Kit ps2dn junction at zero bias. The kit's diode divides rs = 9e-10 Ohm by the area, a branch of
# about 1e11 S between the supplies that wipes out every MOS noise source in a .noise run, so the
# junction goes in as its estimated capacitance.
DNW_CJ_FF_UM2 = 0.0774
DNW_CJSW_FF_UM = 0.817


sheet = Sheet("jb_modesw", "Narrow-mode switch at the virtual ground")
# en is the mode pin: the switch joins a and b when en is low (narrow mode)
sheet.pin("a", "inout")
sheet.pin("b", "inout")
sheet.pin("en", "in")
sheet.pin("vdd", "inout")
sheet.pin("vss", "inout")

# Inverter: the mode pin is high in wide mode, and the switch closes in narrow mode
sheet.device("MIN", "nfet_01v8", D="gate", G="en", S="vss", B="vss", W=1, L=0.15, nf=1,
             note="static pin; pulls the switch gate low in wide mode")
sheet.device("MIP", "pfet_01v8", D="gate", G="en", S="vdd", B="vdd", W=2, L=0.15, nf=1,
             note="lifts the switch gate to vdd in narrow mode; 0.15 pF of gate settles in ns")

# Switch
sheet.device("M1", "nfet_01v8_lvt", D="a", G="gate", S="b", B="b", W=80, L=0.35, nf=16,
             note="R_on <= 65 Ohm at ss, -20 C with 3.25 pF behind it; body on b in its own p-well")

# Isolated well
# The kit's pw2dn model divides rs = 9e-10 Ohm by the area in um^2: a 1.6e11 S branch that costs ngspice
# microamps of KCL on b, so the junction goes in as its estimated capacitance. ps2dn sits between supplies.
sheet.capacitor("CPW", "b", "vdd", f"{PWELL_AREA * PW_CJ_FF_UM2 + PWELL_PERIMETER * PW_CJSW_FF_UM:.0f}f",
                note="estimated p-well to deep n-well junction, 130 um^2 and 49 um at 0.9 V reverse")
sheet.capacitor("CDNW", "vdd", "vss", f"{DNW_AREA * DNW_CJ_FF_UM2 + DNW_PERIMETER * DNW_CJSW_FF_UM:.0f}f",
                note="estimated deep n-well to substrate junction, 244 um^2 at zero bias")

sheet.write("cells/jb_modesw.sch")
