.. ----------------------------------------------------------------------------
.. stage.rst : residue stage datasheet, SKY130 schematic
.. ----------------------------------------------------------------------------

=============
Residue stage
=============

``stage`` is the 1.5-bit x2 residue stage: the clock generator, the bias,
the bootstrapped bottom-plate sampler, the folded-cascode OTA, the sub-ADC
and the DAC in one circuit. The OTA takes SUMN on its VINP and SUMP on its
VINN, and each side's C2 flips onto the output that follows its own input,
so VOUTP - VOUTN = 2 Vi - d Vref with d = +1, 0 or -1 for the codes 10, 01
and 00 (first reference, section 5). The OTA's CMFB senses the outputs
where the flip switches join them. The cell holds no ideal element. This
datasheet covers SKY130, the schematic and the drawn stage (section 7).

1. Pins
=======

The pins are listed in their netlist order in the following table.

=============  =========  ===================================================
Pin            Direction  Function
=============  =========  ===================================================
VINP, VINN     in         differential input
VOUTP, VOUTN   out        differential residue, valid at the end of P2
D1, D0         out        stage code, valid during P2
CLK            in         25 MHz clock, 50 % duty; high samples, low amplifies
IBIAS          in         bias reference current, 10 uA into the pin
VREFP, VREFN   in         references, 1.3 V and 0.5 V
VCM            in         signal common mode, 0.9 V
VCMI           in         OTA input common mode, 1.2 V
VDD, VSS       supply     1.8 V
=============  =========  ===================================================

2. Operation
============

While CLK is high (P1) the bottom plates of C1 and C2 follow the input, the
summing nodes sit at VCMI, the outputs are joined and the sub-ADC's networks
track the input. P1E falls 0.21 to 0.33 ns after CLK falls through VDD/2
and sets the sampling instant, and the comparators decide on the same edge.
P2 rises 1.23 to 1.89 ns after that fall on the schematic (4.1 to 5.5 ns
on the drawn stage, section 7.3), and then C2 flips onto the output, the
DAC puts C1 on its level and the OTA settles the residue until CLK rises
again. The residue is read 0.2 ns before that rise, on the schematic 17.9
to 18.6 ns after P2 rose. A next stage on inverted CLK samples it there.
The sampler, sub-ADC, DAC and clock generator have design notes of their
own, and the OTA and bias theirs.

The schematic's two delays come from hand runs at the five corners
(2026-12-23, ngspice 45): the run decks that ``signoff sim signoff/stage-sky130.toml
settling --schematic`` wrote, each with lines that measure the CLK fall, the
P1E fall and the P2 rise added after both transients, run again with
``ngspice -b run.sp`` in a copy of each run folder. The earliest figures are
at ff_cold and the latest at ss_hot.

3. Benches
==========

The four stage benches share their setup. The input comes from ideal sources
through 50 ohm per side, and each output carries the next stage: its
sampling capacitance and its sub-ADC's two networks, 563.6 fF per side by
the model (424.4 fF and 2 x 69.6 fF), a value that each bench prints. D1 and
D0 carry 10 fF each. The operating point is taken in P2, because there the
bootstrap capacitors are charged, but the summing nodes and the CMFB net are
then held only by charge. Ideal switches hold the summing nodes at VCMI and
the CMFB net where the output common mode is VCM, and open 1 ns into the
transient, before the first P1. The first conversion of each run settles the
stage after the operating point and is not counted. The transient steps at
0.1 ns and at most 1 ns in ``supply`` and ``table``, and at most 0.3 ns in
``gain``. ``gain`` and ``settling`` run at tighter tolerances (below).

- ``gain`` converts -Vref/8 twice and +Vref/8 once, the input stepping 5 ns
  after each sampling edge, and prints ``gain``, the slope between the last
  two residues, and ``offset_mv``, the residue midway.
