* ------------------------------------------------------------------
* jb_ttnet.spice  Tow-Thomas resistor and capacitor network
* ------------------------------------------------------------------
* R = 3.33 kOhm and C = (0.7 + 0.04 code) 2.5 pF a bank put the typical corner near code 6.
* res_high_po_2p85 at tt, 27 C: 143 Ohm of head plus 113.9 Ohm/um of body.

.subckt jb_ttnet inp inn vg1p vg1n o1p o1n vg2p vg2n o2p o2n mode t0 t1 t2 t3 vdd vss

* Input resistors, 3280 Ohm: R less the 50 Ohm source
XRINP inp vg1n vss sky130_fd_pr__res_high_po_2p85 l=27.54
XRINN inn vg1p vss sky130_fd_pr__res_high_po_2p85 l=27.54

* Damping resistors, 2355 Ohm: Q = 0.7071 R
XRQP  o1p vg1n vss sky130_fd_pr__res_high_po_2p85 l=19.415
XRQN  o1n vg1p vss sky130_fd_pr__res_high_po_2p85 l=19.415

* First integrator: bank A, and bank B joined in narrow mode (mode low)
XC1AP o1p vg1n t0 t1 t2 t3 vdd vss jb_capbank
XC1AN o1n vg1p t0 t1 t2 t3 vdd vss jb_capbank
XC1BP o1p vb1n t0 t1 t2 t3 vdd vss jb_capbank
XC1BN o1n vb1p t0 t1 t2 t3 vdd vss jb_capbank
XS1P  vb1n vg1n mode vdd vss jb_modesw
XS1N  vb1p vg1p mode vdd vss jb_modesw

* Second integrator input, 3330 Ohm: R
XR2P  o1p vg2n vss sky130_fd_pr__res_high_po_2p85 l=27.98
XR2N  o1n vg2p vss sky130_fd_pr__res_high_po_2p85 l=27.98

* Second integrator: bank A, and bank B joined in narrow mode
XC2AP o2p vg2n t0 t1 t2 t3 vdd vss jb_capbank
XC2AN o2n vg2p t0 t1 t2 t3 vdd vss jb_capbank
XC2BP o2p vb2n t0 t1 t2 t3 vdd vss jb_capbank
XC2BN o2n vb2p t0 t1 t2 t3 vdd vss jb_capbank
XS2P  vb2n vg2n mode vdd vss jb_modesw
XS2N  vb2p vg2p mode vdd vss jb_modesw

* Loop resistors, 3330 Ohm: R, sides crossed for the inversion
XR3P  o2p vg1p vss sky130_fd_pr__res_high_po_2p85 l=27.98
XR3N  o2n vg1n vss sky130_fd_pr__res_high_po_2p85 l=27.98

* Estimated wire loads, 0.1 fF/um: 200 um a virtual ground, 300 um an output, 100 um a bank B link
CWG1P vg1p vss 20f
CWG1N vg1n vss 20f
CWG2P vg2p vss 20f
CWG2N vg2n vss 20f
CWO1P o1p  vss 30f
CWO1N o1n  vss 30f
CWO2P o2p  vss 30f
CWO2N o2n  vss 30f
CWB1P vb1p vss 10f
CWB1N vb1n vss 10f
CWB2P vb2p vss 10f
CWB2N vb2n vss 10f

.ends jb_ttnet
