# Sizer

The sizer is a Tcl package, `package require shrnotch`, with a command line in `sizer/shrnotch.tcl`. This first part sizes one tank and its pair at tt and 27 °C. It picks the spiral's inner diameter for the wanted inductance, the pair's finger counts and current for the wanted compensation ratio r, Ck, Rb, and Ct so that the tank resonates at the wanted fc with the pair on. The two-tap network, the window over the corners, the bias and the calibration follow in the second part (issue 13), and until then `signoff/pending` holds them under shrnotch:sizer.

```
tclsh sizer/shrnotch.tcl size configs/wide.tcl      # make size
tclsh sizer/shrnotch.tcl trend configs/wide.tcl     # make trend, fc against finger count
```

Both print a table and write their results to `build/sizer/` (`-out` names another folder). `size` writes `NAME.tcl`, a dict of every size and predicted figure, and `NAME.spice`, the .param lines that the proof benches read. `trend` writes `NAME.trend.tcl` and one .param file for each finger count.

## Configuration

A configuration is a Tcl file of `set` lines, such as `configs/wide.tcl`. The sizer runs it in a safe interpreter that has no command but `set`, so a line of any other form stops the sizer with its line number. A missing key, an unknown key, a value outside its range or a kit other than ihp-sg13g2 stops it too, and nothing is written.

| Key | Range | Meaning |
|---|---|---|
| kit | ihp-sg13g2 | the kit |
| fc_ghz | 5 to 11.5 | resonance of the tank with the pair on |
| stopband_pct | 0.5 to 10 | 10-dB stopband over fc, for the network of the second part |
| inductance_nh | 0.3 to 3 | spiral inductance with its lead |
| width_um, spacing_um | 2 to 20, 2.1 to 10 | spiral trace |
| turns | 1 to 5, whole | spiral turns |
| lead_um | 0 to 200 | lead beyond the PCell's own 31 µm |
| ratio | 0.3 to 0.98 | compensation ratio r = 1 − Q0/Qe |
| gm_id | 5 to 25 | gm/ID of the NMOS pair, 1/V |
| divider | 0.5 to 0.98 | Ck over Ck + Cgg of the NMOS |
| rb_share | 0.001 to 0.2 | share of the tank's loss that Rb may take |
| wiring_ff | 0 to 500 | wiring capacitance across the tank |
| vdd | 1.08 to 1.32 | supply |
| vtn | 0.1 to 0.5 | the NMOS pair's source, for the proof bench's BIAS |

The two configurations differ in the spiral. Narrow has 0.8 nH, wide 1.14 nH, which is the tank cell's spiral. Both ask for fc = 8.2 GHz and r = 0.78, which is the tank alone. The block's Cc and Cp pull it down, and the second part will set fc from the network. The wiring is the pair cell's 18.5 fF across the tank (`doc/pair.md`).

## How it sizes