- ``settling`` lets CLK rise and fall once and then holds it low, so that
  the conversion's P2 goes on. It reads the residue at ta, the rise of P2
  inside the stage, at ta + 4, 8, 12 and 16 ns and at ta + 216 ns (vfinal),
  for +Vref and -Vref in two transients. ``error_pct`` is ``|v(ta + 16 ns) -
  vfinal| / |vfinal - v(ta)| x 100``, the worse sign. ``tau_ns`` is the time
  constant 4 ns / ln(d1 / d2) of the moves d1 from 4 to 8 ns and d2 from 8
  to 12 ns, the larger of the two signs. It leaves vfinal out, which the
  held phase's slow drift moves after the residue has settled (on SG13G2 at
  ss_cold the residue is within 0.04 mV of its 12 ns value from 8 ns on,
  and drifts back past it over the next 200 ns). A move against the step's
  sense, or a second move not smaller than the first, gives no time
  constant. Then ``decays`` is 0 and ``tau_ns`` is not printed, while
  ``error_pct`` still stands, since a stage that slews through the reads
  has failed to settle rather than failed to run. The fault
  ``input_pair_quarter_w`` does that on the drawn stage.
- ``supply`` converts +Vref and -Vref in turn and prints ``idd_ma``, the mean
  current from VDD over the four periods after the first conversion, the 10
  uA of IBIAS included. VREFP, VREFN, VCM and VCMI are fed apart and not
  counted. Every counted conversion must leave a residue of at least Vref/2
  of its input's sign.
- ``table`` converts 1.0, 0.8, 0.6, 0.2, -0.2, -0.6 and -1.0 times Vref in one
  transient, with the sampler's kT/C noise source in series with the input
  (seeds 1 and 2, as in the ``sampler`` bench), and prints ``code_errors``
  against 10 10 10 01 01 00 00 and ``residue_err_pct``, the worst error
  against 1.0 0.6 0.2 0.4 -0.4 -0.2 -1.0 times Vref (first reference,
  section 5, table 2).

The post command fails on a missing or garbled line, on inputs other than
the table's, on a code bit between the rails and on a residue against its
input's sign.

At ngspice's default tolerance (reltol 1e-3) the ``gain`` and ``settling``
figures depend on the step control by more than their use allows, because
each is a small difference of residues held by charge. ``gain`` therefore
runs at reltol 1e-4 with a largest step of 0.3 ns, and ``settling`` at
reltol 1e-5. A pacer source in the ``settling`` deck, a piecewise-linear
wave whose corners every 0.75 ns are breakpoints, keeps its steps at or
below 0.3 ns up to CLK's fall plus 10 ns (the latest ta allowed) plus
16 ns, and the 200 ns of held P2 after that take steps of up to 5 ns. The
post command fails if a ta leaves the read at ta + 16 ns outside the
paced span. Both benches skip the plain Newton attempt of the operating
point, which fails on both kits, and on SG13G2 gmin stepping too.

The forms were compared with reference runs at reltol 1e-5 with the former
step limits (0.1 ns for ``gain``, 0.3 ns for ``settling``), by hand runs of
the decks that ``signoff sim`` wrote (``ngspice -b``, one core each,
2026-12-24) and the CI forms' own ``signoff sim ... --samples 0 -j 1`` at
the five corners the same day, as listed in the following table. The
SKY130 figures are of the extracted stage and the SG13G2 figures of its
schematic.

========================  ========  ==========  ==========  ==========
Figure                    Corner    Former      CI form     Reference
========================  ========  ==========  ==========  ==========
gain, SKY130              tt        1.997441    1.997474    1.997468
gain, SKY130              ss_hot    1.994860    1.994951    1.994970
gain, SG13G2              tt        1.992813    1.992976    1.992983
error_pct, SKY130         tt        0.0464      0.0446      0.0443
error_pct, SKY130         ss_hot    0.1299      0.1488      0.1479
error_pct, SG13G2         tt        0.0027      0.0310      0.0326
error_pct, SG13G2         ss_hot    0.1859      0.0251      0.0332
========================  ========  ==========  ==========  ==========

