.. ------------------------------------------------------------------
.. design_review.rst  Design review findings and their guards
.. ------------------------------------------------------------------

jacbiquad design review
=======================

The plan was reviewed twice before circuits were drawn, each time by reading the requirements and the
plan and working concrete cases through them. The first round found DR1 to DR11; the second found R1
and R2. Each finding below is one that held for the plan. The status of each guard on the schematic is
kept in ``docs/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A resistively loaded first stage at 2 mS puts the zero gm1*gm2/(gm3*C01) at 4-8 GHz, about 20 deg of PM
     - high
     - PMOS loads with resistive CM sense, C01 shunt MIM on the first-stage outputs
     - rows pm_dm, ota_gain; fault ``feedforward_mirror_swapped``
   * - DR2
     - A probe at ``jb_otacm``'s ports opens only the outer CM path
     - high
     - separate drain (``ox*``) and sense (``o*``) ports
     - row pm_cm; project row cm_loop_gain
   * - DR3
     - UGF read as v(out)/v(in) in the closed filter reads the capacitor's feedthrough
     - medium
     - open loop into a copy of the load, DC held by a 1 GH / 1 F fixture
     - rows ota_gain, ota_ugf; fc_dm_mhz printed beside the UGF
   * - DR4
     - Halved current through a fixed load resistor turns off a direct output device in narrow mode
     - high
     - three drains per output, first-stage CM set by the PMOS loads
     - rows pm_dm, pm_cm, hd3 at wide = 0
   * - DR5
     - ngspice ``fourier`` aliases 100 MHz onto its Nyquist bin
     - high
     - product integrals over whole periods, 50 ps steps
     - ``tests/cases/two_tones.sp`` in both orders
   * - DR6
     - Input stack needs 1.69 V at ss, 1.62 V, -20 C
     - high
     - feedforward n-well 0.27 V below its source
     - ``ota`` prints vdsat_margin_mv at every corner and mode
   * - DR7
     - Bulk-tied switches at the virtual ground barely conduct at ss cold
     - high
     - lvt NMOS in an isolated p-well, body on the virtual-ground side
     - ``trim`` prints R_on of each switch; rows fc_wide, fc_narrow
   * - DR8
     - Trim window off-centre against the kit's RC spread
     - high
     - R set so tt lands near the middle code
     - ``trim`` prints the code and flags 0 and 15
   * - DR9
     - PM judged only at the corner's best code
     - medium
     - codes 0, 8 and 15 in both modes
     - rows pm_dm, pm_cm, mc_pm_*
   * - DR10
     - 24 dB from the output stage needs 6 mA with 1:1 mirrors
     - medium
     - high-gain first stage, mirror ratio 3
     - rows ota_gain, power
   * - DR11
     - Unequal loads of the two OTAs cost OTA1 about 30 deg
     - medium
     - both loads budgeted
     - each OTA's figures printed apart
   * - R1
     - At ss, -20 C and a 100 us ramp a bias that stays in its zero-current state passes the start-up
       row: the network ties every output to the source's VDD/2 through about 6 kOhm
     - high
     - ``startup`` also prints the settled supply current after each ramp
     - project rows startup_idd, startup_idd_narrow (within 20% of the running values at ss and ff)
   * - R2
     - With all outputs near VDD the PMOS feedforward pairs and the pull-down mirrors cut off; only the
       CM device can pull down, so a weak or PMOS CM device latches the filter
     - high
     - CM device an NMOS (6/0.5) that sinks 0.78 mA at ss with ``cmc`` railed, above the 0.68 mA pull-up
     - project rows startup_release, startup_release_narrow (outputs released from VDD and from VSS)
