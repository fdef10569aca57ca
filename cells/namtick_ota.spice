* namtick_ota: two-stage Miller OTA, PMOS input, for the FLL integrator

.subckt namtick_ota vdda vss inp inn out ib ready readyb

* bias diode and current sources, unit pfet_01v8_lvt w=4 l=2 at 0.5 uA
xmb1 ib ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 2 units take 1 uA from the bias
xmb2 ib ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode
xmt1 tail ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail, 4 units for 2 uA
xmt2 tail ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail
xmt3 tail ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail
xmt4 tail ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail
xml1 out ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second-stage load, 6 units for 3 uA
xml2 out ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second-stage load
xml3 out ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second-stage load
xml4 out ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second-stage load
xml5 out ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second-stage load
xml6 out ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second-stage load

* input pair
* Bulk is tied to the tail (own n-well) to keep the 0.78 V common mode in range at ss_cold.
xmi1a d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ large area for offset, weak inversion
xmi1b d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second half of the pair device
xmi2a d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ large area for offset
xmi2b d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second half

* mirror load, unit nfet_01v8_lvt w=4 l=8 at 0.5 uA
* lvt keeps the input pair saturated at 0.42 V common mode at ff_hot.
xmm1a d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long l, low gm/Id against the pair for offset
xmm1b d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode side
xmm2a d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output side
xmm2b d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output side

* second stage, 6 units so that d2 sits at the diode voltage with 3 uA
xmo1 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3:1 to the mirror for zero systematic offset
xmo2 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmo3 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmo4 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmo5 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmo6 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit

* Miller compensation
xcc cm d2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, unity gain near 1 MHz
xrc out cm vss sky130_fd_pr__res_high_po w=1 l=60 $ about 20 k, moves the zero into the left half plane

.ends namtick_ota
