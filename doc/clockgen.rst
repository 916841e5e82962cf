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
SKY130 schematic and its layout (section 6), and the SG13G2 schematic's
figures in section 5.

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
by a factor of several. The clock generator gives 0.38 to 0.58 ns on the
schematic (section 5.3) and 0.68 to 0.99 ns extracted (section 6.3).

4. Hand figures
===============

A slow inverter drives the next one's gate, about 5 fF of gate
(1.26 um x 0.5 um at 8.3 fF/um2) and 3 fF of junction and overlap. Its NMOS of
0.42 / 0.5 um carries 91 uA with 1.8 V on gate and drain at tt (one ngspice
operating point, 2026-12-23), and about half of that averaged over a
transition, so one stage takes about 8 fF x 0.9 V / 45 uA = 0.16 ns. The gap
after amplifying passes four slow stages, the NOR and two drivers, about
0.75 ns by hand against 0.76 ns simulated at tt. The gap after sampling passes
two slow stages, the NOR, the four slow stages of P2's path and three gates,
about 1.1 ns by hand against 1.07 ns. The hand figures leave out the phases'
own load, which the feedback chains wait for. With the former 100 fF on
every phase the simulated gaps were 0.91 and 1.22 ns. The bench also
measures one gap after sampling with ngspice's ``meas`` (``check_gap``, P1
falling to P2B falling), which equals ``gap_sample_ns`` within 0.1 ps at all
five corners.

5. Bench and results
====================

5.1 Loads
---------

The generator under test drives an instance of the ``sampler`` cell on P1,
P1B, P1E, P1EB, P2 and P2B, so that each phase carries the switch gates,
junctions and bootstrap circuits that it drives in the stage. The sampler's
inputs and outputs are held at VCM and its summing nodes at VCMI, where the
previous stage and the OTA hold them, with VCM, VCMI and the references at
the kit's bench values as in the ``sampler`` bench. The DAC controls are
static, the middle level on and the others off. Once the sampler is laid
out, ``signoff`` substitutes its extracted netlist, and the same deck then
drives the extracted gates and their wiring.

The other blocks on the same phases are capacitors of their hand gate
capacitance, each gate at its linear-region figure, which is the most it
shows. The OTA's CMFB switches put four NMOS on each of P1 and P2 and four
PMOS on each complement. The sub-ADC takes P1EB on one inverter and P2 on a
slow inverter and a NOR input, and the DAC takes P2B on three NOR inputs.
The next stage's generator (on inverted CLK, phases Q1 to Q2B) carries the
whole next stage in the same way, its sampler included. The bench renderer
computes these figures from the cells' sizes, and a test checks them against
every gate on a phase in the stage netlist. They are listed in the following
table, in fF.

=======  ========  =========  ==========  ========  =========  ==========
Phase    SKY130    SKY130     SKY130      SG13G2    SG13G2     SG13G2
         others    sampler    next stage  others    sampler    next stage
=======  ========  =========  ==========  ========  =========  ==========
P1       2.92      20.87      23.80       12.09     37.50      49.58
P1B      2.92      20.87      23.80       12.09     37.50      49.58
P1E      none      6.96       6.96        none      12.09      12.09
P1EB     2.19      55.66      57.86       4.20      12.09      16.28
P2       12.44     6.96       19.40       30.07     12.09      42.16
P2B      13.88     6.96       20.84       33.07     12.09      45.16
=======  ========  =========  ==========  ========  =========  ==========

The sampler column is its hand figure and stands in the deck only on the
next stage. On SKY130 the summing switches' PMOS (16 um a side) dominate
P1EB. On SG13G2 the summing switch is bootstrapped, so every phase of the
sampler drives only the small devices of its switches and the reset gate.

5.2 Loads of the next stage
---------------------------

The next stage's phases take capacitors rather than a second sampler
instance. Both were run on the schematic of both kits (2026-12-24), and
they are compared in the following table.

=========  ==============  ==============  ==============  ==============
Corner     handover_ns     handover_ns     handover_ns     handover_ns
           SKY130 caps     SKY130 smp.     SG13G2 caps     SG13G2 smp.
