.. ----------------------------------------------------------------------------
.. ota.rst : OTA and bias design note, SKY130 and SG13G2 schematics
.. ----------------------------------------------------------------------------

==============
OTA and bias
==============

The OTA is a fully differential folded cascode. Its NMOS input pair
(``diffpair_cc``) sits on a cascoded NMOS tail and folds into PMOS current
sources, and the output branches stack a PMOS cascode over an NMOS cascode and
an NMOS sink. A switched-capacitor CMFB, clocked by P1 and P2, holds the output
common mode at VCM. The ``bias`` cell turns the reference current IBIAS into
the four gate voltages of the OTA through wide-swing cascode mirrors. Every
current of the OTA is a whole number of the bias cell's fingers, so the
currents follow IBIAS and the folding nodes stay balanced at every corner.
Sections 1 to 5 cover the SKY130 schematic, and section 6 the SG13G2 one, which
comes from the same classes with other field values. The SKY130 cells are
laid out (section 7); the SG13G2 ones are not.

1. Circuit
==========

1.1 Pins
--------

The pins of ``ota`` are listed in their netlist order in the following table.

=========================  =========  ==============================================
Pin                        Direction  Function
=========================  =========  ==============================================
VINP, VINN                 in         summing nodes, common mode VCMI
VOUTP, VOUTN               out        differential output
SENSEP, SENSEN             in         CMFB sense of VOUTP and VOUTN
VCM                        in         output common mode reference
VBN, VBNC, VBP, VBPC       in         gate voltages from ``bias``
P1, P1B, P2, P2B           in         sample and amplify phases with complements
VDD, VSS                   supply
=========================  =========  ==============================================

The CMFB reads the outputs at SENSEP and SENSEN, which the stage joins to
VOUTP and VOUTN beside the load. A bench can then break the differential and
the common-mode loop with one probe at the outputs. The CMFB works the same
with SENSEP and SENSEN exchanged, because it senses only the common mode. The
CMFB control net is the labelled inner net CMFB.

The pins of ``bias`` are IBIAS (a current fed from VDD), VBN, VBNC, VBP, VBPC,
VDD and VSS.

1.2 Devices
-----------

The devices of ``ota`` are listed in the following table, with the currents at
the nominal IBIAS of 10 uA. The bias cell's unit is 5 uA per finger of each
kind.

=================  =====================  ======  ================  =========  ===========
Devices            Function               Type    Finger W/L (um)   Fingers    Current
=================  =====================  ======  ================  =========  ===========
MTAIL              tail                   nfet    4 / 1             26         130 uA
MTAILC             tail cascode           nfet    4 / 0.5           26         130 uA
diffpair_cc        input pair             nfet    3 / 0.35          8 a side   65 uA a side
MSRC1, MSRC2       folding sources        pfet    8 / 1             26 each    130 uA each
MPC1, MPC2         PMOS cascodes          pfet    8 / 0.5           13 each    65 uA each
MNC1, MNC2         NMOS cascodes          nfet    4 / 0.5           13 each    65 uA each
MSINK1, MSINK2     sinks on VBN           nfet    4 / 1             9 each     45 uA each
MSINKC1, MSINKC2   sinks on CMFB          nfet    4 / 1             4 each     20 uA each
CS1, CS2           CMFB sense             MIM     5 x 5             1 each     50 fF each
CR1, CR2           CMFB refresh           MIM     7 x 7             1 each     98 fF each
SA to SD           CMFB switches          n + p   0.42 / 0.15       16         transmission gates
=================  =====================  ======  ================  =========  ===========

Side 1 of the pair (VINP) folds into MSRC1 and drives VOUTN, and side 2 drives
VOUTP. Parallel fingers of one device are written as one kit device with ``m``
and ``mult`` equal to the finger count. ``m`` multiplies the device, and the
kit's mismatch term divides by the square root of ``mult``. signoff's LVS
compares ``m`` against the drawn fingers (a guard ring written as one device
with ``m=2`` passed, and ``m=3`` failed, in a scratch configuration on
2026-12-23).

The devices of ``bias`` are listed in the following table. The chain has no
loop, so it has no state with zero current.

=====================  =========================================  ===================  ========
Devices                Function                                   W/L (um) x fingers   Current
=====================  =========================================  ===================  ========
MREF                   diode on IBIAS                             nfet 4/1 x 2         10 uA
MPULLP, MPULLC         simple mirrors into the PMOS stack, VBPC   nfet 4/1 x 2 each    10 uA each
PMOS mirror_cascode    input stack on VBP, outputs to VBN, VBNC   pfet 8/1, 8/0.5 x 2  30 uA
MPCB                   VBPC diode                                 pfet 2/1 x 1         10 uA
NMOS mirror_cascode    input stack on VBN                         nfet 4/1, 4/0.5 x 2  10 uA
MNCB                   VBNC diode                                 nfet 0.8/1 x 1       10 uA
=====================  =========================================  ===================  ========

1.3 CMFB
--------

Each sense capacitor joins an output to the CMFB net. During P2 each refresh
capacitor sits between VCM and VBN, and during P1 it sits across its sense
capacitor. The output common mode therefore settles where the sense capacitors
hold VCM - VBN, which is VCM plus the offset of the CMFB net from VBN. Only 4 of
the 13 sink fingers of each side hang on the CMFB net, which keeps that net
light (two sense and two refresh capacitors against 8 sink fingers) and lets
the refresh settle within the 30 periods of the benches' transients. The refresh
capacitors load the outputs only during P1, when the stage samples. The output
common mode settles within 2 mV of VCM at every corner (section 3).

2. Sizing
=========

2.1 Load
--------

The amplify-phase load per side is budgeted item by item in the following
table.

==================================  ==========  ==========================
Item                                Value (fF)  Where in the benches
==================================  ==========  ==========================
next stage's C1 + C2                400         bench capacitor
next sub-ADC's 2 x 4C               124         bench capacitor
(1 - beta) C2                       110         C1 and C2 in ``loop``
CMFB sense capacitor                50          in ``ota``
drains and wiring                   40          bench capacitor
==================================  ==========  ==========================

The items add to 724 fF. The architecture (section 3.3, item 4) states the
total as about 0.85 pF, and the hand figures below use 0.85 pF, which
overstates tau by about 15 %. ``ota_dc`` loads each output with the 0.85 pF of
the architecture, besides the CMFB capacitor in the cell, so its ``tau_ns`` is
the conservative figure. ``loop`` draws C1 and C2 and loads each output with
564 fF.

2.2 Input pair and speed
------------------------

