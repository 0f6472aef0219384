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
       ss and 105 C in the run of 265ab86. Later: the sense testbench's
       project row at every corner.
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
       ss_cold; the times are in the README. Later: the cosim.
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
     - Later: conveyor testbench with a planted fault.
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
     - Now: read testbench at ss and 105 C (2.87 ns). Later: the sense row
       there.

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
       than half a period after the delay. The clock may restart 25 ns after
       the release.
     - Now: the third sleep of the wake testbench wakes with the clock
       stopped low and restarts it 25 ns after the release. Its first read
       was right 26.5 to 27.7 ns after the release at every corner.
   * - S2
     - SLEEP rising just after a rising CLK edge can meet an IDLE that has not
       fallen yet, and SLEEP just before the edge can clear the latches while
       the access starts.
     - serious
     - A blanking window after each rising edge, and a SLEEP setup and hold
       window in the datasheet.
     - Now: the wake testbench enters sleep at both ends of the window
       (1.5 ns before and 0.1 ns after the edge). Later: the window goes in
       the datasheet.
   * - S3
     - Setup and hold times at the inputs were assumed and never simulated.
     - serious
     - One setup and one hold limit; the testbenches drive each input valid
       only inside that window and inverted outside it.
     - Now: march, read, write and wake testbenches, with 1.0 ns of setup and
       0.5 ns of hold. Later: the flow takes the same limits as port
       budgets, and the datasheet states them.
   * - S4
     - A self-test started while the macro sleeps reads the held outputs, or
       writes while HOLD is still high, and fails a good memory.
     - serious
     - The controller holds SLEEP low through the test and waits before its
       first write.
     - Later: the self-test controller and its bench case that starts from
       sleep.
   * - S5
     - The mismatch run of the sense path took SAE from a source, not from the
       replica column, so a real SAE that comes earlier is not tried.
     - serious
     - The sense testbench takes the wordline and SAE from the control
       block's timing path and replica column, with mismatch on them too.
     - Later: the sense testbench.
