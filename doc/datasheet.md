# LASVOR datasheet

LASVOR is a resistorless, op-amp-free voltage reference for the always-on domain of a mixed-signal
chip on SKY130. Its output is the zero-kelvin threshold of the kit's nfet_01v8: about 0.773 V,
flat over -20 to 85 C after a 3-bit slope trim, from a 1.62 to 1.98 V rail that it may share with
logic. It draws about 4.2 uA and takes 0.0128 mm2 with its output capacitor.

- VREF 0.773 V (tt), 0.758 to 0.791 V over the three corners, untrimmed.
- Box TC after trim 19.5 to 20.2 ppm/C over -20 to 85 C at the corners.
- Line regulation at most 0.78 mV/V at the corners and 0.83 mV/V at the crossings (limit 4;
  within the 1 mV/V design target); PSRR at 100 kHz at least 38.7 dB.
- Minimum supply (the knee of VREF against VDD) at most 1.518 V at the corners and 1.530 V at
  the crossings, under the 1.62 V floor of the supply range.
- Output noise 0.60 to 0.65 uV/rtHz at 1 kHz, 29 uV rms over the ECG band (0.5 to 150 Hz).
- 4.22 uA at 1.8 V, 27 C; start-up within 61 us of the rail crossing 1.62 V at the corners,
  for a rail that rises from 0 V without pausing (a dip or a pause part-way takes longer).
- Power-down pin en: off current at most 3.1 nA (ff_hot); wake-up within 66 us at every corner
  with VDD steady, from en held low long enough to discharge VREF; en must stay low for at
  least 1 us.
- No resistor, no amplifier, no clock: three local feedback loops, one 9 pF MIM.

## How the figures were made

Every figure names its run and its source:

- **extracted**: `signoff run signoff/lasvor.toml` (the run that CI makes), which simulates the
  extraction of the four drawn cells (Magic, capacitance only) at the three locked corners:
  tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C) and ff_hot (ff, 1.98 V, 85 C). Rows with
  `at` in the specification run at more points (both temperature ends, two ramps).
- **schematic**: `signoff sim signoff/lasvor.toml BENCH --schematic` on the same tree (the xschem
  leaves with their junction areas, no wire loads).
- **model**: the error-and-noise model (model/), fitted at each corner to block runs of the
  drawn cells (bench `model`, inside the extracted run) and run at length by `make model`
  (build/model/report.txt, yield.txt).
- **crossings**: `signoff run signoff/lasvor_crossings.toml`, extracted (doc/crossings.md).

Unless a line says otherwise, the trim code is 4 (the nominal die), en is held high (on),
VREF carries the 2 pF next stage (a kit MIM) and the supply comes through 10 ohm.

