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
     - ``tests/logic/tb_namtick_cal.sv`` cases at 3.95, 0.3 and 126.7 in both orders of
       nearness; ``calibration`` row once the model exists
   * - Nothing separated oscillator start-up from the first trial, so at ff_hot the code-64
       window counted a loop that was still starting.
     - high
     - START wait of 32 reference cycles before the first trial.
     - Logic testbench case with a slowly starting VCO; ``function`` at every corner
   * - From vc at a rail the ring stalls, C_H charges far above its lock voltage and the
       integrator winds up.
     - high
     - vc and the hold node are preset by transistor switches until the bias raises ready.
       C_H is preset near its lock voltage (0.14 vdda) rather than emptied.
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
