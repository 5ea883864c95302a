# Pair cell

The pair is the negative-conductance half of one tank. It cancels a fraction r of the tank's loss, as described in the architecture's section Tank and pair (revision 3). This note covers the cell as built, its bias, its layout and the figures measured on its extracted netlist.

## Circuit

The PMOS pair is cross-coupled at DC with its sources on VDD. At common mode it behaves as two diodes, so it sets the tank's DC level at VDD − Vsg. The NMOS pair is cross-coupled through the MIM capacitors Ck. Its sources share the node VTN, which a 0.6 pF MIM decouples to VSS, and its gates are fed from BIAS through the rhigh resistors Rb. An NMOS tail from VTN to VSS sets the current of the whole pair. The tank nodes have no other DC path, so the PMOS pair carries the same current.

BIAS comes from a replica stack beside the pair. A diode NMOS made of 14 pair fingers sits on a diode copy of the tail (eight tail fingers), and a PMOS mirror at four times IREF feeds the stack. The copy of the tail sets VTR, which is also the tail's gate. The diode above it runs close to the pair's current density, 4/14 or 0.286 × IREF a finger against the pair's 6/20 or 0.3 × IREF, so BIAS lies about one pair Vgs above VTR. The NMOS pair is a source follower from BIAS, so VTN settles one pair Vgs below BIAS, which is VTR again, or a little under it, since the diode runs at a slightly lower density (design review P6). The tail therefore runs at its copy's gate and drain voltage, and carries three times the replica's current, 12 × IREF, whatever VTN turns out to be. VTN sits at the gate voltage of the tail copy, 0.25 to 0.35 V, which is 60 mV or more above the tail's Vdsat (table below). There is no loop, and nothing in the bias looks at the tank nodes.

| Port | Direction | Description |
|---|---|---|
| TANK_P, TANK_N | RF | tank nodes |
| IREF | current out | reference current, drawn by the bias cell; the tail carries 12 × IREF |
| VDD | supply | 1.08 V to 1.32 V |
| VSS | ground | substrate and ground |

| Device | Type | Size | Role |
|---|---|---|---|
| XMP1, XMP2 | sg13_lv_pmos | 40 × 1.2 µm / 0.13 µm | PMOS pair |
| XMN1, XMN2 | sg13_lv_nmos | 20 × 1.2 µm / 0.13 µm | NMOS pair |
| XCK1, XCK2 | cap_cmim | 10.59 × 10.59 µm, about 0.17 pF | gate coupling Ck |
| XRB1, XRB2 | rhigh | 0.5 × 6.18 µm | gate bias Rb |
| XMT | sg13_lv_nmos | 24 × 4 µm / 1 µm | tail |
| XCT | cap_cmim | 20 × 20 µm | VTN decoupling |
| XMRN | sg13_lv_nmos | 14 × 1.2 µm / 0.13 µm | replica diode near the pair's density |
| XMRT | sg13_lv_nmos | 8 × 4 µm / 1 µm | diode copy of the tail, gives the tail's gate |
| XCB | cap_cmim | 20 × 20 µm | BIAS decoupling |
| XMRR | sg13_lv_pmos | 4 × 8 µm / 0.3 µm | IREF diode |
| XMRF | sg13_lv_pmos | 16 × 8 µm / 0.3 µm | copy at 4 × IREF that feeds the replica |

The tail's length and width were chosen against two headroom limits. The tail's own headroom is smallest at ff and 125 °C, where its gate voltage is lowest and its Vdsat highest. The feed PMOS XMRF has only VDD − BIAS, which is smallest at ss, −40 °C and 1.08 V, where BIAS is highest. A narrower tail raises VTN and BIAS together and trades one margin for the other. With 4 µm fingers at 1 µm the least are 73 mV on XMRF at ss and, at ff, 60 mV on the tail and 53 mV on its copy XMRT. The kit's short devices have a soft saturation knee, and even at 1 µm the tail current rises by 6 to 9 % per 100 mV of Vds (probe outside the project), so the tail must run at its copy's Vds for the ratio to hold. That is why the tail's gate comes from a diode copy and not from a separate mirror. The PMOS and NMOS pairs and Ck and Rb are the sizer's, for the spiral that its search chose (Sizer, section How it sizes). The NMOS pair has 20 fingers, where the first cell had 24, and keeps an inversion coefficient of at most 1 at 125 °C (design review DR7).

## Stand-in reference

