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

`tests/kick_step.test` runs `benches/tank_kick.sp` on the merged tank at tt, 27 °C, 1.2 V, with the stand-in reference raised so that the envelope ratio lies between 0.05 and 0.5. On the cells of the spiral search (145 µm spiral, 20 NMOS fingers) the raise is 1.41, and its run here before commit gave:

| Maximum step | 2 ps | 3 ps | 4 ps | 5 ps | 10 ps | 20 ps |
|---|---|---|---|---|---|---|
| Envelope ratio | 0.13272 | 0.13355 | 0.13471 | 0.13631 | 0.14798 | 0.18602 |
| Off 2 ps by | | 0.6 % | 1.5 % | 2.7 % | 11.5 % | 40.2 % |
| Wall time (s) | 4.0 | 2.7 | 2.1 | 1.7 | 0.9 | 0.7 |

The times in this table are of ngspice alone, with other work on the machine. Of the architecture's candidates 5 and 10 ps, neither agrees with 2 ps within 2 %. 4 ps does, and the test holds the bench at 4 ps as the longest step that agrees. The ratio at 4 ps grows by 1.5 % over 2 ps, so the error is towards a slower decay, on the safe side for the kick rows' upper limits. On the previous cells (131.8 µm spiral, 24 NMOS fingers) the raise was 1.28 and the same steps gave 0.15214 at 2 ps and 1.3 % more at 4 ps, and a probe at 1 ps gave 0.24 % under 2 ps. The raise of 1.28 leaves the new tank at 0.0009, where the kick is too quiet to judge a step, and 1.5 makes it grow.

The same test runs the block's kick_open on the schematic at tt with the code held at 36 and 36.8, past the trim's 31, so that the ratio lies on either side of the rows' 0.1. It gave 0.05397 and 0.13476 at 2 ps, 1.5 % and 0.9 % more at 4 ps, and 2.8 % and 1.3 % more at 5 ps, so the block's kick benches keep 4 ps. On the previous cells the codes were 30 and 30.6.

## The block's benches

Each figure is the wall time of one `signoff sim signoff/notch.toml BENCH --schematic --corner tt --at temp=27 --at vdd=1.2 --samples 0 -j 1` command under `taskset` on one core, eight such commands at once, each on a core of its own, run here on 2026-12-25 on the tree of commit bcac6c0. Each bench ran twice, and the table gives the second, since the first also paid for signoff's first netlist of the project, about 3 s. The faulted runs are the same commands on copies with the patch applied.

| Bench | Wall time (s) |
|---|---|
| ac, calibration and 1001 points | 1.5 |
| op, calibration and the operating point | 1.8 |
| kick, calibration and 57 ns at 4 ps | 5.6 |
| kick_open, the same at 10 kohm ports | 4.3 |
| noise, calibration, sweep and two noise points | 1.4 |
| p1db, calibration, sweep and 11 tones of 32 ns at 4 ps | 44.8 |
| kick under nmos_fingers_doubled | 4.7 |
| ac under cp_open | 1.5 |

The calibration's six sweeps are now a small share of every run. The first sweep has 1001 points from 4 to 14 GHz, and the other five take 0.85 to 1.15 fc of the same 10 MHz grid, about 250 points each, which gave the same codes and ac figures to six digits as full sweeps in the comparison run before commit bacfd5b. A kick is mostly its transient, about 14000 steps of 4 ps.

## Runs of `signoff run` now

| Bench | Rows | Runs | CPU (s) |
|---|---|---|---|
| kick | kick, cal_ok_kick (63, shared), kick_mc (9 points × 40 samples at tt) | 423 | 2370 |
| kick_open | kick_open (7 corners × 2 points), kick_open_mc (3 corners × 40) | 134 | 580 |
| ac | fc, s21_fc, s21_lo, s21_hi, one_band, cal_ok (63, shared), s21_fc_mc_low (2 × 40), the stretch rows (7) | 150 | 225 |
| op | idd, headroom (63, shared) | 63 | 115 |
| p1db, noise | stretch rows, 7 each | 14 | 325 |
| the cells' rows | pair_op, pair_settle, pair_tone, tank_ac, tank_kick, spiral_pair_ac, section_ac | about 560 | about 280 |
| faults | nmos_fingers_doubled (63 kicks), nmos_fingers_doubled_open (14), cp_open (63 ac), and the five of the cells | 140 and the cells' | 600 |

The single runs add up to about 3900 s of CPU for the spec stage, but each single command also pays about 2 s for signoff's own set-up, which a whole run pays once. The 2-core run ciH measures the stage at 1162 s, about 2300 s of CPU. signoff runs each fault on one core of its own, so the faults stage lasts as long as its longest fault, nmos_fingers_doubled, 63 kicks one after another.

| CI run | Tree | 8 cores | 2 cores |
|---|---|---|---|
| ciB, ciC | commit f628431, the cells and the sizer | 623 s | 729 s |
| ciE | commit 5c0c9c9, the block's ac, op, kick and kick_open benches and its three faults | 1667 s (spec stage 714 s, faults 373 s) | not run |
| ciG, ciH | commits 419ed59 and e4330de, as ciE with the noise and p1db benches and the envelope of review N3; e4330de changed only the documents | 1204 s (spec stage 422 s, faults 199 s) | 1920 s (spec stage 1162 s, faults 234 s) |
| ciJ, ciL, ciM | commits abf5a65 and bff47ff, as ciG; bff47ff gave the two-spiral bench a DC path (review N5) | 1165 s and 1185 s (spec stage 357 s and 391 s, faults 234 s and 260 s) | ciM on bff47ff: 2203 s (spec stage 1387 s, faults 254 s) |
| ciN, ciO | commit 35f1a49, as ciL with only the documents changed | 1146 s (spec stage 373 s, faults 231 s) | 2099 s (spec stage 1319 s, faults 236 s) |
| ciR | commit 72b056f, the spiral search and the re-sized cells | 1052 s (spec stage 326 s, faults 202 s) | not run on that tree |
| ciA | commit d34c711, as ciR with the two-spiral cell's Ct plates 0.6 µm apart, `make check-wide` and its fault ct_plates_close | 1232 s (spec stage 356 s, faults 263 s) | not run on that tree |

