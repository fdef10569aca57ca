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

**The step rows skipped the carries into bits 1 to 4.** ``tuning_step`` and ``converter_step``
measured code 0 to 1 and the carries 31 to 32, 63 to 64 and 95 to 96 only, so a bit weight 1% off
binary at a lower carry would have passed unseen. Both benches now lock code 0 to 1, every carry
2^k - 1 to 2^k and 95 to 96, and print each step. The tuning bench locks its 16 codes in one
sweep, each from the last, and the converter bench runs neighbouring codes in one deck. At tt
(schematic with the extracted converter for tuning, at commit 6411db5, and the extracted
converter alone for the converter bench, at commit b15fc06):

.. list-table::
   :header-rows: 1

   * - Step
     - ``tuning``
     - ``converter``
   * - 0 to 1
     - 0.6791%
     - 0.6819%
   * - 1 to 2
     - 0.6826%
     - 0.6858%
   * - 3 to 4
     - 0.6756%
     - 0.6754%
   * - 7 to 8
     - 0.6713%
     - 0.6715%
   * - 15 to 16
     - 0.6112%
     - 0.6131%
   * - 31 to 32
     - 0.5845%
     - 0.5842%
   * - 63 to 64
     - 0.5830%
     - 0.5840%
   * - 95 to 96
     - 0.4349%
     - 0.4356%

The carry from 1 to 2 is now the largest step in both benches and leaves 0.017 (tuning) and 0.014
(converter) percentage points to the 0.7% row, where code 0 to 1 left 0.021. The tuning bench also
reads 0.6716% from 2 to 3. The carry from 1 to 2 is the largest at the other corners too, 0.6909%
(tuning) and 0.6922% (converter) at ss_cold and 0.6779% and 0.6786% at ff_hot, and five mismatch
samples of the tuning bench at tt read 0.6851 to 0.6859% (the mismatch samples at commit fb00e0e,
the converter at ss_cold at b6511ac, the rest at dc89bf4). The same tuning run at ff_hot gave a
range margin of -1.21%, with code 127 at 16.19 MHz on tap 1, which waits for the converter to be
re-centred on the corrected taps. The converter bench stops once its secant lies within 0.1% of a
tried frequency, which is coarse against these margins, and it holds V_F at tap 3, not at the tap
in use. Neither was changed.

Loop
----

**The loop rang as a limit cycle with C_INT = 10 pF.** The VCO came out at about 39 MHz/V at tt
and twice that at low vc, and the sampled VCO input adds about 0.75 us of delay to the 0.5 us of
the switched capacitor. A time-domain model of the sampled loop (charge sharing at each phi1,
V_A recovering through R2, the hold at state 8) reproduced the ringing and settled best with
C_INT = 25 pF and R_z = 45 kOhm. C_INT is now 20 pF, which the start-up at ss_cold needs (see
the start-up note).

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

**The integrator bench typed in stale values.** ``benches/integrator.sp`` loaded the OTA with
R1 of 190 kOhm, R2 of 53.8 kOhm and a lone C_H, and took V_REF at vdd/3 from an ideal source
through 215 kOhm, against 168 and 47.5 kOhm in the converter and a tap that moves with the
corner. The bench is now a command bench (``benches/integrator.py``). The converter cell itself
loads V_F, held in phi1 at code 64, so C_R sits beside C_H for the whole run where the switching
joins it for 7 cycles in 16. The switched capacitor's mean resistance at lock stands in for its
switching, a res_high_po from the switch node cr to ground. The search that puts vc at mid-supply
trims that resistor's length, starting from R_eq at the tap, which is the mean resistance that
balances R1 and R2. V_REF comes from namtick_vref at the corner's tap, and the whole VCO loads vc
through its sample switch. ``signoff sim integrator --corner tt,ss_cold,ff_hot`` gave
(schematic, converter extracted, commit 643d916):

.. list-table::
   :header-rows: 1

   * - Corner
     - Tap
     - Resistor at balance
     - DC gain
     - Crossover
     - Phase margin
   * - ss_cold
     - 4
     - 1.000 R_eq
     - 90.4 dB
     - 254 kHz
     - 90.4 deg
   * - tt
     - 2
     - 0.994 R_eq
     - 87.4 dB
     - 336 kHz
     - 83.6 deg
   * - ff_hot
     - 1
     - 0.999 R_eq
     - 84.6 dB
     - 397 kHz
     - 75.6 deg

The old deck read 87.3, 79.2 and 70.6 deg in the CI run of aab1198.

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
the supply sweep 0.15% low at ss_cold and once sent the tuning secant to 1.5 MHz. Each new secant
point now stays within 20% of the nearest frequency tried, and the benches settled for 9 us.

That was still too short once the C_H preset had its own divider. The supply bench then read
1.38 %/V at ss_cold (11.253 MHz at 1.5 V against 11.272 MHz at 1.8 V), against 0.61 %/V in the
CI run of 267f8bc with the preset on a tap of the V_REF string. The same bench with an 18 us
settle read 0.279 %/V, with the 1.5 V point at 11.279 MHz, so the locked frequency had not moved
and the window was early. A 40 us probe of the 1.5 V deck at ss_cold, saving V_REF and V_A,
showed why. The 1 us ramp lifts V_REF to 1.13 V, and it recovers through the string alone. At
4.4 us it was still 62 mV high with the own divider and 6.5 mV high with the tap, whose preset
load pulled the string down. The OTA integrates that error, and the V_A error it leaves decays
with about 1 us, 0.35 mV (0.14%) at the 10 us window against 0.05 mV with the tap. The
lock-point decks now settle for 13 us (window from 14 us), which makes each probe run about a
quarter longer. They still let go of the presets and the OTA at ready rather than at the core's
release. That only moves the start-up transient, which has died away by the window, so the
release generator stays in ``namtick_core``.

With the 13 us settle the supply bench read 0.278 %/V at ss_cold, 0.611 %/V at tt and 0.610 %/V
at ff_hot, and tuning at tt gave a span of 30.35%, a largest step of 0.671% and a range margin
of 27.3%. All figures in this note are scratch runs of this change (schematic with the extracted
converter). The supply runs had the C_H divider at 3 in 21 units and the tuning run at 3 in 19
(see below). The lock-point decks let go of that preset at ready, long before their window.