The pair is drawn with 8 fingers of 3 um by 0.35 um per side (primitives
datasheet, section 3). At 65 uA per side its ss_hot gm/Id is 14.2, so gm is
0.921 mS, and with its gate capacitance of 51 fF the feedback factor is
beta = 200 / (400 + 51 + 10) = 0.434. The hand tau at ss_hot is then
0.85 pF / (0.434 x 0.921 mS) = 2.13 ns. ``ota_dc`` divides 1 / (2 pi) by beta
and its unity-gain frequency with 0.85 pF on each output, with beta from the
capacitance into one input under differential drive at 1 MHz (58.6 fF at tt,
against 53 fF from the sizing deck of the primitives datasheet). It gives
2.57 ns at ss_hot, with 1.01 pF on each output by its unity-gain frequency of
145 MHz, the CMFB capacitor and the drain junctions included. The loop bench measures
the crossover of the differential loop gain with the load items of section
2.1, and 1 / (2 pi fc) is 2.03 ns at ss_hot. The ``ota_dc`` figure is over the
2.3 ns that the SG13G2 OTA is held to at ss_hot and ff_hot (2.57 and 2.44 ns).
The SKY130 OTA was not resized for it in this work, and the stage's
``settling`` bench will judge it.

2.3 Gain
--------

The sources and sinks are 1 um long and the cascodes 0.5 um, with cascode
biases that leave each lower device about 100 mV above Vdsat at tt
(``headroom``, section 3). The hand
calculation takes gm, gds and gmbs of side 1 from the held operating point at
tt, which ``headroom`` prints and which is the operating point of ``ota_dc``
(the run of section 3), and is listed in the following table.

===================================================  =============
Quantity                                             tt
===================================================  =============
pair gm (8 fingers)                                  1.119 mS
folding node, source and pair ro in parallel         32.7 kohm
PMOS branch, ro + (1 + (gm + gmbs) ro) Rfold         5.08 Mohm
NMOS branch, ro + (1 + (gm + gmbs) ro) Rsink         7.31 Mohm
output resistance                                    3.00 Mohm
share of the pair current that enters the cascode    0.97
gain, gm x share x Rout                              70.29 dB
simulated ``dc_gain_db``                             70.28 dB
===================================================  =============

The hand figure agrees with the simulation within 0.02 dB at every corner
(``hand_gain_db`` of ``headroom`` against ``dc_gain_db``, section 3). The
target of 62 dB at tt is met with 8 dB to spare, and the row's 55 dB with
13.7 dB at the worst corner.

2.4 Folding-node pole
---------------------

