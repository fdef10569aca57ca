* Namtick integrator network: C_INT with its zero resistor R_z

.subckt namtick_integrator vf vc cz vss

* C_INT, 20 pF from four 50 x 50 um cap_mim_m3_1
* With |K_VCO| near 39 MHz/V and the sampled VCO input, 10 pF rang as a limit cycle at tt, and
* 17 pF overshot start-up by 3.8% at ss_cold. 25 pF left the ss_cold start-up tail too slow for 30 us.
* The bottom plates sit on vc, where the OTA output absorbs their substrate capacitance.
xci1 cz vc sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xci2 cz vc sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xci3 cz vc sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xci4 cz vc sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* R_z, 45 kOhm res_high_po, a zero near the V_A pole
xrz vf cz vss sky130_fd_pr__res_high_po w=1 l=137.2

* Wire estimate
cwcz cz vss 10f

.ends namtick_integrator