**Start-up overshot while the presets let go during the ramp.** ready rises near 1.4 V, part way
up the 10 us ramp. The V-to-I of the VCO is referred to vdda, so its frequency keeps rising with
the supply, about 40 mV/us times 39 MHz/V, which a loop of about 50 kHz cannot follow. With the
presets let go at ready the first cycles after the ramp ran up to 86% above the final frequency
at tt and 3.9% at ss_cold (``startup`` bench, schematic). Four attempts are recorded, and the
fourth, with C_INT at 20 pF, is in the design.

- Attempt 1: a 1.8 pF ready-detect capacitor in the bias, which delays ready by several
  microseconds. ``signoff sim startup`` gave 76.6% at tt, 120.8% at ff_hot and 4.0% at ss_cold,
  with settling at 29.1 us at ss_cold, because ready then rose at 18.5 us there and at 9.4 us at
  ff_hot, still inside the ramp. An 11 us probe run of the same circuit at tt, saving the OTA
  and preset nodes, found two faults that the delay cannot cure. The unbiased OTA leaves its
  second-stage gate d2 near 0.8 V, so its output sinks about 100 uA and drags the 0.8 vdda preset
  of vc down to about 0.65 vdda. And the C_H preset takes its level from the V_REF string, so the
  current of R1 and R2 into that tap lifts V_REF from 0.343 to 0.41 vdda before ready. V_REF then
  falls by about 120 mV when ready rises, and the integrator drives vc down hard.
- Attempt 2: the OTA's second stage held off by readyb, the C_H preset moved to a 0.15 vdda tap
  of the switched preset divider, and a separate release delay (a quarter bias copy charging
  1.5 pF to an inverter). The same bench gave 6.8% at tt and 33.1% at ff_hot, but at ss_cold the
  loop never settled inside 40 us. The preset, then held at 0.75 vdda, puts the VCO at its floor
  of about 2 MHz, where vc is sampled once every 7 us, and the integrator ran vc to the rail
  before the first samples caught up.
- Attempt 3: a replica of the VCO's V-to-I for the vc preset (``namtick_vref``), the OTA biased
  at ready but clamped at its balance point until release, and a release generator in
  ``namtick_core`` (a copy of the OTA bias charging 0.35 pF after ready, held empty while the
  supply still rises). Both presets let go at release. The C_H preset was still a tap of the
  V_REF string. Scratch runs of this attempt gave 5.76% at tt, 1.32% at ss_cold and 15.4% at
  ff_hot, with settling at 22.3, 25.5 and 21.4 us (``startup``, schematic with the extracted
  converter). The tap's 108 kOhm cannot hold V_A against the current that R2 brings from V_F
  while the slow preset VCO draws little through C_R. A hand estimate puts V_A about a quarter
  above its lock value at release, where the 7.7 kOhm divider of attempt 4 holds it within a
  few percent, and the integrator overshot while V_A came down. In earlier scratch runs a
  switched divider of its own for the C_H preset met 2% at every corner, but it was not kept,
  because the supply bench read 1.55 %/V at ss_cold with it (see the note on the driven
  benches above).
- Attempt 4, in the design: attempt 3 with the C_H preset on its own divider of 3 in 21 string
  units (0.143 vdda, 7.7 kOhm), switched at both ends by release, so it draws nothing after
  release and vpre_a floats between the open preset switches instead of being pulled to a rail
  while they open. The V_REF string no longer feeds any preset. With C_INT at 25 pF
  ``signoff sim startup`` gave 0.0005% at tt, 0.0963% at ss_cold and 0.0001% at ff_hot, with
  settling at 21.5, 31.3 and 19.5 us (scratch runs of this change, schematic with the extracted
  converter), so settling missed its 30 us at ss_cold. There ready rises at 10.5 us and release
  at 16.1 us, the replica preset puts the VCO 43% slow, and the loop pulls in to 6.9% below its
  final frequency by 20.7 us. From there its own tail, which shrinks by a factor of about 0.7
  every 1.3 us, needed another 10 us to come within 0.5%. In the run with the 0.2 pF timer below,
  V_REF moved by only 0.4 mV after 17 us while V_F stayed 0.2 to 0.5 mV above it, so the tail
  was the loop's own settling at ss_cold. C_INT is now 20 pF, which speeds the loop by a quarter.
  The same bench then gave 0.0953% and 18.7 us at tt, 0.0031% and 22.2 us at ss_cold and 0.470%
  and 16.5 us at ff_hot (scratch runs of this change, schematic with the extracted converter),
  which meets both rows at every corner. At 17 pF ss_cold settled at 28.5 us but overshot by
  3.84%. The integrator's phase margin with 20 pF is 79, 87 and 71 deg at tt, ss_cold and ff_hot.

Three variants of attempt 4 with 25 pF were run and not kept. A 0.2 pF timer capacitor, which
moved release at ss_cold from 16.1 to 14.7 us, gave settling at 31.0 us there (0.097%), because
the tail is unchanged. The same with the C_H divider at 3 in 19 units (0.158 vdda) gave 30.7 us
and 0.065% at ss_cold, but 9.25% at ff_hot and 8.09% at tt (settling 17.9 and 21.8 us). At ff_hot
release then came at 11.8 us, 1.8 us after the end of the ramp, where the 0.35 pF timer releases
at 12.6 us, and the frequency peaked two divider cycles later. The replica preset with rpx at 90
and 75 kOhm instead of 110 (22% and 47% more current) settled at 31.2 and 31.1 us at ss_cold, so
the preset's distance from lock is not what sets the time there.

**A code change takes about 10 us to settle.** In the whole bench at tt (CI run of 0b3c52f) the
search's change from code 64 to 32 first lowers the frequency by about 1%, and it is still 4.4% below its
final value 4 us later, when the transistor run's window opens, and 0.7% below 8 us later. The
``code_step`` bench (``make code-step``) repeats the change without the logic, on held code lines
through 1 kOhm with 2 ns edges, and steps back to 64 16 us later. Its first run (the bench before
its step times were moved to 24 and 40 us, schematic transistors with the extracted converter)
gave these errors against the final frequency over the 4 us windows after each step:

.. list-table::
   :header-rows: 1

   * - Step
     - 0 to 4 us
     - 4 to 8 us
     - 8 to 12 us
   * - 64 to 32 (15.102 to 17.777 MHz)
     - -12.88%
     - -2.84%
     - -0.65%
   * - 32 to 64
     - +11.84%
     - +2.63%
     - +0.55%

``make code-step`` at commit dc0b72b gave -2.87% and +2.68% in the second window
(``doc/results/code_step.rst``). The slow part is the loop itself. Split into divider cycles, the error after the step to 32 falls
from -15.4% to -4.4% at 3.9 us and then by a factor of about 0.53 every 1.84 us, a time constant of
about 2.9 us, while V_REF averaged over a divider cycle never moves by more than 0.7 mV. V_REF
also dips by 17 to 19 mV and peaks at 7 to 8 mV at every switching cycle in the settled windows
before the steps, and the first window after each step reaches -19.9 mV at most, so the code step
adds little to that kick. V_A
is the loop's own error node, since the loop holds V_F at V_REF and so holds the mean of V_A at
V_F minus R2 times the current of R1 (284 mV at tt). It rose by 19 mV after the step to 32,
where the clock was slow, and fell by 20 mV after the step back, where it was fast, and in either
case came back with the frequency. An off hold bit does float near the V_A it was switched off at
(bit 6 at 209 mV, 75 mV under the mean, because the code edge fell inside phi1), and by charge
sharing alone it would pull V_A down by about 23 mV when it rejoins. A probe that held every off
bit near the mean of V_A through a resistor of 4 us times its capacitance removed that offset
(bit 6 at 282 mV before it rejoined), yet V_A still fell to 262 mV, and the steps settled more
slowly (-3.68% and +3.19% in the second window), because the resistors let the off bits take part
in the switching and moved the frequency at code 32 by -0.41%. So the hold bits' charge
sharing is not what keeps the step slow.

The loop's time constant is C_INT over K_VCO times the change of the converter's current with
frequency, about 3 us at tt with 39 MHz/V. Settling a 15% step to 0.3% within 4 us needs about
1 us, three times faster, which the sampled loop's 1.25 us of delay does not allow. Three scratch
runs of the same bench (extracted converter) moved vc by the expected step instead. Seven
minimum inverters on vdda drive binary cap_mim_m3_1 capacitors (4 um square for bit 0, times
the square root of two in side for each bit above) from the inverted code lines into one node,
which empties through a res_high_po resistor into the integrator. A code bit that rises then
takes its share of charge from the integrator and raises vc, and the 64 to 32 step needs 67 mV of
vc (1121 to 1054 mV), so about 2.1 mV a unit, with K_VCO near -39 MHz/V.

- Attempt 1: 100 kOhm into V_F, capacitors at the sizes above (about 33 fF for bit 0). The
  errors over the three windows were -1.41%, -0.76% and -0.15% after the step to 32 and
  -3.17%, -0.30% and -0.17% after the step back. The charge flowing through R_z into V_F
  kicks vc by the current times R_z, about 190 mV at its peak, so vc went 24 mV past its final
  value in the first divider cycle and the loop then took its own time to return.
- Attempt 2: 50 kOhm into cz, the node between R_z and C_INT, where the OTA holds the R_z drop
  and the charge goes straight into C_INT, with the capacitors scaled by 0.94 in side. The errors
  were -5.13%, +0.54% and +0.14% after the step to 32 and +4.22%, -0.32% and -0.13% after the
  step back. vc now overshoots (+2.96% at 2.6 us and -1.90% at 1.9 us), because the loop keeps
  integrating the old error until the VCO's next sample, so the step should be somewhat smaller
  than the full 67 mV.
- Attempt 3: as attempt 2 with the capacitors scaled by 0.82 in side. The errors were -6.18%,
  -0.58% and -0.15% after the step to 32 and +2.80%, -0.22% and -0.10% after the step back. The
  return to 64 now meets 0.3% in the second window, but the step to 32 falls short by 3 mV of
  vc (1059.5 mV at 4.4 us against 1056.4 mV at 14 us) and the step back still overshoots, so one gain cannot
  suit both directions at this bandwidth of the injection.

No attempt meets 0.3% in the second window after both steps, and none went in. The injected charge is
set by vdda and the MIM capacitors, while the step that vc needs follows K_VCO, which doubles
at low vc and moves with the corner, so a feed-forward of this kind needs the ss_cold and ff_hot
steps, the ``startup`` bench and the integrator's phase margin with the network on cz before it
can be adopted. In the three attempts the frequency at code 32 also came out 0.08%, 0.34% and 0.20%
above the run without the network, which was not explained. The item stays open as ``code-settle`` on
the pending list.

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

**The supply steps doubled the start-up bench's cost.** Holding every level until the loop had
recovered within 0.6% (16 us after each 0.3 V step, 12 us after each 50 mV step) made the run
96 us long, and one ss_cold run took 24.5 to 30.9 CPU minutes on a loaded machine. The bench now
runs the 50 mV pair, whose deviation and recovery the README and datasheet give, at tt only, and
then the 0.3 V pair at every corner with 6 us holds, which is enough to see a fall of release and
to take the deviation over 16-period windows. The recovery from a 0.3 V step is not measured in
CI. The run is 48 us at ss_cold and ff_hot and 72 us at tt. At ss_cold it took 13.5 CPU minutes
(``signoff sim startup --corner ss_cold``, schematic with the extracted converter, shared
machine) and gave release_falls 0 and deviations of +53.1% and -38.5%.

**Start-up at ss_cold settles later at the true tap.** The same run gave settle_us 26.65 us and an
overshoot of 1.05%, against 22.2 us and 0.003% in the CI run of aab1198 at the biased tap. ready
rose at 10.5 us and release at 16.1 us, so the loop took 10.6 us after release. Both rows are
still met, with 3.3 us and 0.95% of margin. The tap and the 5% longer resistors lower the loop
gain at ss_cold by about 8%, which slows the loop, and a smaller C_INT would win it back, but
that needs the phase margin, start-up and whole benches at every corner again and was not tried.

