.. ----------------------------------------------------------------------------
.. primitives.rst : datasheet of the six primitives
.. ----------------------------------------------------------------------------

==========
Primitives
==========

The primitives are drawn by the library from its own MOS rows, taps and
contacts, with no PCell or cell of the PDK placed. A MOS row is one diffusion
with its fingers side by side. Sources and drains are shared between
neighbouring fingers, every diffusion column carries a full column of licons
under an li stripe, and the gates of adjacent fingers on one net are joined by
a poly strap above the diffusion with its licons between the fingers. Each
primitive is a frozen dataclass that writes its schematic, GDS and LEF from the
same fields, and refuses a length off the 5 nm grid, a negative length or one
below the PDK rule when it is made.

The source and drain buses of a row are met1 wires one pitch apart (0.29 um
wide, 0.43 um apart), with an mcon on each column of their net. The stack of
buses is centred on the diffusion where it fits under the gate pads, that is
where its top bus keeps the met1 and mcon spacing to a pad on the straps'
licons. On a narrower finger the stack starts under the pads and goes on below
the diffusion, and the li stripe of each column reaches down to the mcon of
its own bus. A bus never lies over the gates or their pads, so every finger
width from the rule's 0.42 um up is drawn by the same code.

1. guard_ring
=============

``guard_ring`` is one transistor inside a closed tap ring, which ties its body.
The ring is a P+ tap for an NMOS and an N+ tap in nwell for a PMOS, contacted
to li and met1 all round. The stage's cell ``guard_ring`` is the NMOS one, with
two fingers of 1 um by 0.15 um. The PMOS ring is drawn by the same code and is
signed off at the sizes of the size set (section 5).

The pins are listed in the following table, all on met1.

======  =========  ============================================
Pin     Direction  Function
======  =========  ============================================
D       inout      drain bus
G       input      gate contact
S       inout      source bus
B       inout      ring, body of the transistor (ground for NMOS)
======  =========  ============================================

2. diffpair_cc
==============

``diffpair_cc`` is the OTA's NMOS input pair in common centroid. The upper row
holds the units A B B A and the lower row B A A B, with one dummy finger at
each end of each row, inside a P+ guard ring. The upper half, with its buses
and the connectors on its left, is drawn once and then again turned 180
degrees with A and B exchanged. The two devices therefore see the same wiring,
contact count, bus length and via count. The dummies share the source
diffusion, with their gates in li to the ring.

Each row carries three met1 buses (source, drain A, drain B) and two met2
gate buses above its straps. From a finger width of 1.31 um up the three lie
on the licons of their columns. On narrower fingers the lower buses lie
beyond the licons, below the diffusion on the narrowest, and the li of each
column reaches its bus. The two rows lie 0.6 um apart, or
further where the lowest buses lie below the diffusions, so that the buses of
the two rows keep the met1 and li spacing. The drains and the source
are joined between the rows by met2 connectors, and the gates by a met1
connector at each side. The pins are listed in the following table.

======  =========  ======  ===================================
Pin     Direction  Layer   Function
======  =========  ======  ===================================
D1      output     met2    drain of the device on G1
D2      output     met2    drain of the device on G2
G1      input      met2    gate bus, upper row
G2      input      met2    gate bus, lower row
S       inout      met2    common source (tail), both sides
B       inout      met1    ring, body and dummy gates
======  =========  ======  ===================================

3. Size of the input pair
=========================

The pair is sized for the settling target of the OTA at about 65 uA per side.
The time constant in the amplify phase is tau = CL / (beta gm), with
CL = 0.85 pF per side and beta = C2 / (C1 + C2 + Cg + 10 fF), where Cg is
the gate capacitance of one side and 10 fF stands for the summing-node wiring.
The target at the worst corner is a tau of 2 to 2.3 ns, which is the least
current that settles with margin (architecture, section 3.3, item 4). A longer
tau misses the settling row, and current beyond the target buys no row, so it
goes to gain or is saved. Cg matters as much as gm, because it lowers beta. With 4 um by 0.5 um fingers, gm
is higher but Cg is 94 fF and the worst-corner tau is 2.36 ns.

The candidates are compared in the following table, each with 8 fingers per
side. Each line comes from ``make sizing FINGER=w LENGTH=l`` (ngspice 45,
2026-12-22), which runs ``benches/sizing/diffpair_gmid.sp`` on the schematic
that ``DiffPairCC`` writes for that finger width and length. The deck holds a 130 uA tail, the gates at VCMI =
1.1 V and the drains at 1.3 V. It gives gm from a +/-1 mV differential step
and Cg (at ss_hot in the table) from the gate current at 1 MHz.

