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
- **No reads after the read path was resized.** The amplifier held its
  last decision through precharge at zero current, because its high side
  was fed from the precharged data line, and the softer loads could not
  clear it. A clearing pulse at the access start fought a fully-on conveyor
  PMOS and did not clear it either. S and SB are now grounded by a static
  reset while the load enable is off, and the data line precharge was
  removed so the reset draws no current.
- **Share at SAE was 36 % at tt.** The conveyor's gates (8 x 0.67 um)
  loaded S and SB, so the difference settled slowly. The conveyor went to
  L = 0.5 um with a smaller cross-coupled pair and shorter loads, which
  gives 46 to 48 % in the slice testbench and 29 % by the read testbench's
  injection. This is still short of one half.
- **Bitline dip when CS rose.** The data lines, low after precharge,
  shared charge with the selected bitlines when the mux opened. The column
  precharge is now released one gate after the mux opens.
- **Comparator tail on for the whole LAT window.** The output latch's
  comparator drew about 100 uA for about 1.3 ns. A series PMOS driven by
  LAT delayed through three inverters now limits it to a short window.
- **Testbench measures lost after reset.** ngspice's ``reset`` drops the save
  list, and ``>`` inside ``let`` is a file redirection. The saves are repeated
  on every pass and comparisons use ``gt`` and ``lt``.

Layout of the bit slice
-----------------------

- **Slice wiring broke the write and the cold read.** The first drawn
  slice put 721 to 739 fF on its nets (WEN 44 fF, DL 29 fF). The write
  missed its wordline window at all three corners of the slice's own
  testbench, and reads of 0 failed at ss_cold. Rows grouped devices by
  class across whole blocks, so WEN's gates spread over nine rows, and the
  data line equalizer sat far from the conveyor. The script now places
  devices by role (all gates on WEN in two rows above the write mux, the
  equalizer with the conveyor) and shares tracks between adjacent rows,
  which gives 609 fF and passes at tt and ff_hot.
- **The slice does not route at 12.8 um.** The script joins bands with one
  straight trunk per net on a 0.66 um grid, and two layers give about 38
  channels in 12.8 um, fewer than the bitlines, their pads and the select
  nets need. The slice is drawn 25.6 um wide, so it cannot sit under its
  four columns of the array as it stands.
- **Generator calls broken by a proc name.** A Tcl procedure named
  ``snap`` hid Magic's own command and broke the kit's device generators.
  It was renamed.
- **Two fingers for W = 5.** Integer division split W = 5 um into two
  2 um fingers. Sizes are now read as real numbers.
- **Well notches.** The wells of the generated PMOS stuck out below the
  row's well and left notches. The row well now covers them.
- **Small metal3 pads and narrow tracks.** Pads under via3 were below the
  minimum area, 0.14 um tracks did not enclose via1 and via2, and two pads
  0.1 um apart left a metal2 notch. Pads are 0.34 x 0.72 um, every via has
  a pad, and pads closer than 0.2 um are joined.
- **A matched pair split across rows.** The end dummy compared equal to the
  first finger, so a pair could wrap. Placement now goes by index.
- **Latch-up spacing.** Rows of matched pairs ran over 15 um without a
  substrate tap (LU.2). A tap now follows every pair.

- **Write margin gone with the drawn slice.** With the extracted slices the
  write margin at fs_cold fell to 0.016 ns. WEN carried about 110 fF over
  the four slices from a 3 um PMOS driver, and each write select NAND2
  (1 um series NMOS) drove about 15 fF of wire on WSB. The WEN driver is
  now 7/3.5 um and the select stacks 2 um, which gives 0.40 ns at fs_cold.
- **Slice testbench harsher than the control block.** The slice's own
  testbench kept tt timing at every corner (a 0.6 ns write window, SAE
  0.3 ns and LAT 0.3 ns later), so at ss_cold it missed writes that the
  whole macro makes. It now takes a write window of 0.8 ns, the control
  block's shortest, and SAE and LAT a little ahead of the control block's
  at each supply.
