# Tank cell

The tank is one resonator of the notch. A kit spiral across TANK_P and TANK_N resonates with the tank capacitance Ct, and the pair cell cancels part of the tank's loss (architecture revision 3, sections Tank and pair, Spiral model and Extraction). This note covers the cell as built, the spiral model, the own extraction and the tank's figures on its extracted netlist.

## Circuit

| Instance | Device | Size | Role |
|---|---|---|---|
| XL | inductor2 | 2 turns, w 6 µm, s 2.1 µm, d 131.8 µm inside, 160 µm outside | spiral, substrate pin on VSS |
| XCT1, XCT2 | cap_cmim | 7.5 × 7.5 µm, 85.6 fF each | Ct, in antiparallel so that both nodes carry one bottom plate |
| XPAIR | pair | see `doc/pair.md` | negative conductance |

| Port | Direction | Description |
|---|---|---|
| TANK_P, TANK_N | RF | tank nodes |
| IREF | current out | reference current of the pair |
| VDD | supply | 1.08 V to 1.32 V |
| VSS | ground | substrate and ground |

Ct is a first value, 171 fF, which puts the tank with the pair off at 7.9 GHz on the extracted netlist at tt. The block's Cc and Cp will pull the tank down further, and the sizer sets Ct once it exists (issue 5).

## Spiral model

The kit has no inductor model, so `models/inductor2.spice` gives one, with the pins of the kit's LVS deck (p, m, sub) and the PCell's parameters (w, s, d as the inner diameter, nr_r). It is a π model. The values below are for the tank's spiral at tt and 27 °C.

| Element | Value | Basis |
|---|---|---|
| L1 | 1.2425 nH + 21.2 pH | current-sheet inductance of an octagon (Mohan, c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19), plus 0.6 nH/mm over the PCell's 31 µm lead pair and the `lead` parameter (4.25 µm here) |
| R1 | 6.3 Ω | ρ·l / (w·δ·(1 − e^(−t/δ))) over 967 µm of TopMetal2 (3 µm) and 122 µm of TopMetal1 (2 µm), from rsh_tm2 and rsh_tm1, with 3.9e-3/K |
| CS | 0.47 fF | overlap of the crossover, 2.8 µm of oxide |
| COXP, COXM | 11.4 fF each | oxide under the trace, TopMetal2 11.23 µm and TopMetal1 6.43 µm over the substrate, half on each port |
| CSUBP, RSUBP and CSUBM, RSUBM | 3.4 fF, 15.3 kohm each | substrate of 50 Ω·cm under each half, return depth taken as 100 µm |

The sheet values come from the corners' rsh_tm1 and rsh_tm2, and the model sets the typical 18 and 11 mΩ/sq when no corner does. The skin depth is taken at the parameter fskin, 8 GHz, in every analysis. A resistance that follows ngspice's `hertz` makes ngspice solve the operating point again at every AC point, which with the pair off gave a ragged response. So R1 keeps its 8 GHz value in every analysis, where the skin formula would give about 6 % less or more at the edges of a ±15 % sweep. The temperature coefficient of the aluminium and the substrate's return depth are not in the kit. They are assumptions, and the EM study of one spiral (a stretch) is where they would be checked.

Two second calculations tie the model down at this geometry (tests `greenhouse.test` and `inductor2.test`, run by `make test`).

| Figure | Model | Second calculation | Ratio |
|---|---|---|---|
| L of the turns | 1.2425 nH | Greenhouse segment sum of the two octagons (`sizer/greenhouse.tcl`), 1.1421 nH | 1.088, within the 10 % bound |
| L with d and the outer diameter swapped | 1.5652 nH | 1.1421 nH | 1.370, fails the bound as it must |
| Q at 8 GHz | 9.81 | ωL/Rs from the closed-form skin resistance, with the segment sum's L and length, 9.34 | 1.050, bound 15 % |
| Oxide capacitance of the spiral | 22.6 fF | Magic's capacitance of the bare spiral, 22.1 fF, from signoff's pex in a probe run outside the project | 1.02 |

The model's L sits 8.8 % above the segment sum, close to the bound. The segment sum treats each turn as a closed octagon and leaves out the crossover and the leads, so part of the gap is the sum's and part is the current-sheet expression's at this hollow spiral (fill ratio 0.097). The 10 % bound still catches the diameter swap (+37 %) and any factor of 2. If the segment sum is the closer of the two, the tank on silicon resonates about 4 % higher than every bench says, since the benches and the sizer share the model. The EM study of one spiral would decide it, and until then that much of the fc window is at risk (design review T4).

The model's Q falls from 12.4 at the low sheets of bcs to 9.8 typical and 8.3 at the high sheets of wcs, and from 11.6 at −40 °C to 8.1 at 125 °C, a ratio of 1.44 (`inductor2.test`).

## Layout