================  ========  ============  =======  =====  ================
Finger (um)       tt gm/Id  ss_hot gm/Id  Cg (fF)  beta   ss_hot tau (ns)
================  ========  ============  =======  =====  ================
4 x 0.5           16.7      13.9          90       0.400  2.36
3 x 0.5           15.4      12.9          70       0.417  2.44
2 x 0.5           13.5      11.2          48       0.437  2.67
4 x 0.35          18.3      15.1          67       0.419  2.07
3 x 0.35 (drawn)  17.1      14.2          51       0.433  2.13
2 x 0.35          15.1      12.6          35       0.449  2.30
3 x 0.25          18.5      15.1          40       0.445  1.95
================  ========  ============  =======  =====  ================

The pair is drawn with 8 fingers of 3 um by 0.35 um per side (24 um). It lies
in the middle of the target band, and its 0.35 um length keeps more output
resistance at the folding node and better matching than the 0.25 um option,
whose tau falls under 2 ns. A quarter-width pair (8 fingers of 0.75 um,
``make sizing FINGER=0.75 LENGTH=0.35``) gives gm = 0.537 mS and Cg = 13.7 fF at ss_hot, so tau rises from
2.13 ns to 3.35 ns. The small-signal error after 15.5 ns then rises from about
0.07 % to about 1 %, above the 0.25 % settling limit. The pair's size was not
chosen by this figure: whether the input_pair_quarter_w fault is caught is
judged once the settling bench exists, and a fault that the margins hide stays
listed.

The chosen size is listed at the five corners in the following table, from
``make sizing`` (2026-12-22), with the gates at the starting VCMI of 1.1 V.
The tail node then sits at 0.28 V at ss_cold, which the OTA's cascoded tail
did not hold at ss_hot, so the OTA runs the pair at VCMI = 1.2 V (OTA
datasheet, section 2.6). That raises the tail node by about 0.1 V. At tt the
OTA's held operating point gives the pair a gm of 1.119 mS at 65 uA, a gm/Id
of 17.2 against 17.1 here (``headroom``, 2026-12-23).

=========  =========  ==========  =========  =======  ========
Corner     Vgs (V)    Tail (V)    gm (mS)    gm/Id    Cg (fF)
=========  =========  ==========  =========  =======  ========
tt         0.773      0.327       1.110      17.1     53.2
ss_cold    0.821      0.279       1.256      19.3     54.6
ss_hot     0.750      0.350       0.921      14.2     51.4
ff_cold    0.788      0.312       1.288      19.8     55.3
ff_hot     0.716      0.384       0.944      14.5     52.0
=========  =========  ==========  =========  =======  ========

The same deck on the netlist that ``signoff`` extracts from the layout
(``make sizing PAIR=build/signoff/stage-sky130/netlists/diffpair_cc.spice``)
gives the same gm and a Cg of 60.2 fF at tt and 58.4 fF at ss_hot, so the
layout adds about 7 fF per gate. With that, tau at ss_hot is 2.17 ns.

Two figures were compared with a second calculation. For gm/Id,
``make nfet-gmid`` (2026-12-22) runs one nfet_01v8 of 24 um by 0.35 um,
diode-connected at 65 uA with no body effect, and gives 17.2 at tt and 14.1 at
ss_hot, against 17.1 and 14.2 from the pair deck. For Cg, the model's 4.15 nm
oxide gives 8.3 fF/um2, so 2/3 W L Cox is 47 fF for 24 um by 0.35 um, and the
overlap of 0.245 fF/um per edge adds 12 fF. The hand figure of 59 fF lies
above the 53 fF simulated at tt because the pair works in moderate inversion,
where Cgs is less than 2/3 W L Cox.

4. Sign-off
===========

The six primitives and the 49 cells of the size set (section 5) are clean in
DRC (KLayout's deck and Magic's full rules), LVS, extraction and LEF in
``signoff run signoff/stage-sky130.toml --only drc,lvs,pex,lef -v -j 8``
(2026-12-23). The figures of that run for the stage's cells and the least
size of each of the first two primitives are given in the following table.

