# Tank cell

The tank is one resonator of the notch. A kit spiral across TANK_P and TANK_N resonates with the tank capacitance Ct, and the pair cell cancels part of the tank's loss (architecture revision 3.1, sections Tank and pair, Spiral model and Extraction). This note covers the cell as built, the spiral model and its calibration on the kit vendor's measured octagon, the own extraction and the tank's figures on its extracted netlist.

## Circuit

| Instance | Device | Size | Role |
|---|---|---|---|
| XL | inductor2 | 2 turns, w 6 µm, s 2.1 µm, d 145 µm inside, 173.2 µm outside | spiral, substrate pin on VSS |
| XCT1, XCT2 | cap_cmim | 7.67 × 7.67 µm, 89.5 fF each | Ct, in antiparallel so that both nodes carry one bottom plate |
| XPAIR | pair | see `doc/pair.md` | negative conductance |

| Port | Direction | Description |
|---|---|---|
| TANK_P, TANK_N | RF | tank nodes |
| IREF | current out | reference current of the pair |
| VDD | supply | 1.08 V to 1.32 V |
| VSS | ground | substrate and ground |

The spiral and Ct are the sizer's. Its search chose the spiral of 145 µm, 1.274 nH with its leads, from the specification (Sizer, section Search), and Ct, 179 fF in all, centres the tank and pair alone 3 % above the block's fc, at 8.199 GHz with the pair at r = 0.78 and 18.5 fF of wiring. The block's Cc and Cp then pull the notch down to fc. The cell before this one had the given spiral of 131.8 µm and a first Ct of 171 fF.

## Spiral model

The kit has no inductor model, so `models/inductor2.spice` gives one, with the pins of the kit's LVS deck (p, m, sub) and the PCell's parameters (w, s, d as the inner diameter, nr_r). It is a π model, and since revision 3.1 of the architecture it is calibrated on the kit vendor's measured octagon (next section). The values below were worked out for the previous tank spiral, 131.8 µm inside, at tt and 27 °C, and not again for the present spiral of 145 µm, whose L1 with the leads is 1.274 nH.

| Element | Value | Basis |
|---|---|---|
| L1 | 1.1184 nH + 21.3 pH | current-sheet inductance of an octagon with Mohan's c2 = 2.29, c3 = 0 and c4 = 0.19 and c1 = 0.963 fitted to the measured octagon in place of 1.07, plus the lead pair, (µ0/π)·ln((w + gap)/(0.2235·(w + 2 µm))), 0.604 nH/mm here, over the PCell's 31 µm and the `lead` parameter (4.25 µm) |
| R1 | 3.64 Ω at 8 GHz, 2.56 Ω at DC | sheet resistance over the PCell's own centre line, 943.9 µm of TopMetal2 and 114.4 µm of TopMetal1; current in a skin on both faces of each strip (the exact ratio for a slab, never below DC); a crowding term in the turns, 142.8·(w/d_avg)²/(1 + (f_c/f)²) with f_c = 2.869·R_sheet/(µ0·w), 0.19 here; four blocks of 3 × 3 TopVia2, 0.49 Ω |
| CS | 8.05 fF | the gap between the turns as two coupled strips over silicon (Sakurai and Tamaru) and three TopMetal1 crossings under TopMetal2 over 2.8 µm, each a quarter across the port since the nets differ by about half the port voltage |
| COXP, COXM | 53.0 fF each | a strip over silicon with its fringe (Sakurai and Tamaru), TopMetal2 11.23 µm and TopMetal1 6.43 µm above it, half on each port |
| CSUBP, RSUBP and CSUBM, RSUBM | 5.44 fF, 9.69 kohm each | the kit's 50 Ω·cm bulk under each half, over a return depth of 61.5 µm fitted to the measured octagon |

