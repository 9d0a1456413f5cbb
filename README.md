# umber-tiles

A DC-coupled true logarithmic amplifier (40 dB input range, output linear in dB) with its bandgap bias
reference, on SKY130 and IHP SG13G2 from one netlist. Its cells come from `tiles`, a Python library of
analog layout primitives drawn with klayout.db: a common-centroid differential pair with dummies, a
ratioed current mirror, a unit-resistor array and a closed guard ring.

The library holds the differential pair, the ratioed current mirror, the unit-resistor array and
the guard ring on SKY130 and SG13G2, drawn by one drawing code from two kit tables (see
"Primitive library" in doc/). Every MOS finger in their netlists carries the junction areas and
perimeters of its own drawn terminals, as signoff's extraction gives them. The amplifier exists as one kit-neutral schematic rendered on
SKY130 at 1.8 V and on SG13G2 at 1.2 V, each with its own sizing file, held to its conformity,
slope and supply-current rows by its core bench and to its bandwidth and phase rows by its AC
bench, with noise and step benches for the stretch rows, at every locked corner of its kit
(see "Log amplifier" in doc/).
The open items are listed in signoff/pending.

## Set-up and the two commands

On a fresh machine of the project's kind, each of these does all of its own set-up (Python packages
from pyproject.toml, and Debian's ngspice where the image has none):

| command | what it does |
|---|---|
| `make signoff` | builds every layout and netlist into build/ and runs `signoff run` on every configuration in signoff/ |
| `make test` | runs the tests |

Set-up makes a virtual environment in build/venv from `python3` (or `make PYTHON=...`), and every
target, test and bench post step runs through its interpreter, build/venv/bin/python, which is also
the `python3` of the commands in doc/.

`bash .ci/run` does both and then prints signoff/pending, as CI does. `make draws` draws random
legal sizes of every primitive and runs them through DRC, LVS and the closed-ring check, as a
score that gates nothing (`DRAW_SEED`, `DRAW_COUNT`, `DRAW_KIT`). `make characterise` runs the
mirror and resistor matching over 40 mismatch samples on both kits, outside signoff's checks.

## Tools the project needs