===========================  ==============  ============  ============  ===========
Cell                         Size (um)       Area (um2)    Wiring (fF)   LVS devices
===========================  ==============  ============  ============  ===========
guard_ring                   3.27 x 3.46     11.3          1.03          2
guard_ring_n_w420_l150_f2    3.27 x 3.03     9.91          0.87          2
guard_ring_p_w420_l150_f2    3.38 x 3.14     10.6          3.02          2
diffpair_cc                  11.58 x 11.61   134.4         19.0          20
diffpair_cc_w420_l150_f8_d1  9.58 x 7.41     71.0          10.8          20
mirror_cascode               12.76 x 19.46   248.3         55.2          10
caparray                     44.33 x 42.34   1876.9        102.2         36
bootstrap_switch             12.44 x 13.84   172.1         25.4          11
comparator                   10.35 x 24.16   250.0         37.7          31
===========================  ==============  ============  ============  ===========

The wiring capacitance of ``diffpair_cc`` in the same run's extracted netlist
is given in the following table. Every coupling of one side has an equal
partner on the other side, to the last digit that Magic prints. The same
holds for the least pair, ``diffpair_cc_w420_l150_f8_d1``, in that run.

=============  ===========  =============  ===========
Coupling       Side 1 (fF)  Coupling       Side 2 (fF)
=============  ===========  =============  ===========
D1 to S        2.552        D2 to S        2.552
D1 to G1       0.652        D2 to G2       0.652
D1 to G2       0.123        D2 to G1       0.123
G1 to B        3.087        G2 to B        3.087
G1 to S        0.900        G2 to S        0.900
D1 to B        0.186        D2 to B        0.186
=============  ===========  =============  ===========

The schematic gives each finger its width, its length and the junction areas
(``ad``, ``as``, ``pd``, ``ps``) of the columns that it owns, a column shared by
two fingers split in half between them. Magic's extraction of ``guard_ring``
gives the same four values (``signoff run``, 2026-12-23). The schematic of
each finger lists its drain first, on the diffusion column to its left, and
netgen treats the source and drain as interchangeable.

5. Sizes drawn
==============

A size sweep at review found both primitives broken below a finger width of
about 1.3 um (design review, R3-1). The three buses of the pair and the two of
the ring were placed around the centre of the diffusion whatever its width, so
on a narrow finger they ran over the gate straps and pads and off the li
stripes. The buses are now placed as the head of this datasheet describes. The
sizes that each constructor accepts are given in the following table. A size
outside it is refused with a ``UnitError`` that names the field, the value and
the rule, and ``tests/test_primitives.py`` holds a case one step past each
limit.

===========  ==========================  ============================================
Field        guard_ring                  diffpair_cc
===========  ==========================  ============================================
finger_w     0.42 um (difftap.2) and up  0.42 um (difftap.2) and up
l            0.15 um (poly.1a) and up    0.15 um (poly.1a) and up
fingers      even, 2 and up              multiples of 8, 8 and up
dummies      none                        1 and up per row end
polarity     N and P                     N only
===========  ==========================  ============================================

Every length is a whole number of 5 nm grid steps. CI signs off the size set
of ``primitives.size_set``, listed in ``signoff/size-set-sky130.toml``
(written by ``make size-set``, and compared with the build by ``signoff``'s
rebuilt check). It is chosen by rule, from the least size up:

- finger widths 0.42 um (the rule), the review's 0.5, 0.6, 0.8, 1.0 and
  1.2 um, and the first three widths at which a diffusion column takes one
  more licon (0.63, 0.97 and 1.31 um) with the width one grid step under each,
  all at 0.15 um, 2 ring fingers, 8 pair fingers and one dummy;
- at 0.42 um, one field at a time: lengths of 0.155 um (whose half is off the
  grid), 1 um and 4 um, 4 ring fingers or 16 pair fingers, and two dummies;
- every ring size in both polarities.

That is 32 rings and 17 pairs, all clean in DRC, LVS, extraction and LEF in
the run of section 4. A wider sweep outside CI, ``make size-sweep``, draws
630 cells (widths from 0.42 to 1.5 um in 25 nm steps with those of the size
set and wider ones to 5 um, each at lengths of 0.15, 0.155 and 0.35 um, and
three widths by three lengths up to 4.005 um with 16 and 24 pair fingers, two
and three dummies, and 4 and 6 ring fingers) and runs ``signoff``'s DRC and
LVS on them. All 630 were clean in both (2026-12-23); extraction and LEF were
not run on that sweep.

