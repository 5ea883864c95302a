# The pair under a strong tone

The first pair cell had no tail. Under a tone of 0.13 V per tank node its NMOS and PMOS average currents rose together by 1.5 to 1.8 times, its negative conductance grew with swing, and a current tone of the same size latched it into a free-running oscillation of about 0.5 V per node that stayed after the tone was removed (566 mV at tt on the extracted cell). That was review case R3. Revision 3 of the architecture gives the pair an NMOS tail (`doc/pair.md`), which holds the average current, so the large-signal conductance falls with swing and a latch cannot form. This note shows that on the cell as built.

## Bench

`benches/pair_tone.sp` loads the pair with a bench-only stand-in tank of 1.5 nH, 160 fF and 750 ohm. The resistor falls by 0.18 %/K, so that the tank loss follows the spiral's Q0 over temperature.

The bench first sets the stand-in reference current so that the stand-in tank's compensation ratio is 0.9 at the run's own corner, temperature and supply, the top of the window, as a part's calibration would. One AC sweep finds the resonance, and then each step sweeps ±100 MHz around it and reads the tank's net conductance as the real part of 1/Z at the peak, so r = 1 − G·R. The first step assumes that r grows as the square root of the current and scales the current by (0.9/r)². The later ones use the slope measured between the last two steps, which was about 0.7 at tt in the sign-off run named under Results. The search stops within 0.001 of 0.9, in three to five steps. If ten steps do not get there the bench stops with an error and the run gives no figure.

Two transient runs at the resonance f0 follow, with a 5 ps maximum step.

| Run | Length | Drive |
|---|---|---|
| held | 40 ns | 0.26 V peak differential (0.13 V on each node), held by a floating voltage source across the tank, which leaves the common mode free |
| driven and released | 100 ns | a sine current at f0 with the fundamental current that the held run drew, for the first 50 ns only |

Averages are taken over whole tone periods in the last 5 ns of the held run and before the release. The held run gives the rise of the average supply current and the shift of the tank common mode against the quiescent point after the search, and the pair's large-signal conductance as the in-phase fundamental current over the voltage, less the tank's loss. The released run gives the row's figure, the swing of TANK_P 45 to 50 ns after the release (row pair_release, at most 13 mV).

## Step length

The released swing was compared at three maximum steps on the extracted pair, with the decks of `signoff sim signoff/notch.toml pair_tone --corner tt` and `--corner ff_bcs` on the cell and bench of commit 5a3f38d, rerun in ngspice with only the step changed. That cell had 24 NMOS fingers and a replica at IREF, and the comparison was not made again on the present cell.

| Maximum step | tt released swing (mV) | ff_bcs released swing (mV) | Run time of one corner |
|---|---|---|---|
| 2 ps | 0.0550 | 0.0623 | 154 to 159 s |
| 5 ps | 0.0559 (+1.5 %) | 0.0632 (+1.4 %) | 64 to 65 s |
| 10 ps | 0.0569 (+3.4 %) | 0.0609 (−2.2 %) | 34 s |

5 ps agrees with 2 ps within 2 % at both corners and 10 ps does not, so the bench uses 5 ps. The run times were taken with six runs at once on this machine's 8 cores. The same comparison on the schematic (`signoff sim --schematic` decks) gave the same picture (5 ps within 1.9 % and 0.8 %, 10 ps off by 4.3 % and 3.3 %). The released swing is small at every step length, and at r = 0.9 most of it is the common mode still settling after the release rather than differential ringing, which decays with a time constant of about 4 ns.

## Results

The figures below come from the sign-off run of the change that adds the spiral search, `signoff run signoff/notch.toml` on the tree of that change, run here on 2026-12-25 before commit. They are on the extracted pair of 20 NMOS fingers with the replica at four times IREF (`doc/pair.md`, section Headroom under mismatch), at each corner's own temperature and supply.