A step of 0.05 ns at the default tolerance gave a SKY130 gain of 1.997459
at tt. The former ``gain`` lay up to 1.7e-4 from the reference (SG13G2,
tt) and the former ``settling`` up to 0.153 % (SG13G2, ss_hot, where its
figure of 0.186 % is an artefact of the tolerance). The CI forms lie
within 2e-5 and 0.002 % of the reference, except ``settling`` at
SG13G2's ss_hot, 0.008 % below it. There the reference's vfinal for +Vref
lies 29 uV above that for -Vref, while the paced form gives both within
1 uV, and the same gap stays with reltol 1e-5 and a largest step of 0.1
ns in the reference or 1 ns in the paced hold. It is open which is right.
A largest ``gain`` step of 1 ns moved the SKY130 gain at tt by 1.5e-4 at
the default tolerance and by 5.9e-5 at reltol 1e-4, and reltol 1e-4 with
trtol 70 and a largest step of 0.3 ns gave the figure of
the default tolerance, so the error lies in the step control's truncation
estimate. The hand runs took ngspice's HSPICE compatibility mode
(``ngbehavior=hsa``), as signoff's runs report, because without it the
SKY130 gain at ss_hot moved by 9e-5. The ``table`` and ``supply`` benches
were not compared at tighter tolerances. The times are in the CI budget,
section 2.

4. Results
==========

The figures come from ``signoff run signoff/stage-sky130.toml -j 8``
(2026-12-23, ngspice 45) on the schematic, after the dummy fingers of the
cascode mirrors and of the comparators' input pairs joined the schematics as
off devices (primitives datasheet, sections 6 and 9), and are listed in the
following table. The ``tau_ns`` column comes from ``signoff sim
signoff/stage-sky130.toml settling --schematic`` (2026-12-23) with the
time constant of section 3, whose ``error_pct`` equals the column beside it.

=========  ========  ==========  =======  ========  ===========  ================
Corner     gain      error_pct   tau_ns   idd_ma    code_errors  residue_err_pct
=========  ========  ==========  =======  ========  ===========  ================
tt         1.99829   0.010       1.43     0.597     0            0.108
ss_cold    1.99844   0.024       1.34     0.537     0            0.107
ss_hot     1.99813   0.033       1.81     0.561     0            0.125
ff_cold    1.99812   0.007       1.22     0.619     0            0.118
ff_hot     1.99743   0.015       1.63     0.636     0            0.154
=========  ========  ==========  =======  ========  ===========  ================

Every row is met at every corner: ``residue_gain`` (1.99 to 2.01),
``settling`` (at most 0.25 %), ``supply_current`` (at most 1.5 mA),
``table_codes`` (0) and ``table_residue`` (at most 1.5625 %, Vref/64). Over
30 mismatch samples at tt the gain is 1.9974 to 1.9991 (mean 1.9983,
sigma 0.00045), within ``residue_gain_mc``. By hand, four units of 0.091 %
each against four give a ratio sigma of 0.065 %, half of which reaches the
gain, 0.00065. The residue's offset over the same samples is -8.6 to
11.8 mV (sigma 5.2 mV). The supply current is 0.54
to 0.64 mA, near the architecture's 0.6 mA budget. Of that the sub-ADC's
comparators draw 0.12 to 0.25 mA on average, because their tails are on
through tracking (sub-ADC datasheet, section 3). The rows stay on the
pending list until the stage is laid out.

5. Hand checks
==============

