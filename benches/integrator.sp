namtick FLL integrator loop gain, Tian probe at the OTA output

.options reltol=1e-4
vsup vdda 0 {vdd}

* bias and OTA
xbias vdda 0 ib ready readyb namtick_bias
xota vdda 0 vref vf out ib ready readyb namtick_ota
cready ready 0 20f
creadyb readyb 0 20f

* reference through the tap string's source resistance, 215 k at tap 3
vref vset 0 dc {vdd/3}
xrref vset vref vss sky130_fd_pr__res_high_po w=1 l=578

* Tian probe, voltage run then current run
vprobe vc out dc 0 ac 0
iprobe 0 out dc 0 ac 0
cwire_out out 0 5f $ wire estimate

* integrator network
xint vf vc vss namtick_integrator
* The integrator has no DC feedback, so 1 G across it (pole near 6 Hz) and the vset search
* below give a true operating point with vc at mid-supply.
rdc vc vf 1g
vss vss 0 0

* converter at lock, kit devices
* The switched capacitor has no small-signal model, so its mean resistance at lock stands in for
* it. R1, R2 and C_H take the converter's values at code 50.
xr1 vdda vf vss sky130_fd_pr__res_high_po w=1 l=582.9 $ R1, 190 k
xr2 vf va sky130_fd_pr__res_generic_po w=1 l=1053.7 $ R2, 53.8 k
xch va 0 sky130_fd_pr__cap_mim_m3_1 w=113.6 l=113.6 $ C_H, 25.8 pF
xrsc va 0 sky130_fd_pr__res_generic_po w=1 l=883 $ switched capacitor, 45 k

* the VCO, tracking vc through its sample switch
xvco vdda 0 vc vdda 0 clk clk_out namtick_vco
cclk clk 0 20f
cout clk_out 0 100f

.control
set num_threads=1

* place vc at mid-supply, coarse to fine
op
let half = v(vdda)/2
let lo = v(vdda)*0.25
let hi = v(vdda)*0.45
set half = "$&half"
set lo = "$&lo"
set hi = "$&hi"
set step = 1m
dc vref $lo $hi $step
let above = mean(v(out) gt $half)*length(v(out))
let mid = $lo + $step*(length(v(out)) - above)
let lo = mid - 2*$step
let hi = mid + 2*$step
set lo = "$&lo"
set hi = "$&hi"
set step = 20u
dc vref $lo $hi $step
let above = mean(v(out) gt $half)*length(v(out))
let mid = $lo + $step*(length(v(out)) - above)
let lo = mid - 2*$step
let hi = mid + 2*$step
set lo = "$&lo"
set hi = "$&hi"
set step = 0.2u
dc vref $lo $hi $step
let above = mean(v(out) gt $half)*length(v(out))
let mid = $lo + $step*(length(v(out)) - above)
set mid = "$&mid"
alter vref dc=$mid
op
print v(out) v(vf) v(vref)

* loop gain by Tian's formula
alter vprobe ac=1
alter iprobe ac=0
ac dec 40 1 100meg
let tv = -v(out)/v(vc)
let adb = db(v(out)/(v(vref)-v(vf)))
meas ac dc_gain_db find adb at=1
set vrun = $curplot
alter vprobe ac=0
alter iprobe ac=1
ac dec 40 1 100meg
let tv = {$vrun}.tv
let ti = -(i(vprobe)+1)/i(vprobe)
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let pm = 180 + 180/pi*cph(t)
meas ac crossover_hz when tdb=0 fall=last
meas ac phase_margin_deg find pm at=crossover_hz
quit
.endc
.end
