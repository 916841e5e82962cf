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

The steps were timed one by one in a fresh clone on this machine (8 cores,
2026-12-22), with an empty HOME and no pip cache, as listed in the following
table.

=================================  ==========  =========  ===========================
Step                               Wall (s)    CPU (s)    Note
=================================  ==========  =========  ===========================
``make venv``                      14.8        14.1       pip install from PyPI
``make all`` (views, both kits)    0.4         0.4        two SKY130 cells
pytest                             0.6         0.5        35 tests
mypy                               2.2         2.3        without a cache
``make table`` (both kits)         1.2         2.7        no bench yet, open
``signoff run`` stage-sky130       3.6         5.9        DRC, LVS, extraction, LEF
``signoff run`` stage-sg13g2       0.6         1.3        lock only, nothing drawn
=================================  ==========  =========  ===========================

The whole ``.ci/run`` took 22.3 s of wall time. ``make check`` from a clean
tree on two cores (``taskset -c 0,1``) took 22.5 s of wall time and 23.5 s of
CPU time.

2. Run ledger
=============

No bench of the specification exists yet, so the simulation ledger of the plan
is still an estimate (about 38 CPU-minutes per kit). Each bench is timed when
it is written and entered in the following table.

=============================  ===========  ========  ==========================
Bench                          Cell         Runs      Measured
=============================  ===========  ========  ==========================
``diffpair_gmid`` (sizing)     diffpair_cc  5         23 s for five corners, outside CI
=============================  ===========  ========  ==========================

The time was taken on ``make sizing`` (2026-12-22). The sizing decks run only
through ``make sizing`` and ``make nfet-gmid`` and are not part of CI.