The sheets come from the corners' rsh_tm1 and rsh_tm2, with the typical 18 and 11 mΩ/sq when no corner sets them. TopVia2 follows the same corner, as in the kit's Magic extraction styles, at 0.5, 1.1 and 2.2 Ω a via for 7, 11 and 15 mΩ/sq of TopMetal2, linear between. The temperature coefficients are the kit's, 3700 ppm/K for TopMetal1 and 3800 ppm/K for TopMetal2 (the kit's process specification, section Resistances, Line Width Deltas, Temperature Coefficients), and the vias are given TopMetal2's, as the specification gives none for them. The skin depth and the crowding are taken at the parameter fskin, 8 GHz, in every analysis. A resistance that follows ngspice's `hertz` makes ngspice solve the operating point again at every AC point, which with the pair off gave a ragged response (design review T1).

Over the corners the previous spiral's R1 at 8 GHz was 2.83 Ω at bcs, 3.64 Ω typical and 4.69 Ω at wcs, and 3.10 Ω at −40 °C and 4.46 Ω at 125 °C (`spiral::elements` on commit 6cea47c, which test `inductor2-sizer-is-the-model` holds equal to the model). Driven across its ports with the substrate on ground, that spiral alone had a Q at 8 GHz of 17.2 at −40 °C, 14.7 at 27 °C and 12.1 at 125 °C, a fall of 1.42 (ngspice runs of the model, outside the project's tests). Neither was worked out again for the 145 µm spiral.

`sizer/spiral.tcl` holds the same equations for the sizer and reads the fitted and kit numbers from the model file, so that they stand in one place. The test `inductor2-sizer-is-the-model` holds every element of the Tcl model to ngspice's within 1e-6 at three geometries, typical at 27 °C and wcs at 125 °C, and `inductor2-kit-numbers` holds the model's coefficients, via resistance, thicknesses, isolator and substrate to the text of the kit's process specification.

## Calibration on measured silicon

The kit's vendor measured a two-turn octagon of TopMetal2 on two dies, as a differential one-port after pad de-embedding, and published its field-solver set-up with the drawn polygons and the stack. The project copies these files by command into `tests/fixtures/` (its README names source and licence).

### Geometry

`layout/octagon_setup.py` writes the set-up's polygons into a GDS on the kit's layers. `checks/spiral.py` measures them and the kit's PCell drawn at the same parameters (w 12 µm, s 3 µm, d 200 µm, two turns) alike (`tests/test_octagon_setup.py`).

| Figure | Set-up | PCell |
|---|---|---|
| turns | 2 | 2 |
| width | 12.000 µm | 12.000 µm |
| spacing | 3.000 µm | 3.010 µm |
| outer extent | 254.000 µm | 254.020 µm |
| leads | 12 µm wide, 44.4 µm apart, at x ±28.2 µm | 12 µm wide, 3 µm apart, at x ±7.5 µm |

The PCell steps each turn out by one 10 nm grid step more, as at the tank. The set-up's leads stand further apart and its inner turn is open between them, so the model takes the space between the leads as its `gap` parameter (44.4 µm here, s for the PCell) in the lead pair's inductance and in the length of the inner turn. Each lead runs 57 µm from the port to the inner turn, of which 27 µm lie inside the octagon's outline and are already counted by the model's trace, so the measured part's lead is the 30 µm outside, `lead` = −1 µm beyond the PCell's 31 µm (design review DR29). The set-up's lumped port spans the gap between the two lead ends, 10 µm deep. The comparison takes the de-embedded measurement's reference plane at the same lead ends. The model's centre-line length from pin to pin agrees with the path that `layout/spiral_paths.py` traces through the drawn polygons within 0.01 % for the previous tank spiral of 131.8 µm (1047.75 against 1047.85 µm), the PCell at the measured geometry (1603.85 against 1603.94 µm) and the set-up (1562.45 against 1562.46 µm), test `octagon-lengths-are-the-traced-paths`.

### Fit

