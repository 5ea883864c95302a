# Sizer

The sizer is a Tcl package, `package require shrnotch`, with a command line in `sizer/shrnotch.tcl`. It sizes one tank and its pair at tt and 27 °C, then the block's network around two such tanks, the calibration and trim, and the compensation window over every corner, temperature and supply of the specification. It ends with what two of the specification's faults are expected to do. The spiral search of the architecture's step 1 (`make search`) is not built yet, so the spiral's inductance and trace are still given by the configuration.

```
tclsh sizer/shrnotch.tcl size configs/wide.tcl      # make size
tclsh sizer/shrnotch.tcl size configs/wide.tcl -tank # the tank and pair only
tclsh sizer/shrnotch.tcl trend configs/wide.tcl     # make trend, fc against finger count
```

Both print a table and write their results to `build/sizer/` (`-out` names another folder). `size` writes `NAME.tcl`, a dict of every size and predicted figure, and `NAME.spice`, the .param lines that the proof benches read. `trend` writes `NAME.trend.tcl` and one .param file for each finger count. `-tank` stops after the tank and pair, as the tank-level proof needs.

## Configuration

A configuration is a Tcl file of `set` lines, such as `configs/wide.tcl`. The sizer runs it in a safe interpreter that has no command but `set`, so a line of any other form stops the sizer with its line number. A missing key, an unknown key, a value outside its range or a kit other than ihp-sg13g2 stops it too, and nothing is written.

| Key | Range | Meaning |
|---|---|---|
| kit | ihp-sg13g2 | the kit |
| fc_ghz | 5 to 11.5 | resonance of the tank with the pair on |
| stopband_pct | 0.5 to 10 | 10-dB stopband over fc, which sets Cc |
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

The two configurations differ in the spiral and the stopband. Narrow has 0.8 nH and 1.5 %, wide 1.14 nH, which is the tank cell's spiral, and 5 %. Both ask for fc = 8.2 GHz and r = 0.78 on the tank alone. The network then moves Ct so that the block's own fc at tt is the architecture's target. The wiring is the pair cell's 18.5 fF across the tank (`doc/pair.md`).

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

Both configurations hold every bound, fc within 0.5 % and the others within 6 %. The wide sizing comes out at 24 NMOS and 48 PMOS fingers, 50.2 µA a side, Ck of 11.59 µm, Rb of 5.25 µm and Ct of 8.055 µm, close to the pair and tank cells as built (24 and 48 fingers, Ck 12 µm, Rb 8 µm, Ct 7.5 µm). The cells keep their own numbers until the notch schematic takes the sizer's output (issue 26).

Two planted bugs in `tests/faults/` are applied by `tests/proof.test` to a copy of the sizer. With the pair's gm counted twice, the sizer asks for half the current, and the comparison fails on Qe (69.63 against 24.44) and on the critical gm (1.277 against 2.68 mS). With L and C swapped in the tank's admittance, the tank has no resonance between 4 and 14 GHz, and the sizer stops before any comparison (design review S5).

## Thesis trend

`trend` keeps the wide tank (spiral, Ct and wiring) and sizes pairs of 10, 20 and 40 NMOS fingers with twice as many PMOS, each at the current for r = 0.78 and with Ck set for its divider. A larger pair pulls fc down, as in the thesis.

| NMOS fingers | 10 | 20 | 40 |
|---|---|---|---|
| fc, sizer (GHz) | 9.0461 | 8.4172 | 7.4827 |
| fc, ngspice (GHz) | 9.0500 | 8.4387 | 7.5234 |

fc falls by 7.0 % from 10 to 20 fingers and by 11.1 % from 20 to 40 in the sizer, and by 6.8 and 10.8 % in ngspice. The architecture's probe with an ideal tank of Q 10 gave 5.7 and 9.3 %.

## AC figures and absorption

`sizer/acfig.tcl` (namespace `ac`, part of the package) computes the ac figures of the architecture's Definitions from a sampled response, the frequencies and the linear magnitudes of Sdd21 and Sdd11: fc as the geometric mean of the outer −10 dB crossings of |Sdd21| in 5 to 11.5 GHz (or the frequency of its minimum when there is no band), |Sdd21| at fc, 0.85·fc and 1.15·fc, the number of −10 dB bands, the stopband width, the largest |Sdd21| between the outer crossings, the worst |Sdd11| over the two passbands and |Sdd11| at fc. It also computes the stopband absorption a of the section Bias and trim: 1 − |Sdd11|² − |Sdd21|² integrated by trapezoids from 0.85·fc to 1.15·fc, less the straight line through its end values, in MHz. Crossings and values between samples are interpolated linearly in dB. The largest |Sdd21| between the outer crossings counts the crossings themselves, so one clean band gives exactly −10 dB and only a split band gives more. It fails, rather than extrapolates, when the sweep does not hold the search window, when the minimum sits at an edge of the window, when a band reaches the window's edge, when 0.7·fc or 1.3·fc lies outside the sweep, and on a short, unequal, unordered or non-numeric input. The block's figures in `sizer/window.tcl` add s21_edge_db, the worse of |Sdd21| at 4 and 14 GHz.