**Start-up overshot at the crossings of supply and temperature.** The start-up bench ran only at
the three sign-off corners. At ss with 1.95 V the clock ran 12.4% (-40 C) and 5.8% (85 C) above
its final frequency before release, and at 85 C with 1.5 V it overshot by 8.1% (ss) and 7.7% (tt)
after release (``startup_crossing`` rows, schematic with the extracted converter, commit
4f6f155). The bench also took its final frequency from the last four divider cycles before
36 us, which at ss_cold still lay 0.12% above the settled value, so the final now comes from the
whole cycles between 45 and 60 us.

There were two causes. The replica preset of vc sat only 3 to 5% below lock at ss and 1.95 V,
while its 12 kOhm source and the converter's regular-Vt preset switch let vc fall 40 to 70 mV
behind the ramp as C_INT charged. At 85 C and 1.5 V the ramp's charge on C_INT still flowed
through R_z into V_F at release, 14 mV above V_REF with a time constant of about 4 us, and the
OTA integrated it as a frequency error. The attempts below are scratch runs at the crossings, on
decks built from the bench's own netlist with a 48 us window.

- Attempt 1: V_F held at V_REF until release. 13.7% at ss, -40 C, 1.95 V, 3.9% at ss, 85 C,
  1.5 V, and ss_cold settled at 30.7 us.
- Attempt 2: C_INT's far plate held at V_REF until release, so the charge leaves through the
  string. 0.85% and 0.08% at 85 C and 1.5 V (ss, tt), but 16.1% at ss, -40 C, 1.95 V, because
  vc now had to charge C_INT against a fixed plate through the 12 kOhm preset.
- Attempt 3: attempt 2 with a stiff preset (lvt diodes from vdda into a resistor, no series
  resistor, so the slope against vdda is near one) behind the converter's switch. 6.1% at ss,
  -40 C, 1.95 V, where vc lagged the stiff preset by up to 68 mV across that switch.
- Attempt 4: attempt 3 with an lvt switch of its own from the preset to vc. Nothing ran fast
  before release, but the preset sat 215 mV above the lock vc at ss_cold and 187 mV at ff_hot,
  and the loop then overshot by 5.0% and 3.8% after release. The overshoot after release grows
  faster than the distance from lock.
- The preset's level was then swept. With lvt diodes its distance from lock differs by about
  110 mV between ss and ff at 1.95 V and by about 130 mV between -40 and 85 C at 1.5 V, so no
  level suits every crossing. Lowered until ff_hot overshot 1.0%, it left ss at 85 C and 1.95 V
  about 2 mV above the VCO's lock vc on a settled supply (operating point), and there the clock
  ran 10% fast during the ramp, because the VCO's bias lags a rising supply. Series resistance, a regular-Vt diode and a supply-dependent lift were
  tried on the operating point alone and each gave a worse spread.
- Attempt 5, in the design: attempt 4 at that lower level (six diodes of w = 4 into 56 kOhm), with
  the ramp detector lifting the preset by about 30 mV while vdda rises. The 0.2 pF timer tried
  with it let ss_cold go 1.3 us sooner and overshoot by 2.4%, so the timer stays at 0.35 pF,
  where ss_cold overshot by 1.1% and settled at 29.5 us. A C_H preset of 4 or 3.5 units in 21
  instead of 3 removed a small rise of vc at release at ss_cold but overshot by 2.8 to 11% at
  85 C. Letting the C_H preset go before the OTA, from a second inverter on the timer with a lower
  threshold, changed nothing at ss_cold, where both thresholds lie near 0.6 V.

The twelve crossings of the repaired circuit are in ``doc/results/startup_crossings.rst``.
ss_cold is still the crossing nearest its limits, and its settling moved between 29.2 and 30.8 us
over the variants above with little relation to the preset's level.

**The lock-point search spent about seven probe runs a point.** Each round probed two
frequencies a code, and every lock point started afresh from two probes 1% apart. The search
(``namtick/roots.py``) now probes one frequency a round and aims it 0.001% past its estimate, on
the side away from the nearest probe, so that a close estimate gives both the check and the far
side of the bracket in one run. The bracket (0.02%) and the check (0.01%) are unchanged. A sweep
carries the slope of its last lock point to the next one, scaled by the supply and inversely by
the frequency, because the converter's unbalanced current scales with both. The next point then
starts from one probe at its guess and a Newton step. The guesses come from the points already
found: supply along the line through the last two, temperature from R_eq at each temperature in
the null deck, and tuning from the array's fixed part fitted to code 0 and the farthest code
locked. Only the first point of a sweep starts from two probes, spread by its guess's known error.
Runs at tt, before at commit 4910dfe with ``rusage time`` added and after at commit 6411db5
(schematic, converter extracted, ``signoff sim BENCH --corner tt --samples 0``):

.. list-table::
   :header-rows: 1

   * - Bench
     - Lock points
     - Probe runs a point
     - CPU minutes
   * - ``tuning``, before
     - 9
     - 6.9
     - 9.4
   * - ``tuning``, after
     - 16
     - 2.6
     - 5.8
   * - ``supply``, before
     - 4
     - 7.0
     - 3.7
   * - ``supply``, after
     - 4
     - 3.0
     - 1.5
   * - ``tc``, before
     - 3
     - 7.3
     - 2.9
   * - ``tc``, after
     - 3
     - 3.3
     - 1.2