`models/octagon.tcl` reads each die's Touchstone file through `scripts/zin.py` (scikit-rf), runs the model at every measured frequency in ngspice and prints measured and model L, R and Q side by side. The DC resistance is matched first. The dies' mean resistance at 0.1 GHz, 1.497 Ω, is met with both sheets at 0.916 of typical (16.5 and 10.1 mΩ/sq), with the vias following them. The sheet must lie inside the kit's range of both top metals, because a resistance wrong by a constant factor would otherwise hide in it. The dies are 8 % below typical here, not 3 % as the architecture estimated, since the model counts the kit's 36 vias in each block at this width (0.11 Ω in all at the dies' sheet). The set-up draws each via block as one solid block, so the dies' real via arrays are not known. Without the vias the dies would be about 1 % below typical.

Then `models/fit.tcl` fits the four numbers that the kit does not give, by a Nelder–Mead search on the residuals of both dies, each weighted by its bound. The residuals are L from 1 to 4 GHz, the rise of the effective L from 1 to 8 GHz, and Q from 6.8 to 9.2 GHz with the skin depth at 8 GHz, as the benches run the model. With them goes R from 1 to 10 GHz with the skin depth at each frequency, weighted by 5 %, which sets how the crowding term grows with frequency. The numbers in the model come from a run outside CI on the tree that became commit 390dd6c, which took 184 steps and left a largest weighted residual of 0.70 of its bound. A second run on commit 6cea47c, started from those numbers, stopped after 148 steps within 0.3 % of them (crowding 142.4, corner 2.857, return depth 61.42 µm) with the same residuals, so the optimum is flat there and the committed numbers stand. The model runs at 27 °C, since the measurement's temperature is not given with the data.

| Number | Value | Mostly set by |
|---|---|---|
| c1, current sheet | 0.963 | L from 1 to 4 GHz |
| crowding | 142.8 | R at 8 GHz against its DC value |
| corner | 2.869 | R from 1 to 10 GHz with the skin depth at each frequency |
| hsub, return depth | 61.52 µm | the rise of the effective L and the flat Q across the band |

The comparison against each die runs in `make test` (test `octagon-model-meets-the-bounds`). Figures from the run of `.ci/run` on a clean clone of commit 6cea47c:

| Figure | Bound | Die x2y7 | Die x5y8 |
|---|---|---|---|
| L from 1 to 4 GHz, worst | 1 % | −0.70 % at 1.0 GHz | −0.55 % at 1.0 GHz, +0.36 % at 3.6 GHz |
| rise of the effective L from 1 to 8 GHz | the die's own ±1.5 points | 7.24 % against 7.88 % | 7.24 % against 8.02 % |
| Q from 6.8 to 9.2 GHz, skin depth at 8 GHz, worst | 10 % | −5.83 % at 6.8 GHz | −5.32 % at 6.8 GHz, +3.5 % at 9.2 GHz |
| resistance at 0.1 GHz, at the dies' sheet | 3 % | −0.98 % | +0.99 % |

| Frequency | L measured (x2y7, x5y8) | L model | Q measured (x2y7, x5y8) | Q model, skin at 8 GHz | Q model, skin at f |
|---|---|---|---|---|---|
| 1 GHz | 1.674, 1.672 nH | 1.663 nH | 6.52, 6.59 | 3.95 | 6.44 |
| 4 GHz | 1.687, 1.685 nH | 1.690 nH | 17.9, 18.0 | 14.5 | 18.1 |
| 8 GHz | 1.806, 1.806 nH | 1.783 nH | 23.3, 22.9 | 22.8 | 22.8 |

`make plots` draws `doc/octagon.png`, measured and model L and Q from 0.5 to 20 GHz, with the model both ways. With the skin depth at each frequency the model follows the measured Q within a few per cent up to 12 GHz. Above that the measured L rises faster toward the self-resonance near 25 GHz, which a lumped π model places higher. With the skin depth at 8 GHz, as the benches run it, the model meets the measurement only in the band around 8 GHz and reads Q low below it.

At 8 GHz the fit puts 23 % of the measured octagon's loss in the substrate and 77 % in the metal and vias (the model's Q is 22.8, and 29.6 with the substrate's resistance taken out, in ngspice runs of the model on commit 6cea47c outside the project's tests). The previous tank spiral, 131.8 µm inside, covers less area for its inductance, and there the substrate took 4 %. The split was not worked out again for the 145 µm spiral. The metal's coefficients therefore set the tank's temperature slope, and the return depth, which the fit takes from one octagon, sets the split. Both remain to be checked on a second geometry.