The gain follows from C1, C2, the summing node's capacitance Cp and the OTA's
gain A as G = (C1 + C2) / C2 / (1 + 1 / (A beta)), beta = C2 / (C1 + C2 +
Cp), the arithmetic of ``measure.capgain``. At tt C1 = C2 = 212.2 fF (four
units of 53.0 fF), Cp is 58.6 fF into the OTA input (the ``ota_dc`` bench's
``cin``) and about 10 fF of the summing switch's junctions, and A is 70.28
dB (3263, ``ota_dc`` at tt in the same run). That gives beta = 0.430 and G =
1.99858, an error of 0.071 %, against 1.99829 and 0.086 % simulated. A
factor of two in A or in Cp moves the error by 0.036 % or 0.010 %; in C1 or
C2, the gain to 3 or 1.5. The fault ``c2_one_unit_short`` (below) checks the
ratio's sense.

The settling time constant is tau = C / (beta gm), with C the load on each
output in the amplify phase: 563.6 fF of the next stage, C2 in series with
C1 and Cp (120.9 fF), the CMFB sense capacitor (53.0 fF, whose far end, the
CMFB net, does not move with a differential signal) and about 15 fF of
drains, 752 fF in all. The input
pair's gm at tt is 0.929 mS, from the ``ota_dc`` run's ``tau_ns`` of 2.143 ns
at 850 fF and beta 0.427. Then tau = 752 fF / (0.430 x 0.929 mS) = 1.88 ns,
against 1.43 ns simulated. The hand figure is 31 % above, within a factor
of two either way.

6. Faults
=========

Two faults of the architecture (section 6.5) are planted as patches in
``faults/``, applied by signoff's fault check to a copy. Both were caught
(``signoff run signoff/stage-sky130.toml -j 7``, 2026-12-23), as listed in
the following table.

======================  =============================  ==============================
Fault                   Change                         Caught by
======================  =============================  ==============================
input_pair_quarter_w    OTA pair fingers 3 to 0.75 um  settling, 0.039 to 0.549 %, one
                                                       corner outside 0.25 %
c2_one_unit_short       C2 of three units for four     residue_gain, 2.3295 to 2.3311
======================  =============================  ==============================

The quarter-width pair misses at one corner of five, ss_hot, with the
design's tau of 1.54 to 1.87 ns, below the architecture's target of 2 to
2.3 ns at the worst corner, so the margin that hides the fault elsewhere is
the design's. A gain of 7/3 (2.333) is expected by hand for C2 of three
units.

7. Layout
=========

7.1 Floorplan
-------------

The stage is a hierarchy of the project's own cells, each with its own ring,
and adds no ring or device of its own. It measures 217.4 by 251.6 um
(54,685 um², the stretch row ``area``). The blocks are placed by the
architecture's floorplan (section 3.4), as listed in the following table,
with the sampler and the OTA on one axis and the N half above it.

=============  ===============  ===================================================
Block          Size (um)        Place
=============  ===============  ===================================================
sampler        159.1 x 158.7    left, its channel of 18 tracks along the left edge
subadc         58.6 x 62.7      in the sampler's room on the axis, by the inputs
ota            41.8 x 161.0     right of the sampler, 2 um between the rings
bias           20.6 x 49.2      above the OTA, away from the clocks
clockgen       31.9 x 10.6      bottom edge, under the sampler's channel
dac            24.1 x 10.8      bottom edge, right of the clock generator
=============  ===============  ===================================================

The sampler's room for the sub-ADC is its drawn size with a channel of
3.2 um above and below it. Below the blocks a channel of 18 met4 levels
carries the phases, the level controls, the decisions and the analog rails
to the blocks' met3 lines, which come down to it. A second channel between
the OTA and the bias joins the bias lines and VCM. The summing nodes leave
the sampler on met4 and reach the OTA's input lines by one jog in the gap,
mirrored about the axis. The outputs return on met4 to the sampler's output
tracks below the switch banks' summing stubs and leave at the right edge on
met3. Each sense line runs beside the OTA from its own half to the other
half's output. The sub-ADC takes its inputs from the sampler's input lines
at the outer ends of its input pins, and its supplies, references and
clocks from the sampler's channel between them, so that no feed crosses an
input line. Its decisions leave at its top (HI) and bottom (LO) edges, turn
over the sampler's channel in the room's gaps and run down the left edge to
the DAC. VDD and VSS feed the digital strip and the analog blocks apart and
meet only at the pins. The drawing is shown in the following figure.