The CPU time is the sum of ngspice's analysis time over the probe runs, so the null deck is left
out. The runs after also start from an operating point rather than a supply ramp (see the note on
the supply row's ss_cold samples under Blocks). The old search returned probes up to 0.01% from the
zero, and the supply figure at tt read 0.570 %/V before and 0.513, 0.544 and 0.555 %/V in three runs
of the new search as it was refined, against a resolution of about 0.13 %/V between the 1.5 and 1.65
V points for roots within 0.01%. A probe aimed 0.001% past a close estimate keeps the root within
about 0.001% of the zero. A drive run of 13 frequencies at tt put the noise of the drift near 0.2
V/s, or 2e-6 of frequency.

**The first guess of a sweep lay 4 to 33% below the lock point.** ``trim.first_guess`` counts a
fixed 133 fF cell and a charge-sharing factor that was fitted while the null deck took the
string's current as R1's. With R_eq from the branch currents, code 64 at 1.5 V locked 4%, 18% and
33% above it at ss_cold, tt and ff_hot, mostly through the MIM corner. The lock-point benches
now measure one unit cell at the corner (an AC run of one cap_mim_m3_1, 152, 133 and 115 fF at
ss_cold, tt and ff_hot) and scale the guess by 1.17, which leaves 1.16 to 1.19 over the three
corners. The wiring of the drawn array, which does not follow the MIM corner, sets what is left.

**A released C_H preset node leaks up towards vdda at ff_hot.** After release vpre_a floats
between the open preset switches. In a 40 us lock-point deck at ff_hot and 1.5 V, near lock at
code 64, it rose from 0.24 V at release to 1.41 V by 20 us, and the drift of vc moved from
+27 V/s to -22.9 V/s meanwhile, with a time constant near 4 us. That is about 0.035% of
frequency. At 1.95 V the drift moved by 58 V/s and at code 127 by 44 V/s, so the off hold bits
are not the cause. At tt the drift stays within 0.3 V/s from 9 us on. The ramped decks showed the
same tail. The lock-point window opens at 14 us, when about a third of the move is left, some
0.01% of frequency at ff_hot. The path is likely the leakage of the preset switches between
vpre_a and V_A, which grows as vpre_a rises, but it was not probed. The core lets go of the same
node, so its locked frequency at ff_hot should also move by a few hundredths of a percent in the
first 20 us after release. Both the windows and the preset were left as they are (scratch runs of
commit 6411db5, schematic with the extracted converter).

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

The cause of that 1.63 %/V was found later. Each input gate couples its input to vdda (bulk on
vdda) or to the tail (bulk on the tail), and V_REF recovers from a supply step only through the tap
string's 215 kOhm. The supply bench ramps vdda in 1 us and measures 9 us later. With the 5000 um2
pair and 17 pF on V_REF, V_REF was still 5.6 mV low at 1.95 V and 0.67 mV low at 1.5 V at 10 us,
which reads as a supply sensitivity. With 900 um2 or more a side the ss_cold supply bench either
read 3.2 %/V or drove vc out of the integrator's range (lock-point decks of scratch copies, tt and
ss_cold). Tying the bulk to the tail coupled V_F into V_REF and cost some 30 deg of margin.

**The OTA's offset spread is 0.67 mV, held back by V_REF's source resistance.** The kit gives
pfet_01v8_lvt a threshold spread of 10.9 mV um, so the budget of about 0.3 mV needs some 2000 um2
a side or more, which the 215 kOhm string cannot settle. The second attempt, in the design until the third went in, had
600 um2 a side of pfet_01v8_lvt (two w = 20, l = 15) with the bulk on vdda, a strong-inversion lvt
mirror of two w = 6, l = 20 in series a side, a w = 4, l = 4 second-stage sink for zero systematic
offset, a 6 uA load, a 1.8 pF and 150 kOhm Miller network, and clamps that short d2 to d1 and cut
the second stage until release. Twenty fixed-seed samples of ``ota_offset`` gave sigma(Vos) of
0.67 mV at tt and 0.70 mV at ss_cold, and systematic offsets of +0.015, +0.049 and -0.009 mV at tt,
ss_cold and ff_hot (``ota_ac``). Gain is 89 to 90 dB and the integrator's margin 77, 85 and 68 deg
at tt, ss_cold and ff_hot, with V_REF fed through 215 kOhm of res_high_po as in the core. Ten
samples of the supply bench at tt read 0.10 to 1.17 %/V with the lock-point decks' earlier 9 us
settle, and up to 5.9 %/V was seen at ss_cold.

**How much offset the supply row allows.** An offset Vos of the OTA puts V_F at V_REF + Vos, so the
converter sees x + Vos/vdda instead of x. With R_eq = k R1 - R2 and k = x/(1-x), the frequency
moves by (R1/R_eq) Vos / ((1-x)^2 vdda), which is about 9.8 Vos/vdda with R1 = 168 kOhm,
R_eq = 40 kOhm and x = 0.34. That term falls with the supply, and over the 1.5 to 1.65 V step,
where the slope is largest, it adds 9.8 Vos/(1.5 V x 1.65 V), or 0.39 %/V for each mV. A scratch
run of the supply bench at tt with an ideal 1 mV source in series with the OTA's V_REF input (a
copy of the deck, not the product) moved the frequency at 1.8 V by +0.54% and the sensitivity from
0.61 to 0.95 %/V, so 0.33 %/V per mV (schematic, converter extracted). With a nominal sensitivity
of 0.55 to 0.67 %/V the row leaves 0.85 to 1.1 mV on the side that adds to it. Thirty samples
need about three sigma of room, so sigma(Vos) must stay below about 0.3 mV.

**A third attempt reached 0.16 mV with V_REF from eight parallel strings, and was not adopted.**
It lowers V_REF's source resistance first. The string is repeated eight times in parallel, which
keeps every tap ratio exactly, and the trim mux switches are w = 2. An op probe of the cell with
10 nA into V_REF gave 27.5 kOhm at tap 3 at tt, against 215 kOhm, of which the minimum-width mux
took 16 kOhm. The string takes 16.3 uA at 1.8 V instead of 2.0 uA, about 25.6 uW more. The OTA had
6000 um2 a side (eight pfet_01v8_lvt of w = 50, l = 15, bulk on vdda), a 4 uA tail, a mirror of two
nfet_01v8_lvt w = 12, l = 20 in series a side at the same current density, and a 6 pF and
150 kOhm Miller network (4.2 pF and 100 kOhm gave 62 deg at tt and 50.5 deg at ff_hot). Runs of
that change (schematic, converter extracted where the bench uses it) gave:

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold
     - tt
     - ff_hot
   * - ``ota_offset``, sigma(Vos) of 20 samples
     - 0.186 mV
     - 0.158 mV
     - not run
   * - ``ota_ac`` systematic offset
     - +0.057 mV
     - +0.024 mV
     - +0.001 mV
   * - ``ota_ac`` gain
     - 89.8 dB
     - 90.7 dB
     - 89.7 dB (84.5 dB at 1.5 V)
   * - ``integrator`` phase margin
     - 94.0 deg
     - 82.1 deg
     - 71.6 deg
   * - ``supply``, nominal
     - 0.426 %/V (tap 4)
     - 0.499 %/V (tap 2)
     - 0.592 %/V (tap 1)
   * - ``supply``, 10 samples
     - not run
     - 0.376 to 0.685 %/V (8 of 10 run)
     - not run
   * - ``tuning`` range margin
     - not run
     - 25.2% (tap 2)
     - -0.71% (tap 1)