Tests with cases just past each bound, on either side, run on tables made from a die's data (`octagon-l-bound`, `octagon-q-bound`, `octagon-rise-bound`, `octagon-dc-bound`, `octagon-sheet-range`). A missing, empty, cut or garbled Touchstone file fails with its reason, a file cut after 3.5 GHz fails the comparison for lack of frequencies, both dies give the same figures whichever is read first, and the same data in real-imaginary and in magnitude-angle form read the same. Four model copies follow the issue. With L1 scaled by 1.011 and with R1 divided by 1.11 at 8 GHz (Q about 11 % high) the comparison fails, as it must. With L1 scaled by 1.009 and with R1 divided by 1.09 (Q about 9 % high) it fails too, since the model's own error already reaches +0.36 % in L and +3.5 % in Q. These two are listed misses (T9 in the review table). A copy with R1 doubled fails on the dies' sheet, which the DC match would otherwise halve.

### Scaling to the tank

The tank's width of 6 µm is not measured, so the step from 12 to 6 µm rests on the model's terms. The current-sheet expression and the Greenhouse segment sum, each scaled by the same measurement, must agree at the tank within 1.5 % (design review DR27). The test `octagon-scaling-to-the-tank` takes the model's L1 over the segment sum of the drawn path from pin to pin, closed across the port (`mutual::loop` on the path that `layout/spiral_paths.py` traces). The ratio is 0.9483 at the measured octagon and was 0.9781 at the previous tank spiral of 131.8 µm, so the model's L there was 3.1 % above what the segment sum, scaled at the octagon, gives. The bound is not met, and the test is a listed miss. These figures are for the previous spiral and are not restated here for the 145 µm one.

The coefficients cannot close the gap. A fit of c1, c2 and c4 to 60 segment sums of two-turn octagons (w 4 to 12 µm, s 2.1 and 3 µm, d 80 to 250 µm) left ±2.7 %, and the same 2.7 % between these two geometries, because the current sheet knows the width only through the fill ratio, while the segment sum's self terms follow it. So the difference is carried as model uncertainty in fc. If the segment sum scales the width correctly, the previous tank spiral on silicon had 3.1 % less L than every bench gave, and fc lay about 1.6 % higher. That exceeds the ±1 % left around the tt target of 7.96 GHz (architecture, fc centring). The EM study of a 6 µm spiral, a stretch outside CI, would decide which calculation scales right, and it stays open in `signoff/pending` with this row (shrnotch:review:dr27).

The earlier second calculations at the previous tank geometry, 131.8 µm inside, stay as tests:

| Figure | Model | Second calculation | Ratio |
|---|---|---|---|
| L of the turns | 1.1176 nH | Greenhouse sum of the two closed octagons (`sizer/greenhouse.tcl`), 1.1421 nH | 0.979, within the 10 % bound |
| L with d and the outer diameter swapped | 1.4076 nH | 1.1421 nH | 1.233, fails the bound as it must |
| Q at 8 GHz, one port on ground | 14.16 | ωL/R worked out in the test from the segment sum's L and lengths with the same skin, crowding and via terms, 15.77 | 0.898, bound 15 % |

