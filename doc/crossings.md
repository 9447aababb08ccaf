# LASVOR at the crossings

The three locked corners (tt; ss, 1.62 V, -20 C; ff, 1.98 V, 85 C) leave out crossings that the
specification's ranges allow (LASVOR design review, second round, DR14). Each block's shortest
bench was run at them once, outside the locked configuration, with the command

    signoff run signoff/lasvor_crossings.toml -v

(signoff/lasvor_crossings.toml: the project's own configuration, the specification's limits
copied for the rows it runs, plus two budgets of LASVOR architecture, section 5: the local
slope of line regulation, at most 2 mV/V, and VREF's start-up peak, at most 10%).

| corner | process | VDD | T | passives |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal |
| sf_cold, fs_cold | sf, fs | 1.62 V | -20 C | nominal |
| sf_hot, fs_hot | sf, fs | 1.98 V | 85 C | nominal |
| ff_hot_low | ff | 1.62 V | 85 C | nominal |
| ss_cold_rc_low | ss | 1.62 V | -20 C | res and cap low |
| ff_hot_rc_high | ff | 1.98 V | 85 C | res and cap high |

## Schematic run

From the schematic (xschem leaves with junction areas; the SPICE levels with their estimated
wire loads), nominal code 4 unless a column says otherwise; the run ended in SIGNOFF PASS,
every row met at every crossing.

| corner | VREF (V) | TC, best code (ppm/C) | line (mV/V) | largest local slope (mV/V) | PSRR 100 kHz, 1.8 V (dB) | PM L1 / L2 / L3 (deg) | L3 at DC (dB) | start-up 10 us / 1 ms (us) | peak, 10 us ramp (%) | release margin, code 0 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.773 | 14.4 (code 4) | 0.83 | 0.84 | 39.3 | 96.6 / 131.2 / 68.6 | 24.0 | 26.2 / 0 | 1.40 | 57 |
| sf_cold | 0.741 | 15.4 (4) | 0.60 | 0.85 | 39.2 | 99.3 / 125.1 / 67.4 | 17.1 | 60.5 / 0 | 0 | 117 |
| fs_cold | 0.806 | 15.1 (4) | 0.68 | 0.80 | 39.6 | 98.2 / 139.2 / 70.1 | 23.7 | 28.6 / 0 | 1.01 | 51 |
| sf_hot | 0.742 | 15.9 (4) | 0.90 | 1.05 | 39.1 | 96.1 / 125.7 / 67.9 | 22.6 | 25.4 / 0 | 1.50 | 58 |
| fs_hot | 0.807 | 15.7 (4) | 1.17 | 1.96 | 39.6 | 94.8 / 133.7 / 69.7 | 29.2 | 12.5 / 0 | 8.88 | 10 |
| ff_hot_low | 0.756 | 18.8 (4) | 0.90 | 1.10 | 39.5 | 95.4 / 132.8 / 69.7 | 25.7 | 35.8 / 0 | 0 | 129 |
| ss_cold_rc_low | 0.791 | 18.0 (4) | 0.77 | 0.87 | 38.5 | 97.6 / 132.4 / 67.6 | 22.6 | 39.8 / 0 | 0 | 67 |
| ff_hot_rc_high | 0.757 | 17.0 (4) | 0.89 | 1.07 | 40.1 | 96.6 / 129.8 / 69.4 | 25.6 | 16.7 / 0 | 4.86 | 42 |

## Extracted run

The same command once the four cells were drawn (signoff/lasvor_crossings.toml lists them
with their layout, so every bench simulates their extraction; CI runs it); SIGNOFF PASS.

| corner | VREF (V) | TC, best code (ppm/C) | line (mV/V) | largest local slope (mV/V) | PSRR 100 kHz, 1.8 V (dB) | PM L1 / L2 / L3 (deg) | L3 at DC (dB) | start-up 10 us / 1 ms (us) | peak, 10 us ramp (%) | release margin, code 0 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.774 | 13.6 (4) | 0.81 | 0.83 | 40.2 | 98.0 / 129.5 / 67.2 | 23.8 | 29.7 / 0 | 0.80 | 57 |
| sf_cold | 0.742 | 14.7 (4) | 0.57 | 0.85 | 40.8 | 101.0 / 124.0 / 66.1 | 17.0 | 66.6 / 0 | 0 | 117 |
| fs_cold | 0.807 | 14.1 (4) | 0.61 | 0.80 | 40.5 | 99.8 / 137.7 / 68.9 | 23.7 | 32.7 / 0 | 0.44 | 50 |
| sf_hot | 0.742 | 15.2 (4) | 0.91 | 1.03 | 40.0 | 97.5 / 124.0 / 66.4 | 22.5 | 28.4 / 0 | 0.83 | 58 |
| fs_hot | 0.807 | 14.8 (4) | 1.17 | 1.94 | 40.0 | 96.0 / 131.9 / 68.3 | 29.0 | 12.6 / 0 | 8.31 | 9 |
| ff_hot_low | 0.757 | 19.3 (4) | 0.89 | 1.07 | 40.2 | 96.7 / 131.0 / 68.3 | 25.5 | 39.0 / 0 | 0 | 129 |
| ss_cold_rc_low | 0.792 | 17.0 (4) | 0.72 | 0.87 | 40.0 | 99.6 / 130.7 / 66.3 | 22.5 | 44.9 / 0 | 0 | 67 |
| ff_hot_rc_high | 0.757 | 17.4 (4) | 0.88 | 1.05 | 40.5 | 97.5 / 128.3 / 68.1 | 25.4 | 20.3 / 0 | 4.28 | 41 |

Every code was live at every crossing (the tc bench's live_codes = 8), and code 4 was the best
one everywhere. A start-up of 0 us on the 1 ms ramp means VREF had settled before the source
crossed 1.62 V. The release margin of DR5 is a rule at ss_cold alone; the crossings show where
it is thin (fs_hot, 10 mV).

What the crossings found in the first circuit, and the fix of each (doc/failures.md):

- DR14, line regulation at fs, -20 C: 2.87 mV/V between the ends and 14 mV/V of local slope
  at 1.62 V, Ia/Ib drifting as MPb left saturation. Mended by the level shifter MN5L, which
  keeps A within 0.11 V of G (failures F9); now 0.68 and 0.80 mV/V. The case stays a row of
  signoff/lasvor_crossings.toml, which CI runs.
- DR13, the trim search at fs, 85 C, 1.98 V: codes 6 and 7 above the nominal die's 0.90 V
  ceiling were taken for dead and voided the figure. Mended in the tc bench (a code other than
  the nominal one is dead only outside its current window or 0.6 to 1.0 V); the fs_hot row of
  signoff/lasvor_crossings.toml keeps it.
- The start-up at sf_cold takes 60.5 us on the schematic and 66.6 us extracted (row 100 us,
  the plan's design target 40 us): the release comes early at the slow corners and the core
  climbs the rest alone (failures F12). Listed in signoff/pending as a missed design target.
