Namtick datasheet
=================

Namtick is a self-calibrating 16 MHz RC frequency reference for a low-power radio SoC on SKY130. It
clocks the radio for the first few hundred microseconds of each wake-up, until the crystal has
settled. A frequency-locked loop holds a current-starved ring VCO at the frequency where a switched
capacitor C_R, clocked at f/16, draws the current that two poly resistors allow. The two resistors
(res_high_po and res_generic_po) drift the same way with temperature, and the loop locks to their
difference R_eq = x/(1-x)·R1 − R2, whose first-order temperature term cancels at the right tap x of
the V_REF string. Because V_REF is a fixed share of vdda, the supply cancels to first order as
well.

At power-on a successive-approximation search in the always-on logic sets the 7-bit code of C_R
against a 1 MHz reference and freezes it. The code is kept through sleep, and a wake needs neither
the reference nor a new search.

Block diagram
-------------

::

    trim[2:0] ──► vref ─────────── V_REF ──► (+) ota ──┬── vc ──► S/H ─► vco ──┬──► clk_out
                                                       │                        │
    vdda ── R1 ──┬── V_F ─────────────────────► (−)   C_INT + R_z          clockgen ÷16
                 │                                     │                   phi1, phi2, samp
                 └─────────────────────────────────────┘                        │
                 R2                                                             │
                 └── V_A ── C_H (copy of C_R, same code)                        │
                      └── SCR (phi1: V_A to C_R, phi2: C_R to ground) ◄─────────┘
    ref_clk, reset_n ──► namtick_cal (SystemVerilog, vddd) ◄── clk_out, ready
                         namtick_cal ──► code[6:0] ──► C_R and C_H, lock

The OTA integrates the difference between V_F and V_REF on C_INT, and the VCO samples vc once per
divider cycle, right after phi1. A beta-multiplier bias raises ready once it is up, and the
start-up cell holds vc, V_A and the far plate of C_INT at their presets until the OTA has settled
and the supply ramp has ended. The loop then pulls in from below. At the twelve crossings of
process, 1.5 and 1.95 V and -40 and 85 C, start-up from a 10 us ramp at code 64 settled within
29.49 us and overshot by at most 1.78% (``doc/results/startup_crossings.rst``, schematic with the
converter extracted). The converter core (R1, R2, C_R, C_H and their switches) is drawn in Magic.
The other analog blocks are SPICE netlists of SKY130 devices, and the search is
``rtl/namtick_cal.sv``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Description
   * - vdda
     - supply
     -
     - Oscillator supply, 1.5 to 1.95 V, removed in sleep
   * - vddd
     - supply
     -
     - Always-on supply of the logic, at the level of vdda while awake
   * - vss
     - ground
     -
     - Common ground
   * - ref_clk
     - input
     - vddd
     - 1 MHz reference, present only at power-on
   * - reset_n
     - input
     - vddd
     - Power-on reset, starts one search, which waits for ready
   * - trim[2:0]
     - input
     - vdda
     - Static tap of the V_REF string
   * - clk_out
     - output
     - vdda
     - 16 MHz clock, 100 fF load
   * - lock
     - output
     - vddd
     - High once the search has frozen a code within tolerance, low while ready is low, high
       again at wake after WAKE clk_out cycles
   * - code[6:0]
     - output
     - vddd
     - Frozen frequency code, held while vddd is up

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - vdda
     - 1.5 to 1.95 V
   * - vddd
     - Same level as vdda while awake, kept up through sleep
   * - Temperature
     - −40 to 85 C
   * - ref_clk
     - 1 MHz with real edges, needed from reset until lock at power-on only
   * - Power-on ramp of vdda
     - At most 2 ms
   * - Wake ramp of vdda
     - At most 10 us
   * - clk_out load
     - 100 fF
   * - trim[2:0]
     - Tap 6 at the ss process corner, tap 3 at tt and ff, held static