The folding-node pole is (gm + gmbs) of the PMOS cascode over the node's
capacitance. The device values that ``headroom`` reads leave the junctions out, so ``headroom``'s ``fold_pole_mhz``
(1.08 to 1.17 GHz) counts only the devices' intrinsic and overlap capacitance,
about 170 fF. The drawn junctions add about 120 fF at zero bias (26 source
fingers of 8 um at 0.74 fF/um2 and 0.24 fF/um of gate edge, 13 cascode fingers
and the pair's drains), which brings the pole to about 0.65 GHz at tt. The
differential loop crosses over at 80 to 111 MHz (beta GBW), so 3 beta GBW is
240 to 330 MHz, about half the pole.

2.5 Supply current
------------------

The OTA draws 260 uA (tail 130 uA and two 65 uA output branches from the
sources' 260 uA) and the bias 50 uA, 310 uA in all, against 0.3 to 0.5 mA for
the OTA and 0.05 mA for the bias in the architecture (section 3.3, item 6). The measured supply current is
304 to 316 uA (``idd_ua``, section 3).

2.6 Headroom and VCMI
---------------------

Each output moves 0.4 V either side of VCM, from 0.5 V to 1.3 V. At 1.3 V the
PMOS source and cascode share 0.5 V, and at 0.5 V the NMOS cascode and sink
do. The VBPC and VBNC diodes are sized so that the lower devices keep about
100 mV over Vdsat at tt and the stacks stay saturated at both swing ends at
every corner. The tail shares VBNC with the output branches, so its cascode
takes what the pair's Vgs leaves. With the pair's gates at 1.1 V, the starting
value of VCMI, the tail cascode was 22 mV into triode at ss_hot and had 31 mV
at ss_cold (``headroom`` with ``Pdk.vcmi`` at 1.1 V, 2026-12-23). VCMI is
therefore 1.2 V on SKY130 (``Pdk.vcmi``), which raises the tail node by 0.1 V
and leaves the pair over 1 V of Vds. Switches to VCMI must be PMOS or
transmission gates.

3. Results
==========

The figures of ``ota_dc`` and ``loop`` in this section come from
``signoff run signoff/stage-sky130.toml`` and those of ``headroom`` from
``signoff sim signoff/stage-sky130.toml headroom --schematic`` (both
2026-12-23, ngspice 45, after the benches gained the 0.85 pF load, the input
capacitance and the IBIAS capacitor of section 4, and the schematic devices
their junction areas), at the five corners of the locked specification on the
schematic.

3.1 ota_dc
----------

The open-loop figures are listed in the following table. ``end_gain_db`` is
the gain with the outputs at VCM +/- Vref/2 per side, the worse of the two
polarities. ``swing_v`` is the largest differential output, in steps of 0.1 V
from Vref outward, at which the gain stays at or above 55 dB.
``hand_gain_db`` comes from ``headroom`` at the same operating point, and
``tau_ns`` is 1 / (2 pi beta ugf).

=========  ==========  ===========  ============  =======  =======  ======  ======  =====  ======
Corner     dc_gain_db  end_gain_db  hand_gain_db  swing_v  ugf_mhz  beta    tau_ns  ocm_v  idd_ua
=========  ==========  ===========  ============  =======  =======  ======  ======  =====  ======
tt         70.28       67.47        70.29         1.0      174      0.427   2.14    0.901  310
ss_cold    70.82       68.09        70.84         1.1      191      0.426   1.95    0.900  304
ss_hot     69.45       63.23        69.46         0.9      145      0.429   2.57    0.901  314
ff_cold    69.65       67.83        69.66         1.1      202      0.425   1.86    0.901  306
ff_hot     68.69       63.26        68.70         0.9      153      0.428   2.44    0.901  316
=========  ==========  ===========  ============  =======  =======  ======  ======  =====  ======

The row ``ota_dc_gain`` (at least 55 dB) is met on the schematic at every
corner, and after extraction as well (section 7.4).

3.2 loop
--------

The loop gains of the amplify configuration are listed in the following
table. ``pm_deg`` is the smaller of the two margins, and ``t0_dm_db`` is the
differential loop gain at 1 kHz.

=========  ==========  ==========  ==========  ==========  ========  =========
Corner     pm_dm_deg   pm_cm_deg   fc_dm_mhz   fc_cm_mhz   tau_ns    t0_dm_db
=========  ==========  ==========  ==========  ==========  ========  =========
tt         78.7        87.9        94.4        21.3        1.69      61.0
ss_cold    78.4        87.5        103.5       25.4        1.54      61.7
ss_hot     79.5        89.5        78.5        20.4        2.03      60.1
ff_cold    78.3        87.1        109.3       21.0        1.46      60.7
ff_hot     79.5        88.1        82.9        16.9        1.92      59.5
=========  ==========  ==========  ==========  ==========  ========  =========

The stretch row ``phase_margin`` (at least 60 deg) is met on the schematic at
every corner. The differential loop gain at 1 kHz is 60 dB, about 2 dB below
the open-loop gain times the hand feedback factor of 0.434. At low frequency
the folding node still carries gain, which multiplies the pair's gate-drain
capacitance and lowers the feedback factor, and the stage's gain error is
counted from this loop gain.

3.3 headroom
------------

The least Vds - Vdsat of all stacked devices of ``ota`` and ``bias`` is listed
in the following table, with the outputs at VCM and at VCM +/- Vref/2 per side.

=========  ==================  ==================  ==================
Corner     at VCM (mV)         +Vref (mV)          -Vref (mV)
=========  ==================  ==================  ==================
tt         107, MTAIL          107, MTAIL          107, MTAIL
ss_cold    97, PMOS mirror     95, MSRC2           95, MSRC1
ss_hot     58, MTAILC          58, MTAILC          58, MTAILC
ff_cold    85, MTAIL           85, MTAIL           85, MTAIL
ff_hot     108, MTAIL          74, MPC2            74, MPC1
=========  ==================  ==================  ==================

Every stacked transistor is saturated at ss_cold and ff_hot, and at the other
three corners too.

4. Benches
==========

The benches are jinja2 templates in ``benches/``, rendered per kit into
``build/KIT/benches/`` by ``make views``, and listed in
``signoff/stage-sky130.toml``. Each instantiates ``bias`` and ``ota``, feeds
IBIAS from VDD, and clocks P1 and P2 at 25 MHz, P2 first, with gaps of 0.5 ns
and 0.7 ns. The post command ``nonoverlap-forge post BENCH`` reads the deck's
raw lines from ``$SIGNOFF_DIR`` and prints the figures.

4.1 Holding the CMFB net
------------------------

The CMFB net is held only by charge, so a small-signal analysis cannot find it.
Every OTA bench first finds an operating point with the CMFB net held through
1e12 H and a switch to a servo on the output common mode, then runs a clocked
transient of 30 periods in which the switch opens after 10 ns and the CMFB
settles on its own. The servo then holds the output common mode at the
transient's last-period mean, and the post fails if the held CMFB net differs
from its transient mean by more than 5 mV, or if the output common mode still
moves by more than 1 mV over the last five periods. The held net and the
transient agree within 0.03 mV at every corner.

The transient takes steps of at most 2 ns between the clock edges. Against
the 0.1 ns step it had before, ``ota_dc_gain`` and ``phase_margin`` of the
extracted SKY130 OTA came out the same to 0.0001 dB and 0.0001 deg at the
five corners, and those of the SG13G2 schematic moved by 0.0014 dB and
0.0001 deg at most (``signoff sim signoff/stage-KIT.toml ota_dc loop
--samples 0 -j 3``, ``--schematic`` on SG13G2, against the clean-clone CI
run of commit 06f2b06, 2026-12-24). A hand run of the extracted tt deck
moved the output common mode by 9 uV and the gains at the swing ends by
0.0014 dB at most. At 5 ns the common mode moved by 40 uV and the run was
no faster.

The switch is needed because the output common mode moves 1e4 times as much
as the CMFB net. A servo that stayed on through the inductor in the transient
kept pulling the net by microvolts, which set the common mode swinging slowly
by millivolts. The hold inductors are set to 1 H for the transient and back
to 1e12 H after it, and IBIAS carries 1 pF for its pin and line. With SG13G2's
PSP models, whose gate current flows in the inductors, the transient's first
time steps failed otherwise ('timestep too small' on IBIAS or VBP). The switch
opens the CMFB hold in either case, and a transient started with the servo
aimed 100 mV below VCM ended at the same CMFB voltage (SG13G2, ss_cold,
2026-12-23).

4.2 ota_dc, loop and headroom
-----------------------------

``ota_dc`` drives the inputs around VCMI and sets the output difference with a
DC servo through 1 Mohm into 1 F, which stays still in the transient and from
1 Hz up. It measures the gain at 1 Hz and the unity-gain frequency in ``.ac``
with 0.85 pF on each output, and the gain at the swing ends and beyond. It
also measures the capacitance into one input under differential drive at
1 MHz, from the current through a 0 V source in series with VINP, for the
feedback factor C2 / (C1 + C2 + Cin + 10 fF) and the time constant. That
capacitance holds the pair's gate-drain capacitance multiplied by the folding
node's gain, which the gate capacitance of the device alone leaves out (41 fF
against 58.6 fF on SKY130 at tt, 49 fF against 137 fF on an earlier SG13G2
sizing). On SG13G2 it moved by 8 % between 1 MHz and 100 MHz. The time
constant was checked by hand against the tt run (``tests/test_measure.py``).
The bench reads only node voltages and source currents, so it runs on an
extracted netlist as it does on the schematic.

``loop`` breaks both outputs between the OTA and its load with Tian's probe, a
series voltage source and a current source into the OTA side of each output,
and combines the voltage and current injections as Middlebrook's formula
does, in differential and in common mode. The probe was compared with a loop
of known return ratios (``tests/cases/tian_loop.sp``), whose margins it
reproduces within 0.01 deg.

``headroom`` prints Vds and Vdsat of every stacked transistor at the three
output levels, and gm, gds and gmbs of side 1 at VCM for the hand calculation
of section 2.3. Device values need the schematic's device names, so it runs
with ``--schematic``. It is run with ``make headroom`` at ss_cold and ff_hot,
and no row uses it, so ``signoff run`` does not run it.

5. Limits of this note
======================

The schematic devices carry the junction areas (``ad``, ``as``, ``pd``,
``ps``) of the library's rows, each parallel finger owning half of the inner
columns beside it as in one drawn row. The wiring comes only with extraction. Mismatch was not simulated, because
no OTA row has samples. The settling of a full-scale step, with slewing, is
measured by the stage's ``settling`` bench (stage datasheet, section 4, and
for SG13G2 the SG13G2 design note, section 2).