=========  ==============  ==============  ==============  ==============
tt         0.47            0.53            0.52            0.54
ss_cold    0.49            0.57            0.48            0.50
ss_hot     0.58            0.64            0.71            0.73
ff_cold    0.38            0.43            0.40            0.42
ff_hot     0.45            0.49            0.59            0.61
=========  ==============  ==============  ==============  ==============

The gaps belong to the generator under test and were equal within 0.1 ps.
The hand-over is 0.01 to 0.08 ns smaller with the capacitors, because a
linear-region figure is more than the switched gate draws over an edge, and
a heavier next stage opens its P1E switch later. The capacitors therefore
err on the safe side of ``clock_handover``. A second instance made a run
28.4 s against 18.7 s on SKY130, and 55.6 s against 34.2 s on SG13G2 (CPU
time over the five corners on one core, a fifth each), and would cost more
again once both instances take the extracted sampler. The ledger holds no cap of its own for ``clockgen`` (CI
budget, section 2), and CI stands at 50 of its 60 minutes on two cores, so
the capacitors are kept. They hold no wiring. The extracted sampler's
wiring on P1E and P1EB will load the generator under test and not the next
one, which narrows that safe side, so those nets' extracted wiring should be
added to the next stage's capacitors when the sampler is laid out.

5.3 Results
-----------

The figures come from ``signoff sim build/scratch/clkload-sky130.toml
clockgen --schematic -j 1`` on one core (``taskset -c``, a copy of the stage
configuration, 2026-12-24, ngspice 45), on the schematic. The bench runs
four periods. The gaps are between the on-windows of the transmission gates,
a window lasting from the first of phase and complement to turn the gate on
until the last to turn it off. They are listed in the following table.

=========  ===============  ================  ==============  =============
Corner     gap_sample_ns    gap_amplify_ns    gap_min_ns      handover_ns
=========  ===============  ================  ==============  =============
tt         1.07             0.76              0.76            0.47
ss_cold    1.17             0.83              0.83            0.49
ss_hot     1.32             0.93              0.93            0.58
ff_cold    0.88             0.64              0.64            0.38
ff_hot     0.99             0.71              0.71            0.45
=========  ===============  ================  ==============  =============

The rows ``clock_gap`` (at least 0.5 ns) and ``clock_handover`` (at least
0.1 ns) are met at every corner, on the schematic and on the extracted
layout (section 6.3). Every run found three whole windows of each phase
(``windows``). The gap after sampling is above the 1 ns of the
architecture's timing (section 3.2) at tt and the slow corners, because P2's
path carries the hand-over delay, and so P2 starts up to 1.3 ns after P1
ends.

5.4 Against the 100 fF stand-ins
--------------------------------

Until this bench drove the sampler, every phase and complement of both
generators carried 100 fF. The former deck (rendered at commit 030e28d) and
the present one were run with ``signoff sim build/scratch/NAME.toml
clockgen --schematic -j 1`` on one core each (2026-12-24), on copies of the
stage configurations of both kits. The figures are listed in the following
table, 100 fF first. ``gap_min_ns`` equals ``gap_amplify_ns`` in every run.

=========  =======  ==============  ==============  ==============
Kit        Corner   gap_sample_ns   gap_amplify_ns  handover_ns
=========  =======  ==============  ==============  ==============
SKY130     tt       1.22 / 1.07     0.91 / 0.76     0.37 / 0.47
SKY130     ss_cold  1.33 / 1.17     0.99 / 0.83     0.39 / 0.49
SKY130     ss_hot   1.51 / 1.32     1.11 / 0.93     0.46 / 0.58
SKY130     ff_cold  1.01 / 0.88     0.76 / 0.64     0.31 / 0.38
SKY130     ff_hot   1.14 / 0.99     0.85 / 0.71     0.35 / 0.45
SG13G2     tt       1.18 / 1.10     0.86 / 0.75     0.37 / 0.52
SG13G2     ss_cold  1.19 / 1.09     0.87 / 0.74     0.30 / 0.48
SG13G2     ss_hot   1.57 / 1.46     1.15 / 1.00     0.50 / 0.71
SG13G2     ff_cold  0.91 / 0.85     0.67 / 0.58     0.28 / 0.40
SG13G2     ff_hot   1.23 / 1.15     0.90 / 0.79     0.45 / 0.59
=========  =======  ==============  ==============  ==============

