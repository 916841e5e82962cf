.. ----------------------------------------------------------------------------
.. crossings.rst : crossing-corner report of the residue stage
.. ----------------------------------------------------------------------------

================
Crossing corners
================

The five corners of the specification pair slow transistors with slow
passives and fast with fast, all at the nominal supply. Before the corners
count as closed, every bench is also run at the crossings that the ranges
allow: slow and cold, and fast and hot, at VDD - 10 %, slow and hot at
VDD - 10 % for the table and settling at full scale (design review DR12),
and slow transistors against fast passives and the reverse. VREFP, VREFN,
VCM and VCMI stay at their nominal values, as a reference buffer would hold
them. The runs are made once, outside CI, with ``make crossings``, which
calls ``signoff sim signoff/crossings-sky130.toml`` on the schematic with
no mismatch samples. The SG13G2 crossings are in section 4.

1. Corners
==========

The crossing corners of SKY130 are listed in the following table. The
configuration includes the stage's own, so every row and limit is the same.

=============  ==========  ========  ======  ==============
Corner         Process     VDD (V)   T (C)   Res and cap
=============  ==========  ========  ======  ==============
ss_cold_low    ss          1.62      -40     high
ss_hot_low     ss          1.62      125     high
ff_hot_low     ff          1.62      125     low
ss_fast_rc     ss          1.8       -40     low
ff_slow_rc     ff          1.8       125     high
=============  ==========  ========  ======  ==============

2. Results
==========

The figures come from ``make crossings`` (2026-12-23, ngspice 45), after the
mends of section 3 and those of the fresh review of the switch changes
(design review R6-1 to R6-3), and are listed in the following table. Every bench ran
at every crossing corner, so each block's shortest bench is among them.

====================  ===========  ==========  ==========  ==========  ==========
Figure                ss_cold_low  ss_hot_low  ff_hot_low  ss_fast_rc  ff_slow_rc
====================  ===========  ==========  ==========  ==========  ==========
ota_dc.dc_gain_db     69.79        67.92       67.23       70.82       68.69
ota_dc.end_gain_db    57.97        41.46       44.17       68.09       63.27
loop.pm_deg           78.4         79.5        79.5        78.2        79.7
clockgen.gap_min_ns   1.31         1.34        1.01        0.99        0.85
clockgen.handover_ns  0.56         0.56        0.43        0.39        0.35
sampler.sfdr_db       82.9         80.4        78.7        82.9        80.4
ktc.ratio             1.187        1.164       1.002       1.028       1.162
comparator.err_hi_mv  3.2          -0.7        0.9         2.8         1.5
comparator.err_lo_mv  -3.0         0.7         -0.9        -2.8        -1.5
kickback.kick_mv      0.87         1.08        2.67        1.87        2.90
dac.level_errors      0            0           0           0           0
gain.gain             1.99811      1.99763     1.99698     1.99830     1.99757
settling.error_pct    0.042        0.118       0.060       0.017       0.022
supply.idd_ma         0.462        0.512       0.583       0.537       0.637
table.code_errors     0            0           0           0           0
table.residue_err     0.150        0.588       0.611       0.111       0.149
====================  ===========  ==========  ==========  ==========  ==========

Every row of the specification holds at every crossing corner. The least
margins are those of the full-scale cases of DR12. On 1.62 V at 125 C the
OTA's gain with its outputs at VCM +/- Vref/2 falls to 41.5 dB (ss) and
44.2 dB (ff), because the output branch runs out of headroom at 1.3 V, so
the table's residues at +/- Vref carry 0.59 and 0.61 % of Vref of error
against the Vref/64 (1.5625 %) of ``table_residue``. Settling at +/- Vref
stays at 0.118 % or below. The comparator's systematic error is 3.2 mV at
most, with a previous conversion beyond the threshold before each level
tested, within the Vref/32 (25 mV) of the architecture's budget (DR6).
Before the sub-ADC's resets moved to VCMI it reached 17.7 mV at ss_fast_rc
in a search without a previous conversion.

3. Cases that missed and their mends
====================================

The first crossing runs (``signoff sim signoff/crossings-sky130.toml``,
2026-12-23) missed two rows. At ss_cold_low the residue gain was 1.610 and
the SFDR 52.6 dB, because the middle DAC level's transmission gate at VCM
had no gate drive on 1.62 V at -40 C. That switch is now bootstrapped like
the input and flip switches, which gave the figures above (sampler
datasheet, section 3; design review R5-2). At ff_hot_low the SFDR was
59.6 dB, from the droop of a sample held on floating summing nodes in the
first version of the ``sampler`` bench, a state that the stage never
reaches. The bench now holds the summing nodes at VCMI with an ideal
amplifier (sampler datasheet, section 4; design review R5-3). The same
first runs found that the ``table`` and ``kickback`` benches printed the
nominal supply rather than the run's, which refused the code bits on 1.62 V
as lying between the rails. Both now read VDD in the run.

4. SG13G2
=========

The SG13G2 crossing corners are those of section 1 at 1.08 V (VDD - 10 %)
and 1.2 V, with the kit's wcs and bcs passives in place of high and low.
The figures come from ``signoff sim signoff/crossings-sg13g2.toml`` with
every bench (2026-12-23, ngspice 45) on the schematic, and are listed in
the following table.

