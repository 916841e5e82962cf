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
them. The skew corners of section 6 pair slow NMOS with fast PMOS and the
reverse. The runs are made once, outside CI, with ``make crossings``, which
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

6. Skew corners
===============

The skew corners pair slow NMOS with fast PMOS (sf) and the reverse (fs),
at -40 C and 125 C, on the nominal supply (1.8 V and 1.2 V) with nominal
passives, as listed in the following table. signoff takes ``sf`` and
``fs`` as the corner's process, and loads the SKY130 library's ``sf`` and
``fs`` sections and SG13G2's ``mos_sf`` and ``mos_fs`` with ``res_typ``
and ``cap_typ``.

=========  ========  ==========  =========
Corner     Process   T (C)       Passives
=========  ========  ==========  =========
sf_cold    sf        -40         nominal
sf_hot     sf        125         nominal
fs_cold    fs        -40         nominal
fs_hot     fs        125         nominal
=========  ========  ==========  =========

Every bench ran at the four corners with ``signoff sim
signoff/crossings-KIT.toml BENCH ... --samples 0 --corner
sf_cold,sf_hot,fs_cold,fs_hot -j 1`` (2026-12-24, ngspice 45), SG13G2 on
the schematic and SKY130 on the extracted cells, with ``gain`` and
``settling`` in the tolerance forms of the stage datasheet, section 3. The
figures are listed in the following table, SKY130 first.

====================  ========  ========  ========  ========  ========  ========  ========  ========
Figure                SKY130                                  SG13G2
--------------------  --------------------------------------  --------------------------------------
\                     sf_cold   sf_hot    fs_cold   fs_hot    sf_cold   sf_hot    fs_cold   fs_hot
====================  ========  ========  ========  ========  ========  ========  ========  ========
ota_dc.dc_gain_db     69.94     68.91     70.62     69.30     60.89     59.23     61.02     59.38
ota_dc.end_gain_db    68.08     63.33     68.68     63.29     59.94     45.02     60.22     43.61
loop.pm_deg           77.6      78.6      78.2      79.1      71.1      72.7      70.9      72.5
clockgen.gap_min_ns   1.49      1.58      1.36      1.54      0.66      0.89      0.66      0.90
clockgen.handover_ns  0.99      1.03      0.84      0.95      0.45      0.64      0.44      0.65
sampler.sfdr_db       82.3      80.3      82.9      80.3      78.1      75.9      78.2      75.8
ktc.ratio             1.150     1.118     1.126     1.114     0.996     0.991     0.996     0.991
comparator.err_hi_mv  -2.1      2.1       0.1       -4.8      -0.6      -0.1      0.9       0.6
comparator.err_lo_mv  0.1       -2.2      -0.3      4.8       0.6       0.1       -0.9      -0.6
kickback.kick_mv      1.80      1.14      1.45      0.86      2.80      2.65      3.47      2.53
dac.level_errors      0         0         0         0         0         0         0         0
gain.gain             1.99771   1.99605   1.99783   1.99561   1.99336   1.99210   1.99330   1.99216
settling.error_pct    0.051     0.106     0.024     0.120     0.006     0.132     0.012     0.169
supply.idd_ma         0.632     0.671     0.675     0.659     0.984     0.955     0.974     0.962
table.code_errors     0         2         0         0         0         0         0         0
table.residue_err     0.165     99.79     0.147     0.347     0.410     0.893     0.421     0.857
====================  ========  ========  ========  ========  ========  ========  ========  ========

On SG13G2 every row holds at the four skew corners. The least margins are
those of ``residue_gain`` at sf_hot (1.9921 against 1.99) and of
``settling`` at fs_hot (0.169 % against 0.25 %). An earlier check had
given a settling error of 0.266 % and a gain of 1.9917 at sf_hot. Those
figures are not reproduced by the benches' present forms, which run
``gain`` at reltol 1e-4 and ``settling`` at reltol 1e-5, and at the
default tolerance the former ``settling`` lay up to 0.153 % above the
reference at SG13G2's ss_hot (stage datasheet, section 3).

On the extracted SKY130 stage two rows miss at sf_hot: ``table_codes``
(2 against 0) and ``table_residue`` (99.79 % of Vref against 1.5625 %).
The inputs +0.2 Vref and -0.2 Vref were given the codes 10 and 00 in
place of 01, so their residues lie a whole Vref away from the table's,
while the ``comparator`` bench at the same corner puts both thresholds
within 2.3 mV of +/-Vref/4, 40 mV outside the two inputs. The same
extracted deck at reltol 1e-4 (``ngspice -b`` on a copy of the run
folder, 2026-12-24) gave the table's codes, with a worst residue error of
0.300 % of Vref, and the ``table`` bench on the schematic gave no wrong code at
sf_hot and sf_cold (0.133 % and 0.117 %). The wrong codes therefore depend
on the step control of the ``table`` bench, which runs at ngspice's
default reltol of 1e-3, and the row stands as missed until the bench is
run at a tolerance its decisions bear. This is not mended in this work.
Every other row holds on SKY130, with ``settling`` at 0.120 % (fs_hot)
and the gain at 1.9956 (fs_hot) the least margins.

7. Limits of this report
========================

The crossings are of the schematic and of the extracted SKY130 cells
without mismatch. The SG13G2 stage is not drawn, so its crossings are of
the schematic only.
