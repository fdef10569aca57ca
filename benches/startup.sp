Namtick start-up from a 10 us supply ramp at code 64

.include $ROOT/cells/namtick_core.spice

* Supplies
vddd vddd 0 {vddd}
vdda vdda 0 pwl(0 0 10u {vdd})

* Trim at the mid tap, code 64 held by the always-on logic
rt0 vdda trim0 10k
rt1 vdda trim1 10k
rt2 trim2 0 10k
vcode6 code6_g 0 {vddd}
rc6 code6_g code6 1k
rc5 code5 0 1k
rc4 code4 0 1k
rc3 code3 0 1k
rc2 code2 0 1k
rc1 code1 0 1k
rc0 code0 0 1k

xcore vdda vddd 0 trim0 trim1 trim2 code0 code1 code2 code3 code4 code5 code6 clk_out ready_iso
+ namtick_core
cload clk_out 0 100f
* the search logic's vco_clk input
cin ready_iso 0 5f

* the tolerance set of the whole bench, which keeps the clock generator's edges resolved
.options reltol=1e-4 method=trap
.save v(clk_out) v(xcore.vc) v(xcore.vf) v(xcore.vref) v(xcore.ready) v(xcore.release) v(xcore.vpre_c) v(vdda)
.control
set num_threads=1
set filetype=binary
tran 1n 40u 0 0.5n
* analysis CPU seconds into the log, for the bench's CPU budget
rusage time
write startup.raw
.endc
.end
