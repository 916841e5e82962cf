.. ----------------------------------------------------------------------------
.. sampler.rst : bootstrapped switch and sampler design note, SKY130 schematic
.. ----------------------------------------------------------------------------

=================================
Bootstrapped bottom-plate sampler
=================================

``sampler`` holds both sides' sampling capacitors C1 and C2 with the switches
around them, and ``bootstrap_switch`` is its input switch. In P1 each
capacitor's bottom plate follows its side's input through a bootstrapped
NMOS, while the summing node on the top plates sits at VCMI. P1E falls
first and opens the summing node's switch, which sets the sampling instant
and leaves the charge independent of the input switches' later opening. In
P2 C2's bottom plate goes to its own side's output through a second
bootstrapped switch (the flip), and C1's to VREFP, VCM or VREFN, as the DAC
controls UP, MID and DN choose, VCM through a third bootstrapped switch. The OTA drives each side's output from the
other summing node's input, so the feedback is negative. During P1 a reset
switch joins the two outputs. This note covers the SKY130 schematic and,
in section 6, the SKY130 layout.

1. Pins
=======

The pins of ``bootstrap_switch`` are listed in the following table.

============  =========  ================================================
Pin           Direction  Function
============  =========  ================================================
VIN           in         the input, which the switch passes to VOUT
VOUT          out        the bottom plate that follows VIN while CK is high
CK, CKB       in         on while CK is high (P1 and P1B in the sampler)
VDD, VSS      supply
============  =========  ================================================

The boosted gate is the net GATE inside the cell, labelled so that a bench
can hold it (design review DR1).

The pins of ``sampler`` are listed in the following table.

=================  =========  ============================================
Pin                Direction  Function
=================  =========  ============================================
VINP, VINN         in         the stage input, each side through its switches
SUMP, SUMN         inout      summing nodes, the top plates of each side
OUTP, OUTN         inout      OTA outputs; side P flips onto OUTP in P2
VCMI               in         summing-node level in P1
VCM, VREFP, VREFN  in         the DAC levels for C1 in P2
P1E, P1EB          in         early sample phase, opens the summing node
P1, P1B            in         sample phase, joins OUTP and OUTN
P2, P2B            in         amplify phase, closes the flip switches
UP, UPB            in         C1 of side P to VREFP and of side N to VREFN
MID, MIDB          in         C1 of both sides to VCM
DN, DNB            in         C1 of side P to VREFN and of side N to VREFP
VDD, VSS           supply
=================  =========  ============================================

The ``sampler`` and ``ktc`` benches hold MID on P2 and UP and DN off. In
the stage the ``dac`` cell drives the controls.

2. Bootstrapped switch
======================

With CK low, MNA grounds the boost capacitor's bottom plate A, MPB charges
its top plate B to VDD (its gate is GATE, then low), MPX holds X at VDD so
that MPG stays off, and MNGC in series with MNG pulls GATE to ground. MNGC,
whose gate is VDD, keeps MNG within VDD when GATE rides above it. With CK
high, MNX pulls X towards A, MPG joins B to GATE, MNXG (gate on GATE) holds X
at A, and MNIN joins A to the input, so GATE settles at the input plus
VDD C / (C + Cp), where Cp is everything else on GATE and B. No device but
the switch's own channel sees more than VDD between two terminals. The sizes
are listed in the following table.

=============  ========================================  ====================
Device         Use                                       W/L (um)
=============  ========================================  ====================
MS             the switch, two fingers                   5/0.15 each
CB             boost capacitor, cap_mim_m3_1             10 by 10
all others     the ten devices around CB                 1/0.15
=============  ========================================  ====================

Hand figures, with the kit's model values, which the sampler's tests
repeat:

- CB is 2 fF/um² on 10.15 um squared (the model grows each side by 0.15 um),
  206.0 fF.
- The switch's gate in its linear region is 8.33 fF/um² on 10 by 0.15 um plus
  0.245 fF/um of overlap on both sides of 10 um, 17.4 fF. CB is 11.8 times
  that, and the class refuses a boost capacitor below three times it.
- With about 6 fF more of small gates and junctions on GATE and B, Cp is
  about 23.4 fF and C / Cp about 8.8, so GATE rises by 0.90 VDD.

