# Pair cell

The pair is the negative-conductance half of one tank. It cancels a fraction r of the tank's loss, as described in the architecture's section Tank and pair. This note covers the cell as built, its bias, its layout and the figures measured on its extracted netlist.

## Circuit

The PMOS pair is cross-coupled at DC with its sources on VDD. At common mode it behaves as two diodes, so it sets the tank's DC level. The NMOS pair is cross-coupled through the MIM capacitors Ck, with its sources on VSS and its gates fed from BIAS through the rhigh resistors Rb. There is no tail.

BIAS comes from a replica of one half-circuit at one sixth of its size, a diode PMOS over an NMOS whose gate is BIAS. That NMOS is the mirror master, and its drain sits at the tank's DC level by construction, so channel-length modulation does not move the mirror ratio. A small current comparator closes the loop. IREF is drawn out of the cell through a diode equal to the replica PMOS. Two equal PMOS copy the replica current and IREF, an NMOS mirror subtracts them on BIAS, and both copies see nearly the same drain voltage, so their own channel-length errors cancel. The loop therefore holds the replica current at IREF, and each side of the pair at six times IREF. BIAS is decoupled by a 0.6 pF MIM.

| Port | Direction | Description |
|---|---|---|
| TANK_P, TANK_N | RF | tank nodes |
| IREF | current out | reference current, drawn by the bias cell; the pair carries 6 × IREF per side |
| VDD | supply | 1.08 V to 1.32 V |
| VSS | ground | substrate and ground |

| Device | Type | Size | Role |
|---|---|---|---|
| XMP1, XMP2 | sg13_lv_pmos | 48 × 1.2 µm / 0.13 µm | PMOS pair |
| XMN1, XMN2 | sg13_lv_nmos | 24 × 1.2 µm / 0.13 µm | NMOS pair |
| XCK1, XCK2 | cap_cmim | 12 × 12 µm, about 0.22 pF | gate coupling Ck |
| XRB1, XRB2 | rhigh | 0.5 × 8 µm, about 20 kohm | gate bias Rb |
| XMRP, XMRN | PMOS 8, NMOS 4 fingers | as the pair | replica half-circuit, mirror master |
| XMRR | sg13_lv_pmos | 8 fingers | IREF diode |
| XMA, XMB | sg13_lv_pmos | 4 fingers | current copies |
| XMQ, XMK | sg13_lv_nmos | 2 fingers | subtracting mirror |
| XCB | cap_cmim | 20 × 20 µm | BIAS decoupling |

The NMOS is sized for an inversion coefficient of at most 1 at 125 °C (design review DR7). With the thesis device of 10 fingers at 0.24 mA per side, the architecture's probe current at 125 °C, a schematic probe made outside the project gave about 3.8 at 125 °C, so the NMOS was widened to 24 fingers and the PMOS to 48, keeping the thesis ratio of two PMOS fingers to one NMOS finger. The pair's capacitance grows with it. The strong-tone bench, whose stand-in tank resonates at 8.05 GHz with 1.5 nH and 160 fF in the schematic run at tt of `doc/pair_tone.md`, puts the pair at about 101 fF differential, close to the 4.4 fF per NMOS finger of the architecture's probe (106 fF for 24 fingers). The sizer will settle the finger count against fc.

## Stand-in reference

Until the bias cell exists, the benches draw IREF with a bench source of 40/6 µA at -40 °C rising by 2.5 times to 125 °C, so that the pair runs at 40 to 100 µA per side. That follows the gm the spiral needs (its Q0 falls by about 1.4 from -40 to 125 °C) over the fall of gm/ID in the models. It is not a design of the reference.

## Layout

