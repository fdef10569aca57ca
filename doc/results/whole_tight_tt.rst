Whole bench at two tolerance sets
=================================

The whole circuit with the search logic at tt (tap 3, 4 us settling and 4 us windows), on
schematic transistors with the extracted converter, at commit 2a540f4. One run each of
``signoff sim signoff/namtick.toml whole`` and ``whole_tight`` (``make whole-tight`` runs both,
and ``whole_tight_tt.txt`` holds their figures), on one thread each of a shared 8-core machine.

.. list-table::
   :header-rows: 1

   * - Set
     - Code
     - Frozen frequency
     - Error
     - lock
     - Period ripple
     - Power
   * - reltol 1e-4, 0.5 ns, trap, trtol 7 (the whole bench)
     - 52
     - 16.09444 MHz
     - 0.5903%
     - 133.003 us
     - 0.3329%
     - 52.922 uW
   * - reltol 3e-5, 0.25 ns, trap, trtol 1
     - 52
     - 16.09440 MHz
     - 0.5900%
     - 133.003 us
     - 0.2915%
     - 52.868 uW

Both searches ended on the same code. The whole bench took 29 minutes of wall time and the
tighter run 63, each on one thread with other runs sharing the machine. ngspice lowers trtol to 1
in any deck with an XSPICE device unless ``xtrtol`` is set, so the tighter run keeps that value
and the whole bench sets the studied trtol of 7.
