* Namtick power-up sequence: presets, release timer and the ready crossing

.subckt namtick_startup vdda vddd vss ib_ota ready readyb release releaseb vpre_a vpre_c ready_iso

* vc preset, a replica of the VCO's V-to-I, on until release
* Eight copies of the VCO's pfet and resistor carry the current that rpx draws from vpre_c, so
* vpre_c follows the VCO's threshold, resistor and supply. It puts the VCO about 15 to 25% slow at
* tt and ff_hot and about 45% slow at ss_cold, where the ring needs more current for the same
* frequency. The copies keep the source resistance near 12 kOhm against the OTA output.
xrpd vdda ps vss sky130_fd_pr__res_high_po w=0.35 l=12.5 $ an eighth of the VCO's 93 kOhm
xrv0  vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 units of the VCO's V-to-I pfet
xrv1  vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv2  vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv3  vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv4  vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv5  vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv6  vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv7  vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv8  vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv9  vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv10 vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv11 vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv12 vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv13 vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv14 vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv15 vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv16 vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv17 vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv18 vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv19 vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv20 vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv21 vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv22 vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv23 vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv24 vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv25 vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv26 vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv27 vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv28 vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv29 vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv30 vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv31 vpre_c vpre_c ps ps sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpx vpre_c pcn vss sky130_fd_pr__res_high_po w=0.35 l=118 $ 110 kOhm, sets how far below lock the preset lies
xpcs pcn releaseb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1% of rpx

* C_H preset, its own divider, on until release
* A tap of the string would carry the preset's charging current through the string and lift V_REF
* before ready. 3 of 21 units give 0.143 vdda, the hold node near its lock value, through 7.7 kOhm.
* Both ends are switched, so vpre_a keeps its level through the release edge and then floats
* between the off preset switches rather than being pulled to a rail while they open.
xpat pat release vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so its resistance stays small against the 54 kOhm top
xrat1 pat na1 vss sky130_fd_pr__res_high_po w=1 l=54.2 $ six units
xrat2 na1 na2 vss sky130_fd_pr__res_high_po w=1 l=54.2
xrat3 na2 vpre_a vss sky130_fd_pr__res_high_po w=1 l=54.2
xrab vpre_a nab vss sky130_fd_pr__res_high_po w=1 l=26.52 $ three units
xnab nab releaseb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries 25 uA at a small fraction of the 9 kOhm bottom

* Release timer
* The OTA is biased from ready, but its clamps and both presets let go only once a copy of the
* OTA bias has charged cdl to the first stage's threshold, about 5.5 us after ready or 2.5 to 4 us
* after the end of a fast supply ramp, whichever is later. While vdda rises, xcg drives more current into rg
* than the leak takes, and xmgr, ten times the diode xmgd, holds cdl empty.
* The wait matters because the ramp drives current through C_INT into V_F, and R_z with R1 || R2
* takes about 2 us to let it die away. An OTA released earlier integrates it as a frequency error.
xmd1 dl1 ib_ota vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four OTA bias units in series, about 0.1 uA
xmd2 dl2 ib_ota dl1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd3 dl3 ib_ota dl2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4 dl ib_ota dl3 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcdl dl vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 0.35 pF, sets the delay
xmdr dl readyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties cdl whenever ready is low

* ramp detector
* It holds cdl empty only while vdda rises faster than about 0.1 V/us. On a 20 us ramp release
* comes before the ramp has ended, so the wake ramp of vdda is bounded at 10 us and the power-on
* ramp at 2 ms, where the search's own wait covers the rest of the ramp.
xcg rg vdda sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.6 pF, 90 to 120 nA on a 10 us ramp
xmgd rg rg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ takes what the leak leaves
xmgr gr rg vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ ten times xmgd, outpulls the charging copy on a fast ramp
* The leak empties rg within about a microsecond once the ramp ends, where the diode alone would
* leave a subthreshold tail of several microseconds at ss_cold.
xml1 ln1 ib_ota vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the same copy
xml2 ln2 ib_ota ln1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml3 ln3 ib_ota ln2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml4 ln ib_ota ln3 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmln ln ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlk1 rg ln lk vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series, half the copy
xmlk2 lk ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch
* Once release is high, only ready falling may empty cdl. Without it a supply step after lock
* couples through xcg into rg and xmgr pulls on cdl, and since the charging copy raises cdl by
* only 0.29 V/us, a fast rising step leaves cdl about 0.4 V behind vdda.
xmgl dl releaseb gr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, drops millivolts at the mirror's 1 uA
xmdk dl releaseb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds cdl at vdda, weak against xmdr

* The first stage trips near vdda minus a regular pfet threshold, which is far higher at ff_hot than
* at ss_cold. That stretches the delay at the corner where ready comes early in the ramp.
xdp1 dlb dl vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong against xdn1
xdn1 dlb dl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the threshold and the crowbar current
xdp2 release dlb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ each output drives about 50 fF of switch gates
xdn2 release dlb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp3 releaseb release vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn3 releaseb release vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready into the always-on domain
* The keeper holds the input low while vdda is off, so the vddd inverter never floats. Its gate is
* the inverted flag, so it is off while ready is high, and the bias only fights it until ready
* crosses the inverter's threshold.
xnk ready readyn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi1 readyn ready vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni1 readyn ready vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi2 ready_iso readyn vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni2 ready_iso readyn vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends namtick_startup