`layout/pair.tcl` draws the cell in Magic and `make layout` writes `build/gds/pair.gds`. Each pair is one row, dummy, A, B, B, A, dummy, with 12-finger NMOS halves and 24-finger PMOS halves. The dummies are tied to their rail. The NMOS pair sits in a closed p+ tie ring and the PMOS pair in a closed n+ ring in NWell, and the replica and comparator devices have rings of their own. The buses swap tracks at the centre line, so the cell is a mirror image with TANK_P and TANK_N exchanged. Ck and Rb stand beside the NMOS ring as mirrored pairs. TANK_P, TANK_N and IREF are pins on Metal3, VDD and VSS on the Metal1 rings, and GATE_P, GATE_N, BIAS, REPLICA and SENSE are labelled for probing. `layout/rhigh_marks.py` adds the nSD and EXTBlock layers that Magic leaves off rhigh. The cell measures 63.4 × 47.3 µm (2996 µm²).

The extraction gives about 69 fF of wiring on each tank net, mostly between the alternating TANK_P and TANK_N straps on Metal3. That is tank capacitance and the tank sizing has to count it.

## Results

The figures come from the sign-off run of `.ci/run` on a clean clone of commit c878ef5 on this machine, on the extracted netlist, at all seven corners and at -40, 27 and 125 °C and 1.08, 1.2 and 1.32 V. The smallest headroom is that of a diode-connected PMOS, which is saturated by its connection. The NMOS pair's own headroom is given beside it.

| Corner | Smallest headroom (mV) | NMOS pair headroom (mV) | Pair current per side at 27 / 125 °C, 1.2 V (µA) | IC of the NMOS at 125 °C | Pair over 6 × IREF | Tank DC level (V) |
|---|---|---|---|---|---|---|
| tt | 196 | 512 | 62.4 / 109.2 | 0.79 | 1.04 to 1.11 | 0.62 to 0.94 |
| ss_wcs, ss_bcs | 278 | 453 | 60.5 / 105.7 | 0.69 | 1.01 to 1.08 | 0.55 to 0.86 |
| ff_bcs, ff_wcs | 121 | 574 | 64.1 / 112.1 | 0.80 | 1.07 to 1.14 | 0.68 to 1.01 |
| sf | 159 | 550 | 62.1 / 108.6 | 0.73 | 1.04 to 1.11 | 0.65 to 0.97 |
| fs | 182 | 476 | 62.5 / 109.3 | 0.80 | 1.04 to 1.12 | 0.59 to 0.90 |

The passive corners do not move the operating point, because no DC current flows in Rb or the MIMs. The rows pair_headroom (at least 50 mV) and pair_ic (at most 1 at 125 °C) are met at every point. The supply current of the cell is 0.16 mA at tt, 27 °C and at most 0.29 mA at 125 °C, without the bias cell. The pair's ratio to IREF moves by up to 7 % over supply and temperature, about 5 % of it with supply, from the small drain-voltage difference left between the two current copies. The trim removes the part at 27 °C and 1.2 V, and the rest adds to the drift of r that the window must hold.

The replica loop starts and settles. After a 10 ns supply ramp and after a 50 mV supply step the supply current is flat to within 0.002 % peak to peak from 1.5 µs on, at every corner and point (rows pair_settle_ramp and pair_settle_step). No run showed that the bench catches a loop that rings, since removing the 0.6 pF decoupling of BIAS left the loop stable in a schematic probe at ss_wcs made outside the project.

Under a strong tone the pair latches into oscillation, which is review case R3 and is described in `doc/pair_tone.md`. The row pair_release holds it and is unmet.

## Checks of the benches

`benches/pair_op.sp` cannot probe the cell's devices by name on an extracted netlist, so it holds a twin of each device at the cell's node voltages and reads Vdsat, gm and the currents from the twins. `tests/test_pair_op.py` checks that every twin has its device's size, and in a second ngspice run on the schematic compares each twin's Vdsat with that of the device in the cell, within 1 %, at tt, 27 °C, 1.2 V and at ss, 125 °C, 1.08 V. `benches/headroom.py` picks the smallest headroom from the printed figures and fails on a missing, repeated, unknown or garbled line. Its tests are in `tests/test_headroom.py`.

The inversion coefficient is read from gm/ID with the EKV relation and a slope factor n of 1.3. With n of 1.2 or 1.4 the figure at tt, 125 °C and 1.2 V moves from 0.77 to 1.04 or 0.56, so the row is a guide to the sizing rather than an exact bound.