6. mirror_cascode
=================

``mirror_cascode`` is the bias cell's PMOS wide-swing cascode mirror, an
input stack and two output stacks, each a bottom device of 2 fingers of 8 um
by 1 um under a cascode of 2 fingers of 8 um by 0.5 um. The bottom devices lie
in one row in the order OUT1, IN, OUT2 and share their source columns, with
one dummy finger at each end shorted on S. Each cascode has a diffusion of its
own over its bottom device, because its source is its own stack's node X, and
the cascode row ends in one dummy at each side. The input stack is in the
middle, so a linear gradient moves the two outputs by equal and opposite
amounts. The two rows face each other across 0.47 um with their gate straps
outside, and each X node is a met1 bus on the lowest licons of each row
joined by one met1 link of about 1 um. The cell sits in an N+ ring in nwell
that ties B. The NMOS mirror of the bias (input stack only) is drawn by the
same code in a P+ ring.

The dummies are written in the schematic as well, shorted on their column's
net with their gates on B, because signoff's LVS keeps a shorted dummy whose
gate is on another net. The schematic of the bias, and so of the stage, gains
them as off devices. The pins are listed in the following table.

======  =========  ======  ================================================
Pin     Direction  Layer   Function
======  =========  ======  ================================================
IN      input      met2    reference current, input cascode's drain and the
                           bottom gates
CASC    input      met1    cascode gate bus
OUT1    output     met1    drain bus of the output left of the input
OUT2    output     met1    drain bus of the output right of the input
S       inout      met1    common source bus of the bottom row
B       inout      met1    ring, body and dummy gates
======  =========  ======  ================================================

In the run of section 4 the two outputs and the two X nodes of the outputs
have equal extracted capacitances. 33.7 fF of the cell's 55.2 fF of wiring is
the nwell to the substrate, which the PMOS cell does not tie, so the extracted
netlist ends it on an untied substrate node that the bias cell's ring will
tie.

7. caparray
===========

``caparray`` holds C1 and C2 of both sides of the stage, each four units of
5 um by 5 um of sky130_fd_pr__cap_mim_m3_1, inside a full ring of dummy
units. Side P lies above the cell's horizontal axis and side N is its mirror
image, so the cell sits on the stage's axis with the input switches on its
left and the OTA on its right. Each half holds two rows of four active units
in common centroid, C1 C2 C2 C1 in the outer row and C2 C1 C1 C2 in the inner
one, so linear gradients in both directions leave each half's ratio alone.
The 16 active units are surrounded by 20 dummies, six by six units on a
pitch of 6.5 um in x.

The following figure shows the cell's layout in the SKY130 kit's KLayout
layer colours. It was drawn by ``make plots`` (2026-12-23, KLayout 0.30.12)
from the GDS that ``make views`` writes.

.. figure:: images/caparray.png
   :alt: Layout of caparray, six rows of six MIM units inside a VSS ring

   Layout of ``caparray``, 44.33 um by 42.34 um, side P at the top and the
   summing-node pins at the right edge.

The top plates are the summing nodes. Each unit's capm is joined by two
columns of four via3 to a met4 strap 1 um wide, and a stub joins the strap to
a met4 spine between the two rows of its half, which leaves the cell at the
right edge. The straps are narrow because Magic counts met4 over a top plate
as coupling to the bottom plate, which the top plate screens in silicon
(design review, R7-2). Each bottom plate has a met3 tab on its row's outer
side, with a via2 to a met1 track under the row's own plates. Each row has a
track for C1 and one for C2, the nearer one for C1 in the outer row and for
C2 in the inner row. The tracks leave at the left edge to one met3 riser per
net and side, for the input switches, and at the right edge on met2, for the
flip and level switches (design review, R7-1). No bottom-plate wire lies
beside a top plate.

A dummy's top plate is joined to its own bottom plate through met4 and a via3
on its tab. Its met4 belongs to VSS shields that fill every gap holding tabs,
the gap on the axis between the halves included, and that join a met4 comb at
the left, which is stacked down to the P+ ring at the top and the bottom. No
met5 is drawn, and no wire of the stage may cross the array (architecture,
section 3.4, item 1). The gaps between top plates are 1.5 um in a row and
between the rows of a half, where capm.2b asks 1.2 um between bottom plates
and Magic 1.34 um from a top plate to other met3, and 1.8 um across a gap
that holds tabs. The pins are listed in the following table.

