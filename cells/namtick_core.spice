* Namtick core: the analog blocks joined with the integrator capacitor

.subckt namtick_core vdda vddd vss trim0 trim1 trim2 code0 code1 code2 code3 code4 code5 code6
+ clk_out ready_iso

xbias  vdda vss ib_ota ready readyb namtick_bias
xstart vdda vddd vss ib_ota ready readyb release releaseb vpre_a vpre_c vc cz vref ready_iso
+      namtick_startup
xvref  vdda vss trim0 trim1 trim2 vref namtick_vref
xconv  vdda vss vf phi1 phi1b phi2 phi2b code0 code1 code2 code3 code4 code5 code6
+      release releaseb vc vpre_a vpre_c namtick_converter
xota   vdda vss vref vf vc ib_ota release releaseb namtick_ota
xvco   vdda vss vc samp sampb clk clk_out namtick_vco
xclock vdda vss clk phi1 phi1b phi2 phi2b samp sampb namtick_clockgen

xint   vf vc cz vss namtick_integrator

* Wire estimates
cwvc vc vss 50f
cwclk clk vss 20f
cwphi1 phi1 vss 10f
cwphi2 phi2 vss 10f

.ends namtick_core