.. figure:: images/stage.png

   The drawn stage in the kit's layer colours (``make plots``)

The stage passes drc, lvs (435 devices, 14 ports), pex, lef and the ring
check, which judges a cell that only places blocks by its blocks' rings
(``signoff run signoff/stage-sky130.toml -j 3``, 2026-12-24).

7.2 Couplings of the summing nodes
----------------------------------

The couplings of each summing node and input are read from the extracted
stage by ``nonoverlap-forge symmetry stage`` (the ``stage_symmetry`` bench,
2026-12-24) and listed in the following table in fF, against the
architecture's budgets (section 3.3, item 8, and 3.4, items 1 and 2).

=========================  ========  ========  ===============================
Part                       Side N    Side P    Budget
=========================  ========  ========  ===============================
own output                 0.058     0.058     0.25 per side
other output               0.014     0.015
P1                         0.016     0.012
P1B                        0.034     0.039
P2, P2B                    0         0
UP, DN                     0.037     0.037
clocks but P1E, P1EB       0.088     0.088     0.1 for every clock together
P1E, P1EB (own switch)     0.310     0.310     gates of the summing switch
input to P1, P1B           0.928     0.928
largest difference         0.005               0.05 between the halves
=========================  ========  ========  ===============================

``stage_balance`` (at most 0.05 fF) is met at 0.005 fF. The input's total to
VSS is left out of the parts, since in the stage it holds the sub-ADC's
branch too, and 0.068 fF of the 11.4 fF differ between VINP and VINN there,
from the sub-ADC's input pins (sub-ADC datasheet, section 5). The sampler's
own is judged by ``sampler_balance`` on the sampler. The clocks other than
the summing switch's own reach each summing node with 0.088 fF, within the
budget of 0.1 fF. With the OTA's first drawing, whose input lines crossed
its channel of CMFB clocks, they reached 0.37 to 0.40 fF and the P1
difference between the halves was 0.035 fF. The OTA's clocks now keep off
the inputs' band (OTA datasheet, section 7.3).

7.3 Extracted against schematic
-------------------------------

The rows on the extracted stage (the clean-clone ``.ci/run`` of commit
529b552 on two cores, 2026-12-24, ngspice 45) and on the schematic
(``signoff run signoff/stage-sky130.toml -j 3`` on the stage before it was
drawn, 2026-12-24, with ``gain`` and ``settling`` in their former forms at
the default tolerance, section 3) are listed in the following table.

=========  ================  ==============  ==============  ==============
Corner     residue_gain      settling (%)    supply (mA)     table_residue
           sch / ext         sch / ext       sch / ext       (%) sch / ext
=========  ================  ==============  ==============  ==============
tt         1.9983 / 1.9975   0.011 / 0.045   0.597 / 0.672   0.108 / 0.195
ss_cold    1.9984 / 1.9979   0.023 / 0.050   0.537 / 0.614   0.108 / 0.192
ss_hot     1.9981 / 1.9949   0.032 / 0.151   0.561 / 0.633   0.125 / 0.463
ff_cold    1.9981 / 1.9976   0.010 / 0.022   0.619 / 0.705   0.113 / 0.164
ff_hot     1.9974 / 1.9959   0.017 / 0.092   0.636 / 0.716   0.154 / 0.265
=========  ================  ==============  ==============  ==============