The power-on ramp is bounded by the search's wait of START reference cycles after ready, which must
outlast the rest of the ramp. The wake ramp is bounded because the start-up cell holds its presets
only while vdda rises faster than about 0.1 V/us. On a slower ramp the loop is let go before the
ramp ends, and start-up on such a ramp was not run. The wake count itself outlasts a 20 us ramp.

The tap is the one whose x/(1-x) lies nearest the first-order temperature null of the converter's
resistors at that process corner (``benches/trim.py``), and every bench that locks the loop uses
it. The rule gives the taps in the table at the three sign-off corners. How the tap of a given die
is found was not simulated.

Calibration and timing
----------------------

The search starts once reset_n has been released and ready has crossed into vddd. reset_n may be
released before vdda is up, because ready reaches the logic through an isolation buffer with a
keeper and a two-flop synchroniser. The search first waits START reference cycles so that a slow
power-on ramp has ended. It then tries the seven bits from the top down, starting from code 64.
Each trial sets the code, waits SETTLE reference cycles for the loop to settle, and counts clk_out
over WINDOW reference cycles against a target of 16 counts per reference cycle. A bit is kept when
the count lies above the target. The search ends on whichever of its last two codes c and c + 1
counted nearer, applies it, and raises lock SETTLE cycles later if that count lies within 5 counts
of the target (0.49% with the product's window). A search that runs into either end of the range
leaves lock low.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Product
     - Transistor run
     - Unit
     - Meaning
   * - START
     - 1024
     - 7
     - reference cycles
     - Wait after ready before the first trial
   * - SETTLE
     - 16
     - 4
     - reference cycles
     - Settling after each code change, and before lock
   * - WINDOW
     - 64
     - 4
     - reference cycles
     - Count window of each trial
   * - WAKE
     - 1024
     - 1024
     - clk_out cycles
     - Count after ready at wake before lock rises

With the product's parameters lock rises about 1.6 ms after ready (1024 + 7 × (16 + 64) + 16 = 1600
reference cycles, plus a cycle or two to read each count). The whole-circuit bench runs the search
with the transistor run's set, to keep one corner within the time of CI.

If ready falls during the search, the window closes, the code returns to 64 and the search starts
over once ready is back, so a brown-out with the reference present costs only time. In sleep vdda
is removed and vddd stays up. lock falls with ready and the code is held. At wake no search runs.
The loop starts from the kept code, and lock rises again once clk_out has run WAKE cycles after
ready, which is about 64 us at 16 MHz. The Icarus testbenches of a late ready, of ready falling
inside a window and of sleep and wake pass in the CI run of 175393c (rows
``search_waits_for_ready`` and ``lock_waits_for_wake``).

A supply step after lock moves clk_out, because the VCO's V-to-I and its hold capacitor are
referred to vdda while vc is held on C_INT against V_F. vdda should therefore come from a quiet
supply. Once released, the start-up cell stays released until ready falls, and no step in the
start-up bench re-engaged the presets (row ``supply_step_release``).

Electrical characteristics
--------------------------

The figures come from the clean-clone CI run of commit 175393c, in which ``namtick`` and
``namtick_converter`` both ended SIGNOFF PASS. Min and Max
are taken over the three corners below and over any mismatch samples, and Typ is tt (the mean of
the tt samples for a mismatch row). A dash means that the figure is not run at tt, or is run at tt
alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdda, vddd
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.5 V
     - −40 C
     - high
   * - tt
     - tt
     - 1.8 V
     - 25 C
     - typical
   * - ff_hot
     - ff
     - 1.95 V
     - 85 C
     - low

The Source column says what was simulated. A "schematic" figure comes from the blocks on schematic
transistors, with junction areas and estimated wire loads, and from the converter's extracted
netlist (capacitance only), since every bench that uses the converter simulates its layout. signoff
calls such a run "schematic". An "extracted" figure comes from the drawn converter alone, with V_F
held at V_REF. A "model" figure comes from the real-number model, whose parameters are taken from
transistor block runs at the same corner. The logic's power comes from OpenSTA on the routed logic
with its extracted parasitics.

