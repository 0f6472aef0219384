Block interfaces and the access cycle
=====================================

These notes fix the port orders, signal meanings and target timing that the
blocks under ``spice/`` share. Every block is one subcircuit in one file of the
same name.

Supplies
--------

- ``VDD`` is the always-on rail. The array, the wordline clamps, the Q
  isolation gates and the sleep logic sit on it.
- ``VDDP`` is the periphery rail behind the PMOS header. It is pulled to
  ``VSS`` in sleep, so every VDDP signal reads low then.
- Every macro input enters the periphery on a gate, never on a diffusion.
- Every PMOS on VDD that holds off a voltage in sleep has L >= 0.35 um.

Port orders
-----------

Buses are expanded LSB first (``A0 A1 ... A5``).

============== ==============================================================
block          ports
============== ==============================================================
bitcell        BL BLB WL VDD VSS
array          BL0..BL15 BLB0..BLB15 WL0..WL15 VDD VSS
row_decoder    RA0..RA3 RAB0..RAB3 WLEN HOLD WL0..WL15 VDDP VDD VSS
control        CLK CE WE A0..A5 D0..D3 HOLD IDLE RA0..RA3 RAB0..RAB3
               CS0..CS3 PREB WLEN SAE LAT WEN DR0..DR3 VDDP VSS
bit_slice      BL0..BL3 BLB0..BLB3 CS0..CS3 PREB SAE LAT WEN DR HOLD Q
               VDDP VDD VSS
power_switch   SLEEP CLK IDLE HOLD VDDP VDD VSS
volrin         CLK CE WE A0..A5 D0..D3 Q0..Q3 SLEEP VDD VSS
============== ==============================================================

Organisation
------------

- ``A5..A2`` select the row (``RA0`` is ``A2``), ``A1..A0`` the column within
  each group of four.
- Bit b lives in columns 4b to 4b+3. Slice b gets array columns 4b+j on its
  ``BLj``/``BLBj``, and ``CSj`` selects column j.
- The stored bit is the cell node on the ``BL`` side (``q``). ``Q`` reads ``q``.
- A write of 1 pulls ``BLB`` low, a write of 0 pulls ``BL`` low.

Control signals
---------------

All are VDDP signals from ``control`` unless marked otherwise. High is active
unless the name ends in B.

========= ====================================================================
signal    meaning
========= ====================================================================
RA, RAB   latched row address, true and complement
WLEN      wordline window; the decoder raises ``WL[RA]`` while it is high
CS[3:0]   one-hot column select, high only during an access
PREB      low equalizes the read data lines and holds the amplifier's inputs
          at ground; high during an access
SAE       read only: sense enable, from the replica column, high until the
          access ends
LAT       read only: output latch transparent while high, holds when low
WEN       high during a write access, from before ``WL`` rises to after it
          falls
DR[3:0]   latched write data, stable while ``WEN`` is high
IDLE      high while no access is in flight
HOLD      from ``power_switch``, on VDD: high in sleep and while waking
========= ====================================================================

Inside each slice the selected column's clamp loads and PMOS read mux turn on
for ``CSj`` with ``WEN`` and ``SAE`` low, so the read path conducts only up
to SAE. The NMOS write mux turns on for ``CSj`` with ``WEN`` high, and the
sense amplifier's triode loads for ``PREB`` high, ``SAE`` low and ``WEN``
low. Each column's bitline precharge and equalize is switched by the
column's own read or write select, so the twelve unselected columns stay
precharged through an access and their precharge gates never switch.

Access cycle
------------

Inputs are captured at the rising edge of ``CLK``. The address, ``CE`` and
``WE`` latches are open only while ``CLK`` is low and no access is in
flight, so an access runs to its end even when ``CLK`` falls first. The
testbenches drive ``CLK`` high for as little as 2.0 ns. Data latches open
only ahead of a write. A cycle with ``CE`` low does
nothing, and at most one access runs per rising edge.

Target times from the ``CLK`` edge at 50 %, tt first and ss_cold in
parentheses:

=================================================== ============ ==========
event                                               tt           ss_cold
=================================================== ============ ==========
PREB, CS and WEN rise                               0.3 ns       0.5 ns
WLEN rises                                          0.35 ns      0.6 ns
far-end wordline at 50 %                            0.6 ns       1.0 ns
SAE rises (read), from the replica column           1.0 ns       1.8 ns
WLEN falls (read: at SAE; write: after the flip)    1.1 ns       1.9 ns
LAT rises, the amplifier regenerated                1.3 ns       2.2 ns
Q valid                                             1.8 ns       3.2 ns
access ends: PREB, CS, SAE, LAT, WEN fall           2.5 ns       4.0 ns
bitlines and data lines precharged                  3.5 ns       5.0 ns
=================================================== ============ ==========

The control block testbench at ffb60e0, on its own loads, gave SAE 0.40 ns
after the far-end wordline (0.60 ns at ss_cold), LAT 0.33 ns after SAE
(0.54 ns) and the access end 2.18 ns after the edge (3.33 ns).

The sense amplifier keeps its decision after ``SAE`` falls, so ``LAT`` may
fall together with ``SAE``. The wordline of a write stays high at least
0.6 ns (0.9 ns at ss_cold).

SAE comes from a replica column in ``control``. Two replica cells have both
of their bitline ports on the replica bitline, so they pull it down whatever
they store, and a keeper lifts it again once SAE is latched. The replica fires
on reads only. The write wordline is timed by a chain of long-channel
inverters after ``WLEN``.

Sleep
-----

- ``SLEEP`` passes a latch that is open while ``CLK`` is high, and ``HOLD``
  is set and cleared only while ``CLK`` is low, so ``SLEEP`` is sampled at
  the falling edge and ``HOLD`` moves half a period from the edge that
  starts an access. Once the clock is detected stopped (no edge for 9.5 to
  17 ns after ``SLEEP`` falls, sooner from a falling ``CLK`` edge) the latch
  is held open.
- ``HOLD`` rises once ``SLEEP`` and the sampled ``SLEEP`` are high and
  ``IDLE`` shows no access in flight.
- While ``HOLD`` is high the wordlines are clamped low on VDD, ``WLEN`` is
  low, precharge is on, the ``CE`` and ``WE`` latches are cleared and ``Q``
  is held low.
- After ``SLEEP`` falls the header turns on, weak stage first. A detector on
  VDD sees VDDP reach its level, turns on the strong stage and arms the
  release, and ``HOLD`` falls at the next falling ``CLK`` edge, or at once
  if the clock is stopped.
- The first access is taken at the rising edge after ``HOLD`` falls.
- Once ``HOLD`` is high with ``SLEEP`` high, ``CLK`` is gated at the power
  switch's input, so a running clock costs no current in sleep.
- A power-on reset on VDD holds ``HOLD`` high while VDD comes up, whatever
  ``IDLE`` and ``SLEEP`` do, and ``HOLD`` then falls by the release above.