- **Read of 1 lost at ss_cold in the slice testbench, still open.** With
  the drawn slice, the amplifier's low node stays at 0.22 V, where the
  output latch's PMOS comparator has about 0.1 V of overdrive at 1.62 V and
  -40 C. Its output reached only 0.55 V and the set-reset latch did not
  flip. Two more inverters in the tail window did not help (the window was
  still open when the read was lost) and were taken out again. The whole
  macro reads both polarities at ss_cold.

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
- **Clock logic awake in sleep.** With the clock running in sleep, the
  always-on clock inverter and blanking stage drew 5.38 uA at ff_hot. CLK
  is now gated at the input by NAND(HOLD state, SLEEP), which gives
  0.038 uA in the block testbench.
- **Blanking window measured at a gated edge.** After the clock gate, the
  block testbench looked for the window at an edge after sleep entry, where
  none exists, and the measure voided the run. It is now measured from
  SLEEP rising with CLK high.
- **HOLD rising while IDLE is low.** With SLEEP 0.18 ns before a rising edge
  the HOLD latch went metastable and resolved after the access had started.
  It was first left as a timing rule for SLEEP. SLEEP now passes a latch
  that is open while CLK is high, and HOLD's set and reset act only while
  CLK is low, so SLEEP is sampled at the falling edge, half a period from
  the edge that starts an access. The sleep_phase testbench moves SLEEP
  across the old window at tt, ss_cold and ff_hot.
- **No defined power-up.** A write that the operating point left in flight
  ran before the first clock edge at tt and 105 C, and HOLD could not stop
  it, because its set waits for IDLE. A power-on reset now holds the HOLD
  latch set while VDD comes up, whatever IDLE and SLEEP do.
- **Power-on reset far too slow.** The first reset (an L = 8 um charger into
  a 4 x 4 um capacitor) released 60 ns after VDD passed 1.62 V in a 20 ns
  ramp at tt. An L = 4 um charger and a 3 x 3 um capacitor give 11 ns.
- **Wake paced by fixed delays.** The long-channel wake delay is slowest
  with slow devices at 105 C, where wake read 28.6 ns against 30 ns. HOLD's
  release now waits for a VDDP level detector on VDD, which also starts the
  strong header stage.
- **Low-time detector inside a legal low phase.** Once it ran in every low
  phase, the stopped-clock detector fired after 7.3 ns at ff_hot, inside the
  8 ns low phase of a 20 % duty clock. Its capacitors went from 1.8 to
  2.2 um, which gives 9.5 ns at ff_hot and 17 ns at ss and 105 C.
- **A master-slave synchroniser cost 0.5 ns on entry and release.** Since
  both of HOLD's stacks act only with CLK low, one latch open while CLK is
  high does the same, and the slave stage was removed.
- **Low-time detector costs energy.** Running in every low phase, it adds
  about 0.16 pJ a cycle (power switch line 0.26 pJ against 0.11 pJ, energy
  testbench at tt) and about 8 uA in standby with the clock running at tt.
  Gating it by SLEEP would delay a sleep entry with the clock stopped by its
  own 10 to 17 ns. This stays open with the read energy.
- **VDDP slow to empty.** With the first discharge device (W 1, L 1 um) VDDP
  took 108 ns to fall below 5 % at ss and 105 C, which set the length of
  every sleep in the wake testbench. A W 4, L 0.5 um device empties it in
  33 ns there.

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
  0.7 V. Every whole-macro testbench first set them by ``.ic``.
- **Replica cells balanced after a power-up.** In a 20 ns ramp at ss_cold
  the two active replica cells came up with q and qb both at 0.63 V, the
  replica bitline fell slowly, SAE fired about 11 ns late and 6 of 12 bits
  read wrong. The active replica cells are now the array's cell with qb
  tied to VDDP, so they read as a stored 0 from the first access, and no
  testbench presets them.
