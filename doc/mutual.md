# Mutual inductance of the spirals

The block's four spirals couple magnetically, and between the two tanks that coupling is larger than the crossed Cp that the window asks for (architecture revision 3, sections Spiral model and Extraction; design review R2, DR22 and DR25). This note covers how the coupling is computed from the drawn layout, how it reaches the benches, and its proof on a two-spiral test cell.

## Calculation

The mutual inductance of two spirals is a Greenhouse segment sum over their drawn centre lines. `layout/spiral_paths.py` (KLayout Python) traces each spiral of a cell from its LA pin to its LB pin through the TopMetal1 leads, the vias, the TopMetal2 turns and both crossovers, and prints the centre line in the cell's frame. `sizer/mutual.tcl` sums the Neumann integral over every pair of segments of two such paths, with `greenhouse::mutual` from the spiral's self-inductance check. The direction of each path gives the sign. LA is the model's p pin in the schematic and in the extracted netlist, so a positive M means that currents from P to N in both spirals aid each other.

The second calculation is the dipole estimate. `layout/spiral_sense.py` reads each spiral's winding sense from the shapes at its LA pin alone (the lead, its vias and the strip they land on), its centre from the TopMetal2 extent, and its geometry from the PCell's label. The script shares no code with the tracer. `mutual::dipole` takes each spiral as a dipole of its turns' centre-line octagon areas, and for two coplanar dipoles M = −s1·s2·µ0·A1·A2 / (4π·R³). The kit's PCell winds clockwise from LA to LB seen from above, so a mirror image winds the other way.

The tests in `mutual.test` run both on the GDS cases that `tests/cases/spirals.py` draws, two spirals of the previous tank geometry, 131.8 µm inside, side by side with the gap taken between the outer traces. The cases keep that geometry, so the figures below, those that the tests printed in the run of `.ci/run` on a clean clone of commit 6cea47c, still describe them. k is over the calibrated model's L1 of 1.1397 nH for that spiral (lead 4.25 µm); the model of revision 3 had 1.2638 nH, which gave the smaller k of the earlier runs.

| Case | Segment sum | Dipole | Ratio | k, segment sum |
|---|---|---|---|---|
| 50 µm, second mirrored | +20.33 pH | +13.51 pH | 1.50 | +1.78 % |
| 50 µm, same sense | −20.33 pH | −13.51 pH | 1.50 | −1.78 % |
| 50 µm, second turned by 180° | negative | negative | | |
| 110 µm, second mirrored | +8.13 pH | +6.36 pH | 1.28 | +0.71 % |
| 110 µm, same sense | −8.13 pH | −6.36 pH | 1.28 | −0.71 % |

Both calculations agree within the bound of 1.6 and flip sign together with the mirror. The dipole reads low at 50 µm because the spirals' near sides are much closer than their centres. The segment sum's M matches the architecture's probe, which gave −1.6 % and −0.6 % for the same sense over the L of revision 3. The sum is also checked against Maxwell's closed form for two coaxial loops of 80 and 60 µm in one plane (119.13 pH, and 119.04 pH from two 64-gons), and two end panels of its integration give the same sum as twenty to within 0.1 %.

## Extraction

signoff accepts no L or K element in a project's extracted netlist (DR22), so the coupling goes in a file beside it. `make pex` writes `build/pex/CELL.k` for every cell. For each pair of spirals the file has a `.param` with k, computed as M from the segment sum over the geometric mean of the two spirals' L1, and a K line on the series inductor inside each instance, for a bench that places the cell as XDUT. This is the file of the test cell as it was with spirals of 131.8 µm. With the present spirals of 145 µm k is 0.015833.

```
* xla and xlb: M 16.681 pH, dipole 11.589 pH
.param k_xla_xlb = 0.014636
K_xla_xlb L.xdut.xla.l1 L.xdut.xlb.l1 {k_xla_xlb}
```

`make pex` names each spiral as the schematic does, by the nets on its LA and LB leads, so the same file serves the schematic and the extracted netlist. A spiral whose LA lead is not on its schematic instance's p net stops `make pex`, since the sign of k would be wrong for it. The bench includes the file as `$ROOT/build/pex/CELL.k`, and signoff runs it on the extracted netlist and on the schematic. No 'tool:' row was needed.

## Test cell

`spiral_pair` holds two tank spirals of 145 µm, B the mirror image of A about the axis between them, each with Ct of two 10 × 10 µm cap_cmim in antiparallel and a lead pair of 4.25 µm, as in the tank's schematic.

