.. ----------------------------------------------------------------------------
.. clockgen.rst : clock generator design note, SKY130 schematic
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
SKY130 schematic. The cell has no layout yet.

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
inverted by one library inverter in the bench. Its row asks for 0.1 ns. That
margin covers the skew of CLK between two neighbouring stages' generators,
which are a few hundred micrometres apart on metal, a few picoseconds, and the
mismatch of the about ten gates in the two paths, about 2 % of their 0.5 ns,
by a factor of several. The clock generator gives 0.31 to 0.46 ns
(section 5).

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
0.1 ns) are met at every corner. They stay on the pending list until the
clock generator is laid out. The gap after sampling is above the 1 ns of the
architecture's timing (section 3.2) at the slow corners, because P2's path
carries the hand-over delay, and so P2 starts up to 1.5 ns after P1 ends.

6. Limits of this note
======================

The 100 fF per phase stands in for the switch gates. By hand the sampler's
gates are within it: about 56 fF on P1EB (the summing switches' PMOS, 16 um
a side), 14 fF on each of P1, P1B, P2 and P2B and 7 fF on P1E (sampler
datasheet, section 3). The OTA's CMFB switches and the comparators add to
these, and the stage bench will carry the real loads. The supply current of the generator was not measured. The comparator
timing (a decision before P2 rises) is checked with the sub-ADC.
