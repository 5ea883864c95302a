# shrnotch

shrnotch sizes Q-enhanced LC notch resonators on IHP SG13G2 and proves the method on one block, `notch`, a differential bandstop near 8 GHz that removes a single strong interferer ahead of a receiver. The design is described in the architecture (revision 3.2) and its design review, which are kept beside the project. The specification is `signoff/notch.limits.toml`, an unchanged copy of the locked one.

## Set-up

| Command | What it does |
|---|---|
| `make size` | the main job, sizing of the wide configuration (`configs/wide.tcl`, the specification only) whole: the search's first three spirals sized again and checked against the committed ranking, then the tank and pair, the network, the calibration and trim, the window over every crossing and the fault predictions of the first, printed and written to `build/sizer/`, about 3 minutes |
| `make check` | runs `make size`, builds the layouts and each cell's extraction (merged, and one instance a finger for the tests), runs the spiral and guard-ring checks and the own tests (`tclsh tests/all.tcl`, which includes the sizer's proof against ngspice, and pytest) and runs `signoff run signoff/notch.toml` whole |

`.ci/run` installs what the flow needs (`scripts/install.sh`), runs `make check` with an empty HOME and prints `signoff/pending`. `make search` remakes the committed rankings of the spiral search in `sizer/ranking/`, about 6 minutes on 8 cores, and is not part of CI.

## Tools

The flow needs ngspice, Magic, KLayout, Netgen, tclsh with tcltest, a Python with the klayout module (`PYTHON_EXE`), pytest, scikit-rf and matplotlib, the ihp-sg13g2 kit under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and that is where the project stands now.

## What is built

