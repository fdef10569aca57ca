* namtick_vco: current-starved three-stage ring, frequency falls as vc rises

.subckt namtick_vco vdda vss vc samp sampb clk clk_out

* sample and hold
xsn vc samp hold vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt so the gate still conducts at 1.5 V, -40 C
xsp vc sampb hold vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet width to balance charge injection
* Half-size dummies on the hold side, driven by the opposite phase, take back the channel
* charge and gate overlap that the switches dump on the hold as they open.
xdn hold sampb hold vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of xsn
xdp hold samp hold vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of xsp
* Hold capacitor on MIM rather than MOS, because a MOS gate would deplete at one end of the vc range.
* Top plate (c0) on hold, referred to vdda like the V-to-I source, so supply steps move both alike.
xch0 hold vdda sky130_fd_pr__cap_mim_m3_1 w=8 l=8                $ 10 units of 133 fF, 1.33 pF
xch1 hold vdda sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xch2 hold vdda sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xch3 hold vdda sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xch4 hold vdda sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xch5 hold vdda sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xch6 hold vdda sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xch7 hold vdda sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xch8 hold vdda sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xch9 hold vdda sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* V-to-I
xrdeg vdda vs vss sky130_fd_pr__res_high_po w=0.35 l=100         $ 93 kOhm, K_VCO follows R rather than the pfet
xmvi0 vbn hold vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ own well at the source, 16 um total for a low Vsg
xmvi1 vbn hold vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated units rather than one wide device
xmvi2 vbn hold vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvi3 vbn hold vs vs sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfl0 vfl vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ floor current of 0.25 uA (ss_cold) to 1 uA (ff_hot)
xmfl1 vbn vss vfl vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 20 um fails the ss model check, so two of 8 um
xmnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for mirror accuracy
xmnb vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the diode, pfet bias at half current
xmpd vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide and long pfet diode, low Vsg at 1.5 V

* ring
xp1s p1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ starving pfet, same as its diode
xp1 n1 n3 p1 vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long switches give the node capacitance
xn1 n1 n3 s1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet switch width for even edges
xn1s s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starving nfet, half of the diode
xp2s p2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 n2 n1 p2 vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 n2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2s s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3s p3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3 n3 n2 p3 vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 n3 n2 s3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3s s3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level restorer
xrp r1 n3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel limits crowbar current on the slow ring edge
xrn r1 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2 r2 r1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, sharpens the restored edge
xsn2 r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock to the clock generator
xcp clk r2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the clock generator input only
xcn clk r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clk_out driver
xop1 r3 r2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum predriver, fanout of about 3
xon1 r3 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xop2 clk_out r3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 fF pin load in about 1 ns
xon2 clk_out r3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends namtick_vco
