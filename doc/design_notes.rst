Design notes
============

Each entry is a failure met while building the first transistor cut, with its cause and the fix
that went in. Figures are from schematic runs at tt unless a corner is named.

Converter and array
-------------------

**The resistor null moves with the resistor corner.** x_null came out at 0.338 at res low, 0.340
at tt and 0.351 at res high (``resistors`` bench), because res_generic_po moves 18% at res high
and res_high_po 13%. Taps centred on x = 1/3 missed the slow corner. The eight taps now span
k = 0.4975 to 0.5526 around the middle of the three nulls, and the best tap is 7 at ss_cold and 3
at tt and ff_hot.

**The range missed 16 MHz at the tap in use.** The benches ran at tap 3, while the temperature
bench picked tap 7 at ss_cold, where code 0 locked at 14.67 MHz. Each bench that locks the loop
(tuning, supply, whole) now finds its tap from the converter's own null, the same way the
temperature bench does (``benches/trim.py``), at the 1.8 V of the temperature row. With R1 at the
drawable width of 1.41 um the slow corner picks tap 6, and tuning at ss_cold gave 15.10 to
8.07 MHz, still below 16 MHz. R1 and R2 were both scaled by 0.9225, which keeps the null, and
the schematic with estimated wire loads then gave 16.32 to 8.73 MHz at ss_cold (tap 6) and
29.19 to 15.60 MHz at ff_hot (tap 3), a range margin of 2.0% and 2.5%.

**A hold bit first joined va from zero.** An off bit of C_H floats at the voltage it last had,
and a bit that has never been on sits near zero. By charge sharing alone, an empty 32-unit bit
that joins the 208 units of code 64 lowers V_A by 13%, which the loop first reads as a fast
clock; a whole run of the first cut showed the frequency falling after the change from 64 to 32
before it rose. Every hold bit is now preset with va from the same tap until ready.

**The switched capacitor draws less than f C_R V_A.** With C_H equal to C_R, the charge that
C_R takes at phi1 halves V_A, and V_A has not recovered when phi1 ends, so the lock frequency
came out about 13% above 1/(R_eq C_R). R1 and R2 were scaled up together, which keeps their
ratio and the null, until 16 MHz fell near code 41 at tt.

**A hold array of 0.75 C_R broke the binary steps.** Its two smallest bits cannot be 0.75 and
1.5 unit cells, and the rounded values made rho vary with the code. The lock frequency is
sensitive to rho, so codes 31 and 32 were 0.47% apart while codes 0 and 1 were 0.67%. C_H is now
an exact copy of C_R.

**The drawn array lost its binary weights.** Every bit carries a switch, its risers, a bus and
one riser in each column it uses, whatever its size, and the even bits' buses sat nearer their
vss shield. Extracted, bit 0 came out 3.8% (C_R) and 7.2% (C_H) heavier than a unit of bit 6,
and the carries fell to 0.25 to 0.57 units. Each bus now sits nearer its shield on the fixed part,
a shield runs down only as far as the tracks beside it, and each of bits 0 to 5 gets an m4 finger
between fingers of the fixed part, with lengths set from the extracted weights. Every bit is
then within 0.7% of binary at tt, and within 1.0% at ss_cold, by an AC probe of the extracted
netlist.

**The extracted fixed part took the span.** The wiring at cr and va (3.5 and 3.6 pF in the first
layout, 2.9 and 3.0 pF now) raised the effective C_0 to about 160 units and pulled the step down
to 0.65%. C_0 is now 132 unit cells, which gives about 144 effective units at tt. The wiring
does not follow the MIM corner (a unit is 159.7 fF at ss_cold and 123.6 fF at ff_hot), so the
effective C_0 moves from 142.9 to 145.9 units and the span from 30.6% at ss_cold to 30.1% at
ff_hot (converter bench, extracted). The resistors were then scaled twice more on the tuning
bench with the extracted converter. The second scaling moved the null of ff_hot across the
boundary between taps 3 and 2, which raised its range by 3.3%, so the third one re-centred on
tap 6 at ss_cold and tap 2 at ff_hot.

**Unrelated m3 near a MIM top plate broke capm.11.** The first array put each unit's stub via
0.65 um from its capm, and Magic's full rules flag unrelated m3 within 1.34 um of a MIM top
plate. The stub via now sits 1.4 um clear of the unit, which widens the channel.

**The generator's lower gate contact is below the m1 area minimum.** With only the upper gate
contact wired, the lower pad alone (0.29 x 0.23 um) failed met1.6 on every switch. The script
extends it with 0.33 um of m1.

