# LASVOR at the crossings

The three locked corners (tt; ss, 1.62 V, -20 C; ff, 1.98 V, 85 C) leave out crossings that the
specification's ranges allow (LASVOR design review, second round, DR14). Each block's shortest
bench was run at them once, outside the locked configuration, with the command

    signoff run signoff/lasvor_crossings.toml -v

(signoff/lasvor_crossings.toml: the project's own configuration, the specification's limits
copied for the rows it runs, plus four budgets of LASVOR architecture, sections 5, 9 and 10:
the local slope of line regulation, at most 2 mV/V, VREF's start-up peak, at most 10%, the
injector's final current, at most 1% of I5, and the knee of VREF(VDD), at most 1.56 V at both
temperature ends of every crossing).

| corner | process | VDD | T | passives |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal |
| sf_cold, fs_cold | sf, fs | 1.62 V | -20 C | nominal |
| sf_hot, fs_hot | sf, fs | 1.98 V | 85 C | nominal |
| ff_hot_low | ff | 1.62 V | 85 C | nominal |
| ss_cold_rc_low | ss | 1.62 V | -20 C | res and cap low |
| ff_hot_rc_high | ff | 1.98 V | 85 C | res and cap high |

## Schematic run

From the schematic (the xschem leaves with junction areas; the SPICE levels hold devices and
instances only), nominal code 4, on this tree, with MN1/MN2 W 40 L 3 and MN5 W 18 L 2 of the
headroom change (doc/failures.md F21): `signoff sim signoff/lasvor_crossings.toml vref line
psrr startup startup_code0 startup_probed startup_probed_code0 stability tc --schematic` (each
start-up bench runs one die a deck, doc/failures.md F20); every row met at every crossing, the
knee at most 1.529 V (ff_hot_rc_high, -20 C), the injector's final current at most 0.0048% of
I5 at code 4 and 0.0067% at code 0 (sf_hot).

| corner | VREF (V) | TC, best code (ppm/C) | line (mV/V) | largest local slope (mV/V) | PSRR 100 kHz, 1.8 V (dB) | PM L1 / L2 / L3 (deg) | L3 at DC (dB) | start-up 10 us / 1 ms; 10 us at code 0 (us) | peak, 10 us ramp, code 4 / code 0 (%) | release margin, code 0 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.773 | 14.5 (4) | 0.88 | 0.91 | 42.2 | 104.9 / 124.9 / 66.1 | 20.5 | 33.3 / 0; 33.7 | 0.00 / 0.00 | 61 |
| sf_cold | 0.743 | 15.5 (4) | 0.79 | 0.89 | 42.1 | 108.7 / 123.5 / 65.6 | 12.2 | 70.5 / 0; 76.6 | 0.00 / 0.00 | 120 |
| fs_cold | 0.804 | 16.0 (4) | 0.75 | 0.82 | 42.5 | 104.9 / 131.5 / 67.5 | 21.1 | 36.2 / 0; 37.8 | 0.00 / 0.00 | 53 |
| sf_hot | 0.744 | 15.8 (4) | 0.98 | 1.13 | 42.0 | 106.7 / 120.3 / 65.8 | 17.9 | 32.0 / 0; 30.7 | 0.00 / 0.00 | 63 |
| fs_hot | 0.803 | 15.2 (4) | 1.01 | 1.37 | 42.5 | 103.3 / 125.2 / 67.0 | 25.9 | 20.3 / 0; 15.5 | 2.16 / 6.68 | 12 |
| ff_hot_low | 0.758 | 15.7 (4) | 0.96 | 1.14 | 42.4 | 104.8 / 124.8 / 67.0 | 21.7 | 41.9 / 0; 45.1 | 0.00 / 0.00 | 132 |
| ss_cold_rc_low | 0.790 | 14.8 (4) | 0.81 | 0.87 | 41.4 | 103.8 / 127.5 / 64.8 | 19.4 | 47.4 / 0; 50.5 | 0.00 / 0.00 | 71 |
| ff_hot_rc_high | 0.758 | 14.4 (4) | 0.95 | 1.12 | 43.0 | 107.1 / 122.8 / 67.2 | 21.6 | 24.9 / 0; 15.7 | 0.00 / 3.01 | 46 |

## Extracted run

`signoff run signoff/lasvor_crossings.toml` on the same tree (signoff/lasvor_crossings.toml
lists the four drawn cells with their layout, so every bench simulates their extraction; CI runs
it); SIGNOFF PASS. The injector's final current (rows startup_injector_final_crossings and
startup_injector_final_code0_crossings, DR24) is at most 0.0048% of I5 at code 4 and 0.0066% at
code 0 (sf_hot). The start-up columns come from the four start-up benches, one die a deck, on
this tree (doc/failures.md F20).

