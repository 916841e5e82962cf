.. ----------------------------------------------------------------------------
.. ci_budget.rst : measured time of .ci/run per step
.. ----------------------------------------------------------------------------

=========
CI budget
=========

``.ci/run`` installs what is missing, creates the Python environment and runs
``make check``, which builds the views of both kits, runs pytest and mypy, the
ring check, the schematic table step and ``signoff run`` on both
configurations. CI must end
within 60 minutes on two cores as well as eight, and the plan allows about
100 CPU-minutes for both kits once every bench exists.

1. Steps
========

The steps were timed one by one in a fresh clone on two cores
(``taskset -c 0,1``, 2026-12-23, after the size set was added), with an empty
HOME, after ``.ci/run`` had created the Python environment, as listed in the
following table.

=================================  ==========  =========  ===========================
Step                               Wall (s)    CPU (s)    Note
=================================  ==========  =========  ===========================
``make all`` (views, both kits)    0.8         1.0        51 cells, four schematics, six benches
``make test`` (pytest and mypy)    1.2         1.3        130 tests, mypy with its cache
``make table`` (both kits)         1.0         1.2        no table bench yet, open (SKY130's came later)
``signoff run`` stage-sky130       52.5        101.5      DRC, LVS, extraction, LEF of 51 cells, ota_dc and loop at five corners
``signoff run`` stage-sg13g2       67.7        130.0      ota_dc and loop at five corners, nothing drawn
=================================  ==========  =========  ===========================

The two ``signoff run`` rows were timed last, after the SG13G2 OTA was sized.
Times of one step varied by up to 40 % between runs on the same day (the SKY130
step took 37.5 s an hour earlier with the same cells), so they are a guide
rather than a measure.
The 49 cells of the size set (primitives datasheet, section 5) added about 8 s
of wall time and 18 s of CPU time to ``signoff run`` stage-sky130 when they came
(43.3 s and 83.9 s, against 35.2 s and 66.4 s with the two stage cells alone,
both earlier the same day).

The whole ``.ci/run`` in a fresh clone took 68.7 s of wall time and 112.6 s of
CPU time on two cores, and 31.1 s of wall time on eight (2026-12-23), before
the SG13G2 OTA existed. With its benches, as sized last, it took 144.4 s of
wall time and 247.3 s of CPU time on two cores (2026-12-23), and with the
sizing before the last 113.1 s on two cores and 55.7 s on eight. With the clock generator, the sampler and the ``ktc`` bench it took 305.1 s
of wall time and 513.5 s of CPU time on two cores (2026-12-23). With the
comparator, ``kickback`` and ``dac`` benches and the fault ``threshold_cap_2c``
it took 473.2 s of wall time and 861.3 s of CPU time on two cores
(2026-12-23). With the whole SKY130 stage, its four benches, the faults
``input_pair_quarter_w`` and ``c2_one_unit_short`` and the schematic table
step it took 812.0 s of wall time and 1491.8 s of CPU time on two cores
(2026-12-23), while single-core bench timings used two other cores, and
260.1 s of wall time and 1218.1 s of CPU time on eight cores the same day. After the fresh review's
sub-ADC changes, with the comparator's longer search, it took 778.7 s of
wall time and 1484.9 s of CPU time on two cores (2026-12-23). With the whole SG13G2 stage, its benches and three faults it took
2522.3 s (42 min) of wall time and 4706.0 s of CPU time on two cores, and
979.5 s of wall time and 4943.6 s of CPU time on the other six cores at the
same time (2026-12-23, ``taskset -c 2-7``, ``make check`` at ``-j 8``).
The two-core run leaves 18 minutes of the 60; SG13G2's ``comparator``
(35 runs) and its faults take most of it. With the four new primitives laid
out, the ring check step, the ``caparray`` and ``boost`` benches and the
faults ``guard_ring_removed``, ``dummy_ring_removed`` and
``caparray_spacing_cut`` it took 2680.4 s (45 min) of wall time and 4985.8 s
of CPU time on two cores, and 1027.6 s of wall time and 4921.3 s of CPU time
on the other six cores at the same time (2026-12-23, commit 8e35d64). A later
commit of the same cells took 1016.3 s of wall time on six cores. With the
OTA, the bias and the clock generator laid out and their benches on the
extracted netlists, the fault ``ota_out_to_cascode`` and the ``ota_symmetry``
bench, it took 3006 s (50.1 min) of wall time on two cores and 1140 s on the
other six at the same time (2026-12-23, commit 059bebf), at the plan's
target of 50 minutes and within the 60-minute limit. The two-core run shared
the machine with the six-core one for its first 19 minutes. With the sampler
and the DAC laid out, the ``sampler``, ``ktc`` and ``clockgen`` benches on the
extracted sampler and clock generator, and the two bootstrap faults, it took
2794 s (46.6 min) of wall time and 5082 s of CPU time on two cores
(2026-12-24, commit 6119177, ``taskset -c 0,1``, empty HOME), while
simulations of other work used the other six cores. With the sub-ADC and
the whole SKY130 stage laid out, every SKY130 bench on the extracted cells,
the one-transient comparator bench, the ``capgain`` and ``stage_symmetry``
benches and both stage faults after extraction, it took 3090 s (51.5 min) of
wall time on two cores (2026-12-24, commit d1ffbee, ``taskset -c 5,6``,
empty HOME), within the 60-minute limit and over the plan's target of 50
minutes, while other simulations used four to five of the other cores.
signoff's spec check took 1320 s and its faults 319 s on SKY130, and 1168 s
and 190 s on SG13G2. The same stage at commit 06f2b06 took 2783 s
(46.4 min) of wall time and 88.5 CPU-minutes on two cores (``taskset -c
0,1``, empty HOME, 2026-12-24) with the other cores nearly idle. With the
OTA benches' longer steps (section 2) and ``gain`` and ``settling`` at the
tolerances their figures need (stage datasheet, section 3), commit
24a439d took 2598 s (43.3 min) of wall time and 82.2 CPU-minutes the same
way (``taskset -c 2,3``), while helpers' simulations used four other
cores. signoff's spec check took 1009 s and its faults 323 s on SKY130,
and 1010 s and 186 s on SG13G2. The step times of the first run
(2026-12-22) put ``make venv`` at about 15 s and mypy without a cache at
about 2 s.

2. Run ledger
=============

Each bench is timed when it is written and entered in the following table.
The OTA benches were timed with
``signoff sim signoff/stage-KIT.toml BENCH --schematic -j 1`` over the five
corners (2026-12-23), one run after the other, against the plan's cap of 10 s
for ``ota_dc`` and ``loop``. The SG13G2 ``ota_dc`` takes 13.9 s a run, over
the cap. Its time was not cut in this work, and it stays listed here as over
the cap. ``sampler`` and ``ktc`` were timed the same way the same day; the
first version of ``sampler``, with a 0.02 ns time step, took 80 s a run, and
0.1 ns gave the same SFDR within 0.2 dB at tt in 20.5 s. ``comparator``,
``kickback`` and ``dac`` were timed one corner or five at a time with
``-j 1`` the same day. The comparator's search takes 24 conversions a run
and 15.3 s at ss_cold, over the plan's 12 s. A 0.5 ns time step and a read
2 ns after CLK falls cut it from about 14.6 s a run over five corners; the
thresholds moved by 0.6 mV at most. ``kickback`` at a 0.01 ns step took
about 25 s a run, and three input levels at 0.02 ns 9.9 s, with the tt kick
within 0.1 mV. The stage benches and the changed ``sampler``, ``dac`` and
``kickback`` were timed last, five corners each with ``-j 1`` on one core
(``taskset``), while a clean-clone ``.ci/run`` used two other cores, so
their times are high rather than low. ``settling`` takes the five corners'
two transients at a largest step of 0.3 ns, and ``gain`` at 0.1 ns.
``sampler`` rose from 26.5 s to 38.7 s a run with the bootstrapped flip and
middle-level switches and the ideal amplifier of its P2, close to its cap.
``comparator`` converts a previous input before every level that it tests
since the fresh review of the stage (design review R6-1), 48 conversions a
run, and rose from 9.0 s at tt and 15.3 s at ss_cold to 18.8 s a run over
the five corners, timed the same way; its time was not cut.
``clockgen`` was timed again with the sampler's switch gates on its phases
(clock generator datasheet, section 5), five corners with ``-j 1`` on one
core (``taskset -c``, 2026-12-24), as CPU time, the extracted runs with the
extraction of ``clockgen`` included. On SKY130 it rose from 58.2 s (43.5 s
the day before) to 108.6 s extracted and from 41.6 s to 93.7 s on the
schematic, and on SG13G2 from 93.8 s to 170.9 s. That adds about 2
CPU-minutes to CI for both kits. The whole ``.ci/run`` was not timed again.
A second sampler on the next stage's phases would have taken 142.2 s and
277.9 s on the two schematics, and was left out. The plan gives
``clockgen`` no cap of its own. ``dac`` was timed again once the DAC was
laid out, on the extracted DAC and clock generator and on their schematics,
five corners each with ``-j 1`` on one core (``taskset -c 2``, 2026-12-24),
as CPU time with the extraction of both cells included. The former 28.5 s
was timed while a ``.ci/run`` used two other cores.
``sampler`` then took its CI form (sampler datasheet, section 4.1), a
largest step of 2 ns in place of 0.1 ns and a stop 1 ns after the last
read, and was timed over the five corners with ``signoff sim
build/scratch/smpbench-KIT.toml sampler --schematic --corner CORNER -j 1``,
one corner at a time on one core (``taskset -c``), with the CPU time of each
command from ``/usr/bin/time`` (2026-12-24). Its SKY130 run is over the
schematic hold of section 3, 7.9 s, and its SG13G2 run over SG13G2's, 12.7 s
(1.6 times SKY130's), while both lie within their extracted caps of 27.7 s
and 44 s. With the extracted clock generator and switches the SKY130 run took
2 % more Newton iterations than on the schematic. Once the sampler was laid
out, ``sampler``, ``ktc`` and ``clockgen`` were timed on its extracted
netlist, five corners each with ``signoff sim build/scratch/NAME.toml BENCH
-j 1`` on one core (``taskset -c``, CPU time from ``/usr/bin/time``,
extraction included, 2026-12-24, while helpers' simulations used other
cores). ``sampler`` took 99.1 s extracted against 69.0 s on the schematic
the same hour, a slow-down of 1.4, and ``ktc`` 20.5 s against 17.2 s; both
lie within their extracted caps of section 3. ``clockgen``, which now drives
the extracted sampler, took 140 s at its former largest step of 0.01 ns and
47.3 s at 0.04 ns, which moved no figure by more than 5 ps (clock generator
datasheet, section 6.4). The fault ``bootstrap_cap_open_sfdr`` adds a run of
``sampler`` at the five corners on its own extraction.
Once the sub-ADC was laid out, ``comparator`` and ``kickback`` were timed on
its extracted netlist and the extracted clock generator, and on their
schematics, five corners each with ``signoff sim build/scratch/NAME.toml
BENCH -j 1`` on one core (``taskset -c``, CPU time of the whole command from
``/usr/bin/time``, 2026-12-24, two such commands on two cores at a time).
``comparator`` took 133.4 s extracted against 92.2 s on the schematic, and
``kickback`` 67.4 s against 53.5 s. The comparator's 30 samples at tt add
about 13 CPU-minutes extracted at the same rate. The fault
``threshold_cap_2c`` now runs ``threshold_hi`` at the five corners on its
own extraction, about 2.2 CPU-minutes more.

``comparator`` then took its CI form, one transient a run (sub-ADC
datasheet, section 5), and was timed over the five corners with ``signoff
sim signoff/stage-KIT.toml comparator --schematic --samples 0 -j 1`` on one
core (``taskset -c``, CPU time from ``/usr/bin/time``, 2026-12-24), while
other helpers' simulations used other cores. It took 57.1 s on SKY130 and
100.8 s on SG13G2, 11.4 s and 20.2 s a run. The former search, timed the
same way in the same hour, took 92.7 s and 307.9 s, 18.5 s and 61.6 s a run.
At 40 runs a kit the CI form saves about 5 CPU-minutes on SKY130 and 28 on
SG13G2. It is still over the schematic holds of section 3, 2.4 s on SKY130
and 3.8 s on SG13G2 (1.6 times), by 4.8 and 5.3 times, and over the
extracted caps of 8.3 s and 13.3 s by 1.4 and 1.5 times before any
extraction. Each test needs two conversions (design review R6-1), 40 in a
run on SKY130 and 36 on SG13G2, and 92 % of the time points lie within 4 ns
after a CLK edge, so the bench's own settings have little left to cut. What
was tried is listed below, each from hand runs of the tt deck on one core
with the same figures unless stated.

- A first step of 2 ns and a largest step of 20 ns, in place of 0.5 ns and
  5 ns: 4903 time points against 4957 on SKY130, no time gained. Not kept.
- Gear integration, which the figures need (sub-ADC datasheet, section 6),
  takes 52 % more iterations than the trapezoidal rule on SKY130 (30185
  against 19889). Gear at ``reltol=2e-3`` and the trapezoidal rule with
  ``xmu`` of 0.4 and 0.45 took 7.1 s and 6.5 s of analysis against 9.6 s,
  but moved the SKY130 figures by 0.59 and 0.78 mV. Not kept.
- Gear of order 3: 4997 time points, no time gained. Not kept.
- Gmin stepping skipped on the way to the operating point: 2.2 s of 23.1 s
  of analysis on SG13G2. Kept.
- A search window of Vref/16 either side would save one test of each
  search (10 %), but the fault ``threshold_cap_2c`` puts the thresholds
  69.6 mV (SKY130) and 43.8 mV (SG13G2) out, beyond that window, and its
  runs would give no figure. Not run.
- The first CLK edge is 2 ns into the run, and the run stops 1 ns after
  the last read. Nothing was cut there.

The OTA benches then took steps of up to 2 ns in their clocked transient
(OTA datasheet, section 4.1). They were timed from the run folders of
``signoff sim signoff/stage-KIT.toml ota_dc loop --samples 0 -j 3`` on
three cores (``taskset -c 5,6,7``, 2026-12-24, extraction not counted),
the SKY130 runs on the extracted OTA and bias and the SG13G2 runs on the
schematic. Of an extracted SKY130 ``ota_dc`` run at tt, the transient took
4.9 s and the operating points of the swing search about 6 s.

``gain`` and ``settling`` then took their tolerance forms (stage
datasheet, section 3) and were timed over the five corners with ``signoff
sim CONFIG BENCH --samples 0 -j 1`` on one core (``taskset -c``, CPU time
of the whole command from ``/usr/bin/time``, SKY130 on the extracted stage
with its extraction included, SG13G2 on the schematic, 2026-12-24, three
such commands on cores 2 to 4 at a time while a CI run used two other
cores), against the former decks timed the same way the same hour, as
listed in the following table in CPU seconds a run.

==================  ==========  ==========  =========
Bench               Former      New form    Ratio
==================  ==========  ==========  =========
gain, SKY130        14.8        22.2        1.50
settling, SKY130    20.0        31.1        1.55
gain, SG13G2        11.5        14.8        1.29
settling, SG13G2    18.1        24.7        1.36
table, SG13G2       25.7        not cut
supply, SG13G2      14.3        not cut
==================  ==========  ==========  =========

Both new forms cost more than the former ones, which were cut for time at
a tolerance that their figures do not bear. Back to back on one core the
SKY130 ``gain`` at tt took 16.8 s and 18.0 s. The same forms at the
former steps would take about 1.5 times as long (SKY130 ``settling``
12,935 Newton iterations at tt against 9,497 with the pacer, SG13G2
14,443 against 9,308), and in the extracted SKY130 runs about 8 s of each
run is ngspice's expansion and parsing of the netlist, which no bench
setting reaches. At 40 ``gain`` and 10 ``settling`` runs a kit they add
about 10 CPU-minutes to CI for both kits.

=============================  ===========  ========  ==============================================
Bench                          Cell         Runs      Measured
=============================  ===========  ========  ==============================================
``ota_dc``                     ota, bias    5         31.7 s, 6.3 s a run, schematic, before the layout
``loop``                       ota, bias    5         26.9 s, 5.4 s a run, schematic, before the layout
``ota_dc`` (extracted)         ota, bias    5         127.9 s, 25.6 s a run, 0.1 ns step, former
``loop`` (extracted)           ota, bias    5         89.6 s, 17.9 s a run, 0.1 ns step, former
``ota_dc`` (extracted)         ota, bias    5         65.8 s, 13.2 s a run, in CI, 2 ns step, cap 10 s, over it
``loop`` (extracted)           ota, bias    5         36.9 s, 7.4 s a run, in CI, 2 ns step
``ota_symmetry``               ota          1         under 1 s, in CI
``clockgen`` (extracted)       clockgen     5         47.3 s, 9.5 s a run, in CI, sampler extracted, 0.04 ns step
``ota_dc``, ``loop`` (RC)      ota, bias    5 + 5     outside CI, about 15 min wall at five runs at a time
``headroom``                   ota, bias    2         7.2 s a run, ``make headroom``, outside CI
``ota_dc`` (SG13G2)            ota, bias    5         69.5 s, 13.9 s a run, 0.1 ns step, former
``loop`` (SG13G2)              ota, bias    5         47.2 s, 9.4 s a run, 0.1 ns step, former
``ota_dc`` (SG13G2)            ota, bias    5         27.0 s, 5.4 s a run, in CI, 2 ns step
``loop`` (SG13G2)              ota, bias    5         18.5 s, 3.7 s a run, in CI, 2 ns step
``clockgen``                   clockgen     5         93.7 s, 18.7 s a run, schematic, 0.01 ns step, former
``sampler``                    sampler      5         5193.4 s, 38.7 s a run, former deck, cap 40 s
``clockgen``                   clockgen     5         41.4 s, 8.3 s a run, 100 fF loads, former
``sampler``                    sampler      5         55.9 s, 11.2 s a run, CI form, schematic, outside CI
``ktc``                        sampler      5         15.6 s, 3.1 s a run, schematic, outside CI
``sampler`` (extracted)        sampler      5         99.1 s, 19.8 s a run, in CI, cap 27.7 s
``ktc`` (extracted)            sampler      5         20.5 s, 4.1 s a run, in CI, cap 6.9 s
``sampler_symmetry``           sampler      1         under 1 s, in CI
``bootstrap_cap_open_sfdr``    sampler      5         sampler_sfdr at five corners extracted, in CI
``comparator``                 subadc       5 + 30    94.2 s, 18.8 s a run, former search
``comparator``                 subadc       5 + 30    57.1 s, 11.4 s a run, one transient, in CI, hold 2.4 s, over it
``kickback``                   subadc       5         63.6 s, 12.7 s a run, in CI, cap 12 s, over it
``gain``                       stage        5 + 30    68.4 s, 13.7 s a run, in CI, cap 15 s
``settling``                   stage        5         68.1 s, 13.6 s a run, in CI, cap 30 s
``gain`` (extracted)           stage        5 + 30    110.9 s, 22.2 s a run, new form, in CI
``settling`` (extracted)       stage        5         155.3 s, 31.1 s a run, new form, in CI
``supply``                     stage        5         53.2 s, 10.6 s a run, in CI, cap 20 s
``table``                      stage        5 + 1     53.1 s, 10.6 s a run, in CI, cap 30 s
``clockgen`` (SG13G2)          clockgen     5         57.6 s, 11.5 s a run, in CI, 0.04 ns step (170.9 s at 0.01 ns)
``sampler`` (SG13G2)           sampler      5         62.2 s a run, former deck
``clockgen`` (SG13G2)          clockgen     5         17.8 s a run, 100 fF loads, former
``sampler`` (SG13G2)           sampler      5         135.0 s, 27.0 s a run, CI form, in CI, hold 12.7 s, over it
``ktc`` (SG13G2)               sampler      5         5.8 s a run, in CI
``comparator`` (SG13G2)        subadc       5 + 30    60.1 s a run, former search
``comparator`` (SG13G2)        subadc       5 + 30    100.8 s, 20.2 s a run, one transient, in CI, hold 3.8 s, over it
``kickback`` (SG13G2)          subadc       5         15.8 s a run, in CI, cap 12 s, over it
``dac`` (SG13G2)               dac          5         5.6 s a run, in CI
``gain`` (SG13G2)              stage        5 + 30    12.8 s a run, former
``settling`` (SG13G2)          stage        5         15.6 s a run, former
``gain`` (SG13G2)              stage        5 + 30    74.0 s, 14.8 s a run, new form, in CI
``settling`` (SG13G2)          stage        5         123.3 s, 24.7 s a run, new form, in CI
``supply`` (SG13G2)            stage        5         10.6 s a run, in CI
``table`` (SG13G2)             stage        5 + 1     16.8 s a run, in CI
``input_pair_quarter_w``       stage        5         settling at five corners, in CI
``c2_one_unit_short``          stage        5         gain at five corners, in CI
``dac`` (extracted)            dac          5         18.4 s, 3.7 s a run, in CI, extraction included
``dac``                        dac          5         16.2 s, 3.2 s a run, schematic, outside CI
``threshold_cap_2c`` (fault)   subadc       5         22 s wall of ``signoff run`` on 8 cores, schematic, former
``comparator`` (extracted)     subadc       5 + 30    133.4 s, 26.7 s a run, in CI, cap 8.3 s, over it
``kickback`` (extracted)       subadc       5         67.4 s, 13.5 s a run, in CI, cap 8.3 s, over it
``comparator``                 subadc       5         92.2 s, 18.4 s a run, schematic, outside CI
``kickback``                   subadc       5         53.5 s, 10.7 s a run, schematic, outside CI
``threshold_cap_2c`` (fault)   subadc       5         threshold_hi at five corners extracted, in CI
``diffpair_gmid`` (sizing)     diffpair_cc  5         23 s for five corners, outside CI
``size-sweep`` (DRC, LVS)      primitives   1         92 s wall, 630 sizes, 339 s CPU on 8 cores, outside CI
=============================  ===========  ========  ==============================================

``signoff run`` runs ``ota_dc`` and ``loop`` on the extracted OTA and bias
since both are laid out, and no row uses ``headroom``, so it is run only by
``make headroom``. The sizing decks run only through ``make sizing`` and
``make nfet-gmid`` (2026-12-22) and are not part of CI. With every SKY130 bench in
place, the checks of ``signoff run signoff/stage-sky130.toml -j 6`` took
307 s of wall time together (2026-12-23), the spec check 219 s and the
faults 48 s of that. The
plan's estimate of about 38 CPU-minutes of simulation per kit holds for
SKY130 within the ledger above. The SG13G2 times were read from the run
folders of ``signoff run signoff/stage-sg13g2.toml -j 8`` (2026-12-23),
eight runs at a time, so they are high. That run took 590.9 s of wall time
and 63.6 CPU-minutes, 36 of them in the comparator's 35 runs, whose search
converts a previous input before every level (48 conversions a run on
SKY130, 44 on SG13G2, where nine halvings reach the resolution). That
SG13G2 comparator bench was five times over its cap, because the PSP
models' operating point at each of the search's transients took most of
the time (five operating points alone took 11.4 s at tt in a
hand run of the deck, 2026-12-23), and its one-transient form above
needs one operating point a run. The SG13G2 sampler bench was 1.5 times
over its cap in that run and is within it in its CI form.

3. Slow-down after extraction
=============================

The OTA and bias are the first blocks laid out. ``signoff sim
signoff/stage-sky130.toml BENCH -j 1`` over the five corners (on a scratch
copy, 2026-12-23, while other simulations used four to six cores) took the
CPU times of the following table, extraction of the two cells included.

=========  ==========  ==========  =========
Bench      schematic   extracted   slow-down
=========  ==========  ==========  =========
ota_dc     32.7 s      127.9 s     3.9
loop       26.3 s      89.6 s      3.4
=========  ==========  ==========  =========

A single ``ota_dc`` run at tt took 7.7 s on the schematic and 24.3 s
extracted, a slow-down of 3.2. Most of it is the 1.2 us clocked transient
(16.5 s of the extracted run's 22.6 s of analysis), and the cause is the
device count. The schematic carries each device once with its finger count,
and the extracted netlist carries every finger as a transistor of its own
(222 against 52). The wiring's 262 capacitors add little. The clock
generator, whose gates are one device a finger on both sides, runs 1.08 times
slower extracted (``clockgen``, 43.5 s against 40.3 s of CPU time over the
five corners on one core, 2026-12-23). With the sampler's gates on its
phases it took 108.6 s against 93.7 s, extraction included (2026-12-24),
1.16 times. The DAC, drawn the same way, runs 1.14 times slower with the
clock generator extracted beside it (section 2, 2026-12-24). The sub-ADC's
``comparator`` runs 1.45 times slower extracted and ``kickback`` 1.26 times
(section 2, 2026-12-24).

The later blocks' schematic runs are therefore held to their caps divided by
3.5. The plan allows 75 CPU-minutes of simulation for both kits at their
extracted run times, which at SG13G2's factor of 1.6 leaves about 1730 s to
SKY130. The two OTA benches take 218 s of that as measured. The rest is
rebalanced in proportion to the plan's caps, a factor of 0.69, as listed in
the following table.

==============================  =======  ==============  ==================
Bench                           Runs     Cap extracted   Schematic held to
==============================  =======  ==============  ==================
``ktc``                         5        6.9 s           2.0 s
``sampler``                     5 + 5    27.7 s          7.9 s
``comparator``                  40       8.3 s           2.4 s
``kickback``                    5        8.3 s           2.4 s
``gain``                        40       10.4 s          3.0 s
``settling``                    5 + 5    20.8 s          5.9 s
``table``                       6        20.8 s          5.9 s
``supply``, ``capgain``         6        13.9 s          4.0 s
==============================  =======  ==============  ==================

Every one of these benches is over its schematic hold today, by 1.5 to 8
times (section 2), so each needs its CI form (architecture, section 6.6)
before its block is laid out, or the total rises above the plan's. The
comparator's one-transient form is the largest single saving.

With every SKY130 block laid out, each bench's mean time a run in the
clean-clone CI of commit 24a439d (two cores, 2026-12-24, from the run
folders' times, so a run that waited for a core counts its wait) is listed
in the following table against the caps above, SKY130 on the extracted
cells and SG13G2 on its schematic.

==============================  =======  ============  ============  =============
Bench                           Runs     SKY130 (s)    SG13G2 (s)    Cap ext. (s)
==============================  =======  ============  ============  =============
``ota_dc``                      5        19.8          4.9           10
``loop``                        5        6.3           2.8           10
``clockgen``                    5        8.5           14.5          none
``sampler``                     5 + 5    18.9          28.7          27.7
``ktc``                         5        3.0           6.3           6.9
``comparator``                  35 + 5   19.7          23.4          8.3
``kickback``                    5        15.6          17.3          8.3
``dac``                         5        4.3           6.9           none
``gain``                        35 + 5   14.8          14.1          10.4
``settling``                    5 + 5    22.2          20.5          20.8
``table``                       5        22.9          16.8          20.8
``supply``                      5        13.8          10.4          13.9
``capgain``                     1        17.9          none          13.9
==============================  =======  ============  ============  =============

The run times add up to 64.3 minutes for the spec checks of both kits and
17.7 for their faults, whose runs shared the cores with the faulted
copies' extraction. The whole CI took 82.2 CPU-minutes, of which DRC,
LVS, extraction and LEF of the SKY130 cells took about 1.2 CPU-minutes
(the same checks run alone on commit 529b552) and the views, pytest and
the Python environment about 1.5, so the simulations took about 77
CPU-minutes with the fault copies' extraction, against the plan's 75 for
both kits. ``comparator`` alone takes about 27 of them, ``gain`` 19. The
comparator bench is over its cap by 2.4 times on SKY130 and 2.8 times on
SG13G2, and the caps cannot be rebalanced to take it within the plan's
total, which SG13G2's extraction will raise further. This is open, with
what was tried in section 2 and the sub-ADC datasheet, section 6.