- **Replica keeper fight.** The replica wordline followed WLEN through the
  copied decoder row and stayed up about 0.45 ns after SAE, while the keeper
  pulled the replica bitline up against two conducting cells at 100 to
  180 uA. The replica row's spare input is now driven from the detector, so
  the replica wordline drops two stages after SAE.
- **A weaker detector made SAE later.** Halving the detector's PMOS and
  lengthening its NMOS moved SAE 0.03 ns later, because its output rose
  more slowly. It was reverted.
- **Short-duty case too weak at 30 %.** At 30 % duty the first cut's
  control block passed, because the access latch cleared about 3.1 ns after
  the edge, before CLK fell far enough to matter. The duty testbench adds
  edges with a 2 ns high phase, at which the first cut fails with three
  stray wordlines and two swapped accesses, and the whole-macro read
  testbench runs its last two short accesses at 20 % duty.
- **Control block energy has a floor above its line.** The block's outputs
  alone switch about 188 fF a read (CS, PREB, SAE, LAT, the decoder's WLEN
  inputs and the row address lines), which is 0.61 pJ before any internal
  node, against a line of 0.45 pJ. Its read energy came down from 3.06 to
  1.57 pJ.

Testbenches of the read path
----------------------------

- **SAE missing in one sense sample.** The operating point left the control
  block's latches in arbitrary states, and SAE moved by 0.28 ns between
  passes. The sense testbench starts with a short HOLD pulse.
- **Sense figure quantized.** Bisection alone left every sample on the same
  step at ss_cold. The flip current is now interpolated within the last
  bracket.
- **A march run killed for memory.** Every ngspice run of the whole macro
  holds about 2.5 GB, mostly the kit's models, and a ninth run at once on
  the 23 GB machine was ended by the kernel's out-of-memory killer. No more
  than eight runs may share the machine, which is what `signoff run` uses
  on 8 cores.
- **Sense samples cost 20 to 30 s each.** Its first pass spent about 8 s
  in gmin stepping at the operating point, on 144 ``.ic`` nodes, and every
  later pass reloaded the circuit after ``alterparam``. The control block's
  latches are now steered to idle by nodesets with HOLD high at the
  operating point, only each cell's q node gets an ``.ic``, the injected
  currents are the values of two sources that ``alter`` sets between
  passes, and the first pass stops 50 ps after its second decision. The
  margins moved by at most 0.034 uA on 30 compared samples.
- **A latch metastable at the operating point.** With HOLD taken away and
  the latches set by nodesets alone, the access latch settled at its
  balance point (0.78 V) at ss and 105 C in one sample. An access was in
  flight at time 0, SAE came 0.66 ns early and the margin read 6.79 uA
  instead of 3.84 uA. HOLD stays high at the operating point.
- **Sense figure tied to the step limit.** A largest step of 100 to 500 ps
  instead of 50 ps moved a flip current by 0.55 to 0.64 uA at tt, and
  25 ps moved it by 0.17 uA, which is more than the search's 0.1 uA
  resolution. The step stays at 50 ps. Pausing the first pass at the
  second clock edge moved the other flip current by up to 0.34 uA, so it
  pauses only after the inputs' last corner, where the figures are
  unchanged.

Self-test controller and its testbenches
----------------------------------------

- **A TEST held high through reset started a test.** The start
  synchroniser reset to zeros, so a TEST that was already high when reset
  was released looked like a rising edge. The four-cycle wait hid it until
  the mid-test reset case was run without that wait. The synchroniser now
  resets to ones, so a start needs TEST to be seen low first, and the reset
  case checks that BUSY stays low after release with TEST high.
- **A reset held at 0 from time 0 reset nothing in Icarus.** A variable
  that starts at 0 makes no falling edge, so the asynchronous reset never
  acted and the model saw an unknown CE at the first edge. The testbenches
  pull reset after time 0, and the reset test starts RST_N unknown.
