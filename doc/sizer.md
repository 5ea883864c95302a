# Sizer

The sizer is a Tcl package, `package require shrnotch`, with a command line in `sizer/shrnotch.tcl`. From a specification alone it chooses the tank spiral, sizes one tank and its pair at tt and 27 °C, then the block's network around two such tanks, the calibration and trim, and the compensation window over every corner, temperature and supply. It ends with what two of the specification's faults are expected to do.

```
tclsh sizer/shrnotch.tcl search configs/wide.tcl -jobs 8   # make search, outside CI
tclsh sizer/shrnotch.tcl size configs/wide.tcl             # make size
tclsh sizer/shrnotch.tcl size configs/wide.tcl -tank       # the tank and pair only
tclsh sizer/shrnotch.tcl trend configs/wide.tcl            # make trend, fc against finger count
```

`search` sizes every spiral of the family and writes the ranking to `sizer/ranking/NAME.txt`, which is committed. `size` sizes the ranking's first three spirals again whole, checks their order and reports the first. `size` and `trend` print a table and write their results to `build/sizer/` (`-out` names another folder). `size` writes `NAME.tcl`, a dict of every size and predicted figure, and `NAME.spice`, the .param lines that the proof benches read. `trend` writes `NAME.trend.tcl` and one .param file for each finger count. `-tank` stops after the tank and pair of the first spiral, as the tank-level proof needs, and `-ranking FILE` reads another ranking.

## Configuration

A configuration holds the specification and nothing else. It is a Tcl file of `set` lines, such as `configs/wide.tcl`. The sizer runs it in a safe interpreter that has no command but `set`, so a line of any other form stops the sizer with its line number. A missing key, an unknown key, a value outside its range, a supply range without 1.2 V or a kit other than ihp-sg13g2 stops it too, and nothing is written.

| Key | Range | Meaning |
|---|---|---|
| kit | ihp-sg13g2 | the kit |
| fc_ghz | 5 to 11.5 | the block's notch at tt and 27 °C |
| stopband_pct | 0.5 to 10 | 10-dB stopband over fc, which sets Cc |
| passband_db | 0 to 2.5 | margin kept to the −3 dB rows at 0.85·fc and 1.15·fc |
| vdd_low, vdd_high | 1.08 to 1.32 | the supply range, which must hold 1.2 V, where the trim is set |

Both configurations ask for fc = 7.96 GHz, the target of the architecture's section fc centring, a passband margin of 0.5 dB and 1.08 to 1.32 V. Narrow asks for a stopband of 1.5 %, wide for 5 %.

A study may also give `inductance_nh` (0.3 to 3) or `diameter_um` (20 to 600), and `turns` (1 to 5). The sizer then sizes that spiral and says in its report that the spiral was given, not chosen. The tests use this for narrow, whose search keeps no spiral.

The rest is the sizer's own choice, in `sizer/size.tcl`.

| Choice | Value |
|---|---|
| spiral trace, turns and lead | 6 µm wide, 2.1 µm space, 2 turns, 4.25 µm beyond the PCell's own 31 µm |
| compensation ratio at tt | r = 0.78, the window's reference |
| gm/ID of the NMOS pair | 20 /V |
| Ck over Ck + Cgg of the NMOS | 0.87 |
| share of the tank's loss that Rb may take | 0.02 |
| wiring across the tank | 18.5 fF, the pair cell's (`doc/pair.md`) |
| the NMOS pair's source, for the proof bench's BIAS | 0.3 V |
| the tank and pair alone | centred 3 % above fc, at 8.199 GHz |

The tank and pair alone are centred above the block's notch because the taps' Cc pull the notch down. The network then moves Ct so that the block's own fc at tt is the configuration's. The section's spirals are sized at the tank's frequency.

## Search

The search follows step 1 of the architecture's section Sizer. Its family is the one that the spiral model's calibration covers, two turns with inner diameters from 80 to 250 µm on a 5 µm grid (review DR34). Each spiral is first sized as tank and pair and screened on the tank alone.

| Screen | Bound |
|---|---|
| area of four spirals with their keep-outs | 0.21 mm², 70 % of the 0.3 mm² plan |
| own resonance with the pair on and the wiring, without Ct | above 1.3·fc |
| Ct of the tank alone | at least 50 fF |

