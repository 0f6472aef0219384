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

RESULTS_TABLE

Running it
----------

Set up the Python environment and run the measurement tests:

    make setup
    make test

Run the whole sign-off, which simulates every testbench at the corners of its
rows (about RUN_TIME on 8 cores):

    make signoff

`make sim-tt BENCH=read` runs one testbench at the typical corner while
designing. CI runs `.ci/run`, which installs what it needs, runs the tests and
then `signoff run` on every configuration in signoff/.

The project needs the machine's `signoff` command (with ngspice and the SKY130
kit under PDK_ROOT). Only its last line SIGNOFF PASS means signed off. SIGNOFF
OPEN means that everything that failed is on the list in signoff/pending,
which CI prints.