The eight strings forced the correction of the null deck below, which moves every corner to a
lower tap. At ff_hot code 127 then locks at 16.11 MHz, so ``range_margin`` would be lost until the
converter's range is re-centred, which changes the drawn converter. The start-up, whole and
temperature benches and the mismatch runs at ss_cold and ff_hot were not run on it. The
offset and the tt samples show that a plain two-stage OTA can meet the row once V_REF is stiff,
and the change waits for the re-centred converter. The slew up of ``ota_offset`` fell to 0.10 V/us at
ss_cold, and one ss_cold sample found no crossing within its 25 us window.

**The third attempt went into the design once the range was re-centred.** With the converter
re-centred at the true taps (see the notes below) the clean-clone CI run of fbccbb9, still with
the 600 um2 pair and one string, read 7 of 30 supply samples over 1 %/V: 0.163 to 1.403 %/V at
tt and 0.292 to 1.455 %/V at ff_hot (schematic, converter extracted). Before the re-centring the
same seeds had read 0.150 to 0.757 and 0.188 to 0.888 %/V; why the spread widened was not
found. With sigma(Vos) of 0.67 mV the analysis above allows such a spread, so the eight strings
and the 6000 um2 pair of the third attempt went in as they were run then: the strings as eight
instances of ``namtick_vref_string``, mux gates of w = 2, a 4 uA tail, a w = 12, l = 20 mirror
and a 6 pF, 150 kOhm Miller network. ``signoff sim supply --samples 10`` on that tree
(schematic, converter extracted) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal
     - 10 samples
     - Taps of the samples
   * - ss_cold
     - 0.413 %/V
     - 0.130 to 0.639 %/V
     - 6 to 7
   * - tt
     - 0.492 %/V
     - 0.223 to 0.667 %/V
     - 3 to 4
   * - ff_hot
     - 0.546 %/V
     - 0.318 to 0.735 %/V
     - 3

``ota_ac`` at tt read +0.024 mV of systematic offset and 90.7 dB, the integrator's margin was
88.8 deg at tt and 78.5 deg at ff_hot, and ``ota_offset`` at tt slewed up at 0.22 V/us into
C_INT (single runs, schematic). The V_REF strings add about 26 uW and the tail 2 uA.

**One wide string in place of eight saves little CPU time.** With the eight strings the whole
bench at ff_hot took 32.3 CPU minutes (``signoff sim whole --corner ff_hot``), against 27.5 in the
CI run of fbccbb9. Each res_high_po brings an internal node and its parasitic capacitance, so
eight strings add some 440 devices. Three copies of that corner's deck, cut to 14 us, took
257.6 s with the eight strings, 224.7 s with one string of w = 1 and 220.8 s with one string of
w = 8 (one ngspice thread each, run side by side). The string in the design is now one of w = 8:
the same area, 18.8 uA against 18.9 uA at 1.8 V and 27 C, and, with its segments 0.65 um longer
(l = 54.85), x at taps 0, 3 and 7 within 1e-5 of the w = 1 string at -40, 27 and 85 C (operating
points at ff). The whole run at ff_hot on it then took 31.6 CPU minutes (code 116, 15.991 MHz,
lock at 87.0 us, schematic with the extracted converter, alone on the machine), so the first
14 us did not stand for the run, and the rest of the rise since fbccbb9 was not traced; the
larger OTA is the other change in between. Its mismatch draws differ from those of the eight
strings, so the supply samples were run again; the runs are below.

``signoff sim supply --corner tt --samples 10`` with the w = 8 string (schematic, converter
extracted) read 0.504 %/V at the nominal point on tap 3, and 0.350 to 0.834 %/V over the 10
samples on taps 3 to 4, each sample with a figure after 12 to 14 probe runs. The widest sample
is another draw than with the eight strings, whose samples read 0.223 to 0.667 %/V. ss_cold and
ff_hot were run on this string only in the clean-clone CI run of 01bff93, where every one of the
30 samples gave a figure and met the row: 0.298 to 0.829 %/V at ss_cold, 0.350 to 0.834 at tt
and 0.448 to 0.884 at ff_hot, so ``supply_sensitivity_mismatch`` left the pending list. The same
run took 34.0, 35.0 and 37.8 CPU minutes for the whole bench at ss_cold, tt and ff_hot, and the
CI run 2548 s in all.
Two copies of that run's ff_hot deck, cut to 14 us and run side by side, took 325.2 s as they
were and 288.8 s with the OTA of fbccbb9 (600 um2 a side) put back, so the larger OTA accounts
for about a tenth of that stretch; the same cut of the deck had taken 220.8 s in the first study
above, on another day's run, so these short runs compare only within one pair.

**The null deck counts the string's current as R1's.** ``benches/trim.py`` takes R1 and R2 from
the current of the deck's only supply, which also feeds the V_REF string. With one string (2 uA
beside about 7 uA in R1) that moves k_null to 0.5214 at tt, against 0.5090 from R1's own current,
which matches the ``resistors`` bench (x_null 0.3373). With eight strings it read 0.544 and chose
tap 6 at tt. A copy of the deck with the string on its own source moved the best taps from 6, 3
and 2 to 4, 2 and 1 at ss_cold, tt and ff_hot. The fix is not in the design yet, because the
lower taps raise the locked frequency (code 64 at 15.54 MHz on tap 2 against 15.10 MHz on tap 3
at tt) and the range must be re-centred with it. With the replica and C_H preset branches of
the start-up the null at ff_hot reads 0.540 and picks tap 5, where it read 0.516 and tap 2 before
them (null decks of the supply bench at ff_hot, commit 324d1d0 and this change). The likely cause
is the leakage of those branches while they are off, which the deck also counts as R1's current
and which grows fast with temperature. It was not probed. The temperature bench judges the taps
in use, and reads 62 ppm/C at ff_hot on tap 5 (scratch run
of this change).

