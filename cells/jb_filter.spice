* ------------------------------------------------------------------
* jb_filter.spice  jacbiquad low-pass filter
* ------------------------------------------------------------------

.include jb_core.spice

.subckt jb_filter inp inn outp outn mode t0 t1 t2 t3 vdd vss
xcore inp inn outp outn o1p o1n o1p o1n outp outn mode t0 t1 t2 t3 vdd vss jb_core
.ends jb_filter