The ``ktc`` bench reads the boosted gates in the tracking state. Their rise
above the input is 0.881 to 0.910 of VDD over the five corners, which makes
C / Cp 7.4 to 10.1 (``boost_over_load``), against the 8.8 by hand. The on
resistance of MS, from the operating point of the same deck, is 73 ohm at
ss_cold, 82 ohm at tt and 126 ohm at ff_hot. It is highest at ff_hot because
the boost is least there (Cp grows) and the channel's mobility falls with
heat.

3. Capacitors and switches
==========================

C1 and C2 are four cap_mim_m3_1 units of 5 um each. A unit is 53.0 fF by the
model (2 fF/um² on 5.15 um squared), 6 % above the 50 fF of the
architecture (section 3.3, item 2) because of that growth. One side's
sampling capacitance is 424.4 fF. The switches are listed in the following
table.

==============  =====================================  =======================
Switch          Between                                NMOS, PMOS W/L (um)
==============  =====================================  =======================
summing (SS)    SUM and VCMI, on P1E                   2/0.15, 4 x 4/0.15
flip (SF)       OUT and C2's bottom plate, on P2       ``bootstrap_switch``
level (SU, SD)  C1's bottom plate and VREFP or VREFN,  2/0.15, 6/0.15
                on UP or DN
middle (SM)     VCM and C1's bottom plate, on MID      ``bootstrap_switch``
reset (SR)      OUTP and OUTN, on P1                   4/0.15, 4/0.15
==============  =====================================  =======================

