* Namtick integrator network: C_INT with its zero resistor R_z

.subckt namtick_integrator vf vc vss

* C_INT, 25 pF from four 55.9 x 55.9 um cap_mim_m3_1
* With |K_VCO| near 39 MHz/V and the sampled VCO input, 10 pF rang as a limit cycle at tt.
* 25 pF keeps the loop crossover below the delay of the switched capacitor and the sample.
* The bottom plates sit on vc, where the OTA output absorbs their substrate capacitance.
xci1 cz vc sky130_fd_pr__cap_mim_m3_1 w=55.9 l=55.9
xci2 cz vc sky130_fd_pr__cap_mim_m3_1 w=55.9 l=55.9
xci3 cz vc sky130_fd_pr__cap_mim_m3_1 w=55.9 l=55.9
xci4 cz vc sky130_fd_pr__cap_mim_m3_1 w=55.9 l=55.9

* R_z, 45 kOhm res_high_po, a zero near the V_A pole
xrz vf cz vss sky130_fd_pr__res_high_po w=1 l=137.2

* Wire estimate
cwcz cz vss 10f

.ends namtick_integrator