Every row is met after extraction. ``table_codes`` is 0 at every corner,
``residue_gain_mc`` is 1.9964 to 1.9988 over the 30 samples and ``capgain``
0.030 % at tt, and signoff ends SIGNOFF PASS for SKY130 in that run. The
residue moves most at ss_hot, where the gain is 0.0049 above its limit. The clock lines of the drawn stage carry 110 to 200 fF of
wiring each (P2 183 fF, of it 82 fF to P2B beside it), against the sampler's
gates and 100 fF of hand load in the ``clockgen`` bench, so P2 rises 4.1 to
5.5 ns after CLK falls against 1.2 to 1.9 ns on the schematic (the
``settling`` runs' ta). The amplify phase is shorter by that, and the
residue read 0.2 ns before CLK rises has less time to settle. At 25 MS/s
the next stage samples the drawn stage's residue before ta + 16 ns, where
``settling`` reads it with CLK held low, so the residue it receives carries
more error than the ``settling`` figures above. The clocks
charging that wiring add 0.07 mA to the supply current. The ``settling``
bench reads from ta on, and stops 10 ns after its last read counted from
CLK's fall for this reason.

``capgain`` reads C1, C2, the summing node's other capacitances and its
couplings to both outputs from the extracted stage in the run's folder, and
the OTA's gain from the same run, as the step of the residue over the step
of the summing nodes' difference between the two conversions (68.3 dB at
tt on the extracted stage, 70.3 dB on the schematic). C1 and C2 are 217.4 fF
each, Cp 22.9 fF of wiring, Cf 0.058 fF and Cx 0.015 fF, and the gain by
the charge equations is 1.9981 against 1.99748 simulated, 0.031 %. The
devices' own capacitance at the summing node (the OTA's input gates, about
59 fF, and the switches' junctions, about 10 fF, section 5) is not in the
extracted wiring and is left out. By section 5 a factor of two in Cp moves
the gain by 0.010 %.

7.4 Extracted with resistance
-----------------------------

The stage and the sampler were extracted once with wiring resistance
(``parasitics = "rc"`` on a scratch copy of the configuration, ``signoff
sim ... settling --samples 0 --corner tt,ss_hot -j 1``, 2026-12-24). The
stage's netlist then holds 22,748 resistors, and a ``settling`` run took
about 20 minutes. ``settling`` gave 0.076 % at tt and 0.182 % at ss_hot,
against 0.046 % and 0.130 % with capacitance only, 0.030 % and 0.052 % of
the step more. By the architecture (section 3.4) a move of more than
0.02 % means that resistance must be extracted in CI too. That is not done:
at these run times CI could not hold it, and it stands as an open finding.
The ``sampler`` and ``table`` benches were then run with resistance at tt
(``signoff sim`` on the same scratch copy with ``--corner tt -j 2``,
2026-12-24). SFDR came out at 81.73 dB against 81.50 dB with capacitance
only. Every residue of ``table`` lay 7.8 to 8.1 mV above its C-only
value, the slope unchanged, so ``table_residue`` rose from 0.19 % to
1.16 % of Vref. One-conversion decks at Vi = 0 with chosen nets' resistance
shorted traced the offset to the OTA's VDD track, one via pad wide in
met3 and fed at its lower end, which left side 1's PMOS source bank
2.35 mV lower on VDD than side 2's. Shorting VDD alone brought the offset
from +7.92 mV to -1.04 mV (-0.08 mV with capacitance only), and VSS
accounted for about -0.7 mV the other way. The OTA's VDD and VSS tracks
are now 2.8 um wide (OTA datasheet, section 7). The same deck then gave
+0.59 mV, and ``table`` with resistance 0.232 % of Vref at tt against
0.195 % with capacitance only (2026-12-24). Resistance is still not
extracted in CI, so a fault of this kind shows only in such a run.

8. Start-up
===========