6. SG13G2
=========

6.1 Circuit
-----------

The SG13G2 ``bias`` and ``ota`` come from the same classes as on SKY130, with
other field values and additions that are fields of those classes. The
netlist writes ``sg13_lv_nmos``, ``sg13_lv_pmos`` and ``cap_cmim`` as the
kit's ngspice library defines them, with lengths in um (``w=4u``) and parallel
fingers as ``m``. The kit's model computes the junction areas of a schematic
device itself, so the SG13G2 schematic runs include the drain and source
junctions.

- ``Ota.boost`` gain-boosts each NMOS cascode. A diode-connected NMOS (MBD),
  fed with 10 uA from VBP (MBI), lifts the sink node S to Y, and an NMOS
  common-source stage (MBA, loaded by 80 uA from VBP through MBL) drives the
  cascode gate from Y. The stage's current sets its bandwidth into the cascode
  gates above the main loop's crossover (section 6.6); it was raised from
  40 uA when the whole stage's settling missed at ff_hot (SG13G2 design
  note, section 1). The tables and figures of sections 6.2 to 6.6 are of
  the 40 uA version. S settles at the
  difference of the two NMOS gate
  voltages, which rises with temperature as the sink's Vdsat does. The sink
  carries the cascode's 65 uA and the diode's 10 uA, so it has 15 fingers
  against the cascode's 13.
- ``Ota.p_boost`` is the mirror image for the PMOS cascodes, a PMOS diode
  from the folding node and a PMOS common-source stage fed from VBN, and the
  sources then carry the diode's current too. The design of this section
  leaves it unset, and section 6.6 gives the run with it.
- ``Bias.cascode_mirrors = False`` replaces both wide-swing cascode mirrors of
  the bias by plain diodes (MPD on VBP, MND on VBN) and simple PMOS mirrors
  into VBN and VBNC. A wide-swing mirror's input stack needs the diode's Vgs
  to exceed the bottom device's Vds plus the cascode's Vdsat. At 5 uA per
  finger the SG13G2 devices work near weak inversion, where Vgs is less than
  twice Vdsat, and the input cascodes of both mirrors were in triode at the
  hot corners (section 6.3). The OTA's tail and sinks then run at a Vds below
  the diode's, and the CMFB absorbs the small current error.

The devices that differ from SKY130 are listed in the following table. The
rest of the OTA and of the bias keeps the SKY130 finger sizes (PMOS 8 / 1 and
8 / 0.5, cascode-bias diodes 2 / 1 and 0.8 / 1).

====================  =====================  ======  ================  =========  ===========
Devices               Function               Type    Finger W/L (um)   Fingers    Current
====================  =====================  ======  ================  =========  ===========
MTAIL                 tail                   nfet    4 / 2             48         240 uA
MTAILC                tail cascode           nfet    4 / 1             48         240 uA
diffpair_cc           input pair             nfet    4 / 0.35          8 a side   120 uA a side
MSRC1, MSRC2          folding sources        pfet    8 / 1             37 each    185 uA each
MNC1, MNC2            NMOS cascodes          nfet    4 / 1             13 each    65 uA each
MSINK1, MSINK2        sinks on VBN           nfet    4 / 2             11 each    55 uA each
MSINKC1, MSINKC2      sinks on CMFB          nfet    4 / 2             4 each     20 uA each
MBD1, MBD2            boost level shift      nfet    8 / 0.5           1 each     10 uA each
MBA1, MBA2            boost amplifier        nfet    1 / 1             4 each     40 uA each
MBI1, MBI2            boost diode feeds      pfet    8 / 1             2 each     10 uA each
MBL1, MBL2            boost amplifier loads  pfet    8 / 1             8 each     40 uA each
CS1, CS2              CMFB sense             cmim    5 x 5             1 each     37.5 fF each
CR1, CR2              CMFB refresh           cmim    7 x 7             1 each     73.5 fF each
SA to SD              CMFB switches          n + p   1 / 0.13          16         transmission gates
MREF, MPULL, MND      bias NMOS              nfet    4 / 2             2 each     10 uA each
====================  =====================  ======  ================  =========  ===========

6.2 Sizing and hand figures
---------------------------

The hand figures take gm, gds and gmbs of side 1 from ``headroom`` (section
6.4). The intrinsic gain gm/gds of the NMOS cascode (about 25 at tt) and of
the sink (about 23) is a third of the PMOS cascode's, so without the boost the
NMOS branch would limit the gain. The boost stage's gain, gm / (gds + gds of
its load), was about 23 at tt with a 10 uA stage, which raises the NMOS branch's resistance by
that factor. The hand gain with the boost (``hand_gain_db``) agrees with
``dc_gain_db`` within 0.07 dB at every corner. The same devices without the
boost give more than 4 dB less at tt in the hand formula
(``tests/test_measure.py``).

The time constant sets the pair's current. On the sizing before the last (a
5 um pair at 170 uA), an ``ota_dc`` run at tt with 1 fF instead of 0.85 pF on
each output (2026-12-23) gave a unity-gain frequency of 788 MHz against
213 MHz, so each output carries 0.31 pF of its own, against 0.16 pF on SKY130
by the same two runs. It holds the CMFB sense capacitor (37.5 fF) and the
drain junctions that the kit's model computes for the cascodes' 26 fingers on
each output, which the SKY130 schematic leaves out. The folding node passed
0.89 of the pair's current to the cascode at ss_hot, and the pair's gm was
1.33 mS, so with the gate capacitance alone (beta = 0.437) the hand time
constant was (0.85 + 0.31) pF / (0.437 x 0.89 x 1.33 mS) = 2.24 ns, against
2.20 ns from ``ota_dc`` with the same beta. The capacitance into the input
under drive is larger than the gate capacitance (section 4.2), which lowers
beta to about 0.37 on SG13G2. With that beta the 5 um pair gave 2.60 ns at
170 uA, 2.42 ns at 200 uA and 2.32 ns at 220 uA, and a 4 um pair 2.25 ns at
240 uA. The pair therefore has 4 um fingers and the tail carries 240 uA.

VCMI is 0.9 V on SG13G2 (``Pdk.vcmi``). At 0.8 V the tail cascode was 44 mV
into triode at ss_hot (step 2 of section 6.3), because the pair's Vgs leaves
the tail node too low. Switches to VCMI must be PMOS or transmission gates.

