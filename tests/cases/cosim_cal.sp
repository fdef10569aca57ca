namtick_cal in d_cosim against a behavioural VCO

* Logic test only: the VCO is an XSPICE oscillator whose frequency is a
* linear function of the code, 12% of 16 MHz per code, so that a 4 us window
* decides the nearer code. 16.000 MHz lies at code {position}. It is held
* between 8 and 32 MHz, the range of the real VCO.

.param vddd=1.8
.param position=40.9
* ready rises between reference edges, so the search sees it at 8 us
.param t_ready=5.5u

Vvddd vddd 0 {vddd}

* Stimulus
Vref ref_src 0 PULSE(0 {vddd} 1u 3n 3n 497n 1u)
Rref ref_src ref_a 1k
Cref ref_a 0 20f
* reset_n starts high so that its fall is an event in the Verilog model, which
* misses a level that is low from time zero. It rises between reference edges.
Vreset reset_a 0 PWL(0 {vddd} 100n {vddd} 103n 0 1.5u 0 1.503u {vddd})
Vready ready_a 0 PWL(0 0 {t_ready} 0 {t_ready+3n} {vddd})

* Logic
* One threshold for both levels: an input between in_low and in_high is
* unknown, and 0-x-1 gives two rising edges in the Verilog model.
.model cal_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p
.model cal_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} input_load=1f t_rise=2n t_fall=2n
.model cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/namtick_cal_run.vvp"] delay=100p

Ain [ref_a reset_a vco_a ready_a] [ref_d reset_d vco_d ready_d] cal_in
Acal [ref_d reset_d vco_d ready_d] [lock_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] cal
Aout [lock_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [lock code6_g code5_g code4_g code3_g code2_g code1_g code0_g] cal_out

* Code gates
R6 code6_g code6 100
R5 code5_g code5 100
R4 code4_g code4 100
R3 code3_g code3 100
R2 code2_g code2 100
R1 code1_g code1 100
R0 code0_g code0 100
C6 code6 0 20f
C5 code5 0 20f
C4 code4 0 20f
C3 code3 0 20f
C2 code2 0 20f
C1 code1 0 20f
C0 code0 0 20f

* Behavioural VCO, frequency in MHz on vco_mhz
Bcode code_value 0 V = (64*v(code6) + 32*v(code5) + 16*v(code4) + 8*v(code3)
+ + 4*v(code2) + 2*v(code1) + v(code0)) / {vddd}
Bfreq vco_mhz 0 V = max(8, min(32, 16 * (1 + 0.12 * ({position} - v(code_value)))))
.model vco d_osc cntl_array=[0 1 100] freq_array=[1e6 1e6 100e6] duty_cycle=0.5 init_phase=0
+ rise_delay=10p fall_delay=10p
Avco vco_mhz vco_d_raw vco
Avco_out [vco_d_raw] [vco_a] cal_out

.control
set num_threads=1
tran 2n 108u
write cosim_cal.raw v(lock) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vco_a) v(ref_a) v(code_value)
.endc
.end