**The span and the step leave a window of 3.7%.** The effective C_0 is 144.5 unit cells,
including switch junctions and the wire estimates, which gives a largest step of 0.686% and a
span of 30.1% at ss_cold. The range is centred so that 16 MHz lies inside it at the best tap of
every corner, which leaves about 2% at each end.

Loop
----

**The loop rang as a limit cycle with C_INT = 10 pF.** The VCO came out at about 39 MHz/V at tt
and twice that at low vc, and the sampled VCO input adds about 0.75 us of delay to the 0.5 us of
the switched capacitor. A time-domain model of the sampled loop (charge sharing at each phi1,
V_A recovering through R2, the hold at state 8) reproduced the ringing and settled best with
C_INT = 25 pF and R_z = 45 kOhm.

**The vc preset was too weak.** A tap of the V_REF string has about 140 kOhm of source
resistance and the OTA output pulled vc far from it before ready. The preset now comes from its
own 30 kOhm divider that is switched on only while ready is low.

**The OTA wound up against the vc preset.** With its bias up before ready, the OTA saw V_F away
from V_REF while the preset held vc, drove its output to the rail, and pulled vc from 1.1 V to
0.7 V within a microsecond of ready, which put the first cycles 85% above the final frequency
at tt. The bias now switches the OTA's current on with ready, so the integrator starts from the
preset.

**The VCO's 16 MHz point moves from 0.28 vdda to 0.75 vdda across corners.** No ratiometric
preset lies near lock at every corner, so the preset sits at 0.8 vdda and the loop always pulls
in from below.

**Flip-flops flipped between long time steps.** The counter in the clock generator sometimes
toggled twice in one VCO cycle when the VCO drove it, and the phases then stalled for
microseconds. A latch node holds about 2 fC, and ngspice's step control weighs each capacitor's
charge error against trtol times chgtol (70 fC with the defaults), so neither the latch nodes nor
the clock nets ever limit the step. A step that crosses a clock edge then lands the latch in
either of its two states. The first cut set chgtol = 1e-16 for every simulation, which made the
step control watch every small node of the circuit and set the whole bench's time step.

We now limit the step instead, in the two benches that run the clock generator in the loop. The
clock generator bench alone at tt (5.6 us, one run each) shows where the edge lies:

.. list-table::
   :header-rows: 1

   * - Options
     - Divider
     - CPU
   * - reltol 1e-4, 0.5 ns step, trap
     - 16 in every cycle
     - 54 s
   * - reltol 1e-4, 0.5 ns step, gear
     - 16 in every cycle
     - 67 s
   * - reltol 2e-4, 0.5 ns step, trap
     - 16 in every cycle
     - 41 s
   * - reltol 1e-4, 0.7 ns step, trap
     - one cycle of 12
     - 46 s
   * - reltol 1e-4, 1 ns step
     - 8 in every cycle
     -
   * - reltol 1e-3, 0.5 ns step
     - 2 to 21
     -
   * - reltol 1e-3, chgtol 1e-16, 3 ns step (the first cut's whole bench)
     - 16, then 8 from the sixth cycle
     - 76 s
   * - reltol 1e-3, 0.2 ns step, trap
     - 16 in every cycle
     - 52 s

ngspice's voltage-based truncation (``newtrunc``) and trtol = 1 did not help. Local clock
inverters in each flip-flop, which shorten the skew between ck and its complement from a buffer
stage to one light inverter, did not help either and added 1.4 uA, so they were not kept.

**A three-stage ring started from its operating point can sit still.** The VCO bench started
from a DC operating point took 3.8 us to begin oscillating, because the operating point is the
balanced state of the ring. Every closed-loop bench starts from a supply ramp instead.

Benches
-------

**Driven benches with the clock generator took 4 minutes a run.** The clock generator has 250
transistors and sets the time step of any run it is in. The tuning, supply and temperature
benches now drive the converter and integrator with phase sources on the clock generator's own
schedule (phi1 in states 1 to 7, samp in 8, phi2 in 9 to 15) through 300 Ohm with 0.3 ns edges.
A run takes a few seconds, and the clock generator and VCO are proven in the closed-loop
``startup`` and ``whole`` benches.

**The whole bench took twice its CPU budget.** At the studied set (reltol 1e-4, 0.5 ns, trap) the
whole circuit at tt took 48 minutes of wall time on one thread for its 146 us, against a budget of
25 CPU minutes. The first 8 us of the same deck took 110 s and 33.9k time points with the search
logic in d_cosim, 76 s and 23.3k points with the code lines held by sources, and 108 s again with
a single d_pullup and no bridge on any signal. So the cost came from the mere presence of an
XSPICE device, not from the clock edges as we first thought. The log says why: ngspice lowers
trtol from 7 to 1 in any deck with an XSPICE device ("Reducing trtol to 1 for xspice 'A'
devices"), and an explicit trtol in .options does not override it. The tolerance study ran
without XSPICE devices, so at trtol 7. The whole deck now sets xtrtol to 7, which is the studied
set. At tt it gave code 52 at 16.0944 MHz as before, with 427k rather than 613k points, and
finished in 29 minutes of wall time with other runs sharing the machine (``make whole-tight``).
The tight run of that target keeps ngspice's trtol of 1 as well as its smaller reltol and step.

**The whole bench still takes 34 CPU minutes at tt.** ``rusage totaltime`` prints nothing in a
batch run whose output goes to a file, so the first CPU figure was lost. The deck now asks for
``rusage time``, whose total analysis time is the process's CPU time, and the bench prints it. A
run of the whole bench at tt at commit 918d412 (schematic transistors, extracted converter, with
three to six other runs on the 8-core machine) took 2062 CPU seconds (34.4 minutes) for its
427k time points, against a budget of 25. The points follow the 0.5 ns step limit (292k would be
the floor for 146 us), so the cost is set by the step that the clock generator's edges need and
by the length of the run. The first 24 us of the same deck took 296 s with ngspice's Sparse
solver and 271 s with KLU (8% less), which alone does not reach the budget and was not put
through the tolerance study. The item stays open as ``whole-cpu``.

**The span at ss_cold read 29.6% because the integrator started at the top of its swing.** The
driven bench first started vc at the VCO preset of 0.8 vdda, which is 1.2 V at 1.5 V and leaves
the OTA without gain, so high codes read low. vc now starts mid-swing in those benches.

**The lock-point search stopped within 0.5% of its answer.** The tuning, supply and temperature
benches took the secant root as found once it lay within 0.5% of a tried frequency, and over the
5% brackets that the search passes through the drift of vc is not linear. The search
(``namtick/roots.py``) now refines each code's root until two probes on either side of zero
drift lie at most 0.02% apart, and returns a probe whose drift is below what the bracket's slope
gives for 0.01% of frequency. ``tests/test_roots.py`` drives it with a bent drift of known root
from either side.

**Probes that shared a run moved each other.** With one frequency per probe in a shared deck, a
code's drift moved by up to 500 V/s (about 0.8% of frequency) between runs at nearly the same
frequency. The OTA inputs couple the switching of V_F into the 140 kOhm tap of the V_REF string,
and the probes shared one string. Every probe now has its own string and runs alone, which is
also faster, because a run's time points follow the edges of all its clocks and its matrix grows
with its copies. A run of one probe takes 4 to 6 s at tt, against about 30 s for four.

**The driven benches read a transient once the OTA waited for ready.** With the OTA biased only
after ready, 6 us of settling left part of its wake-up in the drift, which put the 1.5 V point of
the supply sweep 0.15% low at ss_cold and once sent the tuning secant to 1.5 MHz. The benches now
settle for 9 us, and each new secant point stays within 20% of the nearest frequency tried.

**Start-up overshoot is not met.** ready rises near 1.4 V, part way up the 10 us ramp, and lets go
of the vc preset while vdda is still rising. The V-to-I of the VCO is referred to vdda, so its
frequency keeps rising with the supply, about 40 mV/us times 39 MHz/V, which a loop of about
50 kHz cannot follow. The first cycles after the ramp run up to 86% above the final frequency at
tt and 3.9% at ss_cold (``startup`` bench, schematic). Two attempts are recorded; neither went in.

- Attempt 1: a 1.8 pF ready-detect capacitor in the bias, which delays ready by several
  microseconds. ``signoff sim startup`` gave 76.6% at tt, 120.8% at ff_hot and 4.0% at ss_cold,
  with settling at 29.1 us at ss_cold, because ready then rose at 18.5 us there and at 9.4 us at
  ff_hot, still inside the ramp. An 11 us probe run of the same circuit at tt, saving the OTA
  and preset nodes, found two faults that the delay cannot cure. The unbiased OTA leaves its second-stage gate d2 near 0.8 V, so its output
  sinks about 100 uA and drags the 0.8 vdda preset of vc down to about 0.65 vdda. And the C_H
  preset takes its level from the V_REF string, so the current of R1 and R2 into that tap lifts
  V_REF from 0.343 to 0.41 vdda before ready; V_REF then falls by about 120 mV when ready rises,
  and the integrator drives vc down hard.
- Attempt 2: the OTA's second stage held off by readyb, the C_H preset moved to a 0.15 vdda tap
  of the switched preset divider, and a separate release delay (a quarter bias copy charging
  1.5 pF to an inverter). The same bench gave 6.8% at tt and 33.1% at ff_hot, but at ss_cold the
  loop never settled inside 40 us: the preset, now held at 0.75 vdda, puts the VCO at its floor
  of about 2 MHz, where vc is sampled once every 7 us, and the integrator ran vc to the rail
  before the first samples caught up.

At code 64 the locked vc is 0.37 vdda at ss_cold and 0.71 vdda at ff_hot, so no ratiometric
preset both approaches from below at ff_hot and keeps the sampling fast at ss_cold. What remains
is a VCO whose frequency does not follow vdda and its process corner so widely, or a preset that
tracks the VCO; both change the loop and are left for the corner work, with the row on the pending list.

**A code change takes about 10 us to settle.** In the whole bench at tt (CI run of 0b3c52f) the
search's change from code 64 to 32 first lowers the frequency by about 1%, and it is still 4.4% below its
final value 4 us later, when the transistor run's window opens, and 0.7% below 8 us later. A
held-code probe of the same change (the whole deck with the code lines on sources, 42 us) showed two
slow parts besides the loop. V_REF dips by 30 mV for about 3 us, although nothing but the OTA's
input gate loads it, so the step of V_F is kicked through the input pair into the 140 kOhm string.
And V_A is still moving 10 us after the change. The product's 16 us settling is not checked
against this either. The item stays open as ``code-settle`` on the pending list.

**The clk_out period ripple is 2.29% at ff_hot.** A probe of the VCO and clock generator at
ff_hot with vc held at its 16 MHz value through 5 kOhm showed no droop of the hold node between
samples, so the lvt sample switch does not leak the hold away. The whole bench at ff_hot, split
into divider cycles, showed two parts. Each sample kicks the hold node for one or two periods, a
spread of 0.6% in the probe and 0.94% in the whole run. After lock the mean frequency moved by
1.3% over 5 us, because the last code change at lock switches C_R and C_H, the loop needs its
settling time, and lock rose at that same reference edge. Two changes were tried in clean-clone
CI runs; neither went in.

- lock raised SETTLE reference cycles after the final code (commit b88dd9b). The search and the
  tt figures were unchanged (code 39, 1.18%, ripple 0.42%), but lock then rose at 134.0 us at
  ss_cold, which left less than 4 us of the 140 us run to measure, so ``whole`` gave no figure
  there. That run was stopped before ff_hot finished.
- The same with a 2.66 pF hold and a 146 us run (commit 8620904). The VCO probe showed the sample
  kick fall from 0.62% to 0.32%, and the ripple came out at 0.37% (ss_cold), 0.89% (tt) and
  0.68% (ff_hot). But the larger hold slowed the loop inside the 4 us trials: the search ended
  on code 32 at tt (5.02% off, against code 39 and 1.18%) and code 4 at ss_cold (2.42%, against
  code 7). Start-up settling also moved from 22 to 24 us to 25 to 28 us. function_tt failed.

Both changes are reverted. A smaller kick needs a sample switch that settles a larger hold within
one VCO cycle at ss_cold, or charge cancellation, with the whole bench run at every corner.

**The sample switch kicked the hold.** The VCO's sample gate dumps its channel charge and the
overlap of its gate edges on the 1.33 pF hold as it opens. Half-size dummy devices on the hold
side, driven by the opposite phase, take that charge back. The loop held at code 64 for 20 us
(the tolerance-study deck, schematic) then gave a period ripple of 0.27% against 0.51% at tt and
0.39% against 0.91% at ff_hot, with the mean frequency within 0.02%. The loop is not slowed,
because the hold and its switch are unchanged.

**The start-up bench reached the 30-minute default time-out.** One start-up run at ff_hot took
31.6 minutes of wall time with other runs on the machine, against the default of 30, so a CI run
could fail on time alone. The bench now has a 60-minute time-out.

Blocks
------

**Regular pfet_01v8 has a threshold near 1 V at long channel.** Every analog PMOS in the bias,
OTA and VCO is pfet_01v8_lvt, so the circuits fit in 1.5 V at ss_cold.

**pfet_01v8 fails the BSIM4 parameter check at l = 20 um in the ss corner.** Long devices are
built from shorter ones in series (two of l = 8 um in the VCO floor, two of l = 15 um in the bias
pull-up).

**The OTA's offset spread is 1.5 to 1.9 mV.** Twenty fixed-seed samples of an open-loop offset
deck gave 1.91 mV at tt for today's pair (80 um2 a side of pfet_01v8_lvt and an lvt mirror in
moderate inversion), against the 0.3 mV that supply sensitivity under mismatch needs. One attempt
is recorded and was not adopted. Ten pfet_01v8_lvt of w = 50, l = 10 a side (5000 um2) with
their bulk on vdda, a regular-NMOS mirror of four w = 7, l = 20 in series a side in strong
inversion, a 4.2 pF, 100 kOhm Miller network, a 6 uA second stage, clamps that hold the first
stage at its balance point while ready is low, and a 17 pF capacitor from V_REF to vss gave
sigma(Vos) of 0.20 mV over 40 samples at tt and at ss_cold (with a two-column mirror), systematic
offsets of -0.04 to +0.05 mV, integrator phase margins of 74, 80 and 69 deg and gains of 81, 82
and 70 dB at tt, ss_cold and ff_hot. With the bulk on the tail instead, the 11 pF of gate a side
dragged V_REF through its 140 kOhm and the margin fell to 57 deg at tt. But the supply bench read
1.63 %/V at tt with it, against about 0.5 %/V with today's OTA, and the cause was not found, so
the locked supply row would have been lost. The start-up bench was not run on it.

**The OTA lost gain at 0.42 V common mode at ff_hot.** With regular NMOS in the mirror the input
pair neared triode and the gain fell to 64 dB. An nfet_01v8_lvt mirror of w = 4, l = 8 raised it
to 74 dB and cut the offset spread from 2.3 mV to 1.5 mV.

**The ready pull-down drew 7 uA while the oscillator ran.** Its gate was on vddd, so it sank
7.1 uA at tt and 8.1 uA at ff_hot from the ready driver. It is now a keeper gated by the inverted
flag, so it is off once ready is high (19 fA at tt in a small deck of the bias and the crossing)
and still holds the input at 0 V while vdda is off. ready_iso still rises within 32 ns of the
bias's own flag on the 1 ms ramp.

**ready rose before the bias current had settled on slow ramps.** The first qualifier tripped at
0.8 V and idled at mid-rail. A level-shifted NMOS threshold of two gate voltages replaced it.
ready can still rise at 79 to 92% of the final current on the 1 ms ramp at tt and ff_hot.

**The VCO curve was flat at the top and short at ss_cold.** The V-to-I pfet went into triode
against an nfet diode at 0.93 V. Four 4 um lvt devices with their wells at the source and a
w = 4, l = 2 diode fixed both, and a stacked floor current keeps the ring running at the top of
vc without exceeding 13.2 MHz at ff_hot.

Logic
-----

**A slow VCO let the search read the previous count.** The counter cleared one VCO edge after
the synchronised enable rose. It now clears on that edge, and the count is read only after the
returned enable is low.

**An adc_bridge with two thresholds doubled every edge.** A level between in_low and in_high is
unknown, and 0 to x to 1 is two rising edges in the Verilog model, so the logic counted twice.
Both thresholds are now 0.5 vddd.

**reset_n low from time zero never reached the Verilog model.** It now starts high and falls at
100 ns.

**lock rose with the final code.** The final choice can step the code back from the last trial,
which switches C_R and C_H, and lock rose at that same reference edge while the loop was still
settling. At ff_hot that left clk_out about 1.3% off. lock now rises SETTLE reference cycles after
the final choice (4 us in the transistor run). The testbench and the d_cosim test check the gap
on a search that steps back.

**lock stayed high through sleep.** Nothing cleared lock once the search was done, so it read high
while vdda was off and through start-up at wake. lock now falls as soon as ready falls. At wake
the reference is absent, so a counter on clk_out, cleared while ready is low, raises lock again
after 2048 cycles. That is 45 us even at the 45 MHz that start-up can reach at ff_hot. The
search's own lock does not wait for this count, and no search starts at wake.

**A slow supply ramp skewed the first trials.** On the 1 ms ramp, ready rises at 1.0 to 1.24 V,
and the clock runs about 1% fast until the ramp ends. A count taken then could keep bit 6 wrongly.
The product now waits 1024 reference cycles after ready. We did not use a repeated count,
because two counts on the same ramp read the same error. The transistor run keeps START = 32 on
its 2 us ramp.

**Each trial took 15 reference cycles.** The count was read after three stable samples. The
counter has stopped before the returned enable can fall, so one stable sample is enough, and a
trial now takes 13 cycles.
