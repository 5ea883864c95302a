Design review findings
======================

This table is the project's record of the review findings and of how each one is covered.
DR1 to DR30 are the findings of *Design review of the notch architecture* under the same IDs (DR21 to DR25 from its section *Review of revision 3*, DR26 to DR30 from *Review of revision 3.1*), and R1 to R4 are the four cases of *Cases from a second review of the plan*.
T1 to T4 were found while building the tank cell, T5 while building the two-spiral test cell, T6 to T9 while calibrating the spiral model on the kit vendor's measured octagon, S1 to S7 while building the sizer's first part, M1 is the pair's headroom under mismatch, found at review, G1 and G2 were found while writing the guard-ring check, M2 while merging the fingers of the extracted netlists, W1 to W3 while building the sizer's network and window, N1 to N6 on the notch schematic (N3 from the first CI run with the kick benches, N5 from a later one, N6 from a later reading of its noise bench), P1 to P7 while building the spiral search, and L1 from an outside DRC report on the two-spiral test cell. DR31 to DR34 are the findings of *Review of revision 3.2*.
Where revision 3 of the architecture changed a fix, the Fix column gives the fix as it stands now.
A finding stays open until the test, row or run named beside it exists and passes.
An open finding names the entry in ``signoff/pending`` that holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 32 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With tank B coupled to the line only through Cp, the one-port has a pole between its two zeros, so the stopband splits. At Cc' = 0.13 pF and Cp' = 0.01 pF the dips at 7.79 and 8.05 GHz leave a peak of −9.7 dB between them at r = 0.65.
     - high
     - Both tanks shunt the line, each through its own Cc, at two taps separated by a 90° section, with Cp between the tanks. The lumped check gave a 6.0 % stopband and −26 dB at r = 0.65.
     - The sizer's network of the wide design has one −10 dB band at every corner and temperature up to r = 1.5, its split bound (``make size``, ``tests/window.test`` whole-wide). The block's schematic has one −10 dB band at every corner and `at` point (row one_band on the schematic, ``doc/notch.md``). Open for the layout (``notch:spec:one_band``).
   * - DR2
     - Tank B with A's Ct and no Cc resonates near 10.5 GHz, where its loss is only 0.66 to 0.76 of the loss at 8 GHz. At r = 0.81 its net conductance is −0.08 mS, so it oscillates and Sdd21 reaches +6.4 dB at 10.54 GHz.
     - high
     - The two-tap topology loads both tanks alike. The sizer bounds r by the tank loss at every frequency where a resonance can form.
     - The sizer counts every mode of the block between 4 and 14 GHz, terminated and with open ports, from the winding of det(I + M·D) along the decay line (``doc/sizer.md``, tests ``settle-just-inside`` and ``settle-just-past``). On the block's schematic every kick ratio lies at the solver's floor, at most 7.99e-8, and kick_open at most 7.84e-8 (``signoff sim signoff/notch.toml kick kick_open --schematic``, ``doc/notch.md``). Open for the layout (``notch:spec:kick``).
   * - DR3
     - An open-loop constant-gm bias cannot hold r. The resistor corner alone spreads r by 1.48 and the top metal adds 1.23 and 0.86, against a window of about 1.41. Set at the window top for ff_bcs, ss_wcs falls to r = 0.637, below the depth bound.
     - high
     - A 5-bit reference-current trim is set once per part at 27 °C and 1.2 V. Since revision 3 it is calibrated on the stopband absorption measured at IN and OUT (R1). The constant-gm reference then only has to hold temperature and supply.
     - The sizer calibrates every corner to a_cal with the 5-step search and sizes the trim so that every corner lands on codes 1 to 30 (``make size``, tests ``search-*`` and ``range-ends``). The ac bench calibrates the block's schematic at every corner and `at` point with cal_ok 1, codes 1 to 19 (``doc/notch.md``). Open until the bias cell and the layout exist (``shrnotch:cell:bias``, ``notch:spec:cal_ok``).
   * - DR4
     - The spiral model used only the typical metal sheet. Low metal takes r to 0.996 with an envelope of 0.69 at 50 ns, and high metal gives an enhanced Q of 28 where depth fails, yet no run covered either.
     - high
     - The corners carry rsh_tm1 and rsh_tm2, low with bcs and high with wcs, and the model uses them. Q0 is computed from the metal (about 10 at 27 °C for a 6 µm trace) instead of being assumed to be 15.
     - For the tank: ``models/inductor2.spice`` takes its sheets from the corners, and tests ``inductor2-metal-corners-order-q`` and ``inductor2-q-falls-with-temperature`` hold its Q at 8 GHz, with one port on ground (17.8 bcs, 14.2 typical, 11.2 wcs; 1.40 from −40 to 125 °C, calibrated model). The stretch rows tank_q0 and tank_qe record the tank's Q on its extracted netlist at every corner, Q0 from 9.3 at ss_wcs and ff_wcs to 22.2 at ff_bcs and ss_bcs (sign-off run of ``.ci/run`` on a clean clone of commit 6cea47c). The block's envelope and depth under the metal corners stay open until the notch exists (``notch:spec:kick``, ``notch:spec:s21_fc``).
   * - DR5
     - With the ports open, tank A resonates near 10 to 11 GHz, where its loss is 0.71 to 0.79 of that at fc. At r = 0.7 its net conductance there is −0.10 mS and it oscillates. The next release drives the notch from an LNA output.
     - high
     - The window carries an open-port bound. A project row runs the kick with 10 kohm on every port terminal at the high-r crossings.
     - The sizer's open-port bound of the wide design is 1.18 to 1.24 and sets the top of its window at every corner (``make size``). kick_open on the block's schematic is at most 7.84e-8 at its 14 points, and with the code held rather than calibrated it reaches 0.1 at tt near code 30.5, about 1.95 times the calibrated reference current (``doc/notch.md``). Open for the layout (``notch:spec:kick_open``).
   * - DR6
     - The kick Monte Carlo ran only at tt, although r is highest at ss_bcs and ff_bcs at −40 °C. With a σ of 2 to 3 % in r, the worst of 40 samples there sits near r = 0.99 with an envelope of 0.43. The depth floor had the same gap.
     - medium
     - Project rows with 40 mismatch samples at the worst crossings. After DR16 and DR18 these are the open-port kick at the smallest open-port margin and the depth at the smallest depth margin.
     - Both rows are met on the schematic: kick_open_mc at most 5.59e-8 at ss_wcs, ss_bcs and ff_bcs, and s21_fc_mc_low at worst −19.36 dB (``doc/notch.md``). Open for the layout (``notch:spec:kick_open_mc``, ``notch:spec:s21_fc_mc_low``).
   * - DR7
     - The constant-gm reference raises the current when hot, so at 125 °C Vdsat reaches 0.27 to 0.34 V. The stack Vsg(p) + Vds(n) + Vds(tail) then needs 1.22 to 1.36 V from a 1.08 V supply.
     - high
     - Revision 3 puts an NMOS tail under the NMOS pair, whose gates are AC-coupled, so the stack is Vsg(p) + Vds(n) + Vds(tail) with the NMOS pair needing only its Vdsat and the swing. A replica stack holds the tail's drain, VTN, at the gate voltage of a diode copy of the tail, 0.26 to 0.36 V, which is 60 mV or more above the tail's Vdsat. The NMOS is sized for an inversion coefficient of at most 1 at 125 °C, read from its measured gm/ID.
     - Rows pair_headroom and pair_gm_id on the extracted pair. pair_headroom holds the smallest Vds − Vdsat of every pair, tail, replica and mirror device at 50 mV or more at every corner, at −40, 27 and 125 °C and 1.08 to 1.32 V. pair_gm_id holds gm/ID of the pair NMOS at 125 °C at 0.618 or more of its weak-inversion value, both measured in the bench, which is an inversion coefficient of at most 1. The block row headroom is open: not built yet (``notch:spec:headroom``).
   * - DR8
     - Supply current goes as 1/(µR²), so at bcs and 125 °C it rises to 3 to 4 times the typical 1.5 mA, up to about 6 mA.
     - medium
     - The sizer reports the worst-corner current, the trim lowers the code where the resistor is low, and tt is held at 1.3 mA or less.
     - The sizer's worst supply current of two pair cells after calibration is 0.534 mA (wide, ff_wcs, 125 °C, 1.32 V, ``make size``), without the bias cell. Open for the block (``notch:spec:idd``).
   * - DR9
     - MIM moves fc by +5.4 % at bcs and −4.7 % at wcs, so a centring of ±1 % was wrong on the high side. With tt at 8.07 GHz, ff_bcs reaches 8.62 GHz.
     - medium
     - tt is centred between 7.87 and 8.05 GHz, with a target of 7.96 GHz.
     - The sizer centres the block's fc at tt on 7.96 GHz within 0.2 % with Ct (``tests/window.test`` whole-wide, 7.9541 GHz). Open for the block (``notch:spec:fc``).
   * - DR10
     - CI did not close on 2 cores. The plan's table summed to 51 minutes, faults take about 20 minutes instead of 12 because four of five patches remake the layout, and the start-up bench adds 4 to 25 minutes.
     - high
     - One kick run is measured first and the budget is built from it. The layout is built per cell, the start-up bench runs on the bias cell alone outside CI, and a 5 ps kick step is used only after it agrees with 2 ps.
     - The CI time stated in each issue's closing note. ``doc/ci_budget.md`` holds the measured time of one run of each bench, the block's included, and the CI runs with the block's benches on the schematic took 1204 s on 8 cores and 1920 s on 2 (ciG and ciH), and 1146 s and 2099 s on commit 35f1a49 (ciN and ciO). It projects the whole block with its layout and bias cell at about 28 minutes on 8 cores and 46 to 52 on 2, the spread of two 2-core runs of the same stage, to be measured again on the block's extraction. The kick step is 4 ps, the longest that agrees with 2 ps within 2 % on the tank (``tests/kick_step.test``); 5 ps is 2.5 % off. The strong-tone bench's step was chosen the same way, 5 ps against 2 ps within 2 % of the released swing (``doc/pair_tone.md``).
   * - DR11
     - The PCell's d is the inner diameter, but the plan sized in outer diameter. Passing 160 µm as d draws 188 µm outside and 1.57 nH instead of 1.24 nH, which puts fc at 7.13 GHz while LVS and every bench still agree. The PCell's lEstim is a fixed 33.3 pH.
     - medium
     - d is the inner diameter, converted once in the sizer. The model's L is checked against a Greenhouse segment sum at one geometry within 10 %, and a KLayout script compares the drawn spiral with the sizer's geometry.
     - Tests ``greenhouse-agrees-with-model`` (1.1176 against 1.1421 nH, −2.1 %, calibrated model) and ``greenhouse-swapped-diameter-fails`` (+23.3 %), and ``checks/spiral.py`` in ``make check-spiral`` on the tank's GDS with its pytest cases (one turn more, a width or spacing one grid step off either way, d swapped). The conversion in the sizer is open until the sizer exists (``shrnotch:sizer``).
   * - DR12
     - Lead and wiring inductance was not extracted. The PCell's leads add about 0.019 nH and the routing to Ct, the pair and Cp about 0.03 nH, together +4 % in L and −2 % in fc, which moves ss_wcs to 7.33 GHz.
     - medium
     - ``make pex`` adds series inductors from the drawn lengths, and the sizer uses the same values. Since DR22 the lead and wiring inductance is the inductor2 model's ``lead`` parameter.
     - For the tank: ``make pex`` measures the lead pair on the drawn layout (``layout/spiral_place.py``, 4.25 µm past the PCell's 31 µm, tests ``test_spiral_place.py``), and the model adds the lead pair's 0.604 nH/mm over both (test ``inductor2-lead-adds-its-pair-inductance``), 21.3 pH or 1.9 % of L in the tank (calibrated model, ``doc/tank.md``). The routing to Cc, Cp and the section is open until the notch layout exists, and the sizer's use of the same values until the sizer exists (``shrnotch:sizer``, ``notch:spec:fc``).
   * - DR13
     - fc was read in the sub-band with the deepest point, so a split stopband passed. One case gave fc = 8.18 GHz and −21.8 dB while Sdd21 was −7.6 dB at 8.00 GHz.
     - high
     - fc is the geometric mean of the lowest and highest −10 dB crossings. The bench prints the number of −10 dB bands and the worst Sdd21 in the stopband, a project row requires one band, and a measurement test with two sub-bands must fail.
     - The sizer reads fc as the ac bench does, from the outer −10 dB crossings, and counts the bands (``sizer/acfig.tcl``, ``tests/acfig.test``). Open for the block (``notch:spec:one_band``).
   * - DR14
     - With fc read at 10.5 GHz, 1.15·fc lies at 12.1 GHz, beyond the end of a 5 to 12 GHz sweep, so the bench extrapolated.
     - medium
     - The sweep runs from 4 to 14 GHz, and a bench fails when 0.7·fc or 1.3·fc lies outside it.
     - open: not built yet (``notch:spec:fc``, ``shrnotch:sizer``)
   * - DR15
     - An honest design may miss two of the named faults. With Cp removed the two-tank notch can stay deep, and the per-part calibration trims doubled NMOS fingers partly away.
     - medium
     - None to the design. The sizer predicts both outcomes, the fault entries stay, and a miss is listed as pending with its figures.
     - The sizer predicts neither fault caught at tt and at the two crossings of least margin: with Cp open Sdd21 at fc stays at −16.3 dB or deeper, and with the NMOS fingers doubled every mode settles (``doc/sizer.md``, section Fault predictions). The faults run in CI on the schematic and none is caught, as predicted: under nmos_fingers_doubled kick is at most 4.10e-8 and kick_open 7.58e-8, and under cp_open s21_fc is at worst −17.52 dB (``doc/notch.md``, section Faults). Listed as ``notch:faults:cp_open``, ``notch:faults:nmos_fingers_doubled`` and ``notch:faults:nmos_fingers_doubled_open``; the layout half follows the notch layout.
   * - DR16
     - Two kick transients per run and the added Monte Carlo rows do not fit CI. About 570 kick-length runs per landing come to about 14 million steps, which is about 2 hours on two cores at an estimated 1 ms per step on the extracted netlist.
     - high
     - kick and kick_open are separate benches, the hot-and-cold kick Monte Carlo row is dropped, and ``make pex`` merges parallel fingers. The budget keeps runs, steps and measured time per step, planned at 45 minutes.
     - ``make pex`` merges the fingers of every cell and the pair has its own extraction (``doc/merge.md``, ``tests/merge.test``): the tank's kick at 4 ps takes 4.7 s instead of 41 s, pair_tone 6.8 s instead of 88 s. The block's kick benches exist, with 557 kick runs in ``signoff run``, and CI took 1204 s on 8 cores and 1920 s on 2 (runs ciG and ciH), and 1146 s and 2099 s on commit 35f1a49 (runs ciN and ciO, ``doc/ci_budget.md``). The whole block with its layout and bias cell is projected at about 46 to 52 minutes on 2 cores, with the extracted netlist's speed the least certain figure, to be measured again on the block's extraction.
   * - DR17
     - The terminated ring-down has two modes (τ of 0.39 and 0.53 ns at r = 0.62) and depends only weakly on r. Depth and the open-port bound hold at every corner only for τcal between 0.61 and 0.77 ns, and matching the wrong mode lands r at 0.91 or 0.37.
     - high
     - Superseded by R1. Revision 3 calibrates on the stopband absorption, which needs one AC sweep a step and no decay fit. a_cal comes from a transistor-level search on the extracted tt netlist, and the proof holds the sizer's a within 5 % of the ac bench's.
     - open: not built yet (``notch:spec:cal_ok``, ``shrnotch:sizer``)
   * - DR18
     - Calibration holds the residual conductance, not r. With a tt target of r = 0.62, r after calibration is 0.47 at bcs and 0.74 at wcs. Q0 falls by 1.22 from 27 to 125 °C, so at ss_wcs and 125 °C the depth is −14.7 dB and the locked s21_fc row fails.
     - high
     - The reference holds the residual conductance, so r rises by about 5 % when hot, and the target comes from the worst margin per crossing. s21_fc_mc_low runs at the crossing with the smallest depth margin, and kick_open and its Monte Carlo row at the crossing with the smallest open-port margin.
     - The sizer's window holds the depth bound at the lowest current and the upper bounds at the highest at every crossing, and names the crossings of least margin, ff_wcs at 125 °C and 1.08 V for depth and ss_wcs at −40 °C and 1.32 V for the open port (wide, ``make size``), which the Monte Carlo rows now include. Open for the block (``notch:spec:s21_fc_mc_low``, ``notch:spec:kick_open``, ``notch:spec:kick_open_mc``).
   * - DR19
     - Without a tail, a −15 dBm interferer at r = 0.75 puts 0.13 V on the NMOS gates and raises the pair's average current by about 2.2 times. At ss, 125 °C and 1.08 V the NMOS enters triode at the trough while the DC headroom row still reads 210 mV, and r of tank A rises by 12 to 30 %.
     - medium
     - Revision 3 holds the pair's average current with the NMOS tail (R3). The p1db bench prints the large-signal headroom and the common-mode shift at −15 dBm.
     - The strong-tone bench prints the rise of the supply current and the shift of the tank common mode under a held tone of 0.13 V per node at every corner (``doc/pair_tone.md``). The p1db bench prints them at −15 dBm: the large-signal headroom is −12.3 to 136.8 mV and the common-mode shift 21 to 67 mV over the corners, and P1dB misses its stretch row (review N4, ``shrnotch:stretch:p1db``).
   * - DR20
     - The bench interpolated the decay rate between two codes and rounded, which lands up to 2 codes high (+3 to +8 % in r) toward the open-port bound. A code outside 0 to 31 was undefined.
     - medium
     - The bench runs the part's own 5-step successive approximation and prints the code and cal_ok, and a project row holds cal_ok at 1. The trim range is sized from the conductance that the calibration needs.
     - cal_ok and cal_ok_kick hold at every corner and point on the schematic, codes 1 to 19 (``doc/notch.md``). Open for the layout and the bias cell (``notch:spec:cal_ok``, ``notch:spec:cal_ok_kick``).
   * - R1
     - The trim is set from the ring-down of v(TA_P) − v(TA_N), but the tank nets are not pins and there is no on-chip detector, so a packaged part with an unknown QTRIM code cannot be calibrated. Read at OUT, the direct path and the other mode weights change the fitted τ, and without the trim r spreads by 1.6 to 2.3 against a window of 1.4 to 1.8.
     - high
     - Revision 3 calibrates the trim on the stopband absorption a, one minus the squared magnitudes of Sdd11 and Sdd21, integrated over 0.85 to 1.15·fc with the straight baseline through its end values removed, from one AC sweep at IN and OUT per bit. Every block bench runs the part's 5-step search to a_cal, which comes from the sizer and a transistor-level search on the extracted tt netlist.
     - Every block bench calibrates with ``benches/calibrate.ctl``, and cal_ok and cal_ok_kick hold at every corner and point on the schematic (``doc/notch.md``). Open until the bias cell drives the code and a_cal comes from the extracted netlist (``shrnotch:review:r1``).
   * - R2
     - The crossed Cp of about 2 fF against about 0.27 pF of tank capacitance couples the tanks by at most 0.7 %. Two 160 µm spirals 50 µm apart already couple magnetically by about 1 %, with a sign fixed by the mirrored layout that may oppose Cp, and the section spirals couple into the tanks too. Neither the sizer nor the extracted netlist contains this coupling.
     - high
     - Revision 3 computes the mutual inductance of every pair of the four spirals with a Greenhouse segment sum on the drawn GDS, with the sign from the current directions of the drawn ports, checked against a sign-sensitive dipole estimate. The values go into the sizer's network and into a K-line file that every block bench includes, since the extracted netlist may hold no L or K element (DR22).
     - Tests ``mutual-agree-at-50-um`` and ``mutual-agree-at-110-um``: segment sum +20.33 and +8.13 pH against the dipole's +13.51 and +6.36 pH for a mirrored pair, k = +1.61 % and +0.64 %. Row spiral_pair_split on the two-spiral test cell, met at every corner, 0.9988 to 1.0017 of the split that k predicts, and tests ``spiral_pair-k-line-schematic`` and ``spiral_pair-k-line-extracted``, in which taking the K line out moves each resonance by what k predicts (``doc/mutual.md``, sign-off run of ``.ci/run`` on a clean clone of commit 98ff2b7). open: the sizer's network and the block benches do not use it yet (``shrnotch:review:r2``).
   * - R3
     - A tone with 0.13 V on each tank node raises the PMOS average current as much as the NMOS current, by about 2.2 times at an inversion coefficient of 1, so the tank's DC level hardly moves. Holding that level at the replica's drain fixes the quiescent Vsg but not the current, and r still rises with the interferer.
     - high
     - Holds, and was worse than stated: on the first cell a current tone of the same size latched the pair into a free-running oscillation of about 0.5 V per node that stayed after the tone was removed (566 mV at tt on the extracted cell). Revision 3 gives the pair an NMOS tail under the NMOS pair, biased by a replica stack, which holds the average current, so the pair's large-signal conductance falls with swing. No loop holds the tank common mode.
     - Row pair_release at every corner on the extracted pair, with the stand-in tank set to r = 0.9 at each run's own point: met, 0.0034 to 0.0053 mV after release, while the held tone raised the supply current by 0.7 to 1.6 % (``signoff run`` on the pair with the replica at four times IREF, run before its commit; on commit 5a3f38d, before that change, 0.036 to 0.063 mV and 1.4 to 3.8 %). The planted case tail_bypass (VTN tied to VSS) fails the row at six of seven corners with up to 647 mV. Study in ``doc/pair_tone.md``.
   * - R4
     - No gating bench would show the tank common-mode loop oscillating, for example at 5 MHz in one corner. The op and AC benches linearise about the DC solution, the kick bench reads only the differential voltage and ends at 57 ns, and bias_startup runs the bias cell alone with the loop open.
     - medium
     - Revision 3 has no loop through the tanks (DR23). The PMOS pair sets the tank's DC level, the tail sets the current and the replica stack sets BIAS. A whole-block startup bench with the calibrated code, a 10 ns supply ramp and a 50 mV step gates the supply current and each tank's common mode, and a planted fault that removes the bias cell's start-up branch must fail it.
     - Rows pair_settle_ramp and pair_settle_step for the pair's bias, met (sign-off run of ``.ci/run`` on a clean clone of commit 5a3f38d, and ``signoff run`` on the pair with the replica at four times IREF, run before its commit). The whole-block rows are open: not built yet (``notch:spec:settle_idd``, ``notch:spec:settle_vcm``, ``notch:spec:started``, ``shrnotch:fault:startup_removed``, ``shrnotch:review:r4``).
   * - DR21
     - A tail over the PMOS pair leaves no common-mode reference at 1.08 V. At ss, 125 °C and 0.15 mA per side Vsg(p) is 0.478 V and the NMOS Vdsat 0.202 V, so the NMOS trough needs a common mode of at least 0.396 V while the tail's 50 mV headroom allows at most 0.323 V.
     - high
     - The tail sits under the NMOS pair, whose gates are AC-coupled, and a replica stack holds its drain a little above its Vdsat. The DC headroom of every device is the binding bound, and the trough of a strong tone is printed by the p1db bench.
     - Row pair_headroom on the extracted pair at every corner and point, met at 60 mV or more, with the NMOS pair at 115 mV or more and the tail at 69 mV or more (``signoff run`` on the pair with the replica at four times IREF, run before its commit; the same figures on commit 5a3f38d). Under mismatch see M1. The p1db bench prints them at −15 dBm: the large-signal headroom is −12.3 to 136.8 mV and the common-mode shift 21 to 67 mV over the corners, and P1dB misses its stretch row (review N4, ``shrnotch:stretch:p1db``).
   * - DR22
     - signoff refuses L and K elements in a project's own extracted netlist, and the draft put lead inductors and K lines there, so no row could have been simulated.
     - high
     - The lead and wiring inductance is a parameter of the inductor2 model, which LVS does not compare, and the K lines go into a file that every block bench includes. It is tried on a two-spiral test cell first, with a 'tool:' row and an own AC run if signoff cannot serve it.
     - Lead inductance: the tank's extracted netlist from ``make pex`` holds only kit devices, capacitors and one inductor2 with its ``lead``, and signoff's pex and spec take it (sign-off run of ``.ci/run`` on a clean clone of commit 4575d5f). The K lines: ``make pex`` writes them in ``build/pex/CELL.k`` beside each netlist, and signoff ran the spiral_pair_ac bench with that file on the extracted test cell at every corner (row spiral_pair_split, same run as R2). No 'tool:' row was needed.
   * - DR23
     - A common-mode loop of about 1 MHz cannot settle within the startup window. BIAS has to travel about 0.5 V after power-up, the amplifier slews at 37 to 164 mV/µs, and the settle rows fail at every corner.
     - high
     - No loop through the tanks. The PMOS pair sets the tank's DC level, the tail sets the current, and the replica stack sets BIAS directly.
     - For the pair, rows pair_settle_ramp and pair_settle_step on the extracted pair, met, with the supply current flat to 0.0042 % peak to peak from 1.5 µs on (``signoff run`` on the pair with the replica at four times IREF, run before its commit). The block rows settle_idd, settle_vcm and started are open: not built yet (``notch:spec:settle_idd``, ``notch:spec:settle_vcm``, ``notch:spec:started``).
   * - DR24
     - With a loop holding the common mode, a supply change lands on the tail. At ss and 125 °C the tail current at 1.08 V was 0.90 to 0.96 of that at 1.2 V, so r fell by 3 to 8 % and the depth-limited crossing reached r = 0.74 against a bound of 0.755.
     - medium
     - The replica holds the tail's drain, so a supply change lands on the NMOS pair's Vds. The window takes the drift of r from the pair as built, with the trim step counted.
     - pair_op prints the tail current at every corner and point, which from 1.2 V falls by 2.4 to 6.5 % at 1.08 V and rises by 2.2 to 5.0 % at 1.32 V (``signoff run`` on the pair with the replica at four times IREF, run before its commit), mostly from the feed PMOS of the replica. The window report is open: not built yet (``shrnotch:sizer``).
   * - DR25
     - The mutual-inductance check could not catch a swapped sign. Tank B is mirrored, so the true coupling is about +1.6 % where two spirals of the same sense give −1.6 %, and a sign error would put the net coupling near 3.9 % and split the stopband.
     - medium
     - A sign-sensitive second calculation at the drawn side-by-side geometry (the dipole estimate), and a test in which an un-mirrored tank B must flip the sign.
     - Test ``mutual-mirror-flips-the-sign``: at 50 and 110 µm both calculations give a positive M for a mirrored second spiral and a negative one for the same sense, and ``mutual-turning-keeps-the-sign`` keeps it negative for a spiral turned by 180°. The winding sense for the dipole is read by ``layout/spiral_sense.py`` at the LA pin alone, apart from the tracer of the segment sum, and ``tests/test_spiral_sense.py`` and ``tests/test_spiral_paths.py`` check each against mirrored, turned and nested placements.
   * - DR26
     - The bounds on L were looser than the fc budget, and the self-capacitance was free. Compounded, the MIM, device and temperature spreads leave a tt window of 7.883 to 8.038 GHz, and bounds on L alone admit any rise of the effective L from 1 to 8 GHz between 1.6 and 14.6 %.
     - high
     - The model meets the measured L within 1 % from 1 to 4 GHz and the measured rise of the effective L from 1 to 8 GHz within 1.5 points, for both dies. The model's remaining error against silicon is named as a risk for a part, outside the sign-off budget.
     - Test ``octagon-model-meets-the-bounds``: L within −0.70 % (die x2y7, 1 GHz) and +0.36 % (die x5y8, 3.6 GHz), rise 7.24 % against 7.88 and 8.02 % (run of ``.ci/run`` on a clean clone of commit 6cea47c, ``doc/tank.md``). Tests ``octagon-l-bound`` and ``octagon-rise-bound`` hold each bound with cases just past it on either side.
   * - DR27
     - The step from 12 to 6 µm was not held to the budget. The current sheet over the segment sum is 1.059 at the measured geometry and 1.088 at the tank, so the two calculations scaled by the same measurement differ by 2.7 % at the tank, which the 10 % cross-check cannot see.
     - high
     - After calibration the two scaled calculations must agree at the tank within 1.5 %, or the difference is carried as model uncertainty in the fc centring and the EM study stays open.
     - Test ``octagon-scaling-to-the-tank``, on the segment sum of the drawn path from pin to pin: the model over the sum is 0.9483 at the measured octagon and 0.9781 at the tank, 3.1 % apart (same run). A listed miss. A fit of the current sheet's coefficients to 60 segment sums left the same 2.7 % between the two geometries, since the current sheet knows the width only through the fill ratio. Carried as model uncertainty of about +1.6 % in fc on silicon (``doc/tank.md``). open: ``shrnotch:review:dr27``, ``shrnotch:study:em``.
   * - DR28
     - The Q test did not run the model as the benches do. The benches take the skin depth at 8 GHz, and at 6 and 10 GHz the two settings differ by 11 and 8 %, the whole bound.
     - medium
     - Q is compared from 6.8 to 9.2 GHz with the skin depth at 8 GHz, and the note states how the fit splits the loss between metal and substrate.
     - Test ``octagon-model-meets-the-bounds``: Q within −5.83 % (die x2y7, 6.8 GHz) and +3.5 % (die x5y8, 9.2 GHz), with the skin depth at 8 GHz (same run). Test ``octagon-q-bound``. The split at 8 GHz is 23 % substrate and 77 % metal and vias at the measured octagon, 4 % substrate at the tank (ngspice runs of the model with and without the substrate's resistance, ``doc/tank.md``).
   * - DR29
     - The measured part's inner lead was counted twice, and DC resistance was mixed into the crowding term. Of the 57 µm lead, 27 µm lie inside the outline, which the model's trace already counts, and the model's DC resistance was 1.694 Ω against 1.573 Ω from the drawn polygons.
     - medium
     - The measured part's lead is the 30 µm outside the outline. The dies' sheet is matched at 0.1 GHz first, and only the ratio of AC to DC resistance is fitted after that.
     - ``layout/octagon_setup.py`` reads the lead from the set-up's polygons (lead −1 µm beyond the PCell's 31 µm, gap 44.4 µm, ``tests/test_octagon_setup.py``). Test ``octagon-lengths-are-the-traced-paths``: the model's trace length from pin to pin is the traced centre line's within 0.01 % for the tank, the PCell at the octagon's geometry and the set-up. Tests ``octagon-dc-bound`` and ``octagon-sheet-range``, and the comparison's DC figures of −0.98 and +0.99 % at the dies' sheet of 0.916 (same run).
   * - DR30
     - The trim range carried no allowance for the model's error. If the part's Q0 is 10 % below the model's at r = 0.78, r becomes 0.802 after calibration, and the part needs 14 % more negative conductance than a range sized on the model.
     - medium
     - The trim range covers a Q0 10 % below and above the model's, and that allowance counts in the window's margin.
     - The sizer sizes the trim range for Q0 10 % below and above the model's at every corner (wide: codes 1.0 to 30.0, ``make size``), and holds such parts to 3 % margin at the two crossings of least margin, where the wide design keeps at least +17.3 % (test ``whole-wide``). Every other crossing is counted for the model's Q0 alone, so the finding stays open (``shrnotch:sizer``). The model's Q is within −5.8 and +3.5 % of the measured octagon's at 8 GHz with the skin depth at 8 GHz (``doc/tank.md``).
   * - DR31
     - Each step of the trim search brings back the run's own temperature, supply and ports, because ``reset`` reads the deck again, so at 125 °C, 1.08 V or 10 kohm only the first sweep would calibrate at 27 °C, 1.2 V and 50 ohm.
     - high
     - The supply and the port resistance are parameters beside the code. After every reset ``benches/calibrate.ctl`` sets 1.2 V and 50 ohm with ``alterparam`` and issues ``option temp=27`` again, each sweep prints the point it ran at, and the run quits when it does not come back to its own point.
     - Test ``calibration-reissues-the-point``: a run at 125 °C, 1.08 V and 10 kohm ports reads 27 °C, 1.2 V and 50 ohm in all six sweeps and 125 °C, 1.08 V and 10 kohm after them. The planted copy ``tests/faults/calibration_reissue_removed.patch`` fails it, at 10 kohm and at 50 ohm (tests ``calibration-planted-no-reissue`` and ``calibration-planted-no-reissue-ports-terminated``).
   * - DR32
     - A spiral search that runs the whole window for every candidate cannot fit CI.
     - high
     - ``make search`` outside CI with a committed ranking, ``make size`` re-checks the chosen spiral and two runners-up, and the window takes a few dozen points a crossing.
     - ``make search`` ranks both configurations in a median of 329 s on 8 cores, inside the 10 minutes, and ``make size`` fails when the committed order changes (test ``command-swapped-ranking``). The window's grid is checked against a dense one at one crossing (test ``grid-against-dense``). ``make size`` takes a median of 165 s on one core against 30 s, and the band edges by bisection and the open-port modes from the poles are not built, so this stays open (``shrnotch:sizer``, ``doc/ci_budget.md``).
   * - DR33
     - A stand-in reference on the temperature law of gm gives the tails about 25 % too little current hot, and s21_fc fails at ss_wcs and 125 °C on a correct design.
     - high
     - The stand-in follows the reference current's law, T/R(T) of a weak-inversion beta multiplier with 70 % rhigh, normalised at 27 °C (``benches/standin.inc``, ``trim::g``).
     - Test ``standin-law-against-a-beta-multiplier``: a transistor-level beta multiplier with K = 8 and that mix (``benches/proof/beta_multiplier.sp``) follows the law within −0.44 % at −40 °C and +0.22 % at 125 °C, inside 3 %. Test ``standin-equals-the-sizer`` holds the stand-in's law, step and offset to the sizer's. The comparison with the bias cell's own law follows with that cell (``shrnotch:cell:bias``).
   * - DR34
     - The spiral search would rank geometries that the model's calibration does not cover.
     - medium
     - The search keeps to two turns and inner diameters of 80 to 250 µm, and prints other turn counts as outside the calibration.
     - Test ``rank-other-turns``: rows whose highest Q0 lies at three turns still leave two turns chosen, and the ranking's note says why. ``make search`` sizes one, three and four turns as tank and pair only and marks them outside the calibration (``sizer/ranking/wide.txt``).
   * - T1
     - A spiral resistance that follows ngspice's ``hertz`` makes ngspice solve the operating point again at every AC point. With the pair off the tank's nodes sit on leakage, each point found another operating point, and the −3 dB width read a Q0 of 26.7 where the spiral's is 9.8.
     - high
     - The model takes the skin depth at its parameter fskin, 8 GHz, in every analysis.
     - Test ``greenhouse-q-at-8-ghz`` and the tank_q0 row, read at every corner without a ragged peak (sign-off run of ``.ci/run`` on a clean clone of commit 6cea47c). Since revision 3.1 the crowding term is taken at fskin too.
   * - T2
     - Magic's extraction of the tank leaves the bodies of the two rhigh as nodes that only capacitors reach. ngspice's operating point then failed gmin and source stepping and fell back to a transient run at every corner.
     - medium
     - ``make pex`` leaves out the capacitors of nodes with no DC path (2.6 fF) and says so in the netlist.
     - No transient fallback in the tank_ac runs on the extracted netlist (sign-off run of ``.ci/run`` on a clean clone of commit 4575d5f).
   * - T3
     - ngspice 45's ``meas`` misread a linear AC sweep of 4001 points, so that a ``find`` at 8.481 GHz returned 471 Ω where the vector held 647 Ω. The same read at 401, 1001 and 2001 points was right.
     - medium
     - Benches keep AC sweeps at 2001 points or fewer. tank_ac sweeps 1001 points coarse and 2001 fine.
     - tank_ac as built. No test holds the limit, since the fault is ngspice's.
   * - T4
     - The model's current-sheet L of the tank's spiral was 1.2425 nH, 8.8 % above the Greenhouse segment sum's 1.1421 nH and close to the 10 % bound. If the sum was the closer, the benches and the sizer, which share the model, put fc about 4 % low.
     - medium
     - Revision 3.1 calibrates the model on the kit vendor's measured octagon (DR26 to DR30). The current sheet's c1 is fitted to the measured L, which puts the tank's spiral at 1.1176 nH, 2.1 % below the segment sum. What remains is how the two scale from the measured width of 12 µm to the tank's 6 µm, which is DR27.
     - Closed as restated: test ``greenhouse-agrees-with-model`` prints both values on every run, and DR27 holds the scaling.
   * - T5
     - The floorplan allows spirals 50 µm apart, but each PCell's IND marker holds a 30 µm keep-out, and the kit's decks merge markers that touch. At a 50 µm gap the two merged markers failed GFil.i (no-fill area at most 400 µm across), and the KLayout LVS deck saw one inductor with four pins and extracted neither spiral.
     - high
     - Spirals stand with their markers apart, more than 60 µm between the outer traces. The test cell uses 61.02 µm, where k is +1.32 % against +1.61 % at 50 µm. The notch floorplan and the sizer's mutual inductances take the same least gap.
     - DRC and LVS of spiral_pair pass at 61.02 µm (sign-off run of ``.ci/run`` on a clean clone of commit 98ff2b7). The 50 µm failure was seen in a helper's signoff run on the first drawing of the cell.
   * - T6
     - ``scripts/zin.py`` read a Touchstone file cut inside its last number without an error, and returned a wrong last point (36.95 where the whole file gives 36.93). scikit-rf parses such a line.
     - medium
     - A Touchstone file must end with a line end, or ``zin.py`` fails and says that it may be cut.
     - ``tests/test_zin.py``, cuts inside the frequency, the magnitude and the angle of a data line. Found by a helper's test before the fix.
   * - T7
     - ``layout/octagon_setup.py`` checked only the height of the set-up's port. A port shifted or shortened along the leads passed.
     - low
     - The port must span the gap between the two leads.
     - ``tests/test_octagon_setup.py``, cases ``port_shifted`` and ``port_short``. Found by a helper's trial edits.
   * - T8
     - The comparison matches the dies' DC resistance with the sheet first, so a model whose resistance is wrong by a constant factor would hide in the sheet and pass. With R1 doubled the sheet comes out at 0.475 of typical.
     - high
     - The dies' sheet must lie inside the kit's range of both top metals (0.833 to 1.167 of typical).
     - Tests ``octagon-sheet-range`` and ``octagon-model-copy-r-doubled-fails``.
   * - T9
     - Two of the issue's model copies that should pass fail, since the model's own error uses part of each bound. With L1 scaled by 1.009 the L error reaches +1.28 % against die x5y8 at 3.6 GHz, and with R1 divided by 1.09 at 8 GHz the Q error reaches +10.03 % against it at 9.2 GHz (run of ``.ci/run`` on a clean clone of commit 6cea47c).
     - low
     - None in the model, whose fit weights each bound alike. Cases just past each bound run on tables made from a die's data instead, and the copies stay in.
     - Tests ``octagon-model-copy-l-1009-passes`` and ``octagon-model-copy-q-9-passes``, listed misses, run apart by ``tests/all.tcl`` and printed without failing the suite.
   * - S1
     - The pair's capacitance across the tank taken as (Cgg + Cdd)/2 of each device leaves out the gate-drain coupling of the cross-coupled devices, which the differential swing sees at twice the node voltage. For the wide pair (24 and 48 fingers at 50 µA a side) that gives 68.3 fF where the whole admittance gives 103.1 fF, so the tank's fc would come out about 5 % high against ngspice, past the proof's 3 %.
     - high
     - The tables carry Cgd and Cdg with the overlaps, and ``pair::y`` solves the pair's nodes with them, the NMOS gates through Ck and Rb.
     - Test ``pair-capacitance-gate-drain`` and the fc of ``proof-narrow`` and ``proof-wide``.
   * - S2
     - In the first critical-gm bench, ``let grew = late > early`` redirected the output of ``let`` to a file named ``early``, since ``>`` in an ngspice control line is a redirect. Every step then read as decaying, and the bench put the critical gm of the first wide sizing at 5.323 mS where the sizer gave 2.647 mS.
     - high
     - The comparison is written ``gt``. A growth fast enough to limit before the early window also counts, since its early envelope lies above the kick's.
     - The gm_crit figure of ``proof-narrow`` and ``proof-wide``.
   * - S3
     - The proof benches' operating point fell into gmin stepping at every run, and at one tail current of the wide sizing (about 137 µA) it looped without end on rhigh's vmax warnings and wrote 2.3 GB of output.
     - high
     - The proof tank starts the operating point at the sizer's own (``.nodeset`` of VTN, the tank's DC level and the NMOS gates), and the bisection changes the tail with ``alter`` instead of parsing the circuit again.
     - ``tests/proof.test`` ends in the ``.ci/run`` on a clean clone of commit 3564ccb. That no run folder shows gmin stepping was read here on a run before the commit, and no test holds it.
   * - S4
     - At a gm/ID of 16 the sizer put 12 NMOS fingers in the wide pair. Its gm/ID over the weak-inversion value falls to 0.555 at 125 °C with 1.72 times the current (the stand-in reference's rise from 27 °C), below the 0.618 of pair_gm_id (DR7).
     - medium
     - The sizer prints that ratio at 27 and 125 °C and marks it when it is below 0.618. Both configurations take a gm/ID of 20, which gives 24 fingers in the wide pair and 0.709.
     - The output of ``make size``. No test holds the configurations to it, and the window of issue 13 will size the current over temperature from the bias.
   * - S5
     - The planted bug that swaps L and C in the tank's admittance is caught only because the faulted sizer stops, since the swapped tank has no peak of |Z| between 4 and 14 GHz. No figure of the comparison is reached.
     - low
     - None. A swap that leaves a resonance in the sweep cannot be drawn in the admittance, where L and C appear only as ωL and ωC, without also moving the resonance far outside it.
     - Test ``fault-sizer_lc_swapped``, which says whether the sizer stopped or a figure failed.
   * - S6
     - For the narrow configuration the finger count swung between two even counts from one round to the next, and the loop ended after 30 rounds without a sizing.
     - medium
     - A count that comes back is taken as a swing, and the larger of the two is kept for the rounds that follow.
     - Test ``proof-narrow``, which sizes the narrow configuration first.
   * - S7
     - ``scripts/install.sh`` checked for tcllib by piping ``package require`` into tclsh, which goes on after an error read from stdin and exits 0, so a machine without tcllib would not have been given it.
     - medium
     - The check hands tclsh its script as a file, and asks for every tcllib package that the sizer and the tests load.
     - A run with a package name that does not exist now exits 1. No test holds it, since CI's machine has tcllib.
   * - M1
     - In 300 mismatch samples of ``pair_op`` on the extracted pair at ss_bcs, −40 °C and 1.08 V, the feed PMOS XMRF's headroom fell to 49.6 mV, below the 50 mV of pair_headroom, which is held only at nominal (65.4 mV, σ 5.0 mV). At ff_bcs, 125 °C and 1.08 V the least was 54.8 mV. The spread was that of BIAS, and most of it was the threshold mismatch of the four-finger replica diode XMRN. The IREF mirror added the rest.
     - high
     - Made. The replica stack runs at four times IREF: XMRN 16 pair fingers, XMRT 8 tail fingers, XMRF 128 µm, in schematic and layout, so the tail carries three times its copy, still 12 × IREF. It costs 3 × IREF of supply current and 8.3 µm of cell width. Before the change, row pair_headroom_mc (3σ of 40 samples) was met (54.2 and 55.9 mV), because 40 samples spread less than 300, so the 300-sample miss was carried in ``signoff/pending`` until now. Study in ``doc/pair.md``, section Headroom under mismatch.
     - Row pair_headroom_mc, met at 59.1 mV at ss_bcs, −40 °C and 57.96 mV at ff_bcs, 125 °C (``signoff run`` before the commit). ``signoff sim signoff/notch.toml pair_op --samples 300`` on the extracted pair: least 59.1 mV (σ 3.0) at ss_bcs, −40 °C, 1.08 V and 58.2 mV (σ 0.74) at ff_bcs, 125 °C, 1.08 V. The same with ``--schematic``: 54.6 and 57.7 mV. The 300-sample runs are not part of CI.
   * - G1
     - A closed ring of Activ with no contact on it ties nothing, but a check that looks only for a closed Activ ring of the right type around each MOS diffusion would pass it.
     - medium
     - ``checks/rings.py`` counts an Activ polygon as a tap only when at least one contact lies on it. It does not count contacts beyond one, nor follow the ring's Metal1 to the supply.
     - Test test_closed_ring_without_contact_fails in ``tests/test_rings.py`` (case drawn by ``tests/cases/rings.py``), passing.
   * - G2
     - A gate on a tap ring, such as a poly line drawn across it, makes the ring's Activ count as a MOS diffusion.
     - low
     - None needed: the ring then no longer encloses anything, and the check fails rather than passes. The layouts here have no poly across a ring.
     - Reasoning only; no test case is drawn for it.
   * - M2
     - In a Monte Carlo run of ``pair_op`` each twin device of the bench draws a mismatch of its own, so the figures read on twins (the tail current itail_ua, gm, gm/ID and the Vdsat in each headroom) carry the twin's spread and not the cell device's. The node voltages and the supply current are the cell's own.
     - medium
     - Not made yet. The kit's MOS subcircuits take ``mm_ok=0``, which turns their mismatch off, so the twins could carry it and read nominal devices at the cell's node voltages. The headroom of XMRF that pair_headroom_mc holds is VDD − BIAS less the twin's Vdsat, and almost all of its spread is BIAS (correlation −0.999 over 300 samples, ``doc/pair.md``), so that row is hardly touched. ``tests/merge.test`` reads the tail through a probe of its own for that reason.
     - open: ``shrnotch:review:m2``. Found by reading the decks that ``signoff sim`` writes. No test holds it yet.
   * - W1
     - The first settling check took Newton's steps along the real axis from each least of \|det(I + M·D)\|. Near the section's resonance with open ports, where a passive pole lies close to the zero, it reported a mode growing at 3.5e9 /s at r = 0.5 (ss_wcs, 125 °C) that a search in the complex plane did not find.
     - high
     - The check counts the zeros right of the line Re s = −ln 10 / 50 ns by the winding of the determinant along it, against the pair off, with the passive network solved on that line. A zero too close to the line to follow counts as crossed.
     - Tests ``settle-just-inside``, ``settle-just-past`` and ``settle-far-past`` on two tanks whose decay is known in closed form.
   * - W2
     - The stopband absorption a rises with r up to the tanks' critical coupling to the line and falls above it, so a search that starts below the peak can keep a bit that it should drop. The narrow design peaks near r = 0.4 at tt, the wide one lower.
     - medium
     - The sizer calibrates on the falling part only and reports every code whose current lies off it. None does for either configuration.
     - Test ``whole-wide`` holds every search of the wide design on the falling part, and ``whole-narrow`` checks the same but is a listed miss for W3. Both configurations report "codes off the falling a: none" (``make size`` and the narrow sizing, run here before commit).
   * - W3
     - The narrow design's window does not close. At the given spiral of 0.8 nH its depth bound reached 0.94 at ff_wcs and 125 °C against an open-port bound of 1.07 to 1.11, and after the drift, the trim step and the mismatch the least margin was −4.8 % at both ends. The spiral search keeps no spiral for narrow. Its best, 160 µm inside, leaves −2.2 % at both ends (``sizer/ranking/narrow.txt``).
     - high
     - None yet. The narrow specification needs a deeper notch for its stopband, a higher Q0 or less drift, which is a change of its specification or of the architecture. No bound is eased.
     - Test ``whole-narrow`` on the search's best spiral, a listed miss (``shrnotch:sizer``).
   * - N1
     - On the block op bench the headroom row misses at the hot fast corners: 7.7 mV on the replica's tail copy XMRT and 29.6 mV on the tail XMT at ff_bcs, 125 °C and 1.08 V on the cells of the sizer's second part, and −3.7 mV and 17.3 mV on the cells of the spiral search, and under 50 mV at ff_wcs and fs at 125 °C too. The calibration sets code 1 or 2 at ff_bcs, a reference of 4.04 µA at 125 °C on the present cells against the 14.3 µA of pair_op's stand-in, and the replica puts VTN at the tail copy's Vgs, which at that current lies barely above the tail's Vdsat.
     - high
     - None yet. VTN needs a fixed step above the tail copy's Vgs, for instance the replica's diode at a higher current density than the pair. The pair cell's bias devices are hand-drawn, so the fix goes through the sizer and the pair cell with its layout. No limit is eased.
     - Row headroom on the schematic (``signoff sim signoff/notch.toml op --schematic``, ``doc/notch.md``), missed and listed as ``notch:spec:headroom/schematic`` and ``shrnotch:review:n1``.
   * - N2
     - The spiral model's series resistance R1 was written with ``temper`` in its value, so ngspice made it a B source, which ``.noise`` leaves noiseless. The notch without its pairs read a noise figure of 0.04 dB at 7 GHz against 1.01 dB of available-gain loss, and the block's noise figure at tt read 1.10 dB in place of 2.35 dB. No other analysis is touched.
     - medium
     - R1 is a plain resistor at its 27 °C value with tc1 and tc2 fitted through the values at −40, 27 and 125 °C, so it is exact at the three temperatures that the rows use (about 1e-5 off at 85 °C). Its impedance at 7 and 8 GHz equals the former model's to 1e-11 at all three.
     - Test ``nf-passive-block-is-its-gain-loss`` (noise figure within 0.05 dB of 1/GA at 7 and 9.4 GHz; 1.010 against 1.010 dB and 10.53 against 10.54 dB); ``tests/inductor2.test`` holds the model against the sizer's spiral as before.
   * - N3
     - The kick's envelope was the magnitude of each tank's differential voltage, so a static difference between the tank's nodes read as ringing that never decays. In the Monte Carlo runs of kick_mc in CI run ciE (commit 5c0c9c9), every sample read 3.8e-4 to 0.044 against 3.8e-8 to 8.0e-8 for the nominal runs, and those of kick_open_mc 1.4e-4 to 0.016. The worst, sample 9 at tt, 125 °C and 1.32 V, had 22 µV of static difference on tank B under a peak of 0.48 mV. A larger offset at another crossing would have failed the row with a tank that settles.
     - medium
     - ``benches/envelope.ctl`` takes off the mean difference over the nanosecond before the kick. The same sample then reads 7.0e-8, as the nominal runs do.
     - Test ``envelope-static-offset`` (a static offset of a tenth of the peak, which read 0.13 in place of 0.03 before the fix); the rows kick_mc and kick_open_mc in the CI run after the fix.
   * - N4
     - The stretch row p1db misses at every corner on the schematic, −17.6 to −25.6 dBm against −15 dBm. A tone at fc is rectified by the pairs and lifts each tank's common mode, by 45 mV at tt and −15 dBm, which moves their operating point. The null at fc is deep and narrow, about 0.5 dB a MHz at tt, so a shift of the tanks' frequency by 2 MHz raises |Sdd21| by 1 dB. No run has yet separated the common-mode shift from the pairs' other large-signal effects. At −15 dBm the large-signal headroom falls to −12.3 mV at ff_wcs, 125 °C and 1.32 V, where the PMOS pair of tank A leaves saturation at the crest of the swing. The NMOS pair keeps 514 mV there.
     - low (stretch row)
     - None yet. A common-mode hold on the tanks, or a shallower, wider null, would trade against the binding rows, so it waits for the sizer to count the common-mode shift. No limit is eased.
     - Stretch row p1db (``signoff sim signoff/notch.toml noise p1db --schematic``, ``doc/notch.md``), listed as ``shrnotch:stretch:p1db``.
   * - N5
     - The bench of the two-spiral test cell, ``spiral_pair_ac``, ran its operating point on a passive cell whose tank nodes have no DC path to ground. ngspice found the matrix singular at node b_n, gmin and source stepping failed, and it fell back to a transient run at every corner, which signoff noted in CI run ciJ (commit abf5a65). The AC figures do not depend on that operating point, but a fallback can hide a node that really floats.
     - low
     - The bench puts 1 GΩ from A_N and from B_N to ground. The operating point then converges directly, and the split and its prediction read as before to the printed five digits at every corner (121.28 against 121.23 MHz at tt).
     - ``signoff sim signoff/notch.toml spiral_pair_ac`` on the extracted cell, run here before commit, with no singular matrix in its logs; CI runs ciL (commit bff47ff) and ciN (commit 35f1a49) after the fix, which print no fallback note.
   * - N6
     - ``doc/notch.md`` gave the noise figure as the standard one, but ``nf.ctl`` takes the source's noise at the run's temperature, 0.7 to 0.8 dB under it at 125 °C.
     - low
     - The document says so.
     - ``doc/notch.md``, Noise and P1dB.
   * - P1
     - The search's tie rule read two margins 0.1 % apart, 20.0 and 20.1 %, as unequal, since 0.201 − 0.2 is 0.0010000000000000009 in floating point, so the larger margin won where the lower supply current should have.
     - low
     - A tie now holds up to 0.1 % and 1e-12 more.
     - Tests ``rank-tie-lower-current`` and ``rank-just-past-tie`` (0.11 % apart do not tie), each with the two rows in both orders.
   * - P2
     - The tank screen took NaN as a number, since Tcl's ``string is double`` accepts it, and a NaN compares false with every bound, so a garbled figure passed the screen.
     - low
     - The screen asks each figure to be a number and at least 0, which NaN is not.
     - Test ``screen-garbled``.
   * - P3
     - When the current for a given r moved from bisection to false position, its first evaluation was at the bracket's low end, 0.1 µA a side. At 125 °C the device tables end above that current a finger, and the sizer stopped at tt, 125 °C.
     - medium
     - The search bisects until both ends of its bracket have been evaluated and only then takes false position, so the low end is never evaluated.
     - The wide sizing, ``tests/window.test`` whole-wide, and the search, which sized every kept candidate at all 21 corners and temperatures.
   * - P4
     - ``benches/proof/critical.sp`` checks that the kick's envelope grows at ten times the design current. With the pair of 20 NMOS fingers it grew to about 1 V before the first window and then sagged a little (1.057, 1.021 and 1.018 V in the three windows), so the bench read decay and stopped, and ``proof-wide`` and ``proof-narrow`` failed.
     - medium
     - An envelope above 0.1 V in the first window counts as grown, some thirty times what the kick alone leaves there (3 mV at the design current).
     - Tests ``proof-wide`` and ``proof-narrow`` (``tests/proof.test``).
   * - P5
     - Spirals of 80 to 90 µm need so small a current a finger at ff and 125 °C that the PMOS falls below the device tables, and their window stops there, so the search does not rank them.
     - low
     - None. The kept spirals lose margin as they shrink, from +37.2 % at 145 µm to +12.8 % at 95 µm, and the small ones need the most supply current, so they would rank last. Extending the tables downwards is the fix if a specification ever needs them.
     - ``sizer/ranking/wide.txt`` lists them with the message (``shrnotch:sizer``).
   * - P6
     - The chosen spiral's pair has 20 NMOS fingers in place of 24, so the replica diode XMRN of 16 fingers at 4 × IREF no longer ran at the pair's current density (0.25 against 0.3 IREF a finger). In weak inversion that puts VTN about 9 mV under its target, off a headroom row that already misses (N1).
     - medium
     - XMRN has 14 fingers, 0.286 IREF a finger, about 2 mV off, drawn as two halves of seven. The replica current stays 4 × IREF.
     - Row headroom on the schematic and the pair's own rows in ``signoff run``; LVS of the pair (``tests/notch.test`` holds the pair's fingers, Ck and Rb to the sizer).
   * - P7
     - The sizer counts 18.5 fF of wiring across each tank, the extracted wiring of the pair of 24 NMOS fingers. The redrawn pair of 20 gives about 16.1 fF (3.7 fF between the tank nets and half of 24.7 fF to the other nets), so the sized Ct is about 1.2 fF a MIM low for the drawn pair.
     - low
     - None yet. The extracted tank also resonates 4.4 % below the sizer's tank at tt with the pair off (7.93 against 8.30 GHz), which is larger and not explained. Both belong to the fc centring of the notch layout (build order 7), and the sizer is to be run again then.
     - ``shrnotch:sizer``; ``doc/tank.md`` and ``doc/pair.md``.
   * - L1
     - In ``spiral_pair`` the Metal5 bottom plates of the two Ct of each spiral, 11.2 µm wide and facing each other over 11.2 µm, were 0.5 µm apart, under the 0.6 µm of rule M5.f. The kit's KLayout deck, which signoff's drc runs, gave no M5.f error on that layout (its full rule set run here by ``run_drc.py`` without density), so signoff passed it.
     - medium
     - The plates are drawn 0.6 µm apart; the cell's size is unchanged. ``checks/wide_space.py`` checks M1.f and M2.f to M5.f on the pair, tank and two-spiral layouts (``make check-wide``, in ``make check``). On the layouts before the fix it found only the two places between the plates of spiral_pair; the tank's plates are 8.87 µm wide. The deck gave no M5.e error either on a probe case of two Metal5 lines 0.5 µm wide and 0.22 µm apart over 2 µm, where M5.e asks for 0.24 µm; the check does not cover M1.e to M5.e, and the case is not committed.
     - ``make check-wide`` on the built layouts, passing; ``tests/test_wide_space.py`` on the cases of ``tests/cases/wide_space.py``; fault ``ct_plates_close`` in ``signoff/notch.toml``, which draws the plates 0.5 µm apart again and needs ``make check-wide`` to print M5.f.
