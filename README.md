Volrin
======

Volrin is a 64-word by 4-bit synchronous SRAM macro on SKY130 for the flow and
lookup tables of an optical-link controller. It reads with hybrid current-mode
sensing: PMOS clamp loads hold the selected bitlines near precharge, a
single-level cross-coupled PMOS conveyor passes the cell current to a
four-transistor current sense amplifier, and so the amplifier's nodes never
see bitline capacitance. A sleep mode turns off a PMOS header and lets the
periphery rail VDDP fall while the array keeps its data on VDD. Every circuit
is hand-written SPICE on sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8.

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

The block interfaces and the access cycle are in doc/interface.rst, the
design review in doc/design_review.rst, and the design failures met so far in
doc/failures.rst.

Results
-------

Every figure below is from the schematic: no block is drawn yet, so the rows
that the specification takes with the extracted slice are met on the
schematic only, and the slice's layout is an open item. Figures are from the
`signoff run` of commit 265ab86 (CI on this machine, 2026-12-24) unless the
run column says otherwise; the worst corner is named.

| row | limit | figure | run | status |
|---|---|---|---|---|
| function_tt | 1152 checks at tt | 1152 | 265ab86 | met |
| function | 1152 checks at every corner | 1152 at all five corners | 265ab86 | met |
| read_access | 4.0 ns or less | 2.85 ns, ss_cold | 265ab86 | met on the schematic |
| read_access_slow_hot | 4.0 ns or less at ss, 105 C | 2.87 ns | 265ab86 | met on the schematic |
| read_access_stretch | 3.0 ns or less | 2.85 ns, ss_cold | 265ab86 | met (stretch) |
| write_margin | 0 ns or more | 0.24 ns, ff_hot | 265ab86 | met |
| read_snm | 120 mV or more, mean - 3 sigma of 30 | 299 mV, sf_hot | 265ab86 | met |
| read_energy | 2.0 pJ or less at tt | 7.05 pJ | 265ab86 | unmet, pending |
| wake_time | 30 ns or less | 27.7 ns, ss_cold | 265ab86 | met |
| wake_retention | 256 bits | 256 at all five corners | 265ab86 | met |
| retention_leakage | 3.0 uA or less at ff_hot | 0.021 uA | `signoff sim` of leak at ff_hot, c7c9dcb | met |
| retention_leakage_stretch | 1.0 uA or less at ff_hot | 0.021 uA | as above | met (stretch) |
| sense_margin, sense_margin_slow_hot | 0 uA or more, 3 sigma | no testbench yet | | pending |
| conveyor_loop_gain | below 1, 3 sigma | no testbench yet | | pending |
| cosim_march, model_access, bist_bench, bist_reset, flow rows | | not built yet | | pending |

The leakage row of run 265ab86 read 0.0024 uA, because trapezoidal
integration rang on the supply source. The leak testbench now integrates with
Gear's method, and the figure above is from that testbench.

The read energy splits into 3.06 pJ in the control block, 3.43 pJ in the four
slices, 0.49 pJ in the row decoder and 0.07 pJ in the power switch, against
budgets of 0.65, 0.80, 0.33 and 0 pJ. The first cut has not been sized for
energy. The read testbench also prints the conveyor's smallest VDS - VDSAT
just before SAE, 906 mV at ss and 105 C and more at every other corner.

Running it
----------

Set up the Python environment and run the measurement tests:

    make setup
    make test

Run the whole sign-off, which simulates every testbench at the corners of its
rows (about 35 minutes on 8 cores):

    make signoff

`make sim-tt BENCH=read` runs one testbench at the typical corner while
designing. CI runs `.ci/run`, which installs what it needs, runs the tests and
then `signoff run` on every configuration in signoff/.

The project needs the machine's `signoff` command (with ngspice and the SKY130
kit under PDK_ROOT). Only its last line SIGNOFF PASS means signed off. SIGNOFF
OPEN means that everything that failed is on the list in signoff/pending,
which CI prints.

Run times
---------

Wall time of each testbench run in the CI run of 265ab86, with all runs
sharing 8 cores. The whole of `.ci/run` took 2,112 s.

| testbench | simulated | corners | seconds per run |
|---|---|---|---|
| march | 671 ns | 5 | 645 to 844 (ss_cold) |
| wake | 3.29 us | 5 | 1,242 to 1,398 (fs_cold) |
| read | 121 ns | 6 | 165 to 222 |
| write | 111 ns | 5 | 132 to 235 |
| energy | 81 ns | 1 | 135 |
| leak | 1.02 us | 1 | 57 |
| snm | DC | 5 x 30 samples | 53 for all 150 |

One march run at ss_cold alone (`signoff sim` at commit 9237e6e, with three
other simulations on the machine) took 887 s and passed 1152 checks.
