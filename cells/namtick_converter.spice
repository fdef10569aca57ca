* Namtick R-R-C frequency-to-voltage converter

* Unit groups of the capacitor arrays
* Every capacitor is the same 8 x 8 um cap_mim_m3_1 cell (133 fF), so the edge term dw cancels in
* every ratio. The top plate (c0) faces the switch, the bottom plate sits on vss.
.subckt namtick_converter_mim4 top vss
xu1 top vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xu2 top vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xu3 top vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xu4 top vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends namtick_converter_mim4

.subckt namtick_converter_mim16 top vss
xq1 top vss namtick_converter_mim4
xq2 top vss namtick_converter_mim4
xq3 top vss namtick_converter_mim4
xq4 top vss namtick_converter_mim4
.ends namtick_converter_mim16

.subckt namtick_converter vdda vss vf phi1 phi1b phi2 phi2b code0 code1 code2 code3 code4 code5 code6
+ ready readyb vc vpre_a vpre_c

* R1, ten res_high_po segments of 17.6 kOhm (176 kOhm)
* w = 1.41 um, a width that the kit's layout generator draws.
* R2 is 0.282 R1, which puts the null of the first-order temperature coefficient near k = 0.51
* (505 ppm/C for these segments, whose heads carry none, against 892 ppm/C for res_generic_po).
* R_eq = k R1 - R2 is then 40.6 kOhm at tt. With the charge sharing of C_H and C_R the
* switched capacitor draws 13% less than f C_R V_A.
* The null moves to higher k at res high and lower k at res low, so the tap in use is 4 at
* ss_cold, 2 at tt and 1 at ff_hot, and R_eq moves about 3.3% a tap. Both resistors are scaled
* together, which keeps the null, so that 16 MHz lies about 3.6% inside the locked range at
* both ends: code 0 at ss_cold and code 127 at ff_hot, each at its own tap.
xr1a vdda r1n1 vss sky130_fd_pr__res_high_po_1p41 l=75.17
xr1b r1n1 r1n2 vss sky130_fd_pr__res_high_po_1p41 l=75.17
xr1c r1n2 r1n3 vss sky130_fd_pr__res_high_po_1p41 l=75.17
xr1d r1n3 r1n4 vss sky130_fd_pr__res_high_po_1p41 l=75.17
xr1e r1n4 r1n5 vss sky130_fd_pr__res_high_po_1p41 l=75.17
xr1f r1n5 r1n6 vss sky130_fd_pr__res_high_po_1p41 l=75.17
xr1g r1n6 r1n7 vss sky130_fd_pr__res_high_po_1p41 l=75.17
xr1h r1n7 r1n8 vss sky130_fd_pr__res_high_po_1p41 l=75.17
xr1i r1n8 r1n9 vss sky130_fd_pr__res_high_po_1p41 l=75.17
xr1j r1n9 vf   vss sky130_fd_pr__res_high_po_1p41 l=75.17

* R2, ten res_generic_po segments of 4.96 kOhm (49.6 kOhm)
xr2a vf   r2n1 sky130_fd_pr__res_generic_po w=1 l=97.19
xr2b r2n1 r2n2 sky130_fd_pr__res_generic_po w=1 l=97.19
xr2c r2n2 r2n3 sky130_fd_pr__res_generic_po w=1 l=97.19
xr2d r2n3 r2n4 sky130_fd_pr__res_generic_po w=1 l=97.19
xr2e r2n4 r2n5 sky130_fd_pr__res_generic_po w=1 l=97.19
xr2f r2n5 r2n6 sky130_fd_pr__res_generic_po w=1 l=97.19
xr2g r2n6 r2n7 sky130_fd_pr__res_generic_po w=1 l=97.19
xr2h r2n7 r2n8 sky130_fd_pr__res_generic_po w=1 l=97.19
xr2i r2n8 r2n9 sky130_fd_pr__res_generic_po w=1 l=97.19
xr2j r2n9 va   sky130_fd_pr__res_generic_po w=1 l=97.19

