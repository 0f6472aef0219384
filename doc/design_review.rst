Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases
through it at the worst corner. Each fault below was found that way and fixed
in the plan. A second reading of the revised plan added the cases S1 to S5.
The last column says which test or run covers the fault, and whether it runs
now or comes with a later part.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A two-level Seevinck conveyor stacks two PMOS gate-source drops over
       the amplifier's NMOS, which needs about 2.5 V. At ss_cold and sf_hot
       even one PMOS and one NMOS threshold do not fit in 1.62 V, so the
       conveyor starves.
     - blocking
     - Single-level cross-coupled PMOS conveyor (L >= 0.5 um) whose drains
       rest about 0.1 V above ground on the amplifier's triode loads.
     - Now: function rows at every corner (march, met). The read testbench
       prints the conveyor's smallest VDS - VDSAT just before SAE, 906 mV at
       ss and 105 C in the run of 265ab86. The conveyor testbench prints
       the conveyor's smallest VDS - VDSAT at its read point at every
       corner.
   * - R2
     - The kit's sf section is fast NMOS with slow PMOS, fs the reverse. A
       corner set that ran read stability cold and the write hot never met
       either at its worst.
     - serious
     - fs_cold bounds the write and sf_hot bounds read stability and PMOS
       headroom.
     - Now: write testbench at fs_cold (0.47 ns margin) and the snm
       testbench at sf_hot (299 mV), both in the run of 265ab86.
   * - R3
     - A long access device against a minimum-length pull-up cannot pull the
       written node through its trip point at fs_cold.
     - serious
     - Pull-ups at least as long as the access device (both L = 0.8 um).
     - Now: write testbench at fs_cold (write_margin row). A single-cell
       run of the write_trip block testbench at fs_cold (signoff sim, this
       cell) puts the trip point at 0.75 V, where the pull-up carries 10.3 uA
       against 53.1 uA in the access device, a share of 0.19.
   * - R4
     - The march over the whole macro runs longer than the default 30 minute
       limit of a testbench run, and a cosim over 64 words would run 90
       minutes.
     - serious
     - 60 minutes on the march, a 16-word cosim, KLU and saved nodes cut to
       the checked ones.
     - Now: march with minutes = 60, KLU and only the checked nodes saved.
       The march took 645 to 844 s a corner in CI and 887 s alone at
       ss_cold; the times are in the README. The cosim runs 16 words with
       minutes = 45 and took about 19 minutes at tt alone.
   * - R5
     - A write leaves a data line at 0 V. The next read charge-shares it with
       a bitline, and SAE fires on an unbalanced start.
     - serious
     - Separate read and write data lines; the read data lines precharge and
       equalize with the bitlines.
     - Now: read testbench as write-then-read pairs at rows 0 and 15 and
       columns 0 and 3.
   * - R6
     - SLEEP rising 0.4 ns after a write's edge clamps the wordline before it
       rises or cuts it short.
     - blocking
     - HOLD rises only while IDLE shows no access in flight, outside a
       blanking window after each rising CLK edge.
     - Now: wake testbench, whose writes precede each sleep
       (wake_retention, 256 bits at every corner).
   * - R7
     - HOLD falling near a rising edge meets the cleared CE and WE latches in
       their recovery, and a fixed release phase hides a HOLD delay that
       fails at another phase.
     - serious
     - HOLD falls on a falling CLK edge after the always-on delay.
     - Now: wake testbench at two release phases half a period apart
       (wake_time, worst 27.7 ns at ss_cold).
   * - R8
     - The conveyor's loop gain read at an operating point on a latched branch
       looks small, so an unstable sample passes.
     - serious
     - Return ratio at the symmetric point, loop opened at one gate, branch
       shares within 40 to 60 %.
     - Now: the conveyor testbench (conveyor_loop_gain row, 30 samples at
       every corner) and the long triode load fault that it catches.
   * - R9
     - Read energy summed bottom-up came to about 2.5 pJ.
     - serious
     - Data latches clocked on writes only, wordline and conveyor off at SAE,
       replica column, every line budgeted.
     - Now: energy testbench prints each block beside its budget. The row is
       unmet at 7.05 pJ and stands in the pending list.
   * - R10
     - 256 minimum-length pull-ups leak about 12 uA at ff_hot.
     - serious
     - Every PMOS that holds off a voltage in sleep has L >= 0.35 um.
     - Now: leak testbench at ff_hot, with the input drivers' current
       (0.021 uA).
   * - R11
     - Slow NMOS at 1.62 V is slower at 105 C than at -40 C, so ss_cold is not
       the slowest read.
     - serious
     - Rows at ss and 105 C for read access and sense margin.
     - Now: read testbench at ss and 105 C (2.87 ns then, 3.61 ns with the
       extracted slice) and the sense_margin_slow_hot row.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Asleep with CLK stopped low, no falling edge comes after the release,
       so HOLD stays high and the first access after a restart is dropped.
     - serious
     - HOLD also falls without an edge once CLK has stayed low for longer
       than the low-time detector's 9.5 to 17 ns and VDDP is at its level.
       The clock may restart 21 ns after the release.
     - Now: the third sleep of the wake testbench wakes with the clock
       stopped low and restarts it 21 ns after the release (it was 25 ns
       with the first power switch).
   * - S2
     - SLEEP rising just after a rising CLK edge can meet an IDLE that has not
       fallen yet, and SLEEP just before the edge can clear the latches while
       the access starts.
     - serious
     - First a blanking window after each rising edge and a SLEEP window in
       the datasheet. Since D5, SLEEP is sampled at the falling edge and may
       change at any time.
     - Now: the sleep_phase testbench and the wake testbench's entry
       0.18 ns before a write's edge (see D5).
   * - S3
     - Setup and hold times at the inputs were assumed and never simulated.
     - serious
     - One setup and one hold limit; the testbenches drive each input valid
       only inside that window and inverted outside it.
     - Now: march, read, write and wake testbenches, with 1.0 ns of setup and
       0.5 ns of hold. The controller's flow takes the same limits as
       output budgets on the macro's pins, and the datasheet states them.
   * - S4
     - A self-test started while the macro sleeps reads the held outputs, or
       writes while HOLD is still high, and fails a good memory.
     - serious
     - The controller holds SLEEP low through the test and waits before its
       first write.
     - Now: the controller's testbench starts three tests from sleep, one
       of them with the model's wake set to 28.7 ns (the ss_cold figure).
       A copy with a two-cycle wait fails that case and a three-cycle wait
       passes it, so the four-cycle wait has one cycle to spare.
   * - S5
     - The mismatch run of the sense path took SAE from a source, not from the
       replica column, so a real SAE that comes earlier is not tried.
     - serious
     - The sense testbench takes the wordline and SAE from the control
       block's timing path and replica column, with mismatch on them too.
     - Now: the sense testbench, rows sense_margin and
       sense_margin_slow_hot.

