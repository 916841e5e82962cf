.. ----------------------------------------------------------------------------
.. clockgen.rst : clock generator design note, SKY130 schematic and layout
.. ----------------------------------------------------------------------------

===============
Clock generator
===============

``clockgen`` makes the stage's phases from the 25 MHz CLK. While CLK is high
the stage samples (P1 and P1E), and while CLK is low it amplifies (P2). Two
NOR gates, cross-coupled through delay chains, keep the phases apart: each
NOR output rises only after the other phase has fallen and passed its chain.
P1E is taken two gates before P1, so it falls first and opens the
bottom-plate switch at the sampling instant. Each phase comes with its
complement for the transmission gates. The gates are the library's own
inverters and NOR2, and no standard cell is placed. This note covers the
SKY130 schematic and its layout (section 6).

1. Pins
=======

The pins of ``clockgen`` are listed in the following table.

============  =========  ==============================================
Pin           Direction  Function
============  =========  ==============================================
CLK           in         25 MHz clock, 50 % duty
P1, P1B       out        sample phase and complement (CLK high)
P1E, P1EB     out        early sample phase, falls before P1
P2, P2B       out        amplify phase and complement (CLK low)
VDD, VSS      supply
============  =========  ==============================================

2. Circuit
==========

The cells that ``clockgen`` repeats are listed in the following table. A
complement is the driver before its phase, so it switches one gate earlier.

=============  ====================================  ====================
Cell           Use                                   NMOS, PMOS W/L (um)
=============  ====================================  ====================
inv            CLK inverter, P2 path gates           0.42/0.15, 0.84/0.15
nor2           the cross-coupled pair N1 and N2      0.42/0.15, 1.68/0.15
inv_slow       delay chains                          0.42/0.5, 0.84/0.5
inv_drive      every phase and complement output     2/0.15, 4/0.15
=============  ====================================  ====================

N1 takes CLKB and D2 (P2 after four slow inverters) and leads through two
drivers to P1E and two more to P1. N2 takes CLK and D1 (P1 after two slow
inverters) and leads through four slow inverters, two gates and two drivers
to P2. The slow inverters in P2's own path serve the hand-over of section 3.

3. Hand-over to the next stage
==============================

A next stage runs on CLK inverted, so one CLK edge ends this stage's P2 and
the next stage's P1E. The flip switch of this stage must stay closed until
the next stage has sampled (second plan review, case 1). ``handover_ns`` is
the time from the moment the next stage's P1E switch is fully open to the
moment this stage's P2 switch starts to open, the next stage's CLK being
inverted in the bench by one inverter of the library ``inv``'s size. The deck
carries that inverter as its own subcircuit ``flip``, because an extracted
``clockgen`` is flat and holds no ``inv``. Its row asks for 0.1 ns. That
margin covers the skew of CLK between two neighbouring stages' generators,
which are a few hundred micrometres apart on metal, a few picoseconds, and the
mismatch of the about ten gates in the two paths, about 2 % of their 0.5 ns,
by a factor of several. The clock generator gives 0.31 to 0.46 ns on the
schematic (section 5) and 0.61 to 0.87 ns extracted (section 6).

4. Hand figures
===============

A slow inverter drives the next one's gate, about 5 fF of gate
(1.26 um x 0.5 um at 8.3 fF/um2) and 3 fF of junction and overlap. Its NMOS of
0.42 / 0.5 um carries 91 uA with 1.8 V on gate and drain at tt (one ngspice
operating point, 2026-12-23), and about half of that averaged over a
transition, so one stage takes about 8 fF x 0.9 V / 45 uA = 0.16 ns. The gap
after amplifying passes four slow stages, the NOR and two drivers, about
0.75 ns by hand against 0.91 ns simulated at tt. The gap after sampling passes
two slow stages, the NOR, the four slow stages of P2's path and three gates,
about 1.1 ns by hand against 1.22 ns. The bench also measures one gap after sampling with ngspice's
``meas`` (``check_gap``, P1 falling to P2B falling), which equals
``gap_sample_ns`` at all five corners to the printed digits.

5. Results
==========

The figures come from ``signoff run signoff/stage-sky130.toml`` (2026-12-23,
ngspice 45) on the schematic, with 100 fF on every phase and complement of
both generators for the switch gates. The bench runs four periods. The gaps
are between the on-windows of the transmission gates, a window lasting from
the first of phase and complement to turn the gate on until the last to turn
it off. They are listed in the following table.

