Design failures
===============

Each note gives what failed, its cause and the fix.

Testbenches
-----------

- **Clock of several hundred volts.** The first whole-macro read testbench
  showed CLK at up to 2,400 V and then stuck high. The cause was ngspice's
  ``interp`` option together with a largest step (tmax) above the output
  step: a kit buffer alone with a PWL source gave 575 V. The testbenches now
  run without ``interp`` and put the saved vectors on a uniform grid with
  ``linearize`` after the transient.
- **Run time tied to the output grid.** The same read testbench ran about
  5 s per simulated ns, because ngspice takes tstep as the largest inner step
  when tmax is not given. Every transient now gives its own tmax (0.2 ns in
  the access testbenches).