Review of the first cut
-----------------------

The first cut wrote and read at every corner, but its read took 7.05 pJ at
tt against 2.0 pJ, and only 12 % of the cell's current difference reached
the amplifier. The review of its netlists and waveforms found the faults C1
to C6. Figures below are from `signoff sim` runs of the named commit at tt on
the schematic unless a corner is given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The read path conducted from CS to the access end, about 1.5 ns past
       SAE, at about 200 uA a slice, so the read took 7.05 pJ.
     - blocking
     - Read select is NAND3(CS, not WEN, not SAE), so the clamps, read mux
       and conveyor stop at SAE. Every block was resized against the
       revised energy budget, and the energy testbench prints each budget
       line.
     - energy testbench (read_energy row): 5.39 pJ at 5fa7e83 on the
       schematic and 7.28 pJ with the extracted slice in the CI run of
       eb4a0d9, still unmet. See `Read energy`_ below.
   * - C2
     - Only 12 % of the cell's current difference reached the amplifier,
       because the clamp loads (W = 3 um in triode) were eight times
       stiffer than the conveyor's input.
     - serious
     - Clamps cut to W = 1.2 um, conveyor at W = 6, L = 0.5 um with a
       lighter gate load on S and SB, smaller cross-coupled pair and
       shorter triode loads.
     - read testbench prints the share at SAE at every corner: 11.6 % in the
       first cut, 29 % at tt at 5fa7e83 on the schematic, and 7.5 % at tt
       (2.4 to 16 % over the corners) with the extracted slice in the CI
       run of eb4a0d9. The sense testbench gives the share from its flip
       currents. The share stays under the half that the fix aims at and
       is pending; the sense rows are met (1.69 uA at ss and 105 C).
   * - C3
     - Half-selected columns discharged fully (an unselected bitline fell to
       0.10 V), about 1.1 pJ a read.
     - serious
     - Each column's precharge is switched by its own select
       (NAND(RSB, WSB)), so the twelve unselected columns stay precharged
       and their gates do not switch.
     - read testbench prints the lowest unselected bitline (0.14 V in the
       first cut, 1.62 V at tt at 5fa7e83, 1.42 V at ss_cold with the
       extracted slice in the CI run of eb4a0d9). The energy testbench
       prints the half-selected energy (0.94 pJ) and the largest charge of
       one half-selected cell (43.8 fC against 14 fC, unmet and pending).
   * - C4
     - The control block switched about 0.94 pF a read (3.06 pJ).
     - serious
     - Drivers sized to the slices' gate loads, write timer gated by the WE
       latch, a replica row of fewer access gates whose wordline drops two
       stages after SAE, smaller clock buffer and latches.
     - energy testbench control line: 1.57 pJ at 5fa7e83 on the schematic
       and 1.83 pJ with the extracted slice (eb4a0d9) against 0.45 pJ,
       unmet and pending.
       The control block's outputs alone switch about 188 fF a read
       (0.61 pJ), so its line cannot reach 0.45 pJ with these loads.
   * - C5
     - Asleep with the clock running, the power switch's always-on clock
       logic drew 5.38 uA at ff_hot.
     - serious
     - CLK is gated at the power switch's input by NAND(HOLD state, SLEEP).
     - leak testbench sleeps with the clock stopped and then running at
       100 MHz and judges the worse: 0.021 and 0.091 uA at ff_hot in the
       CI run of eb4a0d9 (5.28 uA running before the gate).
   * - C6
     - The input latches reopened when CLK fell, although an access outlives
       a short CLK high phase.
     - serious
     - The latches open only while CLK is low and the access latch is clear.
     - read testbench: a write and a read at 30 % duty, then a read and a
       write at 20 % duty, with the inputs already at their complement,
       followed by a check of every cell, at every corner including ss at
       105 C (all passed in the CI run of eb4a0d9). The control_duty block
       testbench at ss_cold and at ss, 105 C gave 0 errors, where the first
       cut gave 5 with a 2 ns high phase.

