# LASVOR at the crossings

The three locked corners (tt; ss, 1.62 V, -20 C; ff, 1.98 V, 85 C) leave out crossings that the
specification's ranges allow (LASVOR design review, second round, DR14). Each block's shortest
bench was run at them once, outside the locked configuration, with the command

    signoff run signoff/lasvor_crossings.toml -v

(signoff/lasvor_crossings.toml: the project's own configuration, the specification's limits
copied for the rows it runs, plus three budgets of LASVOR architecture, sections 5 and 9: the
local slope of line regulation, at most 2 mV/V, VREF's start-up peak, at most 10%, and the
injector's final current, at most 1% of I5).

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
instances only), nominal code 4, with the sizes of the third round (doc/failures.md F17):
`signoff sim signoff/lasvor_crossings.toml vref line psrr startup stability tc --schematic`;
every row met at every crossing. The start-up columns come from the start-up benches as they
now run, one die a deck (`signoff sim signoff/lasvor_crossings.toml startup startup_code0
startup_probed startup_probed_code0 --schematic`; doc/failures.md F20); the circuit is the
same.

| corner | VREF (V) | TC, best code (ppm/C) | line (mV/V) | largest local slope (mV/V) | PSRR 100 kHz, 1.8 V (dB) | PM L1 / L2 / L3 (deg) | L3 at DC (dB) | start-up 10 us / 1 ms; 10 us at code 0 (us) | peak, 10 us ramp, code 4 / code 0 (%) | release margin, code 0 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.773 | 14.1 (4) | 0.68 | 0.72 | 43.0 | 101.7 / 121.7 / 62.8 | 21.2 | 34.9 / 0; 36.1 | 0.00 / 0.00 | 60 |
| sf_cold | 0.742 | 19.2 (4) | 0.39 | 0.73 | 42.9 | 105.0 / 121.0 / 62.1 | 12.5 | 72.3 / 0; 79.0 | 0.00 / 0.00 | 120 |
| fs_cold | 0.803 | 13.9 (4) | 0.43 | 0.77 | 43.3 | 102.2 / 128.9 / 64.4 | 21.9 | 38.0 / 0; 40.5 | 0.00 / 0.00 | 53 |
| sf_hot | 0.743 | 20.0 (4) | 0.82 | 0.90 | 42.8 | 102.6 / 117.0 / 62.3 | 18.6 | 33.5 / 0; 33.6 | 0.00 / 0.00 | 62 |
| fs_hot | 0.804 | 13.4 (4) | 0.97 | 1.45 | 43.4 | 100.0 / 122.0 / 63.7 | 27.5 | 23.2 / 0; 20.0 | 2.07 / 6.58 | 12 |
| ff_hot_low | 0.758 | 14.0 (4) | 0.81 | 0.93 | 43.1 | 101.1 / 121.4 / 63.7 | 22.8 | 43.2 / 0; 46.8 | 0.00 / 0.00 | 132 |
| ss_cold_rc_low | 0.790 | 13.2 (4) | 0.50 | 0.73 | 42.2 | 100.1 / 124.8 / 61.1 | 20.1 | 48.8 / 0; 52.4 | 0.00 / 0.00 | 70 |
| ff_hot_rc_high | 0.758 | 15.1 (4) | 0.80 | 0.89 | 43.8 | 103.8 / 119.4 / 64.0 | 22.6 | 27.2 / 0; 24.4 | 0.00 / 3.01 | 46 |

## Extracted run

`signoff run signoff/lasvor_crossings.toml` on the same tree (signoff/lasvor_crossings.toml
lists the four drawn cells with their layout, so every bench simulates their extraction; CI runs
it); SIGNOFF PASS. The injector's final current (rows startup_injector_final_crossings and
startup_injector_final_code0_crossings, DR24) is at most 0.0048% of I5 at code 4 and 0.0066% at
code 0 (sf_hot). The start-up columns come from the four start-up benches, one die a deck, on
this tree (doc/failures.md F20).