VCM is 0.6 V (VREFP 0.85 V, VREFN 0.35 V). At 0.55 V the bottom of the swing
was short by 232 mV at ss_hot and 450 mV at ff_hot, and the bottom end was the
shorter one at every corner (sizing step 7 before VCM moved). At 0.6 V the
four ends are short by similar amounts (bottom at 1.2 V: 127 and
211 mV at ss_hot and ff_hot, top at 1.08 V: 162 mV at ss_hot, bottom at
1.08 V: 181 mV at ff_hot, section 6.4). Moving VCM further only moves the
shortfall from one end to the other.

The CMFB switches are transmission gates of 1 / 0.13 um. Such a gate conducts
30.5 uS at 0.6 V and 66 uS at 0.55 V at ss and -40 C (``make cmfb-switch``,
2026-12-23), as the design review found (DR14). The 73.5 fF refresh capacitor
therefore charges with a time constant of 2.4 ns at 0.6 V, against the 20 ns
of each phase.

6.3 Attempts
------------

The design was reached in the steps listed in the following table. Each step
was run with ``signoff sim`` on variants of the circuit in a scratch folder
(2026-12-23), and only the last is kept in the library.

====  ==========================================================  ==============  ==============================================
Step  Change                                                      dc_gain_db      What stopped it
====  ==========================================================  ==============  ==============================================
1     SKY130 sizes on SG13G2 devices                              50.3 (tt)       gain, bias NMOS cascode in triode
2     NMOS sinks 4 / 2, cascodes 4 / 1                            51.7 to 55.0    gain at the hot corners, -147 mV at VCM
3     NMOS 8 / 2 and 8 / 1, pair 3 / 0.5                          49.8 to 54.0    NMOS cascodes near triode, bias in triode
4     boost by a PMOS follower and an NMOS stage                  33 to 62        S moved from 0.30 to 0.48 V cold to hot
5     boost by an NMOS diode, as kept                             57.4 to 61.2    bias mirrors in triode, tau 2.45 ns at ss_hot
6     plain bias mirrors, VCMI 0.9 V, 150 uA tail                 57.4 to 60.8    tau 2.61 ns in ``ota_dc`` at ss_hot
7     5 um pair, 170 uA tail, sink counts the diode, VCM 0.6 V    58.1 to 61.2    tau 2.60 ns with the input's own beta
8     4 um pair, 240 uA tail                                      58.8 to 61.2    boost bandwidth below the loop's (section 6.6)
9     boost stage at 40 uA                                        58.8 to 61.2    none at VCM, see sections 6.5 and 6.6
10    boost stage at 80 uA (eight MBA, sixteen MBL fingers)       58.8 to 61.2    stage settling at ff_hot (SG13G2 design note)
====  ==========================================================  ==============  ==============================================

6.4 Results
-----------

The figures of ``ota_dc``, ``loop`` and ``headroom`` come from
``signoff sim CONFIG BENCH --schematic`` at the five corners, CONFIG an
unchanged copy of ``signoff/stage-sg13g2.toml``, and those at
1.08 V from the commands that ``make headroom`` runs (``signoff sim ...
headroom ota_dc --at vdd=1.08``), all on 2026-12-23 with ngspice 45 on the
schematic. The open-loop figures are listed in the following table.

=========  ==========  ===========  ============  =======  =======  ======  ======  =====  ======
Corner     dc_gain_db  end_gain_db  hand_gain_db  swing_v  ugf_mhz  beta    tau_ns  ocm_v  idd_ua
=========  ==========  ===========  ============  =======  =======  ======  ======  =====  ======
tt         60.34       58.56        60.34         0.6      238      0.374   1.79    0.602  677
ss_cold    60.81       59.70        60.81         0.7      268      0.373   1.59    0.622  644
ss_hot     58.76       46.41        58.81         0        186      0.380   2.26    0.586  668
ff_cold    61.20       60.48        61.20         0.7      290      0.366   1.50    0.602  697
ff_hot     59.92       43.89        59.98         0        200      0.375   2.12    0.550  709
=========  ==========  ===========  ============  =======  =======  ======  ======  =====  ======

The row ``ota_dc_gain`` (at least 55 dB) is met at every corner, and signoff's
item ``ota_dc_gain/schematic`` passes. The time constant is 2.26 ns or less at
every corner. The supply current of 644 to 709 uA, the boost stages
included, is up to 159 uA over the architecture's budget of 0.3 to 0.5 mA
for the OTA and 0.05 mA for the bias, and the stage keeps about 0.8 mA of
its 1.5 mA row for the rest.

The loop gains of the amplify configuration are listed in the following
table.

=========  ==========  ==========  ==========  ==========  ========  =========
Corner     pm_dm_deg   pm_cm_deg   fc_dm_mhz   fc_cm_mhz   tau_ns    t0_dm_db
=========  ==========  ==========  ==========  ==========  ========  =========
tt         71.4        93.9        121.5       7.0         1.31      49.1
ss_cold    71.4        94.4        136.8       9.9         1.16      49.4
ss_hot     72.7        95.0        94.7        5.6         1.68      48.0
ff_cold    70.5        94.0        146.9       7.6         1.08      49.5
ff_hot     72.4        94.5        101.1       4.2         1.57      48.8
=========  ==========  ==========  ==========  ==========  ========  =========

The differential loop gain at 1 kHz is 48.0 to 49.5 dB, 2.4 to 3.0 dB below
the open-loop gain times ``ota_dc``'s beta. A loop gain of 48 dB (251) leaves a
gain error of about 0.4 %, within the 0.5 % of ``residue_gain`` but with little
room for the capacitor ratio. The stage's ``gain`` bench will judge it.

The least Vds - Vdsat of all stacked devices of ``ota`` and ``bias`` is listed
in the following table, with the outputs at VCM and at VCM +/- Vref/2 per side.

=============  ==================  ==========================
Corner, VDD    at VCM (mV)         at the swing ends (mV)
=============  ==================  ==========================
tt, 1.2        40, MSINKC1         -15, MPC (top end)
ss_cold, 1.2   30, MSINKC1         16, MPC
ss_hot, 1.2    20, MTAILC          -127, MNC (bottom end)
ff_cold, 1.2   33, MSINKC1         32, MSINKC1
ff_hot, 1.2    46, MSINK1          -211, MNC (bottom end)
ss_cold, 1.08  26, MSINKC1         -90, MPC (top end)
ss_hot, 1.08   21, MTAILC          -162, MPC (top end)
ff_hot, 1.08   44, MSINK1          -181, MNC (bottom end)
=============  ==================  ==========================

Every transistor is saturated at VCM at 1.2 V at the five corners, and at
1.08 V at ss_cold, ss_hot and ff_hot.

6.5 Swing ends
--------------