A keep-out is half the 61.02 µm gap between outer traces on each side, so one spiral takes (outer + 61.02 µm)². The two tank spirals are the candidate and the two section spirals are those of the section. A spiral that passes the screen is sized whole, network and window as below, and it is kept when the window closes with 3 % at both ends. A spiral whose network needs Ct under 50 fF stops there. The kept spirals are ranked by the smaller of the depth and upper margins. Margins within 0.1 % of each other tie, and then the lower worst supply current wins. One, three and four turns are sized as tank and pair at the same diameters and printed as outside the calibration. They are never chosen, and when the highest Q0 of all lies at another turn count, the ranking says so and why two turns are kept.

`make search` runs every candidate as its own `tclsh` process, eight at a time, and writes `sizer/ranking/wide.txt` and `sizer/ranking/narrow.txt`. Each file begins with the command that made it and the specification it was made for. `make size`, which CI runs, reads the ranking and stops when it was made for another specification. It sizes the first three kept spirals whole again and stops when their order is no longer the committed one, since then the search must be run again. With no kept spiral it stops with the search's best figures and writes no design.

The wide search kept 10 of 35 spirals of two turns. Below 95 µm the candidates need so small a current at ff and 125 °C that the PMOS falls below the device tables, and the window stops there. At 140 µm and from 150 to 160 µm the network needs Ct under 50 fF. Above 160 µm the four spirals no longer fit the area plan, and from 215 µm Ct of the tank alone falls under 50 fF as well. The own resonance stays above 1.3·fc everywhere.

| Rank | d (µm) | L (nH) | NMOS fingers | Q0 at tt | least margin | worst supply current |
|---|---|---|---|---|---|---|
| 1 | 145 | 1.274 | 20 | 16.18 | +37.2 % | 0.387 mA |
| 2 | 135 | 1.172 | 22 | 15.58 | +30.3 % | 0.506 mA |
| 3 | 130 | 1.122 | 24 | 15.26 | +27.9 % | 0.564 mA |
| 10 | 95 | 0.781 | 42 | 12.39 | +12.8 % | 1.304 mA |

A larger spiral wins because its Q0 is higher. A tank of higher Q0 reaches −15 dB at fc with less of its loss cancelled, so the depth bound falls, while the open-port bound stays near 1.2. At ff_wcs and 125 °C the depth bound is 0.449 at 145 µm against 0.529 for the 131.83 µm spiral of the sizer's second part, and the open-port bound at ss_wcs and −40 °C is 1.249 against 1.224. The pair also needs less current, and the worst supply current falls from 1.31 mA at 95 µm to 0.39 mA at 145 µm. The largest spiral that passes is limited by Ct, not by the area. At 145 µm the network's Ct is 55.0 fF against the least 50 fF, and the 140 µm spiral fails it because its rounded pair is two fingers larger. The previous, given spiral of 131.83 µm and 24 fingers gave +28.9 %, close to rank 3.

The narrow search kept none. Its best spiral, 160 µm, leaves −2.2 % at both ends, against −4.8 % for the spiral it was given before (review W3). The tests size that spiral as a study.

## How it sizes