`layout/spiral.py` draws the kit's SG13_dev inductor2 PCell with `klayout -zz` at the schematic's geometry. `layout/tank.tcl` reads it and the pair's GDS into Magic after `gds readonly true`, so that both keep their layers as drawn, and `make layout` writes `build/gds/tank.gds`. The spiral's IND marker spans 220 × 220 µm, which holds the 30 µm keep-out. Its two TopMetal1 leads carry on as two 6 µm strips, 2.1 µm apart, for 4.25 µm past the PCell's own lead ends and land on the top plates of the two Ct MIMs just below the marker. Each net drops to Metal5 through a row of TopVia1 under its strip to reach the other MIM's bottom plate, and the pair cell sits below, mirrored so that its TANK_P pin lies on the TANK_P side, with Metal5 bars and via stacks to its Metal3 pins. All five ports are labelled in the top cell. The cell measures 220.0 × 279.8 µm (61,556 µm²), and the spiral takes 79 % of it.

`checks/spiral.py` measures the drawn spiral (outer extent, turns, width and spacing, on the flats) and compares it with the schematic's geometry, run by `make check-spiral`. The PCell steps each turn out by s plus one 10 nm grid step, so the spiral is 160.02 µm outside and its turns are 2.11 µm apart at the flats. The check expects that.

## Extraction

Magic cannot extract an inductor, so `make pex` writes the tank's netlist (`layout/pex.tcl`). It removes the spiral from the layout, extracts the rest with Magic's capacitance extraction, flat, and puts the spiral back as one `inductor2` line with the geometry of the PCell's label. The lead length is measured on the drawn layout by `layout/spiral_place.py` as the longer of the two TopMetal1 strips that carry on past the PCell's lead ends, 4.25 µm. The model adds it to the PCell's own 31 µm. The lead pair and the PCell's leads add 21.2 pH, 1.7 % of L, which lowers fc by 0.8 % (design review DR12). The wiring from Ct to the pair runs on Metal5 over a few µm and is not counted as inductance.

Two nodes of the extraction, the bodies of the two rhigh, are reached only by capacitors. They have no DC path, so ngspice's operating point fell back to a transient run. `make pex` leaves their 2.6 fF out and says so in the netlist. The netlist holds only kit devices, capacitors and the spiral, and signoff takes it as the tank's extraction. It holds 156.7 fF of wiring (sign-off run of `.ci/run` on a clean clone of commit 4575d5f). Magic finds 178.1 fF on the whole tank with the spiral's metal counted as wiring, as signoff printed in a scratch run with the capacitors taken out of a copy of the netlist, so the rule that the netlist hold at least half of it is met. signoff's LVS of the tank runs the kit's KLayout deck, which extracts the spiral as a device.

## Results

`benches/tank_ac.sp` drives the tank with an AC current between its nodes and reads |Z|. With the pair off (1 nA of reference current, which holds its nodes at an r below 1e-4) it gives fc0 at the peak and the unloaded Q0 from the −3 dB width. With the pair on at the stand-in reference current of `pair_op` (40/6 µA at −40 °C, 2.5 times that at 125 °C, drawn by a bench source) it gives fc and the enhanced Qe the same way, and r = 1 − Q0/Qe. Each sweep is 2001 points over ±15 % of a coarse peak, since ngspice 45's `meas` misread a linear sweep of 4001 points. The rows tank_fc0, tank_fc, tank_q0 and tank_qe are stretch rows, recorded at every corner and gating nothing, because the stand-in reference is not trimmed and the tank alone has no limit in the specification.

| Corner | T (°C) | VDD (V) | fc0 (GHz) | fc (GHz) | Q0 | Qe | r | IDD (µA) |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.2 | 7.909 | 7.772 | 9.71 | 21.7 | 0.553 | 136 |
| ss_wcs | 125 | 1.08 | 7.722 | 7.569 | 6.54 | 11.9 | 0.448 | 223 |
| ff_bcs | −40 | 1.32 | 8.100 | 7.971 | 14.68 | 61.7 | 0.762 | 100 |
| ss_bcs | −40 | 1.08 | 8.130 | 8.006 | 14.73 | 48.4 | 0.696 | 82 |
| ff_wcs | 125 | 1.32 | 7.689 | 7.539 | 6.54 | 12.8 | 0.490 | 253 |
| sf | 27 | 1.2 | 7.899 | 7.765 | 9.70 | 21.5 | 0.549 | 135 |
| fs | 27 | 1.2 | 7.916 | 7.778 | 9.72 | 22.2 | 0.563 | 137 |

Extracted netlist, sign-off run of `.ci/run` on a clean clone of commit 4575d5f. IDD is the supply current with the pair on.

At tt the tank's Q0 is the spiral's. The model gives 9.81 at 8 GHz, and with R1 held at its 8 GHz value that is 9.70 at 7.909 GHz, against 9.71 measured. The closed-form value of the spiral alone is 9.34, 4 % lower, since it takes the segment sum's lower L. With the model's 1.2637 nH, fc0 implies 320 fF across the tank. Ct gives 171 fF, and the rest is the pair with its bias off, the wiring and the spiral's oxide. On the schematic the same bench gives 8.699 GHz and 265 fF, so the extraction adds about 55 fF across the tank, most of it the MIM bottom plates and the pair's tank wiring.

Q0 spreads from 6.5 to 14.7 over the corners. The metal sheet and the temperature move it together, since wcs runs hot and bcs cold. This is the spread that DR4 asked the model to carry. With the untrimmed stand-in reference, r runs from 0.45 to 0.76, lowest where Q0 is lowest. Holding r is the trim's job (the bias cell, build order 4), not the tank's.
