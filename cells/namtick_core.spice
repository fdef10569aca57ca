* Namtick core: the analog blocks joined with the integrator capacitor

.subckt namtick_core vdda vddd vss trim0 trim1 trim2 code0 code1 code2 code3 code4 code5 code6
+ clk_out ready_iso

xbias  vdda vss ib_ota ready readyb namtick_bias
xvref  vdda vss trim0 trim1 trim2 ready readyb vref vpre_a vpre_c namtick_vref
xconv  vdda vss vf phi1 phi1b phi2 phi2b code0 code1 code2 code3 code4 code5 code6
+      ready readyb vc vpre_a vpre_c namtick_converter
xota   vdda vss vref vf vc ib_ota ready readyb namtick_ota
xvco   vdda vss vc samp sampb clk clk_out namtick_vco
xclock vdda vss clk phi1 phi1b phi2 phi2b samp sampb namtick_clockgen

xint   vf vc vss namtick_integrator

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
