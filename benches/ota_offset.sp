namtick OTA input offset over the locked range of vc, and its output while ready is low and at release
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/namtick_bias.spice
.include ../cells/namtick_ota.spice
.include ../cells/namtick_integrator.spice

.param vcm='0.343*vdd'
vsup vdda 0 {vdd}

* open-loop OTA for the offset
xbias vdda 0 ib ready readyb namtick_bias
xota vdda 0 inp inn out ib ready readyb namtick_ota
cready ready 0 20f
creadyb readyb 0 20f
vcm cm 0 dc {vcm}
vdiff dm cm dc 0
xrinp dm inp 0 sky130_fd_pr__res_high_po w=1 l=74 $ 27.5 k, the w = 8 string and the mux at tap 3
xrinn cm inn 0 sky130_fd_pr__res_high_po w=1 l=113 $ 42 k, R1 parallel R2 at V_F
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ vc carries no DC current

* OTA held off against the vc preset, then released
* Its bias runs from the start, as in the core, while its own ready rises at 3 us through a
* driver's resistance. V_F sits on the integrator network as at lock.
xbiasoff vdda 0 iboff readybias readybbias namtick_bias
creadybias readybias 0 20f
creadybbias readybbias 0 20f
xoff vdda 0 refoff vfoff vcoff iboff readyoff readyboff namtick_ota
xintoff vfoff vcoff czoff 0 namtick_integrator
xrrefoff cm refoff 0 sky130_fd_pr__res_high_po w=1 l=74
xrvfoff cm vfoff 0 sky130_fd_pr__res_high_po w=1 l=113
vreadyoff readyoffs 0 pulse(0 {vdd} 3u 20n 20n 1 2)
rreadyoff readyoffs readyoff 1k
vreadyboff readyboffs 0 pulse({vdd} 0 3u 20n 20n 1 2)
rreadyboff readyboffs readyboff 1k
creadyoff readyoff 0 60f
creadyboff readyboff 0 60f

* slew into C_INT, open loop, 100 mV of overdrive each way
xbiasslew vdda 0 ibslew readyslew readybslew namtick_bias
creadyslew readyslew 0 20f
creadybslew readybslew 0 20f
xslew vdda 0 inslew cm outslew ibslew readyslew readybslew namtick_ota
vstep step 0 pulse({vcm-100m} {vcm+100m} 10u 20n 20n 15u 30u)
xrstep step inslew 0 sky130_fd_pr__res_high_po w=1 l=74
xcslew outslew 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, as C_INT

* vc preset: 0.8 vdda through 1.6 kOhm and its switch, off once ready is high
vpre pre 0 dc {0.8*vdd}
xrpre pre prer 0 sky130_fd_pr__res_high_po w=3 l=12.9 $ 1.6 k, the preset divider seen from vc
xpsw prer readyoff presw vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
vsense presw vcoff dc 0

.control
set num_threads=1

* output current while held off
op
let off_sink_ua = 1e6*i(vsense)
print off_sink_ua

* offset, coarse sweep then a fine one about the mid-supply crossing
let slewlow = v(vdda)*0.3
let slewhigh = v(vdda)*0.7
set slewlow = "$&slewlow"
set slewhigh = "$&slewhigh"
let half = v(vdda)/2
let low = v(vdda)*0.28
let high = v(vdda)*0.75
set half = "$&half"
set low = "$&low"
set high = "$&high"
dc vdiff -5m 5m 20u
meas dc vos_coarse when v(out)=$half
let start = vos_coarse - 150u
let stop = vos_coarse + 150u
set start = "$&start"
set stop = "$&stop"
dc vdiff $start $stop 0.5u
meas dc vos_mid when v(out)=$half
meas dc vos_low when v(out)=$low
meas dc vos_high when v(out)=$high
let offset_mv = 1000*vos_mid
let offset_low_mv = 1000*vos_low
let offset_high_mv = 1000*vos_high
print offset_mv offset_low_mv offset_high_mv

* release from the clamps
* The switch edges give a spike of some 100 mV for a few tens of ns, because R_z hides C_INT
* from them, so the step is read 1 us after release. vc then drifts with the offset, about
* 1 mV/us for each mV through the 42 k at V_F.
tran 5n 40u 0 20n
meas tran held_v avg v(vcoff) from=2u to=2.9u
meas tran vc_after_max max v(vcoff) from=3u to=8u
meas tran vc_after_min min v(vcoff) from=3u to=8u
meas tran vc_settled avg v(vcoff) from=3.9u to=4.1u
let release_rise_mv = 1000*(vc_after_max - held_v)
let release_fall_mv = 1000*(held_v - vc_after_min)
let release_step_mv = 1000*(vc_settled - held_v)
meas tran t_up_start when v(outslew)=$slewlow rise=1 from=10u to=25u
meas tran t_up_stop when v(outslew)=$slewhigh rise=1 from=10u to=25u
meas tran t_down_start when v(outslew)=$slewhigh fall=1 from=25u
meas tran t_down_stop when v(outslew)=$slewlow fall=1 from=25u
let slew_up_v_per_us = 1e-6*($slewhigh - $slewlow)/(t_up_stop - t_up_start)
let slew_down_v_per_us = 1e-6*($slewhigh - $slewlow)/(t_down_stop - t_down_start)
print slew_up_v_per_us slew_down_v_per_us
print release_rise_mv release_fall_mv release_step_mv
quit
.endc
.end