| corner | VREF (V) | TC, best code (ppm/C) | line (mV/V) | largest local slope (mV/V) | PSRR 100 kHz, 1.8 V (dB) | PM L1 / L2 / L3 (deg) | L3 at DC (dB) | start-up 10 us / 1 ms; 10 us at code 0 (us) | peak, 10 us ramp, code 4 / code 0 (%) | release margin, code 0 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.774 | 14.9 (4) | 0.69 | 0.76 | 39.4 | 104.9 / 122.4 / 63.6 | 20.8 | 38.0 / 0; 39.9 | 0.00 / 0.00 | 60 |
| sf_cold | 0.743 | 15.0 (4) | 0.39 | 0.97 | 39.9 | 108.4 / 122.5 / 63.0 | 12.3 | 79.6 / 0; 87.2 | 0.00 / 0.00 | 121 |
| fs_cold | 0.804 | 17.5 (4) | 0.30 | 1.64 | 39.9 | 105.6 / 129.9 / 65.3 | 21.5 | 41.8 / 0; 44.9 | 0.00 / 0.00 | 53 |
| sf_hot | 0.744 | 15.8 (4) | 0.86 | 0.91 | 39.0 | 105.6 / 117.6 / 63.0 | 18.3 | 36.4 / 0; 37.1 | 0.00 / 0.00 | 63 |
| fs_hot | 0.804 | 15.1 (4) | 0.99 | 1.42 | 39.2 | 103.0 / 122.3 / 64.5 | 26.7 | 25.8 / 0; 23.6 | 1.35 / 5.95 | 12 |
| ff_hot_low | 0.758 | 17.5 (4) | 0.84 | 0.92 | 39.2 | 104.0 / 121.8 / 64.4 | 22.3 | 46.8 / 0; 50.8 | 0.00 / 0.00 | 132 |
| ss_cold_rc_low | 0.791 | 16.0 (4) | 0.44 | 0.98 | 39.3 | 104.0 / 125.9 / 62.2 | 19.7 | 54.2 / 0; 58.5 | 0.00 / 0.00 | 72 |
| ff_hot_rc_high | 0.759 | 14.9 (4) | 0.83 | 0.88 | 39.5 | 106.6 / 120.0 / 64.7 | 22.2 | 29.6 / 0; 27.9 | 0.00 / 2.33 | 46 |

Every code was live at every crossing (the tc bench's live_codes = 8), and code 4 was the best
one everywhere. A start-up of 0 us on the 1 ms ramp means VREF had settled before the source
crossed 1.62 V. The release margin of DR5 is a rule at ss_cold alone; the crossings show where
it is thin (fs_hot, 12 mV).

What the crossings found in the first circuit, and the fix of each (doc/failures.md):

- DR14, line regulation at fs, -20 C: 2.87 mV/V between the ends and 14 mV/V of local slope
  at 1.62 V, Ia/Ib drifting as MPb left saturation. Mended by the level shifter MN5L, which
  keeps A within 0.11 V of G (failures F9); now 0.30 and 1.64 mV/V (extracted). The case stays a
  row of signoff/lasvor_crossings.toml, which CI runs.
- DR13, the trim search at fs, 85 C, 1.98 V: codes 6 and 7 above the nominal die's 0.90 V
  ceiling were taken for dead and voided the figure. Mended in the tc bench (a code other than
  the nominal one is dead only outside its current window or 0.6 to 1.0 V); the fs_hot row of
  signoff/lasvor_crossings.toml keeps it.
- The start-up at sf_cold takes 72.3 us on the schematic and 79.6 us extracted, and 87.2 us
  at code 0 (extracted; row 100 us, the plan's design target 40 us): the release comes early at the slow corners and the core
  climbs the rest alone, now behind CA's five units (failures F12, F17). Listed in
  signoff/pending as a missed design target.
- DR25, the third round's twice Ia and Ib: G rose about 40 mV against A, and the local slope at
  the crossings reached 2.1 to 2.4 mV/V (fs_hot) with an lvt MN5L; MN5L nfet_01v8 W 80 under
  MN5 W 4 L 2 brought it to 1.45 (schematic) and 1.64 mV/V at most (fs_cold, extracted), and
  CA's five units hold L3 at 62.2 deg or more (ss_cold_rc_low).
- PSRR at 100 kHz reads 42.2 to 43.8 dB on the schematic and 39.0 to 39.9 dB extracted, under
  the plan's 40 dB design target (signoff/pending; the row's 26 dB is met).