The ``startup`` bench powers the stage up from rest. Every node starts at
0 V (``tran ... uic``), and no node is held or initialised. VDD, VREFP,
VREFN, VCM, VCMI and IBIAS ramp linearly from 0 to their values over
20 ns, and CLK and the input sources swing with them. The ramp ends before
the first sampling edge, 29.7 ns into the run, so that the first
conversion samples at full supply and the count is that of the stage's
own start-up. A slower ramp would hide part of it inside the supply's
rise. The input is +Vref and -Vref in turn for 30 conversions, through
50 ohm per side, and each residue is read 0.2 ns before the CLK rise that
ends its P2, as in ``table``. Each sign's settled value is the mean of its
last four residues, which must agree within Vref/1024. ``conversions`` is
the number of the first conversion from which every residue lies within
Vref/64 (1.5625 % of Vref) of its sign's settled value, and ``err_pct_N``
is conversion N's residue less that value in % of Vref. The post command
fails when the band is entered only among the last eight conversions, or
when a settled residue is not a full-scale one of its input's sign. The
bench runs at reltol 1e-4 with a largest step of 0.3 ns, as ``gain``
does. No row uses it, and it is run with ``make startup`` outside CI.

The figures come from ``signoff sim signoff/stage-sky130.toml startup
--samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1`` on the
extracted stage (2026-12-24, ngspice 45, 140 s a run with the extraction),
and are listed in the following table: the first three errors, the last
conversion outside the band with its error, and the largest error from the
count on, all in % of Vref.

=========  ===========  ======  ======  ======  ============  ===========
Corner     conversions  err 1   err 2   err 3   last outside  after
=========  ===========  ======  ======  ======  ============  ===========
tt         8            -82.70  82.45   -82.81  7: -2.08      0.013
ss_cold    9            -87.31  81.03   -81.44  8: 1.90       0.310
ss_hot     7            -81.08  80.94   -81.28  6: 66.08      0.919
ff_cold    8            -89.89  83.57   -83.96  7: -85.80     0.172
ff_hot     7            -83.79  83.55   -83.96  6: 54.60      0.203
=========  ===========  ======  ======  ======  ============  ===========

For the first five conversions the residue is about 0.14 V of its
input's sign in place of 0.8 V, 81 to 90 % of Vref short, and the stage
converts within the band from the seventh to the ninth conversion after
power-up, 240 to 320 ns. On the SG13G2 schematic a hand run traced the same
delay to VBN, which IBIAS charges through the bias mirror into the OTA's
tail gates (SG13G2 design note, section 5). The SKY130 bias nets were not
read. A hand
run of the tt deck at reltol 1e-5 (``ngspice -b`` on a copy of the run
folder, 2026-12-24) gave the same count, with every error within 0.04 %
of Vref of the bench's and within 0.0003 % from the count on.

9. Limits of this datasheet
===========================

The figures of sections 4 to 6 are of the schematic, with the next stage's
capacitance but no wiring, and those of section 7 of the stage extracted
with wiring capacitance only. The residue's offset over mismatch (sigma 4.8 mV) is not a row: the
table is judged at the five corners without mismatch, as the specification
defines it. The largest offset of the 30 samples, 13.2 mV, is above
Vref/64 (12.5 mV), so a table run with mismatch could miss
``table_residue`` in some samples, although in a pipeline that offset is a
constant of the whole converter rather than an error of its steps. On
the schematic, the output common mode at the end of P2 lies within 8 mV of
VCM (0.893 to 0.904 V at tt, ss_cold and ff_hot in the same hand runs). On
the drawn stage it lies further below VCM.
The clock
generator drives the sampler's real gates here, as it does in the
``clockgen`` bench, where the other blocks are capacitors of their hand gate
capacitance (clock generator datasheet, section 5.1). The ``clock_gap`` and
``clock_handover`` rows come from that bench, not from the drawn stage,
whose clock lines are slower (section 7.3). The clock drivers were not
resized for the stage's wiring. The SG13G2 stage is written from the same
classes; its figures at the five corners and over mismatch are in the SG13G2
design note, section 2.