At the swing ends a cascode leaves saturation at tt and at the hot corners,
and at every corner run at 1.08 V, as the architecture foresaw (section 8,
risk 1, and DR11). The incremental gain there, and the error of a residue at
the end if the whole output had that gain, 1 / (end gain x beta) of Vref, are
listed in the following table against the table's Vref/64 (1.5625 % of Vref).

=============  ==============  ==========  ==================
Corner, VDD    end_gain_db     beta        error (% of Vref)
=============  ==============  ==========  ==================
tt, 1.2        58.56           0.374       0.32
ss_hot, 1.2    46.41           0.380       1.26
ff_hot, 1.2    43.89           0.375       1.71
ss_cold, 1.08  57.19           0.362       0.38
ss_hot, 1.08   47.84           0.365       1.11
ff_hot, 1.08   38.21           0.365       3.37
=============  ==============  ==========  ==================

This figure is not a bound. A review bench with a continuous-time CMFB, ideal
C1 and C2 and a full-scale step (section 6.6) found closed-loop residue errors
of 0.38 to 0.88 % at 1.2 V, but 3.4 to 4.2 % at ss_hot, 2.7 to 3.0 % at ff_hot
and 1.4 to 1.6 % at ss_cold on 1.08 V, larger than the table above at ss_hot
and ss_cold. The ``ota_dc`` end gain is taken with the CMFB net held by the
servo at the transient's common mode, while the review bench let the common
mode move, and the cause of the difference was not separated. At 1.08 V the gain at VCM is also below 55 dB at ss_hot and ff_hot
(52.6 and 54.9 dB), although every device keeps at least 21 mV over Vdsat.
The SG13G2 stage's ``table`` bench and the 1.08 V crossings will judge these
cases, and ``spec:crossings:sg13g2`` stays pending. The change that would
recover the bottom end is a lower Vdsat in the NMOS branch at 125 C, with the
boost's level shift set for it. That was not tried in this work.

6.6 Review
----------

A fresh review of this section against the architecture and the locked
specification (2026-12-23) worked cases with its own ngspice benches, built
from the written ``bias`` and ``ota`` netlists of sizing step 8, and reported
the findings listed in the following table. The project's design review table
keeps them as R4-1 to R4-6.

=====  ========  ==================================================================  ==============================
Case   Severity  Finding                                                             Status
=====  ========  ==================================================================  ==============================
R4-1   serious   Full-scale steps leave 0.32 % (ss_hot) and 0.45 % (ff_hot) at        boost stage at 40 uA (step 9),
                 16 ns against 0.25 %, because the boost stage's 10 uA drives the     for which the review bench gave
                 cascode gates at 35 to 44 MHz, below the main loop's crossover.      0.16 and 0.29 %; open
R4-2   serious   The plain bias mirrors move the output common mode to 0.55 V at      open; the CMFB reference needs
                 ff_hot, and its sigma over 30 mismatch samples at tt is 13 mV.      a replica of the output branch
R4-3   serious   The loop gain of 48 to 50 dB leaves a gain error of 0.34 to         open; a PMOS boost raised the
                 0.40 %, against the 0.30 % of the plan's gain budget.               loop gain to 67 to 69 dB but
                                                                                     cost 23 % of the unity-gain
                                                                                     frequency
R4-4   serious   At 1.08 V the gain at VCM falls below 55 dB at the hot corners and  open until the 1.08 V crossings
                 the full-scale error passes Vref/64 at ss_hot and ff_hot.
R4-5   serious   A PMOS switch to VCMI at 0.9 V adds the kit's PMOS channel noise     for the sampler: size it well
                 (fnto 1.85), and a path held mostly by it gives a kT/C ratio of      under the input path's
                 0.73, under the 0.8 of ``ktc_noise``.                                resistance
R4-6   minor     The common-mode loop crosses over at 4 to 10 MHz, a time constant   open; larger sense capacitors
                 of 16 to 40 ns against a 19 ns phase.                               or shorter CMFB sinks
=====  ========  ==================================================================  ==============================

The review found no fault in the supply current, in the bootstrapped switch's
resistance at VCM = 0.6 V, in the thresholds, in the kT/C magnitude, in the
mismatch of the boost's sink node, in the CMFB refresh and in the DAC's switch
to VREFN. R4-1 was mended in step 9, which leaves the gain, the time constant
and the headroom as they were and adds 70 uA of supply current. The
PMOS-boosted variant of R4-3 was run with ``signoff sim`` on a scratch copy
(2026-12-23): 76.6 to 79.2 dB open loop and 67 to 69 dB of loop gain, but a
time constant in ``ota_dc`` of 2.87 ns at ss_hot, with a unity-gain frequency
about 23 % lower. The cause was not separated, and the PMOS cascode's gate,
which the boost no longer holds at high frequency, is the likely one. It is
not kept.

6.7 Limits of the SG13G2 note
-----------------------------

The SG13G2 bias and OTA have no layout. The boost loops were judged through the phase
margins of ``loop`` and the review's step runs, which include them. Mismatch was
simulated only by the review bench (R4-2).

7. Layout (SKY130)
==================

7.1 Floorplan
-------------

``Ota.layout()`` draws the OTA in 41.8 by 161.0 um (6722.5 um²), as
``make views`` prints it and ``signoff run`` of a scratch copy of
``signoff/stage-sky130.toml`` with ``--only drc,lvs,pex,lef`` reports the
area (2026-12-24). ``Bias.layout()`` draws the bias in 20.6 by 49.2 um
(1013 um², ``signoff run signoff/stage-sky130.toml``, 2026-12-23). The OTA is
mirrored about a horizontal axis through the input pair, side 1 (VINP, F1,
VOUTN) above it and side 2 below. The pair is a ``diffpair_cc`` instance on
the axis. From the axis outwards each half holds the following banks, each a
set of rows of one polarity in its own tap ring:

- the NMOS bank: half of the tail (13 fingers of the sink and 13 of its
  cascode), the sink row (9 fingers on VBN and 4 on CMFB) and the NMOS cascode
  row;
- the PMOS bank: the PMOS cascode row and the source in two rows of 13;
- the levels on which the clocks leave the left channel (section 7.3);
- the CMFB switches, one bank of four single-finger NMOS rows and one of
  PMOS rows;
- right of the switches, the CMFB sense capacitor (5 by 5 um) and the refresh
  capacitor (7 by 7 um), top plates taken up through via3 in met4.

