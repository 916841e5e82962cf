.. ----------------------------------------------------------------------------
.. subadc.rst : comparator, sub-ADC and DAC design note, SKY130
.. ----------------------------------------------------------------------------

=========================
Comparators, sub-ADC, DAC
=========================

``subadc`` decides the stage's code from its input: two clocked comparators,
each behind C onto 3C networks that shift its inputs so that it flips at
+Vref/4 (HI) or -Vref/4 (LO) (first reference, section 3, equations 4 to 8).
``dac`` turns the two decisions and P2 into the controls of the sampler's
level switches and the code D1 D0 (first reference, section 4, table 1).
``comparator`` is the StrongARM latch with its output latch. This note covers
the SKY130 schematic, the DAC's layout (section 4.2) and the sub-ADC's
layout (section 5). The comparator's layout is described in the primitives
datasheet.

1. Pins
=======

The pins of ``comparator`` are listed in the following table.

=========  =========  ====================================================
Pin        Direction  Function
=========  =========  ====================================================
INP, INN   in         inputs; OUTP goes high when INP is higher
CK         in         low resets the latch, the rise decides (P1EB)
EN         in         the tail, on before CK rises (TRK of the sub-ADC)
OUTP       out        the decision, held from the rise of CK to the next
OUTN       out        its complement
VDD, VSS   supply
=========  =========  ====================================================

The pins of ``subadc`` are VINP, VINN (the stage input), VREFP, VREFN, VCMI,
P1EB and P2 (from the clock generator), HI, HIB, LO and LOB (the decisions
and complements), VDD and VSS. The pins of ``dac`` are HI, HIB, LO, LOB and
P2B in, UP, UPB, MID, MIDB, DN and DNB (the sampler's level controls), D1
and D0 out, and VDD and VSS.

2. Thresholds
=============

While P2 is high, after two slow inverters (REF), each side's C has its
bottom plate on a reference, its 3C on VCMI, and the comparator input X on
VCMI. Otherwise (TRK) both bottom plates follow the side's input, so X
follows VIN - (VREF + 3 VCMI) / 4 + VCMI, about 0.98 V in common mode by hand. VCMI
is common to both sides and leaves the difference as with VCM. The
comparator of HI takes VREFP on side P
and VREFN on side N and sees the differential input less Vref/4; that of LO
takes them the other way round and sees the input plus Vref/4. The
comparator's input capacitance Cp at X divides the signal and the shift by
4C / (4C + Cp) alike, so the threshold stays Vref/4 = 200 mV by hand, and
Cp only scales the comparator's own offset by (4C + Cp) / 4C (design review
DR5).

The input switches stay on until P2 rises, not only through P1: P1 falls
about 0.1 ns after the decision starts, and its switches' charge reached X
while the comparators regenerated. REF closes after the input switches have
opened and opens before they close again, because TRK is the NOR of P2 and
REF after two more inverters.

X and 3C were first reset to VCM. At ss, -40 C and 1.62 V neither device of
those 1/0.15 and 2/0.15 um gates conducts at 0.9 V, the reset was left 16
to 30 mV short, and a threshold moved by 100 to 200 mV with the input of the
conversion before (a fresh review of the stage's switch changes, design
review R6-1). At VCMI = 1.2 V the PMOS has 1.2 V of drive whatever the
supply. The ``comparator`` bench now converts a previous input beyond the
threshold before every level it tests. The comparators latch two inverters
after P1EB rises, so that their kick reaches the stage input after the
sampler's summing switch has opened (R6-3).

3. Comparator
=============

While CK is low, PMOS resets hold the latch outputs ON and OP and the input
pair's drains at VDD. EN turns the tail on some 20 ns before CK rises, so the
pair carries its current through the resets and has its channels when the
latch is released. When CK rises, the drain of the side with the higher
input falls first, the cross-coupled inverters regenerate, and ON (INP
higher) or OP falls. Each drives a NOR gate with CK inverted into a NOR
set-reset latch, which holds the decision through P2 and the next reset.
The resets cannot hold ON and OP at VDD against the tail during tracking,
and the lower of the two fell to 0.2 to 0.45 V, below the gates' threshold,
so that with plain inverters there the decisions and the code toggled in P1
(R6-2). The gate takes them only while CK is high. The sizes are listed in
the following table.

=================  ===========================  ==================
Device             Use                          W/L (um)
=================  ===========================  ==================
M1, M2             input pair, two fingers      2/0.3 each
MT                 tail, on EN                  2/0.15
M3, M4 and M5, M6  cross-coupled NMOS and PMOS  1/0.15, two fingers
MR                 resets of ON, OP and drains  0.84/0.15
latch              inverter and NOR2            as the clock's gates
=================  ===========================  ==================

Three versions came before this one, each run with
``signoff sim signoff/stage-sky130.toml comparator --schematic`` on
2026-12-23:

- A NAND set-reset latch on ON and OP, and a tail of two 2/0.15 um fingers
  on CK: the thresholds came out at +39.7 and -29 mV from ideal at tt. The
  charge-sharing nodes X float, tied to the input only through the input
  switches; the tail turning on with CK kicked both X nodes down by about
  180 mV, the input whose device formed its channel first by more. A NAND
  on ON and OP loads them by the state it holds, which made the two errors
  differ.
- With a NOR latch behind inverters and a 0.5 um tail, the errors were
  +/-10 mV at tt but +/-59 mV at ss_cold: the input switches, near both
  thresholds at mid-rail when cold, have a few kohm that differ between the
  two sides' levels, and turn the common kick into a differential one. The
  same search with ideal 100 ohm switches gave +/-2 mV at ss_cold, and input
  switches of 16/0.15 and 48/0.15 um still gave 19.6 mV.
- With the tail on EN, the kick comes with the start of tracking and settles
  long before the decision. That is this version.

The tail on EN draws current through the resets during tracking, about half
of each period: 0.27 to 0.47 mA for the sub-ADC while tracking and 0.12 to
0.25 mA on average (R6-2), which the ``supply`` bench of the stage counts.

By hand the input device's gate in its linear region is 8.33 fF/um² on 4 by
0.3 um and 0.245 fF/um of overlap on both sides of 4 um, 12.0 fF. 4C must
be at least 5.7 times that, 68.2 fF, so the unit is the least side that
reaches it in steps of 0.1 um, 2.8 um: 17.4 fF by the model, 4C = 69.6 fF.

4. DAC
======

4.1 Circuit
-----------

HI gives code 10 and UP (C1 of side P to VREFP), HI low with LO code 01 and
MID (VCM), and neither code 00 and DN. UP, MID and DN are each a NOR of P2B
with the inverted decision, so they are on only in P2, and each drives a
pair of 2/0.15 and 4/0.15 um inverters for its control and complement. DN
also needs HI low, so that the pair that no input gives (HI without LO)
turns on UP alone and never two levels at once. D1 follows HI and D0 the
middle decision, and both are valid through P2.

4.2 Layout
----------

The cell measures 24.10 by 10.78 um (259.7 um², ring and implant included).
It is drawn as the clock generator is. The 16 gates are placed as instances
of the schematic's own ``inv``, ``nor2`` and ``inv_dac`` cells in one row on
common VSS rails, in two groups from left to right:

- the decoding gates NM, NL, ID1A, IM, IL, NUP, NDN and NMID;
- the drivers, IUPA and IUPB, IMIDA and IMIDB, IDNA and IDNB, then ID1B and
  ID0B.

The drivers are taller than the decoding gates, so their VDD rail lies
higher. The groups are 1 um apart, and in the gap a met1 strap joins the two
VDD rails, an nwell joins the two wells, and a via stack takes VDD to its
track. Every gate pin that has a load inside the cell reaches its net's met3
track over the row by a met2 drop. Six tracks carry the signal nets, nets
sharing a track where their spans leave room, and a seventh on top carries
VDD over the whole row. NDN is placed before NMID because in the schematic's
order the three levels' NOR outputs and the inputs needed a seventh signal
track. UP, MID, DN, D1 and D0 have no load inside the cell and leave by met2
straight from their drivers, without a track. A P+ ring drawn with the cell
encloses the whole block and is joined to the VSS rails along the bottom.

The pins of the layout are listed in the following table.

==============================  =====  ===========================================
Pin                             Layer  Place
==============================  =====  ===========================================
HI, HIB, LO, LOB, P2B           met3   left edge, each on its track
UPB, UP, MIDB, MID, DNB, DN     met2   top edge, in this order from the left
D1, D0                          met2   bottom edge, from the last two drivers
VDD                             met3   top track, over the whole row
VSS                             met2   over the rails, 0.4 um short of D1's drop
==============================  =====  ===========================================

The plot below is drawn by ``make plots`` from the built GDS
(``nonoverlap-forge plot``, KLayout 0.30.12, 2026-12-24).

.. figure:: images/dac.png

   DAC, the inputs on the left, the level controls on the top edge and D1,
   D0 on the bottom edge at the right.

4.3 Sign-off of the cell
------------------------

The cell alone was run through ``signoff run build/scratch/daclay.toml
--only drc,lvs,pex,lef -v -j 2`` (a copy of the stage configuration holding
only ``dac``, 2026-12-24). DRC, LVS (42 devices and 15 ports), PEX (61.9 fF
of wiring, no resistors) and LEF (15 pins) passed.
``nonoverlap-forge rings --pdk sky130 --gds build/sky130/gds`` finds the
guard ring closed around every device, with 194 licons. The full stage
configuration was not run.

The extracted wiring of the nets that leave or enter the cell is listed in
the following table, in fF. VDD and VSS carry 25.7 and 24.3 fF, and the
inner net with the most is MDB (7.0 fF), which spans the row from IM to ID0B.

