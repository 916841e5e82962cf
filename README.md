# nonoverlap-forge

nonoverlap-forge is a Python library of typed layout primitives and a 1.5-bit pipelined-ADC residue stage
(x2, with flip-around sampling, two clocked comparators and a 2-bit DAC) built from them. One source targets
SKY130 and IHP SG13G2. Every primitive is a frozen dataclass whose fields carry units, and one object writes
the cell's SPICE schematic, GDS and LEF. The transistors, taps and contacts are the library's own drawing, and
no PCell or cell of a PDK is placed.

The six primitives are drawn on SKY130 at the stage's sizes: `guard_ring` (one transistor in a closed tap
ring), `diffpair_cc` (the OTA's input pair in common centroid), `mirror_cascode` (the bias cell's PMOS cascode
mirror), `caparray` (C1 and C2 of both sides in common centroid inside a ring of dummy units),
`bootstrap_switch` (the sampler's input switch with its boost capacitor) and `comparator` (the StrongARM
latch with its set-reset latch, whose gates `inv` and `nor2` are cells of their own). `guard_ring` and
`diffpair_cc` are also drawn at the 49 sizes of a size set, from the rule's least finger width of 0.42 um up,
that `signoff run` signs off beside them. `make rings` checks that every drawn cell sits in a closed tap ring
and that every active unit of the array has a dummy beside it, and the planted faults `guard_ring_removed`,
`dummy_ring_removed` and `caparray_spacing_cut` are caught. The SKY130 `ota` (folded cascode with cascoded tail and switched-capacitor CMFB) and
its `bias` are laid out, the OTA mirrored about its input pair, and their benches `ota_dc` and `loop` run on
the extracted netlists (`headroom` on the schematic). `nonoverlap-forge symmetry ota` compares the coupling
parts of the OTA's two halves in its extracted netlist, and the planted fault `ota_out_to_cascode` is caught.
The SKY130 clock generator `clockgen` and the bottom-plate `sampler` (array, bootstrapped switches and the
switches between the array and the OTA) are laid out, and their benches `clockgen` (which drives the
sampler's own gates), `sampler` (SFDR) and `ktc` (the kT/C noise source against `.noise`) run on the
extracted netlists. `nonoverlap-forge symmetry sampler` compares the summing nodes' coupling parts of both
halves, and the planted faults `bootstrap_cap_open_sfdr` and `bootstrap_cap_open_lvs` are caught. The SKY130
`dac` and the `subadc` (two comparators behind C onto 3C threshold networks, in common centroid inside a
ring of dummy units) are laid out, their benches `dac`, `comparator` and `kickback` run extracted,
`nonoverlap-forge caps subadc` reads the extracted networks' C, 3C and top-plate wiring, and the planted
fault `threshold_cap_2c` is caught after extraction. The whole SKY130 `stage` is laid out as a hierarchy of
these blocks, each in its own ring, and its benches `gain`, `settling`, `supply`, `table` (the acceptance
table) and `capgain` (the gain from the extracted capacitances) run on the extracted stage.
`nonoverlap-forge symmetry stage` compares the summing nodes' and inputs' coupling parts of both halves, and
the planted faults `input_pair_quarter_w` and `c2_one_unit_short` are caught after extraction. `signoff/crossings-sky130.toml` adds the crossing
corners, which are run once outside CI.
The SG13G2 `ota` and `bias` come from the same classes, with gain-boosted NMOS cascodes and plain bias mirrors,
and the rest of the SG13G2 stage comes from the same classes as well, with its own sizes; it runs every bench
on the schematic, with the three faults of the schematic rows. Nothing is drawn on SG13G2 yet. What is not yet built or met is listed in `signoff/pending`.

## Use

| Command | What it does |
|---|---|
| `make` | builds the views of both kits into `build/KIT/{gds,spice,lef}`, renders the benches into `build/KIT/benches`, and prints each cell with its size and ports |
| `make check` | the test command: views of both kits, pytest, mypy, the ring check, the schematic table step, `signoff run` on both configurations, and the pending list |

`make views KIT=sky130` (or `KIT=sg13g2`) builds one kit. `make headroom` runs the OTA's headroom bench at
ss_cold and ff_hot on SKY130, and on SG13G2 at ss_cold, ss_hot and ff_hot and again at 1.08 V with `ota_dc`,
outside CI. The variable is KIT because the environment's
`PDK` names the installed kit for the tools. `make sizing` runs the input pair's gm/Id deck at the five
corners, outside CI (`FINGER=3 LENGTH=0.35` for another size, `PAIR=` for another netlist such as the extracted one).
`make size-set` rewrites `signoff/size-set-sky130.toml`, the size set's entries, after a change to
`primitives.size_set`; `signoff`'s rebuilt check fails while the committed file and the build differ.
`make size-sweep` runs DRC and LVS on a wider sweep of 630 sizes, outside CI.
`make cmfb-switch` simulates the SG13G2 OTA's CMFB switch at VCM, ss and -40 C, and `make switches` the SKY130
switch devices' conductance over the signal levels at ss and -40 C, outside CI. `make crossings` runs every bench
at the crossing corners of both kits, outside CI. `make plots` draws the PNG plots of the laid-out cells in
`doc/images` from the built GDS. `.ci/run` installs what is missing and calls `make check` with an empty HOME.

## Tools

The Makefile creates a virtual environment in `.venv` for the Python packages (klayout, numpy, jinja2, pytest
and mypy), each at the exact version of `constraints.txt`, so that a new release upstream cannot change a CI
result. To renew the file, run `make constraints`, which installs the newest releases that `pyproject.toml`
allows into a scratch environment and writes their versions, then run `.ci/run` and commit the file if it
passes. The machine must provide Python 3.11, GNU make, ngspice 45, Magic 8.3, netgen, KLayout, the PDKs
under `$PDK_ROOT` (sky130A and ihp-sg13g2), and `signoff`.

`signoff` is the project's sign-off: `signoff run signoff/stage-sky130.toml` judges the lock, DRC, LVS,
extraction, LEF, the specification's rows, rebuilt views and planted faults. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is on `signoff/pending`.

## Documents

| Document | Contents |
|---|---|
| `doc/primitives.rst` | pins, drawing, the sizes each primitive draws and the input pair's size with the runs behind them |
| `doc/ota.rst` | the OTA and bias: circuit, hand sizing, benches and results at five corners |
| `doc/clockgen.rst` | the clock generator: phases, hand-over, hand figures and results at five corners |
| `doc/sampler.rst` | the bootstrapped switch and sampler: circuit, switch sizes, hand figures, benches and results at five corners |
| `doc/subadc.rst` | the comparators, sub-ADC and DAC: thresholds, the comparator's versions, the sub-ADC's and DAC's layouts, benches and results at five corners and 30 samples, extracted against schematic |
| `doc/stage.rst` | the whole stage: pins, operation, the gain, settling, supply and table benches, results, hand checks and faults |
| `doc/crossings.rst` | the crossing corners and every bench's figures there |
| `doc/sg13g2.rst` | the SG13G2 stage: its sizes with their hand figures, results, hand checks and faults |
| `doc/design_review.rst` | the review findings, their fixes and what covers each |
| `doc/ci_budget.rst` | time of each CI step and the bench ledger |
