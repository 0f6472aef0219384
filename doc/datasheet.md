Volrin datasheet
================

Volrin is a 64-word by 4-bit synchronous single-port SRAM macro on SKY130.
It runs from one supply of 1.62 to 1.98 V at -40 to 105 C and is specified
at a 100 MHz clock. It reads with hybrid current-mode sensing: clamp loads
hold the selected bitlines near precharge, a cross-coupled PMOS conveyor
passes the cell's current to a four-transistor current sense amplifier, and
the amplifier's nodes never see bitline capacitance. In sleep a PMOS header
turns the periphery off while the 16 x 16 array keeps its data on VDD. A
march C- self-test controller (volrin_bist) sits beside the macro and is
started from one pin.

Every figure below names its source and its run. "Extracted" means the
whole macro in ngspice with the four bit slices extracted from the drawn
slice (capacitance only) and every other block as a transistor schematic,
"schematic" means transistor schematics only, and "model" means the
real-number model with parameters from block simulations.

Pins
----

Macro (subcircuit `volrin`):

| pin | direction | function |
|---|---|---|
| CLK | input | clock, an access starts at the rising edge |
| CE | input | access enable, sampled at the rising edge |
| WE | input | write (high) or read (low), sampled with CE |
| A[5:0] | input | word address, A[5:2] row and A[1:0] column |
| D[3:0] | input | write data |
| Q[3:0] | output | read data, held until the next read, low in sleep |
| SLEEP | input | sleep request, high gates the periphery |
| VDD | supply | 1.62 to 1.98 V, array and always-on logic |
| VSS | supply | ground |

Every input enters the periphery on a gate, so an input held high in sleep
draws no current from VDDP. Q is meant to drive one gate load; the testbenches
load it with one sky130_fd_sc_hd__inv_4 input and 10 fF of wire.

Self-test controller (module `volrin_bist`, sky130_fd_sc_hd):

| pin | direction | function |
|---|---|---|
| CLK | input | the macro's clock |
| RST_N | input | asynchronous reset, active low |
| TEST | input | a rising TEST starts a test, asynchronous |
| CE, WE, SLEEP, A[5:0], D[3:0] | input | user side, passed to the macro while no test runs |
| MEM_CE, MEM_WE, MEM_SLEEP, MEM_A[5:0], MEM_D[3:0] | output | to the macro's pins of the same name |
| MEM_Q[3:0] | input | from the macro's Q |
| BUSY | output | high while a test runs |
| DONE | output | high once a test has ended, until the next start or reset |
| FAIL | output | high once a read has missed, until the next start or reset |
| FAIL_ADDR[5:0] | output | address of the first read that missed |

Access cycle
------------

CE, WE, A and D are sampled at the rising edge of CLK. A cycle with CE low
does nothing. An access runs to its end even when CLK falls first, because
the input latches stay closed while an access is in flight. Q changes only
on a read, an access time after the edge, and holds until the next read.

```
            |<------------------ 10 ns ------------------>|
CLK     ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________/‾‾‾‾
            |
CE,WE,A,D  ==X=====X=================================X=====X====
          ->| 1.0 |<- setup            hold -> |0.5|<-
            |     |
Q       ========================X========================= (read)
            |<--- access ------>|
```

Timing
------

| parameter | value | source |
|---|---|---|
| clock period | 10 ns (100 MHz) | every whole-macro testbench |
| input setup to rising CLK (CE, WE, A, D) | 1.0 ns | driven by the testbenches, inputs inverted outside the window |
| input hold after rising CLK | 0.5 ns | as above |
| minimum CLK high | 2.0 ns | read and write testbenches, 20 % duty cycles |
| minimum CLK low | 5.0 ns | the shortest low phase that the testbenches drive |
| SLEEP rising, forbidden window | 1.5 ns before to 0.1 ns after a rising CLK edge | wake testbench enters sleep at both ends of the window |

Read access from the rising CLK edge to Q at 50 %, extracted, CI run of
fdb25bd:

| corner | process | VDD | temperature | access |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | 2.41 ns |
| ss_cold | ss | 1.62 V | -40 C | 3.77 ns |
| ss, hot | ss | 1.62 V | 105 C | 3.61 ns |
| ff_hot | ff | 1.98 V | 105 C | 1.81 ns |
| fs_cold | fs | 1.62 V | -40 C | 2.99 ns |
| sf_hot | sf | 1.62 V | 105 C | 3.04 ns |

The limit is 4.0 ns at every corner. Outside the locked corners, a read
testbench run at tt and 105 C fails its first read, because a write fires
before the first clock edge after power-up and overwrites a preset cell.
Cell contents after power-up are undefined, so every word must be written
before it is read. No power-on clear is built. The stretch goal of 3.0 ns is missed at
ss_cold and ss, hot.

![read access by corner](access_corners.png)

Sleep
-----

SLEEP may rise at any time outside its forbidden window around the rising
CLK edge. An access that began before SLEEP rose runs to its end, and no new
access is taken. While asleep, the header is off, the periphery rail VDDP
falls to VSS, the wordlines are clamped low, Q is held low and the clock is
gated at the power switch's input. The array keeps all 256 bits on VDD.