=========  ======  =========  ======
Net        fF      Net        fF
=========  ======  =========  ======
HI         4.19    UP         2.16
HIB        3.41    UPB        3.14
LO         1.82    MID        2.02
LOB        1.28    MIDB       2.93
P2B        6.86    DN         1.94
D1         1.75    DNB        2.85
D0         1.61
=========  ======  =========  ======

4.4 Extracted against schematic
-------------------------------

``dac_levels`` was run with the ``dac`` bench of section 6 on a copy of the
stage configuration that holds ``clockgen`` and ``dac`` (2026-12-24, ngspice
45), on the extracted netlists by ``signoff sim build/scratch/dacsim.toml dac
-j 1`` and on the schematics with ``--schematic``, each on one core
(``taskset -c 2``). Both gave no wrong level or code at any of the five
corners, and every output read lay within 0.3 mV of its rail in both.

The bench reads the levels in the middle of each phase, so it cannot see the
wiring. The delays from P2B crossing VDD/2 to the last of the six controls
crossing VDD/2 were therefore read once by hand, with ``meas`` lines added
to copies of the same runs' decks and run with ngspice. They are listed in
the following table, in ns, for the first P2 of each level (on) and its end
(off).

=========  ==========  ==========  ===========  ===========
Corner     on, sch.    on, ext.    off, sch.    off, ext.
=========  ==========  ==========  ===========  ===========
tt         0.207       0.279       0.197        0.272
ss_cold    0.244       0.336       0.235        0.313
ss_hot     0.238       0.316       0.263        0.352
ff_cold    0.191       0.245       0.154        0.209
ff_hot     0.176       0.236       0.181        0.233
=========  ==========  ==========  ===========  ===========

The extracted DAC is 0.05 to 0.09 ns slower, 1.3 to 1.4 times. On the
extracted netlist DN is the slowest control at every corner. Its NOR output
runs from NDN past NMID and the gap to IDNA and carries 4.9 fF of wiring,
against 4.4 fF for MID's and 3.3 fF for UP's. The settling budget allows
about 0.5 ns for the flip and DAC switching (architecture, section 3.3,
item 4), and the slowest extracted control turns on 0.34 ns after P2B, at
ss_cold. P2B itself came 0.7 to 1.0 ns later in the extracted runs (1.77 to
2.60 ns after CLK falls, against 1.07 to 1.62 ns), because the clock
generator is extracted there too.

5. Sub-ADC layout
=================

5.1 Floorplan
-------------

``SubAdc.layout()`` draws the sub-ADC in 58.64 by 62.69 um (3676 um²,
``signoff run build/scratch/x.toml --only drc,lvs,pex,lef``, 2026-12-24), with
both comparators and the eight gates of its logic placed as instances. The
HI half lies above the horizontal axis and the LO half is its mirror image
with sides P and N exchanged. Each half calls the side that takes VREFP on
its C side a (P in HI, N in LO) and the other side b, so that each reference
and each side's input lie at the same place in both halves. From the left
edge the block holds:

- a channel of 13 met3 tracks (VIN of each side, VSS, VDD, VREFP, VREFN, VCMI,
  P2, P1EB, TRK, TRKB, REF, REFB), shared by both halves and carrying the pins;
- a column with the logic on the axis, the REF path above it and the TRK and
  LAT paths mirrored below, and each half's NMOS bank (five rows) and PMOS
  bank (two rows) beyond it, each bank in its own ring;
- a channel of nine met3 tracks of the half's own nets, the C and 3C bottom
  plates of both sides and the two top plates, each top plate between VSS
  tracks;
- the threshold array on the axis, four columns by eleven rows of 2.8 um
  units;
- the two comparators, HI above the axis as drawn and LO below it turned by
  180 degrees, their lower edges 50 nm from the axis and their rings'
  implants joined across it;
- a channel of three met3 tracks (VDD, TRK, LAT), which the comparators'
  supplies, enables and clocks reach along the axis.

The whole block sits in a P+ ring tied to VSS at its left corners, to which
the dummy frame and both comparators' rings are joined. The decisions leave
over the comparators' outer edges on met4 to pieces of the left channel's
tracks at the top and bottom edges. VINN crosses the axis on met4 and VINP on
met2, so that each half's side a and side b tracks carry the input of that
side.

The array holds 16 active units in the middle two columns of the four rows
next to the axis on each side, and 28 dummies around them (the end columns,
the row on the axis and the outermost rows), every dummy's top plate tied to
its bottom plate and every bottom plate to one VSS frame in met3. The active
units of a half are placed as listed in the following table, rows counted
from the axis out. Both networks have their centroid at the middle of the
half, each side's C unit lies next to it, and the half turned by 180 degrees
about its middle maps side a onto side b.

=====  ============  ============
Row    column 1      column 2
=====  ============  ============
1      b, 3C         a, 3C
2      a, C          b, 3C
3      a, 3C         b, C
4      b, 3C         a, 3C
=====  ============  ============

