* Namtick power-up sequence: presets, release timer and the ready crossing

.subckt namtick_startup vdda vddd vss ib_ota ready readyb release releaseb vpre_a vpre_c vc cz vref
+ ready_iso

* vc preset, on until release
* The VCO locks with vc about a pfet threshold below vdda, so vpre_c is vdda less the drop of six
* lvt pfet diodes at 2 to 4.5 uA each. Without a resistor in series its slope against vdda is near
* one, which keeps the VCO below lock at 1.95 V as well as at 1.5 V. The diodes are stiff (about
* 1.5 kOhm), because C_INT draws a few microamps from vc while the supply ramps, and a 12 kOhm
* source let vc lag the ramp by 50 mV at ss, -40 C, 1.95 V, where the clock then ran 12% fast.
xrv0 vpre_c vpre_c vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ six units, sets the preset's drop
xrv1 vpre_c vpre_c vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv2 vpre_c vpre_c vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv3 vpre_c vpre_c vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv4 vpre_c vpre_c vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv5 vpre_c vpre_c vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpx vpre_c pcn vss sky130_fd_pr__res_high_po w=0.35 l=60 $ 56 kOhm, 12 to 27 uA until release
xpcs pcn releaseb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1% of rpx

* The converter's own preset switch is regular-Vt and nearly off at ss, -40 C, so this lvt pair
* carries C_INT's current during the ramp.
xvcn vc releaseb vpre_c vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvcp vc release vpre_c vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* C_INT's far plate at V_REF until release
* Otherwise the ramp charges C_INT through R_z and R1 || R2, and V_F still stood 14 mV above V_REF
* at release at ss, 85 C, 1.5 V, a time constant of about 4 us that the OTA then integrated as a
* frequency error. Through the string the charge is gone within about 2 us of the ramp's end.
xczn cz releaseb vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xczp cz release vref vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
* The OTA is biased from ready, but its clamps and every preset let go only once a copy of the
* OTA bias has charged cdl to the first stage's threshold, about 5.5 us after ready or 2.5 to 4 us
* after the end of a fast supply ramp, whichever is later. While vdda rises, xcg drives more current
* into rg than the leak takes, and xmgr, ten times the diode xmgd, holds cdl empty. The wait lets
* the OTA settle and V_REF and V_F recover from the ramp. With 0.2 pF for cdl the loop at ss_cold
* was let go 1.3 us sooner and overshot by 2.4% instead of 1.1%.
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
* While the supply rises the VCO's bias lags it and the ring runs up to 10% faster than at the
* same vc on a settled supply, so the detector also lifts vpre_c by about 30 mV until the ramp ends.
xmbn bn rg vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ as xmgr, about 1 uA on a 10 us ramp
xmbd bn bn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp vpre_c bn vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 24 times the diode into the preset's 1.5 kOhm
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
