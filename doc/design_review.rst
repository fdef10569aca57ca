Design review
=============

The plan was reviewed twice before and during the first transistor cut, by reading the plan and
the specification and working concrete cases by hand. Nothing was simulated in either review.
Each case that held is listed below with the fix that went into the design and the run or test
that covers it. Figures quoted here come from the schematic benches named in the last column.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The search compared its last two trials, so it ended a whole step off whenever bits 1
       and 0 were decided alike (16 MHz at code 3.95 kept code 3). Code 0 was never counted.
     - high
     - The search ends on the nearer of the final code c and c+1, both counted. Code 0 gets
       one more window when every trial is dropped.
     - ``tests/logic/tb_namtick_cal.sv`` and ``tests/logic/tb_namtick_model.sv`` (row
       ``logic_bench``, against the model) cases at 3.95, 0.3 and 126.7 in both orders of
       nearness; ``calibration`` row on the model
   * - Nothing separated oscillator start-up from the first trial, so at ff_hot the code-64
       window counted a loop that was still starting.
     - high
     - START wait before the first trial (7 reference cycles after ready in the transistor
       run, 1024 in the product).
     - Logic testbench case with a slowly starting VCO; ``function`` at every corner
   * - From vc at a rail the ring stalls, C_H charges far above its lock voltage and the
       integrator winds up.
     - high
     - vc and the hold node are preset by transistor switches until release. vc comes from a
       replica of the VCO's V-to-I, and C_H from its own switched divider near its lock voltage
       (0.158 vdda) rather than emptied.
     - ``startup`` and ``bias`` benches at every corner
   * - A fixed C_H shares charge differently at each code and cut the span below 30%.
     - high
     - C_H is an exact copy of C_R switched by the same bits (rho = 1). A first cut with
       rho = 0.75 rounded the two smallest C_H bits and broke the binary steps, so rho = 1 was
       kept.
     - ``tuning`` at every corner
   * - The loop budget left out the V_A pole and the hold delay of the switched capacitor.
     - high
     - C_INT and R_z were sized with a time-domain model of the sampled loop, then on
       transistors (see the design notes).
     - ``integrator`` at every corner; ``startup``
   * - 4 us of settling left a third of a code jump at ss_cold.
     - medium
     - Loop time constant kept short at ss_cold; the result is judged by the whole bench.
     - ``function`` at ss_cold
   * - The VCO could not cover 8 to 32 MHz at 20 MHz/V inside the OTA swing at ss_cold.
     - medium
     - The VCO covers at each corner what the array locks to there, with about 39 MHz/V at tt.
     - ``make vco-curve`` (``doc/results/vco_curve_*.csv``); ``function``
   * - The CPU table did not add up.
     - medium
     - Tuning, supply and temperature benches run the converter and integrator driven by the
       clock generator's schedule instead of the whole loop, about a minute a corner each.
     - CI wall time in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The charge sharing at each phi1 steps the R2 current by about 2 uA, which R_z turns
       into a step of vc. With |K_VCO| near 39 MHz/V clk_out moved by more than 10% inside
       every divider cycle, while every row averages whole divider cycles.
     - high
     - The VCO samples vc once per divider cycle (state 8, right after phi1) onto a 1.33 pF
       hold capacitor. The hold adds about 0.75 us of loop delay, which C_INT absorbs.
     - Row ``clk_out_period_ripple`` (whole bench): met at ss_cold and tt, 2.29% at ff_hot
       against 1%, so it is on the pending list
   * - The phi1 width set by gate delay made the locked frequency depend on supply through
       device thresholds.
     - high
     - Every phase edge is retimed by a flip-flop clocked by the VCO, so phi1 lasts exactly
       seven VCO cycles and gate delay moves both of its edges alike.
     - Row ``phi1_whole_cycles`` (``clockgen`` bench); ``supply`` at every corner
   * - The search could run while vdda was still off and freeze code 0 for good.
     - high
     - ready passes into the vddd domain through an isolation buffer with a pull-down and a
       two-flop synchroniser in the logic, and the START count begins only once it is high.
       The port table states that the search waits for ready.
     - Row ``search_waits_for_ready`` (logic testbench case with ready held low for 700 us)

Review of the first transistor cut
----------------------------------

