Tolerance study of the whole-circuit benches
============================================

The loop of the whole core was held at code 64 at tt (tap 3, 1.8 V, 25 C) from a 2 us supply
ramp for 48 us, and the last 20 us were measured: the mean frequency over whole divider cycles,
the peak-to-peak spread of single clk_out periods against their mean, and every divider cycle's
count of clk_out periods. The reference set is reltol 1e-5 with a 0.1 ns step (gear). The runs
are those of ``make tolerance-study`` (``benches/tolerance.py``) on schematic transistors at commit
1e8b22e with the ready keeper of 824f7df. The candidates below were run from the same deck with
only the ``.options`` line and the step changed, on one thread each of a shared 8-core machine.

.. list-table::
   :header-rows: 1

   * - Set
     - Frequency error
     - Ripple
     - Divider faults
     - CPU for 48 us
     - Agrees
   * - reference: reltol 1e-5, 0.1 ns, gear
     - 14.248330 MHz
     - 0.486%
     - 0
     - about 50 min
     -
   * - reltol 1e-4, 0.5 ns, trap
     - -0.0002%
     - +0.026 points
     - 0
     - 520 s
     - yes
   * - reltol 1e-4, 0.5 ns, gear
     - +0.0004%
     - +0.005 points
     - 0
     - 625 s
     - yes
   * - reltol 2e-4, 0.5 ns, trap, KLU
     - +0.0002%
     - +0.128 points
     - 0
     - 366 s
     - no (ripple)
   * - reltol 1e-3, 0.2 ns, trap
     - +0.002%
     - +0.143 points
     - 0
     - 687 s
     - no (ripple)
   * - reltol 1e-3, 0.5 ns, gear
     - +35%
     - 93%
     - 48 cycles of other than 16 periods
     -
     - no
   * - reltol 1e-3, 1 ns, gear
     - -52%
     - 89%
     - 56
     -
     - no
   * - reltol 1e-4, 1 ns, gear
     - no figure
     - the divider stopped after 2 us
     -
     -
     - no

The agreement asked is 0.05% in frequency and 0.1 percentage point in ripple, with no divider
fault. The whole and startup benches run at reltol 1e-4 with a 0.5 ns step and trap
integration, the cheapest set that agrees. The last three rows ran with the clock generator
driven by the loop before its settings were chosen, and show why the step limit is needed.
