# LASVOR datasheet

LASVOR is a resistorless, op-amp-free voltage reference for the always-on domain of a mixed-signal
chip on SKY130. Its output is the zero-kelvin threshold of the kit's nfet_01v8: about 0.774 V,
flat over -20 to 85 C after a 3-bit slope trim, from a 1.62 to 1.98 V rail that it may share with
logic. It draws about 4.2 uA and takes 0.0128 mm2 with its output capacitor.

- VREF 0.774 V (tt), 0.758 to 0.791 V over the three corners, untrimmed.
- Box TC after trim 14.9 to 15.7 ppm/C over -20 to 85 C at the corners.
- Line regulation at most 0.90 mV/V; PSRR at 100 kHz at least 38.9 dB.
- Output noise 0.64 to 0.70 uV/rtHz at 1 kHz, 31 uV rms over the ECG band (0.5 to 150 Hz).
- 4.23 uA at 1.8 V, 27 C; start-up within 62 us of the rail crossing 1.62 V at the corners.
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
| VREF | tt, 1.8 V, 27 C | 0.7736 V | 0.7728 V | 0.7735 V | 0.74 to 0.86 V | vref bench; model bench |
| VREF | corners | 0.7584 (ff_hot) to 0.7910 V (ss_cold) | 0.7578 to 0.7900 V | 0.7583 to 0.7909 V | 0.70 to 0.90 V | vref bench; make model |
| VREF, model against extracted | -20 to 85 C, corners | | | at most 0.11 mV (0.107 tt, 0.106 ss_cold, 0.108 ff_hot) | at most 2 mV | model bench (model_agreement) |
| box TC, best of the 8 codes | -20 to 85 C, corners | 14.9 (tt), 15.7 (ss_cold), 15.5 ppm/C (ff_hot); best code 4 | 14.1, 13.6, 14.6 ppm/C | 14.9, 15.7, 15.4 ppm/C (code 4) | at most 80 ppm/C | tc bench; model bench |
| line regulation | 1.62 to 1.98 V, -20 and 85 C, corners | 0.21 to 0.90 mV/V | 0.24 to 0.87 mV/V | 0.19 to 0.67 mV/V | at most 4 mV/V | line bench; make model |
| largest local slope of VREF(VDD) | same | at most 1.63 mV/V | at most 1.25 mV/V | | at most 2 mV/V (design) | line bench |
| PSRR | 100 kHz, 1.8 V, 2 pF, corners | 38.9 (ff_hot) to 39.9 dB | 42.5 to 43.4 dB | 39.6 (tt), 41.3 (ss_cold at 1.62 V), 38.9 dB (ff_hot at 1.98 V); the top cell in the same runs 39.4, 41.0, 38.7 dB | at least 26 dB | psrr bench; model bench |
| PSRR | 1 kHz, 1.8 V, corners | 60.9 to 63.6 dB | 61.5 to 64.0 dB | 62.0 dB (tt) | | psrr bench (psrr_1k_db); make model |
| PSRR, least over frequency | 10 Hz to 10 MHz, 1.8 V | 35.6 dB at 282 kHz (ff_hot), 36.7 dB at 251 kHz (tt) | | | | psrr bench (psrr.raw) |
| supply current | tt, 1.8 V, 27 C | 4.23 uA | 4.20 uA | | at most 12 uA | iq bench |
| start-up, 10 us ramp | from the source crossing 1.62 V to within 1%, -20 and 85 C, corners | 24.8 to 61.7 us (ss_cold); code 0 23.7 to 66.7 us | 22.1 to 56.5 us; code 0 20.2 to 60.9 us | | at most 100 us | startup bench; code 0: startup_code0 |
| start-up, 1 ms ramp | same | 0 (settled before VDD reaches 1.62 V), both codes | 0 | | at most 100 us | startup bench; startup_code0 |
| VREF's peak above its final value | both ramps, -20 and 85 C | at most 1.7% at code 4 and 5.3% at code 0 (ff_hot, -20 C, 10 us) | at most 2.5% and 6.1% | | at most 10% (design) | startup bench; startup_code0 |
| injector's final current against I5 | both ramps, -20 and 85 C | at most 0.0042% at code 4 and 0.0059% at code 0 (ff_hot, 85 C, 10 us ramp) | at most 0.0042% and 0.0059% | | at most 1% (design, DR24) | startup_probed; startup_probed_code0 |
| process tracking, VREF shift / VTH shift | ss and ff against tt, 27 C | 0.990 | 0.999 | | 0.8 to 1.2 | tracking bench |
| phase margin L1 / L2 / L3 | corners, other loops closed | 101.4 to 110.1 / 122.2 to 122.7 / 63.5 to 63.8 deg | 98.1 to 106.9 / 120.5 to 122.7 / 62.7 to 63.0 deg | | at least 45 deg | stability bench |
| output noise | 1 kHz, .noise (an estimate) | 0.64 to 0.70 uV/rtHz | 0.64 to 0.70 uV/rtHz | 0.63 to 0.70 uV/rtHz (an estimate); the top cell in the same runs 0.64 to 0.70 | at most 1 uV/rtHz (stretch) | noise bench; model bench |
| output noise, integrated | 0.5 to 150 Hz / 0.1 to 10 Hz, .noise (an estimate) | 31.0 to 31.3 / 28.4 to 28.7 uV rms | 30.9 to 31.3 / 28.2 to 28.7 uV rms | | | noise bench |
| box TC under mismatch | 30 fixed seeds, tt, code 4 | 11.2 to 32.3 ppm/C | 12.5 to 29.3 ppm/C | | at most 120 ppm/C (stretch) | tc_mc bench |
| area | the whole reference, MIMs included | 0.0128 mm2 | | | 0.013 mm2 for the noise row (DR22); the published design's 0.012 mm2 | `make layout` (AREA) |