======  =========  ==========  ==============================================
Pin     Direction  Layer       Function
======  =========  ==========  ==============================================
SUMP    inout      met4        summing node of side P, right edge
SUMN    inout      met4        summing node of side N, right edge
B1P     inout      met3, met2  bottom plates of C1 of side P, riser at the
                               left, one met2 end per track at the right
B2P     inout      met3, met2  bottom plates of C2 of side P, as B1P
B1N     inout      met3, met2  bottom plates of C1 of side N, as B1P
B2N     inout      met3, met2  bottom plates of C2 of side N, as B1P
VSS     inout      met1        ring, dummies and shields
======  =========  ==========  ==============================================

The capacitances of the extracted netlist are read by
``nonoverlap-forge caps caparray``, which signoff runs as the bench
``caparray``, and are given in the following table from the run of section 4
(the bench's figures from ``signoff run signoff/stage-sky130.toml -j 8``,
2026-12-23, are the same). A MIM device counts with the kit model's value,
2 fF/um2 on each side grown by 0.15 um, and the wiring with Magic's
capacitors. The project's row ``summing_balance`` holds the difference
between the two summing nodes' totals to 0.05 fF, the symmetry budget of the
architecture, section 3.4, item 2.

==================================  ===========  ===========
Capacitance                         Side P (fF)  Side N (fF)
==================================  ===========  ===========
C1, summing node to B1              217.387      217.387
C2, summing node to B2              217.387      217.387
of each, wiring                     5.207        5.207
summing node to VSS                 3.573        3.573
summing node, total                 438.348      438.348
B1 to B2                            13.084       13.084
==================================  ===========  ===========

C2/C1 is 1.0000 on both sides against the drawn 4/4, and no coupling between
SUMP and SUMN or between a summing node and the other side's bottom nets
is reported. Between the halves' bottom nets, B2P to B2N is 1.360 fF and B1P
to B1N 0.485 fF, which the design review found harmless (R7-1 to R7-3).

By hand, four units of 25 um2 at the kit's 2 fF/um2 give 200 fF. The model's
growth of each side to 5.15 um gives 212.2 fF, and the extracted wiring
brings it to 217.4 fF, 8.7 % above the hand figure, so a factor of two in the
drawn area or in the reading would show. The reading itself is checked in
``tests/test_extracted.py`` against ngspice's AC current between two nets of
a hand-written netlist on the kit's MIM model, which agree within 0.2 %.

8. bootstrap_switch
===================

``bootstrap_switch`` is the sampler's bootstrapped NMOS input switch with its
boost capacitor, inside one P+ guard ring. The switch MS, two fingers of 5 um
by 0.15 um, lies along the bottom edge, with met1 strips and a full column of
mcons on each of its columns. The VIN and VOUT buses in met2 take the upper
and lower halves of the strips and run to the left and right edges, so the
switch can be placed between the sampler's input and its array. The six small
NMOS share one row above the switch, turned so that their gates face its
strap, and the gates of MNIN and MNXG join the switch's gate in li. MPB and
MPG, whose body is the boosted node B, sit in an nwell of their own with an N+
tap between them, 1.27 um from the VDD nwell of MPX. The boost capacitor, a
capm of 10 um by 10 um on a met3 bottom plate, covers the devices, which are
wired in li, met1 and met2 under it. Its top plate is taken up by one row of
24 via3 along an edge, for the reason given in section 7, and reaches the
PMOS through a met3 island 1.34 um from the capacitor. GATE is a labelled
inner net on the met1 track that joins the gates of MS, MNIN, MNXG and MPB with
the drains of MPG and MNGC. The extracted netlist names it ``gate``, as it
names every inner net in lower case, and SPICE does not tell the two apart.

The pins are listed in the following table.

======  =========  ======  ==============================================
Pin     Direction  Layer   Function
======  =========  ======  ==============================================
VIN     inout      met2    switch input, at the left edge
VOUT    inout      met2    switch output, at the right edge
CK      input      met2    clock, the switch conducts while it is high
CKB     input      met2    complement of CK, beside it at the bottom edge
VDD     inout      met2    supply, at the top edge
VSS     inout      met1    ring, body of the NMOS
======  =========  ======  ==============================================