The null deck now holds V_F with a source at 0.30 and 0.38 vdda, with both switch phases on so
that V_A drains to ground. At each level the source takes the difference of R1's and R2's
currents, and the two levels give both conductances from their own voltage drops, so nothing that
the supply feeds beside R1 enters the null. ``tests/test_trim.py`` runs the deck on a pair of
linear resistors with a known null of 0.508235, with and without 2 uA drawn beside R1 inside the
cell, and both give the null within 1e-4 and the same tap. On the converter (scratch
``signoff sim`` runs, schematic with the extracted converter) k_null came out 0.53218, 0.50902
and 0.50578 at ss_cold, tt and ff_hot, and the tap rule picked taps 4, 2 and 1 of the string as it
was then. At those taps code 0 locked at 17.396 MHz at ss_cold and code 127 at 16.192 MHz at
ff_hot, so the range missed 16 MHz at ff_hot by 1.2%.

**The range was re-centred on the true taps.** R1 and R2 were lengthened together (segments of
75.17 and 97.19 um, 4.96% more resistance each at tt), which keeps their ratio and the null, and
which scales R_eq by (17.396 + 16.192)/32. Code 0 then locked at 16.571 MHz at ss_cold and code
127 at 15.423 MHz at ff_hot, 3.6% inside both ends (scratch lock-point runs, schematic with the
extracted converter). The drawn converter follows from the same two lengths in the Magic script,
and its own sign-off (``signoff run signoff/namtick_converter.toml``) passed with DRC zero, LVS
matched and the step and span rows met. The V_REF string was then centred on the typical null
by moving two units from its bottom to its top. A tap step is one unit, so this renumbers the
taps and leaves every corner's k as it was: taps 6, 3 and 3 at ss_cold, tt and ff_hot.

**Two ss_cold samples of the supply row gave no figure.** In the CI run of aab1198 (schematic,
converter extracted) every mismatch sample of the supply bench that gave a figure lay within
1 %/V, from 0.146 to 0.836 %/V over the three corners. Samples 4 and 10 at ss_cold gave none. The
first probe of the lock-point search at 1.5 V ran at about 13.4 MHz, some 19% above the lock near
11.25 MHz, and vc left the integrator's range within the window, so the bench stopped. The first
guess comes from the null deck's R_eq and a fixed charge-sharing factor, and both are skewed by
the supply current that the deck counts as R1's (see the note above). With C_INT at 20 pF the drift
over the window is a quarter larger than with 25 pF, which may be why it showed now. A first guess
from the sample's own nominal run, or a probe that treats vc at a rail as a drift of known sign,
would give these samples a figure. Neither was tried.

A probe whose vc reaches a rail now counts as a drift of its sign, and the first guess uses the
corrected R_eq at the corner's own unit cell (see the lock-point note under Benches). With that
alone, samples 3 and 9 of a 10-sample run at ss_cold still gave no figure (scratch run of
commit 462c974, schematic with the extracted converter). Every probe from 8.8 to 12 MHz railed
high, and below 8.8 MHz vc fell at about 33 kV/s, so the railing came from the start of the deck
rather than from the frequency. A probe of sample 3 with V_REF and V_F saved showed the cause.
The 1 us supply ramp lifts V_REF to 1.2 V through the OTA's input gates, and at ss_cold and
1.5 V the trim mux, whose minimum pass gates barely conduct near mid-rail, let it down at about
50 mV/us, so it was still 160 mV high at 8 us. The OTA integrated that error and drove vc into
the upper rail, where a probe near lock cannot move it within the window. The lock-point decks
now start from an operating point with the presets held and let go of them at 1 us, as the core's
release does, so V_REF starts at its tap. ``signoff sim supply --corner ss_cold --samples 10``
then gave a figure for all ten samples, 0.156 to 0.896 %/V, with 0.326 %/V nominal (schematic,
converter extracted, commit 6411db5). Sample 4 is the highest, and its 1.5 V point moved by
-0.011% against the ramped deck. The same runs at tt and ff_hot gave 0.150 to 0.757 %/V and
0.188 to 0.888 %/V (tt at commit 643d916, ff_hot at 380e07e, which differs from it only in line
breaks), so all 30 samples meet the row with today's OTA and the single string, and neither the
eight strings nor a larger input pair was adopted. The start-up bench ramps over 10 us, which lifts V_REF less,
and was not run with mismatch, so the slow mux there is not known.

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
because two counts on the same ramp read the same error. The transistor run waits much less on
its 2 us ramp (see the note on the trial length below).

**Each trial took 15 reference cycles.** The count was read after three stable samples. The
counter has stopped before the returned enable can fall, so one stable sample is enough, and a
trial now takes 13 cycles.

**The search ignored ready once it had started.** If vdda collapsed inside a window, the count
read low, the bit was dropped and the search ended some 10% off with lock low, and nothing
started it again. In every state of the search, ready falling now closes the window, returns
the code to 64, clears the kept bits, the bit index, the code-0 trial and the counts, and waits
for ready again. ready clears the first flop of its synchroniser and the VCO domain at once, so
a drop is not lost while the reference is absent, and the search itself still sees only the
second flop. When the reference comes back after ready, the search takes one step on its old
state before it sees the drop. That step can close the cut window but cannot read it, because
its returned enable is still high. The testbench drops ready inside a window with the reference
present and with it stopped, and a planted bug that lets a window run on fails both cases.