=========  ===============  ================  ==============  =============
Corner     gap_sample_ns    gap_amplify_ns    gap_min_ns      handover_ns
=========  ===============  ================  ==============  =============
tt         1.22             0.91              0.91            0.37
ss_cold    1.33             0.99              0.99            0.39
ss_hot     1.51             1.11              1.11            0.46
ff_cold    1.01             0.76              0.76            0.31
ff_hot     1.14             0.85              0.85            0.35
=========  ===============  ================  ==============  =============

The rows ``clock_gap`` (at least 0.5 ns) and ``clock_handover`` (at least
0.1 ns) are met at every corner, on the schematic and on the extracted
layout (section 6.3). The gap after sampling is above the 1 ns of the
architecture's timing (section 3.2) at the slow corners, because P2's path
carries the hand-over delay, and so P2 starts up to 1.5 ns after P1 ends.

6. Layout
=========

6.1 Floorplan
-------------

The cell measures 31.87 by 10.64 um (339.1 um2, ring and implant included).
The 21 gates are placed as instances of the schematic's own ``inv``,
``nor2``, ``inv_slow`` and ``inv_drive`` cells in one row on common VSS
rails, in three groups from left to right:

- ICLK, N1, N2, the four slow inverters of P2's path, I2A and I2B;
- the six drivers, I2C and I2D, then I1A to I1D;
- the six slow inverters of the feedback chains, DL1 then DL2.

The drivers are taller than the other gates, so their VDD rail lies higher.
The groups are 1 um apart. In each gap a met1 strap joins the two VDD
rails, an nwell joins the two wells, and a via stack takes VDD to its track.
Every gate pin reaches its net's met3 track over the row by a met2 drop, and
an output's via sits 0.3 um above its pin to clear the input vias beside it.
Five tracks carry the signal nets, nets sharing a track where their spans
leave room, and a sixth on top carries VDD. The phases leave in met2 on the
top edge from their drivers, in the order P2B, P2, P1EB, P1E, P1B, P1, so
each phase runs beside its complement. CLK leaves on its track at the left
edge, VDD is a pin on its track, and VSS a met2 pin over the rails. A P+ ring
drawn with the cell encloses the whole block and is joined to the VSS rails
along the bottom.

The plot below is drawn by ``make plots`` from the built GDS
(``nonoverlap-forge plot``, KLayout, 2026-12-23).

.. figure:: images/clockgen.png

   Clock generator, CLK on the left, the phases on the top edge.

6.2 Sign-off of the cell
------------------------

The cell alone was run through ``signoff run build/scratch/clockcell.toml
--only drc,lvs,pex,lef -v -j 2`` (a copy of the stage configuration holding
only ``clockgen``, 2026-12-23). DRC, LVS (46 devices and 9 ports), PEX
(64.6 fF of wiring, no resistors) and LEF passed. ``make rings`` finds the
guard ring closed around every device. The full stage configuration was not
run.

6.3 Extracted against schematic
-------------------------------

The gap and hand-over were simulated on copies of the full stage
configuration with the bench of section 5 (2026-12-23), on the extracted
netlist by ``signoff sim build/scratch/clocksim.toml clockgen`` and on the
schematic by ``signoff sim build/scratch/clocksch.toml clockgen --schematic``.
They are compared in the following table.

=========  =================  =================  ==================  ==================
Corner     gap_min_ns sch.    gap_min_ns ext.    handover_ns sch.    handover_ns ext.
=========  =================  =================  ==================  ==================
tt         0.91               1.41               0.37                0.73
ss_cold    0.99               1.54               0.39                0.79
ss_hot     1.11               1.72               0.46                0.87
ff_cold    0.76               1.17               0.31                0.61
ff_hot     0.85               1.29               0.35                0.66
=========  =================  =================  ==================  ==================

Both rows are met at every corner after extraction. The extracted gaps are
about half as large again as the schematic ones, and the hand-over about
twice as large. Each node of the slow chains carries 2 to 3 fF of wiring on
top of its 8 fF of gate and junction, and D2, which spans the row, carries
8 fF, so every slow stage of the gap's path is slower by a quarter or more. The gap after sampling (P1 off to P2 on) grows
the same way, to 1.61 to 2.36 ns extracted against 1.01 to 1.51 ns on the
schematic, beyond the 1 ns of the architecture's timing (section 3.2). It
shortens the amplify phase and has no row of its own.

7. Limits of this note
======================

The 100 fF per phase stands in for the switch gates. By hand the sampler's
gates are within it: about 56 fF on P1EB (the summing switches' PMOS, 16 um
a side), 14 fF on each of P1, P1B, P2 and P2B and 7 fF on P1E (sampler
datasheet, section 3). The OTA's CMFB switches and the comparators add to
these, and the stage bench will carry the real loads. The supply current of the generator was not measured. The comparator
timing (a decision before P2 rises) is checked with the sub-ADC.
