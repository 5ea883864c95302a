# CI budget

`.ci/run` must end within 60 minutes on this machine (8 cores), with the figure on 2 cores beside it (architecture, section Budgets). This note gives the time of one run of each bench on the merged netlists, the number of runs that `signoff run` makes now and will make for the whole block, and the projection. It is to be renewed when a bench changes.

## One run of each bench

Each figure is the wall time of one `signoff sim signoff/notch.toml BENCH --corner tt --at temp=27 --at vdd=1.2 -j 1` command under `taskset` on one core of this machine, run here on 2026-12-24 with six such commands at once, each on a core of its own. It includes signoff's own work before and after ngspice, about 1.2 s (a pair_op run of one operating point took 1.5 s in all). "Merged" is the tree of the change that merged the fingers (`doc/merge.md`), "by finger" the tree of commit 31ed20a, where the pair ran on signoff's own extraction and the tank on `make pex` without merging. The kick of the tank by finger was run with the same deck straight in ngspice.

| Bench | Merged (s) | By finger (s) |
|---|---|---|
| pair_op, one point and its 40 mismatch samples | 13.6, so about 0.30 a sample | 35.1, about 0.84 a sample |
| pair_settle | 2.2 | 11.4 |
| pair_tone | 6.8 | 87.7 |
| pair_tone with the planted fault tail_bypass, latched, at ff_bcs | 8.9 | not run here |
| tank_ac | 1.8 | 3.4 |
| tank_kick, 57 ns at a 4 ps step | 4.7 | 41.1 |
| spiral_pair_ac (tt only) | 1.3 | 1.3 |

## The kick's time step

`tests/kick_step.test` runs `benches/tank_kick.sp` on the merged tank at tt, 27 °C, 1.2 V, with the stand-in reference raised by 1.28 so that the envelope ratio is 0.15. In its run here before commit:

| Maximum step | 2 ps | 3 ps | 4 ps | 5 ps | 10 ps | 20 ps |
|---|---|---|---|---|---|---|
| Envelope ratio | 0.15214 | 0.15308 | 0.15411 | 0.15590 | 0.16870 | 0.21005 |
| Off 2 ps by | | 0.6 % | 1.3 % | 2.5 % | 10.9 % | 38.1 % |
| Wall time (s) | 9.2 | 4.7 | 3.1 | 2.5 | 1.4 | 1.2 |

The times in this table are of ngspice alone, with other work on the machine. A probe at 1 ps gave 0.15177, 0.24 % under 2 ps. Of the architecture's candidates 5 and 10 ps, neither agrees with 2 ps within 2 %. 4 ps does, and the test holds the bench at 4 ps as the longest step that agrees. The block's kick benches will take 4 ps unless their own check against 2 ps says otherwise. The ratio at 4 ps grows by 1.3 % over 2 ps, so the error is towards a slower decay, on the safe side for the kick rows' upper limits.

## Runs of `signoff run` now

| Bench | Rows | Runs |
|---|---|---|
| pair_op | pair_headroom (7 corners × 9 points), pair_gm_id (the same runs at 125 °C), pair_headroom_mc (2 corners × 2 points × 40 samples) | 63 + 160 |
| pair_settle | pair_settle_ramp, pair_settle_step | 63 |
| pair_tone | pair_release | 7 |
| tank_ac | four stretch rows | 7 |
| tank_kick | a stretch row | 7 |
| spiral_pair_ac | spiral_pair_split and its stretch row | 7 |
| faults | tail_bypass (pair_release, 7 latched runs), tank_short (LVS), spacing_cut (DRC), ring_deleted (`make check-rings`) | 7 and three checks |

From the times above that is about 70 s of CPU for pair_op, 60 s for pair_settle, 40 s for pair_tone, 25 s for the kick, 60 s for the latched fault runs and a few seconds for the rest, about 270 s in all. The sign-off run of this change on 6 cores (here, before commit) took 37 s for the spec stage and 55 s for the faults. Before the merge, the CI run of commit 31ed20a took 215 s and 388 s for the same stages on 8 cores.

| CI run | 8 cores | 2 cores |
|---|---|---|
| commit 17e5d1d, fingers not merged, three cells | 677 s | 1731 s |
| commit 31ed20a, as above with the ring check and two more faults | 790 s | 1620 s |
| commit b64b30a, fingers merged, the kick bench and the merge and step tests | 362 s (spec stage 40 s, faults 51 s) | run on the next commit, which changed only this note |