**Each trial still took 13 reference cycles.** The returned enable and the count each crossed
on two rising-edge flops, and the count was used one stable sample later, five cycles after the
window. The enable now goes back through one more VCO flop than the counter sees, so it falls a
VCO cycle after the count's last step, and both cross on the falling edge of the reference and
then the rising edge. A low enable then means a count that has stopped, and no stability check
is needed. From 8 MHz up the count is read two cycles after the window, so a transistor-run
trial takes 10 cycles, with settling and window unchanged at 4 us each. The first window of
the whole bench still has to wait for the loop, which settles about 13 us after the 2 us ramp,
so START is now 7 and that window opens at 16 us. The latest lock is then at 98 us, and the
bench ends at 106 us instead of 146. The testbench's slow start now reaches full speed 13 us
after ready instead of 20 us, which matches that settling. The whole bench at tt (commit
d19898a, schematic transistors with the extracted converter) changed code every 10 us from
22 us, locked at 87.0 us on code 51 at 16.1086 MHz (0.68%) and took 30.2 CPU minutes, still
above the budget of 25. Code 52 ran at 15.996 MHz in its window, nearer the target, but one
count of a 4 us window is 1.6%, so the transistor run cannot tell the two codes apart.

**reset_n and ready rose on a reference edge.** reset_n in the whole bench, and reset_n and
ready in the d_cosim deck, rose about 20 ps before a reference edge (the reference's RC), so when
the search saw them rested on the order of two events. They now rise between reference edges. The whole bench keeps its
timeline (ready seen at 5 us), and the d_cosim test checks the lock time and every trial change
against the run build's parameters.

**The wake count was sized for a 45 MHz start-up.** WAKE was 2048 clk_out cycles, which held lock
low about 100 us after the clock had settled once the presets removed the overshoot. The wake
ramp of vdda is now bounded at 20 us, and ready rises at 1.0 V at the earliest, about half way
up. The rest of the ramp and 20 us of settling at up to 17 MHz take about 510 cycles, so WAKE
is now 1024. The testbench's wake case ramps the clock from slow up to 17 MHz over the 20 us,
raises ready at 1.0 V of 1.95 V and keeps 17 MHz for 20 us after the ramp. In the run build
lock rose 1024 cycles after ready, 54.7 us after the end of the ramp (Icarus, behavioural VCO).

Model
-----

**The charge balance alone ran low.** With R1, R2, the tap ratio, the offset and the arrays from
block runs, the model's lock points at tt lay 0.533% below the transistors' at code 0 and 1.101%
below at code 127. Neither an extra R2, a shorter phi1 nor a parasitic on C_R removed the trend
with the code. The OTA holds only the mean of V_F, and V_F sags while C_R shares its charge, which
lowers the charge that C_R carries away, more so the larger C_R. A numeric periodic solution of
V_F on the OTA's gate capacitance and the integrator branch moved every code alike and kept the
trend, so the model now carries the sag during phi1 as a share at C_R(0) plus a growth with C_R,
fitted to lock points at codes 0 and 127. At tt it then lies within 0.054% of all 16 lock points
of the tuning bench (parameters of a whole-bench run of f2079a8 at tt, lock points of the CI run
of d7a5d0b).

**A cut log line read as a number.** ngspice writes its notes to stderr unbuffered and its
printed values to a block-buffered stdout, so a gmin-stepping note landed inside a printed value,
and the reader took the first digits of C_H at code 64 as the whole value. Every ngspice run now
goes through ``stdbuf -oL``, and the model's reader wants the number to end its line.

**The ring did not start from an operating point.** The VCO run gave no edges at ss_cold, because
a ring at its DC balance point stays there. Its supply now ramps over 20 ns. The control level
that puts 16 MHz in the middle of the tuning curve moves from 0.28 vdda at ss_cold to 0.74 vdda
at ff_hot, so the run holds five levels and leaves out any level where the ring runs too slowly
for a whole period.

**The block session cost 7.7 s a sample.** Every operating point solved the bias and the OTA again,
and the tap ratios took eight of them. The string, the bias and the OTA now have their own supply,
turned off once they are read, the eight taps come from one operating point through the string's
own nodes, and R1 comes from the converter's own supply current, so one point gives both resistors.
The session then took 2.2 s at ss_cold.

**A search that never locked crashed the sample.** With a patched string the model's search found
no code within tolerance, lock stayed low, and the testbench stopped, so signoff would have counted
the fault's run as a crash rather than a miss. The testbench now prints lock and measures the
frozen code either way, and a sample counts as within only when lock is high.

**Mismatch moved the slow corner's tap.** The first ``model_cal`` applied the tap rule to each
sample's own R1 and R2, and at ss_cold many samples picked tap 7 (the tap read 6 to 7 with a
spread of 0.49 over 50 samples at each temperature), where code 0 lies below 16 MHz. Every miss
was on tap 7, pinned at code 0 without lock, and the yield read 0.84 and 0.94 at -40 and 85 C. The trim pins are set for a process
corner, not a die, so each sample now takes the slow corner's tap from the null deck with the
kit's mismatch switched off, and 50 samples at each temperature were all within, the largest
error 0.36% (``signoff sim ... model_cal --corner ss_cold --samples 50``).

**CI ran past 45 minutes with the model.** The clean-clone CI run of 4a7d12e took 2704 s and that
of 6f091c7 2794 s, both with every row met. In both the last bench to end was the tuning bench at
ff_hot, which the row order queues last and which took 8.5 and 10.7 minutes alone, after
30 minutes in which all eight cores were busy. The whole bench at ff_hot, started first, took
34.7 and 41.1 CPU minutes for the same deck, so the cost of a run moves by a sixth with the load
on the machine. Between the two runs every Python process was held to one OpenBLAS thread (each
import of numpy had cost 0.8 CPU seconds in idle threads, 400 times in the calibration samples),
the calibration samples held the VCO at three shorter levels, and pytest ran beside the sign-off.
A third attempt locked the tuning bench's lower and upper codes in two chains side by side, each
with its own run folders. At ss_cold the chains gave the same steps within 0.002% and the same
span and range margin as the single chain (``signoff sim ... tuning --corner ss_cold``, against
the CI run of 6f091c7), for 6.9 rather than 5.2 CPU minutes of probes. In CI (run of 8d27164) the
extra processes slowed everything beside them: the whole bench at tt and ff_hot ended at 43.6
minutes and CI took 2908 s. The chains were taken out again. CI's time stays open as ``ci-time``.
