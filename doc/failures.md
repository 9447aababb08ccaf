# Design failures

Each failure met while designing LASVOR, with its cause and its fix. Figures are from the
schematic (ngspice 45, the kit's typical models unless a corner is named) in the exploration
runs of issue 2, unless a bench is named.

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
  (line bench, with the sizes before F7; 1.32 mV/V with F7's, within the limit of 4). A cascode on MPa and MPb stays open for the corners' issue if ss_cold needs it.

## F6. Output noise at 1 kHz above the stretch row
- Seen: 1.88 uV/rtHz at 1 kHz (noise bench, tt; stretch limit 1 uV/rtHz): MN6 gives 60% of the
  power, MN1/MN2 and Q2/Q3 13% each, MN4/MN4b 8%, MPa/MPb 4%.
- Cause: MN6 is one W 1 L 4 finger (4 um2): its flicker noise reaches VREF directly.
- Fix: open (stretch row, printed, gates nothing). MN6 from more unit fingers in parallel,
  with MN4/MN4b scaled by the same count, keeps r and the slope and cuts MN6's flicker by the
  count; the current grows with it, so it waits for the power budget of the corners' issue.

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
- Fix: open. loop3_phase_margin stays pending after three attempts; the break itself needs
  moving (MN4's drain on the feeder side) or MN4's gate held during the reading, a change of
  the plan (architecture, section 4) for the lead.

## F8. The kit's nfet_01v8 W 0.42 L 20 also fails BSIM's parameter check at ss
- Seen: `Fatal: Pclm = -0.00432 is not positive` for MN5 at W 0.42 L 20 in `make sim CORNER=ss`
  (signoff's own runs set ng_nomodcheck and did not show it).
- Cause: as F4, that bin's ss parameters at L 20.
- Fix: MN5 is two W 0.42 L 10 devices in series (MN5A, MN5B), one L 20 device electrically.