Run ciE shared the machine with two of the noise and p1db runs for part of its spec stage. ciG and ciH had the machine to themselves, ciH under `taskset -c 0,1`. So did ciJ and the runs after it. ciM's spec stage ran 19 % longer than ciH's, and ciO's 14 % longer, on a tree whose benches differ only by spiral_pair_ac's two resistors. Nothing else of this project ran during either, and the cause was not found, so the spread between two runs of the same stage on 2 cores is taken as about 20 %. Before signoff starts, `.ci/run` spends about 9 minutes on 8 cores and 8 minutes on 2 installing, building the layouts and extractions, and running the own tests one after another. Before the spiral search the sizer's whole sizings in `tests/window.test` were about 6 minutes of that. In ciR, with `make size` and the search's tests, the part before signoff was about 524 s on 8 cores. The spec stage scales by only 2.75 from 2 to 8 cores, since its last runs leave cores idle.

## Projection for the block

The block still adds the startup bench, its DRC, LVS and extraction, and the extracted netlist in place of the schematic. The startup bench runs 63 times for settle_idd, settle_vcm and started, which share the runs, and 63 times more under the fault startup_removed, taken at 5 s a run without signoff's set-up. The tank's kick ran 4.7 s merged and 41 s by finger, so the block's extraction must be merged too, and its runs are taken at 1.5 times the schematic's.

| | CPU now (s) | CPU with the layout and the bias cell (s) |
|---|---|---|
| the block's benches, as measured by ciH less the cells | about 2000 | about 3000 |
| startup, 63 runs | | 320 |
| the cells' rows | about 280 | about 280 |
| sum of the spec stage | about 2300 | about 3600 |

The faults stage then lasts about 320 s, the longer of nmos_fingers_doubled on the extracted netlist (1.5 times ciG's 199 s) and startup_removed. On 2 cores that projects to 8 minutes before signoff, about 30 minutes of spec stage, 5 minutes of faults and a few minutes of the block's layout checks, about 46 minutes in all, inside the 60. At the speed of ciM, 19 % slower in the spec stage, it is about 36 minutes of spec stage and about 52 minutes in all, still inside the 60 but with less room. On 8 cores it is about 28 minutes. These figures keep every row, every sample and the 50 ns window. The factor 1.5 for the extracted netlist is the least certain figure in them, and the budget is to be measured again on the block's own extraction. Should the 2-core run pass 60 minutes then, these options keep every row, sample and the 50 ns:

| Option | Saving on 2 cores | How the saving was found |
|---|---|---|
| Merge the block's extracted fingers, as for the pair and the tank | taken into the projection; without it the kicks would cost several times more | the tank's kick, 41 s by finger against 4.7 s merged (run before commit b64b30a) |
| Bring `make size` to the architecture's 30 s on one core | about 6 minutes | `make size` sizes three spirals whole in about 165 s on one core, and the own tests size the narrow study whole and two spirals in `tests/search.test`, one after another (section The sizer below) |
| End the kick at 56 ns, where the window ends, in place of 57 ns | about 1.8 % of every kick, under a minute | the share of the transient, not a run; the Definitions give 57 ns, so it needs the architecture |

## The sizer

`make size` now sizes the three first spirals of the committed ranking whole, checks their order, and predicts the faults of the first. `make check` runs it, and `tests/window.test` takes its wide output when it is newer than the sizer, so CI sizes the wide design once. The own tests also size the narrow study whole, size two spirals whole in `tests/search.test` to see a swapped ranking fail, and check the 80 MHz grid against a dense one at one crossing. `make search` is not part of CI.

| Job | Runs (s) | Median |
|---|---|---|
| `make size`, under `taskset` on one core | 145, 165, 177 | 165 s |
| one candidate, `shrnotch.tcl candidate configs/wide.tcl -diameter 145 -turns 2`, on one core | 41, 44, 49 | 44 s |
| `make search`, both configurations, 280 candidates, 8 at a time on 8 cores | 358, 329, 303 | 329 s |

All were run here on the trees of the change that adds the search. The runs of `make size` and of the candidate ran side by side, each on a core of its own, with other single-core work on the machine, on the tree with the 10 nm MIM grid and before the pair benches' stand-in followed the sizer's current. A fourth run of `make size` on the final tree took 150 s. The three runs of `make search` were on three successive trees, the first before the 10 nm grid and with layout work on the machine, the last on the final tree. Their work is the same, 280 candidates of which 34 pass the screen and go on to the network and window. The architecture asks for `make size` in at most 30 s on one core and `make search` in at most 10 minutes on 8 cores. The search meets its goal and `make size` does not, by a factor of about 5.5, and it is listed under shrnotch:sizer. One whole sizing of the wide design took 116 s before the numerical changes in `doc/sizer.md` (section Speed) and about 45 s after them, and `make size` now makes three.
