* Namtick V_REF tap string with trim mux

* One string: 295 units from vss to vdda, taps 0 to 7
* One unit is res_high_po w=8 l=8.06 (372 Ohm) and a segment is six units at l=54.85 (2.23 kOhm),
* so every piece has the same width, a segment's head share is near 2%, and x keeps no temperature
* coefficient. The segment is 0.65 um longer than at w = 1 because the head shrinks less than the
* body with width; this keeps x at every tap within 1e-5 of the w = 1 string from -40 to 85 C.
* 96 units below tap 0, one unit per tap step, 192 above tap 7 (19 uA at 1.8 V).
* The taps span k = 0.4824 to 0.5366, centred on the typical null (k = 0.509), so the slow corner
* uses tap 6, the typical tap 3 and the fast tap 3.

.subckt namtick_vref vdda vss trim0 trim1 trim2 vref

* One string of w = 8 from vdda to vss
* The OTA's input pair needs some 6000 um2 a side for an offset near 0.16 mV, and its gates couple
* V_REF to vdda. A string of w = 1 leaves 215 kOhm behind V_REF, which settles a 1 us supply ramp
* too slowly; w = 8 brings it near 27 kOhm with the mux, for 19 uA at 1.8 V. Eight parallel
* strings of w = 1 give the same area, current and tap ratios with eight times the devices.

* bottom 96 units
xrb1  vss    nb1    vss sky130_fd_pr__res_high_po w=8 l=54.85
xrb2  nb1    nb2    vss sky130_fd_pr__res_high_po w=8 l=54.85
xrb3  nb2    nb3    vss sky130_fd_pr__res_high_po w=8 l=54.85
xrb4  nb3    nb4    vss sky130_fd_pr__res_high_po w=8 l=54.85
xrb5  nb4    nb5    vss sky130_fd_pr__res_high_po w=8 l=54.85
xrb6  nb5    nb6    vss sky130_fd_pr__res_high_po w=8 l=54.85
xrb7  nb6    nb7    vss sky130_fd_pr__res_high_po w=8 l=54.85
xrb8  nb7    nb8    vss sky130_fd_pr__res_high_po w=8 l=54.85
xrb9  nb8    nb9    vss sky130_fd_pr__res_high_po w=8 l=54.85
xrb10 nb9    nb10   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrb11 nb10   nb11   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrb12 nb11   nb12   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrb13 nb12   nb13   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrb14 nb13   nb14   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrb15 nb14   nb15   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrb16 nb15   tap0   vss sky130_fd_pr__res_high_po w=8 l=54.85

* tap steps, one unit each (1.5% of k = x/(1-x) per step)
xrs1 tap0 tap1 vss sky130_fd_pr__res_high_po w=8 l=8.06
xrs2 tap1 tap2 vss sky130_fd_pr__res_high_po w=8 l=8.06
xrs3 tap2 tap3 vss sky130_fd_pr__res_high_po w=8 l=8.06
xrs4 tap3 tap4 vss sky130_fd_pr__res_high_po w=8 l=8.06
xrs5 tap4 tap5 vss sky130_fd_pr__res_high_po w=8 l=8.06
xrs6 tap5 tap6 vss sky130_fd_pr__res_high_po w=8 l=8.06
xrs7 tap6 tap7 vss sky130_fd_pr__res_high_po w=8 l=8.06

* top 192 units
xrt1  tap7   nt1    vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt2  nt1    nt2    vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt3  nt2    nt3    vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt4  nt3    nt4    vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt5  nt4    nt5    vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt6  nt5    nt6    vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt7  nt6    nt7    vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt8  nt7    nt8    vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt9  nt8    nt9    vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt10 nt9    nt10   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt11 nt10   nt11   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt12 nt11   nt12   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt13 nt12   nt13   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt14 nt13   nt14   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt15 nt14   nt15   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt16 nt15   nt16   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt17 nt16   nt17   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt18 nt17   nt18   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt19 nt18   nt19   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt20 nt19   nt20   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt21 nt20   nt21   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt22 nt21   nt22   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt23 nt22   nt23   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt24 nt23   nt24   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt25 nt24   nt25   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt26 nt25   nt26   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt27 nt26   nt27   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt28 nt27   nt28   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt29 nt28   nt29   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt30 nt29   nt30   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt31 nt30   nt31   vss sky130_fd_pr__res_high_po w=8 l=54.85
xrt32 nt31   vdda   vss sky130_fd_pr__res_high_po w=8 l=54.85

* Trim complements, minimum inverters (static pins)
xpi0 trim0b trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni0 trim0b trim0 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi1 trim1b trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni1 trim1b trim1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi2 trim2b trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni2 trim2b trim2 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Mux tree, trim0 level
* The taps sit near 0.6 V and carry no DC current. w = 2 keeps the three gates in series near
* 2 kOhm behind V_REF, beside the string's 25 kOhm.
xn00 tap0 trim0b m01 vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp00 tap0 trim0  m01 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn01 tap1 trim0  m01 vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp01 tap1 trim0b m01 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn02 tap2 trim0b m23 vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp02 tap2 trim0  m23 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn03 tap3 trim0  m23 vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp03 tap3 trim0b m23 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn04 tap4 trim0b m45 vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp04 tap4 trim0  m45 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn05 tap5 trim0  m45 vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp05 tap5 trim0b m45 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn06 tap6 trim0b m67 vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp06 tap6 trim0  m67 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn07 tap7 trim0  m67 vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp07 tap7 trim0b m67 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim1 level
xn10 m01 trim1b m03 vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp10 m01 trim1  m03 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn11 m23 trim1  m03 vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp11 m23 trim1b m03 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn12 m45 trim1b m47 vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp12 m45 trim1  m47 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn13 m67 trim1  m47 vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp13 m67 trim1b m47 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim2 level
xn20 m03 trim2b vref vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp20 m03 trim2  vref vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn21 m47 trim2  vref vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp21 m47 trim2b vref vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends namtick_vref
