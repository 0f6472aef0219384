Volrin
======

Volrin is a 64-word by 4-bit synchronous SRAM macro on SKY130 for the flow and
lookup tables of an optical-link controller. It reads with hybrid current-mode
sensing: PMOS clamp loads hold the selected bitlines near precharge, a
single-level cross-coupled PMOS conveyor passes the cell current to a
four-transistor current sense amplifier, and so the amplifier's nodes never
see bitline capacitance. A sleep mode turns off a PMOS header and lets the
periphery rail VDDP fall while the array keeps its data on VDD. Every circuit
is hand-written SPICE on sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8,
and the bit slice is also drawn.

```
            +------------+-------------------------------------------+
  A[5:2] -->| row        | WL[15:0]                                  |
            | decoder,   |==> 16 x 16 array of 6T cells on VDD       |
            | WL clamps  | BL/BLB[15:0]                              |
            +------------+-------------------------------------------+
  CLK CE -->| control:   | slice 0  | slice 1  | slice 2  | slice 3   |
  WE A[1:0] | latches,   | precharge and clamps x4, read mux,        |
  D[3:0] -->| timing,    | write mux, conveyor, 4T amplifier,        |--> Q[3:0]
            | replica    | write driver, output latch                |
            +------------+-------------------------------------------+
  SLEEP --> power switch: header VDD -> VDDP, VDDP discharge, HOLD
```

Beside the macro sit a march C- self-test controller in SystemVerilog
(rtl/volrin_bist.sv), which a tester starts from one pin and which is
hardened through the kit's stock OpenROAD flow (flow/), and a real-number
SystemVerilog model of the macro (model/volrin_model.sv), whose stage delays,
energies and currents come from block simulations at the corner.

The datasheet is doc/datasheet.md. The block interfaces and the access cycle
are in doc/interface.rst, the design review in doc/design_review.rst, the
design failures met so far in doc/failures.rst, and the block testbenches at
the crossings of the corner ranges in doc/crossings.rst.

One bit slice is drawn (doc/bit_slice.png) by layout/bit_slice.tcl, a Magic
script that places the kit's device generators and draws straight wires,
reading sizes and connections from the slice's netlists. It is 25.6 x
103.9 um, twice the width of its four columns at the array's 3.2 um pitch.

![bit slice](doc/bit_slice.png)

Results
-------

Figures are from the CI run of commit 2f9670a (`.ci/run` on a clean clone
with an empty HOME, 2026-12-25, exit 0 after 2,760 s, SIGNOFF OPEN for both
configurations) unless the run column says otherwise. The worst corner is
named. Every whole-macro testbench simulates the four slices as extracted
from the drawn slice (capacitance only, 614 fF of wiring a slice); the
control block, row decoder, array and power switch are schematics, so
signoff labels these rows "on the schematic". The conveyor testbench builds
the read path from the slice's schematic sub-blocks.

