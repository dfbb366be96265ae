* ------------------------------------------------------------------
* probe.spice  Tian's loop-gain probe, differential and common mode
* ------------------------------------------------------------------
* A bench instrument between a driver (drvp drvn) and the nets it feeds
* (loadp loadn). vi = 1 drives the series voltage sources, ii = 1 the shunt
* current sources into the load side; dm = 1 drives them in antiphase (the
* differential loop), dm = 0 in phase (the common-mode loop). With vi = ii = 0
* the probe is two shorts. The deck reads i(v.XNAME.vtp) and i(v.XNAME.vtn).
* A deck may leave vi and ii at 0 and alter the sources' acmag instead (ota.sp
* does, so that no reset parses the netlist again).

.subckt tian_probe drvp drvn loadp loadn vi=0 ii=0 dm=1
Vtp loadp drvp dc 0 ac {vi * (dm ? 0.5 : 1)}
Vtn loadn drvn dc 0 ac {vi * (dm ? -0.5 : 1)}
Itp 0 loadp dc 0 ac {ii * 0.5}
Itn 0 loadn dc 0 ac {ii * (dm ? -0.5 : 0.5)}
.ends tian_probe