## Projection for the block

The whole block adds the rows of the specification on the notch cell. The counts follow the rows and faults as they stand in `signoff/notch.limits.toml` and `signoff/notch.toml`. A Monte Carlo row without corners runs at the typical corner.

| Kind of run | Rows and faults | Runs |
|---|---|---|
| kick, 57 ns | kick (63), kick_mc (9 points × 40 samples at tt), kick_open (14), kick_open_mc (3 × 40), faults nmos_fingers_doubled (63) and nmos_fingers_doubled_open (14) | 634 |
| ac with calibration | fc, s21_fc, s21_lo, s21_hi, one_band, cal_ok (63, shared), s21_fc_mc_low (2 × 40), fault cp_open (63) | 206 |
| startup, 2 µs | settle_idd, settle_vcm, started (63, shared), fault startup_removed (63) | 126 |
| op | idd, headroom (63, shared) | 63 |
| p1db, noise | stretch rows | 7 each |
| the cells' rows and faults as now | | about 270 s of CPU |

The ac and op benches of the block now exist on the schematic. Each deck, built as `tests/notch.test` builds it (`block_deck` in `tests/spice.tcl`) at tt, 27 °C and 1.2 V, was run twice in ngspice alone under `taskset` on one core here before commit, with other work on the other cores. The ac run took 6.8 and 5.7 s and the op run 4.4 and 5.5 s. The calibration's six sweeps of 1001 points are about 4.5 s of each, 0.75 s a sweep, which is three times the 1.5 s that the estimate below took for the calibration. The whole `signoff sim signoff/notch.toml ac --schematic` (63 runs and 80 mismatch samples) took 129 s of wall time on 6 cores and the op bench (63 runs) 54 s.

The kick, startup and stretch benches do not exist yet, so their times are still estimates. A block kick holds two tanks, the section and the bias, so it is taken as 2.4 times the tank's kick, 8.5 s at 4 ps, and with the measured calibration before it a kick run is about 13 s. A startup run is taken at 2.5 s (pair_settle's 1 s for one pair, times 2.5) and 4.5 s of calibration.

| | CPU (s) |
|---|---|
| 634 kick runs | 8200 |
| 206 ac runs, measured | 1200 |
| 126 startup runs | 880 |
| 63 op runs, measured, p1db and noise | 400 |
| the cells as now | 270 |
| sum | about 11000 |

Besides the simulations, `.ci/run` spends about 15 s installing, a minute on layouts and extraction, and 3 to 4 minutes on the own tests, which run one after another. DRC and LVS of the block will add to that. On 8 cores that projects to about 11000 / 8 + 300 s + the sizer's tests, close to 34 minutes, inside the 60 minutes. On 2 cores it is about 11000 / 2 + 400 s + the sizer's tests, close to 105 minutes, over the 60. The runs that push it over are kick_mc's 360 samples, about 4700 s of CPU by themselves, and the calibration, six sweeps in each of about 1000 block runs, is 4500 s of the rest. Every run calibrates and the kicks run 57 ns, as the Definitions require, so neither can be dropped. The calibration's sweeps could be shorter: the architecture plans about 300 points a sweep, and the benches use 1001 because the sizer's absorption is computed on that grid. A shorter calibration sweep has to be held to the sizer's a and code first, and is left to the notch schematic's part 2 with the rest of the budget. The block benches hold no twin devices except the op bench, which needs them for the headroom.

## The sizer

`make size` sizes the wide design whole, with its network, window and fault predictions, in 2 min 47 s on one core (`taskset`, run here before commit, with other work on the other cores). The architecture's section Sizer asks for at most 30 s on one core, so this is over by a factor of about five, and it stays listed under shrnotch:sizer. The three Cp candidates take about a fifth of it, the 25 bound searches and the nine passive solutions of the window about half, and the fault predictions the rest. `tests/window.test` sizes both configurations whole and compares their networks with ngspice, about 6 minutes on one core in its run here, and `tests/proof.test` now sizes only the tank and pair (`-tank`), which takes a few seconds a configuration. kick_open_mc now has a third corner, ss_wcs, the crossing of least open-port margin that the sizer names, which adds 40 kick runs to the projection above.
