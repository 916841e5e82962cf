.. ----------------------------------------------------------------------------
.. ci_budget.rst : measured time of .ci/run per step
.. ----------------------------------------------------------------------------

=========
CI budget
=========

``.ci/run`` installs what is missing, creates the Python environment and runs
``make check``, which builds the views of both kits, runs pytest and mypy, the
schematic table step and ``signoff run`` on both configurations. CI must end
within 60 minutes on two cores as well as eight, and the plan allows about
100 CPU-minutes for both kits once every bench exists.

1. Steps
========

The steps were timed one by one in a fresh clone on two cores
(``taskset -c 0,1``, 2026-12-23), with an empty HOME, after ``.ci/run`` had
created the Python environment, as listed in the following table.

=================================  ==========  =========  ===========================
Step                               Wall (s)    CPU (s)    Note
=================================  ==========  =========  ===========================
``make all`` (views, both kits)    0.6         0.7        two cells, two schematics, three benches
``make test`` (pytest and mypy)    1.0         0.9        85 tests, mypy with its cache
``make table`` (both kits)         1.1         1.2        no table bench yet, open
``signoff run`` stage-sky130       35.2        66.4       DRC, LVS, extraction, LEF, ota_dc and loop at five corners
``signoff run`` stage-sg13g2       0.7         0.8        nothing drawn
=================================  ==========  =========  ===========================

The whole ``.ci/run`` in a fresh clone took 62.0 s of wall time and 91.7 s of
CPU time on two cores, and 32.0 s of wall time on eight (2026-12-23). The
step times of the first run (2026-12-22) put ``make venv`` at about 15 s and
mypy without a cache at about 2 s.

2. Run ledger
=============

Each bench is timed when it is written and entered in the following table.
The OTA benches were timed with
``signoff sim signoff/stage-sky130.toml BENCH --schematic -j 1`` over the five
corners (2026-12-23), one run after the other, against the plan's cap of 10 s
for ``ota_dc`` and ``loop``.

=============================  ===========  ========  ==============================================
Bench                          Cell         Runs      Measured
=============================  ===========  ========  ==============================================
``ota_dc``                     ota, bias    5         39.7 s, 7.9 s a run, in CI
``loop``                       ota, bias    5         24.9 s, 5.0 s a run, in CI
``headroom``                   ota, bias    2         7.2 s a run, ``make headroom``, outside CI
``diffpair_gmid`` (sizing)     diffpair_cc  5         23 s for five corners, outside CI
=============================  ===========  ========  ==============================================

``signoff run`` runs ``ota_dc`` and ``loop`` on the schematic while the OTA has
no layout, and no row uses ``headroom``, so it is run only by ``make
headroom``. The sizing decks run only through ``make sizing`` and
``make nfet-gmid`` (2026-12-22) and are not part of CI. The plan's estimate of
about 38 CPU-minutes of simulation per kit is still an estimate, since most
benches do not exist yet.