Every switch to VCMI, VCM or VREFP is a transmission gate (design review
DR3 and DR14). The summing switch was sized at ss_cold. At VCMI = 1.2 V its
NMOS has 0.6 V of gate drive and is nearly off at ss_cold (743 Mohm in the
operating point of the ``ktc`` deck), so the PMOS carries it. Its on
resistance is 1.12 kohm at ss_cold, 537 ohm at tt and 344 ohm at ff_hot. The
tone's slope at its zero crossings, 2 pi 12.1 MHz times 0.356 V per side, is
27 V/us, which drives 11.5 uA through 424 fF, so the summing node lags VCMI by
13 mV at ss_cold, a lag that is linear in the input while the PMOS's gate
drive stays fixed. With a single 4/0.15 PMOS the ``sampler`` bench gave
30.1 dB of SFDR at ss_cold and 71.5 dB at ff_cold (2026-12-23, the first run
of the bench, with ngspice's trnoise source, section 4), because the summing
node then swung by tens of mV. Four
fingers gave the figures of section 5.

The flip, level and reset switches were sized at ss_cold too, from the
conductance of 1/0.15 um devices at ss, -40 C and 1.8 V (``make switches``,
2026-12-23), listed in the following table in uS per um of width.

========  ======  ======  ======  ======  ======  ======  ======  ======
Level V   0.5     0.7     0.8     0.9     1.0     1.1     1.2     1.3
========  ======  ======  ======  ======  ======  ======  ======  ======
NMOS      695     309     116     18.2    1.24    0.03    0       0
PMOS      0       0.01    0.07    0.59    4.66    23.7    58.7    96.6
========  ======  ======  ======  ======  ======  ======  ======  ======

A transmission gate conducts least near 1.0 V, about 6 uS per um of each
device, and the output and C2's bottom plate cross that level in every
full-scale conversion. The first stage runs had transmission gates of
4/0.15 um for the flip, 2/0.15 and 4/0.15 um for all three levels and
1/0.15 and 2/0.15 um for the reset. They gave a residue gain of 2.085 at
ss_cold against 1.998 to 2.000 at the other corners (``signoff sim
signoff/stage-sky130.toml gain settling supply table --schematic``,
2026-12-23): at the end of P2 C2's bottom plate still lay 12 mV below its
output, C1's 3.7 mV from VCM, and the outputs were not joined by the end of
P1. A flip gate inside the feedback needs its time constant with C2 well
below the loop's, about 3 kohm or less, which a transmission gate at 1.0 V
reaches only at about 53 um per device. The flip switch is therefore the
bootstrapped switch of the inputs, whose on resistance is 73 to 126 ohm and
flat over the swing (section 2). The middle level needs R C1 of about 0.5 ns
at VCM = 0.9 V, 0.42 mS, which 24 um of NMOS gives at 1.8 V (0.44 mS). On
1.62 V at ss and -40 C neither device of such a gate has the drive, and the
crossing runs gave a residue gain of 1.61 and 52.6 dB of SFDR there
(``signoff sim signoff/crossings-sky130.toml``, 2026-12-23), so the middle
level is bootstrapped too, with VCM on the switch's input side. UP and DN pass
1.3 V on side P and 0.5 V on side N or the reverse, where a 6 um PMOS (0.58
mS) or a 2 um NMOS (1.4 mS) carries them. The reset needs only to bring the
outputs together within P1 and is 4/0.15 um each. The charge of the flip and
level switches reaches bottom plates that are driven, and does not change
the summing node's charge.

4. Benches
==========

``sampler`` drives a -1 dBFS differential tone at 31/64 fs (12.109 MHz)
from ideal sources through 50 ohm per side, and the clock generator makes the
phases from a 25 MHz CLK. The kT/C noise of one side's sampling capacitance
is a source in series with each side's source: unit Gaussian values from a
fixed seed per side, a new one every 10 ns, linear between, scaled to
sqrt(kT/C) at the corner's temperature by a B source that reads ``temper``.
That is what ngspice's trnoise source gives, but trnoise gave other values
on every run of the same deck with ngspice 45 here, whatever seed was set
(``.option seed``, ``setseed`` and ``set rndseed`` in a ``.spiceinit`` were
tried, 2026-12-23), and two runs of the first version of this bench gave
80.1 and 80.7 dB at tt. The library therefore draws the values itself
(NumPy's default generator, seeds 1 and 2) and writes them into the deck as
a piecewise-linear source. The CLK edges lead the 10 ns grid by 0.3 ns,
because an edge on a grid point stopped the transient (time step too small),
and P1E then falls close to a grid point. In P2 C1 goes to VCM and C2
flips onto an ideal amplifier per side (5 mS limited to 1 mA, into 1 pF,
with the outputs' common mode held at VCM), which holds its summing node at
VCMI as the OTA does in the stage, so each output holds twice the sampled
input. The first version of the bench put both bottom plates on VCM in P2
and let the summing nodes hold the sample instead. They then rose to about
1.53 V, where the summing switch's PMOS, its gate at VDD, leaked at ff,
125 C and 1.62 V, and the held value drooped through P2 (59.6 dB at that
crossing, 2026-12-23), a state that the stage never reaches. The deck writes the differential
output, and the post command reads 64 held values, one per period, late
in P2 (1.7 ns before CLK rises) from the third period on, and gives ``sfdr_db`` by
``measure.fft``: the carrier over the largest other bin, DC left out,
rectangular window. A tone outside its bin, fewer than 16 samples, a run
that ends early or a value that is not a number fails.

``ktc`` runs a clocked transient of three periods that ends 1 ns before the
end of a tracking phase, reads the four boosted gates, holds them through
1e12 H at those values and runs ``.noise`` from 1 Hz to 1 THz of the held
charge: per side the mean of C1's and C2's bottom plates less the summing
node, differential. During the transient each hold's far end follows its
gate through a B source, so the hold carries nothing; an inductor opened by
a switch instead stopped the transient, because the switch's off resistance
in series with the inductor made a time constant of 1 ps. ``ratio`` is the
differential noise source of the transient benches, sqrt(2) times one side's
sqrt(kT/C), over the rms of ``.noise``. The post command checks the deck's
source against ``measure.ktc`` at the run's temperature within 1 % (a
doubled capacitance fails) and each held gate against its transient value
within 5 mV. The held gates are forced by the hold, so their difference,
0.01 mV or less, shows that the hold took the right nodes and values rather
than that a free node agreed.

4.1 CI form of the sampler bench
--------------------------------

Each held sample takes a period of its own, so the ``sampler`` bench runs
66 periods whatever its step. The time goes to the clock edges. About 100
time points fall in each 40 ns period of a run, on both kits, and three
quarters of them lie in the 4 ns after each CLK edge, while the clock
generator's chains switch and the switches and the ideal amplifier settle.
The held and tracking phases between need few points. The first form of the
deck limited every step to 0.1 ns, which made about 430 points a period.
The CI form lets ngspice choose its step from the truncation error up to
2 ns (``SAMPLE_TMAX``) and stops the run 1 ns after the last read, at 2649 ns
in place of 2700 ns. The 64 samples, the tone, the two periods before the
first sample, the noise source and ngspice's tolerances are those of the
first form.

The SFDR is set by the largest bin of the kT/C noise at its fixed seeds (bin
11 at tt on SKY130, 1.4 dB above the third harmonic in bin 29), so a change
of the sampled noise values moves it by tenths of a dB. The samples of the
same tt run read from the first or the second period on gave 81.54 and
81.44 dB against 81.60 dB. The two skipped periods, 3 % of the run, were
therefore kept. The tone was left at 31/64 fs, because the count of periods,
not the tone, sets the time.

The variants weighed at tt are listed in the following table, with the
accepted time points and the SFDR of each. They were run by hand with
``ngspice -b`` from the run folders of ``signoff sim`` with the former stop
time of 2700 ns (2026-12-24).

=======================  =============  =============  =============  ===============
Largest step, options    SKY130 points  SKY130 dB      SG13G2 points  SG13G2 dB
=======================  =============  =============  =============  ===============
0.1 ns (first form)      29264          81.600         29214          77.141
0.1 ns, reltol=1e-4      37943          81.647         37390          77.095
1 ns                     7810           81.675         7953           77.021
2 ns (CI form)           6817           81.667         6931           77.024
5 ns                     6359           80.469         not run        not run
2 ns, trtol=14           5630           81.592         6112           77.179
2 ns, reltol=2e-3        5637           81.582         6111           77.242
2 ns, chgtol=1e-13       4556           81.660         stopped        stopped
2 ns, method=gear        9554           81.618         not run        not run
=======================  =============  =============  =============  ===============

Both the first form and the CI form lie within 0.07 dB of the run at
reltol=1e-4. Apart from the carrier, the CI form's samples at tt differ from
that run's by at most 3.8 uV in any bin on SKY130 and 4.3 uV on SG13G2, against
about 120 uV for the largest spur on both kits. A 5 ns step moved the figure
by 1.1 dB. The looser tolerances cut the points by 17 to 33 % on SKY130 and
kept its figure, but on SG13G2 trtol=14 and reltol=2e-3 moved the samples by
up to 16 uV in a bin, and chgtol=1e-13 stopped the transient at 690 ns (time
step too small). The tolerances were therefore left at ngspice's defaults on
both kits. Gear integration took more points than the trapezoidal rule.

The two forms were compared at the five corners of both kits by ``signoff
sim build/scratch/smpold-KIT.toml sampler --schematic --corner CORNER -j 1``
(a copy of the stage configuration whose ``sampler`` deck is the first form)
and the same command on ``build/scratch/smpbench-KIT.toml`` with the CI
form, one run at a time on one core (``taskset -c``, 2026-12-24). ngspice 45
gives only wall time in its own log, so the CPU time, user and system, is
that of the command from ``/usr/bin/time``. The figures are listed in the
following table.

=======  =======  ============  ============  ==========  ===========  ===========
Kit      Corner   First form    CI form       Difference  First form   CI form
                  sfdr_db       sfdr_db       dB          CPU s        CPU s
=======  =======  ============  ============  ==========  ===========  ===========
SKY130   tt       81.600        81.667        +0.067      36.6         9.9
SKY130   ss_cold  83.019        83.018        -0.001      33.2         11.3
SKY130   ss_hot   80.391        80.448        +0.057      34.2         10.8
SKY130   ff_cold  82.730        82.635        -0.095      32.2         13.8
SKY130   ff_hot   80.312        80.290        -0.022      28.1         10.2
SG13G2   tt       77.141        77.024        -0.117      74.9         24.2
SG13G2   ss_cold  78.219        78.422        +0.203      65.2         25.4
SG13G2   ss_hot   75.976        75.783        -0.193      68.0         26.2
SG13G2   ff_cold  78.225        78.427        +0.202      67.8         31.7
SG13G2   ff_hot   75.924        75.944        +0.020      60.4         27.5
=======  =======  ============  ============  ==========  ===========  ===========

The run takes 11.2 s on SKY130 and 27.0 s on SG13G2 on average, against
32.9 s and 67.2 s for the first form in the same runs. Other simulations
shared the machine, and a repeat of the SKY130 tt run of the CI form took
19.1 s, so the times are a guide. At tt and at ff_hot, the corner of least
SFDR in the first form on both kits, the figures agree within 0.12 dB. Three
SG13G2 corners move by 0.2 dB. Runs at reltol=1e-4 and 0.1 ns gave 78.204 dB
at ss_cold and 75.946 dB at ss_hot, within 0.03 dB of the first form and
0.22 dB of the CI form. At those corners the CI form's samples carry up to
12 uV of numerical error in a bin, against 5 uV for the first form. The
error arises where the steps lie below 0.5 ns, since a 0.5 ns limit gave the
same figures. trtol=3.5 brought it to 2 uV at ss_cold for 30 % more Newton
iterations. It was not taken, because every figure stays within 0.3 dB of
the first form and 15 dB above the row's limit.

With the extracted clock generator and bootstrapped switches of SKY130 in
place of their schematics (the sampler's own wiring is not drawn yet), the
CI form's tt run took 2 % more Newton iterations than on the schematic and
gave 81.558 dB, against 81.564 dB of the first form on the same netlists.
That run's netlists came from ``signoff sim
build/scratch/smpbench-sky130.toml sampler --corner tt`` and ``signoff run
build/scratch/smppex-sky130.toml --only pex`` (the switch alone), and the
deck was run by hand with ``ngspice -b`` (2026-12-24). ``signoff run`` on
copies of both stage configurations with ``--only spec -j 2``, whose SKY130
runs take the extracted clock generator, met ``sampler_sfdr`` on the
schematic with 80.24 to 82.92 dB on SKY130 and 75.78 to 78.43 dB on SG13G2
over the five corners (2026-12-24).

5. Results
==========

The figures come from ``signoff run signoff/stage-sky130.toml`` (2026-12-23,
ngspice 45) with the bootstrapped flip and middle-level switches and the
first form of the bench of section 4 (section 4.1), and are listed in the
following table. The first
version, with transmission gates for those switches and the sample held on
the summing nodes, gave 76.0 to 82.4 dB and 1.002 to 1.191.

=========  ========  =======  =========  ==========  ============  =================
Corner     sfdr_db   ratio    ktc_uv     noise_uv    boost_share   boost_over_load
=========  ========  =======  =========  ==========  ============  =================
tt         81.6      1.092    139.8      127.9       0.896         8.66
ss_cold    83.0      1.191    123.2      103.4       0.910         10.09
ss_hot     80.4      1.166    161.0      138.1       0.908         9.85
ff_cold    82.7      1.020    123.2      120.7       0.885         7.66
ff_hot     80.3      1.002    161.0      160.6       0.881         7.44
=========  ========  =======  =========  ==========  ============  =================

``sampler_sfdr`` (at least 60 dB) is met at every corner with 20 dB to spare,
above the 70 dB aimed at so that extraction has room. ``ktc_noise`` (0.8 to
1.25) is met at every corner. Its margin is least at ss_cold, 1.191 against
1.25: the summing PMOS gives most of the noise there (70 uV of 103 uV per
side in a breakdown of the ss_cold ``.noise`` by device, 2026-12-23), and
the kit's channel noise in the linear region is below 4kT gds, more so at
the slow corners. A larger summing PMOS would bring the ratio towards 1 by
giving the 50 ohm sources a larger share, at the cost of more capacitance on
the summing node. Section 6.4 gives both rows after extraction.

6. Layout (SKY130)
==================

6.1 Floorplan
-------------

``Sampler.layout()`` draws the sampler in 124.5 by 141.6 um (17,619 um2,
``signoff run signoff/stage-sky130.toml``, 2026-12-24), with the
``caparray`` and eight ``bootstrap_switch`` instances placed. Side N lies
above the horizontal axis and side P is its mirror image, so that each half
faces the OTA half that takes its summing node (the OTA's upper half takes
SUMN on its VINP). From the left edge each half holds:

- a channel of 18 met3 tracks (VSS, VDD, the twelve clocks and controls,
  VCM, VCMI, VREFP, VREFN), shared by both halves and carrying their pins;
- the VIN track and the two input switches, C1's outermost and C2's below
  it, with a room of 24 by 52 um on the axis between the halves' switches
  for the sub-ADC (``subadc_room``, an estimate until the sub-ADC is drawn);
- the array, whose bottom plates leave at its left edge on met3 risers to
  the input switches and at its right edge on met2, and whose summing node
  leaves its right edge on met4;
- channel A (C1's and C2's bottom plates, P2, P2B, MID, MIDB, VDD, VSS), the
  flip switch and the middle-level switch, stacked above the summing line
  and turned so that their outputs face channel A and their inputs
  channel B;
- channel B and one NMOS and one PMOS bank holding the summing switch (to
  VCMI) and the two level switches (to VREFP and VREFN), the summing rows
  nearest the summing line.

Each half's clocks and references come from the left channel along the
half's outer edge on met2 lines, so side N's clock lines run up the left
edge and along the top. A switch's clock pins reach their tracks over its
top edge. Each summing node runs straight from the array to the right edge
on met4 (40.9 um). Under it a met3 VSS shield spans channels A and B, and a
met4 VSS strip on the shield lies between the summing line and the flip
switch. The reset switch sits on the axis between the two summing lines,
its NMOS above and its PMOS below with their gate buses towards the axis,
and each half feeds it the half's output, P1 and P1B on met2 lines that
turn under the shield. The whole block sits in a P+ ring.

The plot below is drawn by ``make plots`` from the built GDS
(``nonoverlap-forge plot``, KLayout, 2026-12-24).

.. figure:: images/sampler.png

   Sampler, side N above the axis, the sub-ADC's room on the left.

The drawing changed three sizes of the schematic on SKY130, with the same
widths: the level switches' PMOS is two fingers of 3 um, and the reset
switch two fingers of 2 um for each device, so that it fits between the
summing lines. The sampler's schematic now places the array as an instance
(``caparray``, dummies included) in place of its own MIM devices.

6.2 Summing nodes and couplings
-------------------------------

``nonoverlap-forge symmetry sampler`` reads the coupling parts of both halves
from the extracted netlist (Magic, C only). On the sampler alone
(``signoff extract``, 2026-12-24) it gave the figures of the following
table, in fF. Couplings below 0.0005 fF are listed as 0.

=================================  ========  ========  ==========
Part                               side N    side P    budget
=================================  ========  ========  ==========
summing node to own output         0.024     0.025     0.25
summing node to other output       0.014     0.015
summing node to C1, C2             217.414   217.414
                                   217.391   217.391
to P1, P1B                         0.016     0.012
                                   0.034     0.039
to P1E, P1EB (own switch's gates)  0.073     0.073
                                   0.237     0.237
to UP, DN                          0.011     0.011
                                   0.026     0.026
to P2, P2B, MID, MIDB, UPB, DNB    0         0
to boosted nodes of flip and MID   0         0
to the other half's nets           0         0
clocks together                    0.398     0.398     0.1
clocks without P1E, P1EB           0.088     0.088     0.1
input to VSS                       3.492     3.492
input to C1's, C2's bottom plate   2.165     2.165
                                   2.167     2.167
input to P1, P1B                   0.119     0.119
                                   0.637     0.637
=================================  ========  ========  ==========

The largest difference between the halves is 0.0048 fF, in P1 and P1B,
against the project's row ``sampler_balance`` (at most 0.05 fF). The reset
switch is the one part drawn once on the axis rather than mirrored. Each
summing node carries 449.2 fF, 14.4 fF of it besides C1 and C2, 11.5 fF to
VSS. The coupling to the clocks together is 0.398 fF against the plan's 0.1
fF, 0.31 fF of it to the summing switch's own P1E and P1EB buses beside its
summing buses in the bank, whose 0.163 fF difference moves the same charge
on both halves. Without those two the clocks couple 0.088 fF. Whether a
switch's own gate buses belong in the budget is listed in the design review
(R9-3).

The output and both P1 phases of each half pass under the summing line on
their way to the reset switch, where the plan's rule lets no clock or output
line cross it. Without the shield the summing node coupled 0.060 fF to its
own output (a first drawing, 2026-12-24), and with it 0.024 fF. In an
earlier drawing the flip switch's boost capacitor top plate, which follows
the output through P2, coupled 0.18 fF to the summing node across 1.8 um,
which the met4 strip brought below 0.0005 fF (design review R9-6).

One figure was compared with a hand calculation. The shield under 17.37 um
of the 0.6 um summing line adds, by the kit's Magic coefficients, 84.03
aF/um2 of area and 70.52 aF/um of fringe on each edge against 8.42 aF/um2
and 36.68 aF/um to the substrate without it: 1.97 fF. The extraction of the
same drawing with and without the shield gave 2.57 fF more from SUMN to VSS
(an earlier drawing with the shield 0.6 um beyond the line, before the
strip and the sub-ADC's room, 2026-12-24). The rest is the fringe of the
lines under the shield, whose couplings to the summing node the shield took
over (OUTN 0.060 to 0.032 fF, P1 0.043 to 0.024 fF).

6.3 Faults
----------

``faults/bootstrap_cap_open.patch`` leaves out the met4 from the boost
capacitor's top plate to B's island in ``bootstrap_switch``, so the top
plate floats. ``signoff run signoff/stage-sky130.toml`` (2026-12-24) caught
it both ways: ``bootstrap_cap_open_lvs`` by LVS of the sampler (and of the
switch), and ``bootstrap_cap_open_sfdr`` by ``sampler_sfdr``, 5.8 to 42.7 dB
at the five corners against 60 dB.

6.4 Extracted against schematic
-------------------------------

Both rows were run with the bench's CI form (section 4.1) on the extracted
sampler, clock generator included, by ``signoff sim build/scratch/NAME.toml
BENCH -j 1``, and on the schematic with ``--schematic``, each on one core
(copies of the stage configuration, 2026-12-24, ngspice 45). The schematic
carries the drawn finger counts of section 6.1. They are listed in the
following table.

=========  ===========  ===========  ==========  ==========  ============  ============
Corner     sfdr_db sch  sfdr_db ext  ratio sch   ratio ext   noise_uv sch  noise_uv ext
=========  ===========  ===========  ==========  ==========  ============  ============
tt         81.65        81.47        1.092       1.122       128.0         124.6
ss_cold    82.91        82.93        1.191       1.219       103.4         101.1
ss_hot     80.39        80.58        1.166       1.195       138.1         134.7
ff_cold    82.58        82.53        1.020       1.052       120.7         117.1
ff_hot     80.36        80.20        1.002       1.036       160.6         155.3
=========  ===========  ===========  ==========  ==========  ============  ============

``sampler_sfdr`` is met at every corner after extraction, 80.2 to 82.9 dB,
within 0.2 dB of the schematic. ``ktc_noise`` is met at every corner, 1.04 to
1.22 against 0.8 to 1.25. Extraction lowers the held noise by 2 to 3 %, as
the summing node's 14.4 fF of wiring adds to the 424 fF that the kT/C
source is sized from, and so raises the ratio by 0.03. The least margin is
at ss_cold, 1.219 against 1.25. The boosted gates rise 0.86 to 0.89 of VDD
above the input after extraction against 0.88 to 0.91 on the schematic, as
the switch's wiring loads the boost capacitor. Each held gate matched its
transient value within 0.01 mV.

7. Limits of this note
======================

The ``clockgen`` bench drives this sampler's switch gates (clock generator
datasheet, section 5.1). In the stage the clock generator drives the real gates,
and the stage benches (stage datasheet) cover them. The
SG13G2 sampler is written from the same classes at SKY130's sizes; its
``sampler`` and ``ktc`` figures at the five corners are in the SG13G2 design
note, section 2. The capacitors are nominal: the kit's corner files shift the
MIM density, which the noise source's size does not follow.

The layout's figures are from a C-only extraction of the sampler alone. The
summing nodes run on into the OTA and the outputs come back from its right
edge, so the couplings of section 6.2 are the sampler's share, and the
stage's own table is still to come with its layout. The sub-ADC's room is
an estimate. The reset switch's shielded crossings and the clock budget's
reading are open in the design review (R9-2, R9-3). The SG13G2 sampler is
not drawn. No extraction with resistance was run on the sampler.
