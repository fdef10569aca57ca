namtick OTA open-loop gain, unity-gain frequency and systematic offset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/namtick_bias.spice
.include ../cells/namtick_ota.spice

.param vcm='vdd/3'
vsup vdda 0 {vdd}

* open loop, DC loop closed through a 1 GH choke
xbias1 vdda 0 ib1 ready1 readyb1 namtick_bias
xota1 vdda 0 inp1 inn1 out1 ib1 ready1 readyb1 namtick_ota
vin1 inp1 0 dc {vcm} ac 1
lfb out1 inn1 1e9
cfb inn1 0 1
cload1 out1 0 2p

* unity-gain follower for the offset
xbias2 vdda 0 ib2 ready2 readyb2 namtick_bias
xota2 vdda 0 inp2 out2 out2 ib2 ready2 readyb2 namtick_ota
vin2 inp2 0 dc {vcm}
cload2 out2 0 2p

* ready loads
cr1 ready1 0 20f
crb1 readyb1 0 20f
cr2 ready2 0 20f
crb2 readyb2 0 20f

.meas ac gain_db find vdb(out1) at=1
.meas ac ugb_hz when vdb(out1)=0 fall=1

.control
set num_threads=1
op
let offset_mv = 1000*(v(out2)-v(inp2))
print offset_mv
ac dec 20 0.1 100meg
quit
.endc
.end