Each unit's top plate is strapped in met4 and joins a met4 line in the gap
next to its row, above the unit for side a and below it for side b. The
three inner gaps of a half each hold a line of side a, a VSS line and a line
of side b. The lines run left over the dummy column to the half's own
channel, and side a's line of the second gap and side b's line of the first
land on the comparator's inputs, both running on to its far input so that
the two are equally long. Each bottom plate leaves its unit by a met3 tab
and a via stack to a met1 track under its row, and by a met4 jumper from
the array's left edge to its own track.

In each half's NMOS bank the X reset switch of each side has a row of its
own at the foot of the bank, X at the row's right end, followed by the two
sides' input rows and the shared 3C reset row. The first drawing placed
both X resets in one row of two fingers sharing VCMI. X of side a then ran
across that row over its REF gate, and X of side b beside the TRK gates of
the input row below it. The top plates coupled 0.102 fF (side a) and
0.015 fF (side b) to REF and 0.101 and 0.183 fF to TRK, and the thresholds
came out at +6.3 and -5.6 mV at tt and the mean +/- 3 sigma of HI at -32.1
to 48.3 mV (``signoff sim build/scratch/sim.toml comparator -j 1`` on the
extracted netlists, 2026-12-24). With
the rows of their own the REF couplings are 0.024 and 0.026 fF and the TRK
couplings 0.094 and 0.113 fF.

The plot below is drawn from the built GDS by ``nonoverlap-forge plot``,
as ``make plots`` draws it (KLayout 0.30.12, 2026-12-24).

.. figure:: images/subadc.png

   Sub-ADC, HI above the axis, the pins on the left edge, the array in the
   middle and the comparators on the right.

The sampler reserves a room of 24 by 52 um on its axis for the sub-ADC
(sampler datasheet, section 6.1), which the drawn block exceeds by 34.6 um
in width and 10.7 um in height. The room is to be renewed in the stage's
floorplan.

5.2 Threshold networks
----------------------

``nonoverlap-forge caps subadc --pdk sky130 --netlist
build/extracted/subadc.spice`` reads each network's C and 3C from the
extracted netlist (``signoff extract build/scratch/x.toml subadc``, Magic, C
only, 2026-12-24). A capacitor is its MIM devices by the kit's model and the
wiring between the same two nets. The figures are listed in the following
table. LO mirrors HI, so its side N equals HI's side P and its side P HI's
side N to the last digit printed.

===============  ==========  ==========  ==========  ==========
Figure           HI, P (a)   HI, N (b)   LO, N (a)   LO, P (b)
===============  ==========  ==========  ==========  ==========
C (fF)           18.412      18.352      18.412      18.352
3C (fF)          55.441      55.247      55.441      55.247
3C / C           3.0112      3.0104      3.0112      3.0104
X wiring (fF)    23.918      24.627      23.874      24.688
===============  ==========  ==========  ==========  ==========

The ratios lie 0.37 % above the drawn 3 (``ratio_error_pct``). By hand a unit
of 2.8 um is 7.84 um² at the kit's 2 fF/um², 15.68 fF. The kit's model
grows each side by 0.15 um, 2.95 um squared, 17.41 fF. The extracted C is
17.0 to 17.4 % above the hand figure (``hand_error_pct``) and 5.4 to 5.8 %
above the model, the rest being the top plate's wiring over its own bottom
plate's tab and track, 1.0 fF for C and 3.0 to 3.2 fF for 3C. From the
extracted shares C / (C + 3C) and the references (VREFP 1.3 V, VREFN 0.5 V,
VCMI 1.2 V) the thresholds are +/-199.48 mV, against 200 mV by hand.

5.3 Top plates
--------------

The wiring of each top plate X to the other nets is listed in the following
table, in fF, from the same extraction. The comparator's own nodes are the
drains and tail of its input pair, which its own layout gives (3.6 fF on
INP in the comparator alone).

=============================  ========  ========  ========  ========
Part                           XHP (a)   XHN (b)   XLN (a)   XLP (b)
=============================  ========  ========  ========  ========
VSS                            17.992    18.334    17.899    18.426
own 3C bottom plate            3.226     3.032     3.226     3.032
own C bottom plate             1.007     0.947     1.007     0.947
other side's X                 2.683     2.683     2.685     2.685
comparator's own nodes         1.329     1.277     1.366     1.241
other side's 3C bottom plate   0.691     0.858     0.691     0.858
other side's C bottom plate    0.288     0.308     0.288     0.308
VDD                            0.397     0.384     0.390     0.352
VCMI                           0.218     0.218     0.218     0.218
TRK                            0.094     0.113     0.101     0.145
REF, REFB, TRKB, LAT           0.052     0.074     0.063     0.078
decisions                      0.166     0.021     0.166     0.021
other half's X                 0.005     0.337     0.004     0.337
total                          28.151    28.606    28.106    28.667
=============================  ========  ========  ========  ========

