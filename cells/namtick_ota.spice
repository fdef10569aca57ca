* namtick_ota: two-stage Miller OTA, PMOS input, for the FLL integrator

.subckt namtick_ota vdda vss inp inn out ib ready readyb

* bias diode and tail, unit pfet_01v8_lvt w=4 l=2 at 0.5 uA
xmb1 ib ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 2 units take 1 uA from the bias
xmb2 ib ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode
xmt1 tail ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail, 4 units for 2 uA
xmt2 tail ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail
xmt3 tail ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail
xmt4 tail ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail

* input pair, two units a side
* The kit gives pfet_01v8_lvt a threshold spread of 10.9 mV um, so 600 um2 a side leaves about
* 0.63 mV across the pair. More area is held back by V_REF. Each gate couples its input to vdda
* or the tail, and V_REF recovers from the supply ramp only through the tap string's 215 kOhm.
* With 900 um2 a side the supply bench read 3.2 %/V at ss_cold, because V_REF was still settling
* from its 1 us ramp.
* The bulk is on vdda. Its body effect lifts the tail, which keeps the pair saturated above the
* mirror at ff, 85 C and 1.5 V, and the gate then couples V_F to vdda rather than to V_REF.
xmi1a d1 inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ w/l 1.3 a unit, moderate inversion at 0.5 uA, l 15 raises the tail
xmi1b d1 inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmi2a d2 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmi2b d2 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror load, two nfet_01v8_lvt w=6 l=20 in series a side
* In strong inversion the mirror's share of the offset depends on its length only, about 0.2 mV
* at 40 um. lvt keeps d1 low enough for the pair at ff, 85 C and 1.5 V, and a longer stack would
* add gate capacitance on d1 and a pole near the loop's crossover.
xmm1a d1 d1 m1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ w/l 0.15 a side, about 0.2 V of overdrive
xmm1b m1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmm2a d2 d1 m2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmm2b m2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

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
* R_c of 150 k puts the zero near 600 kHz, just above the integrator's crossover, and wins back
* the margin that the pair's gate capacitance on V_F takes.
xcc cm d2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xrc out cm vss sky130_fd_pr__res_high_po w=1 l=400 $ about 150 k

* clamps while ready is low
* The first stage runs from the bias before ready, with d2 held at d1. The load and the sink are
* cut off in series, so their gates keep the quiescent levels and out draws only leakage from the
* vc preset. At ready both paths close together at 6 uA and the OTA leaves its balance point.
xsl ld readyb out vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load switch, 10 mV drop at 6 uA
xss os ready vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink switch
xsd d2 readyb d1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, so it still conducts with vdda at 1.5 V and ss_cold

.ends namtick_ota
