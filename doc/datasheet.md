# LASVOR datasheet

LASVOR is a resistorless, op-amp-free voltage reference for the always-on domain of a mixed-signal
chip on SKY130. Its output is the zero-kelvin threshold of the kit's nfet_01v8: about 0.774 V,
flat over -20 to 85 C after a 3-bit slope trim, from a 1.62 to 1.98 V rail that it may share with
logic. It draws about 3 uA and takes 0.0118 mm2 with its output capacitor.

- VREF 0.774 V (tt), 0.757 to 0.792 V over the three corners, untrimmed.
- Box TC after trim 13.6 to 17.5 ppm/C over -20 to 85 C at the corners.
- Line regulation at most 1.04 mV/V; PSRR at 100 kHz at least 39.7 dB.
- 2.96 uA at 1.8 V, 27 C; start-up within 52 us of the rail crossing 1.62 V at the corners.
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

Unless a line says otherwise, the trim code is 4 (the nominal die), VREF carries the 2 pF next
stage (a kit MIM) and the supply comes through 10 ohm.

## Pins

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V. Shared with logic: see [Supply rejection](#supply-rejection-and-ripple) |
| vss | ground | the PNPs' collectors are the substrate: tie vss to the substrate's ground |
| vref | output | VREF, about 0.774 V. 9 pF on chip (lasvor_out). High impedance: drive only capacitive inputs (a comparator's or an ADC's reference gate, 2 pF characterised); buffer it for any DC load |
| trim0, trim1, trim2 | input, static | slope trim from a trim register, CMOS levels (vss or vdd), trim2 the MSB; code 4 (100) is the nominal die. Never left floating |

## Operating conditions

| parameter | min | max | note |
|---|---|---|---|
| VDD | 1.62 V | 1.98 V | 1.8 V devices only (nfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt, pfet_01v8, pnp_05v5) |
| temperature | -20 C | 85 C | the TC, line and start-up rows hold at both ends |
| load on vref | | 2 pF, capacitive | beside the 9 pF on chip; no DC load |
| trim inputs | | | static during operation: each code step moves VREF by about 9 mV |

## Characteristics

Nominal code 4. "corners" is tt, ss_cold and ff_hot as above; a range is the least and the
largest figure over them.

| parameter | condition | extracted | schematic | model | limit | run |
|---|---|---|---|---|---|---|
| VREF | tt, 1.8 V, 27 C | 0.7737 V | 0.7733 V | 0.7736 V | 0.74 to 0.86 V | vref bench; model bench |
| VREF | corners | 0.7569 (ff_hot) to 0.7922 V (ss_cold) | 0.7565 to 0.7917 V | 0.7568 to 0.7920 V | 0.70 to 0.90 V | vref bench; make model |
| VREF, model against extracted | -20 to 85 C, corners | | | at most 0.17 mV (0.167 tt, 0.163 ss_cold, 0.173 ff_hot) | at most 2 mV | model bench (model_agreement) |
| box TC, best of the 8 codes | -20 to 85 C, corners | 13.6 (tt), 17.1 (ss_cold), 17.5 ppm/C (ff_hot); best code 4 | 14.4, 18.1, 17.1 ppm/C | 13.5, 17.1, 17.4 ppm/C (code 4) | at most 80 ppm/C | tc bench; model bench |
| line regulation | 1.62 to 1.98 V, -20 and 85 C, corners | 0.38 to 1.04 mV/V | 0.41 to 1.04 mV/V | 0.53 to 0.77 mV/V | at most 4 mV/V | line bench; make model |
| largest local slope of VREF(VDD) | same | at most 1.46 mV/V | at most 1.48 mV/V | | at most 2 mV/V (design) | line bench |
| PSRR | 100 kHz, 1.8 V, 2 pF, corners | 39.7 (ff_hot) to 40.8 dB | 41.7 to 42.9 dB | 40.5 (tt), 43.4 (ss_cold at 1.62 V), 39.7 dB (ff_hot at 1.98 V); the top cell in the same runs 40.2, 42.9, 39.4 dB | at least 26 dB | psrr bench; model bench |
| PSRR | 1 kHz, 1.8 V, corners | 60.7 to 61.6 dB | 60.8 to 61.4 dB | 61.2 dB (tt) | | psrr bench (psrr_1k_db); make model |
| PSRR, least over frequency | 10 Hz to 10 MHz, 1.8 V | 34.5 dB at 355 kHz (ff_hot), 35.7 dB at 316 kHz (tt) | | | | psrr bench (psrr.raw) |
| supply current | tt, 1.8 V, 27 C | 2.96 uA | 2.95 uA | | at most 12 uA | iq bench |
| start-up, 10 us ramp | from the source crossing 1.62 V to within 1%, -20 and 85 C, corners | 13.8 to 51.4 us (ss_cold) | 14.4 to 46.4 us | | at most 100 us | startup bench |
| start-up, 1 ms ramp | same | 0 (settled before VDD reaches 1.62 V) | 0 | | at most 100 us | startup bench |
| VREF's peak above its final value | both ramps, codes 4 and 0, -20 and 85 C | at most 7.8% (ff_hot, -20 C, 10 us) | at most 8.5% | | at most 10% (design) | startup bench |
| process tracking, VREF shift / VTH shift | ss and ff against tt, 27 C | 0.937 | 0.939 | | 0.8 to 1.2 | tracking bench |
| phase margin L1 / L2 / L3 | corners, other loops closed | 95.6 to 101.8 / 122.9 to 132.5 / 66.2 to 68.4 deg | 94.0 to 100.2 / 123.8 to 135.1 / 68.1 to 70.6 deg | | at least 45 deg | stability bench |
| output noise | 1 kHz, .noise (an estimate) | 1.27 to 1.28 uV/rtHz | 1.26 to 1.27 uV/rtHz | 1.26 to 1.27 uV/rtHz (an estimate); the top cell in the same runs 1.27 to 1.28 | at most 1 uV/rtHz (stretch): missed | noise bench; model bench |
| box TC under mismatch | 30 fixed seeds, tt, code 4 | 13.2 to 32.9 ppm/C | 13.5 to 26.2 ppm/C | | at most 120 ppm/C (stretch) | tc_mc bench |
| area | the whole reference, MIMs included | 0.0118 mm2 | | | 0.012 mm2 (the published design's) | `make pg-cap` |

The crossings (sf and fs at both ends, ff at 1.62 V, ss and ff with the passives swapped) give
VREF 0.742 to 0.807 V, TC at most 19.3 ppm/C, line at most 1.17 mV/V, PSRR at least 40.0 dB and
start-up at most 66.6 us (sf_cold), extracted (doc/crossings.md).

## Typical curves

All from the extracted run unless the caption says otherwise; drawn by doc/plots.py (`make
plots`) from that run's raw files and, for the model's histograms, from `make model`.

![VREF over temperature: three corners at code 4, and the eight codes at tt](vref_vs_temp.png)

![VREF over VDD at -20 and 85 C, three corners](vref_vs_vdd.png)

![PSRR over frequency, 1.8 V, three corners](psrr.png)

![Start-up on a 10 us ramp, tt, codes 4 and 0, -20 and 85 C](startup.png)

![Output noise density, .noise (an estimate), three corners](noise.png)

![VREF at 27 C and the trimmed TC over the mismatch seeds, with the model's 10,000 dies](mismatch.png)

## Trim

The trim moves m, the mirror ratio of MP4 to MP1, by one unit of MP4's 32 fixed units a code
(segments of 1, 2 and 4 units behind trim0, trim1 and trim2). It sets the slope of VREF(T);
VREF at 0 K stays VTH0, so the slope pivots there and VREF at 27 C moves about 9 mV a code with
it. The absolute value of VREF is not trimmed.

<!-- trim table: generated by doc/plots.py from the tc bench's raw files (signoff run, tt, 1.8 V, extracted); do not edit -->
| code (trim2..0) | MP4 units | VREF at 27 C (V) | slope -20..85 C (uV/C) | box TC -20..85 C (ppm/C) |
|---|---|---|---|---|
| 0 (000) | 32 | 0.7367 | -87.0 | 119.5 |
| 1 (001) | 33 | 0.7463 | -64.5 | 87.9 |
| 2 (010) | 34 | 0.7556 | -42.4 | 57.5 |
| 3 (011) | 35 | 0.7647 | -20.5 | 30.6 |
| 4 (100) | 36 | 0.7737 | +1.1 | 13.6 |
| 5 (101) | 37 | 0.7826 | +22.6 | 31.5 |
| 6 (110) | 38 | 0.7914 | +43.8 | 54.4 |
| 7 (111) | 39 | 0.8000 | +65.0 | 80.1 |
<!-- end of trim table -->

**How to trim a die.** The slope step is about 21.7 uV/C a code at tt (the table), nearly the
same at every code.

1. Set code 4. Read VREF at two temperatures T1 and T2 as far apart as the test flow allows
   (for example 27 and 85 C), each after VDD has been up for at least 1 ms.
2. Slope s = (VREF(T2) - VREF(T1)) / (T2 - T1).
3. Code = 4 - round(s / 21.7 uV/C), kept within 0 to 7. Write it to the trim register.

A single-temperature trim is not possible: mismatch moves VREF's offset (sigma about 11 mV)
and its slope independently. Over 30 mismatch seeds the best code is 3, 4 or 5 (extracted
tc_mc: 7, 20 and 3 dies); over the model's 10,000 dies it is 1 to 6 (2,322, 5,377 and 2,037
dies at codes 3, 4 and 5, 263 at 2 and 6, one at 1).

## Start-up

LASVOR starts by itself: lasvor_startup senses VREF on a device of MN6's unit finger, injects a
current into the gate line PG while VREF is low, and releases it as VREF rises; after release it
draws no current. Start-up is timed from the source's own crossing of 1.62 V (before its 10 ohm)
to VREF within 1% of its final value.

- 10 us ramp: 13.8 us (ff_hot) to 51.4 us (ss_cold, -20 C), extracted; 66.6 us at the sf_cold
  crossing. The plan's design target of 40 us is missed at ss_cold and sf_cold (signoff/pending,
  doc/failures.md F12); the row's limit of 100 us is met.
- 1 ms ramp: settled before the rail reaches 1.62 V.
- VREF's peak above its final value: at most 7.8% (ff_hot, -20 C, 10 us ramp, code 0).
- Release: 68 mV below the final VREF at code 0, ss_cold, -20 C (DR5 asks at least 50 mV
  there); at ff_hot, -20 C, code 0 the release comes 9 mV below it (DR5 sets no rule there).

## Supply rejection and ripple

The loops give little gain at 100 kHz: the gate line PG follows VDD through its bypass (PG's
capacitance to ground 8.75 fF, extracted, against CB, about 3.6 pF of MIM to VDD), and the output
capacitor works against 1/gm of MN6. PSRR is 61 dB up to about 1 kHz, falls to 40 dB at
100 kHz and has its least, 34.5 to 36.9 dB, near 300 kHz (extracted, psrr bench).

**Ripple from logic on the same rail** (`make ripple`, record build/ripple/CORNER/ripple.txt).
The aggressor is ripple_lfsr, 32 sky130_fd_sc_hd flops toggling as an LFSR (logic/), taken
through the stock OpenROAD flow on sky130hd (`make flow`) and simulated at transistor level from
the kit's cell netlists, with each routed net's capacitance from its SPEF lumped to ground. It
draws its current from LASVOR's rail while LASVOR, as extracted, runs at the nominal code with
its 2 pF load. The supply network, with its values in ripple/ripple.sp: an ideal regulator
behind 2 ohm and 5 nH (board, bond wires and package), and 50 kit MIMs of 30 x 30 um (91 pF) of
on-chip decoupling; the clock is 1 MHz with 1 ns edges through 100 ohm into a kit clkbuf_2; each
q output drives a kit inv_1. The spectrum is taken over 32 whole clock periods after LASVOR has
settled, with its settling drift removed; rejection is 20 log of the rail's amplitude over
VREF's at each harmonic.

| figure | tt (1.8 V, 27 C) | ss_cold (1.62 V, -20 C) | ff_hot (1.98 V, 85 C) |
|---|---|---|---|
| rail ripple, peak / peak to peak | 9.34 / 16.5 mV | 6.00 / 11.6 mV | 12.2 / 21.0 mV |
| VREF ripple, peak / peak to peak | 0.108 / 0.191 mV | 0.068 / 0.133 mV | 0.139 / 0.240 mV |
| rail at 1, 2, 3 MHz | 1.45, 5.21, 1.45 uV | 1.27, 4.43, 1.27 uV | 1.68, 6.37, 1.68 uV |
| VREF at 1, 2, 3 MHz | 15.7, 57.9, 14.9 nV | 13.2, 48.1, 13.2 nV | 22.0, 77.1, 17.9 nV |
| rejection at 1 to 5 MHz | 39.1 to 39.8 dB | 39.3 to 39.7 dB | 37.7 to 39.5 dB |
| the same deck's AC check, 1 to 5 MHz | 37.8 to 38.7 dB | 38.7 to 39.0 dB | 36.3 to 38.5 dB |
| the same deck's AC check, 100 kHz | 40.2 dB | 42.6 dB | 39.8 dB |
| supply current, LASVOR / in all | 2.96 / 4.31 uA | 2.41 / 3.55 uA | 3.61 / 5.28 uA |
| LASVOR settled (within 1%) from | 38.7 us | 58.0 us | 27.7 us |
| run time, one ngspice thread | 30 min | 29 min | 28 min |

The tt column is one `make ripple` on a clean clone; ss_cold and ff_hot are `python3 -m
ripple.run --corner CORNER` in the same clone after it (the last step of `make ripple
RIPPLE_CORNER=CORNER`). Each runs at the corner's process, supply and temperature (passives
typical), LASVOR extracted, the aggressor routed; the clock
starts at 120 us, and its 32 outputs shift by one bit each cycle (11.3 toggling a cycle on
average), checked in every run. Every figure met: VREF's ripple stays within 0.14 mV peak while
the rail rings by up to 12 mV.