Besides its own C and 3C each top plate carries 23.9 to 24.7 fF, side b
0.71 fF (HI) and 0.81 fF (LO) more than side a (``x_mismatch_ff``). The two
halves' side b couple 0.337 fF to each other, their lines of the first gap
being the top-plate lines nearest the axis, 4.8 um apart across it. HIB (in
LO, LO) couples 0.166 fF to side a.
A decision moves only after the comparator has decided. The wiring is twice
the comparator's input capacitance of 12.0 fF (section 3), so that Cp rises
from about 12 fF on the schematic to about 36 fF. The comparator's offset
reaches the input scaled by (4C + Cp) / 4C (section 2), 1.49 with the
extracted 4C of 73.8 fF against 1.17 on the schematic.

The inputs carry 21.28 fF (VINP) and 21.20 fF (VINN) of wiring in the same
extraction, 4.69 fF of it between them, and differ by 0.08 fF, most of it to
VSS (6.49 against 6.38 fF). Their crossing of the axis, VINP on met2 and
VINN on met4, is the one place where the drawing does not mirror them.

5.4 Sign-off of the cell
------------------------

The cell alone was run through ``signoff run build/scratch/x.toml --only
drc,lvs,pex,lef -v -j 3`` (a copy of the stage configuration holding only
``subadc`` and the size set, 2026-12-24). DRC, LVS (136 devices and 13
ports), PEX (456.2 fF of wiring, no resistors) and LEF (13 pins, 58.64 by
62.69 um) passed. ``nonoverlap-forge rings --pdk sky130 --gds
build/sky130/gds`` finds the guard ring closed around every device, with 704
licons, and a dummy ring of 28 units around the 16 active ones. The pins of
the layout are listed in the following table.

==============================  =====  ==============================================
Pin                             Layer  Place
==============================  =====  ==============================================
VINN, VINP                      met3   first track, upper and lower half
VSS, VDD, VREFP, VREFN, VCMI    met3   their tracks, over both halves
P2, P1EB                        met3   their tracks, beside the axis
HIB, HI                         met3   P2's and P1EB's columns at the top edge
LO, LOB                         met3   P2's and P1EB's columns at the bottom edge
==============================  =====  ==============================================

5.5 Extracted against schematic
-------------------------------

The comparator and kickback benches were run on the extracted sub-ADC and
clock generator by ``signoff sim build/scratch/sim.toml BENCH -j 1`` and on
their schematics with ``--schematic``, each on one core (``taskset -c``,
copies of the stage configuration, 2026-12-24, ngspice 45). The comparator
bench is the one of section 6 (a search of 48 conversions a run). The
figures are listed in the following table, in mV.

=========  ==========  ==========  ==========  ==========  ==========  ==========
Corner     err_hi sch  err_hi ext  err_lo sch  err_lo ext  kick sch    kick ext
=========  ==========  ==========  ==========  ==========  ==========  ==========
tt         1.86        -0.10       -1.86       -0.10       2.23        1.46
ss_cold    1.86        -0.29       -1.86       0.10        1.80        0.71
ss_hot     0.68        -0.49       -0.68       0.29        1.84        0.81
ff_cold    2.25        -0.29       -2.25       -0.29       3.04        1.95
ff_hot     1.47        1.27        -1.47       1.07        2.96        1.93
=========  ==========  ==========  ==========  ==========  ==========  ==========

``threshold_hi`` and ``threshold_lo`` are met at every corner after
extraction, -0.49 to 1.27 mV and -0.29 to 1.07 mV against +/-50 mV. The
layout moves the thresholds inward by 0.2 to 2.5 mV against the schematic's
of the same day. ``kickback`` (a stretch row, at most 12.5 mV) is met at
0.71 to 1.95 mV, lower than on the schematic. The top plates' 24 fF of
wiring takes a share of the latch's kick before it reaches the bottom
plates, which no run separated. ``kick_en_mv`` is 2.36 to 4.52 mV against
1.92 to 4.02 mV on the schematic.

Over 30 mismatch samples at tt (``signoff sim build/scratch/sim.toml
comparator -j 3``, 2026-12-24) the mean +/- 3 sigma is -41.5 to 36.7 mV for
HI (mean -2.4 mV, sigma 13.0 mV) and -38.7 to 39.3 mV for LO (mean 0.3 mV,
sigma 13.0 mV), within +/-50 mV by 8.5 mV or more (``threshold_hi_mc``,
``threshold_lo_mc``). On the schematic the same day (``--schematic``) they
were -30.7 to 29.5 mV (mean -0.6 mV, sigma 10.0 mV) and -21.4 to 19.2 mV
(mean -1.1 mV, sigma 6.8 mV). The means stay within 2.5 mV of zero, and the
spread rose. The top plates' wiring scales the comparator's offset by
(73.8 + 36) / 73.8 against (69.6 + 12) / 69.6, 1.27 times (section 5.3),
which takes HI's sigma from 10.0 to 12.7 mV. The two comparators are the
same circuit, yet their schematic sigmas differ by 1.5 times over the same
30 samples, so the samples cannot tell a further cause of LO's larger rise.
``dac_levels`` is met with no wrong level or code at any corner in the same
configuration (``signoff run build/scratch/fault.toml --only faults``, whose
clean run simulates every row, 2026-12-24).