After SLEEP falls, the header turns on and the first access is taken at the
rising edge after an internal release. The wake time, from SLEEP falling to
the first correct read at the worst clock phase, is 28.7 ns at ss_cold
(26.8 to 28.0 ns at the other corners), extracted, CI run of fdb25bd, against
30 ns. All 256 bits were retained at every corner.

Power
-----

| mode | condition | figure at tt (1.8 V, 27 C) | figure at ff_hot | source |
|---|---|---|---|---|
| active, read | one read each 10 ns cycle | 7.28 pJ a read | | extracted, CI run of fdb25bd (limit 2.0 pJ, unmet) |
| active, read | | 6.77 pJ a read | | model, model testbench in the CI run of fdb25bd |
| active, write | one write each 10 ns cycle | 6.62 pJ a write | | model, model testbench |
| standby, clock running | SLEEP low, CE low, CLK at 100 MHz | 0.36 pJ a cycle | | model, model testbench |
| standby, clock stopped | SLEEP low, CLK low | 2.0 uA | | model, model testbench |
| sleep, clock stopped | SLEEP high, CLK low | | 0.021 uA | extracted, CI run of fdb25bd |
| sleep, clock running | SLEEP high, CLK at 100 MHz | | 0.091 uA | extracted, CI run of fdb25bd (limit 3.0 uA) |
| sleep, worse of the two | | 0.065 uA | | extracted, model testbench |
| sleep, worse of the two | | 0.028 uA | | model, model testbench |

The model's read energy is the sum of its blocks' charges in their own
testbenches and reads about 7 % below the whole macro's. Its sleep current,
a sum of block currents, reads about half of the whole macro's.

Read energy by block at tt, extracted, against the budget of each line:

![read energy by block](energy_blocks.png)

Model
-----

model/volrin_model.sv is a real-number SystemVerilog model of the macro for
system simulation. It holds the 64 x 4 array, drives Q an access time after
a read's edge (X from SAE until then), sets Q and the written word to X on a
violated setup or hold, ignores accesses and holds Q low in sleep and until
the wake sequence has run, flags SLEEP rising inside its window, and adds
up the energy of every access and the standby or sleep current by mode in
`energy_pj`. The access time is the sum of four stages, each measured in a
block testbench at the corner: clock and input latches, decode and
wordline, replica column to SAE, and amplifier and output latch to Q. Its
parameters are read from a file named by `+volrin_params=FILE` and default
to the typical corner.

| figure at tt | model | transistors, extracted |
|---|---|---|
| read access | 2.32 ns | 2.41 ns |
| read energy | 6.77 pJ | 7.28 pJ |
| wake time | 27.3 ns | 27.4 ns |

The model testbench made these figures at tt in the CI run of fdb25bd,
and every model figure of the power table comes from the same run. It
simulates the blocks, writes the parameters, runs the model in Icarus on the read
testbench's sequence and runs the whole-macro read, energy, leak and wake
testbenches beside it.

Self-test
---------

A rising TEST starts march C- over all 64 words with solid backgrounds on
the four bits: up w0, up r0 w1, up r1 w0, down r0 w1, down r1 w0, down r0.
TEST is synchronised by two flops and must be seen low before it counts as
rising, so a TEST held high through reset starts nothing. While BUSY is high
the controller drives the macro's inputs, holds MEM_SLEEP low and waits four
cycles before the first write, so a test started from sleep covers the wake
time with one cycle to spare at 28.7 ns. It changes the macro's inputs on
the falling CLK edge, half a period from the macro's setup and hold window,
and compares each read at the rising edge after the one that took it.

| property | value |
|---|---|
| operations | 640 (10 per word), one a cycle |
| TEST rising to DONE | 648 rising CLK edges, 6.5 us at 100 MHz (Icarus, with the model) |
| result | DONE high, FAIL high if any read missed, FAIL_ADDR the first address that missed |
| restart | a new rising TEST after DONE clears DONE, FAIL and FAIL_ADDR and runs again |
| reset | RST_N low returns to idle with BUSY, DONE, FAIL low and FAIL_ADDR 0 |

While no test runs, the controller passes CE, WE, SLEEP, A and D to the
macro through a multiplexer. Through the controller those inputs must be
valid 3.0 ns before the rising CLK edge and hold 0.5 ns after it, which the
flow times as port budgets.

The first two march elements over 16 words (48 operations) also ran with the
controller's RTL in Icarus driving the transistor macro, extracted slice, at
tt through ngspice's d_cosim. Every operation passed, FAIL stayed low, and
every read split its amplifiers by at least 0.94 V the right way (CI run of
fdb25bd).

The controller was hardened through the stock OpenROAD flow at 10 ns with
the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) libraries and a 5 %
derate. The flow's own LVS step (`make lvs`) fails as installed, so the
controller's layout has no LVS, and its routing was judged by the detailed
router's violation count.

Layout
------

One bit slice is drawn from the kit's device generators. It is 25.6 x
103.9 um, twice the width of its four columns at the array's 3.2 um pitch,
and passes DRC in Magic and KLayout and LVS in netgen.

![bit slice layout](bit_slice.png)
