# Working on DESTA

The specification of every block (its limits files and the list of items that may stay open) is locked outside this repository, in `../shared/lock`. The copies under `signoff/` are never edited here. When the lock changes, copy it again from the project's root with exactly this command, which leaves the project's own `signoff/pending` in place:

```
rsync -rl --exclude pending ../shared/lock/ .
```

Then run `signoff lock`, which compares the copies with the lock and checks that every row of `signoff/pending` narrows a locked row or starts with `tool:`. `signoff run` makes the same comparison, so CI needs no path to the lock.

## Before a change lands

Run the whole of CI on a fresh clone, with an empty home folder, as the CI machine will:

```
git clone . ../ciclone && cd ../ciclone
HOME=$(mktemp -d) bash .ci/run
```

It installs what it needs, builds every view with `make`, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. It must end with status 0 within 60 minutes on two cores. A run on two cores (`taskset -c 0,1`, 2026-12-21, commit 5247246) took 39 minutes: 2 for the build, 6 for the tests, 2 for the VCO's drc, lvs and pex, 22 for its spec rows on the extracted netlist, of which the 30 mismatch samples of `f0_rejection` and `startup_margin` are most (each `startup` sample runs the RF model and the quasi-static one), 4 for its faults, and 8 for the primitives. The VCO's benches run on KLU (`signoff/ftvco.toml`), which takes an extracted tune transient from 44 s to 28 s of one core; a deck with `.noise` must select `option sparse`, because ngspice's noise analysis does not run on KLU. A design fault that reruns a row's 30 samples would still take most of the hour, so the VCO's two design faults are judged on the rows at tt, slow and fast (`signoff/ftvco.toml`).

## Sizes that the command line accepts

A review draws primitives of random legal sizes and runs them through `signoff run`, so every size that `desta prim` accepts must either pass drc, lvs, pex and lef alone or be refused with an error that names the field. When a size fails, fix the generator at its cause, list that cell in `spec/prims.toml` and `signoff/prims.toml` so that CI keeps checking it, and add a test of the generator.

`signoff run` checks all listed cells in one layout, and the kit's deck reports MIM.gR on the total MIM of that layout (174800 um2). Split a probe of large MIM sizes into runs whose units stay under that total together, and keep the MIM of `spec/prims.toml` well under it.

## Field-solver study

The spiral model's calibration (`CALIBRATION` in `desta/analysis/inductor.py`) is fitted to the field-solver table in `tests/cases/em`, which CI reads but does not make. When you change a coil's drawing, the study file `spec/em.toml` or the model's form, run the study again and refit:

```
make em                                   # about 90 minutes on six ranks; RANKS=N sets the ranks
.venv/bin/python -m desta.analysis.coil_fit   # prints the calibration to copy into inductor.py
make models study
```

`python -m desta.analysis.em --reuse --only NAME` runs part of the study while you work and keeps each finished run whose order (coil drawing, mesh, model box, solver settings and versions) has not changed. Only a whole run writes the tables. A model test that misses its tolerance after a refit stays in as a `miss:tests` row of `signoff/pending` with its figure.

## VCO benches and studies

`signoff sim signoff/ftvco.toml tune --corner slow --schematic` runs one bench at one corner while you size the VCO, and `--samples 0` leaves out the mismatch samples of a row that has them. Give each parallel run its own `--out` folder. The studies behind the VCO datasheet (the tail ratio against stress and margin, the tail's noise, the band against tank wiring, and the margin in the kit's RF model) run with `make vco-study`, in `build/study`. `make rf-shift` runs the `tune` and `edges` benches on the extracted netlist with the varactors and the pair in the RF model, which signoff's decks cannot, and `make layout-cost` rewrites `doc/ftvco_layout_cost.rst` (schematic against extracted at every corner, the tank nets' wiring, and the transient time of each netlist). When you change `spec/ftvco.toml`, run them again and update the datasheet's tables, which name the run that made them. The committed netlist, description and xschem symbol in `views/` must equal the fresh build (a `[[rebuilt]]` check of `signoff/ftvco.toml`), so copy them again with `cp build/ftvco/ftvco.spice build/ftvco/ftvco.json build/ftvco/ftvco.sym views/` after `make` whenever the design file or a primitive it uses changes.

`desta block ftvco` also writes the layout and extracts it. `signoff sim` runs the benches on that extracted netlist unless you give `--schematic`, so run the command again (or `make`) before you simulate a changed layout. `tools/views_time.py` times writing the VCO's views against KLayout alone placing the same kit PCells, and the VCO datasheet gives its last figure.

The `edges` bench holds the coils' mutual inductances as K elements between its `coil coupling` markers. After a change to a coil's size or to the `[placement]` table, write them again with `python -m desta.analysis.coupling --write benches/edges.sp`; a test fails while the bench and the design file disagree. The sign of each pair's K elements is the one that lowers rejection (`SIGNS` in `desta/analysis/coupling.py`); `python -m desta.analysis.rejection --signs --corners tt,slow,fast` runs all eight combinations to confirm it after such a change.
