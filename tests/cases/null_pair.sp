* Known resistor pair for the tap rule, with the converter's pins

* R1 170 kOhm at 500 ppm/C and R2 48 kOhm at 900 ppm/C, both linear, so
* k_null = (48k * 900u) / (170k * 500u) = 0.508235 exactly
.subckt known_pair vdda vss vf phi1 phi1b phi2 phi2b c0 c1 c2 c3 c4 c5 c6 ready readyb
+ vc vpre_a vpre_c
r1 vdda vf 170k tc1=500u
r2 vf va 48k tc1=900u
* both switch phases on
rsw va vss 1.5k
.ends known_pair

* The same pair with 2 uA drawn beside R1 from its supply pin
.subckt known_pair_loaded vdda vss vf phi1 phi1b phi2 phi2b c0 c1 c2 c3 c4 c5 c6 ready readyb
+ vc vpre_a vpre_c
r1 vdda vf 170k tc1=500u
r2 vf va 48k tc1=900u
rsw va vss 1.5k
iside vdda vss 2u
.ends known_pair_loaded

* Tap string stand-in: k = 0.4975 + 0.00787 tap, so the null lies 0.00287 above tap 1
* and 0.00500 below tap 2
.param kstep=0.00787
bvref vref 0 v = v(vdda) * (0.4975 + kstep * ((v(trim0) > 0.9) + 2 * (v(trim1) > 0.9)
+ + 4 * (v(trim2) > 0.9))) / (1 + 0.4975 + kstep * ((v(trim0) > 0.9) + 2 * (v(trim1) > 0.9)
+ + 4 * (v(trim2) > 0.9)))
rvref vref 0 1meg