The crossings (sf and fs at both ends, ff at 1.62 V, ss and ff with the passives swapped) give
VREF 0.743 to 0.804 V, TC at most 17.5 ppm/C, line at most 0.99 mV/V, PSRR at least 39.0 dB and
start-up at most 79.7 us (sf_cold), extracted (doc/crossings.md).

## Typical curves

All from the extracted run unless the caption says otherwise; drawn by doc/plots.py (`make
plots`) from that run's raw files and, for the model's histograms, from `make model`.

![VREF over temperature: three corners at code 4, and the eight codes at tt](vref_vs_temp.png)

![VREF over VDD at -20 and 85 C, three corners](vref_vs_vdd.png)

![PSRR over frequency, 1.8 V, three corners](psrr.png)

![Start-up on a 10 us ramp, tt, codes 4 and 0, -20 and 85 C (the startup and startup_code0 benches of the clean-clone CI run, each die alone in its deck)](startup.png)

![Output noise density, .noise (an estimate), three corners](noise.png)

![VREF at 27 C and the trimmed TC over the mismatch seeds, with the model's 10,000 dies](mismatch.png)

## Trim

The trim moves m, the mirror ratio of MP4 to MP1, by one unit of MP4's 33 fixed units a code
(segments of 1, 2 and 4 units behind trim0, trim1 and trim2). It sets the slope of VREF(T);
VREF at 0 K stays VTH0, so the slope pivots there and VREF at 27 C moves about 9 mV a code with
it. The absolute value of VREF is not trimmed.

<!-- trim table: generated by doc/plots.py from the tc bench's raw files (signoff run, tt, 1.8 V, extracted); do not edit -->
| code (trim2..0) | MP4 units | VREF at 27 C (V) | slope -20..85 C (uV/C) | box TC -20..85 C (ppm/C) |
|---|---|---|---|---|
| 0 (000) | 33 | 0.7368 | -92.3 | 126.6 |
| 1 (001) | 34 | 0.7463 | -70.5 | 95.7 |
| 2 (010) | 35 | 0.7557 | -48.8 | 65.8 |
| 3 (011) | 36 | 0.7649 | -27.2 | 37.3 |
| 4 (100) | 37 | 0.7739 | -5.8 | 17.0 |
| 5 (101) | 38 | 0.7829 | +15.6 | 24.3 |
| 6 (110) | 39 | 0.7918 | +36.9 | 46.0 |
| 7 (111) | 40 | 0.8006 | +58.1 | 71.6 |
<!-- end of trim table -->

**How to trim a die.** The slope step is about 21.7 uV/C a code at tt (the table), nearly the
same at every code.

1. Set code 4. Read VREF at two temperatures T1 and T2 as far apart as the test flow allows
   (for example 27 and 85 C), each after VDD has been up for at least 1 ms.
2. Slope s = (VREF(T2) - VREF(T1)) / (T2 - T1).
3. Code = 4 - round(s / 21.7 uV/C), kept within 0 to 7. Write it to the trim register.

A single-temperature trim is not possible: mismatch moves VREF's offset (sigma about 5.7 mV)
and its slope independently. Over 30 mismatch seeds the best code is 4 or 5 (extracted tc_mc:
27 and 3 dies); over the model's 10,000 dies it is 2 to 6 (600, 7,476 and 1,914 dies at codes
3, 4 and 5, one at 2, nine at 6).

