# Merged extraction

`make pex` extracts every cell with `ext2spice merge aggressive` in `layout/pex.tcl`, as the architecture's section Extraction asks. Magic joins the fingers of one device, those with the same model, the same W and L and the same drain, gate, source and body nets, into one instance with `M=`. The pair now has its own extraction too (`extracted = "build/pex/pair.spice"` in `signoff/notch.toml`), so every row of the pair and the tank runs on a merged netlist, and signoff's pex and LVS checks pass on it. The pair goes from 198 MOS instances to 15: the nine devices of the schematic and six merged groups of dummies. The sixth is the two dummies beside the replica diode's drains, which sit on BIAS. The tank goes the same way. `make fingers` writes the same layouts with one instance a finger (`MERGE=none`), into `build/pex/pair.fingers.spice` and `build/pex/tank.fingers.spice`. Only the tests read them.

Magic writes the pair's probe labels (GATE_P, GATE_N, BIAS, VTN, VTR) as ports. `layout/pex.tcl` keeps the schematic's five ports in the subcircuit line, so the labels stay nets inside the cell. Ports that the layout shorts, as the planted fault tail_bypass shorts VTN to VSS, come out of Magic as a zero-ohm resistor (`ext2spice short resistor`), which `layout/pex.tcl` writes as 1 mΩ, since ngspice raises a zero-ohm resistor to 1e-12 Ω, and in a run here a 1 V source over such a resistor and 1 kΩ then gave 0.977 mA. Any other resistor stops it. With the pair's own extraction a fault that patches the pair must remake it, so tail_bypass now builds with `make layout pex`. A missing layout or schematic now stops `layout/pex.tcl` with an error. Before, a missing GDS gave a netlist of an empty cell without any error (found by the test merge-missing-layout-fails).

## What the merge keeps

The kit's MOS subcircuits take `m` as a parameter. They pass it to the PSP model as its multiplier, and scale the Vth and mobility mismatch by 1/sqrt(m·l·w). So a merged instance has the current, the capacitance and the threshold spread of its fingers together. Extraction here is C only, and the fingers of a device share their nets, so nothing else can differ. `tests/merge.test` compares the two netlists in ngspice at tt, 27 °C and 1.2 V. The table gives the figures of its run here before commit, which the CI runs of commits b64b30a and e8aa5fe printed alike:

| Figure | Merged | One instance a finger |
|---|---|---|
| pair_op supply current (mA) | 0.1656701 | 0.1656701 |
| pair_op tail current, read on its twin (µA) | 116.9812 | 116.9812 |
| pair_op headroom of XMRF / of the tail (mV) | 293.2127 / 170.3794 | 293.2127 / 170.3794 |
| tank_ac fc0 (GHz), Q0 | 8.21246, 15.2311 | 8.21246, 15.2310 |
| tank_ac fc (GHz), Qe | 8.08485, 84.8678 | 8.08485, 84.8687 |

The test holds every current, node voltage, headroom and gm that pair_op prints, and the four tank_ac figures, to 0.1 %. They agree to 1e-5 or better. Two more cases run `layout/pex.tcl` on layouts drawn by `tests/cases/merge_lengths.py`, each with two NMOS that share drain, gate and source. With L 0.13 and 0.26 µm they stay two instances. With the same L they become one instance with `M=2`, and with `MERGE=none` two again.

## What it gives up

A merged instance draws one width and one length for all its fingers, where one instance a finger draws each finger's own. The threshold and mobility spread is the same, since the kit scales it by the total area. The width spread of the whole device, though, is that of one finger rather than 1/sqrt(n) of it. To see what that does to the pair, `tests/merge.test` probes the tail with a 0 V source in series with every tail finger's drain, in a copy of each netlist, so the current read is the tail's own and not its twin's. It then runs 40 fixed-seed mismatch samples (`.option seed=1` to 40) at tt, 27 °C, 1.2 V. The σ of the tail current came out 2.97 µA on the merged pair and 2.35 µA with one instance a finger, 26 % apart against the 20 % that the architecture asks, on the pair of 24 NMOS fingers, and the test was a listed miss. On the redrawn pair of 20 the same 40 samples give 2.955 µA merged against 3.050 µA by finger, 3 % apart, and the test passes (the own tests run here before commit). A probe outside the tests with 200 samples of each (the same procedures, seeds 1 to 200, run here before commit) gave 2.62 µA merged and 2.67 µA by finger, 2 % apart. So the 40-sample gap is the sampling spread of two independent sets of draws (about 11 % each for a σ from 40 samples), and the merge itself does not widen the tail's spread measurably. The same probe at ss_bcs, −40 °C, 1.08 V, then the worst crossing of pair_headroom_mc, in two runs of 100 samples each on either netlist (seeds 1 to 100 and 101 to 200), gave σ of BIAS 3.45 and 3.11 mV merged against 3.41 and 3.23 mV by finger, and σ of the tail current 2.11 and 2.07 µA against 2.08 and 2.02 µA. BIAS rests on the short fingers of XMRN, 16 then and 14 since the pair went to 20 NMOS fingers, where a single length draw for the whole device would show first, and it does not show. `tests/merge.test` also holds σ of BIAS in its 40 samples at tt within 20 %. That passed at 16 fingers (3.92 against 3.56 mV). At 14 fingers it reads 3.92 against 3.04 mV, 29 % apart, and it is a listed miss too. The same procedures with 200 samples of each, run here on the redrawn pair, gave 3.51 mV merged against 3.28 mV by finger, 7 % apart, and blocks of 40 seeds alone spread the merged σ from 2.95 to 4.00 mV.

The bench's twins in `benches/pair_op.sp` are kit devices too, and in a Monte Carlo run each twin draws a mismatch of its own. So under mismatch the twin-read figures (the tail current itail_ua, gm and the Vdsat in each headroom) carry the twin's own spread and not the cell device's. The node voltages and the supply current are the cell's own. That is why the test above reads the tail through its own probe. The headroom of XMRF, which pair_headroom_mc holds, is VDD − BIAS less the twin's Vdsat, and the spread comes almost all from BIAS (correlation −0.999 in the 300-sample study of `doc/pair.md`). This is listed in `doc/design_review.rst` as M2.