The table and the mismatch figures above come from the former search with
the trapezoidal rule. With the one-transient search and Gear integration of
section 6, ``signoff run signoff/stage-sky130.toml -j 3`` (2026-12-24) gave
``threshold_hi`` of -3.03 to -0.10 mV and ``threshold_lo`` of -0.29 to 1.46
mV at the five corners on the extracted sub-ADC, and over the 30 samples at
tt -41.8 to 37.0 mV (HI) and -38.3 to 39.1 mV (LO), within +/-50 mV by
8.2 mV or more. These are the figures that signoff judges.

The fault ``threshold_cap_2c`` builds the larger capacitor from one unit
fewer, in the schematic and in the drawn array, where the unit left out
keeps its place with both plates on X. signoff's fault check caught it
after extraction on ``threshold_hi``, 64.9 to 66.1 mV at the five corners
(``signoff run build/scratch/fault.toml --only faults``, 2026-12-24), against
Vref/12 = 66.7 mV by hand, and at 64.7 to 77.1 mV with the one-transient
search (``signoff run signoff/stage-sky130.toml -j 3``, 2026-12-24).

6. Benches
==========

``comparator`` finds both thresholds in one transient from the operating
point, with the comparators clocked by the clock generator at 25 MHz as in
the stage. Each test is two conversions: a previous input Vref/16 beyond the
ideal threshold, away from zero (R6-1), and then the level under test. Each
input steps in through 50 ohm per side as CLK rises, while P2 still holds
the sub-ADC's input switches open. The switches close about 2 ns later, the
bottom plates track the level for about 18 ns, and the decision is read
2 ns after CLK falls. The level under test is held on a 1 nF node of the
testbench. A current source moves it while the previous input is converted,
when the level is not connected to the input, down after a high decision
and up after a low one. The first test is at the ideal threshold, the second
Vref/16 from it, and each later step is half the one before, so the search
reaches Vref/8 either side. HI is searched first and LO after it, with ten
tests each on SKY130 (0.195 mV) and nine on SG13G2 (0.244 mV).

The post takes each tested level as the 1 nF node held it at the read,
with its decision, and gives ``err_hi_mv`` and ``err_lo_mv`` as the middle
of the least level decided high and the greatest decided low. It fails when
a decision is not within 10 % of VDD of a rail, when a level does not
follow the decision before it, when every level decided alike (a threshold
outside the window), when the last interval is wider than 0.25 mV, or when
a line is missing or garbled. The ``_mc`` rows run it at 30 samples.

At ff_cold, the fastest corner, the decisions changed 0.34 ns (SKY130) and
0.40 ns (SG13G2) after the current source had stopped, and the input
switches closed 1.7 ns after an input step had ended. These margins were
read from the waveforms of hand runs of the ff_cold decks of the timing
runs of section 6 (2026-12-24).

The transient uses Gear integration and skips gmin stepping. With the
trapezoidal rule the time steps through the clock edges grew to about
50 ps, and the gate outputs rang from one time point to the next after
their edges. The figures then moved by up to 0.8 mV, more than the search's
resolution, with the order of the two searches and even with the nodes
saved. On SKY130 at tt the one-transient form gave -1.86 mV for LO with HI
searched first and -1.07 mV with LO first or with more nodes saved. The
figures that Gear gives agree within 0.003 mV with those of the
trapezoidal rule at ``reltol=1e-5`` (SKY130 at tt and ff_cold, SG13G2 at
ss_cold, hand runs of the decks, 2026-12-24). ``reltol=3e-4`` gave the same
figures but took more time than Gear. Damping the trapezoidal rule
(``xmu`` of 0.4 and 0.45) and Gear at ``reltol=2e-3`` were faster but moved
the SKY130 tt figures by 0.6 and 0.8 mV. The SG13G2 operating point is
found by source stepping after both kinds of gmin stepping have failed,
and skipping those saved 2.2 s of a 23 s run at tt with the same figures.

On the extracted SKY130 sub-ADC the figures depend on the step control
more than on the schematic. Hand runs of the five corners' decks that
``signoff sim signoff/stage-KIT.toml comparator --samples 0 -j 3`` wrote
(extracted SKY130, SG13G2 schematic, 2026-12-24) were repeated with a
tighter truncation tolerance (``trtol=3`` against the default 7) and with
``reltol=1e-4``, which agreed with each other within 0.5 mV. Against
them, SKY130's HI threshold at ff_cold moved from -3.03 to -0.68 mV and
its LO threshold from 1.46 to 0.29 mV, and every other SKY130 figure by
0.4 mV at most. SG13G2's moved by 0.5 mV at most (ff_hot). The
bench's figures therefore hold to about 2.5 mV, a twentieth of the
rows' limit, although the search resolves 0.25 mV. The tighter forms took
19 to 24 % (``trtol=3``) and about twice (``reltol=1e-4``) the CPU time, and
are not used. A looser ``trtol``, tried to save time, left decisions
between the rails when read at two SKY130 corners with 10 and at all five
with 14.

