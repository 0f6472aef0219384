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
- **Leakage lost in ringing.** The first leak run at ff_hot gave 0.0024 uA,
  while the supply current swung by about 3 uA from one point to the next.
  Trapezoidal integration rang on the supply source, and the mean of the
  ringing hid the leakage. The leak testbench integrates with Gear's method
  and now reads a steady 0.021 uA.

Bit slice
---------

- **A read after opposite data kept the old decision.** At sf_hot and at ss
  and 105 C the amplifier still held the previous read at SAE. Its loads gave
  a loop gain gm_p x R_load near 0.45, and the load enable rose through three
  series PMOS. The loads are now W/L = 4 (loop gain about 0.1), and the load
  enable is NOR(NAND(PREB, not WEN), SAE).
- **Reads missed the LAT window when cold.** At 1.62 V and -40 C the PMOS
  threshold is about 1.09 V and the NMOS one about 0.8 V, so between roughly
  0.5 and 0.75 V neither cross-coupled pair conducts. The winning node crept
  toward a logic threshold at about 0.5 V/ns. The output latch now reads the
  decision with a PMOS-input current comparator, which compares S with SB
  instead of either with a threshold.
- **Q latched wrong at ss_cold.** A single-ended detector on the losing node
  at 0.29 V drew less PMOS current than its long NMOS pull-down, which is
  strong when cold. The comparator above replaced it.
- **Slow write at fs_cold.** The write select gate, a W = 1.5 um mux and a
  W = 2 um driver stack emptied the bitline only about 0.2 ns after the
  wordline reached 50 %. The mux is now W = 3 um, the stack W = 4 um, and the
  select gate larger.
- **Testbench measures lost after reset.** ngspice's ``reset`` drops the save
  list, and ``>`` inside ``let`` is a file redirection. The saves are repeated
  on every pass and comparisons use ``gt`` and ``lt``.

Power switch
------------

- **Delays far too long.** The first wake delay came out at 12 to 15 ns and
  the blanking window at 2.4 to 2.9 ns. The parasitic capacitance of the
  L = 4 um devices and of the next gate had been underestimated. The delay
  capacitors were resized from the simulated delays.
- **Blanking window halved at ss_cold.** Moving the long device of the
  blanking stage from CLK to SLEEP cut the window from 1.48 to 0.79 ns,
  because on CLK that device drew its channel charge from the slow node at
  each edge. The stage's capacitor was enlarged to W 1 um, L 1 um.
- **Stopped-clock release late at ss and 105 C.** HOLD fell after 25.2 ns,
  on the restarted edge, because the long-channel delays are slowest at ss
  hot rather than at ss_cold. The low-time detector and the wake delay were
  shortened, which gives 22.6 ns there.
- **Slow entry with the clock stopped.** HOLD took 1.57 ns to rise at
  ss_cold, which widened the SLEEP window. The L = 0.35 um pull-ups on the
  latch node and the HOLD driver were too weak. The latch's set pull-up was
  widened to 3.36 um and the HOLD driver to 24 um, which gives 0.82 ns.
- **HOLD rising while IDLE is low.** With SLEEP 0.18 ns before a rising edge
  the HOLD latch went metastable and resolved after the access had started.
  This is inherent to an asynchronous request near the edge, so it is a
  timing rule for SLEEP rather than a circuit fix.

Control and row decoder
-----------------------

- **Latch outputs shorted to their inputs.** The internal nodes ``a0`` and
  ``d0`` were the same nets as the ports ``A0`` and ``D0``, because SPICE
  names ignore case. They were renamed ``al*`` and ``dl*``.
- **SAE never fired at ss_cold, and the read was cut off when CLK fell.**
  Once the replica bitline had fallen to about 0.2 V the active replica cells
  were left balanced, and the access itself was gated by CLK. A PMOS keeper,
  gated by the SAE latch, now lifts the replica bitline again, the replica
  fires on reads only, and an access latch holds the access to its end.
- **IDLE rose before precharge had started.** IDLE was the complement of the
  access latch alone. It is now NOR(access, PREB).
- **Replica cells balanced at the operating point.** Without an initial
  condition ngspice leaves both nodes of the two active replica cells near
  0.7 V. Every whole-macro testbench sets them by ``.ic``.