``nonoverlap-forge caps bootstrap_switch``, which signoff runs as the bench
``boost``, reads the boost capacitor from the extracted netlist. In the run
of section 4 it is 207.2 fF, the model's 206.0 fF and 1.2 fF of wiring between
B and A. By hand, 100 um2 at 2 fF/um2 give 200 fF, 3.6 % less. The wiring on B
to other nets is 2.0 fF and on GATE 2.7 fF. Against the switch's gate by hand
(17.4 fF in its linear region) and that wiring, the capacitor is 10.3 times
the load, which the project's row ``boost_over_gate`` holds to at least 3
(architecture, section 3.3, item 9).

9. comparator
=============

``comparator`` is the StrongARM latch with its set-reset latch, inside one P+
guard ring that ties VSS. The input pair lies in two rows around the tail,
each row holding XP, one finger of M1, the shared source T, one finger of M2
and XN between two dummy fingers. The lower row is the upper one turned 180
degrees, so each device has one finger in each row, and the two rows
exchange their bus levels, so both sides see the same contact, via and bus
counts. The tail is one finger between the rows with its T column on the
axis. The latch NMOS, the latch PMOS and the four resets are drawn on the
left of the axis and mirrored onto the right with the P and N nets exchanged,
and the PMOS lie in one nwell with an N+ tap to VDD. Met2 VSS shields lie
beyond both rows' gate buses, so that INP and INN face the same nets.

The four ``nor2`` gates and the ``inv`` are cells of their own, drawn by
``Nor2`` and ``Inverter`` and placed as instances in one row above the core,
turned so that their VDD rails face it and their nwells merge. They share
rails, each has its own N+ tap under VDD, and they are joined on met3 tracks
with met2 drops. The clock generator and the DAC will place the same cells.
signoff flattens the layout before extraction and netgen matches it against
the hierarchical schematic. The pair's dummies are written in the
comparator's schematic as off devices on XP and XN, for the reason given in
section 6, on the kits that the library draws.

The pins are listed in the following table.

======  =========  ======  ==========================================
Pin     Direction  Layer   Function
======  =========  ======  ==========================================
INP     input      met1    gate connector of M1, left of the pair
INN     input      met1    gate connector of M2, right of the pair
CK      input      met2    clock of the resets and of the inverter
EN      input      met1    tail enable, a pad at each side
OUTP    output     met3    set-reset latch output, high when INP wins
OUTN    output     met3    set-reset latch output, high when INN wins
VDD     inout      met1    gates' VDD rail, joined to the core's tap
VSS     inout      met1    guard ring, body and dummy gates
======  =========  ======  ==========================================

In the run of section 4 the inputs' couplings are close but not equal:
INP to VSS 1.802 fF against INN to VSS 1.710 fF, and INP to XP 1.048 fF
against INN to XN 1.071 fF. On the sub-ADC's C onto 3C node of 69.6 fF the
0.09 fF difference moves the attenuation by 0.13 %, far below the
threshold budget. The gate row is wider than the core (8.24 um), so the cell
has empty space beside the core.

10. Ring check
==============

``nonoverlap-forge rings`` (``make rings``, a step of ``make check``) reads
the GDS of every drawn cell of a kit and checks its guard ring. The cell must
hold one tap polygon with a hole that contains every diffusion and MIM shape
of the cell, and every point of that ring must lie within 1 um of one of its
licons. For the capacitor array it also checks the dummy ring. A MIM unit is a
dummy when a met4 piece on a via3 of its top plate also lands, through a via3
beside the top plate, on its own bottom plate, and every active unit must have
a unit of its own size on each of its eight sides, counted on the array's
rows and columns. The check prints ``guard ring broken`` or ``dummy ring
broken`` with the cell and the place, and fails on a missing or unreadable
layout and on a cell with no device.

``tests/test_checks.py`` runs it on every drawn cell, on copies of the rings
and the array with one side of the ring, the licons of one side, a corner,
edge or inner-row dummy or the whole dummy column removed, on a licon gap
just inside and just past the 1 um reach, and on missing and garbled layouts.
The planted faults ``guard_ring_removed`` (the input pair's ring loses its
tap) and ``dummy_ring_removed`` (one dummy left out of each half) run
``make rings`` on a patched copy, and ``caparray_spacing_cut`` (the right dummy
column 0.7 um closer) is caught by DRC, all three in the run of the stage's
configuration (``signoff run signoff/stage-sky130.toml -j 8``, 2026-12-23).