`tests/acfig.test` checks it on resonators from a matched 100-ohm line to ground, each a series R, L, C, for which the crossings and the absorption have closed forms. One 20 dB dip gives one band with fc and stopband width equal to the closed-form values within 1e-6 and 1e-3 points. Two dips at 7 and 9 GHz give two bands. Without a band, fc is the deeper of two dips of 8 and 6 dB in either order. Dips of 9.99 and 10.01 dB give no band and one band. A resonator above the window, and fc at 9.5 or 6 GHz on sweeps that end at 11.6 or start at 4.5 GHz, fail. Swapping the depths of two unequal dips in one band leaves fc within 0.1 %. Swapping mirrors the response in log f about 8 GHz, and the two fc multiply to 64 GHz² within 1e-6. The absorption of one resonator matches the closed form, 4·R·Z0/((2R + Z0)² + (2·K·x)²) integrated less its end line, within 1e-4 (85.4783 MHz both, in the test's run here before commit). A lossier resonator absorbs more.

## Nodal solution

`sizer/nodal.tcl` (namespace `nodal`) solves a linear network in plain complex arithmetic. A network is a list of R, C, L, K, MIM (a C with its series R), fixed admittance and current-source elements. Inductor currents are unknowns of their own (modified nodal analysis), so a K line couples two inductors as it does in ngspice. The matrix can be stamped at a complex frequency s as well as on the jω axis, which the window's settling bound needs. `nodal::sdd` puts 50 Ω on each of IN_P, IN_N, OUT_P and OUT_N, drives the input with +1 and −1 V behind its two 50 Ω, and returns Sdd21 and Sdd11. It takes the network to be balanced, so no common mode is excited. A node without a path to ground, an element of unknown kind, a value that is no number or not above zero, a K of 1 or more, and a K that names no inductor all fail. The elimination is dense.

`tests/nodal.test` checks it against closed forms: 100 Ω in series gives Sdd21 = 2/3 and Sdd11 = 1/3, and a fixed admittance across a through line gives 2/(2 + Y·Z0). It also runs a second simulation. ngspice's AC analysis of the same ideal network has a low-pass π section on each side, the two sides' inductors coupled by K = −0.2, and a series R, L, C across the output whose L is coupled to one side's by 0.05. In the test's run here before commit, the two agreed at 6, 7, 8, 9 and 10 GHz to within 2e-8 dB in |Sdd21| and |Sdd11| and 5e-8 degree in phase. The test's bounds are 0.01 dB and 0.1 degree.

## Network

`sizer/block.tcl` builds the block of the architecture's section Block as a nodal network. Each tank is the spiral model with two Ct in antiparallel and the pair cell's wiring across it. Cc joins IN_P and IN_N to tank A and OUT_P and OUT_N to tank B, and Cp joins the tanks straight, crossed or not at all. The section has one spiral in each line, of the tank spiral's trace, turns and lead with L = 50/ω at the configuration's fc, and a MIM of 1/(100·ω) across the lines at each end. Every MIM carries its series resistance and the passive corner's factor on its capacitance, and the spirals take the corner's metal sheet and the temperature. The four spirals stand in a row A, SP, SN, B with 61.02 µm between outer traces, as on the two-spiral test cell, SN and B mirrored. Their coupling factors are the segment sums of their turns' octagons (`sizer/mutual.tcl`) over the geometric mean of their L1, and enter as K lines.

The passive network is solved once a frequency, for the source and for a unit current into each tank. The two pairs then enter as a rank-two update, so a change of the pair current costs no new solution. The solutions lie on a 20 MHz grid and are interpolated linearly between its points.

The network is sized at tt and 27 °C with the pair at r = 0.78. For each of three Cp (open, crossed 2.1 fF and crossed 4 fF), Cc is found by false position on log Cc until the 10-dB stopband is the configuration's share within 1 %, and at each step Ct is moved by a secant on the tank's capacitance until the block's own fc is 7.96 GHz within 0.2 %. That is the target of the architecture's section fc centring, inside its window of 7.883 to 8.038 GHz (issue 13 gave 7.87 to 8.05 GHz, and the architecture's narrower window is the one used). The Cp kept is the one with the widest window at tt and 27 °C, the least upper bound over the depth bound. A straight Cp was not tried, since the architecture's probe found that it always narrowed the window.

| Wide, Cp | Cc (fF) | Ct (fF) | r low | r high | width |
|---|---|---|---|---|---|
| open | 161.7 | 67.3 | 0.336 | 1.179 | 3.51 |
| crossed 2.1 fF | 166.7 | 65.4 | 0.199 | 1.196 | 6.01 |
| crossed 4 fF | 171.5 | 63.9 | 0.075 | 1.209 | 16.06 |

The widest Cp is the largest candidate, so a larger crossed Cp may widen the window further. That is not searched yet.

## Window

The window is evaluated at every corner of the specification and at −40, 27 and 125 °C. At each it has four bounds on r.

| Bound | Holds while |
|---|---|
| depth | \|Sdd21\| is at most −15 dB at fc and at least −3 dB at 0.85·fc and 1.15·fc, with one −10 dB band, fc being the block's own |
| kick | no mode of the terminated network decays slower than ln 10 / 50 ns, 4.6e7 /s |
| split | the stopband is one band |
| open port | the same as kick with 10 kΩ on every port terminal |

The modes are the zeros of det(I + M·D), M being the passive impedance matrix between the tanks and D the pairs' admittances. The passive network is solved again on the line Re s = −4.6e7 /s from 4 to 14 GHz, every 40 MHz, and the phase of the determinant is followed along it, halving a step that turns by more than π/4. Each zero right of the line takes 2π off the phase against the pair off, so the count of modes that decay too slowly needs no search for the modes themselves. A zero too close to the line to follow is counted as crossed. Each bound is found by 10 bisection steps on the current between r = 0.05 and r = 1.5 or the highest r that the pair reaches. The first form of the check took Newton's steps along the real axis from each least of |det|, and it reported growing modes near the section's resonance with open ports that a search in the complex plane did not find (review W1).

The calibration follows the architecture's section Bias and trim. The reference is I = step·(code + n0)·g(T), with g(T) the T/R(T) of a beta multiplier in weak inversion at 70 % rhigh and 30 % rppd, 1 at 27 °C. The mix and K = 8 are the architecture's probe's, given to the sizer and not chosen by it. The tail is a mirror of the reference, and its ratio against temperature and supply at each MOS process comes from `pair_op` on the pair's schematic. `sizer/drift.tcl` runs it at 45 points and writes `sizer/tables/drift.txt`, which is committed with it. The bench's stand-in reference drops out, since only the tail over its reference is used.

At 27 °C and 1.2 V the sizer samples a against the current at each corner and keeps the part where a falls. a rises with r up to the tanks' critical coupling to the line and falls above it (review W2). fc is kept from the sweep at r = 0.78, as a search keeps it from its first sweep. The 5-step search then runs on that curve as the benches will run it, from the top bit down. The step and n0 put the calibration currents of every corner, with Q0 as modelled, 10 % below and 10 % above, on codes 1 to 30. a_cal is set by bisection so that the worst depth margin equals the worst upper margin.

At each of the 63 crossings the current is the code's, times g(T) and the tail's drift there. A part may land up to one step below its own need, and mismatch moves the tail by 3σ/√2, σ being 2.28 % of the tail (2.67 µA over 200 samples at tt, `doc/merge.md`). The 1/√2 holds the difference between the two pairs, since the calibration trims what they share. The r of the lowest current is held against the depth bound and that of the highest against the others, each with 3 % margin, as r/r_depth − 1 and 1 − r/r_upper. The supply current is that of two pair cells, from `pair_op`'s supply over its tail, without the bias cell.

Parts whose Q0 is 10 % below or above the model's (review DR30) get an extra conductance across each tank, their own calibration to the same a_cal and their own bounds, at the two crossings of least margin. For wide their least margin is +17.3 %, at depth with Q0 10 % low at ff_wcs, 125 °C and 1.08 V.

What the window leaves out is stated in `signoff/pending` under shrnotch:sizer. Parts with Q0 10 % off are counted only at those two crossings. The stand-in law has no supply term, and the real reference's supply drift is not modelled. The mismatch of the pair's own gm and capacitance is not counted, only that of the tail current.

## Wide and narrow

| Figure | Wide | Narrow |
|---|---|---|
| Cc at each tap | 10.64 µm, 171.5 fF | 8.82 µm, 118.1 fF |
| Cp | crossed, 1.58 µm, 4.0 fF | crossed, 1.58 µm, 4.0 fF |
| Ct, each of two | 6.47 µm, 63.8 fF | 8.68 µm, 114.3 fF |
| section spirals, MIM | d 114.76 µm, 0.970 nH, 11.32 µm | the same |
| fc at tt, 27 °C, r 0.78 | 7.9541 GHz | 7.9550 GHz |
| stopband, Sdd21 at fc | 4.97 %, −30.5 dB | 1.49 %, −13.3 dB |
| a_cal | 474.3 MHz | 207.9 MHz |
| reference step, n0 | 229.45 nA, 13.60 | 624.11 nA, 15.42 |
| least depth margin | +28.9 % at ff_wcs, 125 °C, 1.08 V | −4.8 % at ss_wcs, 125 °C, 1.08 V |
| least open-port margin | +28.8 % at ss_wcs, −40 °C, 1.32 V | −4.8 % at ss_wcs, −40 °C, 1.32 V |
| worst supply current, two pair cells | 0.534 mA at ff_wcs, 125 °C, 1.32 V | 1.665 mA at ff_wcs, 125 °C, 1.32 V |

The wide window closes with 28.8 % at both ends, and the kick and split bounds lie above r = 1.5 at every corner, so the open port sets the top, at r = 1.18 to 1.24. The narrow window does not close. Its depth bound runs from 0.70 (ss_bcs, −40 °C) to 0.94 (ff_wcs, 125 °C) against an open-port bound of 1.07 to 1.11, and the drift, the trim step and the mismatch take more than that. At r = 0.78 its notch is only 13.3 dB deep. Narrow needs a deeper notch for its stopband, a larger Q0 or less drift, which is a change of its configuration or of the architecture, and it stays a listed miss (test whole-narrow).

## Fault predictions

The faulted designs get the same a_cal, step and n0 and their own calibration at 27 °C and 1.2 V. They are evaluated at tt and at the two crossings of least margin.

| Fault | Crossing | Code | r | fc (GHz) | Sdd21 at fc (dB) | kick, open port |
|---|---|---|---|---|---|---|
| cp_open | ff_wcs, 125 °C, 1.08 V | 23 | 0.695 | 7.687 | −16.3 | settle, settle |
| cp_open | ss_wcs, −40 °C, 1.32 V | 22 | 0.811 | 7.733 | −23.8 | settle, settle |
| cp_open | tt, 27 °C, 1.2 V | 12 | 0.741 | 7.983 | −22.6 | settle, settle |
| nmos_fingers_doubled | ff_wcs, 125 °C, 1.08 V | 28 | 0.692 | 7.404 | −16.1 | settle, settle |
| nmos_fingers_doubled | ss_wcs, −40 °C, 1.32 V | 27 | 0.823 | 7.447 | −29.6 | settle, settle |
| nmos_fingers_doubled | tt, 27 °C, 1.2 V | 15 | 0.722 | 7.680 | −26.0 | settle, settle |

Opening Cp keeps the notch deeper than −15 dB at these crossings, so cp_open is not expected to be caught by spec:s21_fc there. Doubling the NMOS fingers is trimmed back by the calibration, and every mode still settles, so nmos_fingers_doubled is not expected to be caught by spec:kick or spec:kick_open. It lowers fc by 3.5 % at tt, which stays inside the fc row's 7.4 to 8.6 GHz. Both entries stay, with their misses in `signoff/pending`, and the design is not weakened to catch them. The predictions cover three crossings, not every corner.

## Network against ngspice

`tests/window.test` writes the sized network of each configuration as a SPICE netlist, with the pair as an ideal conductance and capacitance across each tank (its admittance at fc and the tt current for r = 0.78). ngspice's AC analysis of that netlist is read into `ac::figures`, as is the sizer's own solution of the same elements through its passive solutions and rank-two update. The bounds are 1 % on fc, 1 dB on Sdd21 at fc and 3 % on a. In the test's run here before commit they agreed to the printed six digits, fc 7.95412 GHz, −30.5396 dB and 464.436 MHz for wide and 7.95506 GHz, −13.3192 dB and 361.024 MHz for narrow. The settling count is checked on two separate tanks of 1 mS, 200 fF and 2 nH, whose modes decay at (G − gneg)/(2C). A negative conductance 1 % short of the one that puts them on the line leaves no mode crossed, and 1 % past it crosses both.

## Runs

The tank tables above come from `tests/proof.test` in the `.ci/run` on a clean clone of commit 3564ccb, which prints every comparison, both planted bugs and the trend, and from `make size` and `make trend` on that commit. The ratio of 68 to 103 fF in the section on sizing was worked out with `pair::capacitance` on the wide pair, with and without its gate-drain terms. The network, window and fault tables come from `make size` and `tclsh sizer/shrnotch.tcl size configs/narrow.tcl` on the tree of the commit that adds them, run here before commit, and `tests/window.test` prints the same figures in `.ci/run`. `make size` took 2 min 47 s there on one core.
