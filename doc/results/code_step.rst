Code step at tt
===============

The core at tt (tap 3, 1.8 V, 25 C) with its code lines on sources through 1 kOhm and 2 ns
edges, on schematic transistors with the extracted converter. The code is held at 64 until the
loop has settled, steps to 32 and returns to 64 after 16 us. Each figure is the mean frequency
over the whole divider cycles of clk_out in a 4 us window, against the final frequency of that
code (12 to 16 us after the step to 32, and the settled window before it for the return to 64).
``make code-step`` runs it and writes ``code_step.txt``. The run took 14.5 minutes of wall time
on one thread of a shared machine. C_INT was 25 pF in every run below. The design now has
20 pF, and the bench has not been rerun on it.

Before
------

``make code-step`` at commit dc0b72b (step at 24 us, return at 40 us), with f(64) = 15.105 MHz
and f(32) = 17.777 MHz:

.. list-table::
   :header-rows: 1

   * - Step
     - 0 to 4 us
     - 4 to 8 us
     - 8 to 12 us
   * - 64 to 32
     - -13.03%
     - -2.87%
     - -0.68%
   * - 32 to 64
     - +11.82%
     - +2.68%
     - +0.53%

vc moves from 1120.4 mV at code 64 to 1058.1 mV in the third window at code 32. The mean of V_A over a window
is 285.3 mV when settled and 297.9 mV and 265.0 mV in the first window of the two steps, and the
mean of V_REF stays within 0.7 mV of 616.5 mV.

Attempts
--------

Scratch runs of the same bench with its step at 26 us and its return at 42 us, extracted converter
with the scratch change added. The first row is the bench itself at that timing.

.. list-table::
   :header-rows: 1

   * - Run
     - f(32)
     - 64 to 32, windows 1 to 3
     - 32 to 64, windows 1 to 3
   * - no change
     - 17.777 MHz
     - -12.88%, -2.84%, -0.65%
     - +11.84%, +2.63%, +0.55%
   * - off hold bits held at the mean of V_A through 4 us resistors (probe)
     - 17.704 MHz
     - -13.01%, -3.68%, -1.00%
     - +13.97%, +3.19%, +0.40%
   * - code feed-forward into V_F through 100 kOhm
     - 17.792 MHz
     - -1.41%, -0.76%, -0.15%
     - -3.17%, -0.30%, -0.17%
   * - code feed-forward into cz through 50 kOhm, capacitors 0.94 in side
     - 17.838 MHz
     - -5.13%, +0.54%, +0.14%
     - +4.22%, -0.32%, -0.13%
   * - code feed-forward into cz through 50 kOhm, capacitors 0.82 in side
     - 17.813 MHz
     - -6.18%, -0.58%, -0.15%
     - +2.80%, -0.22%, -0.10%

No run meets 0.3% in the second window after both steps, and none of the changes is in the
design. ``doc/design_notes.rst`` gives the circuits and what each run showed.
