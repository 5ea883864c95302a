Design review findings
======================

This table is the project's record of the review findings and of how each one is covered.
DR1 to DR20 are the findings of *Design review of the notch architecture* under the same IDs, and R1 to R4 are the four cases of *Cases from a second review of the plan*.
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
     - open: not built yet (``notch:spec:one_band``, ``shrnotch:sizer``)
   * - DR2
     - Tank B with A's Ct and no Cc resonates near 10.5 GHz, where its loss is only 0.66 to 0.76 of the loss at 8 GHz. At r = 0.81 its net conductance is −0.08 mS, so it oscillates and Sdd21 reaches +6.4 dB at 10.54 GHz.
     - high
     - The two-tap topology loads both tanks alike. The sizer bounds r by the tank loss at every frequency where a resonance can form.
     - open: not built yet (``shrnotch:sizer``, ``notch:spec:kick``)
   * - DR3
     - An open-loop constant-gm bias cannot hold r. The resistor corner alone spreads r by 1.48 and the top metal adds 1.23 and 0.86, against a window of about 1.41. Set at the window top for ff_bcs, ss_wcs falls to r = 0.637, below the depth bound.
     - high
     - A 5-bit reference-current trim is set once per part at 27 °C and 1.2 V to a ring-down time constant. The constant-gm reference then only has to hold temperature and supply.
     - open: not built yet (``shrnotch:cell:bias``, ``notch:spec:cal_ok``)
   * - DR4
     - The spiral model used only the typical metal sheet. Low metal takes r to 0.996 with an envelope of 0.69 at 50 ns, and high metal gives an enhanced Q of 28 where depth fails, yet no run covered either.
     - high
     - The corners carry rsh_tm1 and rsh_tm2, low with bcs and high with wcs, and the model uses them. Q0 is computed from the metal (about 10 at 27 °C for a 6 µm trace) instead of being assumed to be 15.
     - open: not built yet (``shrnotch:cell:tank``)
   * - DR5
     - With the ports open, tank A resonates near 10 to 11 GHz, where its loss is 0.71 to 0.79 of that at fc. At r = 0.7 its net conductance there is −0.10 mS and it oscillates. The next release drives the notch from an LNA output.
     - high
     - The window carries an open-port bound. A project row runs the kick with 10 kohm on every port terminal at the high-r crossings.
     - open: not built yet (``notch:spec:kick_open``)
   * - DR6
     - The kick Monte Carlo ran only at tt, although r is highest at ss_bcs and ff_bcs at −40 °C. With a σ of 2 to 3 % in r, the worst of 40 samples there sits near r = 0.99 with an envelope of 0.43. The depth floor had the same gap.
     - medium
     - Project rows with 40 mismatch samples at the worst crossings. After DR16 and DR18 these are the open-port kick at the smallest open-port margin and the depth at the smallest depth margin.
     - open: not built yet (``notch:spec:kick_open_mc``, ``notch:spec:s21_fc_mc_low``)
   * - DR7
     - The constant-gm reference raises the current when hot, so at 125 °C Vdsat reaches 0.27 to 0.34 V. The stack Vsg(p) + Vds(n) + Vds(tail) then needs 1.22 to 1.36 V from a 1.08 V supply.
     - high
     - There is no separate tail. The pair's NMOS sources sit on VSS, and the pair is biased through Rb from a replica half-circuit whose NMOS is the mirror master. The NMOS is sized for an inversion coefficient of at most 1 at 125 °C.
     - Rows pair_headroom and pair_ic on the extracted pair. pair_headroom holds the smallest Vds − Vdsat of every pair, replica and comparator device at 50 mV or more at every corner, at −40, 27 and 125 °C and 1.08 to 1.32 V. pair_ic holds the inversion coefficient of the pair NMOS at 1 or less at 125 °C. The block row headroom is open: not built yet (``notch:spec:headroom``).
   * - DR8
     - Supply current goes as 1/(µR²), so at bcs and 125 °C it rises to 3 to 4 times the typical 1.5 mA, up to about 6 mA.
     - medium
     - The sizer reports the worst-corner current, the trim lowers the code where the resistor is low, and tt is held at 1.3 mA or less.
     - open: not built yet (``notch:spec:idd``)
   * - DR9
     - MIM moves fc by +5.4 % at bcs and −4.7 % at wcs, so a centring of ±1 % was wrong on the high side. With tt at 8.07 GHz, ff_bcs reaches 8.62 GHz.
     - medium
     - tt is centred between 7.87 and 8.05 GHz, with a target of 7.96 GHz.
     - open: not built yet (``notch:spec:fc``)
   * - DR10
     - CI did not close on 2 cores. The plan's table summed to 51 minutes, faults take about 20 minutes instead of 12 because four of five patches remake the layout, and the start-up bench adds 4 to 25 minutes.
     - high
     - One kick run is measured first and the budget is built from it. The layout is built per cell, the start-up bench runs on the bias cell alone outside CI, and a 5 ps kick step is used only after it agrees with 2 ps.
     - The CI time stated in each issue's closing note. The budget table ``doc/ci_budget.md`` is open: not built yet (``shrnotch:budget:ci``).
   * - DR11
     - The PCell's d is the inner diameter, but the plan sized in outer diameter. Passing 160 µm as d draws 188 µm outside and 1.57 nH instead of 1.24 nH, which puts fc at 7.13 GHz while LVS and every bench still agree. The PCell's lEstim is a fixed 33.3 pH.
     - medium
     - d is the inner diameter, converted once in the sizer. The model's L is checked against a Greenhouse segment sum at one geometry within 10 %, and a KLayout script compares the drawn spiral with the sizer's geometry.
     - open: not built yet (``shrnotch:check:spiral``, ``shrnotch:sizer``)
   * - DR12
     - Lead and wiring inductance was not extracted. The PCell's leads add about 0.019 nH and the routing to Ct, the pair and Cp about 0.03 nH, together +4 % in L and −2 % in fc, which moves ss_wcs to 7.33 GHz.
     - medium
     - ``make pex`` adds series inductors from the drawn lengths, and the sizer uses the same values.
     - open: not built yet (``shrnotch:pex``, ``notch:spec:fc``)
   * - DR13
     - fc was read in the sub-band with the deepest point, so a split stopband passed. One case gave fc = 8.18 GHz and −21.8 dB while Sdd21 was −7.6 dB at 8.00 GHz.
     - high
     - fc is the geometric mean of the lowest and highest −10 dB crossings. The bench prints the number of −10 dB bands and the worst Sdd21 in the stopband, a project row requires one band, and a measurement test with two sub-bands must fail.
     - open: not built yet (``notch:spec:one_band``, ``shrnotch:sizer``)
   * - DR14
     - With fc read at 10.5 GHz, 1.15·fc lies at 12.1 GHz, beyond the end of a 5 to 12 GHz sweep, so the bench extrapolated.
     - medium
     - The sweep runs from 4 to 14 GHz, and a bench fails when 0.7·fc or 1.3·fc lies outside it.
     - open: not built yet (``notch:spec:fc``, ``shrnotch:sizer``)
   * - DR15
     - An honest design may miss two of the named faults. With Cp removed the two-tank notch can stay deep, and the per-part calibration trims doubled NMOS fingers partly away.
     - medium
     - None to the design. The sizer predicts both outcomes, the fault entries stay, and a miss is listed as pending with its figures.
     - open: not built yet (``shrnotch:fault:cp_open``, ``shrnotch:fault:nmos_fingers_doubled``, ``shrnotch:fault:nmos_fingers_doubled_open``)
   * - DR16
     - Two kick transients per run and the added Monte Carlo rows do not fit CI. About 570 kick-length runs per landing come to about 14 million steps, which is about 2 hours on two cores at an estimated 1 ms per step on the extracted netlist.
     - high
     - kick and kick_open are separate benches, the hot-and-cold kick Monte Carlo row is dropped, and ``make pex`` merges parallel fingers. The budget keeps runs, steps and measured time per step, planned at 45 minutes.
     - open: not built yet (``shrnotch:budget:ci``)
   * - DR17
     - The terminated ring-down has two modes (τ of 0.39 and 0.53 ns at r = 0.62) and depends only weakly on r. Depth and the open-port bound hold at every corner only for τcal between 0.61 and 0.77 ns, and matching the wrong mode lands r at 0.91 or 0.37.
     - high
     - Sizer and benches use one decay figure, the slowest mode over a fixed window. τcal comes from a transistor-level search on the extracted tt netlist, and the proof holds the sizer's τcal within 3 % of it.
     - open: not built yet (``notch:spec:cal_ok``, ``shrnotch:sizer``)
   * - DR18
     - Calibration holds the residual conductance, not r. With a tt target of r = 0.62, r after calibration is 0.47 at bcs and 0.74 at wcs. Q0 falls by 1.22 from 27 to 125 °C, so at ss_wcs and 125 °C the depth is −14.7 dB and the locked s21_fc row fails.
     - high
     - The reference holds the residual conductance, so r rises by about 5 % when hot, and the target comes from the worst margin per crossing. s21_fc_mc_low runs at the crossing with the smallest depth margin, and kick_open and its Monte Carlo row at the crossing with the smallest open-port margin.
     - open: not built yet (``notch:spec:s21_fc_mc_low``, ``notch:spec:kick_open``, ``notch:spec:kick_open_mc``)
   * - DR19
     - Without a tail, a −15 dBm interferer at r = 0.75 puts 0.13 V on the NMOS gates and raises the pair's average current by about 2.2 times. At ss, 125 °C and 1.08 V the NMOS enters triode at the trough while the DC headroom row still reads 210 mV, and r of tank A rises by 12 to 30 %.
     - medium
     - A slow loop holds the tank common mode at the replica's drain through the NMOS gate bias. The p1db bench prints the large-signal headroom and the common-mode shift at −15 dBm. R3 questions whether this loop holds the current.
     - open: not built yet (``shrnotch:bench:p1db``), and R3
   * - DR20
     - The bench interpolated the decay rate between two codes and rounded, which lands up to 2 codes high (+3 to +8 % in r) toward the open-port bound. A code outside 0 to 31 was undefined.
     - medium
     - The bench runs the part's own 5-step successive approximation and prints the code and cal_ok, and a project row holds cal_ok at 1. The trim range is sized from the conductance that the calibration needs.
     - open: not built yet (``notch:spec:cal_ok``, ``notch:spec:cal_ok_kick``)
   * - R1
     - The trim is set from the ring-down of v(TA_P) − v(TA_N), but the tank nets are not pins and there is no on-chip detector, so a packaged part with an unknown QTRIM code cannot be calibrated. Read at OUT, the direct path and the other mode weights change the fitted τ, and without the trim r spreads by 1.6 to 2.3 against a window of 1.4 to 1.8.
     - high
     - The calibration must be defined on a quantity that can be measured at IN and OUT, with its target derived in the sizer and used unchanged in every bench. The architecture still reads the tank nets, so it needs a revision before the bias and calibration are built.
     - open: not built yet (``shrnotch:review:r1``)
   * - R2
     - The crossed Cp of about 2 fF against about 0.27 pF of tank capacitance couples the tanks by at most 0.7 %. Two 160 µm spirals 50 µm apart already couple magnetically by about 1 %, with a sign fixed by the mirrored layout that may oppose Cp, and the section spirals couple into the tanks too. Neither the sizer nor the extracted netlist contains this coupling.
     - high
     - The signed mutual inductances of all four drawn spirals are computed from the segment sum and used in the sizer and in the extracted netlist of every row.
     - open: not built yet (``shrnotch:review:r2``)
   * - R3
     - A tone with 0.13 V on each tank node raises the PMOS average current as much as the NMOS current, by about 2.2 times at an inversion coefficient of 1, so the tank's DC level hardly moves. Holding that level at the replica's drain fixes the quiescent Vsg but not the current, and r still rises with the interferer.
     - high
     - Holds, and is worse than stated. With 0.13 V held on each node the NMOS and PMOS average currents both rise by 1.76 times at tt and 1.45 times at ss_wcs while the common mode moves up by 12 and 9 mV (schematic runs). The pair's negative conductance grows with swing, so a current tone of the same size latches it into a free-running oscillation of about 0.5 V per node that stays after the tone is removed. On the extracted pair it latched at tt and decayed at ss_wcs. The fix must hold the pair's average current or large-signal gain (sensed pair current or a PMOS tail, regulated against the replica), which changes the Tank and pair section and waits for the tank's loop.
     - row pair_release, unmet and listed (``notch:spec:pair_release``), study in ``doc/pair_tone.md``
   * - R4
     - No gating bench would show the tank common-mode loop oscillating, for example at 5 MHz in one corner. The op and AC benches linearise about the DC solution, the kick bench reads only the differential voltage and ends at 57 ns, and bias_startup runs the bias cell alone with the loop open.
     - medium
     - For the pair's replica loop, which exists now, rows pair_settle_ramp and pair_settle_step hold the supply current settled to 1 % peak to peak 1.5 µs after a 10 ns supply ramp and after a 50 mV supply step, at every corner, at −40, 27 and 125 °C and 1.08 to 1.32 V. The tank common-mode loop and the bias cell need a whole-block start-up bench with the calibrated code and a binding row.
     - Rows pair_settle_ramp and pair_settle_step for the replica loop. The whole-block bench is open: not built yet (``shrnotch:review:r4``).