| Port | Description |
|---|---|
| A_P, A_N | spiral A, on its LA and LB leads |
| B_P, B_N | spiral B, on its LA and LB leads |
| VSS | substrate tie, the spirals' sub pin |

The floorplan asks for at least 50 µm between spirals, but the kit's decks merge IND markers that touch. At a 50 µm gap the markers overlapped by 10 µm, the merged no-fill area failed GFil.i (at most 400 µm across), and the LVS deck saw one inductor with four pins. The kit therefore needs more than 60 µm between these spirals, twice the 30 µm keep-out, and the notch floorplan has to allow for it (design review T5). The test cell has its markers 1 µm apart, so the outer traces are 61.02 µm apart. The two Ct of each spiral stand side by side, and their Metal5 bottom plates are 11.2 µm wide and face each other over 11.2 µm, so they are drawn 0.6 µm apart, the space that rule M5.f asks beside a line wider than 10 µm over a run of more than 10 µm. The kit's KLayout deck gave no M5.f error when they were 0.5 µm apart, so `checks/wide_space.py` (`make check-wide`, part of `make check`) checks M1.f and M2.f to M5.f on every built layout. It takes the wide part of a metal as what survives shrinking it by 5 µm and growing it back, and measures each edge of that part against every edge of the layer that faces it. `tests/test_wide_space.py` runs it on the cases that `tests/cases/wide_space.py` draws: spaces of 0.6 and 0.595 µm, lines of 10.0 and 10.01 µm on either side, runs of 10.0 and 10.01 µm on either side, Metal1 and Metal3, plates placed in a top cell, two unequal gaps in both orders, a missing, empty, garbled and cut-off GDS, and a cell with no metal. The fault `ct_plates_close` (`tests/faults/ct_plates_close.patch`) draws the plates 0.5 µm apart again, and `make check-wide` must print M5.f. The cell measures 467.5 × 248.9 µm (116,351 µm²), and signoff's DRC, LVS (kit KLayout deck) and pex pass.

The bench `benches/spiral_pair_ac.sp` drives both tanks with a current, first in phase and then in antiphase, and reads the peak of each tank's impedance. In phase the mode sees L + M and in antiphase L − M, so the split is f0·(1/√(1 − k) − 1/√(1 + k)), with f0 from a third sweep in which the bench sets k to 0. The row spiral_pair_split holds the measured split over that prediction between 0.9 and 1.1 at every corner.

| Corner | f0 (GHz) | Split (MHz) | Predicted (MHz) | Ratio |
|---|---|---|---|---|
| tt, sf, fs | 7.825 | 123.91 | 123.91 | 1.0000 |
| ss_wcs, ff_wcs | 7.486 | 118.59 | 118.54 | 1.0005 |
| ss_bcs, ff_bcs | 8.214 | 129.99 | 130.07 | 0.9994 |

The figures are from `signoff run signoff/notch.toml` in the CI run ciA of commit d34c711 on 2026-12-26, on the extracted netlist, with the Ct plates 0.6 µm apart; the runs ciC and ciD of commit 61c3ca5, whose layout is the same, printed the same figures. The sign-off run of the spiral search, with the plates 0.5 µm apart, gave f0 3 MHz lower at each corner (7.822, 7.483 and 8.211 GHz) and ratios of 1.0013, 0.9999 and 0.9994. The MIM corner moves f0 and the split with it, and k stays 1.5833 %. M is 20.17 pH, k times the model's 1.274 nH. With the spirals of 131.8 µm M was 16.68 pH and k 1.4636 %, and before the calibration of the spiral model k was 1.320 % at the same M, because the model's L was higher.

The test `spiral_pair.test` takes the K line out of a copy of the file and runs the bench again at tt, on the schematic and on the extracted netlist. Each resonance moves by what k predicts, within the test's 5 %. The figures below were printed in the CI run of commit 6cea47c on the cell with spirals of 131.8 µm and were not taken again for the present cell.

| Netlist | In phase | Antiphase |
|---|---|---|
| schematic | +61.0 MHz, predicted +60.9 | −62.3 MHz, predicted −62.3 |
| extracted | +60.0 MHz, predicted +60.0 | −61.3 MHz, predicted −61.3 |

## Limits

The segment sum takes each trace as one filament on its centre line, which is close for spirals 50 µm or more apart, and ignores the substrate and the other metal. Its self-inductance counterpart, scaled by the measured octagon, gave the previous tank spiral of 131.8 µm 3.1 % less L than the calibrated model (design review DR27, `doc/tank.md`), and only the EM study of a spiral (a stretch) would settle both. The row proves that the K file reaches the right inductors with the right sign and size. It does not check k itself, which rests on the two calculations above.