- **The sleep case raised SLEEP at a rising CLK edge,** inside the macro's
  SLEEP window, and the model flagged it. SLEEP now rises on a falling edge.
- **The first co-simulation deck never started a test.** It raised TEST at
  5 ns, before the synchroniser, which resets to ones, had seen TEST low
  over two rising edges. TEST now rises at 25 ns.
- **Reads of the co-simulation proved little.** Every read of the first
  two march elements expects 0, and Q is already low from power-up, so a
  read path that never drove Q would have passed. The testbench now makes
  one user read of a word that holds 1111 before TEST rises, so the first
  r0 must pull Q low, and every counted read must also split its sense
  amplifier's nodes S and SB by at least 0.3 V the right way after SAE.
- **Icarus refused to step back in time.** With the user inputs passed
  straight from their sources through the controller to the macro, ngspice
  stepped about 3 ps behind a time that Icarus had already reached, and the
  link stopped with "time reversal". The co-simulation's top level
  registers the user inputs on the falling CLK edge, so their sources
  change away from the clock edges.

Whole-macro testbenches
-----------------------

- **gmin stepping in every run.** With the new power switch, and with the
  control block's latches forced by ``.ic``, ngspice's operating point fell
  back to gmin stepping, which took about 80 s of a 190 s energy run. The
  decks then steered the latches of both blocks to idle by ``.nodeset``,
  which cured tt, but at fs_cold the operating point alone still took
  660 s of the read run, 1,078 s of the wake run and 109 to 176 s of the
  march, write and energy runs. Each iteration of a transient's operating
  point is costly here, because ngspice clears the row of every ``.ic``
  node by a search over all nodes. With only the latches given, the
  replica column's off cells and the output latches also sat balanced
  (q at 0.68 V at tt). The decks now give a nodeset to every node that the
  idle macro sets, from a switch-level pass over the netlists of spice/ at
  the pins' levels at time 0. VDDP and its branches are left out, because
  held at VDD they sent the read at tt back into gmin stepping. At fs_cold
  the read then took 225 s, the wake 386 s and the march 956 s, against
  915, 1,422 and 1,166 s, with the same figures.
- **Standby taken before it had settled.** The model's standby current
  came from a 1.2 ns window while the data lines still drained, 2.0 uA at
  tt. In a settled run the slice's standby read 0.02 uA after 200 ns only
  because its ``.ic`` held SB at VDD, which then leaked away over
  microseconds. The model's standby runs start S and SB from the operating
  point, settle at once at 5.8 nA a slice, and must agree with the window
  before within 5 % or 1 nA.
- **Slice sleep current falling as 1/t.** Once VDDP is off the slice's
  current decays slowly, so its sleep run lasts 600 ns and is judged
  against a 1 nA floor.
- **Duty-cycle reads not timed.** The share read after the 20 % duty
  accesses read the word before it again, so its access printed as
  0.000 ns. Every read of the read testbench now changes every Q bit except
  the repeated share read, and a read that does not switch Q is an error.
- **Wordline enable counted during the ramp.** The first power-up
  testbench counted WLEN above 20 % of the corner's VDD as a pulse, which
  WLEN reached (0.42 V) while VDD was still ramping and HOLD held the
  decoder. WLEN now counts above half the ramping VDD and above that floor,
  while a wordline counts above 20 % of the corner's VDD, where a cell
  could start to flip.

Whole macro off the locked corners
----------------------------------

- **A write before the first clock edge at tt and 105 C.** The read
  testbench at tt, 1.8 V and 105 C read 1 for a preset 0 in its first read.
  About 3 ns after the start, with CLK still low, BLB of array column 3 was
  pulled to 0 V and the preset cell of row 15 flipped, because the
  operating point left a write in flight in the control block. The locked
  corners did not show it. The power-on reset gives a real power-up a
  defined state, and the testbenches, which start from an operating point
  at full VDD, steer the control block to idle.