| row | limit | figure | run | status |
|---|---|---|---|---|
| function_tt | 1152 checks at tt | 1152 | 2f9670a, extracted slice | met |
| function | 1152 checks at every corner | 1152 at all five corners | 2f9670a, extracted slice | met |
| read_access | 4.0 ns or less | 3.85 ns, ss_cold | 2f9670a, extracted slice | met |
| read_access_slow_hot | 4.0 ns or less at ss, 105 C | 3.62 ns | 2f9670a, extracted slice | met |
| read_access_stretch | 3.0 ns or less | 3.85 ns, ss_cold | 2f9670a, extracted slice | missed (stretch) |
| write_margin | 0 ns or more | 0.23 ns, ff_hot | 2f9670a, extracted slice | met |
| read_snm | 120 mV or more, mean - 3 sigma of 30 | 299 mV, sf_hot | 2f9670a | met |
| read_energy | 2.0 pJ or less at tt | 7.43 pJ | 2f9670a, extracted slice | unmet, pending |
| wake_time | 30 ns or less | 24.8 ns, ss_cold | 2f9670a, extracted slice | met |
| wake_retention | 256 bits | 256 at all five corners | 2f9670a, extracted slice | met |
| wake_time_slow_hot | 30 ns or less at ss, 105 C | 24.6 ns | 2f9670a, extracted slice | met |
| wake_retention_slow_hot | 256 bits at ss, 105 C | 256 | 2f9670a, extracted slice | met |
| retention_leakage | 3.0 uA or less at ff_hot | 0.096 uA (clock running) | 2f9670a, extracted slice | met |
| retention_leakage_stretch | 1.0 uA or less at ff_hot | 0.096 uA | 2f9670a, extracted slice | met (stretch) |
| sense_margin | 0 uA or more, 3 sigma of 30 | 2.56 uA, sf_hot | 2f9670a, extracted slice | met |
| sense_margin_slow_hot | 0 uA or more at ss, 105 C | 1.86 uA | 2f9670a, extracted slice | met |
| conveyor_loop_gain | below 1, 3 sigma of 30 | 0.565, ff_hot | 2f9670a, schematic sub-blocks | met |
| cosim_march | 48 operations at tt | 48 | 2f9670a, controller RTL on the macro with the extracted slice | met |
| model_access | 15 % or less at tt | 4.1 % (model 2.32 ns, transistors 2.42 ns) | 2f9670a, model against the extracted slice | met |
| bist_bench | 0 failures | 0 of 36 cases | 2f9670a, controller around the model | met |
| bist_reset | 0 unknown outputs | 0 | 2f9670a, Icarus | met |
| flow_routed | 0 violations | 0 | 2f9670a, OpenROAD | met |
| flow_setup_slow, flow_hold_slow | 0 ns or more | 0.247 and 0.178 ns | 2f9670a, OpenROAD, ss 1.60 V -40 C | met |
| flow_setup_fast, flow_hold_fast | 0 ns or more | 1.422 and 0.118 ns | 2f9670a, OpenROAD, ff 1.95 V -40 C | met |
| flow_derate | 5 % or more | 5 % | 2f9670a, OpenROAD | met |

The project adds its own rows for power-up and SLEEP, at tt, ss_cold and
ff_hot, all met in the same run:

| row | limit | figure |
|---|---|---|
| power_up_idle_fast, power_up_idle_slow | periphery idle 40 ns or less after VDD passes 1.62 V | 14.7 to 32.1 ns (ss_cold) with a 20 ns ramp, idle before 1.62 V with a 1 us ramp |
| power_up_reads_fast, power_up_reads_slow | 12 Q bits right after the first writes | 12 at every corner |
| power_up_quiet_fast, power_up_quiet_slow | no WLEN or wordline raised before the first accepted edge | 0 at every corner |
| sleep_phase | 24 cases of SLEEP rising or falling around an edge, each access whole or not started | 24 at every corner |

The drawn slice has its own configuration, signoff/bit_slice.toml. In the
same CI run it passed DRC in Magic's and KLayout's decks, LVS and pex, and
LVS caught the planted layout fault. Its own testbench row slice_checks
passed 6 of 6 at tt and ff_hot and 5 of 6 at ss_cold, where a read of 1
returns 0. That row is pending with its cause.

The planted faults are caught in the same run: the long triode loads fail
conveyor_loop_gain, the replica bitline drawn ten times too heavy fails
read_access_slow_hot (4.74 ns, and it moves the model's replica stage with
it), the controller that compares at the read's own edge fails bist_bench,
and the diode-connected conveyor fails the slice's LVS.

Other figures of the same run:

- The leak testbench sleeps with the clock stopped (0.022 uA) and then with
  it running at 100 MHz (0.096 uA), and judges the worse. Before the sleep
  it prints standby at ff_hot, 24.9 uA with the clock stopped and 50.7 uA
  with it running and CE low. The power_up_slow testbench prints standby
  at tt (0.064 and 19.9 uA) and ss_cold (0.016 and 14.5 uA).
- The read testbench prints the lowest unselected bitline, 1.42 V at
  ss_cold and 1.47 to 1.81 V elsewhere, so the half-selected columns stay
  precharged. It also prints the share of the cell's current difference
  that reaches the amplifier at SAE, 7.4 % at tt and 1.8 to 13.7 % over the
  corners, against at least one half. That figure is unmet and pending.
- The energy testbench splits the 7.43 pJ into the budget lines: control
  1.84, row decoder 0.49, half-selected columns 0.92, selected columns to
  SAE 0.14, slices after SAE 3.77 and power switch 0.26 pJ, against 0.45,
  0.50, 0.30, 0.15, 0.20 and 0 pJ. The power switch's line rose from
  0.11 pJ because its low-time detector now runs in every low phase. A
  half-selected cell draws 42.9 fC a read against 14 fC. The design
  review's section Read energy gives the three attempts.
- The wake testbench prints how long VDDP takes to fall below 5 % of VDD in
  sleep, 19 to 32 ns (ss at 105 C), inside its 50 ns sleeps.

