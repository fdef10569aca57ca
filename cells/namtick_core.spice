* Namtick core: the analog blocks joined with the integrator capacitor

.subckt namtick_core vdda vddd vss trim0 trim1 trim2 code0 code1 code2 code3 code4 code5 code6
+ clk_out ready_iso

xbias  vdda vss ib_ota ready readyb namtick_bias
xvref  vdda vss trim0 trim1 trim2 release releaseb vref vpre_a vpre_c namtick_vref
xconv  vdda vss vf phi1 phi1b phi2 phi2b code0 code1 code2 code3 code4 code5 code6
+      release releaseb vc vpre_a vpre_c namtick_converter
xota   vdda vss vref vf vc ib_ota release releaseb namtick_ota
xvco   vdda vss vc samp sampb clk clk_out namtick_vco
xclock vdda vss clk phi1 phi1b phi2 phi2b samp sampb namtick_clockgen

xint   vf vc vss namtick_integrator

* Preset release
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
xcg rg vdda sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.6 pF, 90 to 120 nA on a 10 us ramp
xmgd rg rg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ takes what the leak leaves
xmgr dl rg vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ ten times xmgd, outpulls the charging copy on a fast ramp
* The leak empties rg within about a microsecond once the ramp ends, where the diode alone would
* leave a subthreshold tail of several microseconds at ss_cold.
xml1 ln1 ib_ota vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the same copy
xml2 ln2 ib_ota ln1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml3 ln3 ib_ota ln2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml4 ln ib_ota ln3 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmln ln ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlk1 rg ln lk vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series, half the copy
xmlk2 lk ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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

* Wire estimates
cwvc vc vss 50f
cwclk clk vss 20f
cwphi1 phi1 vss 10f
cwphi2 phi2 vss 10f

.ends namtick_core