====================  ===========  ==========  ==========  ==========  ==========
Figure                ss_cold_low  ss_hot_low  ff_hot_low  ss_fast_rc  ff_slow_rc
====================  ===========  ==========  ==========  ==========  ==========
ota_dc.dc_gain_db     56.77        52.61       54.92       60.81       59.91
ota_dc.end_gain_db    57.19        47.84       38.21       59.81       43.89
loop.pm_deg           71.9         73.4        73.2        71.2        72.6
clockgen.gap_min_ns   1.08         1.36        1.03        0.87        0.90
clockgen.handover_ns  0.33         0.57        0.50        0.30        0.45
sampler.sfdr_db       78.5         76.0        75.9        78.2        75.9
ktc.ratio             1.041        1.036       0.941       0.947       1.038
comparator.err_hi_mv  -1.3         -0.1        1.6         0.6         2.1
kickback.kick_mv      2.03         1.45        4.17        2.60        3.39
dac.level_errors      0            0           0           0           0
gain.gain             1.98998      1.98218     1.98498     1.99291     1.99253
settling.error_pct    0.384        0.103       0.362       0.009       0.187
supply.idd_ma         0.802        0.823       0.958       0.904       1.036
table.code_errors     0            0           0           0           0
table.residue_err     1.172        3.202       2.992       0.446       0.815
====================  ===========  ==========  ==========  ==========  ==========

At 1.2 V, with slow transistors against fast passives and the reverse,
every row holds. At 1.08 V four rows miss: ``ota_dc_gain`` (52.6 and
54.9 dB at ss_hot_low and ff_hot_low against 55 dB), ``residue_gain``
(1.9822 to 1.9900 at the three low-supply corners against 1.99),
``settling`` (0.384 % at ss_cold_low and 0.362 % at ff_hot_low against
0.25 %) and ``table_residue`` (3.20 % and 2.99 % of Vref at the hot
low-supply corners against 1.5625 %). The codes and every other row hold.
These are the cases of design review DR11, DR12 and R4-4: four stacked
devices in the OTA's output branch under Vref/2 of swing need more than
1.08 V at 125 C, and the end gain falls to 38 to 48 dB there. They are
not mended in this work and stand on the pending list with these figures
(``spec:crossings:sg13g2``).

5. SKY130 after extraction
==========================

With the stage drawn, the same benches were run on the extracted cells at
the five crossing corners (``signoff sim signoff/crossings-sky130.toml``
with the benches of ``make crossings`` and without ``--schematic``,
``--samples 0 -j 3``, 2026-12-24, ngspice 45). The figures are listed in the
following table, a dash where the run gave none.

====================  ===========  ==========  ==========  ==========  ==========
Figure                ss_cold_low  ss_hot_low  ff_hot_low  ss_fast_rc  ff_slow_rc
====================  ===========  ==========  ==========  ==========  ==========
ota_dc.dc_gain_db     -            67.91       67.22       70.81       68.69
loop.pm_deg           -            78.9        78.9        77.7        79.1
clockgen.gap_min_ns   2.18         -           1.62        1.62        1.36
clockgen.handover_ns  1.43         -           1.04        1.03        0.87
sampler.sfdr_db       83.2         80.2        78.4        82.8        80.3
ktc.ratio             1.215        1.194       1.036       1.060       1.192
comparator.err_hi_mv  -            -0.7        -1.9        -0.5        0.5
comparator.err_lo_mv  -            0.9         -0.9        0.1         0.7
kickback.kick_mv      0.20         0.67        0.94        0.67        1.92
dac.level_errors      0            0           0           0           0
gain.gain             1.99581      1.99138     1.99462     1.99761     1.99615
settling.error_pct    0.119        0.262       0.140       0.038       0.105
supply.idd_ma         0.529        0.573       0.650       0.617       0.714
table.code_errors     0            0           0           0           0
table.residue_err     0.418        1.045       0.842       0.189       0.253
====================  ===========  ==========  ==========  ==========  ==========

Three rows miss. ``settling`` misses at ss_hot_low, 0.262 % against
0.25 %, where the schematic gave 0.118 %. The residue gain there, 1.9914,
and the table's 1.045 % of Vref hold with less margin than on the
schematic (1.9976 and 0.588 %). The drawn stage's clock lines delay the amplify phase by 2.5 to
3.6 ns (stage datasheet, section 7.3), and the outputs carry the wiring of
the feedback and sense lines, which slows the settling that ``settling``
times from the rise of P2. ``threshold_hi`` and ``threshold_lo`` miss at
ss_cold_low: both thresholds lie outside +/-Vref/16 there, moved outward,
with every decision complete when read. The ``comparator`` run's search
gave no figure for them (the dashes in the table). Three more runs gave no
figure:

- ``ota_dc`` and ``loop`` at ss_cold_low: the extracted OTA's output common
  mode still moves 2.4 mV over the bench's drift window against the 1 mV
  that the post accepts.
- ``clockgen`` at ss_hot_low: ngspice stopped with 'timestep too small' at
  150 ns, at the reference source VREFN.

None of these is mended in this work. They stand on the pending list
(``spec:crossings:sky130``) with these figures.

6. Limits of this report
========================

The crossings are of the schematic and of the extracted SKY130 cells
without mismatch. The SG13G2 stage is not drawn, so its crossings are of
the schematic only.