## Pins

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V. Shared with logic: see [Supply rejection](#supply-rejection-and-ripple) |
| vss | ground | the PNPs' collectors are the substrate: tie vss to the substrate's ground |
| vref | output | VREF, about 0.773 V. 9 pF on chip (lasvor_out). High impedance: drive only capacitive inputs (a comparator's or an ADC's reference gate, 2 pF characterised); buffer it for any DC load |
| trim0, trim1, trim2 | input, static | slope trim from a trim register, CMOS levels (vss or vdd), trim2 the MSB; code 4 (100) is the nominal die. Never left floating. Each has a kit antenna diode to vss |
| en | input | power-down, CMOS levels (vss or vdd), high = on: see [Power-down](#power-down-pin-en). Tie it to vdd where the mode is not used; never left floating. It has a kit antenna diode to vss |

Every pin is a pad on the cell's edge (the LEF, build/layout/lasvor.lef, gives the shapes;
[Integration views](#integration-views)): vdd and vss on metal4, 4 x 3 um, and trim0, trim1,
trim2 and en on metal2, 0.6 x 1.2 um, on the bottom edge; vref on metal4, 4 x 3 um, on the top
edge, over the output capacitor's plates, away from the supply and the digital inputs.

## Operating conditions

| parameter | min | max | note |
|---|---|---|---|
| VDD | 1.62 V | 1.98 V | 1.8 V devices only (nfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt, pfet_01v8, pnp_05v5); the knee sits under 1.62 V (see [Minimum supply](#minimum-supply)) |
| temperature | -20 C | 85 C | the TC, line and start-up rows hold at both ends |
| load on vref | | 2 pF, capacitive | beside the 9 pF on chip; no DC load |
| trim inputs | | | static during operation: each code step moves VREF by about 9 mV |
| en | | | vss (off) or vdd (on). It may switch at any time, VDD on or off, but once low it must stay low for at least 1 us: a shorter low pulse leaves VREF part-charged with the core off, and the wake-up was seen to take longer than 100 us at ss_cold, -20 C (doc/failures.md F27; see [Power-down](#power-down-pin-en)) |
| chip wiring over the cell | | none | no chip wire may cross LASVOR, on any layer from li1 to met5 (the LEF's obstruction; [Integration views](#integration-views)) |

## Characteristics

Nominal code 4. "corners" is tt, ss_cold and ff_hot as above; a range is the least and the
largest figure over them.

| parameter | condition | extracted | schematic | model | limit | run |
|---|---|---|---|---|---|---|
| VREF | tt, 1.8 V, 27 C | 0.7732 V | 0.7727 V | 0.7731 V | 0.74 to 0.86 V | vref bench; model bench |
| VREF | corners | 0.7575 (ff_hot) to 0.7907 V (ss_cold) | 0.7571 to 0.7902 V | 0.7574 to 0.7906 V | 0.70 to 0.90 V | vref bench; make model |
| VREF, model against extracted | -20 to 85 C, corners | | | at most 0.11 mV (0.105 tt, 0.105 ss_cold, 0.106 ff_hot) | at most 2 mV | model bench (model_agreement) |
| box TC, best of the 8 codes | -20 to 85 C, corners | 19.8 (tt, code 4), 19.5 (ss_cold, code 4), 20.2 ppm/C (ff_hot, code 5); code 4 at ff_hot 20.6 ppm/C; see [Trim](#trim) | 18.1, 17.7, 18.8 ppm/C (code 4 at all three) | 19.7, 19.4, 20.5 ppm/C (code 4) | at most 80 ppm/C | tc bench; model bench |
| line regulation | 1.62 to 1.98 V, -20 and 85 C, corners | 0.41 to 0.78 mV/V (0.78 at ss_cold, 85 C) | 0.45 to 0.78 mV/V | 0.35 to 0.55 mV/V | at most 4 mV/V; 1 mV/V design target, met | line bench; make model |
| largest local slope of VREF(VDD) | same | at most 1.03 mV/V (ss_cold, 85 C) | at most 1.04 mV/V | | at most 2 mV/V (design) | line bench |
| minimum supply: the knee of VREF(VDD) | -20 and 85 C, corners | at most 1.518 V (tt, -20 C); [Minimum supply](#minimum-supply) | at most 1.503 V | | at most 1.56 V (design, LASVOR architecture, section 10) | line bench (vdd_knee_v, row vdd_knee) |
| PSRR | 100 kHz, 1.8 V, 2 pF, corners | 38.7 (ff_hot) to 40.0 dB | 43.0 to 44.3 dB | 39.8 (tt), 42.2 (ss_cold at 1.62 V), 38.9 dB (ff_hot at 1.98 V); the top cell in the same runs 39.4, 41.6, 38.5 dB | at least 26 dB | psrr bench; model bench |
| PSRR | 1 kHz, 1.8 V, corners | 62.2 to 64.0 dB | 62.5 to 64.2 dB | 63.1 dB (tt) | | psrr bench (psrr_1k_db); make model |
| PSRR, least over frequency | 10 Hz to 10 MHz, 1.8 V | 35.5 dB at 282 kHz (ff_hot), 36.6 dB at 251 kHz (tt), 37.6 dB at 224 kHz (ss_cold) | | | | psrr bench (psrr.raw) |
| supply current | tt, 1.8 V, 27 C | 4.22 uA | 4.20 uA | | at most 12 uA | iq bench |
| start-up, 10 us ramp | from the source crossing 1.62 V to within 1%, -20 and 85 C, corners | 23.0 to 60.1 us (ss_cold); code 0 19.5 to 64.5 us | 19.9 to 55.0 us; code 0 15.6 to 58.7 us | | at most 100 us | startup bench; code 0: startup_code0 |
| start-up, 1 ms ramp | same | 0 (settled before VDD reaches 1.62 V), both codes | 0 | | at most 100 us | startup bench; startup_code0 |
| VREF's peak above its final value | both ramps, -20 and 85 C | at most 1.7% at code 4 and 5.3% at code 0 (ff_hot, -20 C, 10 us) | at most 2.4% and 6.0% | | at most 10% (design) | startup bench; startup_code0 |
| injector's final current against I5 | both ramps, -20 and 85 C | at most 0.0038% at code 4 and 0.0054% at code 0 (ff_hot, 85 C) | at most 0.0038% and 0.0054% | | at most 1% (design, DR24) | startup_probed; startup_probed_code0 |
| process tracking, VREF shift / VTH shift | ss and ff against tt, 27 C | 0.982 (ss) and 0.981 (ff) | 0.983 to 0.984 | | 0.8 to 1.2 | tracking bench |
| phase margin L1 / L2 / L3 | corners, other loops closed | 105.5 to 112.2 / 123.9 to 126.3 / 66.4 to 67.4 deg | 103.7 to 110.6 / 124.0 to 127.5 / 66.6 to 67.7 deg | | at least 45 deg | stability bench |
| output noise | 1 kHz, .noise (an estimate) | 0.60 to 0.65 uV/rtHz | 0.60 to 0.65 uV/rtHz | 0.60 to 0.65 uV/rtHz (an estimate); the top cell in the same runs 0.60 to 0.65 | at most 1 uV/rtHz (stretch) | noise bench; model bench |
| output noise, integrated | 0.5 to 150 Hz / 0.1 to 10 Hz, .noise (an estimate) | 28.7 to 29.2 / 25.5 to 26.0 uV rms | 28.6 to 29.1 / 25.3 to 25.9 uV rms | | | noise bench |
| box TC under mismatch | 30 fixed seeds, tt, code 4 | 11.0 to 30.0 ppm/C | 11.1 to 27.4 ppm/C | | at most 120 ppm/C (stretch) | tc_mc bench |
| area | the whole reference, MIMs included | 0.0128 mm2 | | | 0.013 mm2 for the noise row (DR22); the published design's 0.012 mm2 | `make layout` (AREA) |

The crossings (sf and fs at both ends, ff at 1.62 V, ss and ff with the passives swapped) give
VREF 0.743 to 0.804 V, TC at most 20.0 ppm/C (ff_hot_low, code 5), line at most 0.83 mV/V
(fs_hot), largest local slope at most 1.23 mV/V (fs_hot), the knee at most 1.530 V
(ff_hot_rc_high, -20 C), PSRR at least 38.8 dB (sf_hot) and start-up at most 78.5 us (sf_cold),
extracted (`signoff run signoff/lasvor_crossings.toml`; doc/crossings.md).

## Typical curves

All from the extracted run unless the caption says otherwise; drawn by doc/plots.py (`make
plots`) from that run's raw files and, for the model's histograms, from `make model`.

![VREF over temperature: three corners at code 4, and the eight codes at tt](vref_vs_temp.png)

![VREF over VDD from 1.40 V at -20 and 85 C, three corners, the specified range 1.62 to 1.98 V shaded, each curve's endpoint slope over that range and its knee in its label (line bench)](vref_vs_vdd.png)

![PSRR over frequency, 1.8 V, three corners](psrr.png)

![Start-up on a 10 us ramp, tt, codes 4 and 0, -20 and 85 C (the startup and startup_code0 benches of `signoff run signoff/lasvor.toml` on this tree, each die alone in its deck)](startup.png)

![Output noise density, .noise (an estimate), three corners](noise.png)

![VREF at 27 C and the trimmed TC over the mismatch seeds, with the model's 10,000 dies](mismatch.png)

## Minimum supply

The minimum supply is the knee of VREF against VDD (LASVOR architecture, section 10): the lowest
VDD from which the local slope of VREF(VDD) stays within 2 mV/V up to 1.98 V. The line bench
sweeps the source from 1.40 V in 10 mV steps, behind its 10 ohm, at code 4, and prints it as
vdd_knee_v, interpolated between the steps; 1.40 means that the slope holds down to the
sweep's floor, so there is no knee. The rows vdd_knee (corners) and vdd_knee_crossings ask at
most 1.56 V at both temperature ends; both are met. Extracted, from `signoff run
signoff/lasvor.toml` (corners) and `signoff run signoff/lasvor_crossings.toml` (crossings); as
the bench sweeps the supply, a die at -20 or 85 C is set by its process and passives alone, so
sf_cold and sf_hot read alike, as do fs_cold and fs_hot, and tt reads the same in both runs.

| corner or crossing | process | passives | knee at -20 C | knee at 85 C |
|---|---|---|---|---|
| tt | tt | nominal | 1.518 V | 1.416 V |
| ss_cold | ss | high | 1.516 V | 1.440 V |
| ff_hot | ff | low | 1.517 V | 1.40 (none) |
| sf_cold, sf_hot | sf | nominal | 1.496 V | 1.40 (none) |
| fs_cold, fs_hot | fs | nominal | 1.503 V | 1.511 V |
| ff_hot_low | ff | nominal | 1.524 V | 1.40 (none) |
| ss_cold_rc_low | ss | low | 1.498 V | 1.453 V |
| ff_hot_rc_high | ff | high | 1.530 V | 1.40 (none) |

On the schematic the knee reads 1.502, 1.496 and 1.503 V at -20 C and 1.425, 1.447 and 1.404 V
at 85 C at tt, ss_cold and ff_hot (`signoff sim signoff/lasvor.toml line --schematic`, with the
other benches of that run), and at most 1.518 V at the crossings (ff_hot_rc_high, -20 C;
`signoff sim signoff/lasvor_crossings.toml line --schematic`, with the other benches of that
run, on the tree of doc/failures.md F24, before the power-down pin; doc/crossings.md gives each
crossing with A - G and the VSD of MPa and MPb).

Below the knee at -20 C, VREF rises as VDD falls: G sits highest there, MPb's VSD at 1.50 V is
only 0.31 to 0.37 V, and its output conductance, which rises steeply as the VSD shrinks, pulls
Ia/Ib off. At 1.40 V VREF stands 0.99 to 1.24 mV above its value at 1.62 V at the corners (0.62
to 1.27 mV at the crossings), with a local slope of -11 to -27 mV/V; see the dashed curves in
the plot of VREF over VDD above. At 85 C the slope keeps its sign down to 1.40 V: VREF falls
slowly with VDD (0.25 to 0.50 mV lower at 1.40 than at 1.62 V), and the knees read at 85 C
(1.416 to 1.511 V) are where that slope passes +2 mV/V (figures read from the line bench's
line.raw of both runs). Inside the specified range the local slope at 1.62 V, -20 C is -0.20 to
+0.31 mV/V.

## Trim

The trim moves m, the mirror ratio of MP4 to MP1, by one unit of MP4's 33 fixed units a code
(segments of 1, 2 and 4 units behind trim0, trim1 and trim2). It sets the slope of VREF(T);
VREF at 0 K stays VTH0, so the slope pivots there and VREF at 27 C moves about 9 mV a code with
it. The absolute value of VREF is not trimmed.

<!-- trim table: generated by doc/plots.py from the tc bench's raw files (signoff run, tt, 1.8 V, extracted); do not edit -->
| code (trim2..0) | MP4 units | VREF at 27 C (V) | slope -20..85 C (uV/C) | box TC -20..85 C (ppm/C) |
|---|---|---|---|---|
| 0 (000) | 33 | 0.7361 | -96.3 | 132.0 |
| 1 (001) | 34 | 0.7456 | -74.5 | 101.1 |
| 2 (010) | 35 | 0.7550 | -52.9 | 71.3 |
| 3 (011) | 36 | 0.7642 | -31.4 | 42.3 |
| 4 (100) | 37 | 0.7732 | -10.1 | 19.8 |
| 5 (101) | 38 | 0.7822 | +11.2 | 19.9 |
| 6 (110) | 39 | 0.7910 | +32.3 | 40.6 |
| 7 (111) | 40 | 0.7998 | +53.5 | 65.9 |
<!-- end of trim table -->

The nominal die's zero-TC point lies about half an LSB above code 4: at tt the slope is
-10.1 uV/C at code 4 and +11.2 uV/C at code 5 (the table), so the two codes' boxes lie within
0.4 ppm/C of each other at every corner (19.8 and 19.9 ppm/C at tt, 19.5 and 19.6 at ss_cold,
20.6 and 20.2 at ff_hot), and the best code is 4 at tt and ss_cold and 5 at ff_hot (extracted,
tc bench); at the crossings it is 4 or 5 (doc/crossings.md). On the schematic the point sits
nearer code 4, which is the best at every corner and crossing. MP4 keeps its 33 fixed units: a
re-centre by a whole unit moves the point by a whole LSB, so it cannot centre it better.

**How to trim a die.** The slope step is about 21.4 uV/C a code at tt (the table), nearly the
same at every code.

1. Set code 4. Read VREF at -20 and 85 C, the ends of the range over which the table's slopes
   are taken, each after VDD has been up for at least 1 ms. VREF(T) is bowed, so a slope read
   over part of the range (27 to 85 C, for example) is biased and was seen to pick the code
   below the best one for many dies (doc/failures.md F28).
2. Slope s = (VREF(85 C) - VREF(-20 C)) / (105 C).
3. Code = 4 - round(s / 21.4 uV/C), kept within 0 to 7. Write it to the trim register.

A single-temperature trim is not possible: mismatch moves VREF's offset (sigma about 5.3 mV)
and its slope independently. Over 30 mismatch seeds the best code is 4 or 5 (extracted tc_mc:
22 and 8 dies); over the model's 10,000 dies it is 3 to 6 (57, 5,108, 4,781 and 54 dies at
codes 3, 4, 5 and 6).

## Start-up

LASVOR starts by itself. In lasvor_startup a long pull-up chain (MPU1-4, pfet_01v8 W 0.42 L 16
in series, gates on VREF) feeds the diode MND (nfet_01v8 W 0.5 L 4), whose mirror MNI (W 1.26 L
4, 2.5 times MND) pulls current out of the gate line PG while VREF is low; MPJ, one mirror unit
on PG, adds a quarter of I5 as the core comes up. The sense device MNS, nfet_01v8 W 0.42 L 10
with its gate on VREF, pulls MND's gate X low as VREF nears its running level and so releases
the injector; after release the start-up carries only MPJ's share through MNS. Start-up is timed
from the source's own crossing of 1.62 V (before its 10 ohm) to VREF within 1% of its final
value. The figures below are for a rail that rises from 0 V without pausing. A rail that dips
part-way and returns, or pauses part-way up, leaves VREF part-charged with the core off, and the
start-up then takes longer: it was seen to take longer than 100 us at ss_cold, -20 C, after a
dip to a few tenths of a volt and after a pause between 1.1 and 1.2 V (doc/failures.md F27). The
benches run each die alone in its deck: the nominal die (startup), the die at code 0, whose VREF
sits lowest above the release point (startup_code0), and a twin of each with the core's break
pins apart for the currents inside the core (startup_probed, startup_probed_code0).

- 10 us ramp: 23.0 us (ff_hot, -20 C) to 60.1 us (ss_cold, -20 C), extracted; 78.5 us at the
  sf_cold crossing. At code 0, 19.5 to 64.5 us, and 85.6 us at the sf_cold crossing (rows
  startup_code0 and startup_code0_crossings). The plan's design target of 40 us is missed at
  ss_cold and at the sf_cold, fs_cold, ss_cold_rc_low and ff_hot_low crossings (signoff/pending,
  doc/failures.md F12, F17); the row's limit of 100 us is met at both codes.
- 1 ms ramp: settled before the rail reaches 1.62 V.
- VREF's peak above its final value: at most 1.7% at code 4 and 5.3% at code 0 (ff_hot,
  -20 C, 10 us ramp); 6.0% at the fs_hot crossing, code 0.
- Release: 71 mV below the final VREF at code 0, ss_cold, -20 C (DR5 asks at least 50 mV
  there); at ff_hot, -20 C, code 0 the release comes 14 mV below it (DR5 sets no rule there).
- The injector after release: MNI's drain current, averaged over the last 50 us of the run,
  is at most 0.0038% of I5 at code 4 and 0.0054% at code 0 at the corners, and 0.0043% and
  0.0060% at the crossings (sf_hot), both ramps (rows startup_injector_final and
  startup_injector_final_code0, at most 1%; DR24).

## Power-down (pin en)

With en high LASVOR runs as the rest of this datasheet describes. With en low (LASVOR
architecture, section 9):

- PG is held at VDD by MPPG (pfet_01v8 W 0.42 L 1), so every mirror unit is off;
- VREF is pulled to vss by MNVR (nfet_01v8 W 0.42 L 2), a defined 0 V for the next stage;
- the start-up is disabled: MPEN (pfet_01v8 W 0.42 L 1) opens the kick's chain MPU1-4 at its
  top, so the chain, whose gates sit on VREF at 0 V, carries no current, and MNX (nfet_01v8
  W 0.42 L 1) holds X, the injector MNI's gate, at vss, so that MNI cannot pull PG against MPPG.

en's inverter (MPEI, MNEI, W 0.42 L 1 each) and the four switches sit in lasvor_startup. With
en high the switches are off and add leakage and capacitance only: PG's capacitance to ground
is 12.87 fF with them (`make pg-cap`), and MPPG's leakage into PG is within the injector's final
current, at most 0.0038% of I5 at ff_hot on the schematic (startup_probed bench).

Extracted, `signoff run signoff/lasvor.toml` on this tree, one die a deck (benches/enable.inc);
the wake-up and the mode changes are timed from en's edge to VREF within 1% of its final value,
and each bench's live check prints a failing figure for a die that does not start, stay off or
wake:

| figure | condition | tt | ss_cold | ff_hot | limit | bench |
|---|---|---|---|---|---|---|
| off current | en low, steady state (operating point), code 4 | 0.16 nA | 0.12 nA | 3.10 nA | at most 10 nA (design) | poweroff (off_current_na) |
| en falling: VREF under 50 mV | from en's falling edge, running die | 0.81 us | 1.00 us | 0.71 us | at most 20 us (design) | poweroff (vref_fall_us) |
| wake-up, VDD steady | code 4, -20 / 85 C | 36.5 / 37.8 us | 60.9 / 58.5 us | 22.0 / 24.8 us | at most 100 us (design) | wakeup |
| wake-up, VDD steady | code 0, -20 / 85 C | 37.4 / 39.0 us | 65.2 / 62.7 us | 16.0 / 21.4 us | at most 100 us (design) | wakeup_code0 |
| VREF's peak above its final value on wake-up | code 4 / code 0, both ends | 0 / 0.3% | 0 / 0 | 2.0 / 5.6% (-20 C) | at most 10% (design) | wakeup; wakeup_code0 |
| en low for 1 us and back | from en's return, running die | 37.6 us | 62.1 us | 25.5 us | at most 100 us (design) | en_pulse |
| en held low through the VDD ramp, raised at 100 us | from en's rising edge | 36.7 us | 59.9 us | 24.7 us | at most 100 us (design) | en_held_ramp |

The off current is leakage alone: at ff_hot it is mostly that of MP4's 38 mirror units
(pfet_01v8_lvt W 1 L 16, the trim segments included; about 72 pA each with the gate at VDD and
the full supply across), which flows into VREF and out through MNVR: 2.7 of the 3.1 nA (the
operating point with en low on the schematic, ff_hot).
After en falls the core's inner nodes drift for milliseconds on leakage alone, so the bench
takes the off current from the operating point with en low rather than from the transient.
The wake-up is the start-up from the zero state with VDD already at its level, so it takes the
start-up's time (see [Start-up](#start-up)), slowest at ss_cold. In the 1 us low pulse VREF
falls to 21, 49 and 12 mV at tt, ss_cold and ff_hot (en_pulse's vref_at_on_mv), well under the
sense device's release, so the start-up catches the die again. At ss, 1.62 V, 85 C the wake-up
after a 1 us pulse was seen to take longer than 66 us (doc/failures.md F27). The case of en tied
high through the ramp is the start-up row itself. A planted fault, the kick's chain left ungated
in power-down (MPEN's gate on vss, in the schematic and the layout alike), reads 166 nA at tt
and must fail the off_current row (signoff's [[fault]] startup_chain_ungated_off_current).

![Wake-up with VDD steady, -20 C, ss_cold and ff_hot, codes 4 and 0 (the wakeup and wakeup_code0 benches of `signoff run signoff/lasvor.toml` on this tree)](wakeup.png)

## Integration views

- **LEF**: build/layout/lasvor.lef, written by `make layout` (layout/lef.tcl, Magic's `lef
  write -hide` from the top cell's GDS), CLASS BLOCK, 143.03 x 89.80 um. Every pin is a pad
  on the cell's edge (see [Pins](#pins)), and one obstruction covers the whole cell on every
  layer from li1 to met5 with the pins cut out. signoff's lef check passes on it (`signoff run
  signoff/lasvor_layout.toml`), and tests/test_lef.py reads it back (the whole-cell
  obstruction on each layer, every pin reaching the cell's edge).
- **No chip wire may cross LASVOR.** The obstruction keeps a chip's router off the cell: the
  mirror row and PG's route lie in the gaps between drawn shapes, and a toggling metal4 wire
  along 100 um of PG's route couples 3 to 5 fF into PG and steps VREF by 2 to 4 mV (LASVOR
  design review, third round, DR26). Route around the cell, and keep the chip's power straps
  off it as well.
- **Symbol**: xschem/lasvor.sym, for a user's xschem schematic. Its X line calls the
  subcircuit lasvor with the pins in the order of spice/lasvor.spice (vdd vss vref trim0 trim1
  trim2 en) and writes no body: the user's deck includes spice/lasvor.spice with the levels
  under it (spice/lasvor_core.spice and the leaf netlists of `make netlist`), or the extracted
  netlist (`signoff extract signoff/lasvor_layout.toml lasvor` writes
  build/extracted/lasvor.spice). tests/test_symbol.py netlists a small user schematic
  (tests/cases/lasvor_user.sch) and compares the X line's pins with the .subckt line.
- **Antenna diodes**: each gate-only input (trim0, trim1, trim2, en) has the kit's N+ on p-well
  diode (sky130_fd_pr__diode_pw2nd_05v5, 0.4347 um2, the size of the one in
  sky130_fd_sc_hd__diode_2) to vss, drawn beside its pin, so that a chip's router may hang any
  length of wire on it. The LEF gives each input's ANTENNAGATEAREA (0.85 um2 for a trim pin,
  1.69 um2 for en, diode included as Magic counts it). signoff checks no antennas; `make
  antenna` runs Magic's antenna check on the top cell's extraction in CI and prints
  antenna_violations = 0 (layout/antenna.py; it fails when the check cannot run).

## Supply rejection and ripple

The loops give little gain at 100 kHz: the gate line PG follows VDD through its bypass (PG's
capacitance to ground 12.87 fF, extracted, `make pg-cap`, against CB, about 3.6 pF of MIM to
VDD), and the output capacitor works against 1/gm of MN6. PSRR is 62.2 to 65.3 dB up to
1 kHz, falls to 38.7 to 40.0 dB at 100 kHz and has its least, 35.5 to 37.6 dB, between 224 and
282 kHz (extracted, psrr bench). The schematic reads 43.0 dB at 100 kHz at ff_hot: the
extraction adds about 37 fF from VDD and 24 fF from PG to VREF (36.5 and 24.0 fF in the top
cell's extraction of `signoff run signoff/lasvor_layout.toml`), which costs the plan's 40 dB
design target at tt and ff_hot (39.4 dB at tt, 38.7 dB at ff_hot; ss_cold reads 40.00 dB, just
on it) and at all eight crossings (signoff/pending).

**Line regulation.** At DC the loops hold I4 against VDD; what is left is the drift of m (the
mirror's output conductance) and of the pair's drain voltages. MN5's drain feeds the gate line
PG, which follows VDD, so MN5 alone moved its VGS, and the error node A with it, with the
supply (DIBL at L 2), and MN1 turned that into VREF. MN5C, nfet_01v8_lvt W 6 L 0.5 with its
gate on A, stands between MN5's drain and PG as a self-cascode and keeps that swing off MN5's
drain: A moves about -0.5 mV from 1.62 to 1.98 V, against -2.5 mV without it (schematic,
doc/failures.md F24). Line regulation between the ends is 0.41 to 0.78 mV/V at the corners
and at most 0.83 mV/V at the crossings (fs, 85 C), the largest local slope at most 1.03 and
1.23 mV/V (extracted, line bench).

**Ripple from logic on the same rail** (`make ripple`, record build/ripple/CORNER/ripple.txt,
on this tree: LASVOR with MN5C and MN1/MN2 W 48 L 2.45, as extracted). The aggressor is
ripple_lfsr, 32 sky130_fd_sc_hd flops toggling as an LFSR (logic/), taken through the stock
OpenROAD flow on sky130hd (`make flow`) and simulated at transistor level from the kit's cell
netlists, with each routed net's capacitance from its SPEF lumped to ground. It draws its
current from LASVOR's rail while LASVOR, as extracted, runs at the nominal code with its 2 pF
load. The supply network, with its values in ripple/ripple.sp: an ideal regulator behind 2 ohm
and 5 nH (board, bond wires and package), and 50 kit MIMs of 30 x 30 um (91 pF) of on-chip
decoupling; the clock is 1 MHz with 1 ns edges through 100 ohm into a kit clkbuf_2; each q
output drives a kit inv_1. The spectrum is taken over 32 whole clock periods after LASVOR has
settled, with its settling drift removed; rejection is 20 log of the rail's amplitude over
VREF's at each harmonic.

| figure | tt (1.8 V, 27 C) | ss_cold (1.62 V, -20 C) | ff_hot (1.98 V, 85 C) |
|---|---|---|---|
| rail ripple, peak / peak to peak | 9.32 / 16.5 mV | 5.99 / 11.6 mV | 12.2 / 20.9 mV |
| VREF ripple, peak / peak to peak | 0.106 / 0.188 mV | 0.070 / 0.135 mV | 0.136 / 0.234 mV |
| rail at 1, 2, 3 MHz | 1.45, 5.21, 1.45 uV | 1.27, 4.43, 1.27 uV | 1.68, 6.37, 1.68 uV |
| VREF at 1, 2, 3 MHz | 16.1, 57.8, 15.5 nV | 13.8, 47.4, 13.3 nV | 22.4, 76.0, 19.1 nV |
| rejection at 1 to 5 MHz | 39.1 to 39.5 dB | 39.3 to 39.6 dB | 37.5 to 38.9 dB |
| the same deck's AC check, 1 to 5 MHz | 38.6 to 39.0 dB | 39.0 to 39.4 dB | 37.2 to 38.7 dB |
| the same deck's AC check, 100 kHz | 39.4 dB | 41.4 dB | 38.9 dB |
| supply current, LASVOR / in all | 4.22 / 5.56 uA | 3.75 / 4.89 uA | 4.73 / 6.39 uA |
| LASVOR settled (within 1%) from | 46.0 us | 66.5 us | 35.0 us |
| run time, one ngspice thread | 24 min | 24 min | 25 min |

The tt column is one `make ripple RIPPLE_CORNER=tt` on this tree (the flow, the top cell's
extraction, the routed netlist, then the run); ss_cold and ff_hot are `python3 -m ripple.run
--corner CORNER` in the same tree, started once `make ripple` had written the routed netlist and
the extraction (the last step of `make ripple RIPPLE_CORNER=CORNER`); the three ran side by
side, one ngspice thread each. Each runs at the corner's process, supply and temperature
(passives typical), LASVOR extracted, the aggressor routed; the clock starts at 120 us, and its
32 outputs shift by one bit each cycle (11.3 toggling a cycle on average), checked in every
run. Every figure met: VREF's ripple stays within 0.15 mV peak while the rail rings by up to
12 mV. Against the design before the headroom change (MN1/MN2 W 16 L 8, MN5 W 4 L 2) VREF's
ripple is within 0.009 mV peak of its figures and the rejection at 1, 2 and 3 MHz within
0.4 dB; against the tree before the power-down pin (that tree's ripple runs: VREF 0.110, 0.070
and 0.143 mV peak, rejection 39.3 to 39.7, 39.5 to 39.8 and 38.0 to 39.0 dB at 1 to 5 MHz)
within 0.008 mV peak, the rejection 0.1 to 0.5 dB lower.

The rail's ripple is mostly the ringing of the 5 nH with the decoupling near 200 MHz at each
clock edge; its tones at the clock's harmonics are a few uV, and VREF's tens of nV, under
ngspice's voltage tolerance (1 uV), so each record carries a small-signal check of the same deck
(AC from the regulator, the logic in reset): the tones' rejection agrees with it within
0.5 dB at every corner. At reltol 1e-4 and 3e-5 the tones agree within 3% (8 periods, tt; a
check made on an earlier tree and not repeated on this one; doc/failures.md F15 and F16 give
the two traps met on the way). Every rejection meets the psrr row's 26 dB, which is set at
100 kHz.

## Noise

Output noise at 1 kHz is 0.622 (tt), 0.603 (ss_cold) and 0.652 uV/rtHz (ff_hot), within the
stretch row of 1 uV/rtHz and the plan's design target of 0.9 (extracted, noise bench, .noise:
an estimate, as ngspice has no noise in transient). The density is flicker noise below a few
kHz: 11.8 uV/rtHz at 1 Hz, 3.7 at 10 Hz, 1.3 at 100 Hz, over a white floor of about 0.45
uV/rtHz at 10 kHz (tt). The shares of the power at 1 kHz, tt: MN6 34.8%, MN1/MN2 18.4%,
MN4/MN4b 15.2%, MPa/MPb 13.9%, Q2/Q3 10.9%, MP1/MPc/MP4 6.8%, MN5/MN5L/MN5C under 0.05% (the
noise bench's post script).
The model's estimate, from .noise of the device replicas and the held core at their operating
points combined through the equations' gains, is 0.618 / 0.596 / 0.651 uV/rtHz at tt / ss_cold
/ ff_hot (bench model; `make model`, build/model/report.txt).

The noise bench also integrates .noise over two bands (onoise_total, 50 points a decade; an
estimate like the density):

| band | tt | ss_cold | ff_hot |
|---|---|---|---|
| ECG band, 0.5 to 150 Hz | 28.8 uV rms | 28.7 uV rms | 29.2 uV rms |
| 0.1 to 10 Hz | 25.6 uV rms | 25.5 uV rms | 26.0 uV rms |

**What a 12-bit ADC sees.** An ADC that takes VREF as its reference converts Vin/VREF, so
VREF's noise enters as a gain error of Vin/VREF times that noise: at a full-scale input, 29 uV
rms against one LSB of 0.773 V / 4096 = 189 uV is 0.15 LSB rms, about 1 LSB peak to peak over
the ECG band (6.6 sigma), and 37 ppm of full scale; at a tenth of full scale, a typical ECG
amplitude after the front end, it is a tenth of that. The ADC's own quantisation noise
(LSB / sqrt 12 = 0.29 LSB rms) is larger. The 0.1 to 10 Hz part, 26 uV rms, appears as slow
wander of the conversion gain (33 ppm rms), under the ECG's baseline wander; a ratiometric
front end that derives its input range from the same VREF cancels it.

## Mismatch and yield

The absolute value of VREF is untrimmed, so its spread under mismatch is the die's; the slope
is trimmed. Three records, all at tt, 1.8 V:

| figure | tc_mc, 30 fixed seeds, extracted | tc_mc, 30 seeds, schematic | model, 10,000 dies |
|---|---|---|---|
| VREF at 27 C, code 4 | 0.763 to 0.784 V, sigma 5.3 mV | 0.764 to 0.778 V, sigma 4.4 mV | mean 0.7730 V, sigma 5.4 mV, 0.754 to 0.794 V |
| box TC at code 4 | 11.0 to 30.0 ppm/C, median 17.7 | 11.1 to 27.4 ppm/C, median 16.3 | median 19.9, 99th percentile 39.7 ppm/C |
| box TC at the best code | 11.0 to 20.7 ppm/C, median 16.7 | 11.1 to 20.1 ppm/C, median 15.0 | median 15.9, 99th percentile 20.1, largest 21.1 ppm/C |
| best code | 4, 5: 22, 8 dies | 3, 4, 5: 1, 20, 9 dies | 3, 4, 5, 6: 57, 5,108, 4,781, 54 dies |
| Ia/Ib | sigma 0.81% (schematic leaves beside each die) | sigma 1.02% | from the mirror units' sigma |
| yield, tc row (80 ppm/C after trim) | 30 of 30 | 30 of 30 | 1.0000 |
| yield, vref_typical (0.74 to 0.86 V at code 4) | 30 of 30 | 30 of 30 | 1.0000 |

The extracted and schematic records are the tc_mc bench (`signoff run signoff/lasvor.toml`; the
schematic one `signoff sim signoff/lasvor.toml tc_mc --schematic`). The model's record is
build/model/yield.txt, made by `make model` (`python3 -m model --dies 10000 --seed 1`): each die
draws the mismatch of MN6 (VGS sigma 0.48 mV), MN4 (current sigma 0.18%), every mirror unit of
MP4, MPc, MPa and MPb (current sigma 2.20% a unit), MN1/MN2 (VGS sigma 0.57 mV each) and the
PNPs (VEB sigma 0.07 mV), sigmas from 100 separate instances of each replica under the kit's
mismatch in the model bench at tt; VREF(T) of each die is solved at the eight codes and the die
takes the code of least box TC, as the tc bench does. No die of 10,000 leaves 0.74 to
0.86 V: the larger gates of the third round (doc/failures.md F17) halved VREF's sigma. With the
nominal die's zero-TC point half an LSB above code 4 (see [Trim](#trim)), a die takes code 4 or
5 about equally often, and the box at code 4 alone spreads wider (30.0 ppm/C at most over the
30 seeds) than at the best code.

## Layout

![The top cell lasvor](layout.png)

One Magic script (layout/lasvor.tcl, `make layout`) draws lasvor_core, lasvor_startup,
lasvor_out (the 9 pF MIM) and the top cell, 0.0128 mm2 (12,844 um2, `make layout`'s AREA line).
lasvor_core holds, from the bottom: one interdigitated PMOS mirror row of 104 units
(pfet_01v8_lvt W 1 L 16: MP1, MPa, MPb, MPc, MP4 and its trim segments, each device's centroid
on the row's centre, dummies at both ends), which sets the cell's width; its routing channel;
and, under the MIM slots, the MN4/MN4b/MN6 stacks (W 2 L 8 fingers, common-centroid in one
column), the 5 x 5 PNP array (Q2 in the centre, the eight Q3 around it, a ring of dummies),
MN1/MN2 (twelve W 4 L 2.45 fingers each in the order MN2 | MN1 | MN2, MN1's twelve in the
middle and MN2's as two halves of six, each device in its own p-well in deep n-well), MN5 (two
W 9 L 2 fingers) over MN5L, and beside MN5 its self-cascode MN5C (one nfet_01v8_lvt finger of
W 6 L 0.5, with its own substrate tap; see [Supply rejection](#supply-rejection-and-ripple)).
Over the PNP array lie only lasvor_out's plates (bottom plate VSS): the bypass CB (bottom plate
VDD) sits in the left column, and the gaps between the four output plates over the array cross
at Q2's centre, so that opposite units of the centroid see the same metal (LASVOR design
review, third round, DR23). CA's five 10 x 10 units stand in a column at the right edge. No
MIM lies over the mirror row or PG's route; PG's capacitance to ground is 12.87 fF (budget
50 fF; `make pg-cap`; 11.77 fF before the power-down switch MPPG joined PG). lasvor_startup
holds, in r0c3, the kick, MPJ, the injector mirror and the sense device, with en's inverter
and the four power-down switches in a PMOS row and an NMOS row beside them. The top cell's pins
are pads on its bottom edge, under the mirror row, strapped up to the core, but for vref's,
which sits on the top edge over the output capacitor's VREF plates, so that no VREF wire
crosses the mirror row (doc/failures.md F26); the four antenna diodes sit beside the trim
inputs and on en's wire. DRC is clean in the kit's KLayout deck and
in Magic's full rules, and each of the four cells matches its schematic in LVS (lasvor 168
devices, lasvor_core 149, lasvor_startup 14, lasvor_out 1; `signoff run
signoff/lasvor_layout.toml`, SIGNOFF PASS, vref_drawn 0.7575 to 0.7907 V).

## What is not met

Listed in signoff/pending, which CI prints; all three are design targets of the plan (LASVOR
architecture, sections 5 and 10), not rows of the specification, whose limits are met:

- Start-up within 40 us: 60.1 us at ss_cold, 78.5 us at the sf_cold crossing, 64.5 and 85.6 us
  at code 0 (extracted; the row's limit of 100 us is met; doc/failures.md F12, F17).
- PSRR of 40 dB at 100 kHz: 38.7 dB at ff_hot, 38.8 dB at the sf_hot crossing (extracted; the
  row's limit of 26 dB is met; 43.0 dB on the schematic at ff_hot).
- L3's DC return ratio of 20 dB: 18.7 dB at ss_cold and 12.1 dB at the sf_cold crossing
  (stability bench, tdc_l3_db, extracted); L3's phase margin, which the row judges, is 66.4 deg
  or more at the corners and 65.7 deg or more at the crossings (doc/failures.md F23).

Line regulation's 1 mV/V design target, which the headroom change for the knee had missed at
85 C (1.006 to 1.042 mV/V at four points with MN1/MN2 W 40 L 3; doc/failures.md F21), is met
again with MN5C and MN1/MN2 W 48 L 2.45: at most 0.78 mV/V at the corners and 0.83 mV/V at the
crossings (fs, 85 C), extracted (doc/failures.md F24).
