.. ----------------------------------------------------------------------------
.. primitives.rst : guard_ring and diffpair_cc datasheet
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

The stage's two cells and the 49 cells of the size set (section 5) are clean
in DRC (KLayout's deck and Magic's full rules), LVS, extraction and LEF in
``signoff run signoff/stage-sky130.toml -j 2`` on two cores (2026-12-23),
which ends SIGNOFF OPEN on the rows of the benches not yet built. The figures
of that run for the stage's cells and the least size of each primitive are
given in the following table.

===========================  ==============  ============  ============
Cell                         Size (um)       Area (um2)    Wiring (fF)
===========================  ==============  ============  ============
guard_ring                   3.27 x 3.46     11.3          1.03
guard_ring_n_w420_l150_f2    3.27 x 3.03     9.91          0.87
guard_ring_p_w420_l150_f2    3.38 x 3.14     10.6          3.02
diffpair_cc                  11.58 x 11.61   134.4         19.0
diffpair_cc_w420_l150_f8_d1  9.58 x 7.41     71.0          10.8
===========================  ==============  ============  ============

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