Until the bias cell exists, `pair_op` and `pair_settle` draw IREF with a bench source of 34.2/6 µA at −40 °C rising by 2.5 times to 125 °C, so that the tail runs at 68.4 to 171 µA. The rise follows the gm the spiral needs (its Q0 falls by about 1.4 from −40 to 125 °C) over the fall of gm/ID in the models. The level follows the sizer's pair current at r = 0.78. It was 40 µA a side at −40 °C for the pair of 24 NMOS fingers, and the sizer's current fell from 50.17 to 42.87 µA a side with the pair of 20, so the stand-in fell by the same factor of 0.855. It is not a design of the reference. The strong-tone bench sets its own IREF, see `doc/pair_tone.md`.

## Layout

`layout/pair.tcl` draws the cell in Magic with the procedures of `layout/draw.tcl`, which the tank layout shares and the bias and notch layouts will share, and `make layout` writes `build/gds/pair.gds`. The NMOS pair row is dummy, A, B, B, A, dummy with 10-finger halves and its sources on VTN. The replica diode XMRN is split into two halves of seven fingers at both ends of the same row, each with its own dummies, because its source is VTR and cannot share diffusion with VTN. A half of seven ends on a drain, so the two halves are mirrored to put that end at the inner dummy, which is shorted to BIAS. The tail row below is dummy, tail 12, copy 8, tail 12, dummy, with the copy in its centre under one gate bar. Both rows sit in one closed p+ tie ring. The PMOS pair (dummy, A, B, B, A, dummy, 20-finger halves) sits in a closed n+ ring in NWell, and the PMOS mirror is interdigitated in pairs of 8 µm fingers (dummy, F F R F F F F R F F, dummy; each letter two fingers) in a ring of its own. Ck and Rb stand beside the NMOS ring as mirrored pairs, and XCT and XCB below it on either side of the mirror. TANK_P, TANK_N and IREF are pins on Metal3, VDD and VSS on the Metal1 rings, and GATE_P, GATE_N, BIAS, VTN and VTR are labelled for probing. `layout/rhigh_marks.py` adds the nSD and EXTBlock layers that Magic leaves off rhigh. The cell measures 78.9 × 45.6 µm (3593 µm²). The pair of 24 NMOS fingers measured 81.7 × 45.6 µm, and the replica at four times IREF (section Headroom under mismatch) had made it 8.3 µm wider than the 73.4 µm before.

The tank straps were redrawn to cut their capacitance. TANK_P and TANK_N no longer run side by side, each half row has a short Metal2 strap of its own, and the two nets cross only at a few Metal3 verticals. Summed over the wiring capacitors of signoff's own extraction of each layout (for this cell, that of the sign-off run named under Results):

| Wiring capacitance (fF) | First cell, TANK_P / TANK_N | Cell of 24 NMOS fingers | This cell |
|---|---|---|---|
| TANK_P to TANK_N | 30.4 | 4.1 | 3.7 |
| to every other net | 38.8 / 38.7 | 29.0 / 28.8 | 24.8 / 24.6 |
| total on each net | 69.2 / 69.1 | 33.1 / 32.9 | 28.5 / 28.3 |

For the sizer this was 4.1 + 28.9/2, about 18.5 fF of differential capacitance across each tank from the pair's wiring, in place of about 50 fF before, and the sizer still counts 18.5 fF. The present cell gives 3.7 + 24.7/2, about 16.1 fF. On the stand-in tank the extracted cell of 24 NMOS fingers resonated at 7.789 GHz where the schematic gave 8.010 GHz at tt (sign-off run of pair_tone and `signoff sim --schematic`), which is 15 fF more across the tank. That comparison was not run again on the present cell. Most of what is left is the finger stripes and gates of the rows themselves. Wire resistance is not extracted (`parasitics = "c"`). Since the fingers are merged (`doc/merge.md`), the pair's rows run on the netlist of `make pex` instead of signoff's own. It holds 156.7 fF of wiring in all, where signoff's extraction finds 167.5 fF: 3.7 fF between TANK_P and TANK_N in both, and 22.5 / 23.0 fF to the other nets instead of 24.8 / 24.6 fF. On the cell of 24 NMOS fingers these were 168.3 and 180.3 fF.

## Results

The figures come from the sign-off run of the change that adds the spiral search, `signoff run signoff/notch.toml` on the tree of that change, run here on 2026-12-25 before commit. They are on the extracted netlist, at all seven corners and at −40, 27 and 125 °C and 1.08, 1.2 and 1.32 V. The passive corners do not move the operating point, since no DC current flows in Rb or the MIMs, so ss_wcs equals ss_bcs and ff_bcs equals ff_wcs.

