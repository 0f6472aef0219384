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
| SLEEP rising or falling | at any time while CLK runs with low phases of at most 5.0 ns, sampled at the falling CLK edge; otherwise CE low at the first rising CLK edge after SLEEP rises | sleep_phase testbench, 24 cases around a rising edge |
| clock restart after a wake with the clock stopped | 21 ns or more after SLEEP falls | wake testbench, third sleep |

Read access from the rising CLK edge to Q at 50 %, extracted, CI run of
2f9670a:

| corner | process | VDD | temperature | access |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | 2.42 ns |
| ss_cold | ss | 1.62 V | -40 C | 3.85 ns |
| ss, hot | ss | 1.62 V | 105 C | 3.62 ns |
| ff_hot | ff | 1.98 V | 105 C | 1.81 ns |
| fs_cold | fs | 1.62 V | -40 C | 2.98 ns |
| sf_hot | sf | 1.62 V | 105 C | 3.04 ns |

The limit is 4.0 ns at every corner. The stretch goal of 3.0 ns is missed
at ss_cold and ss, hot.

![read access by corner](access_corners.png)

Sleep
-----

While CLK runs with low phases of at most 5.0 ns, SLEEP may rise or fall at
any time. The power switch samples it at the falling CLK edge, so an access
taken at a rising edge runs whole when SLEEP was still low at the falling
edge before it, and is not started when SLEEP was high there. HOLD then
rises in the low phase once the access has ended.

A longer low phase can count as a stopped clock at fast, cold corners, and
SLEEP then acts at once. At ff, 1.98 V, -40 C with 8 ns low phases, a write
whose edge came 0.5 ns after SLEEP rose was dropped. With such a clock, or a
stopped one, CE must be low at the first rising edge after SLEEP rises.
With the clock stopped low, sleep is entered at once. With CLK held high,
sleep is not entered and the periphery stays powered.

While asleep, the header is off, the periphery rail VDDP falls to VSS, the
wordlines are clamped low, Q is held low and the clock is gated at the power
switch's input. The array keeps all 256 bits on VDD.

After SLEEP falls, the header turns on, weak stage first. A detector on VDD
sees VDDP reach its level, turns on the strong stage and lets HOLD fall at
the next falling CLK edge. The first access is taken at the rising edge
after that. With the clock stopped, HOLD falls once VDDP is ready and the
low-time detector has seen no edge for 9.5 to 17 ns, and the clock must then
restart 21 ns or more after SLEEP falls, so that its first edge does not meet
the release.

The wake time, from SLEEP falling to the first correct read at the worst of
the bench's three wake cases, is given below with the run that made it. All
256 bits were retained at every corner.

| corner | wake, worst of the three cases | VDDP below 5 % after SLEEP rises |
|---|---|---|
| tt | 23.4 ns | 20.1 ns |
| ss_cold | 24.8 ns | 23.9 ns |
| ss, 105 C | 24.6 ns | 32.5 ns |
| ff_hot | 22.8 ns | 19.1 ns |
| fs_cold | 24.0 ns | 21.2 ns |
| sf_hot | 24.0 ns | 28.2 ns |

The worst case is the clock stopped through the wake and restarted 21 ns
after SLEEP falls. With the clock running the wake took 10.8 to 17.8 ns.
Extracted, wake testbench in the CI run of 2f9670a, limit 30 ns.

Power-up
--------

A power-on reset on VDD holds HOLD high while VDD comes up, so the control
block is cleared whatever state it powers up in, and HOLD then falls by the
normal release. The periphery is idle (HOLD low, IDLE high) within 40 ns
after VDD passes 1.62 V, and the first write and the reads after it are
right. The power-up testbenches show this for VDD ramped from 0 V in 20 ns
with the clock running and CE and WE high, and in 1 us with the clock
stopped, at tt, ss_cold and ff_hot.

| corner | idle after VDD passes 1.62 V, 20 ns ramp | 1 us ramp |
|---|---|---|
| tt | 23.3 ns | idle before 1.62 V |
| ss_cold | 32.1 ns | idle before 1.62 V |
| ff_hot | 14.7 ns | idle before 1.62 V |