The hand value of Q leaves out the oxide, substrate and turn-to-turn capacitance, which take about 11 % off the model's Q at 8 GHz. The model's L was 8.8 % above the segment sum before the calibration (design review T4). The calibration fixed its absolute value on silicon, so what remains of T4 is the scaling above. The oxide capacitance is now a strip with its fringe, 106 fF under the previous tank spiral, where the earlier parallel plate gave 22.6 fF. The kit's Magic coefficients for TopMetal2 over the substrate (3.233 aF/µm² and 31.175 aF/µm an edge) give 82 aF/µm for a lone 6 µm strip against the 98 aF/µm of the strip formula. In series with the substrate the oxide's share of the port capacitance is small, so the split between them rests on the fitted return depth.

## Layout

`layout/spiral.py` draws the kit's SG13_dev inductor2 PCell with `klayout -zz` at the schematic's geometry. `layout/tank.tcl` reads it and the pair's GDS into Magic after `gds readonly true`, so that both keep their layers as drawn, and `make layout` writes `build/gds/tank.gds`. The spiral's IND marker spans 233.2 × 233.2 µm, which holds the 30 µm keep-out. Its two TopMetal1 leads carry on as two 6 µm strips, 2.1 µm apart, for 4.165 µm past the PCell's own lead ends and land on the top plates of the two Ct MIMs just below the marker. Each net drops to Metal5 through a row of TopVia1 under its strip to reach the other MIM's bottom plate, and the pair cell sits below, mirrored so that its TANK_P pin lies on the TANK_P side, with Metal5 bars and via stacks to its Metal3 pins. All five ports are labelled in the top cell. The cell measures 233.2 × 293.0 µm (68,347 µm²), and the spiral's marker takes 80 % of it.

`checks/spiral.py` measures the drawn spiral (outer extent, turns, width and spacing, on the flats) and compares it with the schematic's geometry, run by `make check-spiral`. The PCell steps each turn out by s plus one 10 nm grid step, so the spiral is 173.22 µm outside and its turns are 2.11 µm apart at the flats. The check expects that.

## Extraction

Magic cannot extract an inductor, so `make pex` writes the tank's netlist (`layout/pex.tcl`). It removes the spiral from the layout, extracts the rest with Magic's capacitance extraction, flat, and puts the spiral back as one `inductor2` line with the geometry of the PCell's label. The lead length is measured on the drawn layout by `layout/spiral_place.py` as the longer of the two TopMetal1 strips that carry on past the PCell's lead ends, 4.165 µm. The model adds it to the PCell's own 31 µm. The schematic and the sizer take 4.25 µm, and the 0.085 µm between them is 0.05 pH at the lead pair's 0.604 nH/mm. The lead pair and the PCell's leads add 21.3 pH, (31 + 4.25) µm at 0.604 nH/mm, which is 1.7 % of the 1.274 nH and lowers fc by 0.8 % (design review DR12). The wiring from Ct to the pair runs on Metal5 over a few µm and is not counted as inductance.

Two nodes of the extraction, the bodies of the two rhigh, are reached only by capacitors. They have no DC path, so ngspice's operating point fell back to a transient run. `make pex` leaves their capacitance out and says so in the netlist. It was 2.6 fF on the previous cells. The netlist holds only kit devices, capacitors and the spiral, and signoff takes it as the tank's extraction. It holds 171.6 fF of wiring in the sign-off run named under Results. On the previous cells, whose netlist held 156.7 fF, Magic found 178.1 fF on the whole tank with the spiral's metal counted as wiring, as signoff printed in a scratch run with the capacitors taken out of a copy of the netlist, so the rule that the netlist hold at least half of it was met. That scratch run was not made again. signoff's LVS of the tank runs the kit's KLayout deck, which extracts the spiral as a device.

## Results

