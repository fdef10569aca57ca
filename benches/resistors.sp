Namtick resistor null from the converter's own R1 and R2

* Both SC phases are closed so that V_A is tied to vss through two transmission gates. R1 and R2 are
* then read from the supply current and the voltages on either side of R2.
vdd vdda 0 {vdd}
vph1 p1s 0 {vdd}
vph2 p2s 0 {vdd}
rph1 p1s phi1 1k
rph2 p2s phi2 1k
rph1b phi1b 0 1k
rph2b phi2b 0 1k
rrdy rdy 0 1k
vrdy rdys 0 {vdd}
rrdys rdys rdy 1k
vcode codes 0 0
rcode codes code 1k
rvc vc 0 1meg
rpa vpre_a 0 1meg
rpc vpre_c 0 1meg
xconv vdda 0 vf phi1 phi1b phi2 phi2b code code code code code code code rdy 0 vc vpre_a vpre_c
+ namtick_converter

.control
set num_threads=1
option temp=-40
op
option temp=25
op
option temp=85
op

* op1, op2 and op3 hold -40, 25 and 85 C
let r1_cold = (op1.v(vdda) - op1.v(vf)) / (-op1.i(vdd))
let r2_cold = (op1.v(vf) - op1.v(xconv.va)) / (-op1.i(vdd))
let r1_room = (op2.v(vdda) - op2.v(vf)) / (-op2.i(vdd))
let r2_room = (op2.v(vf) - op2.v(xconv.va)) / (-op2.i(vdd))
let r1_hot = (op3.v(vdda) - op3.v(vf)) / (-op3.i(vdd))
let r2_hot = (op3.v(vf) - op3.v(xconv.va)) / (-op3.i(vdd))

* equal R_eq at both ends of the range
let k_null = (r2_hot - r2_cold) / (r1_hot - r1_cold)
let x_null = k_null / (1 + k_null)
let r1_kohm = r1_room / 1000
let r2_kohm = r2_room / 1000
let req_kohm = (k_null * r1_room - r2_room) / 1000
print x_null r1_kohm r2_kohm req_kohm
.endc
.end