The first transistor cut was read as netlists and run again under several tolerance sets, with
a short mismatch trial and drive runs of the lock-point benches. Each case below names what the
design does about it now.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The range missed 16 MHz at the tap in use: tap 7 at ss_cold gave 14.67 to 7.88 MHz,
       while the benches ran at tap 3.
     - high
     - Every locking bench finds the corner's tap from the converter's null. The resistors are
       scaled so that 16 MHz lies inside the range at each corner's best tap, with the drawn
       array's wiring.
     - Row ``range_margin`` (tuning bench, extracted converter); ``function`` at every corner
   * - sigma(Vos) of about 1.5 mV made supply sensitivity depend on mismatch (0.05 to
       0.69 %/V over six samples at tt).
     - high
     - V_REF comes from one string of w = 8 (about 27 kOhm behind it) and the OTA has
       6000 um2 a side, for about 0.16 mV (design notes, third attempt).
     - Row ``supply_sensitivity_mismatch``, 10 samples at each corner
   * - Start-up overshot by 86% at tt and 139% at ff_hot: an unbiased OTA sank about 100 uA,
       the C_H preset hung on the V_REF string, and the presets let go during the ramp.
     - high
     - The OTA is biased at ready but clamped at its balance point until release, which
       waits for a timer after ready and for the end of a fast ramp. Both presets come from
       their own switched branches and let go at release, and V_REF feeds none of them. Four
       attempts are recorded in the design notes. C_INT went from 25 to 20 pF, because the
       loop's own tail at ss_cold was too slow for 30 us.
     - Rows ``startup_overshoot`` and ``startup_settle`` at every corner
   * - lock rose before the loop had settled on the frozen code.
     - medium
     - lock rises SETTLE reference cycles after the final code; the whole bench measures from
       lock.
     - Testbench case "later lock"; ``tests/test_cosim.py``; ``clk_out_period_ripple``
   * - The VCO's sample switch kicked its hold by about 0.94% at ff_hot.
     - medium
     - Half-size dummy devices on the hold side, driven by the opposite phase.
     - ``clk_out_period_ripple`` at every corner
   * - chgtol = 1e-16 set the whole bench's time step, and CI took 72 to 95 minutes.
     - high
     - The latch nodes' charge lies below what the step control watches. The whole and
       startup benches now limit the step to 0.5 ns at reltol 1e-4 (trap), chosen by a study
       against reltol 1e-5 and 0.1 ns.
     - ``make tolerance-study`` (``doc/results/tolerance_study.rst``); CI wall time in the
       README
   * - The whole bench ran at reltol 1e-3 against the tightened tolerance that the frequency
       measurement asks for.
     - medium
     - Closed by the same study.
     - ``doc/results/tolerance_study.rst``
   * - On a 1 ms supply ramp the product's first trials were counted on a clock about 1% fast.
     - high
     - The product's search waits 1024 reference cycles after ready, so the ramp has ended.
     - Testbench case "drifting count"
   * - lock stayed high through sleep and wake.
     - medium
     - lock falls with ready and rises at wake after 1024 clk_out cycles; the code is kept.
     - Row ``lock_waits_for_wake`` (testbench case "sleep and wake")
   * - The ready pull-down sank 7.0 uA from the ready buffer whenever the oscillator ran.
     - low
     - A keeper gated by the inverted flag, off while ready is high.
     - ``power`` at tt
   * - The driven lock-point benches read the locked frequency to about 0.5%.
     - high
     - Each root is refined to a bracket of 0.02% and checked at 0.01% of frequency.
     - ``tests/test_roots.py``; supply, tuning and tc at every corner
   * - The transistor search decided on a loop that had not settled after a code change.
     - high
     - Partly addressed: every hold bit is preset with va, so a bit that joins for the first
       time no longer pulls V_A down. The settling of the loop itself is unchanged, and a code
       change still takes about 10 us to settle (``code-settle`` on the pending list).
     - Whole bench at two tolerance sets (``make whole-tight``)
   * - R1 could not be drawn at w = 1 um.
     - medium
     - R1 is res_high_po_1p41, and the null, taps and range were re-centred on it.
     - ``resistor_null``, ``temperature_coefficient``, ``range_margin``; LVS of the drawn
       converter

Review of the start-up sequence
-------------------------------

