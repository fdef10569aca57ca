Namtick whole circuit with the search logic

.include $ROOT/cells/namtick_core.spice

* Supplies
* vddd is always on; vdda comes up in 2 us, so the search must wait for ready.
vddd vddd 0 {vddd}
vdda vdda 0 pwl(0 0 2u {vdd})

* Trim pins, static in the vdda domain, at the mid tap unless the bench sets another
.param trim0=1 trim1=1 trim2=0
vt0 trim0s 0 pwl(0 0 2u {trim0*vdd})
vt1 trim1s 0 pwl(0 0 2u {trim1*vdd})
vt2 trim2s 0 pwl(0 0 2u {trim2*vdd})
rt0 trim0s trim0 10k
rt1 trim1s trim1 10k
rt2 trim2s trim2 10k

xcore vdda vddd 0 trim0 trim1 trim2 code0 code1 code2 code3 code4 code5 code6 clk_out ready_iso
+ namtick_core
cload clk_out 0 100f

* Reference and reset
* reset_n starts high so that its fall is an event for the Verilog model. It rises half a cycle
* before the first reference edge rather than on it, so the search sees ready at 5 us.
vref ref_src 0 pulse(0 {vddd} 1u 3n 3n 497n 1u)
rref ref_src ref_a 1k
cref ref_a 0 20f
vreset reset_a 0 pwl(0 {vddd} 100n {vddd} 103n 0 500n 0 503n {vddd})

* Search logic in Icarus, transistor-run build (4 us settling and windows, 10 us trials)
* One threshold for both bridge levels: a level between them is unknown, and 0-x-1 is two edges.
.model cal_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p
.model cal_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} input_load=1f
+ t_rise=2n t_fall=2n
.model cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/namtick_cal_run.vvp"] delay=100p
ain [ref_a reset_a clk_out ready_iso] [ref_d reset_d vco_d ready_d] cal_in
acal [ref_d reset_d vco_d ready_d] [lock_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] cal
aout [lock_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [lock code6_g code5_g code4_g code3_g code2_g code1_g code0_g] cal_out

* Code lines, a standard-cell drive each
rc6 code6_g code6 1k
rc5 code5_g code5 1k
rc4 code4_g code4 1k
rc3 code3_g code3 1k
rc2 code2_g code2 1k
rc1 code1_g code1 1k
rc0 code0_g code0 1k
rlock lock lock_pin 1k
clock lock_pin 0 5f

* The clock generator's latch nodes hold less charge than the step control watches, so a step
* across a clock edge can flip a latch. The step limit keeps every edge resolved; the tolerance
* study (make tolerance-study) chose this set against reltol 1e-5 and a 0.1 ns step.
* ngspice drops trtol from 7 to 1 in any deck with an XSPICE device, which costs 45% more time
* points here. The study ran without one, so xtrtol keeps its trtol of 7.
.options reltol=1e-4 method=trap
.save v(clk_out) v(lock_pin) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(ready_iso) v(xcore.vc) v(xcore.vf) v(xcore.vref) v(xcore.phi1) i(vdda) v(vdda)
.control
set num_threads=1
set xtrtol=7
set filetype=binary
* The latest lock is at 98 us (ready seen at 6 us as at ss_cold, and a code-0 window), and the
* post measures from lock for 6 us, so the run stops 7 us after lock rises.
* The lock level sits above the bridge's undefined output, which lock shows before reset.
stop when v(lock_pin) > $LOCK_LEVEL
tran 1n 106u 0 0.5n
let lock_time = time[length(time) - 1]
let stop_time = lock_time + 7u
set stop_time = "$&stop_time"
delete all
stop when time > $stop_time
resume
* analysis CPU seconds into the log, for the bench's CPU budget (totaltime prints nothing in batch)
rusage time
write whole.raw
.endc
.end
