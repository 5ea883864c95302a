# The pair under a strong tone

The pair (`cells/pair.spice`) has no tail. Its PMOS pair is cross-coupled at DC, and its NMOS pair is cross-coupled through Ck with the gates held at BIAS through Rb. The replica loop sets BIAS, so it fixes the NMOS gate voltage but not the pair's current under a large swing. Review case R3 says that a tone with 0.13 V on each tank node raises the NMOS and PMOS average currents alike, by about 2.2 times, so the tank common mode hardly moves and a loop that holds that level cannot hold the current. This note tests the case on the pair alone. No common-mode loop exists yet.

## Bench

`benches/pair_tone.sp` loads the pair with a bench-only stand-in tank of 1.5 nH, 160 fF and 750 ohm, and draws the stand-in reference current of `benches/pair_op.sp`. The resistor falls by 0.18 %/K, so that the tank loss follows the spiral's Q0 over temperature. With the pair's own capacitance the tank resonates near 8.05 GHz. An AC run finds the resonance f0 and the small-signal conductance of the pair from the peak impedance.

Four transient runs of 100 ns with a 2 ps maximum step follow at f0. Averages are taken over whole tone periods in the last 5 ns.

| Run | Drive |
|---|---|
| small | 6 mV peak differential, forced by a floating voltage source across the tank |
| forced | 0.26 V peak differential (0.13 V on each node), forced the same way |
| driven | a sine current at f0 with the fundamental current that the forced run drew |
| released | the driven run's current for the first 50 ns only |

The floating source holds the differential swing and leaves the common mode free. The pair's conductance G is the in-phase fundamental of the drain currents over the differential voltage, so it leaves out the loss of Ck and Rb.

The figures below come from these runs, at tt (27 °C, 1.2 V) and ss_wcs (125 °C, 1.08 V), about 35 s each.

    signoff sim signoff/notch.toml pair_tone --schematic --corner tt --out build/tone_tt
    signoff sim signoff/notch.toml pair_tone --schematic --corner ss_wcs --out build/tone_ss

## Results

| Figure | tt | ss_wcs |
|---|---|---|
| resonance f0 (GHz) | 8.047 | 8.063 |
| small-signal G of the pair from the AC peak (mS) | −1.064 | −1.344 |
| compensation ratio of the stand-in tank | 0.80 | 0.83 |
| NMOS gate swing over tank swing | 0.84 | 0.85 |
| fundamental current that holds 0.26 V (µA) | 49.9 | 54.0 |

Average currents, with the ratio to the small run of the same corner in brackets:

| Corner and run | Supply (µA) | NMOS pair (µA) | PMOS pair (µA) | Common-mode shift (mV) | Node swing (mV peak) | G (mS) |
|---|---|---|---|---|---|---|
| tt small | 158.5 | 125.0 | 125.0 | | 3.0 | −1.084 |
| tt forced | 253.7 (1.60) | 220.1 (1.76) | 220.2 (1.76) | +12.4 | 130.0 | −1.166 (1.08) |
| tt driven | 1215.5 (7.67) | 1182.9 (9.46) | 1179.1 (9.43) | −103.1 | 585.3 | oscillating at 7.88 GHz |
| tt released | 1220.7 (7.70) | 1187.9 (9.50) | 1184.3 (9.47) | −102.8 | 581.9 | oscillating at 7.89 GHz |
| ss_wcs small | 259.8 | 206.9 | 206.9 | | 3.0 | −1.365 |
| ss_wcs forced | 353.7 (1.36) | 300.7 (1.45) | 300.8 (1.45) | +8.7 | 130.0 | −1.422 (1.04) |
| ss_wcs driven | 1058.4 (4.07) | 1005.9 (4.86) | 1004.5 (4.85) | −34.3 | 456.4 | oscillating at 8.00 GHz |
| ss_wcs released | 1054.6 (4.06) | 1001.5 (4.84) | 1001.7 (4.84) | −34.6 | 450.7 | oscillating at 7.99 GHz |

## What it shows

With 0.13 V held on each node, the NMOS and PMOS average currents rise together, by 1.76 times at tt and 1.45 times at ss_wcs. The common mode moves up by only 12 mV and 9 mV. So the case holds. A loop that holds the tank's common mode at the replica's drain cannot see this rise, and one that pulls the level back down raises the PMOS current further.

The driven and released runs show a worse effect. The pair's negative conductance grows with swing (by 8 % at tt for 0.13 V), so the small-signal state is stable while a large one is not. A current tone that gives 0.13 V when the swing is held instead pushes the pair into a free-running oscillation of about 0.45 to 0.59 V per node, at 4 to 9.5 times the quiescent current, and the oscillation stays after the tone is removed. The tail-less pair therefore latches under a strong interferer, and the notch would turn into an oscillator.

The row pair_release runs the same bench on the extracted pair in the sign-off run of `.ci/run` (commit c878ef5). There the wiring capacitance lowers f0 to 7.38 GHz. At tt the held tone again raises both currents by 1.62 times and the common mode by 18 mV, and after the tone is removed the pair keeps oscillating at 566 mV per node. At ss_wcs the held tone raises both currents by 1.37 times and the common mode by 13 mV, but the driven run reaches only 393 mV and the swing decays to 0.09 mV after release. So the latch depends on the corner, and the row fails at tt.

The fix has to hold the pair's average current, or its large-signal gain, and not the tank's DC level. Sensing the pair current (for example across a small decoupled resistor in the PMOS supply, or with a PMOS tail) and regulating it against the replica is the direction. That changes the Tank and pair section of the architecture, so it is left for the revision that builds the tank's common-mode loop. The project row pair_release holds the case meanwhile and is listed in `signoff/pending` as unmet.