| Corner | IREF for r = 0.9 (µA) | f0 (GHz) | Small-signal G of the pair (mS) | Fundamental current for 0.26 V (µA) | Large-signal over small-signal G, held | Supply current rise, held (%) | Common-mode shift, held (mV) | Node swing, driven (mV) | Node swing after release (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 15.24 | 7.6940 | −1.200 | 116.5 | 0.74 | 0.8 | +40.8 | 130.8 | 0.00145 |
| ss_wcs | 26.35 | 7.6995 | −1.456 | 113.5 | 0.81 | 0.5 | +31.3 | 130.8 | 0.00045 |
| ff_bcs | 10.62 | 7.6785 | −1.071 | 122.9 | 0.67 | 1.1 | +47.5 | 130.7 | 0.00285 |
| ss_bcs | 12.86 | 7.7035 | −1.071 | 132.3 | 0.64 | 1.4 | +50.8 | 128.2 | 0.0025 |
| ff_wcs | 22.22 | 7.6805 | −1.459 | 103.3 | 0.84 | 0.5 | +28.5 | 127.1 | 0.00065 |
| sf | 15.37 | 7.6865 | −1.200 | 115.3 | 0.74 | 0.8 | +40.3 | 130.7 | 0.00145 |
| fs | 14.89 | 7.7005 | −1.200 | 117.9 | 0.73 | 0.9 | +41.5 | 130.7 | 0.0014 |

The held-tone figures at tt and ss_wcs are the ones that the first cell printed in schematic runs: there the supply current rose by 60 and 36 % and the common mode by 12 and 9 mV, and the pair's conductance grew by 8 and 4 %. With the tail the supply current rises by only 0.5 to 1.4 %, the common mode rises by 28 to 51 mV, and the conductance under the tone falls to 0.64 to 0.84 of its small-signal value. The current tone that the held run drew therefore gives 127 to 131 mV per node when it drives the tank alone, the same state as the held run, and after the tone is removed the swing decays at every corner to 0.00045 to 0.00285 mV. The row pair_release is met at every corner. The supply current still drifted by at most 0.06 % between the last two 5 ns windows of the held run, so the held figures are good to about that.

On the previous cell, with 24 NMOS fingers and the same four-times replica, the supply current rose by 0.7 to 1.6 % and the released swing was 0.0034 to 0.0053 mV. In the run of commit 5a3f38d, before the replica carried four times IREF, they were 1.4 to 3.8 % and 0.036 to 0.063 mV. The rise fell with the four-times replica mainly because the quiescent current it is divided by includes 3 × IREF more. The released swing then fell about ten times. The likely cause is that BIAS sits on a replica diode with four times the gm, so the common mode settles faster after the release, but this was not checked with a separate run. Why the present cell releases faster again has not been looked into either.

## Planted case

`tests/faults/tail_bypass.patch` is a deliberate test bug that ties VTN to VSS in the schematic and the layout, which leaves a tail-less pair biased from the same replica. signoff plants it in a copy and runs pair_release there (`[[fault]]` tail_bypass). In the sign-off run above it was caught at three of seven corners, tt, ff_bcs and fs. The search brought IREF down to 0.008 to 1.3 µA to reach r = 0.9, and at those three corners the pair then latched at 523 to 605 mV per node, the most at ff_bcs. At ss_wcs, ss_bcs, ff_wcs and sf the swing decayed to 0.0056 to 0.031 mV. One corner is enough to fail the row, so the fault is still caught. On the previous cell it was caught at six of seven corners, so the catch now rests on fewer corners.

## Checks of the bench

`tests/pair_tone.test` runs the bench's search on the schematic at tt, 27 °C, 1.2 V and at ss, 125 °C, 1.08 V, and computes r a second way from the −3 dB width of the stand-in tank's impedance, as 1 − R/(ω0·L·Q) with Q = f0/width. The two agree within 2 % (0.90000 against 0.89999 at tt in the test's run on the previous cell). It also removes the tank's loss resistor, so that no current can give r = 0.9, and checks that the bench then stops with its error.