The rail's ripple is mostly the ringing of the 5 nH with the decoupling near 200 MHz at each
clock edge; its tones at the clock's harmonics are a few uV, and VREF's tens of nV, under
ngspice's voltage tolerance (1 uV), so each record carries a small-signal check of the same deck
(AC from the regulator, the logic in reset): the tones' rejection agrees with it within
1.5 dB at every corner. At reltol 1e-4 and 3e-5 the tones agree within 3% (8 periods, tt; doc/failures.md
F15 and F16 give the two traps met on the way). Every rejection meets the psrr row's 26 dB,
which is set at 100 kHz.

## Noise

Output noise at 1 kHz is 1.27 to 1.28 uV/rtHz (extracted, noise bench, .noise: an estimate, as
ngspice has no noise in transient), missing the stretch row of 1 uV/rtHz. The shares of the
power at tt: MN6 32%, Q2/Q3 28%, MN1/MN2 21%, MPa/MPb 9%, MN4/MN4b 8%. The model's estimate,
from .noise of the device replicas and the held core at their operating points combined
through the equations' gains, is 1.26 to 1.27 uV/rtHz at the corners (`make model`,
build/model/report.txt).

## Mismatch and yield

The absolute value of VREF is untrimmed, so its spread under mismatch is the die's; the slope
is trimmed. Three records, all at tt, 1.8 V:

| figure | tc_mc, 30 fixed seeds, extracted | tc_mc, 30 seeds, schematic | model, 10,000 dies |
|---|---|---|---|
| VREF at 27 C, code 4 | 0.748 to 0.795 V, sigma 11.2 mV | 0.749 to 0.793 V, sigma 8.9 mV | mean 0.7735 V, sigma 12.1 mV, 0.725 to 0.825 V |
| box TC at code 4 | 13.2 to 32.9 ppm/C | 13.5 to 26.2 ppm/C | median 20.6, 99th percentile 48.3 ppm/C |
| box TC at the best code | 11.2 to 21.4 ppm/C, median 16.3 | 13.5 to 21.3 ppm/C | median 17.1, 99th percentile 21.6, largest 23.1 ppm/C |
| best code | 3, 4, 5: 7, 20, 3 dies | 3, 4, 5: 5, 24, 1 dies | 3, 4, 5: 2,322, 5,377, 2,037 dies; 2 and 6: 263; 1: one |
| Ia/Ib | sigma 1.40% (schematic leaves beside each die) | sigma 1.28% | from the mirror units' sigma |
| yield, tc row (80 ppm/C after trim) | 30 of 30 | 30 of 30 | 1.0000 |
| yield, vref_typical (0.74 to 0.86 V at code 4) | 30 of 30 | 30 of 30 | 0.9970 |

