# jacbiquad design review guards

The plan was reviewed before any circuit was drawn, and eleven faults were found (DR1 to DR11). The
table below names, for each, the run or test of this project that guards it and its status on the
schematic. "Met" means the guard ran in the sign-off configuration and its figure is within the
limit at the corners that the rows name. Figures are quoted in the README with the run that made them.

| id | fault found in the plan | guard in this project | status |
|---|---|---|---|
| DR1 | First-stage pole not dominant, zero far above the UGF, about 20 deg of PM | `ota` bench: rows pm_dm, ota_gain; planted fault `feedforward_mirror_swapped` aimed at pm_dm | met at tt, ss, ff, both modes, codes 0, 8, 15; the fault is caught by pm_dm |
| DR2 | CM probe that opens only the outer path of the CM loop | separate `ox*`/`o*` ports in `jb_otacm` and `jb_core`; project row cm_loop_gain (CM loop gain at 10 kHz above 20 dB) | met |
| DR3 | UGF read inside the closed filter | `ota` part (a): open loop into a copy of each OTA's load, DC held by a 1 GH / 1 F fixture; the DM loop crossover by Tian's probe is printed beside it (fc_dm_mhz) as the cross-check | met for gain; UGF missed at ss (pending, see README) |
| DR4 | Narrow mode collapses a direct output device | no direct device: three drains per output; pm_dm, pm_cm, hd3 rows at wide = 0; `ota` prints the headroom margin in both modes | met |
| DR5 | ngspice `fourier` aliases 100 MHz onto the Nyquist bin | product integrals over whole periods at 50 ps steps (`jbmeas.tone`), shared by `func` and `hd3`; test case `tests/cases/two_tones.sp`, two unequal tones in both orders | met; test passes |
| DR6 | Input stack does not fit 1.62 V at ss | n-well of the feedforward pair biased 0.27 V below its source inside `jb_ota`; `ota` prints vdsat_margin_mv, the least Vds - Vdsat of the closed filter's OTA and CMFB devices at rest, at every corner and mode | printed; the swing case is in `hd3` |
| DR7 | Bulk-tied switches barely conduct at the virtual ground at ss | lvt NMOS in an isolated p-well, body on the virtual-ground side; `trim` prints each switch's R_on (1/gds) at code 15, narrow | printed; R_on over budget at ss, 100 C, 1.62 V (a crossing, listed open) |
| DR8 | Trim window not centred on the real RC spread | R chosen so tt lands on code 7; `trim` prints the code per mode and flags codes 0 and 15 (`code_*_at_end`) | met at tt, ss, ff; the crossings of passives against temperature need end codes (open) |
| DR9 | PM judged only at the corner's best code | `ota` runs codes 0, 8 and 15 in both modes, each OTA, every value judged | met for PM |
| DR10 | Output-stage gain impossible with 1:1 mirrors at the power budget | high-gain first stage, mirror ratio 3; rows ota_gain and power | met |
| DR11 | Unequal loads of the two OTAs | `ota` prints each OTA's figures apart (ota1_*, ota2_*) | printed |
