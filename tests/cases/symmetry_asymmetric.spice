* Test input for tools/symmetry.py (tests/test_symmetry.py), not a circuit: a small netlist in the
* form Magic extracts, with one deliberate asymmetry, inp to xota_xm 2 fF against inn to xota_xm 3 fF.
* Every other capacitance of the A half (inp, xota_x1a) has a B twin (inn, xota_x1b) within 10%.
.subckt symmetry_asymmetric inp inn vss
C0 inp inn 1.5f
C1 inp xota_xm 2f
C2 inn xota_xm 3e-15
C3 inp vss 10f
C4 inn vss 10.2f
C5 xota_x1a xota_x1b 4f
C6 xota_x1a inp 0.8f
C7 xota_x1b inn 0.8f
C8 xota_x1a xota_xm 20f
C9 xota_x1b
+ xota_xm 20f
C10 xota_x1a 0 5f
C11 xota_x1b 0 5f
C12 inp xota_x1b 0.3f
C13 inn xota_x1a 0.3f
.ends symmetry_asymmetric
