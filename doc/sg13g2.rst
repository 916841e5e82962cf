.. ----------------------------------------------------------------------------
.. sg13g2.rst : SG13G2 stage design note, schematic
.. ----------------------------------------------------------------------------

=================
SG13G2 stage
=================

The SG13G2 stage is built from the same classes as the SKY130 stage (stage
datasheet) and differs only in the fields that the kit's functions choose:
``circuit_cells`` for the bias and OTA (OTA datasheet, section 6),
``sampler_cells``, ``subadc_cells`` and ``clock_cells``. It runs at 1.2 V
with Vref = 0.5 V, VCM = 0.6 V, VCMI = 0.9 V, VREFP = 0.85 V and VREFN =
0.35 V. Every bench of the SKY130 stage renders for it and is listed in
``signoff/stage-sg13g2.toml`` with the project's rows ``clock_gap``,
``clock_handover`` and ``dac_levels``. Nothing is laid out on SG13G2 yet.

1. Sizes
========

The sizes that differ from SKY130, with the hand figures behind them, are
listed in the following table. The kit's model values are 1.5 fF/um² and
0.04 fF/um of edge for cap_cmim, and 15.4 fF/um² of gate oxide and
0.51 fF/um of overlap for sg13_lv_nmos.

======================  ==================  =================================================
Part                    SG13G2              Hand figure
======================  ==================  =================================================
sampler unit            5.8 um              51.4 fF, one side's C1 and C2 411.1 fF
input and flip switch   2 x 5/0.13 um       gate 30.2 fF in its linear region
boost capacitor         14 um               296.2 fF, 9.8 times the switch's gate
summing switch          bootstrapped        see below
sub-ADC unit            4.64 um             33.0 fF; 4C = 132 fF against 5.7 x 22.6 fF
OTA boost amplifier     8 x 1/1 um, 16      80 uA per side from the bias's 5 uA fingers
                        load fingers
next stage's load       675.4 fF            411.1 fF and 2 x 132.1 fF, printed by each bench
======================  ==================  =================================================

The clock generator, comparator and DAC keep the SKY130 sizes (0.15 um
lengths, above the kit's 0.13 um). The switches take the kit's 0.13 um
length, which lowers their resistance and gate charge.

The summing node's switch to VCMI is the bootstrapped switch with VCMI on
its input side. With the SKY130 transmission gate (2/0.15 um NMOS, four
4/0.15 um PMOS fingers) the ``ktc`` ratio was 0.797 at tt against the 0.8
of ``ktc_noise`` (``signoff sim``, 2026-12-23, first SG13G2 stage run): at
0.9 V the NMOS is off and the PMOS carries the switch, and sg13_lv_pmos
gives more noise than 4kT gds (design review R4-5). The bootstrapped NMOS
has about 1 V of gate drive, little resistance against the input path's,
and gives 0.94 to 1.04.

The OTA's boost amplifiers first ran at 40 uA a side (four amplifier
devices, eight load fingers). The stage's ``settling`` gave 0.252 % at
ff_hot against 0.25 %, with a slow tail of about 4 ns at both hot corners.
Three settings were run at ss_hot and ff_hot (``signoff sim
signoff/stage-sg13g2.toml settling``, 2026-12-23), as listed in the
following table.

=====================  =============  ============  ============
Amplifiers, loads      Boost current  ss_hot (%)    ff_hot (%)
=====================  =============  ============  ============
4, 8                   40 uA a side   0.218         0.252
6, 12                  60 uA a side   0.196         0.217
8, 16                  80 uA a side   0.186         0.207
=====================  =============  ============  ============

The last is kept. The tail is not the boost loop alone: the output common
mode drifts by about 10 mV over the 200 ns of the held phase at ff_hot
(0.571 to 0.561 V, a hand run of the ff_hot ``settling`` deck with the
80 uA boost and the common mode written out, 2026-12-23), and the
differential gain at the low swing end
(``end_gain_db`` 43.9 dB at ff_hot) follows it (design review R4-2 and
R4-6).

The PSP models' operating point did not converge for the stage and the
sub-ADC at ss_cold (gmin and source stepping both failed), so
``stage-sg13g2.toml`` sets ``rshunt=1e10`` for every SG13G2 simulation,
1e10 ohm from each node to ground. It leaks 0.1 nA per volt, 5 uV on a
summing node over a 20 ns phase.

