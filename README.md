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

Figures are from the CI run of commit fdb25bd (`.ci/run` on a clean clone
with an empty HOME, 2026-12-24, exit 0 after 5,521 s, SIGNOFF OPEN for both
configurations) unless the run column says otherwise. Every figure of the
earlier rows equals that of the CI run of eb4a0d9. The worst corner is
named. Every whole-macro testbench simulates the four slices as extracted
from the drawn slice (capacitance only, 614 fF of wiring a slice); the
control block, row decoder, array and power switch are schematics, so
signoff labels these rows "on the schematic". The conveyor testbench builds
the read path from the slice's schematic sub-blocks.

| row | limit | figure | run | status |
|---|---|---|---|---|
| function_tt | 1152 checks at tt | 1152 | fdb25bd, extracted slice | met |
| function | 1152 checks at every corner | 1152 at all five corners | fdb25bd, extracted slice | met |
| read_access | 4.0 ns or less | 3.77 ns, ss_cold | fdb25bd, extracted slice | met |
| read_access_slow_hot | 4.0 ns or less at ss, 105 C | 3.61 ns | fdb25bd, extracted slice | met |
| read_access_stretch | 3.0 ns or less | 3.77 ns, ss_cold | fdb25bd, extracted slice | missed (stretch) |
| write_margin | 0 ns or more | 0.24 ns, ff_hot | fdb25bd, extracted slice | met |
| read_snm | 120 mV or more, mean - 3 sigma of 30 | 299 mV, sf_hot | fdb25bd | met |
| read_energy | 2.0 pJ or less at tt | 7.28 pJ | fdb25bd, extracted slice | unmet, pending |
| wake_time | 30 ns or less | 28.7 ns, ss_cold | fdb25bd, extracted slice | met |
| wake_retention | 256 bits | 256 at all five corners | fdb25bd, extracted slice | met |
| retention_leakage | 3.0 uA or less at ff_hot | 0.091 uA (clock running) | fdb25bd, extracted slice | met |
| retention_leakage_stretch | 1.0 uA or less at ff_hot | 0.091 uA | fdb25bd, extracted slice | met (stretch) |
| sense_margin | 0 uA or more, 3 sigma of 30 | 2.41 uA, sf_hot | fdb25bd, extracted slice | met |
| sense_margin_slow_hot | 0 uA or more at ss, 105 C | 1.69 uA | fdb25bd, extracted slice | met |
| conveyor_loop_gain | below 1, 3 sigma of 30 | 0.565, ff_hot | fdb25bd, schematic sub-blocks | met |
| cosim_march | 48 operations at tt | 48 | fdb25bd, controller RTL on the macro with the extracted slice | met |
| model_access | 15 % or less at tt | 3.5 % (model 2.32 ns, transistors 2.41 ns) | fdb25bd, model against the extracted slice | met |
| bist_bench | 0 failures | 0 of 36 cases | fdb25bd, controller around the model | met |
| bist_reset | 0 unknown outputs | 0 | fdb25bd, Icarus | met |
| flow_routed | 0 violations | 0 | fdb25bd, OpenROAD | met |
| flow_setup_slow, flow_hold_slow | 0 ns or more | 0.247 and 0.178 ns | fdb25bd, OpenROAD, ss 1.60 V -40 C | met |
| flow_setup_fast, flow_hold_fast | 0 ns or more | 1.422 and 0.118 ns | fdb25bd, OpenROAD, ff 1.95 V -40 C | met |
| flow_derate | 5 % or more | 5 % | fdb25bd, OpenROAD | met |

The drawn slice has its own configuration, signoff/bit_slice.toml. In the
same CI run it passed DRC in Magic's and KLayout's decks, LVS (166 devices)
and pex, and LVS caught the planted layout fault. Its own testbench row
slice_checks passed 6 of 6 at tt and ff_hot and 5 of 6 at ss_cold, where a
read of 1 returns 0. That row is pending with its cause.