- `signoff`, the sign-off command, is installed on this machine and no registry serves it. It runs
  DRC, LVS, extraction and the benches. Only a last line of `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that every failing item is on signoff/pending, and is not a sign-off.
- The process kits under `$PDK_ROOT` (sky130A, ihp-sg13g2), and Magic, Netgen, KLayout and ngspice,
  which come with the machine's image.
- Python 3.11 or newer with its venv module. Set-up installs klayout, numpy and pytest into build/venv.

## Layout of the repository

| path | holds |
|---|---|
| tiles/kits/ | kit tables: layers, grid, rule values with their rule names, model names |
| tiles/primitives/ | MOS row, bused rows, guard ring, differential pair, current mirror, resistor array, the parameter sweep |
| tiles/checks/rings.py | the closed-ring check |
| tiles/checks/grid.py | the check that every vertex and label lies on the kit's grid |
| tiles/checks/junctions.py | `python3 -m tiles.checks.junctions RENDERED EXTRACTED`: a cell's rendered junction areas and perimeters, net by net, against signoff's extraction of it within 5 % |
| tiles/checks/elements.py | the check that a rendered block holds kit devices only |
| tiles/checks/renderings.py | `python3 -m tiles.checks.renderings A B --top logamp`: two kits' renderings of one block hold the same nets, instances, primitives and connections |
| tiles/draws.py | random legal sizes of every primitive, for `make draws` |
| tiles/reach.py | `python3 -m tiles.reach --kit sky130`: the largest two-row pair and mirror that the checks take against the latch-up tap distance |
| tiles/benches.py | bench decks written from the sweep (pair offset, mirror and resistor ratio) |
| tiles/characterise.py | matching over mismatch samples against the area law, for `make characterise` |
| tiles/logamp/theory.py | the reference's parallel-summation law; `python3 -m tiles.logamp.theory` prints the design table |
| tiles/logamp/circuit.py | the amplifier as instances of the primitives, and its kit-neutral and rendered netlists |
| tiles/logamp/post.py | the core and AC benches' post steps: start-up check, the transfer read from the core bench's staircase, offset at zero input, worst bandwidth, carrying paths' phase spread |
| tiles/logamp/decks.py | the decks that the studies and tests share: corner headers as signoff composes them, the amplifier on its supply and bandgap stand-in, a bench at tt and the one-deck ngspice run |
| tiles/logamp/studies/study.py | numpy model study of ripple, temperature drift and the planted faults ("Logarithmic law" in doc/) |
| tiles/logamp/studies/crossings.py | the crossings of the specification's ranges, 60 a kit, and a scratch configuration with them as its only corners that includes nothing locked; `python3 -m tiles.logamp.studies.crossings --kit sky130` writes it to build/studies/crossings for `signoff sim` |
| tiles/logamp/studies/crossings_study.py, crossings_doc.py | the crossings study, `make -C doc/studies/crossings KIT=sky130` (or `sg13g2`): core and AC benches at every crossing, the common mode moved at the three of least margin, the mismatch yield at the worst conformity at minimum supply, into doc/studies/crossings/<kit>.json; `python3 -m tiles.logamp.studies.crossings_doc` writes doc/crossings.rst from the results |
| tiles/logamp/studies/operating.py | `python3 -m tiles.logamp.studies.operating`: headroom and stage gains at the corners |
| tiles/logamp/studies/cells.py, cells_doc.py | the amplifier built from its extracted cells, `make -C doc/studies/cells KIT=sky130` (or `sg13g2`): each primitive cell drawn and extracted by `signoff extract`, the assembled copy's operating point against the schematic's, each node's in-cell capacitance, sizing/allowance_<kit>.toml, the core and AC benches at every locked corner and binding crossing on the schematic, the copy and the schematic with the allowances, and the benches' cost on one core, into doc/studies/cells/<kit>.json; `python3 -m tiles.logamp.studies.cells_doc` (the same make target's last step) writes its tables and the sensitivities' into doc/logamp.rst |
| tiles/logamp/studies/sensitivity.py | the phase and bandwidth sensitivities, run by `make -C doc/studies/cells` after the cells study: 0 to 50 fF on every tail node of one degenerated path and 0 to 100 fF on each output, at tt and the cells study's bandwidth-worst and phase-worst corners, into doc/studies/cells/<kit>_sensitivity.json |
| tiles/logamp/studies/fingers.py | a copy of the amplifier with every finger a device of its own, which the staircase test counts iterations on |
| tiles/logamp/allowance.py | the node classes of the layout allowance, the allowance file's reader and writer, and the sizing's evaluation copy with a capacitor on each node of a class |
| tiles/logamp/studies/offset.py | `python3 -m tiles.logamp.studies.offset --kit sky130`: path 4's offset budget from the kit's mismatch coefficients |
| tiles/measure.py | best-fit line, conformity and slope, the level ends of a staircase transient and its Newton iterations a level, bandwidth, phase, shares of the summing current and phase spread, for the benches' post steps |
| tiles/build.py | `python3 -m tiles.build --kit sky130` (or `sg13g2`) writes build/<kit>/gds, spice and benches, and the amplifier's netlists where the kit has a sizing file |
| sizing/ | the amplifier's sizes per kit, and the layout allowance on each node class per kit (allowance_<kit>.toml, written by the extracted-cell study) |
| benches/ | the amplifier's ngspice benches: core, ac, noise, tran |
| signoff/ | configurations, the locked specification, the pending list |
| tests/ | pytest; tests/cases holds the project's own test inputs, tests/faults the planted faults that signoff applies |
| doc/ | primitive library notes, the logarithmic law and its model study, the amplifier, the crossings study's results, design review |
| doc/studies/ | the design review's short decks, `make -C doc/studies/review2`, the summing pair's gate coupling, `make -C doc/studies/neutraliser`, the crossings study, `make -C doc/studies/crossings KIT=<kit>`, and the amplifier built from its extracted cells, `make -C doc/studies/cells KIT=<kit>`, run under build/studies |
