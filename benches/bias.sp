namtick bias start-up and ready flag after 10 us and 1 ms supply ramps
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/namtick_bias.spice
.include ../cells/namtick_ota.spice

.options reltol=1e-4
.param tfast=10u tslow=1m

* copy f: 10 us ramp
vsupf vddf 0 pwl(0 0 1u 0 {1u+tfast} {vdd})
vmeasf vddf vbiasf 0
xbiasf vbiasf 0 ibf readyf readybf namtick_bias
vsensef ibotaf ibf 0
xotaf vddf 0 inpf outf outf ibotaf readyf readybf namtick_ota
xdivf1 vddf inpf 0 sky130_fd_pr__res_high_po w=1 l=400 $ tap near vdd/3
xdivf2 inpf 0 0 sky130_fd_pr__res_high_po w=1 l=200
cloadf outf 0 2p
xgrf1 0 readyf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch gates, about 20 fF each
xgrf2 0 readyf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgrf3 0 readyf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgbf1 vddf readybf vddf vddf sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgbf2 vddf readybf vddf vddf sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgbf3 vddf readybf vddf vddf sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwrf readyf 0 10f $ wire estimate
cwrbf readybf 0 10f $ wire estimate

* copy s: 1 ms ramp
vsups vdds 0 pwl(0 0 1u 0 {1u+tslow} {vdd})
vmeass vdds vbiass 0
xbiass vbiass 0 ibs readys readybs namtick_bias
vsenses ibotas ibs 0
xotas vdds 0 inps outs outs ibotas readys readybs namtick_ota
xdivs1 vdds inps 0 sky130_fd_pr__res_high_po w=1 l=400 $ tap near vdd/3
xdivs2 inps 0 0 sky130_fd_pr__res_high_po w=1 l=200
cloads outs 0 2p
xgrs1 0 readys 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch gates, about 20 fF each
xgrs2 0 readys 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgrs3 0 readys 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgbs1 vdds readybs vdds vdds sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgbs2 vdds readybs vdds vdds sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgbs3 vdds readybs vdds vdds sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwrs readys 0 10f $ wire estimate
cwrbs readybs 0 10f $ wire estimate

* final currents, 10 us to 20 us after the slow ramp
.meas tran current_ua avg par('i(vmeass)*1e6') from={1u+tslow+10u} to={1u+tslow+20u}
.meas tran ib_ua avg par('i(vsenses)*1e6') from={1u+tslow+10u} to={1u+tslow+20u}

.control
set num_threads=1
set filetype=binary
tran 20n 1.021m 0 50n uic
write bias.raw time v(vddf) v(vdds) i(vsensef) i(vsenses) v(readyf) v(readys) v(readybf) v(readybs)
quit
.endc
.end
