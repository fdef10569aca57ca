namtick FLL integrator loop gain, Tian probe at the OTA output
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/namtick_bias.spice
.include ../cells/namtick_ota.spice

.options reltol=1e-4
vsup vdda 0 {vdd}

* bias and OTA
xbias vdda 0 ib ready readyb namtick_bias
xota vdda 0 vref vf out ib namtick_ota
cready ready 0 20f
creadyb readyb 0 20f

* reference, 100 k source resistance of the tap string
vref vset 0 dc {vdd/3}
rref vset vref 100k

* Tian probe, voltage run then current run
vprobe vc out dc 0 ac 0
iprobe 0 out dc 0 ac 0
cwire_out out 0 5f $ wire estimate

* integrator network
xrz vc nz vss sky130_fd_pr__res_high_po w=1 l=90 $ R_z, about 30 k
xcint nz vf sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ C_INT, 10 pF
* The integrator has no DC feedback, so 1 G across C_INT (pole at 16 Hz) and the vset search
* below give a true operating point with vc at mid-supply.
rdc nz vf 1g
vss vss 0 0

* stand-ins for the converter and the VCO input, replaced by those cells later
xr1 vdda vf vss sky130_fd_pr__res_high_po w=1 l=543 $ R1, 177 k
xr2 vf va sky130_fd_pr__res_generic_po w=1 l=1058 $ R2, 51 k
xch va 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112 $ C_H, 25 pF
xrsc va 0 sky130_fd_pr__res_generic_po w=1 l=788 $ switched capacitor, about 38 k
xtgn vc vdda vh 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sample switch, on
xtgp vc 0 vh vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sample switch, on
xchold vh 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ hold capacitor, 2 pF
xgate 0 vh 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ VCO input gate, about 50 fF
cwire_vh vh 0 5f $ wire estimate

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