The table below is printed by this command, where RUN is the folder of the CI run::

    python3 doc/datasheet_table.py RUN/build/signoff --run "CI run of 175393c"

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Run
   * - Calibrated frequency error (magnitude), 4 us settling and 4 us windows
     - 0.6992
     - 1.619
     - 1.861
     - %
     - schematic
     - CI run of 175393c
   * - Frozen code, 4 us settling and 4 us windows
     - 2
     - 52
     - 114
     -
     - schematic
     - CI run of 175393c
   * - Temperature coefficient, box over -40 to 85 C at 1.8 V
     - 66.34
     - 68.45
     - 71.76
     - ppm/C
     - schematic
     - CI run of 175393c
   * - Supply sensitivity, 1.5 to 1.95 V
     - 0.4174
     - 0.5036
     - 0.5455
     - %/V
     - schematic
     - CI run of 175393c
   * - Supply sensitivity, 10 mismatch samples a corner
     - 0.2984
     - 0.5475
     - 0.8836
     - %/V
     - schematic
     - CI run of 175393c
   * - Power from vdda, search frozen
     - 55.56
     - 86.76
     - 122.7
     - uW
     - schematic
     - CI run of 175393c
   * - Power of the logic at 16 MHz, search frozen
     - –
     - 31.63
     - –
     - uW
     - extracted (routed logic)
     - CI run of 175393c
   * - Start-up settling to 0.5%, code 64, 10 us ramp
     - 18.99
     - 18.99
     - 29.49
     - us
     - schematic
     - CI run of 175393c
   * - Start-up overshoot, code 64, 10 us ramp
     - 0.2959
     - 0.2959
     - 1.296
     - %
     - schematic
     - CI run of 175393c
   * - Frequency change after vdda rises 50 mV in 100 ns
     - –
     - 9.747
     - –
     - %
     - schematic
     - CI run of 175393c
   * - Frequency change after vdda falls 50 mV in 100 ns
     - –
     - -8.298
     - –
     - %
     - schematic
     - CI run of 175393c
   * - Back within 0.6% after the 50 mV rise
     - –
     - 5.227
     - –
     - us
     - schematic
     - CI run of 175393c
   * - Back within 0.6% after the 50 mV fall
     - –
     - 5.578
     - –
     - us
     - schematic
     - CI run of 175393c
   * - Tuning span
     - 30.01
     - 30.25
     - 30.48
     - %
     - schematic
     - CI run of 175393c
   * - Tuning step, largest
     - 0.677
     - 0.6826
     - 0.6892
     - %
     - schematic
     - CI run of 175393c
   * - Tuning span, converter alone
     - 30.17
     - 30.42
     - 30.62
     - %
     - extracted
     - CI run of 175393c
   * - Tuning step, converter alone
     - 0.6784
     - 0.6851
     - 0.6936
     - %
     - extracted
     - CI run of 175393c
   * - Range margin at the corner's tap
     - 3.074
     - 26.21
     - 26.21
     - %
     - schematic
     - CI run of 175393c
   * - clk_out period ripple, peak to peak
     - 0.2272
     - 0.2272
     - 0.4538
     - %
     - schematic
     - CI run of 175393c
   * - Integrator phase margin
     - 78.54
     - 88.88
     - 101
     - deg
     - schematic
     - CI run of 175393c
   * - Calibration yield, 200 samples at ss_cold, -40 and 85 C
     - 1
     - –
     - 1
     -
     - model
     - CI run of 175393c
   * - Model against transistors, locked frequency
     - 0.0124
     - 0.0145
     - 0.1931
     - %
     - model, schematic
     - CI run of 175393c