The tank is solved as an admittance across its two nodes in Tcl complex arithmetic (tcllib's math::complexnumbers). The spiral is the π model of `models/inductor2.spice` with the same equations (`sizer/spiral.tcl`), driven differentially with its substrate on ground, so each port's oxide capacitance in series with the substrate counts half. Ct is two cap_cmim in antiparallel with their series resistance, and the wiring is a capacitor. fc and Q are read as the benches read them, at the peak of |Z| and from its −3 dB width.

The pair's admittance comes from a solution of its nodes with P at +1 and N at −1. Each NMOS gate is a node of its own, reached through Ck from the opposite tank node and held by Rb and the gate's own capacitance. The devices enter with gm, gds and their four capacitances, and the gate-drain terms matter. Taken as (Cgg + Cdd)/2 alone, the wide pair would show 68 fF where the whole admittance gives 103 fF (design review S1). The MIM and rhigh values come from the kit's model files, read in `sizer/kit.tcl`, where rhigh's width loss counts twice as the kit's model does.

The device figures come from tables of the kit's sg13_lv_nmos and sg13_lv_pmos at L = 0.13 µm and 1.2 µm fingers, per finger against current, at tt, ss and ff and at −40, 27 and 125 °C. `make tables` remakes them with `sizer/tables.tcl`, one ngspice run a corner and temperature, and they are committed in `sizer/tables/`. The NMOS is swept at Vds 0.4 V with its source 0.2 V above the bulk, the PMOS as a diode, since the pair's PMOS sit at Vds = Vgs. The sizer interpolates linearly in the logarithm of the current.

The loop runs in this order.

1. The inner diameter is the search's, or a study's. A study that gives the inductance with the lead gets its diameter to 0.01 µm.
2. With the pair off (its capacitance at the tables' least current), the tank's Q0 gives the wanted enhanced Q, Q0/(1 − r).
3. The current a side that reaches that Qe is found by bisection, below the critical current at which the net conductance at resonance is zero.
4. Ck is set for the divider, Rb for its share of the tank's loss, and the NMOS fingers for the wanted gm/ID (an even count, with two PMOS fingers to each).
5. Ct is set so that the peak lies at fc with the pair on, and the loop repeats until the pair moves fc by less than 0.1 % and the finger count holds. A count that swings between two values keeps the larger (design review S6).

The report also gives Q0 and fc0 at −40, 27 and 125 °C and the three metal corners, and the NMOS gm/ID over its weak-inversion value at 27 °C and at 125 °C with 1.72 times the current, which is how much the stand-in reference of `pair_op` rises. The sizer marks that ratio when it falls below the 0.618 of pair_gm_id (design review DR7 and S4).

## Proof

The proof benches in `benches/proof/` build the tank from the sizer's .param file at tt and 27 °C. They use the kit's devices, the spiral model, an ideal tail current and an ideal BIAS, which the pair cell's replica stands for. `tank_ac.sp` reads fc0 and Q0 with 2 nA of tail, then fc and Qe at the sizer's current. `critical.sp` kicks the tank with 1 mA for 1 ps and compares the largest envelope 18 to 20 ns after the kick with that 6 to 8 ns after it. It bisects the tail current 16 times between a tenth and ten times the sizer's, and reads gm of one NMOS and one PMOS at the current where the envelope turns from decaying to growing. `benches/proof/proof.tcl` runs both and compares, 3 % on fc and a ratio of 0.8 to 1.25 on Q0, Qe and the critical gm.

| Configuration | fc (GHz) | Q0 | Qe | critical gm (mS) |
|---|---|---|---|---|
| narrow (study at 160 µm), sizer / ngspice | 8.203 / 8.220 | 16.95 / 16.89 | 76.96 / 78.01 | 1.913 / 1.909 |
| wide, sizer / ngspice | 8.201 / 8.222 | 16.18 / 16.14 | 73.49 / 75.92 | 2.251 / 2.242 |

Both configurations hold every bound, fc within 0.3 % and the others within 3.3 %. The wide sizing comes out at 20 NMOS and 40 PMOS fingers, 42.9 µA a side, Ck of 10.59 µm, Rb of 6.18 µm and Ct of 7.67 µm. Every MIM side is on a 10 nm grid, since the kit's PCell centres its plate on the 5 nm grid and draws an odd count of 5 nm steps one step larger. The pair cell and the tank cell carry these sizes, and `tests/notch.test` holds the pair's to them.

At ten times the wide current the kick's envelope grows to about 1 V before the first window of `critical.sp` and then sags a little, which the bench first read as decay. An envelope above 0.1 V in the first window now counts as grown, some thirty times what the kick alone leaves there.

Two planted bugs in `tests/faults/` are applied by `tests/proof.test` to a copy of the sizer. With the pair's gm counted twice, the sizer asks for half the current, and the comparison fails on Qe (73.17 against 25.7) and on the critical gm (1.085 against 2.28 mS). With L and C swapped in the tank's admittance, the tank has no resonance between 4 and 14 GHz, and the sizer stops before any comparison (design review S5).

## Thesis trend

`trend` keeps the wide tank (spiral, Ct and wiring) and sizes pairs of 10, 20 and 40 NMOS fingers with twice as many PMOS, each at the current for r = 0.78 and with Ck set for its divider. A larger pair pulls fc down, as in the thesis.

| NMOS fingers | 10 | 20 | 40 |
|---|---|---|---|
| fc, sizer (GHz) | 8.8516 | 8.2006 | 7.2466 |
| fc, ngspice (GHz) | 8.8560 | 8.2225 | 7.2878 |

fc falls by 7.4 % from 10 to 20 fingers and by 11.6 % from 20 to 40 in the sizer, and by 7.2 and 11.4 % in ngspice. The architecture's probe with an ideal tank of Q 10 gave 5.7 and 9.3 %.

## AC figures and absorption

`sizer/acfig.tcl` (namespace `ac`, part of the package) computes the ac figures of the architecture's Definitions from a sampled response, the frequencies and the linear magnitudes of Sdd21 and Sdd11: fc as the geometric mean of the outer −10 dB crossings of |Sdd21| in 5 to 11.5 GHz (or the frequency of its minimum when there is no band), |Sdd21| at fc, 0.85·fc and 1.15·fc, the number of −10 dB bands, the stopband width, the largest |Sdd21| between the outer crossings, the worst |Sdd11| over the two passbands and |Sdd11| at fc. It also computes the stopband absorption a of the section Bias and trim: 1 − |Sdd11|² − |Sdd21|² integrated by trapezoids from 0.85·fc to 1.15·fc, less the straight line through its end values, in MHz. Crossings and values between samples are interpolated linearly in dB. The largest |Sdd21| between the outer crossings counts the crossings themselves, so one clean band gives exactly −10 dB and only a split band gives more. It fails, rather than extrapolates, when the sweep does not hold the search window, when the minimum sits at an edge of the window, when a band reaches the window's edge, when 0.7·fc or 1.3·fc lies outside the sweep, and on a short, unequal, unordered or non-numeric input. The block's figures in `sizer/window.tcl` add s21_edge_db, the worse of |Sdd21| at 4 and 14 GHz.

`tests/acfig.test` checks it on resonators from a matched 100-ohm line to ground, each a series R, L, C, for which the crossings and the absorption have closed forms. One 20 dB dip gives one band with fc and stopband width equal to the closed-form values within 1e-6 and 1e-3 points. Two dips at 7 and 9 GHz give two bands. Without a band, fc is the deeper of two dips of 8 and 6 dB in either order. Dips of 9.99 and 10.01 dB give no band and one band. A resonator above the window, and fc at 9.5 or 6 GHz on sweeps that end at 11.6 or start at 4.5 GHz, fail. Swapping the depths of two unequal dips in one band leaves fc within 0.1 %. Swapping mirrors the response in log f about 8 GHz, and the two fc multiply to 64 GHz² within 1e-6. The absorption of one resonator matches the closed form, 4·R·Z0/((2R + Z0)² + (2·K·x)²) integrated less its end line, within 1e-4 (85.4783 MHz both, in the test's run here before commit). A lossier resonator absorbs more.

## Nodal solution

`sizer/nodal.tcl` (namespace `nodal`) solves a linear network in plain complex arithmetic. A network is a list of R, C, L, K, MIM (a C with its series R), fixed admittance and current-source elements. Inductor currents are unknowns of their own (modified nodal analysis), so a K line couples two inductors as it does in ngspice. The matrix can be stamped at a complex frequency s as well as on the jω axis, which the window's settling bound needs. `nodal::sdd` puts 50 Ω on each of IN_P, IN_N, OUT_P and OUT_N, drives the input with +1 and −1 V behind its two 50 Ω, and returns Sdd21 and Sdd11. It takes the network to be balanced, so no common mode is excited. A node without a path to ground, an element of unknown kind, a value that is no number or not above zero, a K of 1 or more, and a K that names no inductor all fail. The elimination is dense.

`tests/nodal.test` checks it against closed forms: 100 Ω in series gives Sdd21 = 2/3 and Sdd11 = 1/3, and a fixed admittance across a through line gives 2/(2 + Y·Z0). It also runs a second simulation. ngspice's AC analysis of the same ideal network has a low-pass π section on each side, the two sides' inductors coupled by K = −0.2, and a series R, L, C across the output whose L is coupled to one side's by 0.05. In the test's run here before commit, the two agreed at 6, 7, 8, 9 and 10 GHz to within 2e-8 dB in |Sdd21| and |Sdd11| and 5e-8 degree in phase. The test's bounds are 0.01 dB and 0.1 degree.

## Network

`sizer/block.tcl` builds the block of the architecture's section Block as a nodal network. Each tank is the spiral model with two Ct in antiparallel and the pair cell's wiring across it. Cc joins IN_P and IN_N to tank A and OUT_P and OUT_N to tank B, and Cp joins the tanks straight, crossed or not at all. The section has one spiral in each line, of the tank spiral's trace, turns and lead with L = 50/ω at the tank's own frequency, and a MIM of 1/(100·ω) across the lines at each end. Every MIM carries its series resistance and the passive corner's factor on its capacitance, and the spirals take the corner's metal sheet and the temperature. The four spirals stand in a row A, SP, SN, B with 61.02 µm between outer traces, as on the two-spiral test cell, SN and B mirrored. Their coupling factors are the segment sums of their turns' octagons (`sizer/mutual.tcl`) over the geometric mean of their L1, and enter as K lines.

The passive network is solved once a frequency, for the source and for a unit current into each tank. The two pairs then enter as a rank-two update, so a change of the pair current costs no new solution. The solutions lie on an 80 MHz grid and are interpolated between its points by the cubic through the four nearest. The passive network varies slowly, since its tanks have a Q of about 16, so the cubic on 80 MHz stands in for a solution at every point. The test `grid-against-dense` compares the wide design at tt and 27 °C with a solution at every 10 MHz of the ac bench's sweep and every 20 MHz for the settling modes. In the test's run here before commit fc agreed to six digits, Sdd21 at fc within 0.001 dB and every bound to four places.

The network is sized at tt and 27 °C with the pair at r = 0.78. For each of three Cp (open, crossed 2.1 fF and crossed 4 fF), Cc is found by false position on log Cc until the 10-dB stopband is the configuration's share within 1 %, and at each step Ct is moved by a secant on the tank's capacitance until the block's own fc is the configuration's within 0.2 %. Both configurations ask for 7.96 GHz, the target of the architecture's section fc centring, inside its window of 7.883 to 8.038 GHz (issue 13 gave 7.87 to 8.05 GHz, and the architecture's narrower window is the one used). The report says when a configuration's fc lies outside that window. The Cp kept is the one with the widest window at tt and 27 °C, the least upper bound over the depth bound. A straight Cp was not tried, since the architecture's probe found that it always narrowed the window.

| Wide, Cp | Cc (fF) | Ct (fF) | r low | r high | width |
|---|---|---|---|---|---|
| open | 153.8 | 58.7 | 0.268 | 1.196 | 4.47 |
| crossed 2.1 fF | 160.0 | 57.4 | 0.103 | 1.213 | 11.82 |
| crossed 4 fF | 165.0 | 55.0 | 0.050 | 1.233 | 24.66 |

The widest Cp is the largest candidate, so a larger crossed Cp may widen the window further. That is not searched yet.

## Window

The window is evaluated at every corner of the specification and at −40, 27 and 125 °C. At each it has four bounds on r.

| Bound | Holds while |
|---|---|
| depth | \|Sdd21\| is at most −15 dB at fc and at least −3 dB at 0.85·fc and 1.15·fc, with one −10 dB band, fc being the block's own |
| kick | no mode of the terminated network decays slower than ln 10 / 50 ns, 4.6e7 /s |
| split | the stopband is one band |
| open port | the same as kick with 10 kΩ on every port terminal |

The modes are the zeros of det(I + M·D), M being the passive impedance matrix between the tanks and D the pairs' admittances. The passive network is solved again on the line Re s = −4.6e7 /s from 4 to 14 GHz, every 80 MHz with the same cubic between the points, and the phase of the determinant is followed along it, halving a step that turns by more than π/4. Each zero right of the line takes 2π off the phase against the pair off, so the count of modes that decay too slowly needs no search for the modes themselves. A zero too close to the line to follow is counted as crossed. Each bound is found by 10 bisection steps on the current between r = 0.05 and r = 1.5 or the highest r that the pair reaches. The current for a given r, and the frequency at which the tank's susceptance crosses zero, are found by false position in its Illinois form, which needs about a sixth of the bisection's evaluations for the same result to eight digits. The first form of the check took Newton's steps along the real axis from each least of |det|, and it reported growing modes near the section's resonance with open ports that a search in the complex plane did not find (review W1).

The calibration follows the architecture's section Bias and trim. The reference is I = step·(code + n0)·g(T), with g(T) the T/R(T) of a beta multiplier in weak inversion at 70 % rhigh and 30 % rppd, 1 at 27 °C. The mix and K = 8 are the architecture's probe's, given to the sizer and not chosen by it. The tail is a mirror of the reference, and its ratio against temperature and supply at each MOS process comes from `pair_op` on the pair's schematic. `sizer/drift.tcl` runs it at 45 points and writes `sizer/tables/drift.txt`, which is committed with it. The bench's stand-in reference drops out, since only the tail over its reference is used.

At 27 °C and 1.2 V the sizer samples a against the current at each corner and keeps the part where a falls. a rises with r up to the tanks' critical coupling to the line and falls above it (review W2). fc is kept from the sweep at r = 0.78, as a search keeps it from its first sweep. The 5-step search then runs on that curve as the benches will run it, from the top bit down. The step and n0 put the calibration currents of every corner, with Q0 as modelled, 10 % below and 10 % above, on codes 1 to 30. a_cal is set by bisection so that the worst depth margin equals the worst upper margin.

At each of the 63 crossings the current is the code's, times g(T) and the tail's drift there. A part may land up to one step below its own need, and mismatch moves the tail by 3σ/√2, σ being 2.28 % of the tail (2.67 µA over 200 samples at tt, `doc/merge.md`). The 1/√2 holds the difference between the two pairs, since the calibration trims what they share. The r of the lowest current is held against the depth bound and that of the highest against the others, each with 3 % margin, as r/r_depth − 1 and 1 − r/r_upper. The supply current is that of two pair cells, from `pair_op`'s supply over its tail, without the bias cell. The drift table holds 1.08, 1.2 and 1.32 V, and a supply range inside it is read linearly between them.

Parts whose Q0 is 10 % below or above the model's (review DR30) get an extra conductance across each tank, their own calibration to the same a_cal and their own bounds, at the two crossings of least margin. For wide their least margin is +24.6 %, at depth with Q0 10 % low at ff_wcs, 125 °C and 1.08 V.

What the window leaves out is stated in `signoff/pending` under shrnotch:sizer. Parts with Q0 10 % off are counted only at those two crossings. The stand-in law has no supply term, and the real reference's supply drift is not modelled. The mismatch of the pair's own gm and capacitance is not counted, only that of the tail current.

## Wide and narrow

Narrow is its search's best spiral, given as a study, since its search kept none.

| Figure | Wide | Narrow (study) |
|---|---|---|
| spiral, inner diameter | 145 µm, 1.274 nH, rank 1 of the search | 160 µm, 1.430 nH, best of the search |
| pair | 20 NMOS, 40 PMOS fingers, 42.9 µA a side | 16 NMOS, 32 PMOS fingers, 36.9 µA a side |
| Cc at each tap | 10.43 µm, 164.8 fF | 7.41 µm, 83.5 fF |
| Cp | crossed, 1.58 µm, 4.0 fF | crossed, 1.13 µm, 2.1 fF |
| Ct, each of two | 6 µm, 55.0 fF | 6.66 µm, 67.6 fF |
| section spirals, MIM | d 114.77 µm, 0.971 nH, 11.32 µm | the same |
| fc at tt, 27 °C, r 0.78 | 7.9637 GHz | 7.9631 GHz |
| stopband, Sdd21 at fc | 5.04 %, −31.3 dB | 1.49 %, −15.9 dB |
| a_cal | 497.6 MHz | NA_ACAL |
| reference step, n0 | 174.94 nA, 12.74 | NA_STEP |
| least depth margin | +37.2 % at ff_wcs, 125 °C, 1.08 V | NA_DEPTH |
| least open-port margin | +37.2 % at ss_wcs, −40 °C, 1.32 V | NA_OPEN |
| worst supply current, two pair cells | 0.387 mA at ff_wcs, 125 °C, 1.32 V | 0.664 mA at ff_wcs, 125 °C, 1.32 V |

The wide window closes with 37.2 % at both ends, and the kick and split bounds lie above r = 1.5 at every corner, so the open port sets the top, at r = 1.20 to 1.27. The narrow window does not close. Its depth bound reaches 0.91 at ss_wcs and 125 °C, against an open-port bound of 1.12 at ss_wcs and −40 °C, and the drift, the trim step and the mismatch take more than the room between them. Narrow needs a deeper notch for its stopband, a larger Q0 or less drift, which is a change of its specification or of the architecture, and it stays a listed miss (test whole-narrow).

## Fault predictions

The faulted designs get the same a_cal, step and n0 and their own calibration at 27 °C and 1.2 V. They are evaluated at tt and at the two crossings of least margin.

| Fault | Crossing | Code | r | fc (GHz) | Sdd21 at fc (dB) | kick, open port |
|---|---|---|---|---|---|---|
| cp_open | ff_wcs, 125 °C, 1.08 V | 22 | 0.630 | 7.710 | −16.2 | settle, settle |
| cp_open | ss_wcs, −40 °C, 1.32 V | 20 | 0.717 | 7.752 | −22.7 | settle, settle |
| cp_open | tt, 27 °C, 1.2 V | 12 | 0.673 | 8.001 | −22.2 | settle, settle |
| nmos_fingers_doubled | ff_wcs, 125 °C, 1.08 V | 27 | 0.633 | 7.439 | −16.2 | settle, settle |
| nmos_fingers_doubled | ss_wcs, −40 °C, 1.32 V | 25 | 0.732 | 7.478 | −28.2 | settle, settle |
| nmos_fingers_doubled | tt, 27 °C, 1.2 V | 15 | 0.661 | 7.712 | −26.1 | settle, settle |

Opening Cp keeps the notch deeper than −15 dB at these crossings, so cp_open is not expected to be caught by spec:s21_fc there. Doubling the NMOS fingers is trimmed back by the calibration, and every mode still settles, so nmos_fingers_doubled is not expected to be caught by spec:kick or spec:kick_open. It lowers fc by 3.2 % at tt, which stays inside the fc row's 7.4 to 8.6 GHz. Both entries stay, with their misses in `signoff/pending`, and the design is not weakened to catch them. The predictions cover three crossings, not every corner.

## Network against ngspice

`tests/window.test` writes the sized network of each configuration as a SPICE netlist, with the pair as an ideal conductance and capacitance across each tank (its admittance at fc and the tt current for r = 0.78). ngspice's AC analysis of that netlist is read into `ac::figures`, as is the sizer's own solution of the same elements through its passive solutions and rank-two update. The bounds are 1 % on fc, 1 dB on Sdd21 at fc and 3 % on a. In the test's run here before commit they agreed to the printed six digits, fc 7.96372 GHz, −31.3009 dB and 460.634 MHz for wide and 7.96306 GHz, −15.9012 dB and 324.714 MHz for narrow. The settling count is checked on two separate tanks of 1 mS, 200 fF and 2 nH, whose modes decay at (G − gneg)/(2C). A negative conductance 1 % short of the one that puts them on the line leaves no mode crossed, and 1 % past it crosses both.

## Speed

`make size` sizes three spirals whole and predicts the faults of the first. The architecture asks for at most 30 s on one core, and it is not met. The times are in `doc/ci_budget.md`. Three changes took one whole sizing of the wide design from 116 s to 64 s on one core, with the margins unchanged to the third digit: false position in place of bisection for the current of a given r and for the tank's resonance, and the 80 MHz grid with cubic interpolation in place of 20 and 40 MHz with linear. The rest of the time lies in the bounds, which follow the phase of the determinant along 126 points at each of 21 corners and temperatures for each of 24 currents, in the depth figures, read on the ac bench's 10 MHz points from 0.75 to 1.25·fc, and in the network's search for Cc and Ct. Band edges by bisection and the open-port modes from the network's poles, which the architecture names, are not built (`signoff/pending`, shrnotch:sizer).

## Runs

The tank tables, the trend and the planted bugs come from `tests/proof.test`, and the network against ngspice and the grid check from `tests/window.test`, both run here on the tree of the commit that adds the search. The rankings come from `make search` on that tree, and the wide, network, window and fault tables from `make size` on it. The narrow figures come from the study that `tests/window.test` sizes. The ratio of 68 to 103 fF in the section on sizing was worked out with `pair::capacitance` on the pair of the sizer's first part, with and without its gate-drain terms.
