Start-up at the kept codes
==========================

At wake no search runs, so the loop starts from the code that the search kept, at the corner's
own tap. The ``wake`` bench (``make wake``, ``benches/startup.py --code 0 --code 127``) starts the
core from a 10 us supply ramp with the code held on its lines, on schematic transistors with the
extracted converter. Times are from the start of the ramp. The loop has settled once every later
divider cycle stays within 0.5% of the final frequency (the mean of the last four cycles of the
window), and the overshoot is the highest divider cycle above it.

The table was typed in from two runs, because the first ``make wake`` run (commit 736552f, 36 us
window) failed at ss_cold, where the loop had not settled by 36 us: ff_hot comes from that run,
and ss_cold from ``signoff sim signoff/namtick.toml wake --corner ss_cold`` at commit d77b7c0 with
the 60 us window that the bench now uses. ``benches/wake_report.py`` writes this page from one
``make wake`` run; it was not rerun with both corners at the 60 us window.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tap
     - Code
     - Final (MHz)
     - ready (us)
     - release (us)
     - Settled (us)
     - ready to settled (us)
     - Overshoot (%)
   * - ss_cold
     - 6
     - 0
     - 16.573
     - 10.50
     - 16.09
     - 38.65
     - 28.15
     - 0.0038
   * - ss_cold
     - 6
     - 127
     - 8.813
     - 10.50
     - 16.09
     - 28.75
     - 18.26
     - 5.3866
   * - ff_hot
     - 3
     - 0
     - 28.709
     - 6.48
     - 12.64
     - 24.43
     - 17.95
     - 0.0032
   * - ff_hot
     - 3
     - 127
     - 15.429
     - 6.48
     - 12.64
     - 19.92
     - 13.44
     - 0.8572

lock rises at wake 1024 clk_out cycles after ready. At the fastest of these clocks (28.7 MHz,
ff_hot, code 0) that is 35.7 us after ready, twice the 17.95 us the loop needed, and at ss_cold
code 0 it is 62 us against 28.15 us. A wake from code 127 at ss_cold overshoots by 5.4% while
lock is still low.
