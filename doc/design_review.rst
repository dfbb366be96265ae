.. ------------------------------------------------------------------
.. design_review.rst  Design review findings and their guards
.. ------------------------------------------------------------------

jacbiquad design review
=======================

The plan was reviewed before circuits were drawn by reading the requirements and the plan and working
concrete cases through them (DR1 to DR11). A second review of the plan found R1 and R2, and a review of
the netlists and benches of the first transistor-level filter found RV1 to RV11. Drawing the OTA with its
common-mode loop and putting the extracted block back into the filter found LY1 to LY7, and a review of
that filter and its CI run found RV12 to RV19. A review of the plan for the whole ranges, the automatic RC
tuning and the fourth-order cascade found RV20 to RV25, the tuning loop's run at the crossings found
RV26, and a reading of the trim tables against the ``cal`` pin found RV27. The table below keeps every
finding with its failing case, its fix, the row, run or test that guards it, and its status (on the
schematic for DR, R and RV1 to RV11; on the filter with the extracted block for LY and RV12 to RV27).
Figures are quoted in the README with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 24 20 14

   * - id
     - failing case
     - severity
     - fix
     - guard
     - status
   * - DR1
     - A resistively loaded first stage at 2 mS puts the zero gm1*gm2/(gm3*C01) at 4-8 GHz, about 20 deg of PM
     - high
     - PMOS loads with resistive CM sense, C01 shunt MIM on the first-stage outputs
     - rows pm_dm, ota_gain; fault ``feedforward_mirror_swapped`` (fails pm_dm)
     - met at tt, ss, ff, both modes, codes 0, 8, 15; the fault is caught
   * - DR2
     - A probe at ``jb_otacm``'s ports opens only the outer CM path
     - high
     - separate drain (``ox*``) and sense (``o*``) ports in ``jb_otacm`` and ``jb_core``
     - row pm_cm; project row cm_loop_gain (CM loop gain above 20 dB)
     - met
   * - DR3
     - UGF read as v(out)/v(in) in the closed filter reads the capacitor's feedthrough
     - medium
     - open loop into a copy of the load, operating point held by a 1 GH / 1 F fixture
     - rows ota_gain, ota_ugf; the DM loop crossover (fc_dm_mhz) printed beside the UGF
     - met; the method is described in the README
   * - DR4
     - Halved current through a fixed load resistor turns off a direct output device in narrow mode
     - high
     - three drains per output, first-stage CM set by the PMOS loads
     - rows pm_dm, pm_cm, hd3 at wide = 0
     - met
   * - DR5
     - ngspice ``fourier`` aliases 100 MHz onto its Nyquist bin
     - high
     - product integrals over whole periods, 50 ps steps
     - test case ``tests/cases/two_tones.sp`` in both orders
     - met; the test passes
   * - DR6
     - Input stack needs 1.69 V at ss, 1.62 V, -20 C
     - high
     - feedforward n-well biased below its source
     - ``ota`` prints vdsat_margin_mv at rest; project row headroom_swing (RV5) over the swing
     - met at the corners: least margin over the swing 39 mV at ff, 84 mV at ss on the schematic, 26.9 mV
       at ff with the extracted OTA; missed at fast, hot, 1.62 V, low R and C with the extracted OTA,
       -10.1 mV (crossings; pending)
   * - DR7
     - Bulk-tied switches at the virtual ground barely conduct at ss cold
     - high
     - transmission gates: lvt NMOS in an isolated p-well beside an lvt PMOS (RV2)
     - ``trim`` prints R_on of every switch; rows fc_wide, fc_narrow; pm_* at code 15, narrow
     - met: MSB 93.7 / 103.2 Ohm, mode switch 48.7 / 54.4 Ohm at ss, -20 C / 100 C
   * - DR8
     - Trim window off-centre against the kit's RC spread
     - high
     - R set so tt lands near the middle code
     - ``trim`` prints the code and flags 0 and 15 (``code_*_at_end``); the crossings table
     - met at the corners and at every crossing (codes 1 to 14)
   * - DR9
     - PM judged only at the corner's best code
     - medium
     - codes 0, 8 and 15 in both modes, and the UGF also at the corner's own code
     - rows pm_dm, pm_cm, mc_pm_*, ota_ugf at every code
     - met at the corners; ota_ugf at fast, hot, 1.62 V, high R and C, and pm_dm at fast, cold, low R and C missed (pending)
   * - DR10
     - 24 dB from the output stage needs 6 mA with 1:1 mirrors
     - medium
     - high-gain first stage, mirror ratio 3
     - rows ota_gain, power
     - met
   * - DR11
     - Unequal loads of the two OTAs cost OTA1 about 30 deg
     - medium
     - both loads budgeted
     - each OTA's figures printed apart (``ota1_*``, ``ota2_*``)
     - printed
   * - R1
     - At ss, -20 C and a 100 us ramp a bias that stays in its zero-current state passes the start-up row,
       since the network ties every output to the source's VDD/2
     - high
     - ``startup`` also prints the settled supply current after each ramp
     - project rows startup_idd, startup_idd_narrow; fault ``startup_device_removed`` (RV6)
     - met; the fault is caught at ss (0.008 mA), though at ff with a 100 us ramp leakage starts the core without it
   * - R2
     - With all outputs near VDD the feedforward pairs and pull-down mirrors cut off; only the CM device
       can pull down, so a weak or PMOS CM device latches the filter
     - high
     - CM device an NMOS that sinks more than the pull-up with ``cmc`` railed
     - project rows startup_release, startup_release_narrow
     - met
   * - RV1
     - The leaves were a generated grid of devices with a label on every pin, which no designer can read
     - medium
     - every leaf drawn in xschem with wires, supplies at top and bottom, the reason for each size beside
       the device; the writer and its scripts removed
     - ``tests/test_schematics.py`` (pins in order, junction areas, no writer); ``make schematics`` pictures
     - done
   * - RV2
     - NMOS-only switches where the specification asks for transmission gates
     - high
     - transmission gates in ``jb_capbank`` and ``jb_modesw``, complement made in the cell
     - ``trim`` prints each switch's R_on at every corner; rows fc_*, pm_* at code 15
     - met
   * - RV3
     - OTA UGF under 200 MHz at ss (168 MHz) and at fast, hot, 1.62 V, high R and C (148 MHz)
     - high
     - attempt 2: C01 halves 22 to 12 um and lvt pull-down mirrors; attempt 3 (wider feedforward pair, pull-up ratio 2.4) not taken, since some mismatch samples then found no operating point
     - row ota_ugf at codes 0, 8, 15; ``ugf_trimmed_mhz`` at the corner's code; the crossings table
     - met at the corners (201.97 MHz worst, ss, schematic; 208.2 MHz with the extracted OTA) and, with the
       extracted OTA, at every crossing (205.8 MHz at fast, hot, 1.62 V, high R and C; 199.8 MHz there on
       the schematic)
   * - RV4
     - Feedforward pair in triode at ff, 1.62 V, 100 C (-39 mV), OTA gain 40.4 dB
     - high
     - lvt pull-down mirror diodes: the pair keeps 66 mV of Vds - Vdsat at rest there
     - project row ota_gain_low_supply (``ota.gain_db`` >= 40 dB at 1.62 V at every corner)
     - met: 40.36 dB at ff, 1.62 V
   * - RV5
     - Headroom printed at the rest point only
     - medium
     - ``hd3`` prints headroom_mv, the least Vds - Vdsat of any OTA or CMFB device over a whole period of
       the 0.8 Vppd swing
     - project row headroom_swing (>= 0 at every corner, both modes); ``tests/test_jbsearch.py``
     - met at every corner; at the crossings on the schematic; missed at fast, hot, 1.62 V, low R and C
       with the extracted OTA (-10.1 mV, pending)
   * - RV6
     - A dead bias passes the locked start-up row (0.07 mV)
     - high
     - a planted fault removes the start-up device
     - fault ``startup_device_removed`` (fails startup_idd)
     - the fault is caught
   * - RV7
     - The DM/CM probe code was tested only in a single-ended case
     - medium
     - Tian's probe is one subcircuit (``benches/probe.spice``) used by ``ota.sp`` and by a test case
     - ``tests/cases/tian_differential.sp``: DM and CM loops with different analytic margins, each read within 1 deg
     - met; the test passes
   * - RV8
     - ``loop_margin`` judged only the last 0 dB crossing
     - medium
     - the least margin over every crossing, rising or falling, and the count printed (``*_crossings``)
     - ``tests/test_jbmeas.py``: a loop with three crossings
     - met; the test passes
   * - RV9
     - How the UGF is taken was not said
     - low
     - the README says it: open loop, load branches returned to AC ground at VCM
     - README, section 3
     - done
   * - RV10
     - Two review tables, two document folders, decks as strings inside Python
     - low
     - one ``doc/`` folder, this one table; ``trim.sp``, ``noise.sp``, ``hd3.sp`` are plain decks in ``benches/``
     - ``tests/test_jbsearch.py`` (the deck loader)
     - done
   * - RV11
     - The noise bench found no operating point at slow transistors with low R and C, -20 C, and stopped
     - high
     - a first op run that needs ngspice's transient fallback counts as failed, so the power-up start is used;
       the noise analysis's own op gets a 10 GOhm shunt; every bench exits non-zero where no true operating
       point is found
     - crossing ss_low_rc in ``make crossings``; ``tests/test_jbmeas.py`` (fallback fails)
     - met: 113.2 uVrms there; noise misses at the two hot, high R and C crossings (pending)
   * - LY1
     - The extracted block's UGF fell to 194.5 MHz at ss (schematic 203.3): wiring on x1a/x1b, d2a/d2b and
       the outputs, and the MIMs' plate fringe (19 fF on each C01, 37 fF on each CFF), which the kit's
       MIM model leaves out
     - high
     - C01 11.6 and CFF 17.5 um restore the designed capacitances; MDN (72.45 um at L 0.35 over a 22.4 um
       diode) and MUP 50.4 um raise the mirrors' gain
     - row otacm_ugf on the extracted block alone (``signoff/jb_otacm.toml``); the filter's ota_ugf and pm_dm
       on the extracted block
     - met: otacm_ugf 208.7 MHz at ss
   * - LY2
     - One drain of the common-centroid first pair strapped to the other side would still simulate as a
       plausible OTA
     - high
     - LVS of the drawn block against its schematic
     - fault ``first_pair_drain_crossed`` in ``signoff/jb_otacm.toml`` (fails lvs)
     - met: the fault is caught
   * - LY3
     - A planted fault made in the schematic alone no longer reaches a filter that simulates the extracted
       block
     - high
     - ``feedforward_mirror_swapped`` makes the same slip in the schematic and in the layout script (they
       still match in LVS); its build runs ``make netlist layout``
     - the fault itself (fails pm_dm)
     - met: the fault is caught
   * - LY4
     - With the larger MDN the CM device MCM kept 51 uA at ss, and 8 of 80 mismatch samples lost the
       common-mode loop (one output CM up to 77 mV off, the open-loop copy without gain); at 89 uA still 3
     - high
     - MT2 300.6 um with MT1 144 um (power held), NMOS mirrors at L 0.35, the bias references twice as
       wide: MCM 119 uA at ss against a spread of 35.5 uA (sigma)
     - rows mc_pm_dm, mc_pm_cm, mc_vocm (40 samples at ss, both modes)
     - see the README's results
   * - LY5
     - An extracted transistor may have its drain and source the other way round (negative Vds), and the
       drawn dummies have no headroom to hold: the printed Vdsat margin read -1.25 V
     - medium
     - margins in magnitudes; dummies (drain on source) found in the netlist and left out
     - ``tests/test_jbmeas.py`` and ``tests/test_jbsearch.py``; row headroom_swing
     - met; the tests pass
   * - LY6
     - The filter's benches ran 4.7 times slower on the first extraction (366 transistors per OTA)
     - medium
     - wider and fewer fingers where matching allows, one-finger dummies: 187 per OTA
     - the time of CI (``.ci/run``)
     - the whole sign-off of the filter then took about 30 minutes on 8 cores; see RV19

   * - LY7
     - One mismatch sample at ss (sample 32, wide mode) had no operating point on the extracted block by
       Newton, gmin or source stepping, and the power-up start did not help: the open-loop copies' DC loop
       (1 GH into 1 F) cannot settle in a 30 us transient, so its end state left the copies' inputs at 0 V
     - high
     - the ota deck's DC loops close within nanoseconds in the power-up transient (powerup=1), so its end
       state is a start for Newton's method
     - ``tests/test_jbsearch.py`` (the power-up deck sets powerup=1 and the real deck starts from its end);
       rows mc_pm_dm, mc_pm_cm, mc_vocm
     - sample 32 converged at every code (pm_dm 58.2 deg, pm_cm 59.7 deg, output CM 6.2 mV); in the
       next whole sign-off (``.ci/run`` on a clean clone) all 80 mismatch runs at ss gave figures and met
       their rows (pm_dm 49.9 deg, pm_cm 48.3 deg, output CM 15.4 mV at worst)
   * - RV12
     - In the filter at ff (extracted, ``ota`` operating point) the feedforward pair's source t3 sat 0.397 V
       above its n-well nw (0.285 V at tt): M3A's threshold fell to -0.025 V, the model's source-well
       current was 54 nA a half, and the vertical PNP of that junction, which the model leaves out, starts
       a latch-up path
     - high
     - RW 64 to 20 um (about 20 kOhm), so the well sits one smaller drop below the source (jacbiquad design
       failures, V1)
     - row well_forward (each OTA, both modes, at most 200 mV at tt, ss, ff) and row otacm_well_forward;
       ``make crossings``; ``make ranges``
     - met (the noise revision, five corners): 155.1 mV at most in the sign-off (ff, wide), 152.5 mV at
       the crossings, 155.6 mV over the ranges (``make ranges``)
   * - RV13
     - Only the CM device MCM sank: it carried what the pull-ups gave beyond the pull-downs, 121.6 uA with a
       sigma of 35.5 uA at ss (3.4 sigma), so about 7 in 10,000 slow filters would lose their output CM;
       and at a point of the specification's ranges the error amplifier's MEP2 came 111 mV short of
       saturation, cmc at 1.158 V
     - high
     - a second way: MCC on cmc into the PMOS mirror MCD/MCI, which feeds the second tail node t2, so the
       pull-ups fall as cmc rises and rise as it falls; MUP and MDN ratios 3.75 and 3.6; the error pair in
       weak inversion; RZ in series with CCMC for the loop's phase margin (jacbiquad design failures,
       V2 to V9)
     - ``make mc-otacm`` (200 samples at ss, outside CI; its row mc_cm_margin); rows otacm_cm_margin,
       cmfb_margin, pm_cm, mc_pm_cm; ``make ranges`` (every process corner, skewed ones included, R and C
       low and high, both supplies, both temperatures, both modes)
     - met (the noise revision, five corners): the CM margin 269.9 uA mean, deviation 33.04 uA, 8.17
       sigma over 200 samples at ss; cmfb_margin 151.7 mV at least in the sign-off (fs_hot), 245.7 mV at
       the crossings, 151.7 mV over the ranges (fs, 100 C, 1.62 V, low R and C), where OTA1's DC gain,
       39.55 dB before the revision, is now 43.77 dB (jacbiquad design failures, X6)
   * - RV14
     - 11.939 mW at tt against the 12 mW limit (0.5%), while the bias outputs vary by 5% (one sigma)
     - medium
     - the standing current freed by RV13: MCM at 1 um, MT2 332.1 um against the larger MUP and MDN
     - row power (12 mW) in the sign-off; the review's aim, 11.4 mW at tt, read from its figure
     - met: 11.12 mW at tt (``func``, extracted OTA, the noise revision), 7.4% under the limit
   * - RV15
     - ``headroom_swing`` -10.1 mV at ff transistors, 1.62 V, 100 C, low R and C, wide mode (OTA2's
       pull-up MUP on oxp)
     - medium
     - MUP 60 um at ratio 3.75 (jacbiquad design failures, V5 and X5)
     - row headroom_swing at the crossings (``make crossings``) and in the sign-off
     - met (the noise revision): 92.5 mV at that crossing, 35.07 mV at fs_hot in the sign-off, 24.64 mV
       at least over the crossings (slow, cold, 1.62 V, low R and C; jacbiquad design failures, W6)
   * - RV16
     - Noise at the hot, high R and C crossings 172.3 and 169.5 uVrms against 150
     - high
     - the noise revision (RV25; jacbiquad design failures, W1 to W7): the first pair at 2.5 times its
       current and L 0.26 um, R01 in series with each half of C01, the output stage at 0.8 of its
       currents, the first-stage loads 184 um wide
     - row noise at the locked corner ss_hot (slow, 1.62 V, 100 C, high R and C); ``make crossings`` for
       fast, hot, 1.62 V, high R and C
     - met: 143.17 uVrms at ss_hot in the sign-off, 142.9 uVrms at fast, hot, 1.62 V, high R and C
       (``make crossings``), both extracted
   * - RV17
     - The extraction of ``jb_otacm`` coupled the halves unequally: oxp-xm 4.96 fF against oxn-xm 0.05 fF,
       inp-nw 8.02 against inn-nw 4.95 fF, inp 59.4 against inn 51.9 fF in all; the second pair
       A B A B A B with its centroids 2.37 um apart
     - high
     - the block redrawn as its own mirror image about its axis outside the arrays, shared nets on the
       axis or at mirrored tracks, the second pair in common centroid, each array framed by shared lines
       (jacbiquad design failures, L11 to L14)
     - ``tests/test_symmetry.py`` (``tools/symmetry.py`` on the extraction: every A/B pair within 10% or
       0.5 fF to each shared net, to ground and to the other pairs; it fails on a hand-written case with one
       asymmetry); the ``rejection`` deck's CMRR and PSRR rows (reported)
     - met (the noise revision): 13 pairs within tolerance (R01's nets added), the worst x1a/x1b to t2,
       1.831 against 1.712 fF; CMRR 123.4 dB at 1 MHz and 104.2 dB at 10 MHz, PSRR 113.8 and 90.8 dB (tt,
       without mismatch)
   * - RV18
     - The narrow-mode UGF, 94.8 MHz at ss (OTA2, code 15), is under the 200 MHz of the UGF row
     - low
     - the UGF row is read as the wide mode's: narrow mode halves the OTA currents and doubles the
       capacitance by the specification's own plan; the ``ota`` bench prints the narrow-mode UGF
     - the README gives both modes' UGF with their ratios to the cutoff; rows pm_dm and pm_cm in both
       modes
     - documented (the noise revision): 247.8 MHz in wide mode (12.4 times the cutoff) and 90.1 MHz in
       narrow mode (9.0 times) at ss
   * - RV19
     - The whole CI took 80.6 minutes real and 588 CPU-minutes on 8 cores: 80 mismatch runs of the whole
       ``ota`` deck on the extracted OTA at about 4 CPU-minutes each, every analysis parsing the netlist
       again, and 90,000-step transients; CI's limit is 120 minutes and a machine may have 2 cores
     - high
     - codes and probe injections set by ``alter`` with no reset; the open-loop copies in a deck of their
       own; a mismatch sample runs only the loop deck, which its rows read; ``hd3`` from the operating
       point at 500 ps, ``func`` at 100 ps
     - ``time bash .ci/run`` on a clean clone; ``make cost`` (printed by CI); the lean samples against the
       former deck on 5 samples a mode (jacbiquad design failures, section 4.1)
     - met: ``.ci/run`` on a clean clone with an empty HOME, 8 min 29 s real, 50.3 min user and 2.8 min
       sys on 8 cores, every row, sample, corner, mode and fault judged as before; the 5 samples a mode
       agree within 0.09 deg and 0.07 mV
   * - RV20
     - The SAR keeps a bit while the replica is below its target, so it returns the largest such code;
       with the replica half an LSB above the filter bank the loop ends 0.5 to 1.5 LSB short (code 5 at
       tt, 21.24 MHz, where code 6 gives 20.34 MHz)
     - high
     - the replica's fixed part half an LSB below the filter bank's (0.68 C0, the comparator's input and
       the wiring on vc counted in it); the logic bench takes its expected code from the filter bank
     - row tune_code_error (the ``tune`` bench at the five corners, both modes: the loop's code against
       the trim search's, the neighbour only within 0.5% of a tie); row tune_fc, the cutoff at the loop's
       code within 4%; the logic bench's expected code from the filter bank's capacitance
     - open: the fixed part is set by simulation (jacbiquad design failures, T13, T14); the cutoff at
       the loop's code is within 4% at the five locked corners (worst +3.05% at ss) and at the five
       crossings of ``make crossings`` (worst -3.04%), but the code is one off at ss in wide mode, where
       the OTAs' lift is largest (4.91%); listed in the pending list
   * - RV21
     - A replica made of ``jb_capbank`` moves a capacitor terminal 0 to 0.79 VDD from its switches' wells,
       so an off bit's drain junction conducts and bit 2 is wrongly cleared (code 3 at tt, 7 at ff)
     - high
     - no replica terminal more than 0.3 V from its switch wells: a small step near the bank's
       virtual-ground level, or off bits shorted with their wells on fixed rails
     - row tune_forward: the replica's largest junction forward bias over both calibrations, at most
       300 mV
     - met: off bits shorted to vc, on bits to vss, wells on the rails, the reset switch's gate rising
       slowly and each bit's own switch to vss (jacbiquad design failures, T3): 164.7 mV at most (ss_hot)
   * - RV22
     - Six periods for four steps leave the decision no slot, and one trim bus for replica and filter
       puts a live filter at four codes for 37.5 ns each during a calibration
     - high
     - two periods a step, the decision half a period after the strobe, the next trial bit during the
       reset; a trial register of its own for the replica, the filter's loaded only at done
     - row tune_trim_changes (the filter's trim pins change once a calibration) and tune_done (done
       within 500 ns); the logic bench (restarts by cal and rst_n mid-conversion, a stopped clock)
     - met: one change a calibration at the five corners, done 290.3 to 291.5 ns after the request; the
       trim lines driven by the kit's buf_4 (jacbiquad design failures, T11)
   * - RV23
     - The error budget of the tuned cutoff against 4%: half an LSB 2.86% at code 0, replica and comparator
       1% each (3 sigma), window and charge switch 0.3%: 4.9% at code 0
     - high
     - comparator offset sigma at most 0.6 mV, replica at most 0.5%, window and S_chg at most 0.1% each;
       the OTAs' lift of the cutoff measured at each corner by the model bench; the loop judged against the
       search's code
     - the loop's rows at every locked corner; the comparator's offset over 40 samples at ss (``make
       mc-cmp``); the lift at every corner from the model bench; the loop's own mismatch at ss is later
       work (pending)
     - partly met: the lift measured (wide 1.1% to 4.9%, narrow 0.45% to 4.5%), wider than planned, and the
       loop judged against the search's code (see RV20); the comparator's offset sigma in the README
   * - RV24
     - CI at five corners with the tuned filter, the cascade and the loop's samples and fault: at least
       207 CPU-minutes and 34 minutes on 6 busy cores, over the 200 CPU-minute and 30 minute aim
     - high
     - each bench's cost estimated from ``make cost`` before it is written; the tuned filter in place of
       the plain one in ``func``; the loop's samples and fault on ``jb_rctune`` alone; the cascade at tt,
       ss, ff in CI
     - ``time bash .ci/run`` on a clean clone; ``make cost``
     - the tuning loop (five corners, ``func`` on the tuned filter, the ``tune`` bench): ``.ci/run`` on a
       clean clone 29 min 19 s real and 174.2 CPU-minutes on 8 cores, within the aim (the real time by
       41 s; jacbiquad design failures, T5); the cascade and the loop's samples and fault planned
   * - RV25
     - Noise at ss_hot (ss, 1.62 V, 100 C, high R and C, code 0) 172.0 uVrms against 150: of the power,
       OTA1's first pair 25.4%, OTA2's 8.8%, their PMOS loads 6.4% and 2.2%, R2 22.4%, R_Q 13.6%, R3 and
       R_in 9.5% each; R and C scaling alone would cost about 14 mW at tt
     - high
     - the OTAs' share first (jacbiquad design failures, W1 to W7): the first pair 256/0.26 um at 2.5 times
       its current, R01 in series with each half of C01 to hold the phase margin, the output stage at 0.8
       of its currents to pay for it, the first-stage loads 184 um wide for the second tail's room
     - row noise at ss_hot and every corner; the ``noise`` bench prints each device group's share of the
       power (``tests/test_jbmeas.py``: two unequal resistors into 1 pF in both orders, a garbled and an
       incomplete log); the datasheet gives the budget at tt and ss_hot
     - met: 143.17 uVrms at ss_hot, where the first pairs now give 14.1% and the loads 3.7% of the power
       and the resistors 80.0%; power 11.12 mW at tt
   * - RV26
     - ff, 1.98 V, 100 C, high R and C: code 1 for 0, -4.90%; the comparator sampled late by each
       corner's own amount
     - high
     - switches in wells on their inputs, a strong clkd
     - row tune_fc_crossing (``make crossings``)
     - met: -3.04% at worst
   * - RV27
     - at a held code the cutoff falls 0.06% per C (ss to ss_hot, code 2 wide: 7.3%)
     - medium
     - ``cal`` again as the die warms
     - trim bench, ss and ss_hot
     - documented