| corner | VREF (V) | TC, best code (ppm/C) | line (mV/V) | largest local slope (mV/V) | PSRR 100 kHz, 1.8 V (dB) | PM L1 / L2 / L3 (deg) | L3 at DC (dB) | start-up 10 us / 1 ms; 10 us at code 0 (us) | peak, 10 us ramp, code 4 / code 0 (%) | release margin, code 0 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.774 | 17.0 (4) | 0.90 | 0.92 | 38.8 | 107.2 / 125.0 / 66.4 | 20.2 | 36.4 / 0; 37.4 | 0.00 / 0.00 | 61 |
| sf_cold | 0.744 | 13.2 (4) | 0.81 | 1.00 | 39.2 | 111.1 / 124.3 / 66.0 | 12.1 | 77.4 / 0; 84.4 | 0.00 / 0.00 | 122 |
| fs_cold | 0.804 | 18.4 (4) | 0.73 | 0.87 | 39.3 | 107.3 / 131.7 / 67.8 | 20.8 | 39.9 / 0; 42.2 | 0.00 / 0.00 | 53 |
| sf_hot | 0.744 | 13.2 (4) | 1.02 | 1.15 | 38.4 | 108.9 / 120.3 / 66.0 | 17.7 | 34.7 / 0; 34.3 | 0.00 / 0.00 | 63 |
| fs_hot | 0.804 | 17.4 (4) | 1.04 | 1.39 | 38.7 | 105.5 / 125.0 / 67.2 | 25.5 | 23.3 / 0; 15.6 | 1.40 / 6.01 | 12 |
| ff_hot_low | 0.758 | 18.5 (4) | 0.99 | 1.16 | 38.7 | 106.9 / 124.6 / 67.2 | 21.4 | 45.3 / 0; 48.8 | 0.00 / 0.00 | 132 |
| ss_cold_rc_low | 0.791 | 17.3 (4) | 0.82 | 0.90 | 38.6 | 106.5 / 127.7 / 65.2 | 19.2 | 52.5 / 0; 56.3 | 0.00 / 0.00 | 72 |
| ff_hot_rc_high | 0.759 | 17.1 (4) | 0.98 | 1.14 | 39.1 | 109.0 / 122.8 / 67.4 | 21.3 | 27.4 / 0; 22.9 | 0.00 / 2.36 | 46 |