| Part | State |
|---|---|
| `cells/pair.spice` | pair cell with an NMOS tail and a replica bias, see `doc/pair.md` |
| `layout/pair.tcl`, `layout/draw.tcl` | Magic layout of the pair and the drawing procedures that every cell layout shares, built by `make layout` |
| `benches/pair_op.sp`, `pair_settle.sp`, `pair_tone.sp` | operating point, headroom and gm/ID (smallest headroom picked by `benches/headroom.tcl`), start-up and supply step, strong tone with the stand-in tank set to r = 0.9 (`doc/pair_tone.md`), each with a stand-in reference current |
| `models/inductor2.spice` | the spiral model, calibrated on the kit vendor's measured octagon, with the corners' metal sheets and TopVia2, see `doc/tank.md` |
| `models/octagon.tcl`, `models/fit.tcl`, `scripts/zin.py`, `layout/octagon_setup.py` | the model against both measured dies (run in `make test`), the fit of its four numbers (run on demand, outside CI), the Touchstone reader (scikit-rf) and the set-up's polygons as GDS |
| `scripts/plot_octagon.py` | `make plots`, measured and model L and Q of the octagon into `doc/octagon.png` |
| `cells/tank.spice`, `layout/tank.tcl`, `layout/spiral.py` | tank cell (spiral, Ct, pair); the spiral is the kit's PCell drawn by KLayout and read into Magic |
| `layout/pex.tcl`, `layout/spiral_place.py` | `make pex`, each cell's own extraction (pair, tank, two-spiral cell) with the fingers of each device merged, the spirals as inductor2 and their measured lead lengths, and beside it a file of K lines for the spirals' mutual inductance; `make fingers` the same with one instance a finger, for the tests (`doc/merge.md`) |
| `checks/spiral.py` | `make check-spiral`, the drawn spiral against the schematic's geometry |
| `checks/rings.py` | `make check-rings`, every MOS diffusion of every built layout in a closed guard ring of its type, see `doc/pair.md` |
| `checks/wide_space.py` | `make check-wide`, the 0.6 µm space beside Metal1 to Metal5 lines wider than 10 µm (M1.f, Mn.f) in every built layout, which the kit's deck did not flag, see `doc/mutual.md` |
| `sizer/greenhouse.tcl`, `sizer/spiral.tcl` | Greenhouse segment sum of a spiral's inductance, the second calculation of the model's L; every element of the model in Tcl, with the model's equations and numbers |
| `sizer/mutual.tcl`, `layout/spiral_paths.py`, `layout/spiral_sense.py` | mutual inductance of drawn spirals by the segment sum on their traced centre lines, the dipole estimate from each spiral's winding sense, and the self-inductance of a drawn path closed across its port, see `doc/mutual.md` and `doc/tank.md` |
| `cells/spiral_pair.spice`, `layout/spiral_pair.tcl`, `benches/spiral_pair_ac.sp` | two-spiral test cell and its bench, which prints the split of the two coupled resonances |
| `benches/tank_ac.sp` | fc, unloaded and enhanced Q of the tank |
| `benches/tank_kick.sp` | the kick of the tank alone, a stretch row, and the study of the kick's time step in `tests/kick_step.test`; the CI budget in `doc/ci_budget.md` |
| `sizer/shrnotch.tcl`, `sizer/*.tcl` | the sizer, `package require shrnotch`, with `search`, `size` and `trend` for a configuration in `configs/`: the spiral search (`sizer/search.tcl`, its rankings committed in `sizer/ranking/` with their generator), tank and pair, the ac figures and absorption (`sizer/acfig.tcl`), the nodal solver (`sizer/nodal.tcl`), the block's network (`sizer/block.tcl`, `sizer/network.tcl`), the window (`sizer/window.tcl`) and the calibration and trim (`sizer/trim.tcl`), see `doc/sizer.md` |
| `sizer/drift.tcl`, `sizer/tables/drift.txt` | the pair's tail over its reference current from `pair_op` at every process, temperature and supply, committed with its generator |
| `sizer/tables.tcl`, `sizer/tables/`, `sizer/runs.tcl` | `make tables`, the device tables of the kit's low-voltage MOS that the sizer reads, committed with their generator, and the runner of ngspice decks that it shares with `sizer/drift.tcl` |
| `benches/proof/` | tank-level proof benches (fc, Q0, Qe, critical gm) that read the sizer's .param file, `proof.tcl`, which compares them with the sizer, and `block.tcl`, which writes the sizer's network with ideal elements for ngspice |
| `cells/notch.spice`, `cells/section.spice`, `cells/notch.k` | the notch block and its 90° section, at the sizer's wide sizes, and the coupling of its four spirals, generated by `sizer/kfile.tcl` (`make notch-k`); see `doc/notch.md` |
| `benches/ac.sp`, `benches/op.sp`, `benches/block.inc`, `benches/standin.inc` | the block's ac and op benches on a stand-in trimmed reference, with the ports and probes that they share |
| `benches/calibrate.ctl`, `sweep.ctl`, `band.ctl`, `absorption.ctl`, `figures.ctl` | the trim calibration on the absorption a, written once for every block bench, and the ac figures of the Definitions |
| `benches/section_ac.sp`, `benches/proof/beta_multiplier.sp` | the section alone (stretch rows), and a transistor-level beta multiplier that checks the stand-in's temperature law |
| `benches/kick.sp`, `kick_open.sp`, `envelope.ctl` | the kick with the ports terminated and at 10 kohm, calibrated first, and the envelope ratio of the worse tank |
| `benches/noise.sp`, `nf.ctl` | noise figure at 0.85 and 1.15 fc, the source's noise taken at the run's own temperature and the output terminations taken out of the total |
| `benches/p1db.sp`, `p1db.ctl`, `tone.ctl`, `tone_op.ctl`, `large.ctl`, `twins.inc` | input P1dB from a power sweep at fc in 2.5 dB steps, and at -15 dBm the large-signal headroom and the tanks' common-mode shift; `twins.inc` holds the bench twins that the op and p1db benches read Vdsat from |
| bias, the notch layout, the startup bench, views | not built yet, each listed in `signoff/pending` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | hand-written SPICE, one cell a file |
| `layout/` | Magic Tcl per cell, KLayout Python for the spiral |
| `models/` | the spiral model, its comparison with the measured octagon and its fit |
| `checks/` | own layout checks (KLayout Python) |
| `sizer/` | the sizer's Tcl package and command line, its device tables, the spiral model's elements and the Greenhouse sums of self and mutual inductance |
| `configs/` | the sizer's configurations, `narrow.tcl` and `wide.tcl`, which hold the specification only |
| `benches/` | ngspice decks and their post-scripts, `proof/` for the sizer's proof |
| `signoff/` | `notch.toml`, the locked limits and `pending` |
| `doc/` | design notes and the review table |
| `tests/` | tcltest tests run by `tests/all.tcl`, pytest tests of the KLayout scripts, `cases/` for own inputs (`spirals.py` draws the GDS cases into `build/tests/cases`, run by `make test` and when pytest starts), `fixtures/` for files from elsewhere (the measured octagon, its set-up and the kit's process specification, see its README), `faults/` for planted bugs |
| `scripts/` | install script, Touchstone reader, plots |