Read energy
~~~~~~~~~~~

The read energy row stays unmet after three attempts. Each was measured with
the energy testbench at tt, which prints every line of the revised budget.

.. list-table::
   :header-rows: 1

   * - line (pJ)
     - budget
     - first cut, 265ab86
     - attempt 2, 5fa7e83
     - attempt 3, 2639529
   * - control
     - 0.45
     - 3.06
     - 1.57
     - 1.83
   * - row decoder
     - 0.50
     - 0.49
     - 0.49
     - 0.49
   * - half-selected columns
     - 0.30
     - (in the slices)
     - 0.92
     - 0.94
   * - selected columns to SAE
     - 0.15
     - (in the slices)
     - 0.01
     - 0.15
   * - slices after SAE
     - 0.20
     - 3.43 (all slice lines)
     - 2.30
     - 3.77
   * - power switch and array
     - 0
     - 0.07
     - 0.11
     - 0.11
   * - **total**
     - **1.6**
     - **7.05**
     - **5.39**
     - **7.28**

- Attempt 1 sized the control block to its real loads, fired the write
  timer on writes only and shortened the replica row. Its block testbench
  went from 3.06 to 1.57 pJ a read.
- Attempt 2 added the slice's repairs (read path only from the wordline to
  SAE, per-column precharge, smaller clamps and conveyor) on the schematic.