The tank is solved as an admittance across its two nodes in Tcl complex arithmetic (tcllib's math::complexnumbers). The spiral is the π model of `models/inductor2.spice` with the same equations (`sizer/spiral.tcl`), driven differentially with its substrate on ground, so each port's oxide capacitance in series with the substrate counts half. Ct is two cap_cmim in antiparallel with their series resistance, and the wiring is a capacitor. fc and Q are read as the benches read them, at the peak of |Z| and from its −3 dB width.

The pair's admittance comes from a solution of its nodes with P at +1 and N at −1. Each NMOS gate is a node of its own, reached through Ck from the opposite tank node and held by Rb and the gate's own capacitance. The devices enter with gm, gds and their four capacitances, and the gate-drain terms matter. Taken as (Cgg + Cdd)/2 alone, the wide pair would show 68 fF where the whole admittance gives 103 fF (design review S1). The MIM and rhigh values come from the kit's model files, read in `sizer/kit.tcl`, where rhigh's width loss counts twice as the kit's model does.

The device figures come from tables of the kit's sg13_lv_nmos and sg13_lv_pmos at L = 0.13 µm and 1.2 µm fingers, per finger against current, at tt, ss and ff and at −40, 27 and 125 °C. `make tables` remakes them with `sizer/tables.tcl`, one ngspice run a corner and temperature, and they are committed in `sizer/tables/`. The NMOS is swept at Vds 0.4 V with its source 0.2 V above the bulk, the PMOS as a diode, since the pair's PMOS sit at Vds = Vgs. The sizer interpolates linearly in the logarithm of the current.

The loop runs in this order.

1. The inner diameter is found for the wanted inductance with the lead, to 0.01 µm.
2. With the pair off (its capacitance at the tables' least current), the tank's Q0 gives the wanted enhanced Q, Q0/(1 − r).
3. The current a side that reaches that Qe is found by bisection, below the critical current at which the net conductance at resonance is zero.
4. Ck is set for the divider, Rb for its share of the tank's loss, and the NMOS fingers for the wanted gm/ID (an even count, with two PMOS fingers to each).
5. Ct is set so that the peak lies at fc with the pair on, and the loop repeats until the pair moves fc by less than 0.1 % and the finger count holds. A count that swings between two values keeps the larger (design review S6).

The report also gives Q0 and fc0 at −40, 27 and 125 °C and the three metal corners, and the NMOS gm/ID over its weak-inversion value at 27 °C and at 125 °C with 1.72 times the current, which is how much the stand-in reference of `pair_op` rises. The sizer marks that ratio when it falls below the 0.618 of pair_gm_id (design review DR7 and S4).

## Proof

The proof benches in `benches/proof/` build the tank from the sizer's .param file at tt and 27 °C. They use the kit's devices, the spiral model, an ideal tail current and an ideal BIAS, which the pair cell's replica stands for. `tank_ac.sp` reads fc0 and Q0 with 2 nA of tail, then fc and Qe at the sizer's current. `critical.sp` kicks the tank with 1 mA for 1 ps and compares the largest envelope 18 to 20 ns after the kick with that 6 to 8 ns after it. It bisects the tail current 16 times between a tenth and ten times the sizer's, and reads gm of one NMOS and one PMOS at the current where the envelope turns from decaying to growing. `benches/proof/proof.tcl` runs both and compares, 3 % on fc and a ratio of 0.8 to 1.25 on Q0, Qe and the critical gm.

| Configuration | fc (GHz) | Q0 | Qe | critical gm (mS) |
|---|---|---|---|---|
| narrow, sizer / ngspice | 8.201 / 8.240 | 12.59 / 12.58 | 57.25 / 60.52 | 4.626 / 4.583 |
| wide, sizer / ngspice | 8.202 / 8.229 | 15.38 / 15.34 | 69.87 / 72.62 | 2.649 / 2.634 |

Both configurations hold every bound, fc within 0.5 % and the others within 6 %. The wide sizing comes out at 24 NMOS and 48 PMOS fingers, 50.2 µA a side, Ck of 11.59 µm, Rb of 5.25 µm and Ct of 8.055 µm, close to the pair and tank cells as built (24 and 48 fingers, Ck 12 µm, Rb 8 µm, Ct 7.5 µm). The cells keep their own numbers until the second part sizes the block.

Two planted bugs in `tests/faults/` are applied by `tests/proof.test` to a copy of the sizer. With the pair's gm counted twice, the sizer asks for half the current, and the comparison fails on Qe (69.63 against 24.44) and on the critical gm (1.277 against 2.68 mS). With L and C swapped in the tank's admittance, the tank has no resonance between 4 and 14 GHz, and the sizer stops before any comparison (design review S5).

## Thesis trend

`trend` keeps the wide tank (spiral, Ct and wiring) and sizes pairs of 10, 20 and 40 NMOS fingers with twice as many PMOS, each at the current for r = 0.78 and with Ck set for its divider. A larger pair pulls fc down, as in the thesis.

| NMOS fingers | 10 | 20 | 40 |
|---|---|---|---|
| fc, sizer (GHz) | 9.0461 | 8.4172 | 7.4827 |
| fc, ngspice (GHz) | 9.0500 | 8.4387 | 7.5234 |

fc falls by 7.0 % from 10 to 20 fingers and by 11.1 % from 20 to 40 in the sizer, and by 6.8 and 10.8 % in ngspice. The architecture's probe with an ideal tank of Q 10 gave 5.7 and 9.3 %.

## AC figures and absorption

`sizer/acfig.tcl` (namespace `ac`, part of the package) computes the ac figures of the architecture's Definitions from a sampled response, the frequencies and the linear magnitudes of Sdd21 and Sdd11: fc as the geometric mean of the outer −10 dB crossings of |Sdd21| in 5 to 11.5 GHz (or the frequency of its minimum when there is no band), |Sdd21| at fc, 0.85·fc and 1.15·fc, the number of −10 dB bands, the stopband width, the largest |Sdd21| between the outer crossings, the worst |Sdd11| over the two passbands and |Sdd11| at fc. It also computes the stopband absorption a of the section Bias and trim: 1 − |Sdd11|² − |Sdd21|² integrated by trapezoids from 0.85·fc to 1.15·fc, less the straight line through its end values, in MHz. Crossings and values between samples are interpolated linearly in dB. The largest |Sdd21| between the outer crossings counts the crossings themselves, so one clean band gives exactly −10 dB and only a split band gives more. It fails, rather than extrapolates, when the sweep does not hold the search window, when the minimum sits at an edge of the window, when a band reaches the window's edge, when 0.7·fc or 1.3·fc lies outside the sweep, and on a short, unequal, unordered or non-numeric input. s21_edge_db is not computed yet. The whole-block network that is to feed it is not built yet either.

`tests/acfig.test` checks it on resonators from a matched 100-ohm line to ground, each a series R, L, C, for which the crossings and the absorption have closed forms. One 20 dB dip gives one band with fc and stopband width equal to the closed-form values within 1e-6 and 1e-3 points. Two dips at 7 and 9 GHz give two bands. Without a band, fc is the deeper of two dips of 8 and 6 dB in either order. Dips of 9.99 and 10.01 dB give no band and one band. A resonator above the window, and fc at 9.5 or 6 GHz on sweeps that end at 11.6 or start at 4.5 GHz, fail. Swapping the depths of two unequal dips in one band leaves fc within 0.1 %. Swapping mirrors the response in log f about 8 GHz, and the two fc multiply to 64 GHz² within 1e-6. The absorption of one resonator matches the closed form, 4·R·Z0/((2R + Z0)² + (2·K·x)²) integrated less its end line, within 1e-4 (85.4783 MHz both, in the test's run here before commit). A lossier resonator absorbs more.

## Nodal solution

`sizer/nodal.tcl` (namespace `nodal`) solves a linear network at one frequency in plain complex arithmetic, the start of the sizer's model of the whole block. A network is a list of R, C, L, K, fixed admittance (Y, for a tank from `tank.tcl`) and current-source elements. Inductor currents are unknowns of their own (modified nodal analysis), so a K line couples two inductors as it does in ngspice. `nodal::sdd` puts 50 Ω on each of IN_P, IN_N, OUT_P and OUT_N, drives the input with +1 and −1 V behind its two 50 Ω, and returns Sdd21 and Sdd11. It takes the network to be balanced, so no common mode is excited. A node without a path to ground, an element of unknown kind, a value that is no number or not above zero, a K of 1 or more, and a K that names no inductor all fail. The elimination is dense. One solve of a ladder with 80 unknowns (40 nodes and 40 inductor currents) took 43 ms on one core here, so a sweep of 1000 points of a network that size would take about 45 s.

`tests/nodal.test` checks it against closed forms: 100 Ω in series gives Sdd21 = 2/3 and Sdd11 = 1/3, and a fixed admittance across a through line gives 2/(2 + Y·Z0). It also runs a second simulation. ngspice's AC analysis of the same ideal network has a low-pass π section on each side, the two sides' inductors coupled by K = −0.2, and a series R, L, C across the output whose L is coupled to one side's by 0.05. In the test's run here before commit, the two agreed at 6, 7, 8, 9 and 10 GHz to within 2e-8 dB in |Sdd21| and |Sdd11| and 5e-8 degree in phase. The test's bounds are 0.01 dB and 0.1 degree.

The network of the block itself, with the π section, the taps, Cc, Cp, the tanks and the four spirals' mutual inductances, is not built yet. Nor are the sizing and window that use it.

## Runs

The figures of this note come from `tests/proof.test` in the `.ci/run` on a clean clone of commit 3564ccb, which prints every comparison, both planted bugs and the trend, and from `make size` and `make trend` on that commit. The ratio of 68 to 103 fF in the section on sizing was worked out with `pair::capacitance` on the wide pair, with and without its gate-drain terms.