Every diffusion and gate net of a row runs on a met1 bus to a via column at
the bank's side and on in met2 to a met3 track. The left channel holds VCM,
the biases, the supplies and the tail, sink, fold and input nets, and beside
the switch banks the four clocks, innermost. Right of the banks the clocks
cross the axis in columns between two VSS shields (section 7.3). Beyond them
the right channel holds the outputs, SENSEP and SENSEN and the CMFB's
floating nets RA, RB and CMFB. The pair's drains, gates and source
reach their tracks in met4. The pins lie on the tracks in met3, and the
whole block sits in a P+ ring. The inner nets CMFB, F1 and F2 are labelled
on their tracks. The VDD and VSS tracks are 2.8 um wide and the others one
via pad wide. With a VDD track of one pad's width, fed from its lower end
in the stage, the two halves' PMOS source banks sat 2.35 mV apart on VDD
(18.6 ohm between them at 130 uA a bank), and the stage extracted with
resistance gave every residue 7.9 mV high (stage datasheet, section 7.4). The bias places the bias cell's two ``mirror_cascode``
instances above an NMOS bank (reference and pulls in one 4/1 um row, the
VBNC diode in a second) and a PMOS bank (the VBPC diode), with a channel of
seven tracks on the left.

The plots below are drawn by ``make plots`` from the built GDS
(``nonoverlap-forge plot``, KLayout), the OTA's on 2026-12-24 and the
bias's on 2026-12-23.

.. figure:: images/ota.png

   OTA, side 1 above the axis.

.. figure:: images/bias.png

   Bias.

7.2 CMFB nets and the clocks
----------------------------

In the first drawing the CMFB's floating nets shared the left channel with
the clocks. Their tracks and met2 stubs ran beside P2B and P2 for tens of
um, and the extracted netlist gave CMFB 4.5 fF to P2B against 0.3 fF to P2,
and RA1 1.9 fF to P2B against 0.7 fF to P2. Charge from the unequal couplings
reaches the CMFB net in each non-overlap gap, and the output common mode
settled 40 mV above VCM at ss_cold in ``ota_dc`` (``signoff sim`` of
``ota_dc`` on the extracted OTA, 2026-12-23), still moving by 1.35 mV over
the drift window, so the bench refused the run. With the clock couplings
deleted from the extracted netlist, the same deck settled at VCM within
1 mV. With RA, RB and CMFB in a channel of their own on the right, every
coupling of those nets to a clock was 0.15 fF or less and equal to that to
the complement within 0.08 fF, and the output common mode lay 3.7 to 4.2 mV
above VCM at four corners and 12.5 mV above it at ss_cold, against 0.4 to
1.4 mV on the schematic. The case is listed in the design review as R8-1.
The couplings after the clocks were moved off the inputs are given in
section 7.3.

7.3 Clocks and the inputs
-------------------------

The input lines VINP and VINN enter in met4 at the left edge and cross the
left channel near the axis to the pair's gates, and no clock runs in that
band. The architecture lets no clock cross a summing node or run beside it,
and budgets the node's coupling to every clock line together at 0.1 fF
(section 3.4, item 1).

Each clock keeps its met3 track in the left channel only beside the switch
banks. In the lower half the track starts at the OTA's bottom edge, where
the stage feeds it, and in the upper half it ends at the top switch. Between
the PMOS bank and the switch banks of each half the clock leaves the channel
on a met2 level and runs right to a met3 column beyond the NMOS and PMOS
banks, which crosses the axis and meets the level of the other half. The
columns pass the pair at 10.7 um or more from the nearest input metal. The
levels and columns nest. P1, the innermost track of the channel, takes the
level nearest the switches and the outermost column, and P2B takes the level
nearest the PMOS bank and the innermost column, so no clock crosses another
and each phase runs beside its complement. A VSS level and column on either
side of the four shield them. In trial drawings (``signoff extract``,
2026-12-24), without the outer shield the CMFB track of the right channel
saw the outermost column alone over its length, 2.4 fF to P1 against
0.24 fF to P1B, and without the inner one the banks' CMFB exits saw the
innermost column, 0.33 fF to P2B against 0.14 fF to P2.

The coupling of each input to each clock in the extracted OTA is listed in
the following table. The figures before the change are those of the
previous layout (``signoff extract`` and ``nonoverlap-forge symmetry ota``,
2026-12-24), and the figures after it come from ``ota_symmetry`` in the run
of section 7.4.

==================  =============  =============  =============  =============
Part                before, VINP   before, VINN   after, VINP    after, VINN
                    fF             fF             fF             fF
==================  =============  =============  =============  =============
to P1               0.127          0.097          0              0
to P1B              0.061          0.061          0              0
to P2               0.061          0.061          0              0
to P2B              0.061          0.061          0              0
to every clock      0.311          0.280          0              0
==================  =============  =============  =============  =============

Before the change the input lines crossed all four clock tracks in met4.
P1, the track next to the pair, also ran within 3 um of the met1 that takes
VINP up the pair's left side. The pair is turned rather than mirrored, so
that of VINN lies on its right side, and P1's difference between the
halves, 0.030 fF, used most of the 0.05 fF of ``ota_balance``. After the change the
extraction holds no capacitance between an input and a clock.

The columns cross the CMFB and output exits of the NMOS and PMOS banks, met2
under met3, and each crossing adds about 0.05 fF. CMFB now couples 0.24 fF
to P1 and to P1B (0.14 fF before) and 0.14 fF to P2 and to P2B (0.04 fF
before), and each output 0.10 fF to every clock. Each coupling is equal to
that of the complement within 0.001 fF, so the charge of a phase and its
complement cancels. RA and RB are unchanged (at most 0.09 fF, each within
0.08 fF of its complement). The output common mode now lies 1.7 to 2.3 mV
above VCM at four corners and 9.7 mV above it at ss_cold (``ota_dc``,
section 7.4), against 3.7 to 4.2 mV and 12.5 mV with the previous layout in
a run of the same day.

7.4 Extracted figures
---------------------

The extracted figures come from ``signoff sim`` of ``ota_dc``, ``loop`` and
``ota_symmetry`` on a scratch copy of ``signoff/stage-sky130.toml`` (``-j
3``, 2026-12-24, C-only extraction, the bias extracted as well), and the
schematic ones from ``signoff sim`` of the same benches with
``--schematic`` (2026-12-23). They are listed in the following table.

=========  ============  ============  ============  ============  ==========  ==========  ==========  ==========
Corner     dc_gain_db    dc_gain_db    end_gain_db   end_gain_db   pm_deg      pm_deg      tau_ns      tau_ns
           schematic     extracted     schematic     extracted     schematic   extracted   schematic   extracted
