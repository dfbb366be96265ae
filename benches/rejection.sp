* jacbiquad rejection: common-mode and supply rejection of the whole filter
* ------------------------------------------------------------------
* rejection.sp  CMRR and PSRR at 1 MHz and 10 MHz, from the operating point
* ------------------------------------------------------------------
* Three AC runs from one operating point, each with one source of 1 V:
*   dm   the differential source (the reference gain A_dm),
*   cm   the source's common mode Vcm, both halves alike (A_cm->dm),
*   vdd  the supply source Vsup, ahead of its 1 Ohm and 10 nH (A_vdd->dm,
*        and A_vdd->cm to the output common mode).
* CMRR = |A_dm| / |A_cm->dm| and PSRR = |A_dm| / |A_vdd->dm|, in dB. The pin
* sources (mode, trim) stay quiet. On a symmetric netlist A_cm->dm is zero up
* to rounding, so every magnitude gains 1e-30 (a floor) before its
* logarithm: a zero reads -600 dB, never an error.

.include ../cells/jb_filter.spice
.include fixture.spice

.param wide=1 trim=8 tramp=1u
.param settled=1

* differential source, 1 V across the two halves in the dm run
Vsig s 0 dc 0 ac 1
Ehp sigp 0 s 0 0.5
Ehn sign 0 s 0 -0.5

Xdut inp inn outp outn mode t0 t1 t2 t3 vdda 0 jb_filter

.control
* the supply current at the operating point (a dead bias reads near zero); the
* AC runs' source currents are AC solutions, so it takes its own op
op
let idd_ma = -i(vsup) * 1e3
print idd_ma

* dm: the reference. Each run is 1 MHz and 10 MHz alone (in ngspice-45,
* ac lin 2 gives one point); each solves the operating point again.
ac dec 1 1meg 10meg
let a_dm = mag((v(outp) - v(outn)) / (v(sp) - v(sn)))
set dm = $curplot

* cm: both halves from Vcm
alter @vsig[acmag] = 0
alter @vcm[acmag] = 1
ac dec 1 1meg 10meg
let a_cmdm = mag(v(outp) - v(outn))
set cm = $curplot

* vdd: the supply source alone
alter @vcm[acmag] = 0
alter @vsup[acmag] = 1
ac dec 1 1meg 10meg
let a_vdddm = mag(v(outp) - v(outn))
let a_vddcm = mag((v(outp) + v(outn)) / 2)

* figures, in the last run's plot: index 0 is 1 MHz, 1 is 10 MHz
let dm_1mhz_db = 20 * log10({$dm}.a_dm[0] + 1e-30)
let dm_10mhz_db = 20 * log10({$dm}.a_dm[1] + 1e-30)
let cm_dm_1mhz_db = 20 * log10({$cm}.a_cmdm[0] + 1e-30)
let cm_dm_10mhz_db = 20 * log10({$cm}.a_cmdm[1] + 1e-30)
let vdd_dm_1mhz_db = 20 * log10(a_vdddm[0] + 1e-30)
let vdd_dm_10mhz_db = 20 * log10(a_vdddm[1] + 1e-30)
let psr_cm_1mhz_db = 20 * log10(a_vddcm[0] + 1e-30)
let psr_cm_10mhz_db = 20 * log10(a_vddcm[1] + 1e-30)
let cmrr_1mhz_db = dm_1mhz_db - cm_dm_1mhz_db
let cmrr_10mhz_db = dm_10mhz_db - cm_dm_10mhz_db
let psrr_1mhz_db = dm_1mhz_db - vdd_dm_1mhz_db
let psrr_10mhz_db = dm_10mhz_db - vdd_dm_10mhz_db
print dm_1mhz_db dm_10mhz_db cm_dm_1mhz_db cm_dm_10mhz_db cmrr_1mhz_db cmrr_10mhz_db
print vdd_dm_1mhz_db vdd_dm_10mhz_db psrr_1mhz_db psrr_10mhz_db psr_cm_1mhz_db psr_cm_10mhz_db
.endc
.end