- Attempt 3 is the same circuit with the drawn slice extracted, after the
  layout was redrawn by role (609 fF of wiring against 739 fF in the first
  drawing, which gave 8.29 pJ on an earlier netlist).

Three things keep the row out of reach with this architecture:

- The control block's outputs switch about 188 fF a read (CS, PREB, SAE,
  LAT, WLEN's decoder inputs and the row address lines), 0.61 pJ before any
  internal node, and the drawn slices load them further.
- A half-selected cell draws 43.8 fC a read against 14 fC. SAE comes 0.40 ns
  after the wordline and the wordline falls 0.40 ns after SAE, through the
  control block's WLEN gate and four decoder stages. The budget needs a
  wordline of about 0.25 ns at 56 uA.
- Each slice takes about 0.94 pJ after SAE with its wiring. Its per-column
  select logic (read select, column precharge, SAE complement, load
  enable) takes about 190 fJ, the comparator about 100 fJ, and the drawn
  slice switches about 200 fF of wiring a read.

The next steps are a wordline that falls from SAE in one stage, column
select logic shared in the control block instead of repeated in each slice,
and a slice drawn at its 12.8 um pitch.

Review of the drawn slice, model and self-test
----------------------------------------------

The whole macro met 22 of the 23 rows with the slice extracted, but the
review of that state found faults at the mode changes, in the read energy
and in CI's cost. D3, D4, D5, D9 and the second part of D8 are fixed here,
and D7 in part. D1, D2, D6 and the first part of D8 belong to the
low-energy periphery and the slice drawn at its pitch, and stay open in
signoff/pending with the rest of D7.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - Read energy 7.28 pJ extracted and 5.34 pJ on the schematic against
       2.0 pJ. Repairs inside the present periphery reach about 4.5 pJ.
     - blocking
     - Open: a low-energy periphery against the bottom-up budget (shared
       column select, wordline ending at SAE, amplifier swing limited,
       clocked latch, control outputs at their loads).
     - read_energy row, pending.
   * - D2
     - The energy testbench subtracts the half-selected cells' charge from
       the window before SAE only, so one line read below zero.
     - serious
     - Open, with D1.
     - energy testbench, pending.
   * - D3
     - Power-up was undefined. A write that the operating point left in
       flight ran before the first edge at tt and 105 C, and HOLD could not
       stop it because its set waits on IDLE.
     - serious
     - A power-on reset on VDD (a long PMOS charging a MOS capacitor) holds
       the HOLD latch set while VDD comes up, whatever IDLE and SLEEP do, so
       HOLD clears the control block. HOLD then falls by the normal release.
       The two active replica cells are tied to read as a stored 0, because
       as free cells they powered up balanced in a fast ramp. Every
       whole-macro testbench presets the control block's latches to idle,
       since an operating point at full VDD is no power-up.
     - power_up_fast and power_up_slow testbenches (VDD from 0 V in 20 ns
       with the clock running and CE and WE high, and in 1 us with the
       clock stopped) at tt, ss_cold and ff_hot: rows power_up_idle_*,
       power_up_reads_* and power_up_quiet_*. In the CI run of 2f9670a the periphery
       was idle 14.7 to 32.1 ns after VDD passed 1.62 V with the fast ramp and
       before it with the slow one, every read after the first writes was
       right and no wordline or WLEN rose early. The read testbench at tt,
       1.8 V and 105 C, which failed its first read, passes (2.40 ns,
       signoff sim before that commit).
   * - D4
     - Wake was not judged at ss and 105 C, where the fixed long-channel
       delays are slowest, and read 28.7 ns at ss_cold against 30 ns.
     - serious
     - HOLD's release is taken from a VDDP level detector on VDD, which
       also starts the strong header stage. The low-time detector runs in
       every low phase, in parallel with the VDDP ramp. The VDDP discharge
       device is stronger, so VDDP settles within 33 ns.
     - wake_time and wake_time_slow_hot rows with retention at every
       corner. CI run of 2f9670a: 22.8 to 24.8 ns at the
       five corners (ss_cold worst) and 24.6 ns at ss and 105 C, all 256
       bits retained, VDDP settled within 32.5 ns.
   * - D5
     - SLEEP had a forbidden window of 1.5 ns before to 0.1 ns after a
       rising edge, where the HOLD latch went metastable.
     - serious
     - SLEEP passes a latch open while CLK is high, and HOLD's set acts only
       with CLK low, so SLEEP is sampled at the falling edge. Once the clock
       is detected stopped the latch is held open and sleep is entered at
       once.
     - sleep_phase testbench (power switch and control block, SLEEP rising
       and falling at twelve phases around an edge, reads and writes, 24
       cases) at tt, ss_cold and ff_hot, row sleep_phase. The wake
       testbench enters its second sleep 0.18 ns before a write's edge and
       accepts either word, checked by retention. 24 of 24 at each corner in the CI run of 2f9670a.
   * - D6
     - The slice is drawn 25.6 um wide by a general placer and router.
     - serious
     - Open: the bitcell drawn, then the slice at its pitch by a short
       script of tiles.
     - slice_width, pending.
   * - D7
     - CI used 363 core-minutes on a clean clone, over three hours on two
       cores.
     - serious
     - The sense testbench takes fewer passes a sample, the model testbench
       runs its block decks and one whole-macro read, the wake testbench
       sleeps 50 ns and reads four times after each wake, the replica fault
       sits on the one-corner read row, and the decks save only what they
       check.
     - CI on a clean clone under ``time``: 281 core-minutes for 2f9670a (2,760 s on
       8 cores), down from 363 but over the 200 of the budget, so this stays
       open. Since then every whole-macro testbench steers each node of the
       idle macro by a nodeset, so no operating point falls back to gmin
       stepping (the fs_cold read took 245 s against 715 s), and the sense
       testbench reloads no circuit between passes. The CI run of f846c21
       still used 287 core-minutes under ``time`` (march 75, sense 65, wake
       36, read 25 by the run folders), with each
       testbench's share in the README.
   * - D8
     - The slice's own testbench reads a 1 as 0 at ss_cold. The duty-cycle
       part of the read testbench printed reads that did not switch Q as
       accesses of 0.000 ns.
     - serious
     - The first part is open with the output latch of the low-energy
       periphery. Every read of the read testbench now reads a word that
       differs from the one before it, except the repeated share read, and
       a read whose Q does not switch is an error, never an access.
     - read testbench (read_access rows); slice_checks, pending.
   * - D9
     - The standby figure of 2.0 uA at tt came from a 1.2 ns window while
       the data lines still drained.
     - serious
     - Standby is measured from a settled transient: the power_up_slow
       testbench at tt, ss_cold and ff_hot and the leak testbench at ff_hot
       print it with the clock stopped and running with CE low, and the
       model takes its parameter from a settled block run. The read mux's
       leakage is weighed in the low-energy periphery.
     - Standby in the CI run of 2f9670a: 0.064 uA at
       tt and 24.9 uA at ff_hot with the clock stopped, 19.9 and 50.7 uA with
       it running and CE low. The model's standby parameter reads 0.052 uA
       at tt. The datasheet states both.
   * - D10
     - At ff, 1.98 V, -40 C an 8 ns low phase reads as a stopped clock.
       CLK held high never sleeps.
     - serious
     - The datasheet bounds SLEEP to low phases up to 5.0 ns and CLK
       stopped low.
     - No testbench.
