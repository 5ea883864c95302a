# The pair under a strong tone

The first pair cell had no tail. Under a tone of 0.13 V per tank node its NMOS and PMOS average currents rose together by 1.5 to 1.8 times, its negative conductance grew with swing, and a current tone of the same size latched it into a free-running oscillation of about 0.5 V per node that stayed after the tone was removed (566 mV at tt on the extracted cell). That was review case R3. Revision 3 of the architecture gives the pair an NMOS tail (`doc/pair.md`), which holds the average current, so the large-signal conductance falls with swing and a latch cannot form. This note shows that on the cell as built.

## Bench

`benches/pair_tone.sp` loads the pair with a bench-only stand-in tank of 1.5 nH, 160 fF and 750 ohm. The resistor falls by 0.18 %/K, so that the tank loss follows the spiral's Q0 over temperature.

The bench first sets the stand-in reference current so that the stand-in tank's compensation ratio is 0.9 at the run's own corner, temperature and supply, the top of the window, as a part's calibration would. One AC sweep finds the resonance, and then each step sweeps ±100 MHz around it and reads the tank's net conductance as the real part of 1/Z at the peak, so r = 1 − G·R. The first step assumes that r grows as the square root of the current and scales the current by (0.9/r)². The later ones use the slope measured between the last two steps, which was about 0.7 at tt in the sign-off run named under Results. The search stops within 0.001 of 0.9, in three or four steps. If ten steps do not get there the bench stops with an error and the run gives no figure.

Two transient runs at the resonance f0 follow, with a 5 ps maximum step.

| Run | Length | Drive |
|---|---|---|
| held | 40 ns | 0.26 V peak differential (0.13 V on each node), held by a floating voltage source across the tank, which leaves the common mode free |
| driven and released | 100 ns | a sine current at f0 with the fundamental current that the held run drew, for the first 50 ns only |

Averages are taken over whole tone periods in the last 5 ns of the held run and before the release. The held run gives the rise of the average supply current and the shift of the tank common mode against the quiescent point after the search, and the pair's large-signal conductance as the in-phase fundamental current over the voltage, less the tank's loss. The released run gives the row's figure, the swing of TANK_P 45 to 50 ns after the release (row pair_release, at most 13 mV).

## Step length

The released swing was compared at three maximum steps on the extracted pair, with the decks of `signoff sim signoff/notch.toml pair_tone --corner tt` and `--corner ff_bcs` on the cell and bench of commit 5a3f38d, rerun in ngspice with only the step changed.

| Maximum step | tt released swing (mV) | ff_bcs released swing (mV) | Run time of one corner |
|---|---|---|---|
| 2 ps | 0.0550 | 0.0623 | 154 to 159 s |
| 5 ps | 0.0559 (+1.5 %) | 0.0632 (+1.4 %) | 64 to 65 s |
| 10 ps | 0.0569 (+3.4 %) | 0.0609 (−2.2 %) | 34 s |

5 ps agrees with 2 ps within 2 % at both corners and 10 ps does not, so the bench uses 5 ps. The run times were taken with six runs at once on this machine's 8 cores. The same comparison on the schematic (`signoff sim --schematic` decks) gave the same picture (5 ps within 1.9 % and 0.8 %, 10 ps off by 4.3 % and 3.3 %). The released swing is small at every step length, and at r = 0.9 most of it is the common mode still settling after the release rather than differential ringing, which decays with a time constant of about 4 ns.

## Results

The figures below come from `signoff run signoff/notch.toml`, run here on the pair with the replica at four times IREF (`doc/pair.md`, section Headroom under mismatch) before it was committed, on the extracted pair, at each corner's own temperature and supply.

| Corner | IREF for r = 0.9 (µA) | f0 (GHz) | Small-signal G of the pair (mS) | Fundamental current for 0.26 V (µA) | Large-signal over small-signal G, held | Supply current rise, held (%) | Common-mode shift, held (mV) | Node swing, driven (mV) | Node swing after release (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 13.47 | 7.786 | −1.200 | 127.8 | 0.71 | 1.1 | +44.1 | 130.1 | 0.0051 |
| ss_wcs | 22.76 | 7.788 | −1.457 | 123.5 | 0.79 | 0.7 | +34.6 | 130.6 | 0.0036 |
| ff_bcs | 9.37 | 7.777 | −1.071 | 132.8 | 0.64 | 1.5 | +50.8 | 129.2 | 0.0041 |
| ss_bcs | 11.06 | 7.790 | −1.071 | 151.8 | 0.57 | 1.6 | +54.8 | 132.7 | 0.0034 |
| ff_wcs | 19.58 | 7.780 | −1.458 | 121.7 | 0.80 | 0.7 | +30.8 | 129.8 | 0.0039 |
| sf | 13.59 | 7.781 | −1.200 | 127.6 | 0.71 | 1.1 | +43.5 | 130.3 | 0.0050 |
| fs | 13.16 | 7.790 | −1.200 | 135.2 | 0.68 | 1.2 | +44.9 | 132.9 | 0.0053 |

The held-tone figures at tt and ss_wcs are the ones that the first cell printed in schematic runs: there the supply current rose by 60 and 36 % and the common mode by 12 and 9 mV, and the pair's conductance grew by 8 and 4 %. With the tail the supply current rises by only 0.7 to 1.6 %, the common mode rises by 31 to 55 mV, and the conductance under the tone falls to 0.57 to 0.80 of its small-signal value. The current tone that the held run drew therefore gives 129 to 133 mV per node when it drives the tank alone, the same state as the held run, and after the tone is removed the swing decays at every corner to 0.0034 to 0.0053 mV. The row pair_release is met at every corner. The supply current still drifted by at most 0.07 % between the last two 5 ns windows of the held run, so the held figures are good to about that.

In the run of commit 5a3f38d, before the replica carried four times IREF, the supply current rose by 1.4 to 3.8 % and the released swing was 0.036 to 0.063 mV. The rise is smaller now mainly because the quiescent current it is divided by includes 3 × IREF more. The released swing is about ten times smaller. The likely cause is that BIAS now sits on a replica diode with four times the gm, so the common mode settles faster after the release, but this was not checked with a separate run.

## Planted case

`tests/faults/tail_bypass.patch` is a deliberate test bug that ties VTN to VSS in the schematic and the layout, which leaves a tail-less pair biased from the same replica. signoff plants it in a copy and runs pair_release there (`[[fault]]` tail_bypass). In the sign-off run above it was caught at six of seven corners: the search brought IREF down to 0.006 to 0.55 µA to reach r = 0.9, and the pair then latched at 431 to 647 mV per node, the most at ff_bcs. At ff_wcs the swing decayed to 0.026 mV.

## Checks of the bench

`tests/pair_tone.test` runs the bench's search on the schematic at tt, 27 °C, 1.2 V and at ss, 125 °C, 1.08 V, and computes r a second way from the −3 dB width of the stand-in tank's impedance, as 1 − R/(ω0·L·Q) with Q = f0/width. The two agree within 2 % (0.90000 against 0.89999 at tt). It also removes the tank's loss resistor, so that no current can give r = 0.9, and checks that the bench then stops with its error.
