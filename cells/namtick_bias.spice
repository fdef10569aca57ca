* namtick_bias: constant-gm bias with start-up and ready flag

.subckt namtick_bias vdda vss ib_ota ready readyb

* core loop
* PMOS are lvt because the regular pfet_01v8 needs about 1.2 V of gate drive at 1 uA.
xmn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, W/L 2 keeps Vgs near 0.6 V at ss_cold, l 4 for supply rejection
xmn2a pb nb ns vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4 units against R
xmn2b pb nb ns vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4
xmn2c pb nb ns vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4
xmn2d pb nb ns vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4
xmp3 pb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L 4 leaves M2 and R headroom at 1.5 V
xmp4 nb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 with xmp3

* gm-setting resistor, six 10 k segments
xrs1 ns r1 vss sky130_fd_pr__res_high_po w=1 l=30 $ 60 k sets 1 uA per branch at tt
xrs2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=30 $ segment
xrs3 r2 r3 vss sky130_fd_pr__res_high_po w=1 l=30 $ segment
xrs4 r3 r4 vss sky130_fd_pr__res_high_po w=1 l=30 $ segment
xrs5 r4 r5 vss sky130_fd_pr__res_high_po w=1 l=30 $ segment
xrs6 r5 vss vss sky130_fd_pr__res_high_po w=1 l=30 $ segment

* OTA bias sink
xmn5 ibsw nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy of xmn1, 1 uA into the OTA diode
* The OTA stays unbiased until ready, and the core's release lets go of its clamps and the presets
* only once a copy of this current has run long enough for the first stage to settle.
xmen ib_ota ready ibsw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
xms1a st vss sm vdda sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, two in series as l stops at 20
xms1b sm vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 0.1 uA
xms2 st nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sinks up to 1 uA, well above xms1
xms3 pb st nb vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick from pb into nb, Vgs < 0 once st is low

* ready detect
* The flag waits for a half-current copy to charge csn, so ready trails the start of the bias by about 0.4 us.
xmr1 sn pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half copy, 0.5 uA
xmr2 sn st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds sn empty while start-up is active
xcsn sn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF sets the delay

* supply qualifier
* sn follows vdda once charged, and sg trails it by one Vgs, so snr only falls once vdda exceeds
* two NMOS Vgs (about 1.2 V at tt). A slow ramp then cannot raise ready while the core lacks headroom.
xmq1 snr pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/8 copy, 0.12 uA pull-up
xmq2 snr sg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second Vgs of the threshold, many times xmq1
xmq3 sn sn sg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ level shift, lvt keeps ss_cold trip below 1.4 V
xmq4 sg nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/8 copy, 0.12 uA sink for the shift
xmq5 sg st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds sg low while start-up is active
xmq6 snr sn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds snr high while sn is low

* flag buffers
xmi2n ready snr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 60 fF
xmi2p ready snr vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives about 60 fF
xmi3n readyb ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 60 fF
xmi3p readyb ready vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives about 60 fF

.ends namtick_bias