The extracted and schematic records are the tc_mc bench (`signoff run signoff/lasvor.toml`; the
schematic one `signoff sim signoff/lasvor.toml tc_mc --schematic`). The model's record is
build/model/yield.txt, made by `make model` (`python3 -m model --dies 10000 --seed 1`): each die
draws the mismatch of MN6 (VGS sigma 1.07 mV), MN4 (current sigma 0.44%), every mirror unit of
MP4, MPc, MPa and MPb (current sigma 2.35% a unit), MN1/MN2 (VGS sigma 1.56 mV each) and the
PNPs (VEB sigma 0.07 mV), sigmas from 100 separate instances of each replica under the kit's
mismatch in the model bench at tt; VREF(T) of each die is solved at the eight codes and the die
takes the code of least box TC, as the tc bench does. The 30 dies of 10,000 outside 0.74 to 0.86 V all lie
below the floor, 2.8 sigma or more under the mean of the untrimmed VREF.

## Layout

![The top cell lasvor](layout.png)

One Magic script (layout/lasvor.tcl, `make layout`) draws lasvor_core (the 3x3 PNP centroid in
a ring of dummies, one interdigitated PMOS mirror row with dummies at both ends, MN1/MN2 in
their own p-wells, the MN4/MN4b/MN6 fingers common-centroid), lasvor_startup, lasvor_out (the
9 pF MIM) and the top cell. DRC is clean in the kit's KLayout deck and in Magic's full rules, and
each of the four cells matches its schematic in LVS (`signoff run signoff/lasvor_layout.toml`,
SIGNOFF PASS). No MIM lies over the mirror row or PG's route.

## What is not met

Listed in signoff/pending, which CI prints:

- Output noise at 1 kHz, 1.27 to 1.28 uV/rtHz against the stretch row's 1 uV/rtHz (one attempt,
  doc/failures.md F11).
- Start-up within the plan's 40 us design target: 51.4 us at ss_cold, 66.6 us at sf_cold
  (doc/failures.md F12).