``dac`` steps the decision pairs (HI, LO) 11, 01, 00, 10 and 11 once a
period, 0.5 ns after CLK falls, as the comparators decide, with the gates
of the sampler's level switches on every level control (7.0 to 83.5 fF, by
hand from both sides' devices) and 10 fF on D1 and D0, reads every output in the
middle of the next P2 and P1, and prints ``level_errors``: the outputs not
within 10 % of VDD of the rail that the table gives.

``kickback`` steps a DC differential input of 0.375, -0.375 and 0.125 Vref
through 50 ohm per side once a period and prints ``kick_mv``, the largest
move of either input node within 2 ns after P1EB rises (the latch follows two inverters later), and
``kick_en_mv``, the same after the tails turn on (TRK rising). The 2 ns
after a latch edge include the input switches' opening at P2.

7. Results
==========

The thresholds come from ``signoff sim signoff/stage-sky130.toml comparator
--schematic --samples 0 -j 1`` with the bench of section 6 (2026-12-24,
ngspice 45), and the other figures from ``signoff run
signoff/stage-sky130.toml -j 8`` (2026-12-23, ngspice 45), both on the
schematic with the dummy fingers of the comparator's input pair in its
schematic (primitives datasheet, section 9). They are listed in the
following table.

=========  ==========  ==========  ============  ===========  ==============
Corner     err_hi_mv   err_lo_mv   level_errors  kick_mv      kick_en_mv
=========  ==========  ==========  ============  ===========  ==============
tt         1.46        -1.46       0             2.31         3.86
ss_cold    1.86        -1.86       0             1.87         2.41
ss_hot     0.88        -0.88       0             1.66         3.58
ff_cold    2.05        -2.05       0             3.05         4.60
ff_hot     1.46        -1.46       0             2.90         4.98
=========  ==========  ==========  ============  ===========  ==============

On SG13G2 ``signoff sim signoff/stage-sg13g2.toml`` with the same options
gave ``err_hi_mv`` of 0.37, 0.37, 0.12, 0.61 and 2.08 mV at tt, ss_cold,
ss_hot, ff_cold and ff_hot, and ``err_lo_mv`` the negative of each within
0.001 mV.

The former bench, which started each test from the operating point, and
the bench of section 6 were run on the schematic at tt and at ff_cold, the
worse of the two cold corners on both kits, each with the trapezoidal rule
and with Gear (``signoff sim`` with ``--samples 0 -j 1`` on copies of the
stage configurations that name each deck, 2026-12-24). The figures are
listed in the following table, as ``err_hi_mv`` and ``err_lo_mv``.

======  =======  =============  ============  ====================  ===================
Kit     Corner   Former, trap.  Former, Gear  One transient, trap.  One transient, Gear
======  =======  =============  ============  ====================  ===================
SKY130  tt       1.07, -1.07    1.46, -1.46   1.07, -1.86           1.46, -1.46
SKY130  ff_cold  2.64, -2.25    2.05, -2.05   2.64, -2.44           2.05, -2.05
SG13G2  tt       0.37, -0.37    0.37, -0.37   0.37, -0.37           0.37, -0.37
SG13G2  ff_cold  0.61, -0.61    0.61, -0.61   0.61, -0.61           0.61, -0.61
======  =======  =============  ============  ====================  ===================

With Gear the two forms agree within 0.003 mV at both corners on both kits.
With the trapezoidal rule SKY130's figures lie up to 0.6 mV from those of
Gear in either form (section 6). SG13G2's do not move at these corners, but
at ss_cold the former bench gave 0.61 mV against 0.37 mV. The LO figure of
-1.86 mV at tt is that numerical error, not a property of the one-transient
search, and so were the former datasheet's 1.1 and 2.6 mV.

The version before the resets to VCMI, the gated set inputs and the later
latch, with a search from the operating point and no previous conversion,
gave 3.0 to 16.7 mV (``signoff run``, 2026-12-23).