=========  ============  ============  ============  ============  ==========  ==========  ==========  ==========
tt         70.28         70.27         67.47         67.46         78.7        78.2        2.14        2.27
ss_cold    70.82         70.81         68.09         68.11         78.4        77.9        1.95        2.07
ss_hot     69.45         69.45         63.23         63.18         79.5        78.9        2.57        2.73
ff_cold    69.65         69.65         67.83         67.83         78.3        77.8        1.86        1.97
ff_hot     68.69         68.68         63.26         63.22         79.5        78.9        2.44        2.59
=========  ============  ============  ============  ============  ==========  ==========  ==========  ==========

``tau_ns`` is that of ``ota_dc``, 1 / (2 pi beta ugf). The row
``ota_dc_gain`` (at least 55 dB) is met after extraction at every corner, and
the stretch row ``phase_margin`` (at least 60 deg) as well, at 77.8 to
78.9 deg. The wiring adds 744 fF to the block in all (``ota.wiring_fF`` of
the run of section 7.1), which lowers the unity-gain frequency by 3.5 to
4.1 % and the feedback factor from 0.427 to 0.418 at tt, so the time
constant rises by about 6 %. The differential loop gain at 1 kHz is 59.0 to
61.2 dB, as on the schematic. The previous layout, with 694 fF of wiring,
gave the same figures within 0.11 dB, 0.1 deg and 0.01 ns in a run of the
same day.

7.5 Symmetry
------------

``nonoverlap-forge symmetry ota`` reads the extracted netlist and compares
each coupling part with its mirror (architecture, section 3.4, item 2): each
output to each input and to each folding node, and each input to the CMFB
net and to each clock. It runs in ``signoff run`` as the command bench
``ota_symmetry`` under the project's row ``ota_balance`` (at most 0.05 fF
between the halves). The parts are listed in the following table (the same
run as section 7.4).

=========================  ==========  ==========  ===========
Part (side 1, side 2)      side 1 fF   side 2 fF   difference
=========================  ==========  ==========  ===========
VOUTN-VINP, VOUTP-VINN     0           0           0
VOUTN-VINN, VOUTP-VINP     0           0           0
VOUTN-F1, VOUTP-F2         5.114       5.114       0
VOUTN-F2, VOUTP-F1         0           0           0
VINP-CMFB, VINN-CMFB       0           0           0
VINP-P1, VINN-P1           0           0           0
VINP-P1B, VINN-P1B         0           0           0
VINP-P2, VINN-P2           0           0           0
VINP-P2B, VINN-P2B         0           0           0
=========================  ==========  ==========  ===========

The outputs leave on the right and the inputs on the left, so no output or
input couples to the other side's nets or to the CMFB net in the extraction.
Like the sampler's, the bench also prints each input's coupling to its own
and to the other output and to the clocks together (``clocks_worst_ff``),
and for P1 and P2 the coupling to the phase less that to the complement
(``pair_net_worst_ff``). The stage's budget for the clocks is 0.1 fF per
summing node, and the OTA's share is 0 fF in this run.
Outside the pair, which is turned rather than mirrored, the li, met1, met2
and met3 of the two halves are mirror images (``tests/test_stage.py``).
The coupling between two adjacent tracks was compared with a hand figure.
VCM and VBN run side by side in the left channel over 148.3 um, 0.36 um
apart. As parallel plates of met3's 0.845 um thickness in oxide
(34.5 aF/um²) they give 12.0 fF, without the fringe. The extraction gives
14.9 fF for the pair, with the fringing fields and a few stub crossings.

7.6 Resistance
--------------

The OTA is also extracted with resistance, outside CI (``signoff sim`` of
``ota_dc`` and ``loop`` on a scratch copy of ``signoff/stage-sky130.toml``
whose ``ota`` entry sets ``parasitics = "rc"``, ``-j 3``, 2026-12-24, 6972
resistors, 44 minutes). The figures against the C-only ones of section 7.4
are listed in the following table.

=========  ===========  ===========  ==========  ==========  ==========  ==========  ==========  ==========
Corner     dc_gain_db   dc_gain_db   pm_deg      pm_deg      fc_dm_mhz   fc_dm_mhz   loop tau    loop tau
           C only       RC           C only      RC          C only      RC          C only ns   RC ns
=========  ===========  ===========  ==========  ==========  ==========  ==========  ==========  ==========
tt         70.27        70.34        78.2        82.7        88.8        73.5        1.79        2.17
ss_cold    70.81        70.90        77.9        81.8        97.5        81.7        1.63        1.95
ss_hot     69.45        69.51        78.9        83.3        73.8        61.8        2.16        2.58
ff_cold    69.65        69.72        77.8        82.3        102.8       84.1        1.55        1.89
ff_hot     68.68        68.72        78.9        83.0        77.9        65.8        2.04        2.42
=========  ===========  ===========  ==========  ==========  ==========  ==========  ==========  ==========

The gain moves by less than 0.1 dB. The resistance of the long met3 tracks
and of the narrow met1 buses lowers the loop's crossing by 15 to 18 % and
raises the phase margin by 4 to 4.5 deg, so the loop's time constant rises
by 18 to 22 %. ``ota_dc``'s time constant rises by 3 to 4 % (2.06 to
2.81 ns). The previous layout, extracted in the same way on the same day
(``loop`` at tt and ss_cold only), crossed at 75.0 and 83.0 MHz, so the new
drawing loses a further 2 % of the crossing with resistance. The cause was
not traced.

The differential loop gain at 1 kHz is 29.8 to 31.2 dB in the runs with
resistance, against 59.0 to 61.2 dB with capacitance alone, and it was 32.1
and 31.4 dB with the previous layout at tt and ss_cold. The open-loop gain
of ``ota_dc`` moves by less than 0.1 dB with resistance, so the ``loop``
figure is not taken as the OTA's. Its cause was not traced either.

The stage's settling has a margin of seven to one on SKY130 (stage
datasheet, section 4), but the architecture extracts resistance in CI when
the stage's settling moves by 0.02 % of the step, and that is judged on the
extracted stage. In the ``loop`` run with resistance the output common mode
at ss_cold settled 37.5 mV above VCM, against 9.8 mV with capacitance alone
and 10.1 mV in the ``ota_dc`` run with resistance at the same corner. The
previous layout gave 39.8 and 12.7 mV in the ``loop`` runs of the same day.
The cause was not separated.

7.7 Limits of the layout
------------------------

The OTA is tall and narrow (161.0 by 41.8 um), because every bank of a half
is stacked above the last; the stage's floorplan may want the switch banks
and capacitors beside the PMOS bank. The rows have no dummy fingers at their
ends, and the tail is split between the halves rather than drawn in common
centroid with the pair. The output common mode after extraction lies up to
9.7 mV above VCM (ss_cold), against 1.4 mV on the schematic. Mismatch was
not simulated on the extracted netlist.
