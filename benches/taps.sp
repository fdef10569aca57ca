Namtick V_REF taps

vdd vdda 0 {vdd}
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k
xvref vdda 0 trim0 trim1 trim2 vref namtick_vref

* the OTA input it drives, biased from a bench resistor
xota vdda 0 vref vref out ib vdda 0 namtick_ota
rib ib 0 1.2meg
cout out 0 1p

.control
set num_threads=1
op
let vsup = v(vdda)
set vsupply = "$&vsup"

* trim 0 to 7 in op2 to op9
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
op
alter vt0 dc = $vsupply
alter vt1 dc = 0
alter vt2 dc = 0
op
alter vt0 dc = 0
alter vt1 dc = $vsupply
alter vt2 dc = 0
op
alter vt0 dc = $vsupply
alter vt1 dc = $vsupply
alter vt2 dc = 0
op
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = $vsupply
op
alter vt0 dc = $vsupply
alter vt1 dc = 0
alter vt2 dc = $vsupply
op
alter vt0 dc = 0
alter vt1 dc = $vsupply
alter vt2 dc = $vsupply
op
alter vt0 dc = $vsupply
alter vt1 dc = $vsupply
alter vt2 dc = $vsupply
op

let k = vector(8)
let k[0] = op2.v(vref) / (op2.v(vdda) - op2.v(vref))
let k[1] = op3.v(vref) / (op3.v(vdda) - op3.v(vref))
let k[2] = op4.v(vref) / (op4.v(vdda) - op4.v(vref))
let k[3] = op5.v(vref) / (op5.v(vdda) - op5.v(vref))
let k[4] = op6.v(vref) / (op6.v(vdda) - op6.v(vref))
let k[5] = op7.v(vref) / (op7.v(vdda) - op7.v(vref))
let k[6] = op8.v(vref) / (op8.v(vdda) - op8.v(vref))
let k[7] = op9.v(vref) / (op9.v(vdda) - op9.v(vref))

* half span relative to the mid value
let kmax = vecmax(k)
let kmin = vecmin(k)
let half_span_pct = 100 * (kmax - kmin) / (kmax + kmin)
let k_first = k[0]
let k_last = k[7]
print half_span_pct k_first k_last
.endc
.end
