* ------------------------------------------------------------------
* jb_tuned.spice  The filter with its automatic RC tuning loop
* ------------------------------------------------------------------
* The filter's pins, with clk rst_n cal auto tin0..tin3 done in place of t0..t3.
* auto = 1: the loop calibrates after rst_n rises and on each rising edge of cal, and
* loads the filter's trim code at done (one change a calibration). auto = 0: the
* filter takes tin0..tin3 as it is, and the loop stays idle.

.include jb_filter.spice
.include jb_rctune.spice

.subckt jb_tuned inp inn outp outn mode clk rst_n cal auto tin0 tin1 tin2 tin3 done vdd vss
xfilter inp inn outp outn mode trim0 trim1 trim2 trim3 vdd vss jb_filter
xloop clk rst_n cal auto mode tin0 tin1 tin2 tin3 trim0 trim1 trim2 trim3 done vdd vss jb_rctune
* trim lines to the eight banks, 300 um each at 0.1 fF/um
Cwt0 trim0 vss 30f
Cwt1 trim1 vss 30f
Cwt2 trim2 vss 30f
Cwt3 trim3 vss 30f
.ends jb_tuned
