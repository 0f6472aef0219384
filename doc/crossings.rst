Crossings of the ranges
=======================

The locked corners put the slow process with the low supply and the cold
end, and the fast process with the high supply and the hot end. We also ran
the short block testbenches where the ranges cross: tt at both ends of the
temperature range, ff_hot at 1.62 V, ss_cold at 1.98 V, fs at 105 C and sf at
-40 C, and a 30-sample write trip at fs_cold. `make crossings` runs them,
outside CI, and writes what each run printed to build/crossings/results.rst.

The figures below are from `make crossings` at commit c18ade0. The slice
testbench simulates the slice's schematic, so these runs predate the wider
write select stack of 2639529 and the drawn slice. Every run ended with exit
status 0, and no figure failed.

Slice
-----

The slice block testbench reads both polarities after writes, writes within
the wordline window and holds Q low under HOLD.

.. list-table::
   :header-rows: 1

   * - crossing
     - reads right
     - writes right
     - HOLD
     - SAE to Q (ns)
   * - tt, -40 C
     - 5 of 5
     - 4 of 4
     - right
     - 0.85
   * - tt, 105 C
     - 5 of 5
     - 4 of 4
     - right
     - 0.82
   * - ff_hot, 1.62 V
     - 5 of 5
     - 4 of 4
     - right
     - 0.86
   * - ss_cold, 1.98 V
     - 5 of 5
     - 4 of 4
     - right
     - 0.80
   * - fs, 105 C
     - 5 of 5
     - 4 of 4
     - right
     - 0.94
   * - sf, -40 C
     - 5 of 5
     - 4 of 4
     - right
     - 1.19

Cell
----

The write trip testbench gives the written node's trip point and the
pull-up's share of the access device's current there (single cell,
schematic). The snm testbench gives the read static noise margin of the
nominal cell.

.. list-table::
   :header-rows: 1

   * - crossing
     - trip point (V)
     - pull-up share
     - read SNM (mV)
   * - tt, -40 C
     - 0.799
     - 0.18
     - 484
   * - tt, 105 C
     - 0.766
     - 0.33
     - 460
   * - ff_hot, 1.62 V
     - 0.693
     - 0.30
     - 409
   * - ss_cold, 1.98 V
     - 0.872
     - 0.21
     - 528
   * - fs, 105 C
     - 0.744
     - 0.36
     - 461
   * - sf, -40 C
     - 0.708
     - 0.11
     - 387

With 30 samples at fs_cold the trip point ranged from 0.704 to 0.787 V
(sigma 17.7 mV) and the pull-up share from 0.179 to 0.218 (sigma 0.008).

Conveyor and power switch
-------------------------

The conveyor testbench gives the return ratio at the symmetric read point
and the read stack's smallest VDS - VDSAT (nominal devices). The power
switch testbench gives the VDD current asleep with the clock stopped and
running, the SLEEP blanking window and the HOLD fall after a release.

.. list-table::
   :header-rows: 1

   * - crossing
     - loop gain
     - headroom (mV)
     - asleep, stopped (uA)
     - asleep, running (uA)
     - blanking (ns)
     - HOLD fall (ns)
   * - tt, -40 C
     - 0.14
     - 1156
     - 0.0004
     - -0.006
     - 1.45
     - 15.6
   * - tt, 105 C
     - 0.54
     - 534
     - 0.0029
     - -0.016
     - 1.97
     - 15.6
   * - ff_hot, 1.62 V
     - 0.46
     - 614
     - 0.0033
     - -0.004
     - 2.02
     - 15.7
   * - ss_cold, 1.98 V
     - 0.17
     - 994
     - 0.0006
     - -0.016
     - 1.42
     - 15.5
   * - fs, 105 C
     - 0.75
     - 332
     - 0.0025
     - 0.005
     - 2.49
     - 15.8
   * - sf, -40 C
     - 0.07
     - 1089
     - 0.0003
     - 0.016
     - 1.81
     - 16.1

The running-clock sleep current is the mean over ten clock periods of a
current whose spikes are far larger than the leakage, so it reads a few
hundredths of a uA either side of zero. The whole-macro leak testbench
integrates the same case on ngspice's own time points.

The conveyor's loop gain is highest at fs and 105 C (0.75), where its
locked corners give at most 0.565 (ff_hot, mean plus three sigma). That
crossing has no mismatch run yet.
