* ------------------------------------------------------------------
* jb_rctune.spice  Automatic RC tuning loop: replica, comparator, SAR
* ------------------------------------------------------------------
* The SAR (jb_sar, the kit's sky130_fd_sc_hd cells at transistor level, netlisted by
* tools/sar_netlist.py from rtl/jb_sar.sv) steps the replica's trial code; each step
* resets the replica (rst) for half a period, lets it charge through 2R for one period
* and strobes the comparator (stb). The filter's trim register loads the result only at
* done. The window runs from rst's fall to stb's rise: both come from the SAR's window
* clock through one gate each (jacbiquad design failures, T4), and each leaf drives its
* own switch from them (the replica's reset driver, the comparator's clock input).
* The reference clock enters the SAR's clock gate directly: two latch inputs and an AND.
* mode selects the replica's threshold for the mode (narrow: about 0.8 code higher), so
* calibrate (cal) after a change of mode.

* jb_rcrep, jb_cmp and jb_sar are leaf blocks of the sign-off: each deck gets them
* from the sign-off netlist.

.subckt jb_rctune clk rst_n cal auto mode tin0 tin1 tin2 tin3 trim0 trim1 trim2 trim3 done vdd vss

xsar clk rst_n cal auto tin0 tin1 tin2 tin3 cmp rst chg stb trial0 trial1 trial2 trial3
+ trim0 trim1 trim2 trim3 done vdd vss jb_sar

xrep vc vth rst chg mode trial0 trial1 trial2 trial3 vdd vss jb_rcrep
xcmp vc vth stb cmp vdd vss jb_cmp

* estimated wire loads, 0.1 fF/um: 100 um each for rst and stb, 50 um for the decision
* and each trial line, 100 um for chg, 200 um of clock
Cwrst rst vss 10f
Cwstb stb vss 10f
Cwclk clk vss 20f
Cwcmp cmp vss 5f
Cwtr0 trial0 vss 5f
Cwtr1 trial1 vss 5f
Cwtr2 trial2 vss 5f
Cwtr3 trial3 vss 5f
Cwchg chg vss 10f
.ends jb_rctune
