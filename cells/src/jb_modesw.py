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
sheet.isolated_well("b", (PWELL_AREA, PWELL_PERIMETER), (DNW_AREA, DNW_PERIMETER))

sheet.write("cells/jb_modesw.sch")
