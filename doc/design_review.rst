.. ----------------------------------------------------------------------------
.. design_review.rst : design review findings and their coverage
.. ----------------------------------------------------------------------------

=============
Design review
=============

The residue stage samples a differential input through bootstrapped switches
onto C1 and C2, resolves it against +Vref/4 and -Vref/4, and amplifies it by 2
with C2 flipped around a folded-cascode OTA, at 25 MS/s on SKY130 and IHP
SG13G2. Each row of the table below says what it was found from:

- DR1 to DR14: the design review of the architecture, held before any design
  work began, from the requirements and the architecture alone, with
  concrete cases worked by hand and several with short ngspice runs on the
  kit models. Every fix is now part of the architecture, with no requirement
  eased.
- R2-1: a second review of the plan, from the plan and the specification,
  with nothing simulated.
- R3-1: a size sweep at the review of the foundation, which ran
  ``signoff`` on the two drawn primitives at other sizes than the stage's.
- R4-1 to R4-6: a fresh review of the SG13G2 OTA (OTA datasheet, section
  6.6), from cases worked with ngspice benches of the review's own.
- R5-1 to R5-3: the runs of the whole SKY130 stage and its crossing corners,
  whose mends changed the plan's switch types.
- R6-1 to R6-8: a fresh review of those switch changes and of the sub-ADC's
  timing (the sub-ADC datasheet, section 2), from the requirements, the
  plan and the changes, with cases worked in ngspice benches of the
  review's own on the generated schematics.
- R7-1 to R7-3: a fresh review of the capacitor array's layout, which holds
  both halves in one cell mirrored about the stage's axis where the plan's
  floorplan had one array per half. They were found from the requirements,
  the plan and a description of the drawn array with its extracted figures,
  with Magic extractions of shapes drawn for the review and an ideal
  flip-around stage in ngspice.
- R8-1: the runs of the OTA's first layout on its extracted netlist.
- R9-1 to R9-11: a fresh review of the sampler's layout, from the
  requirements, the plan and a description of the drawn sampler with the
  couplings of its C-only extraction, with hand calculations and nothing
  simulated.
- R10-1: the stage extracted once with wiring resistance (stage
  datasheet, section 7.4).

1. Findings
===========