`benches/tank_ac.sp` drives the tank with an AC current between its nodes and reads |Z|. With the pair off (1 nA of reference current, which holds its nodes at an r below 1e-4) it gives fc0 at the peak and the unloaded Q0 from the −3 dB width. With the pair on at the stand-in reference current of `pair_op` (34.2/6 µA at −40 °C, 2.5 times that at 125 °C, drawn by a bench source) it gives fc and the enhanced Qe the same way, and r = 1 − Q0/Qe. Each sweep is 2001 points over ±15 % of a coarse peak, since ngspice 45's `meas` misread a linear sweep of 4001 points. The rows tank_fc0, tank_fc, tank_q0 and tank_qe are stretch rows, recorded at every corner and gating nothing, because the stand-in reference is not trimmed and the tank alone has no limit in the specification.

| Corner | T (°C) | VDD (V) | fc0 (GHz) | fc (GHz) | Q0 | Qe | r | IDD (µA) |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.2 | 7.932 | 7.825 | 15.51 | 66.0 | 0.765 | 142 |
| ss_wcs | 125 | 1.08 | 7.732 | 7.613 | 9.51 | 22.0 | 0.567 | 233 |
| ff_bcs | −40 | 1.32 | 8.142 | 8.038 | 22.45 | 4983 | 0.995 | 103 |
| ss_bcs | −40 | 1.08 | 8.169 | 8.068 | 22.51 | 285 | 0.921 | 86 |
| ff_wcs | 125 | 1.32 | 7.703 | 7.590 | 9.53 | 24.9 | 0.618 | 263 |
| sf | 27 | 1.2 | 7.925 | 7.819 | 15.50 | 64.4 | 0.759 | 141 |
| fs | 27 | 1.2 | 7.940 | 7.830 | 15.52 | 69.9 | 0.778 | 143 |

Extracted netlist, sign-off run of the change that adds the spiral search (`signoff run signoff/notch.toml`, run here on 2026-12-25 on the tree of that change before commit). IDD is the supply current with the pair on.

When the spiral model was calibrated, on the previous cell with the 131.8 µm spiral, every row moved. At tt fc0 rose by 3.9 % from 7.909 to 8.218 GHz and Q0 from 9.71 to 15.24, since the model's L fell by 10 % and its resistance at 8 GHz by 42 %, while its shunt grew. The 145 µm spiral moved them again, and at tt fc0 is now 7.932 GHz and Q0 15.51. With the model's 1.274 nH, fc0 implies 316 fF across the tank, 1/((2π·fc0)²·L). Ct gives 179 fF, and the rest, 137 fF, is the pair with its bias off, the wiring and the spiral's own shunt. On the cell before, the same sum gave 329 fF, of which 171 fF was Ct.

The sizer centres the tank and pair alone at 8.199 GHz with the pair at r = 0.78, while the extracted tank reads 7.825 GHz at tt with the pair at r = 0.765. That is 4.6 % lower, or about 10 % more capacitance across the tank than the sizer counts for the tank alone. Where the extra capacitance lies has not been looked into, and the notch layout will show whether the block sees it too.

Q0 spreads from 9.5 to 22.5 over the corners. The metal sheet, the vias and the temperature move it together, since wcs runs hot and bcs cold. This is the spread that DR4 asked the model to carry. With the untrimmed stand-in reference, r runs from 0.57 to 0.995. At ff_bcs, −40 °C and 1.32 V, Qe is 4983 and the tank alone is about 0.5 % short of oscillation, where on the previous cells ss_bcs was the corner nearest to it, 1 % short. Holding r is the trim's job (the bias cell, build order 6), and the trim range will have to take r down by this much at the cold, low-metal corners as well as up at the hot ones.

The stretch row tank_kick runs the tank alone with the stand-in reference raised for the study of the kick's time step (`tests/kick_step.test`). The raise was 1.28 on the previous cells. On the present cells it left tt at 9.4e-4, too quiet to judge a step, and at ff_bcs and ss_bcs the envelope grew from the kick to 150 and 84 mV (ratios 0.969 and 1.0003 in the sign-off run named above), so there the raised current lies past the tank's critical current. The raise is now 1.41, which gives 0.135 at tt (the test's run here before commit). Its figures at the other corners were not read here before commit. This gates nothing, since the raise is the study's and not a part's current.