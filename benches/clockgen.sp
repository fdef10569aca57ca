namtick clock generator phases

* First plateau at vc = 0.25 V, the fastest VCO, for the timing margins. The second plateau
* puts the VCO near 16 MHz at the three sign-off corners (tt 1.11 V, ss_cold 0.43 V,
* ff_hot 1.45 V from the VCO bench) for the current.
.param vcfix='1.11+2.27*(vdd-1.8)'
.param tfast=2u

vvco vdda 0 pwl(0 0 100n {vdd})
vcg vddcg 0 pwl(0 0 100n {vdd})
vvc vcs 0 pwl(0 0.25 {tfast} 0.25 {tfast+20n} {vcfix})
rvc vcs vc 5k

xvco vdda 0 vc samp sampb clk clk_out namtick_vco
cout clk_out 0 100f
xcg vddcg 0 clk phi1 phi1b phi2 phi2b samp sampb namtick_clockgen

* converter switch gates and wire
cphi1 phi1 0 40f
cphi1b phi1b 0 40f
cphi2 phi2 0 40f
cphi2b phi2b 0 40f
csamp samp 0 5f
csampb sampb 0 5f

.options reltol=1e-4
.tran 0.1n {tfast+3.6u} 0 0.5n

.control
set num_threads=1
set filetype=binary
save v(vddcg) v(vcs) v(clk) v(phi1) v(phi1b) v(phi2) v(phi2b) v(samp) v(sampb) i(vcg)
run
write clockgen.raw v(vddcg) v(vcs) v(clk) v(phi1) v(phi1b) v(phi2) v(phi2b) v(samp) v(sampb) i(vcg)
.endc

.end