Each finding is listed in the following table with its failing case, its fix
and the test or run that covers it, where a step is one of the order of work
in the architecture, section 7.

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - ngspice ignores ``.ic`` and ``.nodeset`` in ``.op``, ``.ac`` and
       ``.noise``, so a node held only by charge (the CMFB control net, a
       bootstrapped gate, a comparator's capacitor node) falls to 0 V or
       leaves the matrix singular. A SKY130 bootstrapped gate set to 2.7 V by
       ``.ic`` sat at 6e-11 V in ``.op``, and its ``.noise`` gave 11.7 uV
       against a kT/C of 101.8 uV.
     - Serious
     - The OTA gain is measured in a clocked transient, or in ``.ac`` with
       the CMFB control net held, and the bench is named ``ota_dc``. Every
       charge-held node that a small-signal bench needs is a labelled net,
       held through a 1e12 H inductor to its value at the end of a clocked
       transient, and the bench fails if the two differ by more than 5 mV
       (the architecture, sections 2.3 and 6.2).
     - On SKY130, ``ota_dc``, ``loop`` and ``headroom`` hold the CMFB net
       (a labelled net of ``ota``) through 1e12 H and a switch that opens in
       the clocked transient, and their post fails when the held net and the
       transient differ by more than 5 mV or the common mode has not settled.
       At five corners the two agree within 0.03 mV (``signoff sim ... ota_dc
       loop headroom --schematic``, 2026-12-23, OTA datasheet, section 4.1).
       ``tests/test_measure.py`` holds a case 0.1 mV past the limit on each
       side, which fails. On SKY130 the ``ktc`` bench holds the four
       bootstrapped gates (the labelled net GATE of ``bootstrap_switch``)
       through 1e12 H at their values 1 ns before the end of a tracking
       phase of a clocked transient, and its post fails beyond 5 mV
       (sampler datasheet, section 4; ``signoff run``, 2026-12-23, at five
       corners). The held gates are forced by the hold, so that check shows
       the right nodes and values were taken. ``capgain`` comes with the
       layout. The rows ``stage-KIT:spec:ota_dc_gain`` stay pending until the
       OTA is laid out, and ``stage-KIT:spec:ktc_noise`` until the sampler
       is laid out (SKY130) or simulated (SG13G2).
   * - DR2
     - A 10/0.15 um nfet_01v8 switch onto 400 fF, with ``.noise`` from 1 Hz
       to 1 THz, gives a ratio sqrt(kT/C)/onoise of 1.12 at tt and 1.50 at
       ff_cold, because the kit's channel-noise model gives less than kT/C.
       The first range of 0.9 to 1.1 could not be met on SKY130, although a
       100 ohm resistor gives 1.002 and sg13_lv_nmos 0.996 to 1.002.
     - Serious
     - The trnoise source is sized from k, the corner's temperature and the
       sampling capacitance, and the held case is the whole sampling path
       with the 50 ohm source. The locked range is 0.8 to 1.25, which still
       catches a missing sqrt(2) or a doubled capacitance. A wrong
       temperature (at most 13 % in rms) lies inside that range, so
       ``measure.ktc`` is tested against a hand calculation at 27 C and
       125 C (the architecture, sections 2.3 and 6.3).
     - On SKY130 the ``ktc`` bench runs ``.noise`` of the whole held
       sampling path with the 50 ohm sources and gives a ratio of 1.002 to
       1.191 at the five corners, least margin at ss_cold, where the summing
       switch's PMOS gives most of the noise (``signoff run``, 2026-12-23,
       sampler datasheet, section 5). ``measure.ktc`` is tested against kT/C
       by hand at 27 C and 125 C, a doubled capacitance and a wrong
       temperature fail, and the bench's held charge on a network of
       resistors only gives 1.00 at 27 C and 125 C in ngspice (tests of the
       measurements). ``stage-sky130:spec:ktc_noise`` stays pending until the
       sampler is laid out, and the SG13G2 row until its sampler is run.
   * - DR3
     - On SKY130 an nfet_01v8 input device at 55 uA needs a Vgs of 0.757 V
       at ss_cold, so at a 0.9 V input common mode the tail node sits at
       0.06 V (W/L 6/0.3) to 0.18 V (W = 100 um), below the 0.2 to 0.25 V
       that a cascoded tail needs. On SG13G2 an NMOS summing-node switch at
       0.8 V with its gate at 1.2 V has an on-resistance of 12.5 Mohm at
       ss_cold.
     - Serious
     - The OTA input common mode VCMI is a stage pin of its own on both
       kits, about 1.1 V on SKY130 and 0.8 V on SG13G2, confirmed by the
       ss_cold headroom check. Switches that connect VCMI, VREFP or the top
       of the output swing are PMOS or transmission gates (the architecture,
       sections 3.1 and 3.3).
     - The ``headroom`` bench prints Vds - Vdsat of every stacked
       transistor of ``ota`` and ``bias`` with the outputs at VCM and
       VCM +/- Vref/2 (``make headroom``). With VCMI at 1.1 V the SKY130 tail
       cascode was 22 mV into triode at ss_hot, so VCMI on SKY130 is now
       1.2 V, and every stacked device keeps at least 95 mV at ss_cold,
       74 mV at ff_hot and 58 mV at ss_hot (2026-12-23, OTA datasheet,
       section 3.3). VCMI on SG13G2 is 0.9 V since its OTA was sized. The
       SKY130 sampler's switch from the summing node to VCMI is a
       transmission gate whose PMOS, four 4/0.15 um fingers, carries it at
       ss_cold, where the NMOS is nearly off (743 Mohm); a single finger gave
       30.1 dB of SFDR at ss_cold (sampler datasheet, section 3). The rows
       ``spec:cell:KIT/ota`` stay pending until the OTA is laid out.
   * - DR4
     - The amplify-phase load is about 0.85 pF per side, not 0.7 pF, and at
       ss_hot gm/Id falls to 12.75 on SKY130 and 12.3 on SG13G2 (15.5 and
       16.1 at tt), so with 55 uA per side settling takes 17.4 ns and 16.9 ns
       against 16 ns. In the other direction, a quarter-width pair in
       moderate inversion raises tau only about 1.6 times, so a design with
       tau below 1.67 ns hides the input_pair_quarter_w fault.
     - Serious
     - The load is budgeted item by item and the pair is sized at the ss_hot
       gm/Id, about 65 uA per side. The target at the worst corner is a tau
       of 2 to 2.3 ns (an error near 0.06 to 0.1 % at 16 ns), and spare
       current goes to gain and the other rows (the architecture,
       section 3.3).
     - ``diffpair_cc`` is drawn at 8 fingers of 3 um by 0.35 um per side
       (24 um). At 65 uA per side its ss_hot gm/Id is 14.2 and its gate
       capacitance 51 fF (58 fF extracted), for a hand tau of 2.2 ns at the
       worst corner (``make sizing``, primitives datasheet, section 3). It is
       clean in DRC, LVS, extraction and LEF on SKY130. The OTA's benches
       load each output item by item (the items add to 724 fF, below the
       plan's 0.85 pF), and the differential loop's crossover gives
       1 / (2 pi fc) = 2.03 ns at ss_hot, the worst corner, and 1.46 to
       1.92 ns elsewhere (``loop``, with junction areas on the schematic
       devices, 2026-12-23, OTA datasheet, section 3.2).
       The ``settling`` bench of the whole stage, with slewing and the next
       stage's 563.6 fF per side, gives 0.010 to 0.033 % at the five corners,
       with tau of 1.54 to 1.87 ns, and 0.017 to 0.115 % at the crossing
       corners (stage datasheet, section 4; crossings report). The fault
       input_pair_quarter_w is caught at one of the five corners, 0.549 % at
       ss_hot (``signoff run``, 2026-12-23, stage datasheet, section 6). The
       design's tau lies below the 2 to 2.3 ns target, and it was not
       slowed to widen that catch.
   * - DR5
     - The comparator's input capacitance Cp loads the C onto 3C node, so
       its offset is referred to the input as sigma (4C + Cp)/4C. On SG13G2,
       with 4C = 40 fF, Cp about 11 fF and the 8 mV sigma first budgeted,
       3 sigma reaches 30.6 mV of the 31.25 mV limit and leaves 0.65 mV for
       the mean.
     - Serious
     - The offset is budgeted as sigma (4C + Cp)/4C with 4C at least 5.7 Cp
       (about 62 fF), which leaves a 3 mV mean within Vref/16 on SG13G2.
       The 2 x 4C of the next sub-ADC is counted in the settling load (the
       architecture, section 3.3).
     - On SKY130 the ``subadc`` cell refuses a unit capacitor whose 4C is
       below 5.7 times the comparator's input by hand (12.0 fF), and takes
       the least that reaches it, 2.8 um, 4C = 69.6 fF (sub-ADC datasheet,
       section 3; tests of the sub-ADC). The comparator bench at 30 samples
       at tt gives mean +/- 3 sigma of -29.9 to 26.9 mV (HI) and -28.0 to
       23.6 mV (LO) against +/-50 mV (``signoff run``, 2026-12-23). The
       2 x 4C of the next sub-ADC enters the settling load with the stage.
       The rows stay pending until the sub-ADC is laid out, and on SG13G2
       until its sub-ADC is run.
   * - DR6
     - Code 01 at Vi = +/-0.2 Vref holds only while the threshold error is
       below Vref/20. On SG13G2 at ss_cold an error of -28 mV passes
       threshold_hi (31.25 mV), yet the comparator flips at 97 mV, under
       Vi = 100 mV, which gives code 10 and a residue error of 100 % of Vref.
     - Serious
     - The systematic threshold error, kickback and charge injection
       included, is budgeted at Vref/32 at every corner and crossing, and the
       datasheet prints its margin (the architecture, section 3.3).
     - On SKY130 the systematic threshold error on the schematic is 0.7 to
       3.6 mV at the five corners and 3.2 mV at most at the crossings, with
       a previous conversion beyond the threshold before each level tested,
       kickback and switch charge included, within Vref/32 = 25 mV by 21 mV
       or more (``signoff run`` and ``make crossings``, 2026-12-23, sub-ADC
       datasheet, section 6, which prints the margin). On the way there the
       comparator's tail kick on the floating charge-sharing nodes moved the
       thresholds by up to 66 mV at ss_cold, which the tail's turn-on with
       tracking removed (same datasheet, section 3), and the resets to VCM
       left a memory of the previous input at 1.62 V (R6-1).
       ``table_codes`` is 0 at the five corners and at the crossings. Both
       are to be repeated after extraction, and ``spec:crossings:sg13g2``
       is pending.
   * - DR7
     - Coupling Cf from a summing node to its own output gives a gain of
       (C1 + C2)/(C2 + Cf), and 1 fF on 200 fF gives 1.990, the whole
       tolerance. After the finite-gain error (0.18 %) and a 3 sigma ratio
       error on SG13G2 (0.18 %), only 0.28 fF of net coupling is left.
     - Serious
     - Net coupling from a summing node to its output is budgeted at
       0.25 fF per side, the top-plate nets are shielded to a quiet supply,
       and ``measure.capgain`` includes the coupling capacitances (the
       architecture, sections 3.3 and 6.3).
     - ``measure.capgain`` exists with the coupling term and is tested
       against the charge equations solved apart and against 1 fF on 200 fF
       by hand (tests of the stage benches). On the SKY130 schematic its
       arithmetic gives 1.99858 at tt against the simulated 1.99829 (stage
       datasheet, section 5). residue_gain after extraction comes with the
       layout, and the capgain row then reads extracted capacitances.
   * - DR8
     - On SG13G2 at VDD = 1.08 V and 125 C, with VCM at 0.6 V, a +Vref
       residue puts an output at 0.85 V. That leaves 0.23 V for a PMOS
       source and cascode that need 0.21 to 0.30 V.
     - Serious
     - VCM on SG13G2 is 0.55 V (VREFP 0.8 V, VREFN 0.3 V). The references
       stay at nominal in the crossing runs, and the headroom check includes
       VDD - 10 % (the architecture, sections 2.1 and 6.6).
     - The SG13G2 VCM is 0.6 V in the library's PDK data (OTA datasheet,
       section 6). Every bench ran at the SG13G2 crossings on 1.08 V with the
       references at nominal: ``ota_dc_gain``, ``residue_gain``,
       ``settling`` and ``table_residue`` miss there (crossings report,
       section 4), and ``spec:crossings:sg13g2`` stands with those figures.
   * - DR9
     - At step 1 no ``table`` bench exists, so ``signoff sim --schematic``
       exits non-zero and the ring check has no capacitor array to check.
       CI would be red although both items are on the pending list.
     - Serious
     - A ``make check`` step that a ``spec:`` row of the pending list covers
       is run and printed, and gates CI only once that row is removed, as
       ``signoff run`` does for its own items (the architecture, section 5).
     - Covered now. The ``table`` step of ``make check`` runs
       ``signoff sim ... table --schematic --corner tt`` for both kits and
       fails the build only once ``spec:table:KIT/schematic`` has left the
       pending list. ``.ci/run`` is green at step 1 with those rows pending.
       The ring check is written in step 3 and is gated in the same way by
       ``spec:check:rings``.
   * - DR10
     - Per kit the plan needs about 136 runs (50 corner runs with the stretch
       rows, capgain, 60 mismatch samples, 20 fault re-runs and the
       schematic table), or 52 to 55 CPU-minutes at its own caps and over 104
       for both kits before DRC, LVS, extraction and rebuilds. A
       150-transistor stage took 15 s for 200 ns on SKY130 (6 s of it loading
       the models) and 14 s on SG13G2, and 25 s and 41 s for 560 ns.
     - Serious
     - A run ledger sets a cap per bench, and each bench runs on the smallest
       cell that defines its figure (``ota``, ``sampler`` with ``clockgen``,
       ``subadc``). CI runs the schematic table at tt only, and every bench
       is timed when it is written and entered in the ledger of the CI
       budget (the architecture, section 6.6).
     - The CI budget holds the measured time of ``.ci/run`` per step and a
       ledger of every bench's time a run, the stage benches included, each
       on the smallest cell that defines its figure. The whole ``.ci/run``
       was timed on two cores and on eight with the stage (CI budget,
       section 1).
   * - DR11
     - At 1.08 V and 125 C, with VCM at 0.6 V, a +Vref output of 0.85 V left
       the SG13G2 PMOS source and cascode 0.23 V against the 0.32 to 0.40 V
       that they need, and at 1.2 V a -Vref output left the NMOS cascode
       0.10 to 0.15 V against a Vdsat of 0.16 to 0.20 V. Four stacked devices
       under 0.5 V of swing need 1.14 to 1.30 V.
     - Serious
     - VCM is set from all four swing ends together, each output-branch
       device is sized for a low Vdsat with cascode biases that track
       temperature, and the gain comes from the cascodes, boosted where
       needed. A full-scale case that still misses stays listed with its
       best figure.
     - The SG13G2 OTA boosts its NMOS cascodes with a level shift that
       tracks the sink's Vdsat, and VCM is 0.6 V from the four ends
       (OTA datasheet, section 6). ``headroom`` at the five corners and, by
       ``make headroom``, at ss_cold, ss_hot and ff_hot on 1.08 V
       (2026-12-23) shows every transistor saturated at VCM. At the swing
       ends a cascode leaves saturation by up to 211 mV at 1.2 V and 181 mV
       at 1.08 V, and the end gain's error bound exceeds Vref/64 at ff_hot
       (1.71 % at 1.2 V, 3.39 % at 1.08 V). The SG13G2 ``table`` gives 0.41
       to 0.91 % of Vref at the five corners and 2.99 to 3.20 % at the hot
       corners on 1.08 V (SG13G2 design note; crossings report, section 4),
       which stays listed.
   * - DR12
     - The crossings run each block's shortest bench, which for the OTA
       holds the output at VCM, so a +Vref residue with its PMOS cascode in
       triode at ff_hot and 1.08 V passes unseen.
     - Serious
     - ``ota_dc`` also prints the gain at VCM +/- Vref/2 per side, the
       levers are chosen by the worse of that and the gain at VCM, and the
       crossings also run ``table`` and ``settling`` at +/- Vref at ss_hot
       and ff_hot on 1.08 V.
     - ``ota_dc`` prints ``end_gain_db`` on both kits, and on SG13G2 it was
       run at 1.08 V by ``make headroom`` (2026-12-23). The SG13G2 sizing
       was judged by both figures (OTA datasheet, sections 6.4 and 6.5). On
       SKY130 ``make crossings`` ran every bench, ``table`` and ``settling``
       at +/- Vref included, at ss_hot and ff_hot on 1.62 V, where the OTA's
       end gain falls to 41.5 and 44.2 dB. The table's worst residue error
       there is 0.59 and 0.62 % of Vref against 1.5625 %, and the settling
       error 0.092 and 0.066 % (crossings report). The SG13G2 crossings come
       with its stage, and ``spec:crossings:sg13g2`` stays pending. On
       SG13G2 ``make crossings`` ran ``table`` and ``settling`` at ss_hot
       and ff_hot on 1.08 V: 3.20 and 2.99 % of Vref, 0.103 and 0.362 %
       (crossings report, section 4), listed with those figures.
   * - DR13
     - After the order of work was changed, neither the SG13G2 schematic
       step nor the SG13G2 layout step named its faults, so following the
       order to its end left ``stage-sg13g2.toml`` with no ``[[fault]]``.
     - Serious
     - Step 3 of the order adds the three faults that the schematic rows
       catch and the 1.08 V full-scale crossing, and step 6 adds the layout
       faults on SG13G2.
     - The ``faults`` check of ``signoff run signoff/stage-sg13g2.toml``
       catches input_pair_quarter_w, c2_one_unit_short and threshold_cap_2c
       on the SG13G2 schematic (2026-12-23, SG13G2 design note, section 4).
       The layout faults' rows stay pending until SG13G2 is drawn.
   * - DR14
     - At ss, -40 C and 1.2 V a 1 / 0.13 um transmission gate conducts
       65 uS at 0.55 V and 30 uS at 0.6 V. The DAC's zero level sits in
       series with C1 in code 01, so RC under 0.3 ns needs about 22 um per
       device at 0.6 V.
     - Minor
     - VCM joins the nodes whose switches are PMOS or transmission gates,
       sized at ss_cold at the chosen common mode, and their charge injection
       is carried in the gain and threshold budgets.
     - The SG13G2 OTA's CMFB switches to VCM are 1 / 0.13 um transmission
       gates, whose 30.5 uS at 0.6 V, ss and -40 C (``make cmfb-switch``,
       2026-12-23) charge the 73.5 fF refresh capacitor with a time constant
       of 2.4 ns against a 20 ns phase (OTA datasheet, section 6.2). On
       SKY130 the switches to VREFP and VREFN are transmission gates
       (2/0.15 um NMOS, 6/0.15 um PMOS) sized at ss_cold, and the switch to
       VCM and the flip switch are bootstrapped NMOS, because no
       transmission gate near VCM carries them at ss_cold (R5-1, R5-2). The
       ``gain`` and ``comparator`` benches at ss_cold give 1.99844 and
       3.0 mV (``signoff run``, 2026-12-23).
   * - R2-1
     - With two stages, the second on the inverted clock, one CLK edge ends
       the first stage's p2 and the second stage's p1e. If p2 falls 0.2 ns
       before that p1e (for example when taken from an early tap), the flip
       switch opens while the next stage still tracks, and its
       signal-dependent charge is sampled with the OTA out of feedback,
       which no bench with fixed load capacitors can see.
     - Serious
     - The clock generator will carry the rule that its CLK-to-p2 fall delay
       exceeds the CLK-to-p1e fall delay of a stage on the inverted clock by
       a stated margin at every corner, skew between stages included. Its
       description states which CLK level amplifies, and a ``clockgen``
       bench checks the rule.
     - On SKY130 the ``clockgen`` bench runs a second generator on CLK
       inverted by one library inverter and prints ``handover_ns``, the time
       from that generator's P1E switch being fully open to this one's P2
       switch starting to open. The project's row ``clock_handover`` asks
       for 0.1 ns, and the schematic gives 0.31 to 0.46 ns at the five
       corners (``signoff run``, 2026-12-23, clock generator datasheet,
       section 3). The clock generator's datasheet states that CLK low
       amplifies. The rows stay pending until it is laid out, and the
       SG13G2 generator comes with the SG13G2 stage.
   * - R3-1
     - ``diffpair_cc`` at finger widths of 0.42 to 0.8 um failed DRC (ct.1_b,
       ct.2, ct.4, li.1, li.3, li.6, li.c1, li.c2, mcon.2, m1.2) and LVS (D1
       shorted to D2, and G1 to G2, S and B); at 1.0 and 1.2 um it failed DRC
       (ct.2, ct.4, m1.2, mcon.2, met1.2). ``guard_ring`` of either polarity
       failed DRC at 0.42 to 0.6 um (ct.4, li.3, li.c2, m1.2, met1.2). The
       buses were placed around the centre of the diffusion whatever its
       width, so on a narrow finger they ran over the gate straps and pads
       and off the li stripes. The stage's switches, gates and cascodes need
       such fingers.
     - Serious
     - The bus stack of a row is placed by one function for both
       primitives: centred on the diffusion where its top bus keeps the met1
       and mcon spacing to the gate pads, otherwise starting under the pads
       and going on below the diffusion, each column's li reaching its own
       bus. The pair's rows move apart as far as their lowest buses need,
       and its gate wires start at the pad's enclosure. A single-finger gate
       strap is centred on the grid, which a 0.155 um length needed. The
       least finger width stays at the rule's 0.42 um.
     - The size set of 49 cells (primitives datasheet, section 5) is signed
       off in DRC, LVS, extraction and LEF in every ``signoff run
       signoff/stage-sky130.toml`` (clean on 2026-12-23), and ``make
       size-sweep`` ran DRC and LVS clean on 630 sizes outside CI
       (2026-12-23). ``tests/test_primitives.py`` checks the bus heights
       against a hand calculation, the refusal of a size one step past each
       rule, and the pins of the least sizes.
   * - R4-1
     - A full-scale step of the SG13G2 OTA in closed loop left 0.32 % at
       ss_hot and 0.45 % at ff_hot after 16 ns, against 0.25 %, while the
       same steps with the cascode gates held left 0.05 % and 0.015 %. The
       boost stage's 10 uA drove the cascode gates at 35 to 44 MHz, below
       the main loop's 93 to 144 MHz.
     - Serious
     - The boost stage runs at 40 uA (amplifier four times as wide, load
       eight feed fingers), for which the review bench gave 0.16 % and
       0.29 %. The 0.29 % at ff_hot still misses and stays open.
     - The stage's ``settling`` bench on SG13G2 gave 0.252 % at ff_hot with
       the 40 uA boost, and 0.207 % with 80 uA, which is kept (SG13G2 design
       note, section 1; ``signoff run``, 2026-12-23).
   * - R4-2
     - With plain bias mirrors the SG13G2 output common mode lands at
       0.550 V at ff_hot and has a sigma of 13 mV over 30 mismatch samples
       at tt, and full-scale settling at ff_hot worsens as it falls.
     - Serious
     - None yet. A CMFB reference from a replica of the output branch, or
       mirror diodes at the Vds of their outputs, would hold it.
     - Open, with the ``settling`` and ``table`` benches of the SG13G2 stage.
   * - R4-3
     - The SG13G2 loop gain of 48 to 50 dB leaves a gain error of 0.34 to
       0.40 %, against the 0.30 % of the gain budget (architecture, section
       3.3, item 3), so a 3 sigma capacitor ratio takes the gain past 0.5 %.
     - Serious
     - None kept. A PMOS-boosted variant gave 67 to 69 dB of loop gain, but
       a time constant of 2.87 ns at ss_hot (OTA datasheet, section 6.6).
     - ``residue_gain`` is 1.9920 to 1.9936 at the five corners and
       ``residue_gain_mc`` 1.9914 to 1.9949 on the SG13G2 schematic
       (``signoff run``, 2026-12-23), met with 0.0014 of margin; on 1.08 V
       it misses (crossings report, section 4).
   * - R4-4
     - At 1.08 V the SG13G2 gain at VCM is 52.6 dB at ss_hot and 54.9 dB at
       ff_hot, and a review bench found full-scale residue errors of 1.4 to
       4.2 % of Vref at ss_cold, ss_hot and ff_hot, against Vref/64.
     - Serious
     - None yet. The OTA datasheet (section 6.5) no longer calls its
       end-gain figure a bound.
     - Confirmed by the SG13G2 crossings: 2.99 to 3.20 % of Vref at the hot
       corners on 1.08 V (crossings report, section 4).
       ``spec:crossings:sg13g2`` stays pending with those figures.
   * - R4-5
     - The kit's sg13_lv_pmos has fnto = 1.85, so a PMOS switch to VCMI at
       0.9 V, onto 400 fF, gave a kT/C ratio of 0.73, under the 0.8 of
       ``ktc_noise``. A transmission gate there gave 0.735 and an NMOS at
       0.3 V 0.99.
     - Serious
     - The sampler's switch to VCMI must hold well under the input path's
       resistance, so that its noise share stays small.
     - With the SKY130 gate at VCMI the SG13G2 ``ktc`` ratio was 0.797 at
       tt. The SG13G2 summing switch is now bootstrapped, and ``ktc`` gives
       0.942 to 1.043 at the five corners (SG13G2 design note, section 1).
   * - R4-6
     - The SG13G2 common-mode loop crosses over at 4 to 10 MHz, a time
       constant of 16 to 40 ns against a 19 ns phase, because the sense
       capacitors (37.5 fF each) see about 0.4 pF of CMFB sink gates.
     - Minor
     - None yet. Larger sense capacitors or shorter CMFB sinks.
     - ``loop`` prints ``fc_cm_mhz`` (OTA datasheet, section 6.4).
   * - R5-1
     - With transmission gates for the flip (4/0.15 um each), the three DAC
       levels (2/0.15 um NMOS, 4/0.15 um PMOS) and the output reset
       (1/0.15 and 2/0.15 um), the SKY130 stage gave a residue gain of 2.085
       at ss_cold against 1.998 to 2.000 elsewhere, and 0.76 % of Vref in the
       table. At ss, -40 C and 1.8 V a transmission gate conducts about
       6 uS per um of each device at 1.0 V, so at the end of P2 C2's bottom
       plate lay 12 mV from its output and C1's 3.7 mV from VCM.
     - Serious
     - The flip switch is the input's bootstrapped switch (73 to 126 ohm),
       UP and DN are transmission gates of 2/0.15 and 6/0.15 um, and the
       reset 4/0.15 um each (sampler datasheet, section 3).
     - ``gain``, ``settling`` and ``table`` at five corners: 1.9974 to
       1.9984, 0.010 to 0.033 %, 0.107 to 0.154 % (``signoff run``,
       2026-12-23).
   * - R5-2
     - At the crossing ss, -40 C and 1.62 V the middle level's
       transmission gate of 24 um NMOS and 12 um PMOS at VCM gave a residue
       gain of 1.610 and 52.6 dB of SFDR, since neither device had the gate
       drive there.
     - Serious
     - The middle level is bootstrapped as well, with VCM on the switch's
       input side.
     - ``make crossings``: 1.99811 and 82.9 dB at that corner (crossings
       report).
   * - R5-3
     - The first ``sampler`` bench held the sample on floating summing
       nodes in P2, which rose to about 1.53 V. At ff, 125 C and 1.62 V the
       summing switch's PMOS, its gate at VDD, then leaked, the held value
       drooped through P2, and the SFDR fell to 59.6 dB, a state that the
       stage's OTA never lets the summing nodes reach.
     - Minor
     - The bench flips C2 onto an ideal amplifier per side that holds the
       summing node at VCMI, as the OTA does (sampler datasheet,
       section 4).
     - ``sampler``: 80.3 to 83.0 dB at the five corners (``signoff run``)
       and 78.7 to 82.9 dB at the crossings (``make crossings``), 2026-12-23.
   * - R6-1
     - At ss, -40 C and 1.62 V the sub-ADC's thresholds depended on the input
       of the conversion before: HI at +0.32 to +0.34 V after +0.25 V, LO at
       -0.30 to -0.40 V after -0.25 or -0.8 V, against +/-0.2 V. The resets
       of X and 3C to VCM (1/0.15 and 2/0.15 um gates) barely conducted at
       0.9 V and left the top plates 16 to 30 mV from VCM. The project's
       ``comparator`` bench searched from the operating point and could not
       see it.
     - Serious
     - X and 3C are reset to VCMI, where the gates' PMOS has 1.2 V of drive
       whatever the supply. The ``comparator`` bench converts a previous
       input 50 mV beyond the threshold, away from zero, before every level
       it tests.
     - ``comparator`` at five corners: 0.7 to 3.6 mV (``signoff run``,
       2026-12-23); at ss_cold_low 3.2 mV, and 3.0 and -3.2 mV with the
       previous input at -0.8 and +0.8 V instead (a hand run of the same
       deck); the crossings report.
   * - R6-2
     - With the tail on through tracking, the comparator's resets did not
       hold ON and OP: the lower fell to 0.45 V at tt and 0.2 V at ss,
       -40 C and 1.62 V, below the inverters' threshold, so HI, LO, D1 and
       D0 toggled one to five times in six conversions during P1. The
       sub-ADC drew 0.27 to 0.47 mA while tracking, 0.12 to 0.25 mA on
       average, against the plan's 0.1 mA for comparators and clocks.
       Clocking the tail with the latch instead moved the HI threshold to
       0.25 to 0.30 V at ss_cold.
     - Serious
     - The set inputs of the output latch are NOR gates of ON or OP with
       the clock inverted, so the decisions change only while the latch
       clock is high. The tracking current is not changed.
     - Tests of the sub-ADC (the gating). ``supply`` counts the current:
       0.54 to 0.64 mA at the five corners (``signoff run``, 2026-12-23).
       The current against the plan's budget stays open.
   * - R6-3
     - P1EB's rise both opens the sampler's summing switch and latched the
       comparators, so the latch kick (1.0 to 1.4 mV differential 50 ps
       after the edge, 7.6 to 11.1 mV at its peak) reached the input while
       the sample was being taken.
     - Minor
     - The comparators latch two inverters after P1EB.
     - Tests of the sub-ADC; ``kickback`` at five corners, 1.66 to 3.02 mV
       (``signoff run``, 2026-12-23).
   * - R6-4
     - The output reset's transmission gate conducts little near the output
       common mode at ss, -40 C: it leaves 20 to 30 mV of the previous
       residue at 1.8 V and 190 mV at 1.62 V.
     - Minor
     - None. Settling stays at 0.02 to 0.06 % in those cases, and a 5 mV
       input offset did not rail the outputs in P1.
     - ``settling`` at five corners and the crossings.
   * - R6-5
     - At turn-off the bootstrapped switches' MPB sees 2.04 to 2.15 V
       between gate and source for 7 to 42 ps a period, node A goes to
       -0.30 to -0.35 V and node B dips 0.37 to 0.40 V below VDD, which
       forward-biases MPB's drain junction. The flip switch's gate reaches
       2.99 V at ss_cold; the pass devices stay within 1.65 V of their
       lower terminal.
     - Minor
     - None yet. Ordering the turn-off so that MPG opens before GATE is
       pulled down would remove the overshoot.
     - Open; the input switches of the first sampler had the same.
   * - R6-6
     - At the rise of P2 the output common mode dips 25 to 41 mV (36 to
       57 mV in code 01), and the middle level's bootstrapped switches draw
       34 to 39 fC from VCM in each code-01 conversion, 1 to 8 fC otherwise.
     - Minor
     - None. A VCM buffer must settle that load within the reference phase.
     - Open; the benches hold VCM ideal.
   * - R6-7
     - At ss, -40 C the output common mode drifts from 0.953 to 0.914 V over
       22 conversions (0.968 to 0.883 V at 1.62 V), so benches of 4 to 8
       conversions from the held start see it 40 to 55 mV high. The CMFB's
       switches are 0.42/0.15 um transmission gates.
     - Minor
     - None yet. Larger CMFB switches, or a hold of the refresh capacitors
       at their settled charge in the operating point.
     - Open.
   * - R6-8
     - The gap from P1's fall to P2's rise is 1.11 ns at tt and up to
       1.63 ns at ss, -40 C and 1.62 V, against the plan's 0.5 to 1 ns.
     - Minor
     - None. The rows clock_gap and settling hold; the time comes out of
       the amplify phase.
     - ``clockgen`` and ``settling``.
   * - R7-1
     - The array's bottom-plate nets left it only at the left edge, towards
       the input switches, while the flip and level switches sit between the
       array and the OTA. A route from the left edge to them crosses or runs
       beside the summing node: one met5 crossing of the spine adds 0.525 fF
       from SUMP to B2P (the output in the amplify phase), twice the
       0.25 fF budget, and a route along the array 1.28 to 2.26 fF, which
       takes the gain of an ideal stage with A = 57.5 dB to 1.9886 and
       1.9843.
     - Serious
     - Every bottom-plate track also leaves the array at the right edge on
       met2, beside the summing node's spine but 5 um from it, so the flip
       and level switches connect on the OTA side. The short stretch
       between the array's edge and those switches is the sampler's to
       shield and to count in its coupling table.
     - ``signoff run`` of ``caparray`` (primitives datasheet, section 7);
       the sampler's coupling table after extraction, open.
   * - R7-2
     - Magic counts met4 over a MIM's top plate as coupling to the bottom
       plate, which the top plate screens in silicon. With a full met4
       patch on every unit the extraction gave 9.12 fF from each summing
       node to each bottom net besides the devices, equal for C1 and C2, so
       the gain holds, but a coupling table would read it as 36 times the
       0.25 fF budget from a summing node to its own output, and a gain
       computed with it as feedback would be off by 4 %.
     - Medium
     - The top plates are joined by narrow met4 straps (1 um on 5 um
       units), which leaves 5.21 fF, most of it the spine's real fringe to
       the plates. The summing-node coupling budget is to be read as the
       difference between its coupling to C2's and to C1's bottom net plus
       its coupling to the output wiring; ``capgain`` counts the coupling to
       each bottom net with its own capacitor.
     - ``caparray`` bench (``ratio_p``, ``ratio_n``); the budget's reading
       and ``capgain`` are open with the stage's layout.
   * - R7-3
     - The plan's floorplan speaks of one input switch per half, but C1 and
       C2 of one half must keep separate bottom nets, because in the
       amplify phase code 10 puts VREFP on C1 while C2 carries the output.
     - Minor
     - None in the design. The sampler already has one bootstrapped input
       switch per capacitor and side, and the array has a bottom net and
       riser for each.
     - The sampler's schematic and the array's LVS.
   * - R8-1
     - In the OTA's first layout the CMFB's floating nets (RA, RB, CMFB)
       shared the left channel with the clocks, and their tracks and stubs
       ran beside P2B for tens of um (CMFB 4.5 fF to P2B against 0.3 fF to
       P2). The extracted OTA's output common mode settled 40 mV above VCM
       at ss_cold, still moving, and ``ota_dc`` refused the run.
     - Serious
     - The floating nets have a channel of their own on the right, away from
       the clocks, whose couplings to them were then 0.15 fF or less and equal
       to those of the complements within 0.08 fF. Since the clocks were moved
       off the inputs' band (OTA datasheet, section 7.3) their columns cross
       the CMFB's exits: CMFB couples 0.24 fF to P1 and to P1B and 0.14 fF to
       P2 and to P2B, each equal to its complement's within 0.001 fF.
     - ``signoff run``: ``ota_dc`` at five corners after extraction, output
       common mode 3.7 to 12.5 mV above VCM with the first routing, 1.7 to
       9.7 mV with the clocks moved (OTA datasheet, sections 7.2 and 7.3).
   * - R9-1
     - The input switches of the two halves lay 1.8 um apart at the axis, so
       the sub-ADC had no place between them at the input edge, as the
       floorplan puts it.
     - Serious
     - The sampler leaves a room of 24 by 52 um on the axis between the
       halves' input switches (``subadc_room``), an estimate from two
       comparators stacked about the axis until the sub-ADC is drawn.
     - The sampler's DRC and LVS; the stage's floorplan when the sub-ADC is
       placed (not drawn yet).
   * - R9-2
     - The reset switch sits on the axis between the two summing lines, so
       its output and clock lines pass under both summing nodes, against
       the rule that no clock or output line crosses a summing node. A met3
       VSS shield lies between them (SUMN to OUTN 0.060 fF without it, 0.025
       fF with it and the strip of R9-6).
     - Medium
     - None yet. The plan's cell list gives the sampler no reset switch,
       which was added with the stage's first runs. Moving it to the OTA's
       output edge, where both outputs meet and no summing line runs, is
       left to the stage's layout. Until then the crossings stay shielded.
     - ``sampler_symmetry`` (own and other output per half); ``residue_gain``
       after extraction of the stage (not run yet).
   * - R9-3
     - The summing node couples 0.41 to 0.45 fF to the clock lines together
       against a budget of 0.1 fF, 0.31 fF of it to the summing switch's own
       P1E and P1EB buses inside its bank, and 0.104 to 0.14 fF without
       them.
     - Medium
     - The reset feeds turn 1.5 um below the summing line under the shield,
       the reset switch's gate buses face the axis, and a VSS strip screens
       the flip switch (R9-6): 0.088 fF without the switch's own gates, 0.40
       fF with them. Whether a switch's own gate buses count in the budget
       is for the plan to say; they move common-mode charge only (0.163 fF
       net on both halves).
     - ``sampler_symmetry`` (other_clocks_worst_ff, pair_net figures).
   * - R9-4
     - The symmetry check compares each clock net alone, so a phase and its
       complement could each differ by up to 0.05 fF between halves and
       still pass, a net imbalance of up to 0.1 fF.
     - Minor
     - The figures add, per half, each pair's coupling to the phase less
       that to the complement. P1 against P1B is -0.018 fF on side N and
       -0.027 fF on side P.
     - ``sampler_symmetry`` (``*_net_ff``, pair_net_worst_ff).
   * - R9-5
     - A cell-alone extraction cannot close a per-net budget of the stage,
       whose summing nets run on into the OTA and whose outputs come back
       from the OTA's right edge.
     - Medium
     - None in this work; the coupling table of the extracted stage belongs
       to the stage's layout.
     - The stage's coupling table (not built yet).
   * - R9-6
     - The boosted nodes of the flip and middle-level switches were not
       reported. The flip switch's boost capacitor top plate, whose met4
       strap faced the summing line 1.8 um away, coupled 0.18 fF to it, and
       in P2 it follows the output, so it acts as summing-to-output coupling
       (about 0.08 % of gain).
     - Medium
     - A met4 VSS strip on the shield between the summing line and the
       switches. Every boosted node now couples less than 0.0005 fF to the
       summing node, and the four nodes are coupling parts.
     - ``sampler_symmetry`` (sumn_xsfn_b_ff and the other boosted nodes).
   * - R9-7
     - Side N lies above the axis, so its clock lines take the long route
       up the left edge and along the top, where the plan's floorplan names
       side P.
     - Minor
     - None. The OTA's upper half takes SUMN on its VINP, and the sampler
       follows it. The plan's row reads with the halves named the other way.
     - The stage's floorplan (not drawn yet).
   * - R9-8
     - All twelve clocks run the height of the input edge beside both VIN
       tracks (VINN to P1B 0.64 fF, to P1 0.12 fF), and side P's clock lines
       run along the sampler's bottom edge inside the cell.
     - Minor
     - None in the sampler. The couplings are equal on both halves, VIN is
       driven by the source, and the bottom edge faces the digital strip in
       the stage. Pins of side P under channels A and B are a choice for the
       stage's layout.
     - ``sampler_symmetry`` (VIN parts); ``sampler_sfdr`` after extraction.
   * - R9-9
     - C1 and C2 extract at 217.4 fF each against the budget's 200 fF, so
       benches that take the nominal capacitance misjudge the load and the
       kT/C figure.
     - Minor
     - None. The unit is 5 um (53.05 fF drawn); the rest is the plates'
       wiring. ``ktc`` on the extracted sampler gives 1.04 to 1.22 against
       1.25.
     - ``ktc`` after extraction at five corners.
   * - R9-10
     - The summing switch's NMOS has its source at VCMI (1.2 V), so with
       1.62 to 1.8 V on its gate it barely conducts, and the PMOS sets the
       sampling instant.
     - Minor
     - None in this work. It is a question for the schematic and the
       timing, not the layout; no operating point was run for it.
     - Not covered.
   * - R9-11
     - The array holds both halves, so couplings across the axis (SUMN to
       B1P, B2P and SUMP) were not reported.
     - Minor
     - None needed. Each is below 0.0005 fF in the extraction.
     - The sampler's extraction (``nonoverlap-forge symmetry sampler``).
   * - R10-1
     - With wiring resistance every residue of ``table`` lay 7.9 mV high at
       tt (0.19 to 1.16 % of Vref). The OTA's VDD track, one via pad wide
       and fed at one end, put the two halves' PMOS source banks 2.35 mV
       apart.
     - Serious
     - The OTA's VDD and VSS tracks are 2.8 um wide. The one-conversion
       deck gave +0.59 mV against +7.92 mV, and ``table`` 0.232 % against
       0.195 % with capacitance only.
     - ``table`` with resistance at tt, outside CI (stage datasheet,
       section 7.4). CI extracts capacitance only and cannot see it.
