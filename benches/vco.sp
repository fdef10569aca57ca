namtick VCO tuning curve

* vc staircase, 8 levels from 0.25 V to vdd-0.3 V, the upper three long enough for the floor frequency
.param dvc='(vdd-0.55)/7'

* supplies, ramped so that the ring starts as on the chip
vvco vdda 0 pwl(0 0 100n {vdd})
vcg vddcg 0 pwl(0 0 100n {vdd})

* controls through source impedance
vvc vcs 0 pwl(0 0.25
+ 1.2u 0.25 1.22u {0.25+1*dvc}
+ 2.2u {0.25+1*dvc} 2.22u {0.25+2*dvc}
+ 3.2u {0.25+2*dvc} 3.22u {0.25+3*dvc}
+ 4.2u {0.25+3*dvc} 4.22u {0.25+4*dvc}
+ 5.2u {0.25+4*dvc} 5.22u {0.25+5*dvc}
+ 7.7u {0.25+5*dvc} 7.72u {0.25+6*dvc}
+ 10.2u {0.25+6*dvc} 10.22u {vdd-0.3})
rvc vcs vc 5k
vsamp samps 0 pwl(0 0 100n {vdd})
rsamp samps samp 1k
vsampb sampbs 0 0
rsampb sampbs sampb 1k

xvco vdda 0 vc samp sampb clk clk_out namtick_vco
cout clk_out 0 100f

* clock generator as the clk load, phases on estimated switch gates
xcg vddcg 0 clk phi1 phi1b phi2 phi2b cgsamp cgsampb namtick_clockgen
cphi1 phi1 0 40f
cphi1b phi1b 0 40f
cphi2 phi2 0 40f
cphi2b phi2b 0 40f
csamp cgsamp 0 5f
csampb cgsampb 0 5f

.options reltol=1e-4
.tran 0.1n 12.7u 0 0.5n

.control
set num_threads=1
set filetype=binary
save v(vdda) v(vcs) v(vc) v(clk_out) i(vvco)
run
write vco.raw v(vdda) v(vcs) v(vc) v(clk_out) i(vvco)
.endc

.end