## Start-up

LASVOR starts by itself. In lasvor_startup a long pull-up chain (MPU1-4, pfet_01v8 W 0.42
L 16 in series, gates on VREF) feeds the diode MND (nfet_01v8 W 0.5 L 4), whose mirror MNI (W 1.26 L 4, 2.5 times MND)
pulls current out of the gate line PG while VREF is low; MPJ, one mirror unit on PG, adds a
quarter of I5 as the core comes up. The sense device MNS, nfet_01v8 W 0.42 L 10 with its gate
on VREF, pulls MND's gate X low as VREF nears its running level and so releases the injector;
after release the start-up carries only MPJ's share through MNS. Start-up is timed from the
source's own crossing of 1.62 V (before its 10 ohm) to VREF within 1% of its final value. The
benches run each die alone in its deck: the nominal die (startup), the die at code 0, whose
VREF sits lowest above the release point (startup_code0), and a twin of each with the core's
break pins apart for the currents inside the core (startup_probed, startup_probed_code0).

- 10 us ramp: 24.8 us (ff_hot, -20 C) to 61.7 us (ss_cold, -20 C), extracted; 79.6 us at the
  sf_cold crossing. At code 0, 23.7 to 66.7 us, and 87.2 us at the sf_cold crossing (rows
  startup_code0 and startup_code0_crossings). The plan's design target of 40 us is missed at
  ss_cold and at the slow crossings (signoff/pending, doc/failures.md F12, F17); the row's
  limit of 100 us is met at both codes.
- 1 ms ramp: settled before the rail reaches 1.62 V.
- VREF's peak above its final value: at most 1.7% at code 4 and 5.3% at code 0 (ff_hot,
  -20 C, 10 us ramp); 6.0% at the fs_hot crossing, code 0.
- Release: 72 mV below the final VREF at code 0, ss_cold, -20 C (DR5 asks at least 50 mV
  there); at ff_hot, -20 C, code 0 the release comes 15 mV below it (DR5 sets no rule there).
- The injector after release: MNI's drain current, averaged over the last 50 us of the run,
  is at most 0.0042% of I5 at code 4 and 0.0059% at code 0 at the corners, and 0.0066% at the
  crossings, both ramps (rows startup_injector_final and startup_injector_final_code0, at
  most 1%; DR24).

## Supply rejection and ripple

The loops give little gain at 100 kHz: the gate line PG follows VDD through its bypass (PG's
capacitance to ground 10.66 fF, extracted, against CB, about 3.6 pF of MIM to VDD), and the
output capacitor works against 1/gm of MN6. PSRR is 61 to 64 dB up to about 1 kHz, falls to
38.9 to 39.9 dB at 100 kHz and has its least, 35.6 to 37.7 dB, near 250 kHz (extracted, psrr
bench). The schematic reads 42.5 dB at 100 kHz at ff_hot: the extraction adds about 36 fF from
VDD and 24 fF from PG to VREF, which costs the plan's 40 dB design target at every corner
(signoff/pending).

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
| rail ripple, peak / peak to peak | 9.32 / 16.5 mV | 5.99 / 11.6 mV | 12.2 / 20.9 mV |
| VREF ripple, peak / peak to peak | 0.111 / 0.197 mV | 0.071 / 0.137 mV | 0.144 / 0.247 mV |
| rail at 1, 2, 3 MHz | 1.45, 5.21, 1.45 uV | 1.27, 4.43, 1.27 uV | 1.68, 6.37, 1.68 uV |
| VREF at 1, 2, 3 MHz | 15.6, 56.3, 15.1 nV | 13.8, 46.7, 13.0 nV | 21.8, 75.0, 19.0 nV |
| rejection at 1 to 5 MHz | 39.3 to 39.6 dB | 39.3 to 39.8 dB | 37.7 to 38.9 dB |
| the same deck's AC check, 1 to 5 MHz | 38.7 to 39.1 dB | 39.1 to 39.5 dB | 37.2 to 38.7 dB |
| the same deck's AC check, 100 kHz | 39.4 dB | 40.8 dB | 39.0 dB |
| supply current, LASVOR / in all | 4.23 / 5.57 uA | 3.76 / 4.90 uA | 4.75 / 6.42 uA |
| LASVOR settled (within 1%) from | 47.1 us | 67.8 us | 36.3 us |
| run time, one ngspice thread | 30 min | 29 min | 29 min |