The planted faults are caught in the same run: the long triode loads fail
conveyor_loop_gain, the replica bitline drawn ten times too heavy fails
read_access (and moves the model's replica stage with it), the controller
that compares at the read's own edge fails bist_bench, and the
diode-connected conveyor fails the slice's LVS.

Other figures of the same run:

- The leak testbench sleeps 1 us with the clock stopped (0.021 uA) and
  then with it running at 100 MHz (0.091 uA), and judges the worse.
- The read testbench prints the lowest unselected bitline, 1.42 V at
  ss_cold and 1.46 to 1.81 V elsewhere, so the half-selected columns stay
  precharged. It also prints the share of the cell's current difference
  that reaches the amplifier at SAE, 7.5 % at tt and 2.4 to 16 % over the
  corners, against at least one half. That figure is unmet and pending.
- The energy testbench splits the 7.28 pJ into the budget lines: control
  1.83, row decoder 0.49, half-selected columns 0.94, selected columns to
  SAE 0.15, slices after SAE 3.77 and power switch 0.11 pJ, against 0.45,
  0.50, 0.30, 0.15, 0.20 and 0 pJ. A half-selected cell draws 43.8 fC a read
  against 14 fC. The design review's section Read energy gives the three
  attempts.
- The wake testbench prints how long VDDP takes to fall below 5 % of VDD in
  sleep, 57 to 84 ns, well inside its 200 ns sleeps.

Running it
----------

Set up the Python environment and run the measurement tests:

    make setup
    make test

Build the slice's layout, then run the whole sign-off, which simulates
every testbench at the corners of its rows (about 90 minutes on 8 cores):

    make layout
    make signoff

`make flow` hardens the self-test controller into build/flow (about 2
minutes), and `python3 tb/run_bist.py --out build/bist` runs its testbench
around the model and its reset test in Icarus. The flow's own `make lvs`
fails as installed, so the controller's layout gets no LVS. `make plots
LABEL="CI run of ..."` draws the datasheet's plots from a finished sign-off
run in build/signoff/volrin.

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

Wall time of each testbench run in the CI run of eb4a0d9, with all runs
sharing 8 cores, and of the four new testbenches in the CI run of fdb25bd
(from their run folders' file times). The whole of `.ci/run` took 2,415 s
for eb4a0d9 and 5,521 s for fdb25bd. signoff starts the runs in the order
of the rows in the locked limits, so the model and co-simulation runs, whose
rows come last, started only after the sense runs, about 47 minutes in, and
the three faults took 817 s after them. Each whole-macro ngspice run
held about 2.5 GB (seen with ps during runs on this machine), so eight at
once need about 20 GB of the machine's 23 GB.

| testbench | simulated | runs | seconds per run |
|---|---|---|---|
| march | 671 ns | 5 | 663 to 814 (fs_cold) |
| wake | 891 ns | 5 | 500 to 624 (tt) |
| read | 181 ns | 6 | 182 to 293 (tt) |
| write | 111 ns | 5 | 136 to 209 (tt) |
| energy | 81 ns | 1 | 108 |
| leak | 1.32 us | 1 | 133 |
| sense | 6 passes of 9.7 ns | 6 x 30 samples | 34 to 76 (9,179 in all) |
| conveyor | DC | 5 x 30 samples | 1 to 2 |
| snm | DC | 5 x 30 samples | 50 for all 150 |
| model | block decks, then read, energy, leak and wake of the whole macro | 1 (tt) | 1,820 |
| cosim | 600 ns with the controller in Icarus | 1 (tt) | 1,231 |
| flow | OpenROAD flow and timing at two corners | 1 | 135 |
| bist | Icarus, 36 cases and the reset test | 1 | under 60 |

The sleeps of the wake testbench were cut from 1 us to 200 ns, which took its
runs from 1,242 to 1,398 s down to 500 to 624 s.