The option was weighed at tt (2026-12-23, ngspice 45). ``signoff sim CONFIG
BENCH --schematic --corner tt`` ran ``gain``, ``settling``, ``sampler`` and
``comparator`` on copies of ``stage-sg13g2.toml`` with the option as it is,
with ``rshunt=1e12``, ``1e14`` and ``1e16``, and without it. ``sampler``
and ``comparator`` converge without it, but the stage's benches (``gain``
and ``settling``) do not converge at tt either without it or with 1e14 ohm
or more: gmin and source stepping fail, as at ss_cold. Without the option
the stage's operating point was reached by hand: the tt run decks of the
option's own runs were run once more with their operating point written
out (``tran 1e-12 2e-12`` and ``write`` in ASCII), and every node voltage
of it became a ``.nodeset`` line of a copy of the deck without
``rshunt``, one deck per sign for ``settling``, run with ``ngspice -b``.
Each of those runs converged. The figures are listed in the following
table, with a tenth of each row's margin at tt.

========================  ============  ===========  ===========  ===========
Figure at tt              rshunt=1e10   rshunt=1e12  none         tenth of
                                                                  margin
========================  ============  ===========  ===========  ===========
gain                      1.99282       1.99283      1.99283      0.00028
settling error_pct        0.0027        0.0073       0.0071       0.025
sampler sfdr_db           77.141        not run      77.141       1.7
comparator err_hi_mv      0.366         not run      0.366        3.1
threshold_hi_mc (3sigma)  27.007        not run      26.974       0.42
threshold_lo_mc (3sigma)  -21.338       not run      -21.231      0.99
========================  ============  ===========  ===========  ===========

The ``none`` figures of ``gain`` and ``settling`` are those of the
``.nodeset`` runs, and those of ``sampler`` and ``comparator`` come from
``signoff sim`` without the option. The largest move is that of
``settling``, 0.0044 % against a tenth of its margin of 0.025 %: without
the leak the residue's last read, 216 ns into the held phase, lies 0.08 mV
further out, and the error at 16 ns is taken against it. No figure moves
by a tenth of its margin, so the option stays. Without it, 11 of the 30
mismatch samples of ``residue_gain_mc`` found no operating point.

2. Results
==========

The figures come from ``signoff run signoff/stage-sg13g2.toml -j 8``
(2026-12-23, ngspice 45) on the schematic, and are listed in the following
table.

=========  ========  ==========  ========  ========  ========  =========  ========
Corner     gain      error_pct   sfdr_db   ratio     err_hi    idd_ma     residue
=========  ========  ==========  ========  ========  ========  =========  ========
tt         1.99282   0.003       77.1      0.994     0.4       0.972      0.484
ss_cold    1.99360   0.010       78.2      1.043     0.6       0.903      0.408
ss_hot     1.99212   0.186       76.0      1.038     0.1       0.895      0.909
ff_cold    1.99280   0.007       78.2      0.947     0.6       1.081      0.445
ff_hot     1.99197   0.207       75.9      0.942     2.8       1.039      0.870
=========  ========  ==========  ========  ========  ========  =========  ========

Every binding row is met on the schematic at the five corners, with no
wrong code in the table and no wrong DAC level. ``err_lo_mv`` is the
negative of ``err_hi_mv`` within 0.01 mV. The clock gaps are 0.67 to
1.15 ns and the hand-over 0.28 to 0.50 ns with the ``clockgen`` bench's
former 100 fF loads, and 0.58 to 1.00 ns and 0.40 to 0.71 ns with the
sampler's gates (clock generator datasheet, section 5.4). Over 30 mismatch samples at tt
the gain is 1.9914 to 1.9949 (sigma 0.00094; by hand 1 % um over 5.8 um
per unit gives a ratio sigma of 0.12 % and a gain sigma of 0.0012), within
``residue_gain_mc``, and the thresholds' mean +/- 3 sigma is -27.0 to
27.0 mV (HI) and -21.3 to 18.1 mV (LO) against +/-31.25 mV. The stretch rows
give a phase margin of 70.5 to 72.7 deg and a kickback of 1.9 to 3.8 mV
against 7.8 mV.

The least margins are those of the gain (1.9920 at ff_hot, 1.9914 in a
sample, against 1.99), of settling at the hot corners (0.207 % against
0.25 %) and of the threshold spread (27.0 mV against 31.25 mV). The supply
current, 0.90 to 1.08 mA, is above the architecture's 0.6 mA plan, because
the OTA and its bias draw 644 to 709 uA.

3. Hand checks
==============