Extracted, power_up_fast and power_up_slow testbenches in the CI run of
2f9670a. Every write and read after the ramp was right (12 Q bits of 12).
No wordline or WLEN was raised during the ramp. Cell contents after power-up are undefined, so every word must be
written before it is read. A power-up after a short drop of VDD was not
simulated. The reset capacitor empties only through the junction of its
charger once VDD is gone, so VDD should rest at 0 V before a new power-up.

Power
-----

| mode | condition | tt (1.8 V, 27 C) | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| active, read | one read each 10 ns cycle | 7.43 pJ a read | | | extracted, energy testbench (limit 2.0 pJ, unmet) |
| standby, clock stopped | SLEEP low, CLK low | 0.064 uA | 0.016 uA | 25.1 uA | extracted, power_up_slow testbench, settled |
| standby, clock running | SLEEP low, CE low, CLK at 100 MHz | 19.9 uA | 14.5 uA | 51.0 uA | extracted, power_up_slow testbench |
| sleep, clock stopped | SLEEP high, CLK low | | | 0.022 uA | extracted, leak testbench |
| sleep, clock running | SLEEP high, CLK at 100 MHz | | | 0.096 uA | extracted, leak testbench (limit 3.0 uA) |

Figures are from the CI run of 2f9670a. Standby at ff_hot is mostly
leakage of the slices' off read-mux PMOS from the precharged bitlines into
the data lines (a DC run of one slice in standby gave 4.5 uA there). With
the clock running, the power switch's low-time detector adds about 8 uA at
tt (11.5 uA with the earlier switch, in a power_up_slow run before it was
replaced). The model takes its standby current from settled block runs,
0.052 uA at tt in the same CI run.

Read energy by block at tt, extracted, against the budget of each line:

![read energy by block](energy_blocks.png)

Model
-----

model/volrin_model.sv is a real-number SystemVerilog model of the macro for
system simulation. It holds the 64 x 4 array, drives Q an access time after
a read's edge (X from SAE until then), sets Q and the written word to X on a
violated setup or hold, samples SLEEP at the falling CLK edge as the power
switch does, ignores accesses and holds Q low in sleep and until the wake
sequence has run, and adds up the energy of every access and the standby or
sleep current by mode in `energy_pj`. The access time is the sum of four
stages, each measured in a block testbench at the corner: clock and input
latches, decode and wordline, replica column to SAE, and amplifier and
output latch to Q. Its parameters are read from a file named by
`+volrin_params=FILE` and default to the typical corner.

In the CI run of 2f9670a the model's read access at tt was 2.319 ns
against 2.417 ns for the extracted transistors (4.1 %, limit 15 %). CI runs
the block testbenches and the whole-macro read only. `make model-compare`
adds the whole-macro energy, leak and wake testbenches and compares the
model with them. Run at tt on the circuit of 2f9670a, outside CI, it gave:

| figure at tt | model | transistors, extracted |
|---|---|---|
| read access | 2.32 ns | 2.42 ns |
| read energy | 6.77 pJ | 7.43 pJ |
| wake time | 23.3 ns | 23.4 ns |
| sleep current, worse of clock stopped and running | 0.0067 uA | 0.069 uA |

The model's read energy is the sum of its blocks' charges in their own
testbenches and reads about 9 % below the whole macro's. Its sleep current,
a sum of block currents with the clock stopped, is a tenth of the whole
macro's worse sleep current, which is the one with the clock running.

Self-test
---------

A rising TEST starts march C- over all 64 words with solid backgrounds on
the four bits: up w0, up r0 w1, up r1 w0, down r0 w1, down r1 w0, down r0.
TEST is synchronised by two flops and must be seen low before it counts as
rising, so a TEST held high through reset starts nothing. While BUSY is high
the controller drives the macro's inputs, holds MEM_SLEEP low and waits four
cycles before the first write, so a test started from sleep covers the wake
time (at most 24.8 ns) with more than a cycle to spare. It changes the macro's inputs on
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
2f9670a).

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