The calibrated error and the frozen code come from the whole-circuit bench, which runs the search
with 4 us settling and 4 us windows. Its row is held to 2.5%, which adds one count of a 4 us window
(1.6%) and the residual of a 4 us settling to 0.6%, and the code that it freezes can differ from
the product's. The 0.6% of the specification at the calibration temperature applies to the
product's 64 us windows, and is judged on the model by the calibration yield (at least 198 of 200
samples at ss_cold, −40 and 85 C). In this run all 400 samples lay within 0.6%, the largest error
0.4055%, about the half step of the array plus one count of the window.

The temperature coefficient and the supply sensitivity are taken at code 64 and the corner's tap.
Their benches drive the converter and the integrator from the clock generator's schedule at a fixed
frequency and find the frequency at which the integrator stops drifting. The VCO itself is left
out. The temperature coefficient is the box over −40, 25 and 85 C at 1.8 V for each process corner,
and the supply sweep (1.5, 1.65, 1.8 and 1.95 V) runs at the corner's temperature.

Power is drawn from vdda with the search frozen and clk_out loaded, averaged over whole divider
cycles. The specification's limit of 120 uW applies at tt, and the figure at ff_hot (1.95 V and 85
C) lies above it. The logic adds its own 31.63 uW from vddd at tt with vco_clk at 16 MHz, so the
IP draws about 118.2 uW in all at tt. Almost all of the logic's share is vco_clk's tree and the
clock pins of the VCO-domain flops, which keep toggling after the search has frozen. The range margin is the room left at the corner's tap for calibration at another
temperature and for mismatch, the smaller of f(0)/16 MHz − 1 and 1 − f(127)/16 MHz. The period
ripple is the peak-to-peak spread of single clk_out periods after lock, which the converter's
ripple sets. It is deterministic and is no measure of jitter.

Plots
-----

.. figure:: plots/temperature.png

   Locked frequency against temperature at code 64 and 1.8 V, from the ``tc`` bench of the CI
   run of 175393c (schematic, converter extracted).

.. figure:: plots/supply.png

   Locked frequency against vdda at code 64 and each corner's temperature, from the ``supply``
   bench of the CI run of 175393c (schematic, converter extracted).

.. figure:: plots/tuning.png

   Locked frequency against code at each corner's tap, from the ``tuning`` bench of the CI run of
   175393c (schematic, converter extracted).

.. figure:: plots/startup.png

   Start-up from a 10 us supply ramp at code 64, from the ``startup`` bench of the CI run of
   175393c (schematic, converter extracted).

.. figure:: plots/layout.png

   The drawn converter core (``make layout layout-png``).

.. figure:: plots/calibration.png

   Calibrated frequency error of the model's product search over 200 mismatch samples at each of
   −40 and 85 C at ss_cold, from the ``model_cal`` bench of the CI run of 175393c (model, with
   parameters from each sample's own block runs on schematic transistors and the extracted
   converter).

Start-up at a wake, from the kept codes 0 and 127, is recorded in ``doc/results/wake.rst`` (runs
made before the start-up cell took its present presets at commit 5c5cef6, and not repeated since),
start-up at code 64 at the twelve crossings of process, supply and temperature in
``doc/results/startup_crossings.rst``, and each block's shortest bench at the crossings of the
ranges in ``doc/results/crossings.rst``. All three run outside CI.

What was not simulated
----------------------

- Noise and jitter. ngspice has no periodic noise analysis and its devices are silent in
  transient, so the jitter of a clocked circuit can only be estimated from .noise. No such
  estimate was run, and this datasheet gives no jitter figure.
- The whole circuit under mismatch. Only blocks run under mismatch (the supply bench at every
  corner and the tuning bench at tt), and the calibration yield is to come from the model.
- Ageing.
- The logic on transistors. The search runs as RTL in Icarus, joined to ngspice through d_cosim,
  in the whole-circuit bench.
- Layout of every block but the converter core. The common-centroid layout of the OTA's input
  pair is not drawn, and the offset figures come from the schematic's mismatch.
- Start-up on a wake ramp slower than 10 us, and the clock generator at ss, −40 C and 1.95 V,
  where its bench printed no figure.