With the stage's C1 = C2 = 205.6 fF, the OTA's input capacitance of
124.4 fF at tt (``ota_dc``'s ``cin``) and about 10 fF of the summing switch,
beta is 0.377. With A = 60.34 dB (1039) the gain is 2 / (1 + 1 / (A beta)) =
1.99491, an error of 0.255 %, against 1.99282 and 0.359 % simulated. The
simulated error is 1.41 times the hand figure. The settling time constant by
hand is C / (beta gm) with 862 fF on each output (675.4 fF of the next
stage, 128.1 fF of C2 in series with C1 and Cp, 38.3 fF of the CMFB sense
capacitor and about 20 fF of drains) and the pair's gm of 1.27 mS (from
``ota_dc``'s 1.787 ns at 850 fF and beta 0.374): 1.80 ns. The ``loop``
bench gives a crossing of 121.5 MHz at tt, 1 / (2 pi fc) = 1.31 ns, and a
margin of 71.4 deg, which puts the loop's second pole at fc / tan(18.6
deg), 2.97 fc. For a loop of one integrator and that pole the closed-loop
poles are a complex pair, since the pole lies below four times the loop's
gain (1.055 fc), and the error's envelope decays at half the pole, 1.49 x
2 pi fc, a time constant of 0.88 ns. The ``settling`` bench gives 0.89 ns
at tt (``signoff sim`` of ``settling`` at the five corners, 2026-12-23,
0.81 to 1.73 ns), the time constant of its reads at 4, 8 and 12 ns (stage
datasheet, section 3). The first-order figure of 1.80 ns stands against
the loop's 1.31 ns, 37 % above.

4. Faults
=========

The three faults of the schematic rows run on SG13G2 from the same patches
as on SKY130 (``signoff run``, 2026-12-23), as listed in the following
table.

======================  =======================================================
Fault                   Caught by
======================  =======================================================
input_pair_quarter_w    settling, 0.002 to 0.367 %, two corners outside 0.25 %
c2_one_unit_short       residue_gain, 2.3217 to 2.3241 at every corner
threshold_cap_2c        threshold_hi, 43.1 to 48.2 mV at every corner
======================  =======================================================

By hand 2C for 3C moves the threshold from Vref/4 to Vref/3, 41.7 mV, and
C2 of three units gives a gain of 7/3 less the finite-gain error.

5. Start-up
===========

The ``startup`` bench of the stage datasheet, section 8, powers the
schematic up from all-zero nodes with the supplies, references and IBIAS
ramped from 0 over 20 ns. The figures come from ``signoff sim
signoff/stage-sg13g2.toml startup --schematic --samples 0`` at the five
corners with ``-j 1`` (2026-12-24, ngspice 45, 97 s a run at tt), and are
listed in the following table: the first three errors, the last
conversion outside Vref/64 with its error, and the largest error from
the count on, all in % of Vref.

=========  ===========  ======  ======  ======  ============  ===========
Corner     conversions  err 1   err 2   err 3   last outside  after
=========  ===========  ======  ======  ======  ============  ===========
tt         10           -87.38  86.34   -77.48  9: -3.70      0.405
ss_cold    8            -89.76  86.67   -87.74  7: -8.15      0.353
ss_hot     15           -86.77  85.46   -54.59  14: 2.35      1.291
ff_cold    9            -88.23  87.54   -83.00  8: 2.37       0.191
ff_hot     15           -91.38  54.05   -69.02  14: 2.77      1.304
=========  ===========  ======  ======  ======  ============  ===========

The first five or six residues are 54 to 99 % of Vref off, and the stage
stays within Vref/64 from the eighth to the fifteenth conversion after
power-up. At the hot corners the residue swings about its settled value
by 1 to 8 % of Vref for eight more periods and still moves by up to
0.07 % of Vref over the last eight. A hand run of the tt deck that also
read VBN, the CMFB net and the output common mode at each read
(``ngspice -b`` on a copy of the run folder, 2026-12-24) shows why. VBN,
charged from IBIAS through the bias mirror into the OTA's tail gates, is
at 0.09 V after the first conversion, 0.25 V after the fifth and within
1 % of its final 0.342 V only from the eighth. Meanwhile the output
common mode rises to 1.18 V by the fourth, and the CMFB pulls it back
through 0.59 V to within 1 mV of its final 0.600 V from the eighteenth. The same deck at reltol 1e-5 gave the same count,
with every error within 0.08 % of Vref of the bench's and within 0.003 %
from the count on. An earlier check gave residues about 5 % of Vref off in
the first three periods at tt. Its conditions are not recorded, and this
bench's first residues lie much further off.

6. Limits of this note
======================

The results are of the schematic. The slow common-mode drift at the hot
corners (R4-2, R4-6) is not mended, and the settling margin there rests on
the boost current. The SG13G2 clock generator, comparator and DAC were not
resized from SKY130's.