The tt column is one `make ripple` on a clean clone; ss_cold and ff_hot are `python3 -m
ripple.run --corner CORNER` in the same clone, started once `make ripple` had written the
routed netlist and the extraction (the last step of `make ripple RIPPLE_CORNER=CORNER`). Each runs at the corner's process, supply and temperature (passives
typical), LASVOR extracted, the aggressor routed; the clock
starts at 120 us, and its 32 outputs shift by one bit each cycle (11.3 toggling a cycle on
average), checked in every run. Every figure met: VREF's ripple stays within 0.15 mV peak while
the rail rings by up to 12 mV.

The rail's ripple is mostly the ringing of the 5 nH with the decoupling near 200 MHz at each
clock edge; its tones at the clock's harmonics are a few uV, and VREF's tens of nV, under
ngspice's voltage tolerance (1 uV), so each record carries a small-signal check of the same deck
(AC from the regulator, the logic in reset): the tones' rejection agrees with it within
0.8 dB at every corner. At reltol 1e-4 and 3e-5 the tones agree within 3% (8 periods, tt; doc/failures.md
F15 and F16 give the two traps met on the way). Every rejection meets the psrr row's 26 dB,
which is set at 100 kHz.

## Noise

Output noise at 1 kHz is 0.664 (tt), 0.643 (ss_cold) and 0.698 uV/rtHz (ff_hot), within the
stretch row of 1 uV/rtHz and the plan's design target of 0.9 (extracted, noise bench, .noise:
an estimate, as ngspice has no noise in transient). The density is flicker noise below a few
kHz: 13 uV/rtHz at 1 Hz, 4.0 at 10 Hz, 1.4 at 100 Hz, over a white floor of about 0.5 uV/rtHz
at 10 kHz (tt). The shares of the power at 1 kHz, tt: MN6 30.5%, MN1/MN2 24.7%, MPa/MPb 15.9%,
MN4/MN4b 13.3%, Q2/Q3 9.5%, MP1/MPc/MP4 5.9% (the noise bench's post script). The model's
estimate, from .noise of the device replicas and the held core at their operating points
combined through the equations' gains, is 0.659 / 0.634 / 0.695 uV/rtHz at tt / ss_cold /
ff_hot (bench model, extracted run; `make model`, build/model/report.txt).

The noise bench also integrates .noise over two bands (onoise_total, 50 points a decade; an
estimate like the density):

| band | tt | ss_cold | ff_hot |
|---|---|---|---|
| ECG band, 0.5 to 150 Hz | 31.0 uV rms | 31.0 uV rms | 31.3 uV rms |
| 0.1 to 10 Hz | 28.4 uV rms | 28.4 uV rms | 28.7 uV rms |

**What a 12-bit ADC sees.** An ADC that takes VREF as its reference converts Vin/VREF, so
VREF's noise enters as a gain error of Vin/VREF times that noise: at a full-scale input, 31 uV
rms against one LSB of 0.774 V / 4096 = 189 uV is 0.16 LSB rms, about 1 LSB peak to peak over
the ECG band (6.6 sigma), and 40 ppm of full scale; at a tenth of full scale, a typical ECG
amplitude after the front end, it is a tenth of that. The ADC's own quantisation noise
(LSB / sqrt 12 = 0.29 LSB rms) is larger. The 0.1 to 10 Hz part, 28 uV rms, appears as slow
wander of the conversion gain (37 ppm rms), under the ECG's baseline wander; a ratiometric
front end that derives its input range from the same VREF cancels it.

## Mismatch and yield

The absolute value of VREF is untrimmed, so its spread under mismatch is the die's; the slope
is trimmed. Three records, all at tt, 1.8 V:

| figure | tc_mc, 30 fixed seeds, extracted | tc_mc, 30 seeds, schematic | model, 10,000 dies |
|---|---|---|---|
| VREF at 27 C, code 4 | 0.765 to 0.784 V, sigma 5.7 mV | 0.759 to 0.785 V, sigma 5.8 mV | mean 0.7734 V, sigma 5.4 mV, 0.754 to 0.794 V |
| box TC at code 4 | 11.2 to 32.3 ppm/C | 12.5 to 29.3 ppm/C | median 17.4, 99th percentile 33.7 ppm/C |
| box TC at the best code | 11.2 to 21.2 ppm/C, median 16.1 | 10.7 to 21.0 ppm/C, median 16.0 | median 16.6, 99th percentile 21.2, largest 22.6 ppm/C |
| best code | 4, 5: 27, 3 dies | 3, 4, 5: 5, 24, 1 dies | 3, 4, 5: 600, 7,476, 1,914 dies; 2: one; 6: nine |
| Ia/Ib | sigma 0.90% (schematic leaves beside each die) | sigma 0.70% | from the mirror units' sigma |
| yield, tc row (80 ppm/C after trim) | 30 of 30 | 30 of 30 | 1.0000 |
| yield, vref_typical (0.74 to 0.86 V at code 4) | 30 of 30 | 30 of 30 | 1.0000 |

The extracted and schematic records are the tc_mc bench (`signoff run signoff/lasvor.toml`; the
schematic one `signoff sim signoff/lasvor.toml tc_mc --schematic`). The model's record is
build/model/yield.txt, made by `make model` (`python3 -m model --dies 10000 --seed 1`): each die
draws the mismatch of MN6 (VGS sigma 0.48 mV), MN4 (current sigma 0.18%), every mirror unit of
MP4, MPc, MPa and MPb (current sigma 2.19% a unit), MN1/MN2 (VGS sigma 0.55 mV each) and the
PNPs (VEB sigma 0.07 mV), sigmas from 100 separate instances of each replica under the kit's
mismatch in the model bench at tt; VREF(T) of each die is solved at the eight codes and the die
takes the code of least box TC, as the tc bench does. No die of 10,000 leaves 0.74 to
0.86 V: the larger gates of the third round (doc/failures.md F17) halved VREF's sigma.

## Layout

![The top cell lasvor](layout.png)

One Magic script (layout/lasvor.tcl, `make layout`) draws lasvor_core, lasvor_startup,
lasvor_out (the 9 pF MIM) and the top cell, 0.0128 mm2 (12,844 um2, `make layout`'s AREA line).
lasvor_core holds, from the bottom: one interdigitated PMOS mirror row of 104 units
(pfet_01v8_lvt W 1 L 16: MP1, MPa, MPb, MPc, MP4 and its trim segments, each device's centroid
on the row's centre, dummies at both ends), which sets the cell's width; its routing channel;
and, under the MIM slots, the MN4/MN4b/MN6 stacks (W 2 L 8 fingers, common-centroid in one
column), the 5 x 5 PNP array (Q2 in the centre, the eight Q3 around it, a ring of dummies),
MN1/MN2 (W 4 L 8 fingers in the order MN2 | MN1 | MN2, each device in its own p-well in deep
n-well), MN5 and MN5L. Over the PNP array lie only lasvor_out's plates (bottom plate VSS): the
bypass CB (bottom plate VDD) sits in the left column, and the gaps between the four output
plates over the array cross at Q2's centre, so that opposite units of the centroid see the same
metal (LASVOR design review, third round, DR23). CA's five 10 x 10 units stand in a column at
the right edge. No MIM lies over the mirror row or PG's route; PG's capacitance to ground is
10.66 fF (budget 50 fF; `make pg-cap`). DRC is clean in the kit's KLayout deck and in Magic's
full rules, and each of the four cells matches its schematic in LVS (`signoff run
signoff/lasvor_layout.toml`, SIGNOFF PASS, vref_drawn 0.758 to 0.791 V).

## What is not met

Listed in signoff/pending, which CI prints; both are design targets of the plan, not rows of
the specification:

- Start-up within 40 us: 61.7 us at ss_cold, 79.7 us at the sf_cold crossing (extracted; the
  row's limit of 100 us is met; doc/failures.md F12).
- PSRR of 40 dB at 100 kHz: 38.9 dB at ff_hot (extracted; the row's limit of 26 dB is met).