The start-up sequence with its own presets and a delayed release was read by a reviewer who saw
only the specification and a one-page description of the sequence, and ran nothing. Each case below
names what covers it now, or says that it was not run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Response
     - Covered by
   * - The first trial is timed from ready, not from release, so a window may count the preset
       VCO.
     - high
     - The transistor run's first window opens 16 us into the whole bench (START of 7 reference
       cycles and 4 of settling after ready is seen) and the product's about 1040 us after
       ready. At ss_cold release comes 5.6 us after ready and the loop settles about 12 us after
       ready, before that window. No check asserts that a window opens only after release.
     - ``startup`` at every corner; ``whole`` at every corner
   * - A slow or stalling supply ramp releases the loop below 1.5 V and the search freezes a
       wrong code.
     - high
     - The product's search waits 1024 reference cycles, which outlasts a 1 ms ramp. Start-up
       overshoot on ramps slower than 10 us, or with a plateau, was not run.
     - ``bias`` (1 ms ramp, ready only); testbench case "drifting count"; row
       ``ramp_code_kept`` (the model's product search on a 1 ms ramp at tt and ff_hot)
   * - At ss, -40 C and 1.5 V start-up settles too late, or ready never rises.
     - high
     - That is the ss_cold corner. ready rises, and start-up settles at 22.2 us there.
     - ``startup_settle`` and ``bias_startup`` at ss_cold
   * - The ramp-rate hold of the release timer sits near the specified ramp rate, so whether it
       acts depends on process.
     - high
     - Run at 10 us ramps to the corner supplies only. Ramps of 8 and 12 us and the crossings
       were not run on the start-up bench.
     - ``startup`` at every corner
   * - release is not latched, so a fast supply step after lock can drop it and re-engage the
       presets.
     - high
     - Not run. A supply step after lock is not simulated by any bench.
     - none
   * - The timer capacitor keeps its charge when ready falls, so the next ready releases at once.
     - medium
     - The capacitor is emptied by a switch on readyb whenever ready is low.
     - Netlist (namtick_core); no brown-out bench
   * - At wake the reference is absent, and a trial could overwrite the kept code.
     - medium
     - Only reset starts a search; at wake lock waits for a count of clk_out cycles and the code
       is kept. The ready keeper holds the crossing low while vdda is off.
     - Row ``lock_waits_for_wake`` (testbench case "sleep and wake")
   * - Every wake starts from the kept code, whose preset offset differs from that of code 64.
     - medium
     - Not run. The start-up bench runs at code 64 only.
     - none
   * - The C_H preset is fixed at 0.143 vdda while the locked V_A moves with the tap.
     - low
     - Not run at taps 0 and 7.
     - none
   * - Preset branches could stay powered after release.
     - low
     - Both presets are switched off at release (the replica's foot switch and both ends of the
       C_H divider), and the timer then rests on a full capacitor.
     - Netlist; ``power`` at tt (58.2 uW in a scratch run of the whole bench with them)

Review of the corner work and the drawn converter
-------------------------------------------------

The corners at each corner's tap, the start-up presets with a timed release and the drawn
converter were read again as netlists, benches and logic, and two copies of the start-up deck
were run at tt with supply steps. The cases below are the ones that held, with what went in.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The trim tap was chosen on a null that divided by the deck's whole supply current, which
       includes the V_REF string and the presets' leakage, so ff_hot picked tap 5 where its
       true null lay at tap 1, and code 127 locked at 16.11 MHz there.
     - high
     - R1 and R2 come from their own voltage drops and branch currents, with V_F held by a
       source at two levels. One tap rule in ``benches/trim.py`` serves every bench that
       locks. R1 and R2 were lengthened together by 4.96%, which put 16 MHz 3.6% inside both
       ends, and the drawn converter follows from the same lengths.
     - ``tests/test_trim.py`` (known null, with and without 2 uA beside R1);
       ``range_margin``; ``signoff/namtick_converter.toml`` (DRC, LVS, step, span)
   * - release is not latched, so a supply step after lock could empty the timer capacitor
       through the ramp detector and re-engage the presets with lock high.
     - medium
     - The ramp detector's mirror reaches the capacitor only through a switch that release
       opens, and a weak pfet holds the capacitor at vdda until ready falls.
     - ``supply_step_release`` at every corner (0.3 V in 1 us)
   * - A fast supply step moves clk_out with lock high (+5.6% and -7.5% at tt for 50 mV in
       100 ns), because the VCO is referred to vdda while vc is held against V_F.
     - medium
     - Measured and stated. Following the step needs another architecture.
     - ``startup`` figures ``step50_*`` and ``step300_*`` at every corner; README
   * - The search stopped watching ready once it had started, so a brown-out inside a window
       froze a code counted on a collapsing supply, with nothing to restart it.
     - high
     - In every search state ready falling closes the window, returns the code to 64 and waits
       for ready. A drop shorter than a reference cycle is held in the first synchroniser flop,
       which ready clears at once.
     - testbench cases "brown-out", "brown-out without reference" and "short drop", in
       ``search_waits_for_ready``
   * - The start-up rows ran at tap 3 at every corner, not at the tap in use, and no run
       started from a kept code.
     - medium
     - The start-up bench takes its tap from the tap rule. ``make wake`` runs start-up at codes
       0 and 127 at ss_cold and ff_hot.
     - ``startup_settle``, ``startup_overshoot``; ``doc/results/wake.rst``
   * - lock rose at wake while the supply was still below 1.5 V on a 1 ms ramp.
     - medium
     - The wake ramp is bounded at 10 us and the count of 1024 clk_out cycles runs from ready,
       which outlasts that ramp and the settling after it.
     - testbench case "wake on a ramp" (20 us ramp), in ``lock_waits_for_wake``;
       ``doc/results/wake.rst``
   * - The wake count of 2048 cycles was sized for a 45 MHz overshoot that no longer occurs.
     - low
     - 1024 cycles, checked against the recorded wake runs.
     - ``lock_waits_for_wake``; ``doc/results/wake.rst``
   * - The step rows measured code 0 to 1 and the carries 31, 63 and 95 only.
     - medium
     - The tuning and converter benches measure 0 to 1 and every carry 2^k - 1 to 2^k, and
       print each step.
     - ``tuning_step``, ``tuning_step_mismatch``, ``converter_step``
   * - The phase-margin bench typed in stale resistor values and V_REF.
     - medium
     - The bench loads the OTA with the converter cell itself, held in phi1 at code 64 at the
       tap in use, with R_eq on its switch node, V_REF from the string and the VCO's input.
     - ``integrator_phase_margin`` at every corner
   * - CI took 49.8 minutes, set by the whole bench at 37 to 43 CPU minutes a corner.
     - high
     - A trial of the transistor run takes 10 reference cycles instead of 13, the first trial
       waits 7 cycles after ready, the run stops 7 us after lock, and each lock point needs
       about three probe runs instead of six to eight.
     - CI wall and CPU time in the README
   * - Two ss_cold samples of the supply row under mismatch gave no figure, because the first
       probe ran about 19% above lock and vc left the integrator's range.
     - medium
     - A probe whose vc reaches a rail counts as a drift of known sign and the search
       brackets on. The first guess counts the corner's own unit cell.
     - ``tests/test_roots.py`` (railed probe on either side); ``supply_sensitivity_mismatch``

Review of the tap rule, the start-up cell and the latched release
-----------------------------------------------------------------

The changes of this round (the tap rule from the resistors' own currents with the converter
re-centred, one start-up cell with a latched release, a search that restarts with ready, shorter
trials of the transistor run, a shorter wake count, and the step and integrator benches) were
written up as a short change to the plan and given, with the specification and the plan only, to
a reviewer who had not worked on them. The cases were worked by hand and with small scripts;
nothing was simulated in the review. The fix and cover columns say what was then done.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Re-centring by 5% leaves ff_hot code 127 locking 1.9 to 2.7% above 16 MHz, because the
       taps moving from 6 and 5 to 4 and 1 widen the ff_hot to ss_cold ratio from 1.66 to 1.77
       (hand estimate from 18.8 and 10.25 MHz at taps 3 and 7); about 10.5% would be needed.
     - high
     - Not confirmed. The hand estimate starts from the plan's older lock points. Lock-point runs
       at the true taps gave f(0) = 17.396 MHz at ss_cold and f(127) = 16.192 MHz at ff_hot
       before the change, and 16.571 and 15.423 MHz after R1 and R2 were lengthened by 4.96%,
       so 3.6% of margin at both ends (schematic, converter extracted).
     - ``range_margin`` at every corner
   * - A part of C_0 switched by the trim pins moves C_0 by about 5% over taps 1 to 4, which
       breaks either the span (153 units, 29.3%) or the code-0 step (139 units, 0.72%).
     - high
     - Not built. Re-centring with the resistors alone leaves 3.6% at both ends.
     - ``tuning_span``, ``tuning_step``, ``range_margin``
   * - The new taps and the longer resistors lower the loop gain at ss_cold to about 0.92 of
       its old value, so the loop's time constant may pass the 2.6 us that the 4 us settling
       allows.
     - medium
     - Watched, not changed: C_INT stays 20 pF unless the start-up or whole bench at ss_cold
       shows it.
     - ``startup_settle`` at ss_cold; ``function`` at ss_cold
   * - The ramp detector holds cdl only above about 0.1 V/us. On a 20 us wake ramp to 1.5 V,
       release comes at 1.14 to 1.20 V, about 4.5 us before the ramp ends, and is then latched.
     - medium
     - The wake ramp of vdda is bounded at 10 us, the ramp the start-up row benches, and the
       power-on ramp at 2 ms, which the product's start wait of 1024 reference cycles covers.
       Slower wake ramps were not run.
     - ``startup`` at every corner (10 us ramp); README and datasheet bounds
   * - The charger raises cdl by only 0.29 V/us, so a step of 1.5 to 1.95 V in 0.2 us at
       ff_hot leaves vdda ahead of cdl by a pfet threshold and release falls even with the
       ramp detector cut off.
     - low
     - A weak pfet gated by releaseb holds cdl at vdda once released, and loses against the
       readyb switch when ready falls.
     - ``supply_step_release`` (0.3 V in 1 us); a scratch run with 0.45 V in 0.1 us, in the
       design notes
   * - ready falling has no clock to act on: ref_clk is absent after power-on and clk_out
       stops with vdda, so a ready pulse shorter than a reference cycle during a search is
       missed about 70% of the time, and the trial in progress is counted on a disturbed loop.
     - medium
     - ready low sets a restart flag asynchronously in vddd; the search sees the flag on its
       next reference edge and starts again from code 64. lock and the wake count are cleared
       asynchronously by ready as before.
     - testbench case with a short ready pulse between reference edges
   * - The phase-margin bench has no DC path through the integrator, so V_F must match V_REF by
       resistor values alone, and a 0.2 mV offset leaves the second stage at a rail.
     - medium
     - The bench places vc by its own operating-point search and fails when vc lies within
       0.2 V of a rail.
     - ``integrator_phase_margin`` at every corner
   * - CPU: a whole bench of about 95 us, a start-up bench with steps and 14 tuning codes bring
       the sign-off to 375 to 400 CPU minutes with the model's 200 samples.
     - medium
     - Fewer probes per lock point, the steps carried in the start-up run, shorter trials.
       The measured total is in the README.
     - CI wall and CPU time in the README
   * - START is counted from ready; nothing bounds the power-on ramp, and 1024 reference cycles
       cover ramps up to about 2.1 ms.
     - low
     - The power-on ramp is bounded at 2 ms in the README and datasheet.
     - testbench case "late ready"
   * - With the true taps the typical null sat at tap 2 and the fast one at tap 1, so the taps
       spanned -2.9 to +7.1% in k about the typical null instead of the specification's 5%
       either side.
     - low
     - The string is centred on the typical null: two units moved from the bottom to the top,
       which renumbers the taps and leaves every corner's k as it was (taps 6, 3 and 3).
     - ``tap_span``; the null deck's ``best_tap`` at every corner
   * - The 0.3 V step records only release falls, so the deviation delivered with lock high at
       ss_cold and ff_hot is never stated.
     - low
     - The start-up bench prints the deviation and recovery of both steps at every corner.
     - ``startup`` figures ``step300_*`` and ``step50_*``
   * - Start-up ran at three corners only. At ss, 1.95 V and at 85 C, 1.5 V it overshot 5.8
       to 12.4%.
     - high
     - Stiff vc preset, C_INT's far plate held at V_REF until release.
     - ``startup_crossing`` rows, ``make startup-crossings``

Checked and found sound in the same review: the tap rule and its removal of the string's and the
presets' current, a tap step of 3.37% in R_eq, equal lengthening of R1 and R2 keeping the null,
the C_H preset at 0.143 vdda over taps 1 to 4, the release delay on the 10 us ramp, two
reference cycles for the read-back, 1024 wake cycles against about 30 us of ramp and settling,
the restart before DONE, the carry rule for the steps, bracketing on a railed probe, and the size
of the 50 mV step's effect. Not checked for want of sizes: whether the vddd keeper yields to a
1.0 V ready at ss_cold with vddd at 1.95 V, and how switch settling moves the frequency's
temperature null away from R_eq's.
