* ------------------------------------------------------------------
* jb_core.spice  Two OTAs, bias and Tow-Thomas network
* ------------------------------------------------------------------
* Each OTA's drains (ox*) and the nets they feed (o*) are separate ports, so a
* bench can put a loop-gain probe between them; jb_filter joins them.

* jb_otacm is a leaf block of the sign-off: each deck gets it from the sign-off netlist
* (the extracted layout, or with --schematic cells/jb_otacm.spice and its leaves)
.include jb_ttnet.spice

.subckt jb_core inp inn o2p o2n ox1p ox1n o1p o1n ox2p ox2n mode t0 t1 t2 t3 vdd vss

* bias, mode and common-mode reference
xbias mode vcm ib1_a ib2_a ib3_a ibc_a ib1_b ib2_b ib3_b ibc_b vdd vss jb_bias

* lossy integrator and integrator
xota1 vg1p vg1n ox1p ox1n o1p o1n vcm ib1_a ib2_a ib3_a ibc_a vdd vss jb_otacm
xota2 vg2p vg2n ox2p ox2n o2p o2n vcm ib1_b ib2_b ib3_b ibc_b vdd vss jb_otacm

* resistors, capacitor banks and mode switches
xnet inp inn vg1p vg1n o1p o1n vg2p vg2n o2p o2n mode t0 t1 t2 t3 vdd vss jb_ttnet

* estimated wire loads
Cw_ox1p ox1p vss 30f
Cw_ox1n ox1n vss 30f
Cw_ox2p ox2p vss 30f
Cw_ox2n ox2n vss 30f
* bias lines, about 200 um each at 0.1 fF/um
Cw_ib1a ib1_a vss 20f
Cw_ib2a ib2_a vss 20f
Cw_ib3a ib3_a vss 20f
Cw_ibca ibc_a vss 20f
Cw_ib1b ib1_b vss 20f
Cw_ib2b ib2_b vss 20f
Cw_ib3b ib3_b vss 20f
Cw_ibcb ibc_b vss 20f
Cw_vcm vcm vss 40f
.ends jb_core