| Corner | Smallest headroom (mV, device, point) | Least NMOS pair headroom (mV) | Least tail headroom (mV) | Tail current at 27 / 125 °C, 1.2 V (µA) | Tail over IREF | VTN (V) | Least gm/ID over weak-inversion gm/ID at 125 °C | Tank DC level (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 89, tail, 125 °C 1.08 V | 212 | 89 | 100.3 / 176.9 | 11.3 to 12.7 | 0.28 to 0.32 | 0.672 | 0.62 to 0.94 |
| ss_wcs, ss_bcs | 73, XMRF, −40 °C 1.08 V | 121 | 119 | 95.7 / 170.1 | 10.5 to 12.3 | 0.30 to 0.35 | 0.638 | 0.56 to 0.87 |
| ff_bcs, ff_wcs | 53, XMRT, 125 °C 1.08 V | 304 | 60 | 104.5 / 183.3 | 12.0 to 13.1 | 0.25 to 0.28 | 0.690 | 0.69 to 1.01 |
| sf | 110, tail, 125 °C 1.08 V | 229 | 110 | 99.6 / 176.0 | 11.1 to 12.7 | 0.30 to 0.34 | 0.656 | 0.66 to 0.97 |
| fs | 69, tail, 125 °C 1.08 V | 195 | 69 | 100.9 / 177.5 | 11.4 to 12.7 | 0.26 to 0.30 | 0.681 | 0.59 to 0.90 |

The rows pair_headroom (at least 50 mV) and pair_gm_id (at least 0.618 at 125 °C, an inversion coefficient of at most 1; the worst is 0.638 at ss, 125 °C and 1.32 V, about 0.89) are met at every point. pair_headroom's least is 52.6 mV on XMRT at ff, 125 °C and 1.08 V, only 2.6 mV over its limit, where the cell of 24 NMOS fingers had 60.0 mV there. XMRT is a diode, so its headroom is its Vgs − Vdsat. The cell draws 0.086 to 0.263 mA from VDD, without the bias cell, against 0.100 to 0.307 mA for the cell of 24 NMOS fingers at its 40 µA stand-in. Of that, 4 × IREF goes through the replica stack, three times IREF more than before the change of the next section.

The tail current moves with supply. From 1.2 V it falls by 2.4 to 6.2 % at 1.08 V and rises by 2.1 to 4.8 % at 1.32 V, most at −40 °C. Most of it is channel-length modulation in the feed PMOS, whose Vds is VDD − BIAS while the IREF diode's stays at its Vsg. The rest is the NMOS pair's own drain-induced shift, which moves VTN by up to 22 mV over the supply range while VTR moves by at most 4.7 mV. This drift goes into the window as the architecture's section Compensation window asks. A longer feed PMOS would cut it at the cost of the 73 mV at ss and −40 °C.

The bias starts and settles without a loop. After a 10 ns supply ramp and after a 50 mV supply step the supply current is flat to within 0.008 % peak to peak from 1.5 µs on, at every corner and point (rows pair_settle_ramp and pair_settle_step), and VTN and the tank common mode are flat to 0.1 mV.

Under a strong tone the tail holds the average current and the pair no longer latches. That is review case R3, described in `doc/pair_tone.md` and held by the row pair_release.

## Headroom under mismatch

Before the change of this section, pair_headroom held the smallest headroom at 50 mV only at nominal. With mismatch the feed PMOS XMRF missed it (design review M1). `signoff sim signoff/notch.toml pair_op --samples 300` on the extracted cell (its fixed seeds) gave these ranges at the two crossings of least headroom. The right-hand columns are the same command on the cell with the four-times replica, run here before that commit. Both were on the previous pair of 24 NMOS fingers at the 40 µA stand-in, and the 300-sample runs were not made again on the present cell.

| Crossing | Device | Before: nominal, 300 samples, σ (mV) | Four-times replica, 24 NMOS fingers: nominal, 300 samples, σ (mV) |
|---|---|---|---|
| ss_bcs, −40 °C, 1.08 V | XMRF | 65.4; 49.6 to 81.4; 5.0 | 65.6; 59.1 to 75.4; 3.0 |
| ff_bcs, 125 °C, 1.08 V | the tail copy XMRT, then the tail | 60.0; 54.8 to 63.7; 1.3 | 60.0; 58.2 to 61.9; 0.74 |

The same command with `--schematic` on that cell gave 54.6 to 74.5 mV (σ 3.3) at ss_bcs and 57.7 to 62.0 mV at ff_bcs. The extracted and the schematic netlists list their devices in a different order, so the same seeds draw different samples, and the lower least of the two was the schematic's. The tail's own headroom at ff_bcs, 125 °C, 1.08 V kept its nominal 69 mV, and its least in the 300 extracted samples was 62.8 mV.

XMRF's headroom is VDD − BIAS less its Vdsat. In the 300 samples at ss before the change, its correlation with BIAS was −0.999. So the spread was the spread of BIAS (σ 5.0 mV), and not that of XMRF's own Vdsat. BIAS is the replica diode XMRN's Vgs on top of VTR. VTR spread by only 1.75 mV and correlated with the headroom at −0.42. The current into the stack, read on the twin of the IREF diode, correlated at −0.23. Most of the spread therefore came from XMRN, then four fingers of 1.2 × 0.13 µm, whose threshold mismatch passes straight into BIAS. The IREF mirror added the rest. The issue put the blame on the IREF mirror, but these correlations put most of it on XMRN.

Three changes to the schematic were tried in scratch copies with `signoff sim ... --schematic --samples 300` at ss_bcs, −40 °C, 1.08 V. On the schematic the cell as it was gave 48.6 to 79.9 mV (σ 5.3). The tail kept 24 fingers, so the tail carried 12 × IREF in each case.

| Change | 300 samples (mV) | σ (mV) | Extra supply current |
|---|---|---|---|
| none | 48.6 to 79.9 | 5.3 | none |
| replica current 2 × IREF: XMRN 8 fingers, XMRT 4, XMRF 16 of 4 µm | 52.0 to 75.4 | 4.1 | IREF |
| replica current 4 × IREF: XMRN 16 fingers, XMRT 8, XMRF 32 of 4 µm | 54.4 to 74.3 | 3.3 | 3 × IREF |
| the same, with XMRR and XMRF at L 0.6 µm and twice the width | 54.8 to 71.1 | 2.9 | 3 × IREF |

The spread falls more slowly than the area grows. XMRN must stay at the pair's length and close to its current density so that VTN stays at VTR, so the margin gained is set by its threshold mismatch at L 0.13 µm. The nominal headroom stayed near 65 mV in every case. Widening XMRF alone cannot add much, since at 6.7 µA it is close to weak inversion, where Vdsat no longer falls. Lowering BIAS through VTR would take the tail's margin at ff_bcs, which the issue forbids.

The cell took the four-times replica: XMRT 8 fingers, XMRN 16 fingers on the pair of 24 and 14 since the pair went to 20 NMOS fingers, and the mirror with the same widths as the trial (XMRR 32 µm, XMRF 128 µm at L 0.3 µm) drawn as 8 µm fingers, so that the mirror row stays 20 fingers long. The longer mirror of the last trial gained only 0.4 mV on the least and would have needed twice the gate area, so it was not taken. The cost is 3 × IREF more supply current, 17.1 µA at −40 °C and 42.75 µA at 125 °C on the present stand-in reference, and it made the cell of 24 NMOS fingers 8.3 µm wider. The IREF node also carries four times the gate area it had, which the bias cell will drive. pair_settle_ramp and pair_settle_step are met with it on the stand-in source (section Results).

The row pair_headroom_mc holds mean − 3σ of 40 fixed-seed samples at 50 mV, at ss_bcs and ff_bcs, at −40 and 125 °C and 1.08 V. It did not fail on the pair before the four-times replica. At ss_bcs, −40 °C it gave 54.2 mV, because the 40 samples spread less than the 300 did (σ about 3.7 mV), and at ff_bcs, 125 °C it gave 55.9 mV (`signoff sim --samples 40` on the extracted cell, run here before that commit). That is why the 300-sample miss was carried in `signoff/pending` until the change. With the four-times replica on the pair of 24 NMOS fingers, the row gave 59.1 mV at ss_bcs, −40 °C and 57.96 mV at ff_bcs, 125 °C on the netlist with one instance a finger, and 54.0 mV at ss_bcs, −40 °C on the merged netlist (`doc/merge.md`), the least of the row then. The same 300-sample command on the merged netlist gave a least of 56.7 mV (σ 3.3) at ss_bcs, −40 °C and 57.2 mV (σ 0.80) at ff_bcs, 125 °C. A merged device draws one width and length for all its fingers. In 200 samples at ss_bcs, −40 °C, 1.08 V, σ of BIAS was 3.3 mV on either netlist, so the lower 40-sample figure was the spread of a different set of draws and not the merge (`doc/merge.md`).

On the present cell the sign-off run named under Results gives 62.1 mV at ss_bcs, −40 °C and 50.02 mV at ff_bcs, 125 °C. The row is met by 0.02 mV, and its least has moved from ss_bcs, −40 °C to ff_bcs, 125 °C. At ff_bcs the 40 samples have a mean of 52.69 mV and σ 0.89 mV, all of them on XMRT, so what binds there is the tail copy's nominal headroom of 52.6 mV, with only a little spread on top. At ss_bcs, −40 °C the mean is 72.97 mV and σ 3.61 mV, all on XMRF, with σ of BIAS 3.51 mV. This row and the block's headroom row (review N1) now both bind on XMRT at ff and 125 °C.

## Guard rings and the layout faults

`checks/rings.py` (KLayout Python, run by `make check-rings` and in `make check`) reads every built GDS flat and checks the rule of the architecture's section Layout: every MOS device of a pair is enclosed by a closed guard ring of its type. It takes each merged Activ polygon that GatPoly crosses as one MOS diffusion, so a row of fingers counts once, and calls it PMOS when its gates lie in pSD. An Activ polygon that no gate crosses and that carries at least one contact is a tap: a p+ tap when it lies in pSD outside NWell, an n+ tap when it lies wholly in NWell outside pSD. A closed ring of Activ with no contact ties nothing and does not count. A ring is closed when its merged polygon has a hole, and the diffusion must lie wholly inside the hole of a ring of its own type. A gap of any width, down to one grid step, leaves no hole. Each violation is printed as "ring missing" with the diffusion's gate count, its box in µm and the cell that holds it, and the check then exits with 1. A missing, empty, garbled or cut-off GDS, a cell without shapes, two top cells, and a layout without a MOS device (unless `--allow-none`, which the two passive spiral cells get) exit with 2.

On the pair it finds six diffusions (the NMOS pair row, the two replica halves, the tail row, the PMOS pair row and the mirror row) with 198 gates. That is the 186 fingers of the schematic and the 12 dummies, a count that `tests/test_rings.py` compares with `cells/pair.spice`. All six pass, in the pair and in the tank. A gate on a tap ring (a poly line across it) would make the ring count as a diffusion, and the check would then fail rather than pass. The check does not look at how many contacts a ring has or whether its Metal1 reaches the supply, so a sparsely contacted ring would pass here.

`tests/test_rings.py` runs it on the cases that `tests/cases/rings.py` draws: a clean pair, the same pair placed mirrored in a top cell, a ring with a slot inside its width, a ring gap 0.17 µm wide (a contact is 0.16 µm), a ring one 5 nm grid step short of closing, a closed ring with no contact, an NMOS in an n+ ring, a PMOS in a p+ ring, two pairs where only the second and then only the first lacks its PMOS ring, and the broken files above.

Two faults of the specification are planted in the pair layout by signoff (`[[fault]]` entries in `signoff/notch.toml`). `tests/faults/ring_deleted.patch` leaves out the PMOS pair's n+ ring and keeps its NWell, and `make check-rings` must print "ring missing". `tests/faults/spacing_cut.patch` draws the left TANK_P drain strap of the NMOS pair 0.53 µm longer, so that its end is 0.19 µm from the TANK_N strap against the Metal2 space of 0.21 µm, and drc of the pair must fail.

## Checks of the benches

`benches/pair_op.sp` cannot probe the cell's devices by name on an extracted netlist, so it holds a twin of each device at the cell's node voltages and reads Vdsat, gm and the currents from the twins. signoff notes them as kit devices in no layout. `tests/pair_op.test` checks that every cell device has a twin of its size, and in a second ngspice run on the schematic compares each twin's Vdsat, drain current and gm with those of the device in the cell, within 1 %, at tt, 27 °C, 1.2 V and at ss, 125 °C, 1.08 V. It also checks that the bench prints a headroom for every device.

gm/ID is read on the twin of XMN1 and divided by the gm/ID of one pair finger held at 20 nA on the same source node, which is 1/(n·UT) in weak inversion. The ratio is 2/(1 + √(1 + 4·IC)) in the EKV model, so no slope factor has to be assumed. A test checks that this finger is on the weak-inversion plateau: at 10 nA its gm/ID moves by less than 1 %. The measured n is 1.45 at −40 °C and 1.34 at 125 °C at tt, 1.2 V (the sign-off run named under Results).

`benches/headroom.tcl` picks the smallest headroom from the printed figures and fails on a missing, repeated, unknown or garbled line. Its tests are in `tests/headroom.test`. `tests/all.tcl` runs all tests and ends with a line `N passed, N failed`.