Running it
----------

Set up the Python environment and run the measurement tests:

    make setup
    make test

Build the slice's layout, then run the whole sign-off, which simulates
every testbench at the corners of its rows (about 45 minutes on 8 cores):

    make layout
    make signoff

`make flow` hardens the self-test controller into build/flow (about 2
minutes), and `python3 tb/run_bist.py --out build/bist` runs its testbench
around the model and its reset test in Icarus. The flow's own `make lvs`
fails as installed, so the controller's layout gets no LVS. `make plots
LABEL="CI run of ..."` draws the datasheet's plots from a finished sign-off
run in build/signoff/volrin.

`make model-compare` runs the model testbench at tt with the whole-macro
energy, leak and wake testbenches beside its read (about 20 minutes, outside
CI), and prints the model's figures against the transistors' in
build/model_compare.

`make sim-tt BENCH=read` runs one testbench at the typical corner while
designing, and `signoff run signoff/bit_slice.toml` checks the drawn slice in
about 30 s. `make crossings` runs the short block testbenches at the
crossings of the corner ranges, outside CI.

CI runs `.ci/run`, which installs what it needs, runs the tests, builds the
slice's layout and then runs `signoff run` on every configuration in
signoff/.

The project needs the machine's `signoff` command (with ngspice, Magic and
the SKY130 kit under PDK_ROOT), Icarus Verilog with ngspice's d_cosim
library for the co-simulation, and OpenROAD-flow-scripts under FLOW_HOME. Only its last line SIGNOFF PASS means signed off. SIGNOFF
OPEN means that everything that failed is on the list in signoff/pending,
which CI prints.

Run times
---------

CI's CPU time is still over its budget of 200 core-minutes, which a 2-core
machine needs to end inside 120 minutes, so ci_cost stays in
signoff/pending. The CI run of f846c21 (`/usr/bin/time -v bash .ci/run` on
a clean clone with an empty HOME, 8 cores, 2026-12-25) exited 0 after
2,970 s with SIGNOFF OPEN for both configurations, 31 of 32 items of the
macro met and every fault caught. It used 287 core-minutes (user 16,740 s,
system 486 s). The table gives each testbench's share from its run
folders' file times (each ngspice run is one thread). The earlier run of
2f9670a used 281 core-minutes under `time`.

| testbench | simulated | runs | seconds per run, f846c21 | core-minutes, f846c21 | 2f9670a |
|---|---|---|---|---|---|
| march | 671 ns | 5 | 849 to 957 | 75.4 | 59.9 |
| sense | 2 passes of at most 9.5 ns | 6 x 30 samples | up to 41 | 64.6 | 67.2 |
| wake | 381 ns, three 50 ns sleeps | 6 | up to 379 | 35.6 | 48.5 |
| read | 181 ns | 6 | 218 to 272 (fs_cold 245) | 24.8 | 32.7 |
| write | 111 ns | 5 | 164 to 190 | 15.0 | 14.5 |
| power_up_slow, power_up_fast | 2.16 us, 116 ns | 3 + 3 | up to 226, up to 131 | 17.1 | 13.1 |
| sleep_phase, conveyor, snm, leak, energy | | | | 17.7 | 14.4 |

What changed since 2f9670a:

- Every whole-macro testbench gives a nodeset to each node that the idle
  macro sets, so its operating point no longer falls back to gmin
  stepping. At fs_cold the operating point alone had taken 660 s of the
  read run and 1,078 s of the wake run; the read now takes 245 s there.
- The sense testbench sets only each cell's q node by ``.ic``, starts with
  its control block steered to idle, changes the injected current by
  ``alter`` without reloading the circuit and stops its first pass after
  the second decision. A run alone takes 12 to 24 s instead of 18 to 32 s,
  with the margins within 0.034 uA of the old testbench's on 30 samples.
  With eight runs at once it still took about 21 s a run.

Eight whole-macro runs at once slow each other: the march took 849 to
957 s a corner here against 640 to 884 s in the run of 2f9670a, and a read
at tt took 213 s alone against 259 s in CI. Each whole-macro ngspice run
holds about 2.5 GB, about 0.85 MB a transistor, because the kit's models
give each device its own model cards. Eight at once need about 21 GB of
the machine's 23 GB, so nothing else may run beside CI: a first attempt at
this CI run was stopped because other runs beside it ran the machine out
of memory and the kernel ended its march runs.