Every code was live at every crossing (the tc bench's live_codes = 8), and code 4 was the best
one everywhere. A start-up of 0 us on the 1 ms ramp means VREF had settled before the source
crossed 1.62 V. The release margin of DR5 is a rule at ss_cold alone; the crossings show where
it is thin (fs_hot, 12 mV). The line and local-slope columns are at each crossing's own
temperature (tt at 27 C); the next table has both ends.

## Headroom: the knee, A - G and the local slope

The line bench at both temperature ends of every crossing (row vdd_knee_crossings, and the
figures it prints beside it; LASVOR architecture, section 10; DR27, DR30). The knee is the
lowest VDD from which the local slope of VREF(VDD) stays within 2 mV/V up to 1.98 V, with the
source swept from 1.40 V; 1.40 (none) means that the slope holds down to the sweep's floor.
A - G is the error node A against G, MPa's drain against MPb's, and the VSD of MPa and MPb is
VDD - A and VDD - G; the local slope is the largest over 1.62 to 1.98 V and the line the slope
between the ends. As the bench sweeps the supply, a die at either end is set by its process and
passives alone, so sf_cold and sf_hot read alike, as do fs_cold and fs_hot. Extracted unless
the column says schematic (the two runs above).

| crossing | T | knee (V) | knee, schematic (V) | A - G at 1.50 / 1.62 V (V) | VSD of MPa / MPb at 1.50 V (V) | VSD of MPa / MPb at 1.62 V (V) | largest local slope (mV/V) | line (mV/V) |
|---|---|---|---|---|---|---|---|---|
| tt | -20 C | 1.530 | 1.516 | -0.060 / -0.061 | 0.389 / 0.329 | 0.510 / 0.449 | 0.87 | 0.72 |
| tt | 85 C | 1.406 | 1.421 | -0.014 / -0.015 | 0.625 / 0.611 | 0.746 / 0.731 | 1.20 | 1.00 |
| sf_cold, sf_hot | -20 C | 1.501 | 1.490 | -0.091 / -0.092 | 0.449 / 0.358 | 0.571 / 0.478 | 1.00 | 0.81 |
| sf_cold, sf_hot | 85 C | 1.40 (none) | 1.40 (none) | -0.047 / -0.048 | 0.686 / 0.639 | 0.806 / 0.759 | 1.15 | 1.02 |
| fs_cold, fs_hot | -20 C | 1.536 | 1.513 | -0.027 / -0.028 | 0.329 / 0.302 | 0.450 / 0.422 | 0.87 | 0.73 |
| fs_cold, fs_hot | 85 C | 1.512 | 1.515 | +0.019 / +0.018 | 0.565 / 0.583 | 0.685 / 0.703 | 1.39 | 1.04 |
| ff_hot_low | -20 C | 1.534 | 1.523 | -0.075 / -0.076 | 0.422 / 0.347 | 0.543 / 0.467 | 0.85 | 0.66 |
| ff_hot_low | 85 C | 1.40 (none) | 1.40 (none) | -0.030 / -0.031 | 0.658 / 0.629 | 0.779 / 0.749 | 1.16 | 0.99 |
| ss_cold_rc_low | -20 C | 1.514 | 1.495 | -0.041 / -0.043 | 0.356 / 0.315 | 0.477 / 0.435 | 0.90 | 0.82 |
| ss_cold_rc_low | 85 C | 1.455 | 1.461 | +0.006 / +0.005 | 0.592 / 0.598 | 0.713 / 0.718 | 1.26 | 1.02 |
| ff_hot_rc_high | -20 C | 1.540 | 1.529 | -0.078 / -0.079 | 0.422 / 0.344 | 0.543 / 0.464 | 0.84 | 0.64 |
| ff_hot_rc_high | 85 C | 1.40 (none) | 1.40 (none) | -0.034 / -0.035 | 0.658 / 0.624 | 0.779 / 0.744 | 1.14 | 0.98 |

The knee is at most 1.540 V (ff_hot_rc_high, -20 C), under the row's 1.56 V. At -20 C, MPb's
VSD at 1.50 V is 0.30 to 0.36 V, and below the knee VREF rises as VDD falls. At 85 C the slope
keeps its sign down to 1.40 V, and the knees read there (tt, fs, ss_cold_rc_low) are where
VREF's gentle fall with VDD passes 2 mV/V. The local slope at 1.62 V, -20 C reads -0.10 (ff_hot_rc_high) to +0.40 mV/V
(ss_cold_rc_low), read from the bench's line.raw. Line regulation between the ends at 85 C is
over the 1 mV/V design target at sf (1.02), ss_cold_rc_low (1.02) and fs (1.04 mV/V), listed in
signoff/pending (line_1mv; the row's limit of 4 mV/V is met).

What the crossings found in the first circuit, and the fix of each (doc/failures.md):

- DR14, line regulation at fs, -20 C: 2.87 mV/V between the ends and 14 mV/V of local slope
  at 1.62 V, Ia/Ib drifting as MPb left saturation. Mended by the level shifter MN5L, which
  keeps A within 0.11 V of G (failures F9); now 0.73 and 0.87 mV/V at fs, -20 C (extracted). The case stays a
  row of signoff/lasvor_crossings.toml, which CI runs.
- DR13, the trim search at fs, 85 C, 1.98 V: codes 6 and 7 above the nominal die's 0.90 V
  ceiling were taken for dead and voided the figure. Mended in the tc bench (a code other than
  the nominal one is dead only outside its current window or 0.6 to 1.0 V); the fs_hot row of
  signoff/lasvor_crossings.toml keeps it.
- The start-up at sf_cold takes 70.5 us on the schematic and 77.4 us extracted, and 84.4 us
  at code 0 (extracted; row 100 us, the plan's design target 40 us): the release comes early at
  the slow corners and the core climbs the rest alone, now behind CA's five units (failures
  F12, F17). Listed in signoff/pending as a missed design target.
- DR25, the third round's twice Ia and Ib: G rose about 40 mV against A, and the local slope at
  the crossings reached 2.1 to 2.4 mV/V (fs_hot) with an lvt MN5L; MN5L nfet_01v8 W 80 under
  MN5, then W 4 L 2, brought it to 1.45 (schematic) and 1.64 mV/V at most (fs_cold, extracted)
  on that tree. MN5 is now W 18 L 2 with MN1/MN2 W 40 L 3 (DR27), and the local slope at most
  1.39 mV/V (fs, 85 C, extracted); CA's five units hold L3 at 65.2 deg or more
  (ss_cold_rc_low, extracted).
- DR27, the knee at the cold end: 1.586 to 1.622 V at -20 C before the headroom change
  (failures F21); now at most 1.540 V extracted, 1.529 V on the schematic (the table above).
- DR30, L3's DC return ratio: 12.1 dB at sf_cold and 17.7 dB at sf_hot extracted (12.2 and
  17.9 on the schematic) against the plan's 20 dB budget, with the phase margins held (failures
  F23); listed in signoff/pending.
- PSRR at 100 kHz reads 41.4 to 43.0 dB on the schematic and 38.4 to 39.3 dB extracted, under
  the plan's 40 dB design target (signoff/pending; the row's 26 dB is met).
