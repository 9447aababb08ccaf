# Design failures

Each failure met while designing LASVOR, with its cause and its fix. Figures are from the
schematic (ngspice 45, the kit's typical models unless a corner is named), from exploration
runs in scratch copies of the leaves unless a bench is named.

## F1. A pfet_01v8 mirror left the gate line too low for MN5 at ss, -20 C, 1.62 V
- Seen: a unit sweep of pfet_01v8 (W 1 to 4, L 4 to 8) at 0.25 uA gave |VGS| of 1.07 to 1.27 V
  at -20 C, so PG = VDD - |VGS(MP1)| would sit near 0.35 V at 1.62 V, below MN5's gate at
  about 0.9 V: MN5 (drain on PG) would leave saturation and the follower loop L1 lose its gain.
- Cause: the kit's pfet_01v8 threshold is near 1 V at these currents.
- Fix: the mirror (MP1, MPa, MPb, MPc, MP4) is pfet_01v8_lvt, |VGS| 0.66 to 0.81 V: PG sits at
  0.85 V at ss_cold (make sim CORNER=ss TEMP=-20 VDD=1.62). A change from the plan, in the README.

## F2. With a W 2 L 8 unit finger the zero-TC VREF sat at the top of the window
- Seen: the core with MN4/MN4b/MN6 from a nfet_01v8 W 2 L 8 finger reached zero TC only near
  VREF = 0.86 V (the vref_typical window is 0.74 to 0.86 V); W 4 L 16 gave 0.89 V.
- Cause: the intercept of the saturation law of the kit's nfet_01v8 moves with W and L (DR9),
  more than the 30 mV of the kit notes at these sizes.
- Fix: the unit finger is nfet_01v8 W 1 L 4: zero TC at code 4 with VREF = 0.843 V (vref bench, tt).

## F3. An injection branch of a quarter of the plan's size latched the core high
- Seen: with MPc at 6 units against MP1's 8 (an exploration parameter left from an earlier
  sizing), the ramp settled with A at 1.45 V, VREF at 1.33 V and E2 4.5 mV above E3: MN5 at full
  drive and the PTAT balance never reached.
- Cause: with MPc carrying well under 75% of I4, MN5 must carry the rest, and the self-bias
  path VREF -> MN4 -> I4 -> MP4 outweighs the D3 path that should restore E2 = E3 (DR1).
- Fix: MPc = 3 x MP1 (24 units against 8), so it carries 75% of I4 as the plan asks.

## F4. The kit's pfet_01v8 W 0.42 L 20 fails BSIM's parameter check at ss
- Seen: `Fatal: Pclm = -0.00102 is not positive` for the start-up's pull-up at the ss corner.
- Cause: that bin's ss parameters give a negative Pclm.
- Fix: the pull-up is three pfet_01v8 W 0.42 L 16 in series (checked at ss, tt and ff).

## F5. A W 0.5 L 8 mirror unit drifted Ia/Ib with VDD at ss, -20 C
- Seen: line regulation -2.94 mV/V at ss, -20 C (1.62 to 1.98 V) and -2.14 mV/V at tt, -20 C,
  with m drifting only 0.13%: Ia/Ib moved, since MPa's drain (A, 0.96 V) and MPb's (G, 1.26 V)
  sit 0.3 V apart at the cold end and the short mirror's gds differs between them.
- Cause: L 8 gives too little output resistance; A cannot follow G over temperature because
  MN5's VGS is nearly flat while G falls about 2.7 mV/K.