* SC switches
* 4/0.15 keeps R times the largest C_R (36 pF) near 10 ns against a 7-cycle phase of 440 ns.
* The node stays below 0.4 V, so the NMOS carries the charge and the PMOS matches its injection.
xn1 va phi1  cr vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 va phi1b cr vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 cr phi2  vss vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 cr phi2b vss vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* C_R, fixed part C_0 of 132 units
* The drawn array adds about 12 units of wiring to the fixed part, so the effective C_0 is
* 144 units and the extracted step from code 0 to 1 is 0.68% at tt.
xr0a cr vss namtick_converter_mim16
xr0b cr vss namtick_converter_mim16
xr0c cr vss namtick_converter_mim16
xr0d cr vss namtick_converter_mim16
xr0e cr vss namtick_converter_mim16
xr0f cr vss namtick_converter_mim16
xr0g cr vss namtick_converter_mim16
xr0h cr vss namtick_converter_mim16
xr0i cr vss namtick_converter_mim4

* C_R code bits, 1 to 64 units
* Switch widths follow the bit above 8 units so that every bit settles alike. The node is near
* 0.3 V, so an NMOS alone switches it.
xcr0  crb0 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcr1a crb1 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcr1b crb1 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcr2  crb2 vss namtick_converter_mim4
xcr3a crb3 vss namtick_converter_mim4
xcr3b crb3 vss namtick_converter_mim4
xcr4  crb4 vss namtick_converter_mim16
xcr5a crb5 vss namtick_converter_mim16
xcr5b crb5 vss namtick_converter_mim16
xcr6a crb6 vss namtick_converter_mim16
xcr6b crb6 vss namtick_converter_mim16
xcr6c crb6 vss namtick_converter_mim16
xcr6d crb6 vss namtick_converter_mim16
xsr0 crb0 code0 cr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr1 crb1 code1 cr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr2 crb2 code2 cr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr3 crb3 code3 cr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr4 crb4 code4 cr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsr5 crb5 code5 cr vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsr6 crb6 code6 cr vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* C_H, an exact copy of C_R switched by the same bits
* Charge sharing with C_R then moves R_eq by the same share at every code, so the array
* keeps its binary steps.
xh0a va vss namtick_converter_mim16
xh0b va vss namtick_converter_mim16
xh0c va vss namtick_converter_mim16
xh0d va vss namtick_converter_mim16
xh0e va vss namtick_converter_mim16
xh0f va vss namtick_converter_mim16
xh0g va vss namtick_converter_mim16
xh0h va vss namtick_converter_mim16
xh0i va vss namtick_converter_mim4

xch0  chb0 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xch1a chb1 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xch1b chb1 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xch2  chb2 vss namtick_converter_mim4
xch3a chb3 vss namtick_converter_mim4
xch3b chb3 vss namtick_converter_mim4
xch4  chb4 vss namtick_converter_mim16
xch5a chb5 vss namtick_converter_mim16
xch5b chb5 vss namtick_converter_mim16
xch6a chb6 vss namtick_converter_mim16
xch6b chb6 vss namtick_converter_mim16
xch6c chb6 vss namtick_converter_mim16
xch6d chb6 vss namtick_converter_mim16
xsh0 chb0 code0 va vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsh1 chb1 code1 va vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsh2 chb2 code2 va vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsh3 chb3 code3 va vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsh4 chb4 code4 va vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsh5 chb5 code5 va vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsh6 chb6 code6 va vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* Hold bits preset with va
* An off bit floats at the voltage it last had, and a bit that was never on would first join va
* from zero and pull V_A down by up to a third. Every bit starts at the va preset instead.
xph0 chb0 readyb vpre_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph1 chb1 readyb vpre_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph2 chb2 readyb vpre_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph3 chb3 readyb vpre_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph4 chb4 readyb vpre_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph5 chb5 readyb vpre_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph6 chb6 readyb vpre_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Start-up presets, held until the bias is ready
* C_H is preset near its lock voltage (0.14 vdda) rather than emptied, so the loop starts near
* balance and the integrator does not wind up while the ring comes up.
xna va    readyb vpre_a vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa va    ready  vpre_a vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc vc    readyb vpre_c vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds vc against the OTA before ready
xpc vc    ready  vpre_c vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends namtick_converter