``threshold_hi`` and ``threshold_lo`` (+/-50 mV, Vref/16) are met at every
corner, and the systematic error, kickback and switch charge included, stays
within the Vref/32 (25 mV) of the architecture's budget (DR6) by 22 mV or
more. Over 30 mismatch samples at tt the mean +/- 3 sigma is -30.9 to
29.9 mV for HI and -21.6 to 19.3 mV for LO, within +/-50 mV by 19 mV or more
(``threshold_hi_mc``, ``threshold_lo_mc``, ``signoff sim
signoff/stage-sky130.toml comparator --schematic --corner tt -j 1``,
2026-12-24). The former bench gave -30.7 to 29.7 mV and -21.8 to 19.3 mV
(2026-12-23). The means, 199.5 mV and -201.2 mV as thresholds, lie within
1.2 mV of the 200 mV by hand, against the 67 mV that 2C for 3C would add
and the 400 mV of a swapped sign. On SG13G2 the same command on
``stage-sg13g2.toml`` with ``-j 3`` gave -26.9 to 26.9 mV and -21.3 to
18.0 mV (former bench -27.0 to 27.0 mV and -21.3 to 18.1 mV). ``dac_levels``
(at most 0) is met at every corner. ``kickback`` (at most 12.5 mV, a
stretch row) is met. ``dac_levels`` is also met on the extracted DAC
(section 4.4). The rows after the sub-ADC's extraction are in section 5.5.

The fault ``threshold_cap_2c`` builds the larger capacitor from one unit
fewer than its field says. signoff's fault check caught it on
``threshold_hi/schematic`` with 69.4 to 70.2 mV (``signoff run
signoff/stage-sky130.toml``, 2026-12-23), against Vref/12 = 66.7 mV by
hand. The bench of section 6 on a patched copy gave 69.6 and 69.2 mV at tt
and ff_cold on SKY130, and 43.8 mV at both on SG13G2 (``signoff sim``,
2026-12-24). signoff's fault check was not run again.

A review draw of 30 samples at tt with seed 20261223 on SG13G2 stopped with
the former bench at sample 30 (seed 612230030). ngspice ended one transient
of the HI search with "timestep too small" at 62.55 ns and named the clock
generator's node S1. That transient tested 130.37 mV, 0.12 mV below the
sample's flip point (130.49 mV by the bench of section 6), so the latch was
still resolving 0.15 ns after LAT had risen. The clock generator did not
race. CLK, S1, P1E and LAT had each switched once and in order, and S2 was
still held low by its delay chain. With Gear the same transient ran on, and
its phases lay within 20 ps of those of the nominal circuit, with gaps of
0.85 and 1.13 ns against 0.86 and 1.11 ns. With the trapezoidal rule the
steps after the edges were 50 ps long, P1E rang by up to 50 mV from one
time point to the next after its fall and S1 by 3 to 5 mV about ground, and
no step converged while the latch resolved. The transient ran through with
Gear, with a largest step of 50 ps, or at ``reltol=1e-4``, and so did six
other levels from 130.2 to 131.0 mV with the trapezoidal rule (hand runs
of the sample's deck, 2026-12-24). The bench was at fault, and it now uses
Gear (section 6).

The draw was run again with ``signoff sim signoff/stage-sg13g2.toml
comparator --schematic --corner tt --samples 30 --seed 20261223 -j 3``
(2026-12-24). Every sample was measured, and the mean +/- 3 sigma is -24.3
to 25.7 mV for HI (mean 0.7 mV, sigma 8.3 mV) and -23.6 to 21.8 mV for LO
(mean -0.9 mV, sigma 7.6 mV), within +/-31.25 mV by 5.5 mV or more. Sample
30 gives 5.5 and 0.6 mV. The one-transient bench with the trapezoidal rule
also measured every sample of the draw, -24.3 to 25.9 mV and -23.8 to
21.7 mV.

8. Limits of this note
======================

The comparators' current alone was read by the fresh review (R6-2), not by a
bench of the project's, and the stage's ``supply`` bench counts it. The
decision time against
the rise of P2 was read once, at tt for a version before the last, and not
at every corner; the search's conversions decided at every corner, since
the post takes a decision only within 10 % of VDD of a rail. The SG13G2
cells are written from the same classes at SKY130's device sizes, with the
unit capacitor from the same rule (4.64 um); their kickback and DAC figures
at the five corners are in the SG13G2 design note, section 2, and their
thresholds from the former bench too. Those of the bench of section 6 are
in section 7 here. The crossing corners were not run again with it.

The DAC's control delays were read once by hand (section 4.4), not by a
bench of the project's. Its pins are placed for the stage's digital strip
beside ``clockgen`` (architecture, section 3.4). The stage is not drawn yet,
so the routes to the sub-ADC, the clock generator and the sampler's level
switches are not checked. The DAC is not drawn on SG13G2.

The sub-ADC's figures after extraction come from the comparator bench of
section 6, which converts 48 times a run. They were not run with a
one-transient form of the bench. The sub-ADC was extracted alone, so the
couplings of its pins' tracks to the stage's nets around it are not known,
and the block is larger than the room that the sampler keeps for it
(section 5.1). The top plates' 24 fF of wiring, most of it to VSS on the
lines and tracks that join the units to the reset switches on the left, was
not cut, and it leaves the mismatch rows 8.5 mV inside their limit. The
sub-ADC is not drawn on SG13G2.