- Fix: mirror unit W 1 L 16 (same W/L, a quarter of the gds): -0.63 mV/V at tt, -20 C
  (line bench, with the sizes before F7; 1.32 mV/V with F7's, within the limit of 4). The
  remaining drift between A and G at the cold end is F9.

## F6. Output noise at 1 kHz above the stretch row
- Seen: 1.88 uV/rtHz at 1 kHz (noise bench, tt; stretch limit 1 uV/rtHz): MN6 gives 60% of the
  power, MN1/MN2 and Q2/Q3 13% each, MN4/MN4b 8%, MPa/MPb 4%.
- Cause: MN6 is one W 1 L 4 finger (4 um2): its flicker noise reaches VREF directly.
- Fix: see F11 (attempt 1) and F17 (attempts 2 and 3; the row is met).

## F7. L2 read no phase margin and L3 a positive remainder at the plan's breaks
Stability bench (benches/stability.sp, Tian's probe, the other loops closed), all three corners.
- Attempt 1 (MP1 8 units, MPc 24 = 75% of I4, MN5 W 0.42 L 12): L1 98 to 107 deg; L2's |T|
  stays below 1 (-6.2 dB at 1 Hz at tt), so no phase margin; L3 reads T(1 Hz) = -1.7, a
  positive remainder. In units of I5, L2 returns MPc's share (3, negative) less the self-bias
  path through MP4, VREF and MN4 (about 2.5, positive).
- Attempt 2 (MP1 4, MPc 28 = 87.5% of I4, MN5 unchanged): L2 128.7 deg at tt; L3 still
  positive. But MN5 at half the current put A 50 mV lower, MN1's VDS at the cold end shrank,
  and the best TC code moved to 6 with 42 ppm/C and VREF 0.874 V (outside vref_typical): not kept.
- Attempt 3 (MP1 4, MPc 28, MN5 as two W 0.42 L 10 in series, L 20 in all, for A's level):
  L2 124 to 126 deg at every corner, TC back to 20.8 ppm/C at code 4 (tt), VREF 0.852 V; kept.
  L3 unchanged: T(1 Hz) = -1.7 at every corner.
- Cause (L3): the plan's break (D3, between the joined feeders and lasvor_ptat's d3) cuts L1
  and L3 but leaves the self-bias path D3 -> Q3 -> E3 -> G -> MN1 -> A -> MN5 -> PG -> MP4 ->
  VREF -> MN4's gate -> D3 closed: positive whatever the sizes, with A's gain in it. A reading
  with MN4's gate held at AC ground (attempt 1's sizes, a scratch copy of lasvor_ptat, not in the project) gave
  L3 +24.8 dB at DC, a negative loop.
- Fix: the break moved to Q3's base (DR11; LASVOR architecture, section 4): lasvor_ptat's pin
  b3, joined to D3 in lasvor_core, so every path into D3 lies on one side. L3 then reads +24 dB
  at DC and 68.6 deg at tt, 67.4 to 69.8 deg at the three corners (stability bench, schematic).

## F8. The kit's nfet_01v8 W 0.42 L 20 also fails BSIM's parameter check at ss
- Seen: `Fatal: Pclm = -0.00432 is not positive` for MN5 at W 0.42 L 20 in `make sim CORNER=ss`
  (signoff's own runs set ng_nomodcheck and did not show it).
- Cause: as F4, that bin's ss parameters at L 20.
- Fix: MN5 was two W 0.42 L 10 devices in series (MN5A, MN5B), one L 20 device electrically.
  F9 replaced it by W 1 L 2 over the level shifter MN5L.

## F9. Ia/Ib drifted with VDD at the cold end: local slope 7.9 to 14 mV/V at 1.62 V
- Seen: line bench at -20 C: 1.36 mV/V between the ends at ss but 7.9 mV/V of local slope at
  1.62 V; 2.87 and 14 mV/V at the fs crossing (DR14, DR18). A sat 0.31 V under G (0.95 against
  1.26 V at ss, -20 C, 1.62 V), so MPb had 0.36 V across it and 2.6 times MPa's output
  conductance; A's level, set by MN5's VGS, was nearly flat in temperature while G fell about
  2.9 mV/K.
- Cause: A = D3 + VGS(MN5) and G = D3 + VEB(Q3) + VGS(MN2) differ in level and in slope.
- Attempt 1: a diode of nfet_01v8_lvt (W 1 L 4, W 0.42 L 4 or L 8, W 10 or 20 L 0.5) under the
  L 20 MN5: A rose 0.2 to 0.6 V above G, MPa left saturation, local slope 11 to 340 mV/V.
- Attempt 2: the same with MN5 in nfet_01v8_lvt: A 0.06 to 0.18 V above G, 5 to 18 mV/V.
- Fix (attempt 3): MN5 is nfet_01v8 W 1 L 2 over MN5L, a diode of nfet_01v8_lvt W 20 L 0.5
  (four fingers). Both fall about 1.5 mV/K, so A follows G within 0.11 V over -20 to 85 C at
  every corner and crossing: line 0.41 to 1.04 mV/V, largest local slope at most 1.96 mV/V
  (fs_hot), Ia/Ib drifting at most 0.09% (line bench; `signoff run signoff/lasvor.toml` and
  `signoff run signoff/lasvor_crossings.toml`, schematic). L3's DC return ratio stays 17 to
  29 dB, under the 35 dB of its valid break.

## F10. With A on G's level the zero-TC point left the trim range
- Seen: after F9 the best code moved to 0 with 45.5 ppm/C and VREF 0.810 V at tt (tc bench):
  the slope grew by about 6 LSB.
- Cause: MN1's drain (A) now sits at MN2's (G), so the pair's DIBL offset, which the old 0.3 V
  gap made and which moves VREF about four times over, is gone, and with it part of the slope.
- Fix: m re-centred together with F11 (MP4 32 fixed units, code 4 = 36 units).

## F11. One attempt at the noise stretch row (DR16)
- Seen: 1.95 uV/rtHz at 1 kHz at tt after F9, MN6 58% of the power (noise bench).
- Attempt: MN6, MN4 and MN4b built of two-high stacks of the W 1 L 4 unit finger (the W/L of
  one finger with four times its gate area; MN4 and MN4b stacked the same way, so the
  threshold tracking of DR3 holds): 1.26 uV/rtHz at tt, 1.26 to 1.27 at the three corners,
  at 2.95 uA (within the 6 uA budget). The stacks raised the slope, so MP4 went from 43 to 32
  fixed units, which put VREF at 0.773 V at tt (87 mV inside vref_typical's ceiling, DR15) and
  the supply current at 2.95 uA.
- Cause of the rest: Q2/Q3 (28%), MN6 (32%), MN1/MN2 (21%), MPa/MPb (9%) (noise bench's
  per-device shares, tt).
- Status: kept until F17; the stretch row (1 uV/rtHz) stayed missed.

## F12. VREF peaked 72% above its final value on a 10 us ramp
- Seen: startup bench, tt, -20 C, 10 us ramp: VREF 1.33 V against 0.774 V (72%), 78% at code 0;
  PG 0.89 V below its final level at release (DR12).
- Cause: the injector MNI (W 0.42 L 2, gate driven to VDD) pulled PG far down; the charge that
  restores PG through the diode MP1 reaches VREF multiplied by MP4/MP1 (about 9).
- Attempt 1: MNI as a mirror of a diode MND fed by the VREF-gated pull-up (1:4 to 1:1): no
  peak, but 44 to 118 us: at ss_cold the weak current slews PG and its 3.6 pF slowly.
- Attempt 2: plus MPJ, one mirror unit on PG feeding X, so that the injection grows with the
  core by ratio: a six-high pull-up gave 55 us at ss_cold; a three-high one with a long sense
  device gave 28 to 33 us but peaks to 14.7% at ff_hot.
- Attempt 3: the pull-up fed from PG, so that it dies as the mirror conducts: ss_cold never
  started (startup_us = 9999).
- Fix: four-high pull-up, MND W 0.5 L 4 to MNI W 1.26 L 4 (2.5:1), one MPJ unit, sense device
  W 0.42 L 10: peaks at most 8.5% at the three corners and 8.9% at the crossings, release
  margin at code 0, ss_cold, 69 mV or more (DR5 asks 50), start-up at most 46.7 us at the
  corners and 60.5 us at sf_cold (`signoff run` on lasvor.toml and lasvor_crossings.toml,
  schematic).
- Open: the plan's design target of 40 us is missed at ss_cold and sf_cold (the row's limit is
  100 us); on the extraction 51.4 us at ss_cold and 66.6 us at sf_cold, peaks at most 7.8% at
  the corners and 8.3% at the crossings. At 85 C the sense device releases 100 mV or more below the final VREF, and the core
  climbs the rest alone in about 20 us; a trip that drifts less with temperature would shorten
  it.

## F13. The model's closed form missed the extracted VREF by 16.5 mV
- Seen: model bench, extracted, nominal code: the closed form of LASVOR architecture, section 1
  (square laws, one threshold, r = 2 from the finger counts) was 16.5 mV off at tt, 16.3 at
  ss_cold and 16.6 at ff_hot (row model_agreement: at most 2 mV). With MN6's exponent left free
  (a prototype on the tt data) it was 32 to 39 mV off.
- Cause: MN4 in deep triode and MN6 in saturation do not share one threshold line: MN4's
  low-VDS intercept sits about 16 mV above MN6's saturation-law intercept (0.783 against
  0.767 V at tt), the effective r is 2.23 rather than 2, and MN6's law has an exponent of
  about 2.16 (kit notes: the intercept of a device's saturation law sits above the low-VDS
  extrapolation).
- Fix: two laws, each fitted on the kit device as drawn at its own bias (MN4 in triode at the
  core's VD, MN6 saturated at its own current), each with its own threshold line VTH0 - kT and
  mobility term; VREF solves m I4 = I6: 1.02 / 0.98 / 1.02 mV at tt / ss_cold / ff_hot (model
  bench, extracted), but with the wrong curvature (F14). The bench still prints the closed
  form's error (closed_form_err_mv).

## F14. The model's VREF(T) had the wrong curvature
- Seen: model bench, extracted, tt, 1.8 V: the model's VREF(T) was a cap 0.45 mV deep, the
  top cell's a cup 1.1 mV deep, so the 1 mV error of F13 was the whole curvature; the model's
  box TC read 5.7 / 8.0 / 9.7 ppm/C against the top cell's 13.6 / 17.1 / 17.5 at tt / ss_cold /
  ff_hot, and the mismatch record's trimmed TC had a median of 9.9 ppm/C against tc_mc's 16.3
  (30 seeds, extracted).
- Cause: the kit's threshold is not a line in T, and the triode and saturation currents curve
  apart; straight threshold lines and a power-law mobility missed both. VD and m from the core
  already carried the right curvature (VREF solved on the replicas' own sweeps, with no law,
  tracks the top cell's TC within 0.1 ppm/C).
- Attempts: per-temperature fits with the plain triode law (0.28 mV, but TC up to 3.5 ppm/C
  off); narrower fit windows (0.8 to 0.9 mV off when m moves by 10%, the range of trim and
  mismatch); one exponent for all temperatures (0.33 mV, TC 2 ppm/C off); wider windows
  (0.66 mV); a curvature term in the denominator (a pole in the law).
- Fix: MN6's law b6/2 (V - VTH6)^alpha6 and MN4's b4 (V - VTH4 - VD/2) VD [1 + c4 (V - VTH4)],
  each parameter fitted at every temperature of the sweep on the replicas at their own bias and
  held as tables; the printed threshold lines are a fit of the tables. 0.167 / 0.163 /
  0.173 mV, box TC 13.52 / 17.10 / 17.44 ppm/C against 13.59 / 17.12 / 17.54 (model bench,
  extracted); the record's trimmed TC median 17.1 ppm/C, 99th percentile 21.6 (make model).

## F15. The ripple record first read 21.7 dB at the clock, from its own drift removal
- Seen: `make ripple`, tt, extracted: rejection at 1 MHz 21.7 dB against the AC check's 37.8 dB
  in the same deck; on a flat rail the analysis still found a 123 nV "tone" at 1 MHz.
- Cause: a straight line through the period means left the curvature of LASVOR's settling tail
  in the window, and it leaked into every harmonic, falling as 1/k.
- Fix: the drift is a degree-6 polynomial through the period means (ripple/analysis.py), which
  leaves the flat-rail tones under 1 nV (tests/test_ripple.py); the record then reads 39.1 dB at
  1 MHz, within 1.3 dB of the AC check.

## F16. At reltol 1e-3 the transistor-level aggressor left its sequence
- Seen: `make ripple` at reltol 1e-3: the routed LFSR on transistors left the RTL's sequence
  after 33 cycles; the aggressor's current read 24% low and the rail's odd harmonics about three
  times too small.
- Cause: the time steps that reltol 1e-3 allows are too coarse for the flops' edges; which
  flop erred first was not traced.
- Fix: reltol 1e-4 by default, and every run checks that the 32 outputs shift by one bit each
  cycle (ripple/run.py); reltol 1e-4 and 3e-5 agree within 3% on the rail's harmonics and about
  1% on VREF's 2 MHz tone (8 periods, tt).

## F17. Noise attempts 2 and 3 (LASVOR architecture, section 9; DR22, DR24, DR25)
Noise bench, 1 kHz, schematic unless named; shares of the output noise power.
- Attempt 2, the area levers as planned: MN6 four stacks of four W 1 L 4 fingers, MN4 and MN4b
  eight such stacks each (r = 2 by count), MN1/MN2 W 8 L 8 (four times their area, same W/L),
  MP4 re-centred to 28 fixed units (best code 4 at tt, 12.3 ppm/C): 1.091 / 1.112 / 1.094
  uV/rtHz at tt / ss_cold / ff_hot, missed (at ss_cold the supply current also left the live
  window of that design). Shares at tt: Q2/Q3 42.2% (Q2 alone about three quarters of it,
  nearly all 1/f), MN1/MN2 19.4% (mostly channel thermal noise), MPa/MPb 14.6%, MN6 9.7%,
  MN4/MN4b 6.5%, MP1/MPc/MP4 3.5%, the stacks' inner fingers 4.1%. The four-high W 1 L 4 stack
  also put zero TC at VREF 0.746 V at tt, 6 mV above vref_typical's floor (tc bench).
- Cause: the area levers reach the MOS flicker only. Q2's base-current flicker (the kit's
  pnp_05v5: KF 4.9e-11, AF 1.30) flows in MN4b's triode resistance R (about 45 kohm) and reaches
  E2 as i (R - 1/gm2): at Ia = 0.29 uA, 1/gm2 = VT/Ia is 89 kohm, so E2 moves by i x 44 kohm.
  MN1/MN2's thermal noise, which no area lowers, falls only with their current. And the stack's
  length sets VREF: zero TC at tt lay at 0.746 V with W 1 L 4 four-high, 0.761 V with W 1 L 8
  two-high, 0.764 V with W 2 L 4 four-high and 0.773 V with W 2 L 8 two-high (the same gate area
  and W/L each; tc bench code sweeps with 28 fixed units, schematic).
- Attempt 3 (kept): the PNP pair's current, with DR25's repairs, and the W 2 L 8 finger. MPa and
  MPb 16 units each (Ia = Ib = 0.58 uA, twice), so 1/gm2 = 45 kohm nearly cancels R and Q2/Q3
  fall to 8% of the power; MN1/MN2 W 16 L 8 (128 um2 each, W/L 2, which keeps G low for MPb at
  1.62 V); MN4/MN4b/MN6 two-high stacks of nfet_01v8 W 2 L 8 (4, 4 and 2 stacks: the plan's gate
  areas, r = 2, one finger); MP4 re-centred to 33 fixed units (best code 4 at tt, ss_cold and
  ff_hot, VREF 0.773 V at tt). DR25: twice Ib raised G by about 40 mV and the lvt MN5L left A
  below it at the cold end and above it at the hot end (local slope 3.5 to 4.1 mV/V at -20 C with
  the old MN5L; 2.0 to 4.3 mV/V at some corner or crossing with lvt MN5L W 5 to 40 and MN5 W 0.5
  or 1). A regular-threshold MN5L
  at low current density (nfet_01v8 W 80 L 0.5) under MN5 W 4 L 2 lifts A to G's level and gives
  it G's slope in T: A - G -0.06 to +0.03 V at 1.62 V, local slope at most 1.45 mV/V at the
  corners and crossings. Twice Ia doubled MN1's gm and L3's crossover: with CA at two 10 x 10
  units L3 read 55 deg at ss_cold_rc_low, with four 59 and with five (kept) 61 or more.
  Schematic: 0.666 / 0.644 / 0.698 uV/rtHz at tt / ss_cold / ff_hot, at 4.20 uA (tt, within the
  6 uA budget). Extracted (`signoff run signoff/lasvor.toml`): 0.664 / 0.643 / 0.698 uV/rtHz at
  4.23 uA; shares at tt: MN6 30.5%, MN1/MN2 24.7%, MPa/MPb 15.9%, MN4/MN4b 13.3%, Q2/Q3 9.5%,
  MP1/MPc/MP4 5.9%; area 0.0128 mm2.

## F18. The first drawing of the noise sizes failed DRC in three places
- Seen: `signoff run signoff/lasvor_layout.toml` on the first drawing of the 104-unit row, the
  W 2 L 8 stacks and MN1/MN2 W 16 L 8: LU.2 at the stack column's left fingers (12 marks, N-diff
  over 15 um from a P-tap); poly.4 at MN1's and MN2's gate contact strips; capm.11, met3.2 and
  met3.3d at CA's column beside r1c3, then capm.5 and met4.2 once r1c3 moved 1.5 um left.
- Cause: the L 8 stack is 17 um long and the column had one tap, at its right; the gate
  contact strips started at the diffusion's edge, which lies between the fingers; the kit's
  cap_mim_m3_1 unit draws its capm 0.73 um left of its centre and its bottom-plate contact strip
  (metal4 on via3) 15.43 to 15.91 um right of it, and its 10 x 10 column has a pitch of 11.6 um,
  not the 12 um that CA's gap fills assumed.
- Fix: a second tap left of the stack column's lines; the contact strips 0.1 um above the
  diffusion; r1c3 at x 114.1 (0.4 um from r1c2's strip), CA at x 137.1 (1.34 um from r1c3's
  metal3) under one metal3 plate. The same capm offset put Q2 0.73 um off the gaps' crossing
  until the PNP array moved left to x0 48.715 (Q2 at 64.945, 58.8, the crossing's centre).

## F19. The injector's final current read 1.25% of I5 at the fs_hot crossing, from one sample
- Seen: startup bench, 10 us ramp, fs_hot crossing: MNI's drain current at the end of the run
  1.25% of I5 at code 4 (DR24 asks at most 1%), against 0.003% on the 1 ms ramp (schematic).
  MNS two and three times as wide (1.45%, 1.45%) and MND and MNI at L 6, 7 and 8 (1.08%, 2.13%,
  1.54%) moved it at random; a 3 ms tail kept it at 1.66%.
- Cause: the figure was one sample of the current in the 0 V source on the start-up's PG strap.
  In the settled transient that current rings from step to step under the trapezoidal rule
  (-2.48, +2.49, -2.48 nA ...), while every node voltage holds to five digits; its average over
  the last 400 us is 4.2 pA.
- Fix: the bench averages MNI's current and I5 over the run's last 50 us (meas avg): 0.0024% at
  fs_hot (schematic); the start-up's sizes stay as in F12.

## F20. The startup bench took 9 to 19 minutes a run at 85 C, and CI 68 minutes
- Seen: `bash .ci/run` on a clean clone, 8 cores: 4095 s, against the specification's aim of
  30 minutes, and 68 minutes in a later clean clone. The startup bench's 1 ms ramps at 85 C took
  9 to 19 minutes a run on the live circuit (four dies in one deck: the nominal die, the code-0
  die and a probed twin of each), and the fault startup_dead_startup reran its twelve points.
  In the tt, 85 C, 1 ms run, 9,100 of its 16,500 time points fell in the first 15 us, while VDD
  was under 27 mV, at steps down to 0.5 ps.
- Cause, traced on one extracted die in a deck of its own (tt, 85 C, the first 15 us of the 1 ms
  ramp; ngspice's `rusage`): 4,275 time points, 1,061 of them rejected, and 114,244 Newton
  iterations. trtol and chgtol changed nothing (the step is not held by the truncation error),
  nor did the trim pins tied hard to the rails, rshunt 1e12, cshunt 1e-17 or the kit's
  nfet_01v8 with rbodymod 0 (3,790 points): the body nodes that chatter are a symptom. The
  nodes that hold the step are the ten midpoints of the two-high stacks of MN4, MN4b and MN6
  (nfet_01v8 W 2 L 8, gates on VREF): near VDD = 0 both devices of a stack are off, the
  midpoint floats on tens of picosiemens and a femtofarad, swings to -7.5 mV in the transient
  (+4.9 mV in an operating point at the same VDD) and Newton's iterate on it chatters by a few
  microvolts, just over vntol's 1 uV, so time points are rejected. In a scratch copy of the
  extraction, 1 pF from each midpoint to VSS took the same 15 us to 84 time points and 250
  iterations; that is a diagnostic, not a change to the circuit. Four dies in one deck share
  one time step, so the die that is held holds the other three (16,546 points and 9 to 19
  minutes, against 11,629 points and 39 s for the nominal die alone).
- Fix, in the benches only: each die in a deck of its own (startup, startup_code0,
  startup_probed, startup_probed_code0; the probed twins read their release on their own
  injector gate), and gear integration in those four decks, which damps the chatter that the
  trapezoidal rule carries from step to step. The tolerances stay at ngspice's defaults,
  abstol 1 pA, reltol 1e-3 and vntol 1 uV, set in the start-up decks only. A looser vntol is
  no lever: at 5 uV most 1 ms runs at 85 C fell to about 8,000 points, but the sf_hot
  crossing's took 74,677 points and 1,814,544 iterations (about 8 minutes), against 13,615 at
  1 uV.
- Time points and Newton iterations (`rusage`, signoff sim of the four benches on this tree,
  extracted, every point of signoff/lasvor.toml), the most at 85 C against the same run at
  -20 C:

  | deck, corner, 1 ms ramp | 85 C points | 85 C iterations | -20 C points | -20 C iterations | ratio of points |
  |---|---|---|---|---|---|
  | trapezoidal, startup_code0, ff_hot | 15,018 | 217,729 | 7,511 | 15,181 | 2.00 |
  | trapezoidal, startup, tt | 11,144 | 114,036 | 7,511 | 15,169 | 1.48 |
  | gear (as built), startup_code0, tt | 11,585 | 126,299 | 7,511 | 15,167 | 1.54 |
  | gear (as built), startup, tt | 10,244 | 89,761 | 7,511 | 15,162 | 1.36 |
  | gear (as built), startup_code0, ff_hot | 9,259 | 63,258 | 7,511 | 15,178 | 1.23 |

  As built, every 10 us ramp at 85 C takes 1.00 to 1.01 times the points at -20 C and every
  1 ms ramp 1.18 to 1.54 times; at the crossings, whose hot and cold corners are separate, the
  most is 13,091 points (startup_probed, sf_hot, 1 ms), 1.74 times a -20 C run of the same
  ramp. With the kick dead (the planted fault, startup bench alone) the twelve runs end
  within 42 s on 6 cores, at most 11,276 points (tt, 85 C, 1 ms).
- The split against the four-die deck, at the twelve points of signoff/lasvor.toml and the
  sixteen of signoff/lasvor_crossings.toml (signoff sim of the startup bench on the landed tree
  and of the four new benches on this one, extracted), the largest difference: startup_us
  0.062 us (bound 1 us), VREF's peak 0.035 points at code 4 and 0.032 at code 0 (bound 0.5),
  the injector's final current 0.00000 points at both codes (bound 0.01), the release margin
  at code 0 0.36 mV (bound 2 mV). I4 at release, a diagnostic, now read at the twin's own
  release, moves by up to 6% at the 1 ms ramps (0.1120 to 0.1055 uA at ff_hot, 85 C), where it
  is small and falling fast.
- Status: fixed. `bash .ci/run` on a clean clone with an empty HOME took 507 s on 8 cores, all
  three configurations at SIGNOFF PASS: signoff/lasvor.toml's spec 182 s and its six faults
  162 s together, signoff/lasvor_crossings.toml's spec 137 s (signoff's report).

## F21. The headroom knee of VREF(VDD) sat at 1.61 V at the cold end (DR27, DR30)
- Seen: the line bench swept from 1.40 V (its knee figure, vdd_knee_v: the lowest VDD from
  which the local slope stays within 2 mV/V up to 1.98 V) on the tree before this change,
  extracted (`signoff sim signoff/lasvor.toml line --at temp=-20,85` and the same of
  signoff/lasvor_crossings.toml): at -20 C 1.607 (ss_cold), 1.610 (tt, ff_hot), 1.613 (fs),
  1.617 (ff_hot_low), 1.622 V (ff_hot_rc_high), 1.586 (sf), 1.592 (ss_cold_rc_low); at 85 C
  1.542 V at fs and 1.46 V or less elsewhere. The local slope at 1.62 V, -20 C read -0.99 to
  -2.08 mV/V (the -2.08 at ff_hot_rc_high, over the 2 mV/V budget at that new point).
- Cause: twice Ib (F17) raised G, and MPb's VSD at 1.62 V, ss_cold was 0.37 V, where its
  output conductance rises about one e-fold every 42 mV as VDD falls. The knee follows
  max(A, G) plus that VSD; at -20 C, A sits under G, so G sets it.
- Headroom arithmetic (attempt 1, kept). The worst knee, 1.622 V, must come under 1.56 V with
  about 10 mV to spare, so G must come down by about 70 mV at -20 C, and A with it. MN2's VGS
  at Ib from one kit nfet_01v8_lvt diode (body on source) at sf, fs, ss and ff, -20 C, against
  W 16 L 8: W 32 L 4 (W/L 8, the plan's first candidate) -48 to -49 mV, short of it; W 48 L 4
  (W/L 12) -62 to -63 mV; W 40 L 3 (W/L 13.3) -60 to -61 mV (-77 to -78 at 85 C); W 48 L 3
  -66 to -67 mV; at L 2.5 and L 2 the lvt's threshold rises, so W/L buys less. The deep
  n-well has no vertical room (the cell's top, 89.8 um, is the MIM row's) and holds 66 um of
  fingers: ten W 4 fingers at L 3 (3.29 um pitch) fit where four at L 8 stood, twelve at L 4
  (51 um a device) do not. So MN1/MN2 are W 40 L 3, 120 um2 of gate each (128 before).
- MN5 at its own L 2, in the follower's bias (I5 0.15 uA, VSB 0.5 V): the same factor, W 26.7,
  moves its VGS by -70 to -73 mV at -20 C and -94 to -97 mV at 85 C, 12 to 20 mV more than G's,
  which would have taken A - G 12 to 20 mV lower; the plan's same factor moves VGS alike at the
  same L, and MN1/MN2 went from L 8 to L 3. W 16 moves it -54 to -56 mV and W 18 about 3 mV more,
  within 4 mV of G's at both ends. So MN5 is W 18 L 2 (two fingers of W 9; W/L 9, 4.5 times).
- Result on the schematic (signoff sim of line at both ends, corners and crossings): G 59 mV
  lower at ss_cold, 1.62 V, and the knee 74 to 84 mV lower, 1.490 to 1.529 V at -20 C: the knee's
  own VSD fell too (0.346 to 0.329 V at ss_cold), which the arithmetic did not count.
- Result, extracted (`signoff run signoff/lasvor.toml` and `signoff run
  signoff/lasvor_crossings.toml` on the redrawn cells): the knee at most 1.530 V at the corners
  (tt, -20 C) and 1.540 V at the crossings (ff_hot_rc_high, -20 C), 1.512 V at most at 85 C (fs);
  the local slope at 1.62 V, -20 C -0.10 to +0.40 mV/V; the largest local slope over 1.62 to
  1.98 V at most 1.22 mV/V (ss_cold, 85 C) and 1.39 at the crossings (fs, 85 C); A - G -0.092
  to +0.019 V at 1.50 and 1.62 V (-0.098 to +0.018 before).
- What it cost: line regulation between the ends at 85 C rose by about 0.12 mV/V at every
  corner (0.98 to 1.04 mV/V extracted, 0.86 to 0.99 before), over section 5's 1 mV/V design
  target at ss_cold (1.006), sf (1.015), ss_cold_rc_low (1.020) and fs (1.042), the limit 4
  mV/V; the hot-end slope follows A - G (in scratch copies, MN1/MN2 alone changed put A - G at
  +0.068 V and the 85 C line at 1.08 mV/V at tt; MN5 alone, -0.085 V and 0.70 mV/V), and at
  equal A - G the L 3 pair reads 0.12 mV/V more than the L 8 one. A lower A at the hot end
  would put A further under G at the cold end and spend the knee's margin; F24 found the
  path and brought the line back under 1 mV/V. PSRR at 100 kHz 38.3 dB at ff_hot (38.9
  before). The rest held: noise 0.606 to 0.654 uV/rtHz at 1 kHz (0.643 to 0.698 before), 4.24
  uA at tt, best code 4 at every corner (box TC 16.6 to 17.9 ppm/C; no re-centre of MP4), L3 at
  least 66.0 deg (65.2 at the crossings), VREF's sigma under mismatch 5.69 mV on the schematic (5.86 before, tc_mc, 30
  seeds), the release margin at code 0 11.7 mV at the fs_hot crossing (12 before), the area
  unchanged (12,844 um2).
- Status: met (rows vdd_knee and vdd_knee_crossings, at most 1.56 V at both temperature ends),
  with the sizes of F24 (MN1/MN2 W 48 L 2.45, MN5C), where the final figures stand.

## F22. The first drawing of MN2's five-finger halves left a drain floating
- Seen: `signoff run signoff/lasvor_layout.toml` on the first drawing of MN1/MN2 as ten W 4 L 3
  fingers: LVS of lasvor_core and lasvor failed, and the vref row on the extraction read -1 V.
- Cause: with five fingers a half, one end contact of each MN2 half is a drain, and the inner
  one lay past the end of the gate contact strip that joins MN2's drains to G (a diode), so
  one finger's drain floated and split from the device.
- Fix: a short metal1 link from the strip to that drain. DRC clean, LVS matched in all four
  cells, SIGNOFF PASS.

## F23. L3's DC return ratio under its 20 dB budget at the sf crossings (DR30)
- Seen: stability bench, tdc_l3_db, extracted: 12.3 dB at the sf_cold crossing, 18.3 at
  sf_hot, 19.7 at ss_cold_rc_low and 19.4 at ss_cold before F21's change; with F24's final
  sizes, 18.7 at ss_cold and 12.1 at sf_cold, 17.7 at sf_hot, 19.1 at ss_cold_rc_low (the
  rows' phase margins hold, L3 65.7 deg or more); with F21's, on the schematic, 12.2 (sf_cold),
  17.9 (sf_hot), 19.1 (ss_cold), 19.4 (ss_cold_rc_low) against 25.9 at fs_hot.
- Cause, from small-signal runs at 0.1 Hz on the schematic (1 A into Q3's base with D3 held at
  AC ground, the current returned into D3 split by path, per ampere): through MN5's source
  -1.44 / -3.68 / -8.23 (sf_cold / tt / fs_hot), through MN5's drain, PG and MPc -10.12 /
  -25.98 / -58.17, and through PG, MP4, VREF and MN4's gate +8.29 / +19.65 / +42.31. Per unit
  of I5 the MPc path returns 28/4 = 7.0 and the MN4 path 5.77 / 5.33 / 5.14. So the current
  return ratio is Ti = (h_fe + 1) (I4/Ib) (1 - self-bias gain), with no term of MN1's or A's
  gain: a change in Q3's base current is (h_fe + 1) times a change in Q3's emitter current,
  which MPb must supply, and the mirrors deliver it to D3. Ti reads 3.27 / 10.0 / 24.1 and
  the bench 12.2 / 20.5 / 25.9 dB (Q3's base is a low-impedance port; with the voltage return
  ratio, Middlebrook's formula gives 13.8 / 20.5 / 25.8 dB). The kit's pnp_05v5 takes its beta
  from the fet corner's parameter file (sw_nw_rs_mult 0.42 at sf, 1.9 at fs): h_fe(Q3) 4.7 at
  sf_cold against 32 at fs_hot, which gives 15.2 of the 13.7 dB spread; (1 - self-bias gain)
  gives 2.2 dB.
- Attempt 1: F21's change (gm1 up about 26%): 12.2 dB at sf_cold on the schematic, as before;
  the ratio has no term in gm1.
- Attempt 2: MP1/MPc at 3/29 and 5/27 units (the sum, and so m and I5/Ib, held): 12.22 dB at
  sf_cold both; the MPc path per I5 is (n1 + nc)/n1 of the same I5.
- Attempt 3: MPa and MPb at 12 units each (Ti goes as 1/nb), MP1 3 and MPc 29: 14.8 dB at
  sf_cold and 19.85 at sf_hot (schematic), +2.6 dB, margins 64.1 deg or more; but noise at
  1 kHz 0.703 / 0.684 / 0.732 uV/rtHz against 0.624 / 0.606 / 0.654 at tt / ss_cold / ff_hot,
  TC 16.4 to 18.0 ppm/C, and the matched mirror row redrawn. At 8 units (17.95 dB) and at 6
  (19.87 dB) L1's return ratio no longer crosses unity and its phase margin reads -180. Not
  kept.
- Status: open. 20 dB at sf_cold needs about 9 dB more of (h_fe + 1)(I4/Ib): the PNPs are the
  kit's and are not a lever (section 10), more I4 needs larger MN4/MN4b/MN6/MP4 and more than
  the 6 uA budget, and fewer MPa/MPb units stop L1 crossing unity before 20 dB is reached. The
  budget stays listed in signoff/pending with its best figure. The phase margins, which the
  rows judge, hold at every corner and crossing.

## F24. The line at 85 C rose over 0.95 mV/V with the L 3 pair (F21)
- Seen: line bench, schematic (`signoff sim signoff/lasvor.toml line --schematic --at
  temp=-20,85` and the same of signoff/lasvor_crossings.toml): 0.97 mV/V at 85 C at tt, ss_cold
  and ff_hot, 1.013 at fs and 0.987 at ss_cold_rc_low, against the design's 0.95 on the
  schematic (1 mV/V extracted less about 0.04); the knee 1.529 V at ff_hot_rc_high, -20 C.
- Cause: MN5's drain is on PG, which follows VDD, so its DIBL at L 2 moves its VGS, and A with
  it, by -2.5 mV from 1.62 to 1.98 V (tt, 85 C; -2.4 to -2.8 mV at every corner and end), while
  D3, MN5L and G stay within 0.25 mV. MN1's VDS (A - E2, 0.317 to 0.314 V) falls against MN2's
  diode (0.325 V, still), and at gds/gm 0.008 (L 3) MN1 needs 22 uV more VGS: E2 falls, and
  VREF moves 4.8 times that, 0.107 mV, 0.30 mV/V. m's drift (0.060%, MP4 and MPc against the
  diode MP1) gives 0.64 mV/V (0.38 mV of VREF per 0.1% of m), Ia/Ib under 0.02 (analysis decks
  with a source in series with MN1's source and a current into VREF, tt, 85 C). At L 8, gds/gm
  was about a third of it: the 0.12 mV/V that F21 added.
- Attempt 1, the footprints alone: MN1/MN2 as nine W 4 L 3.36 fingers (W/L 10.7): 0.973 mV/V at
  fs, 85 C, and the knee 1.540 V (G 6 mV higher). MN5 as one W 9 L 4 finger: A rises 40 to 60 mV
  above G at 85 C (MPa's knee 1.58 V), and MN5L cannot bring it down within its footprint (W 160
  would take it 38 mV).
- Attempt 2: MN5C, nfet_01v8_lvt W 6 L 0.5 with its gate on A, between MN5's drain and the gate
  line (a self-cascode; MN5 keeps 0.07 to 0.10 V): A moves -0.5 mV over the range, the line
  0.80 mV/V at most at 85 C; but the knee 1.536 V at ff_hot_rc_high, -20 C: the pair's offset
  had been lifting the cold-end slope by about 0.2 mV/V, against the knee's negative slope.
- Fix (attempt 3): MN5C as in attempt 2, and MN1/MN2 as twelve W 4 L 2.45 fingers (2.74 um
  pitch, the same 32.9 um), W/L 19.6: G about 8 mV lower at -20 C. Schematic, corners and
  crossings: line at most 0.832 mV/V at 85 C (fs) and 0.580 at -20 C; the knee at most 1.518 V
  (ff_hot_rc_high, -20 C) and 1.514 V at 85 C (fs); the largest local slope 1.24 mV/V; best code
  4 at tt, ss_cold and ff_hot (box 17.7 to 18.8 ppm/C); noise 0.602 to 0.651 uV/rtHz at 1 kHz;
  4.20 uA at tt; phase margins L1 103.7, L2 121.7, L3 65.8 deg or more; PSRR at 100 kHz 42.95 dB
  at ff_hot (41.75 before); L3's DC return ratio 0.1 to 0.5 dB lower (12.1 dB at sf_cold).
- Layout: MN1/MN2 as twelve W 4 L 2.45 fingers each (MN2 in halves of six, whose end contacts
  are all sources, so F22's floating drain cannot recur) in the same deep n-well, MN5C as one
  finger beside MN5 with its own substrate tap; DRC clean, LVS matched in all four cells, PG to
  ground 11.77 fF (10.88 before), the area unchanged (`signoff run signoff/lasvor_layout.toml`,
  `make pg-cap`).
- Result, extracted (`signoff run signoff/lasvor.toml` and `signoff run
  signoff/lasvor_crossings.toml` on the redrawn cells): line regulation between the ends at most
  0.775 mV/V at the corners (ss_cold, 85 C) and 0.827 at the crossings (fs, 85 C); the knee at
  most 1.518 V at the corners (tt, -20 C) and 1.530 V at the crossings (ff_hot_rc_high, -20 C),
  1.511 V at most at 85 C (fs); the local slope at 1.62 V, -20 C -0.04 to +0.11 mV/V at the
  corners, the largest over 1.62 to 1.98 V 1.03 mV/V (corners) and 1.23 (crossings); A - G at
  1.62 V -0.081 to +0.038 V (the upper end at fs, 85 C; +0.018 before F21); noise 0.603 to
  0.652 uV/rtHz at 1 kHz; 4.22 uA at tt; PSRR at 100 kHz 38.97 dB at ff_hot; L1, L2 and L3 at
  least 105.5, 121.0 and 65.7 deg; L3's DC return ratio 18.7 dB at ss_cold and 12.1 at the
  sf_cold crossing (F23); the release margin at code 0 10.5 mV at the fs_hot crossing (12
  before F21); VREF 0.7732 V at tt and the model within 0.106 mV; under mismatch (tc_mc, 30
  seeds) VREF's sigma 5.9 mV and the box TC at code 4 at most 36.5 ppm/C.
- Trim centre: the zero-TC point moved to about half an LSB above code 4 (box TC at tt 19.8
  ppm/C at code 4, 19.9 at code 5, 42.3 at code 3; the tc bench, extracted): the best code is 4
  at tt and ss_cold and 5 at ff_hot (20.2 against 20.6 ppm/C), 4 or 5 at the crossings. MP4
  keeps its 33 fixed units: a re-centre moves the point by a whole unit, to half an LSB below
  the new code 4, which is no nearer. The box TC at the best code is 19.5 to 20.2 ppm/C at the
  corners (design 40, limit 80).
- Status: fixed; the 1 mV/V design target of line regulation is met again.

## F25. The top cell's pins were sealed inside its LEF's obstruction (DR26)
- Seen: the first LEF of the top cell (Magic's `lef write -hide`, layout/lef.tcl, on the drawn
  cell before the power-down mode) passed signoff's lef check (the size, each pin on its own
  net's metal, all metal under a PIN or an OBS), yet read back it left no pin a router could
  reach: trim0..2 on metal1 at y 30.3 and vdd, vss and vref on metal3 pads near x 111 to 127,
  y 30, all inside the cell, each in a hole of an obstruction that covers every layer from li1
  to met5. The labels were points, so Magic wrote only the metal piece under each: vdd and vref
  came out 0.8 x 0.24 um, under metal3's 0.3 um minimum width. Plain `lef write -hide` also
  covered each layer only over that layer's own shapes (metal5 over x 48 to 115 um of 143), not
  the whole cell.
- Cause: the pins had been placed for LVS, which needs a label on the net, not for a chip's
  router, which needs a pad it can reach from outside the cell; -hide cuts each pin out of its
  own layer's obstruction only.
- Fix: every pin of the top cell on a pad at the cell's bottom edge (vdd, vss and vref 4 x 3 um
  on metal4, strapped to the core's pads; trim0..2 and en 0.6 x 1.2 um on metal2, run up between
  the mirror row's drain stubs), each label a rectangle over its whole pad, so the LEF's PIN is
  the pad and touches the cell's boundary; layout/lef.tcl marks one database unit of each
  obstruction layer in two opposite corners of the cell, in Magic's memory only, so that the
  obstruction spans the whole cell on every layer (VREF's pad later moved to the top edge,
  F26). tests/test_lef.py reads the LEF back: the whole-cell obstruction on li1 and met1 to
  met5, each pin cut out of it, and each pin on a shape that reaches the cell's edge. signoff's
  lef check passes on the new LEF (`signoff run signoff/lasvor_layout.toml`, SIGNOFF PASS).

## F26. VREF's pin strap over the mirror row cost PSRR (DR21)
- Seen: with the power-down mode and the pins on pads at the bottom edge (F25), PSRR at 100 kHz
  fell from 38.97 to 38.62 dB at ff_hot and from 39.6 to 39.3 dB at tt (`signoff run
  signoff/lasvor.toml`, extracted), and VREF's coupling in the top cell's extraction rose from
  35.6 to 37.3 fF from VDD and from 23.9 to 25.2 fF from PG (summed over the coupling
  capacitors between the two nets in build/extracted/lasvor.spice).
- Cause: VREF's pad at the bottom edge was joined to the core's VREF pad by a 1 um metal4 strap
  that ran up over the PMOS mirror row, whose gates are PG and whose sources are VDD: 0.78 fF
  from VDD and 1.16 fF from PG (the extraction with VREF's label left at the core's pad reads
  36.51 and 23.99 fF). The rest of the rise, about 0.9 fF from VDD, comes with the power-down
  switches and their wiring in r0c3.
- Trials, each on the top cell's extraction (`make layout`, `signoff extract
  signoff/lasvor_layout.toml lasvor`): a VSS shield on metal3 under the strap saved 0.41 fF of
  the two sums (the strap crosses the channel's metal3 buses, which a metal3 shield cannot
  cover) and raised PG's capacitance to ground from 12.87 to 16.03 fF; the strap narrowed to
  0.3 um saved 0.27 fF; VREF's pin on the top edge, on the output capacitor's r1c3 plate, whose
  top plate is VREF itself, saved 1.95 fF (36.50 and 23.99 fF), on metal4 (on metal5, Magic
  cuts the pin out of the obstruction with metal5's 1.6 um spacing, and holes more than 1 um
  from the pin fail tests/test_lef.py).
- Fix: VREF's pin on a 4 x 3 um metal4 pad at the top edge (x 112.1 to 116.1), carried on from
  r1c3's top plate; the other six pins stay at the bottom edge. PSRR at 100 kHz 38.74 dB at
  ff_hot and 39.38 dB at tt (`signoff run signoff/lasvor.toml` of the clean-clone CI run,
  extracted), against 38.62 and 39.26 with the strap; the 40 dB design target stays missed at
  ff_hot and tt (ss_cold reads 40.00 dB; signoff/pending).

## F27. Start-up and wake-up from a part-charged VREF took over 100 us, outside the documents' claims
- Seen: exploration runs on the extracted top cell lasvor, not kept as benches (the supply from a
  source through 10 ohm, 2 pF on VREF, trim0..2 and en from CMOS drivers on the same rail, en
  through two kit inverters), at ss_cold (ss, 1.62 V, -20 C, passives high) unless named:
  - a running die whose VDD falls to 0.5 V in 1 us, stays there 50 us and ramps back to 1.62 V
    in 10 us settles within 1% 199 us after VDD crosses 1.62 V at code 0 and 174 us at code 4;
    dips to 0.3 to 0.5 V held 5 to 50 us read up to 199 us, over 100 us in 11 of the 180 cases
    run at the three corners (one at 85 C); the schematic reads 131 to 191 us for the worst;
  - a rail that rises in 5 us to 1.1 V (held 500 us) or 1.2 V (held 200 us), then to 1.62 V in
    5 us, reads 146 to 206 us, where the same set-up from 0 V on a 10 us ramp reads 64.3 us;
  - en low for 250 to 400 ns, VDD steady, reads 112 to 160 us at codes 4 and 0 (160 us at code 0
    for 250 ns), 200 ns 129 us at code 0, 500 and 700 ns 70 to 93 us; 1 us reads 62 to 67 us,
    and at ss, 1.62 V, 85 C 73 us at code 4 and 77 us at code 0.
  The datasheet and the README gave the start-up and wake-up figures with no such condition, and
  said that en may switch at any time.
- Cause: VREF is left part-charged (about 0.5 V) on its 11 pF with the core off. MNS, whose gate
  is on VREF, then holds X near 0.5 V instead of about 0.66 V, so MNI injects little and the core
  climbs alone. In a short low pulse of en, MPPG turns the core off at once while MNVR has taken
  VREF only to about 0.46 V, above the sense device's release. The startup benches ramp only
  from 0 V, and en_pulse holds en low for 1 us at each corner's own temperature only.
- Fix: in words, since the rows hold as the specification and the plan set them (a power-up
  from 0 V; the wake-up from en held low; en low for 1 us and back). The datasheet's summary,
  Start-up, Operating conditions (en) and Power-down, and the README's Status and startup row,
  say that the start-up figures are for a rail that rises from 0 V without pausing, that the
  wake-up figures are from en held low long enough to discharge VREF, and that en must stay low
  for at least 1 us. The circuit is unchanged, and no bench runs these cases.

## F28. The trim procedure read at 27 and 85 C picked the code below the best one
- Seen: the datasheet's "How to trim a die" read VREF at two temperatures "as far apart as the
  test flow allows (for example 27 and 85 C)". Exploration runs of that procedure on the
  extracted top cell at tt, 1.8 V, under 30 fixed mismatch seeds, not kept as benches:
  at code 4 the slope over 27 to 85 C reads +6.0 uV/C where the trim table gives -10.1 uV/C,
  about three quarters of a code; the procedure picks code 3 for 7 of the 22 dies whose best
  code is 4 and code 4 for all 8 whose best is 5; the box TC at the picked code reaches
  37.3 ppm/C, and 2.6 times the die's best at seed 16 (29.2 against 11.0 ppm/C), every die
  within the tc row's 80 ppm/C. At the sf_cold crossing's process it picks code 3 for the
  nominal die. Read at -20 and 85 C, it picks the best code, or one within 0.5% of its TC, on
  every one of the 30 dies.
- Cause: VREF(T) is bowed, and the table's slopes are taken over the whole of -20 to 85 C
  (a straight-line fit, doc/plots.py), so a slope read over part of the range is biased. The
  benches sweep all eight codes and take the best; none runs the procedure.
- Fix: step 1 reads VREF at -20 and 85 C, the ends of the range over which the table's slopes
  are taken, and says why a part of the range is biased. Words only.
