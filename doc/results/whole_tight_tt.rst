Whole bench at two tolerance sets
=================================

The whole circuit with the search logic at tt (tap 3, 4 us settling and 4 us windows), on
schematic transistors with the converter's estimated wire loads, at commit 46872e9 with the
whole bench's studied tolerance set. One run each of ``signoff sim signoff/namtick.toml whole``
and ``whole_tight`` (``make whole-tight`` runs both), on one thread each of a shared 8-core
machine.

.. list-table::
   :header-rows: 1

   * - Set
     - Code
     - Frozen frequency
     - Error
     - lock
     - Period ripple
     - Power
   * - reltol 1e-4, 0.5 ns, trap (the whole bench)
     - 57
     - 16.02817 MHz
     - 0.1761%
     - 133.003 us
     - 0.4403%
     - 51.775 uW
   * - reltol 3e-5, 0.25 ns, trap
     - 57
     - 16.02816 MHz
     - 0.1760%
     - 133.003 us
     - 0.4298%
     - 51.749 uW

Both searches ended on the same code. The whole bench took 48 minutes of wall time and the
tighter run 74, each on one thread with other runs sharing the machine.