The real loads are 7 to 58 fF by hand against the stand-ins' 100 fF. Every
gap shrinks, by 0.06 to 0.19 ns, because each NOR waits for the other
phase to fall through its own load before its chain starts. The hand-over
grows by 0.08 to 0.20 ns, because the next stage's P1E and P1EB now carry
7 to 58 fF and its P1E switch opens sooner. The least gap is now 0.58 ns,
on SG13G2 at ff_cold, 0.08 ns above the row.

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

The gap and hand-over were simulated with the bench of section 5 on a copy
of the full stage configuration (2026-12-24), on the extracted netlist by
``signoff sim build/scratch/clkload-sky130.toml clockgen -j 1`` and on the
schematic as in section 5.3, each on one core. The sampler is not laid out,
so its schematic is loaded in both. They are compared in the following
table.

=========  =================  =================  ==================  ==================
Corner     gap_min_ns sch.    gap_min_ns ext.    handover_ns sch.    handover_ns ext.
=========  =================  =================  ==================  ==================
tt         0.76               1.25               0.47                0.82
ss_cold    0.83               1.37               0.49                0.88
ss_hot     0.93               1.52               0.58                0.99
ff_cold    0.64               1.04               0.38                0.68
ff_hot     0.71               1.14               0.45                0.76
=========  =================  =================  ==================  ==================

Both rows are met at every corner after extraction. The extracted gaps are
about 1.6 times the schematic ones, and the hand-over 1.7 to 1.8 times. With
the 100 fF stand-ins the same command gave gaps of 1.17 to 1.72 ns and a
hand-over of 0.61 to 0.87 ns (former deck, 2026-12-24). Each node of the slow chains carries 2 to 3 fF of wiring on
top of its 8 fF of gate and junction, and D2, which spans the row, carries
8 fF, so every slow stage of the gap's path is slower by a quarter or more. The gap after sampling (P1 off to P2 on) grows
the same way, to 1.48 to 2.17 ns extracted against 0.88 to 1.32 ns on the
schematic, beyond the 1 ns of the architecture's timing (section 3.2). It
shortens the amplify phase and has no row of its own.

6.4 With the sampler extracted
------------------------------

Since the sampler is laid out, the same deck drives its extracted gates and
wiring. ``signoff sim build/scratch/clk1.toml clockgen -j 1`` (a copy of the
stage configuration, one core, 2026-12-24) gave the figures of the
following table, first at the former largest time step of 0.01 ns and then
at 0.04 ns, which the bench now uses.

=========  ==================  ==================  ==================  ==================
Corner     gap_min_ns 0.01 ns  gap_min_ns 0.04 ns  handover_ns 0.01    handover_ns 0.04
=========  ==================  ==================  ==================  ==================
tt         1.435               1.437               0.921               0.924
ss_cold    1.575               1.576               1.001               1.005
ss_hot     1.743               1.746               1.102               1.104
ff_cold    1.198               1.200               0.774               0.776
ff_hot     1.319               1.322               0.845               0.847
=========  ==================  ==================  ==================  ==================

Both rows are met at every corner, and the sampler's extracted wiring
widens the gaps by 0.15 to 0.22 ns against section 6.3. The coarser step
moves no figure by more than 5 ps and cut the five runs from 140 s to 38 s
of CPU time, extraction included. On the SG13G2 schematic the 0.04 ns step
gave a least gap of 0.589 ns at ff_cold and a hand-over of 0.406 ns there
(``signoff sim build/scratch/clkg.toml clockgen --schematic -j 1``, the
same day), against 0.58 and 0.40 ns at 0.01 ns in section 5.4, in 57.6 s of
CPU time for the five corners against 170.9 s.

7. Limits of this note
======================

The OTA, sub-ADC and DAC and the whole next stage are capacitors of their
hand gate capacitance, with no wiring (section 5.2). The stage benches
drive every block's real gates. The supply current of the generator was not
measured. The comparator
timing (a decision before P2 rises) is checked with the sub-ADC.
