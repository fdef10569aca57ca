* namtick_ota: two-stage Miller OTA, PMOS input, for the FLL integrator

.subckt namtick_ota vdda vss inp inn out ib ready readyb

* bias diode and tail, unit pfet_01v8_lvt w=4 l=2 at 0.5 uA
xmb1 ib ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 2 units take 1 uA from the bias
xmb2 ib ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode
xmt1 tail ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail, 8 units for 4 uA
xmt2 tail ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3 tail ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4 tail ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt5 tail ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt6 tail ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt7 tail ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt8 tail ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, eight units a side
* The kit gives pfet_01v8_lvt a threshold spread of 10.9 mV um, so 6000 um2 a side leaves about
* 0.2 mV across the pair, against the 0.3 mV that the supply row allows under mismatch. Each gate
* couples its input to vdda, and V_REF recovers from a supply ramp through the w = 8 string's
* 27 kOhm. With 600 um2 a side (0.67 mV) 7 of 30 supply samples were over 1 %/V.
* The bulk is on vdda. Its body effect lifts the tail, which keeps the pair saturated above the
* mirror at ff, 85 C and 1.5 V, and the gate then couples V_F to vdda rather than to V_REF.
xmi1a d1 inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=15 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ w/l 3.3 a unit at 0.25 uA, moderate inversion; l 15 raises the tail
xmi1b d1 inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmi1c d1 inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmi1d d1 inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmi1e d1 inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmi1f d1 inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmi1g d1 inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmi1h d1 inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmi2a d2 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmi2b d2 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmi2c d2 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmi2d d2 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmi2e d2 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmi2f d2 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmi2g d2 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmi2h d2 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=15 ad=14.5 as=14.5 pd=100.58 ps=100.58

* mirror load, two nfet_01v8_lvt w=12 l=20 in series a side
* In strong inversion the mirror's share of the offset depends on its length only, about 0.15 mV
* at 40 um and this width. The current density is that of the w = 6 mirror at 1 uA, so d1 sits
* where the second-stage sink needs it, and lvt keeps d1 low enough for the pair at ff, 85 C and
* 1.5 V.
xmm1a d1 d1 m1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ w/l 0.3 a side at 2 uA, about 0.2 V of overdrive
xmm1b m1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmm2a d2 d1 m2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmm2b m2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58

* second stage, 6 uA each way
xml1 ld ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load, 12 units for 6 uA of pull-up
xml2 ld ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml3 ld ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml4 ld ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml5 ld ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml6 ld ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml7 ld ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml8 ld ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml9 ld ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml10 ld ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml11 ld ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml12 ld ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo out d2 os vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ width sets d2 at d1 with 6 uA at tt, short l keeps d2 light

* Miller compensation
* The pair's 4 uA and 6000 um2 move the first pole and put about 35 pF on V_F. 6 pF and 150 kOhm
* hold the integrator's margin at 78.5 deg at ff_hot (integrator bench), where 4.2 pF and
* 100 kOhm gave 50 deg.
xcc cm d2 sky130_fd_pr__cap_mim_m3_1 w=54 l=54 $ about 6 pF
xrc out cm vss sky130_fd_pr__res_high_po w=1 l=400 $ about 150 k

* clamps while ready is low
* The first stage runs from the bias before ready, with d2 held at d1. The load and the sink are
* cut off in series, so their gates keep the quiescent levels and out draws only leakage from the
* vc preset. At ready both paths close together at 6 uA and the OTA leaves its balance point.
xsl ld readyb out vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load switch, 10 mV drop at 6 uA
xss os ready vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink switch
xsd d2 readyb d1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, so it still conducts with vdda at 1.5 V and ss_cold

.ends namtick_ota
