* ------------------------------------------------------------------
* jb_otacm.spice  OTA with its common-mode loop
* ------------------------------------------------------------------
* Hand-written. OTA drains (oxp oxn) and sense taps (senp senn) are separate
* ports: the level above joins them, or puts a loop-gain probe between them.

.subckt jb_otacm inp inn oxp oxn senp senn vcm ib1 ib2 ib3 ibc vdd vss
XOTA  inp inn oxp oxn cmc ib1 ib2 ib3 vdd vss  jb_ota
XCMFB senp senn vcm cmc ibc vdd vss            jb_cmfb
.ends jb_otacm
