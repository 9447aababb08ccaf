# LASVOR

LASVOR is a resistorless, op-amp-free voltage reference for the always-on domain of a wearable
ECG chip, on SKY130. Its output VREF is the zero-kelvin extrapolated threshold of the kit's
nfet_01v8 (0.852 V at the nominal trim code, schematic, tt), flat over -20 to 85 C, from a
1.8 V rail (1.62 to 1.98 V) shared with logic, so supply rejection sets every choice. It
draws 4.95 uA (schematic, tt, iq bench). It is the saturated-MOS reference of Zhou, Deng, Ma
and Huang (*A novel voltage reference without the operational amplifier and resistors*,
section II) carried over to 1.8 V devices and vertical PNPs.

Status: first whole circuit at transistor level (schematic). Layout, extraction, the
error-and-noise model and the ripple aggressor's logic are not built yet; signoff/pending
lists them with every row not yet met.

## Block diagram

```
 vdd ──┬───────────────────┬──────────────────────────────────────┬──────────────────┐
       │ lasvor_startup    │ lasvor_loops                         │ lasvor_sum       │
       │  pull-up (gate    │  MP1 diode ══ PG ══ MPa   MPb   MPc  │  MP4: 43 units   │
       │  on VREF) -> X    │   │ mn5d          │A    │G    │d3i  │  + trim 1, 2, 4  │
       │  MNS senses VREF  │  MN5 <── A        │     │     │     │  (trim2..trim0)  │
       │  MNI pulls PG ────┼─> PG   │ d3f      │     │     │     │        │ VREF    │
       │                   │        └──────────┼─────┼─────┴──> D3        v         │
       │                   │ lasvor_ptat       v     v          │      MN6 (diode)  │
       │                   │  MN1 ── E2 ─ Q2 x1 (base on MN4b)  │                   │
       │                   │  MN2 ── E3 ─ Q3 x8 (base on D3) ───┘  lasvor_out:      │
       │                   │  MN4 (triode, gate VREF) on D3: VD3 = VT ln 8          │
       │                   │                                          MIM 9 pF on VREF
 vss ──┴───────────────────┴───────────────────────────────────────────────────────────
```

VREF = VTH + Vov(MN6). MN4, in deep triode with its gate on VREF, carries
I4 = uCox K4 (Vov - VD/2) VD with VD = VT ln 8 (the PNPs' delta-VBE); MP4 mirrors m·I4 into
MN6, so Vov = n VD [m r + sqrt(m^2 r^2 - m r)] (r = K4/K6) rises with T as fast as VTH falls,
and VREF = VTH0. The error node A (MN1 against MPa) drives MN5, which sets the gate line PG
through the diode MP1: three negative feedback loops (L1 through D3, L2 through PG, L3 through
MPc) hold I4 against VDD. Trim (trim2..trim0, static) moves m, which sets the slope; the
0 K intercept stays near VTH0 (about 2 mV a code), while VREF at 27 C moves about 8 mV a code.

## Results

Figures from one `signoff run signoff/lasvor.toml` on this tree (SIGNOFF OPEN; its report in
build/signoff/lasvor/), all on the schematic: xschem leaves with junction areas and the
estimated wire loads of the SPICE levels, at the three locked corners (tt 1.8 V 27 C, ss 1.62 V
-20 C, ff 1.98 V 85 C), nominal code 4 unless a row says otherwise. The datasheet,
docs/datasheet.md, has the curves and the trim table.

| row (locked limit) | figure, worst corner | range over the corners | status |
|---|---|---|---|
| vref_typical (0.74 to 0.86 V) | 0.852 V, tt | | met, schematic |
| vref_corners (0.70 to 0.90 V) | 0.872 V, ss_cold | 0.836 to 0.872 V | met, schematic |
| tc, best of eight codes (80 ppm/C, E) | 30.5 ppm/C, ff_hot | 20.8 to 30.5; best code 4 everywhere | met, schematic only |
| line_regulation, -20 and 85 C (4 mV/V, E) | 1.36 mV/V, ss_cold -20 C | 0.87 to 1.36 | met, schematic only |
| psrr_100k, 1.8 V, 2 pF (26 dB, E) | 40.0 dB, ff_hot | 40.0 to 40.8 dB | met, schematic only |
| supply_current, tt (12 uA) | 4.95 uA | | met, schematic |
| startup, 10 us and 1 ms ramps (100 us, E) | 13.2 us, ss_cold 85 C 10 us | 0 to 13.2 us | met, schematic only |
| process_tracking, ss and ff (0.8 to 1.2) | 0.951 | 0.951 to 0.952 | met, schematic |
| loop1_phase_margin (45 deg) | 113 deg, ff_hot | 113 to 130 | met, schematic |
| loop2_phase_margin (45 deg) | 124 deg, ff_hot | 124 to 126 | met, schematic |
| loop3_phase_margin (45 deg) | none: a positive remainder at the plan's break (printed -180) | | missed, pending (docs/failures.md F7) |
| model_agreement (2 mV) | model not built | | pending |
| noise_1k, stretch (1 uV/rtHz) | 1.95 uV/rtHz, ff_hot (.noise, an estimate) | 1.83 to 1.95 | missed, stretch, listed in pending |
| tc_mismatch, stretch, 30 seeds (120 ppm/C) | 30.1 ppm/C | 19.7 to 30.1 | met, schematic |
| logic_bench, logic_reset, logic_route, setup and hold slack | aggressor logic not built | | pending |

"Schematic only" marks the (E) rows, which the specification judges on the extracted layout:
they stand met on the schematic until `make layout` and `make pex` exist (signoff/pending).
Design targets of the plan not met yet: line regulation 1 mV/V (1.36 at ss_cold, -20 C), L1's
return ratio of 20 dB at DC (it reads -7 dB at 1 Hz and crosses unity near 200 kHz).

## Commands

The main job, the whole reference at transistor level at one corner (default shown):

    make sim CORNER=tt TEMP=27 VDD=1.8

The tests: pytest on the measurement code, then `signoff run` on each configuration in signoff/:

    make test

`make netlist` writes the leaf netlists from the xschem sources into build/netlist/.

The layout (one Magic script, layout/lasvor.tcl) and its sign-off of kind analog (DRC, LVS of each
drawn cell, VREF on the top cell's extraction):

    make netlist layout
    signoff run signoff/lasvor_layout.toml
    make pg-cap          # PG's capacitance to ground from the extraction, budget 50 fF
    make layout-plot     # doc/layout.png
`bash .ci/run` installs what is used, builds, runs `make test` and prints signoff/pending.

## Sign-off

The project needs the machine's `signoff` command (`signoff help`): it runs the benches at the
locked corners and judges every row of the specification. Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means everything that failed stands in signoff/pending, which CI
prints. The locked limits are a copy, signoff/lasvor.limits.toml, included by
signoff/lasvor.toml.

## Layout of the project

- `xschem/`: the leaves, one block a file: lasvor_startup, lasvor_ptat, lasvor_loops (with the
  MN5 branch), lasvor_sum (the summing pair and the trim), lasvor_out. Each device's size has
  its reason beside it.
- `spice/`: the hand-written levels lasvor_core (ptat + loops + sum) and lasvor (the reference).
- `benches/`: one ngspice deck (or command bench) a row: vref, iq, line, psrr, startup,
  stability, noise, tc, tracking, tc_mc; nominal.inc holds the nominal code and the live window,
  split.inc and probed.inc the reference with its split nets brought out (loop breaks, ammeters).
- `lasvor/`: the measurement code (raw files, box TC, PSRR, settling, threshold extraction) and
  `make sim`; `tests/`: its tests, with inputs in tests/cases/ and the planted faults in
  tests/faults/.
- `layout/`: lasvor.tcl, the Magic script that draws lasvor_core, lasvor_startup, lasvor_out and
  the top cell lasvor into build/layout/; plot.py (doc/layout.png) and pg_cap.py.
- `docs/`: failures.md (each design failure, cause and fix), review.md (the design-review
  findings, each with the test or run that shows it), datasheet.md.

## Changes from the published design

- 1.8 V devices (nfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt) in place of the paper's 0.18 um set,
  and the supply narrowed to 1.62 to 1.98 V, the chip's rail.
- Vertical pnp_05v5 in place of free-collector bipolars: their collector is the substrate, so
  MN4 moves from the emitter to Q3's base, with the replica MN4b under Q2's base; E2 = E3 is
  forced by a common-gate pair (MN1, MN2) with no amplifier.
- N = 8 to fit a 3x3 common-centroid PNP array.
- MN5 drives D3 and the gate line rather than the bipolar bases; MPc injects 87.5% of I4 into D3 (the plan asks for at least 75%).
- Three-bit slope trim on m (43 fixed units + 1, 2, 4), which moves the slope only.
- The current mirror is pfet_01v8_lvt, not pfet_01v8 as the plan had it: pfet_01v8's |VGS|
  (about 1.2 V at these currents, -20 C) would leave the gate line too low for MN5 at 1.62 V
  (docs/failures.md, F1). MN1/MN2 sit in isolated p-wells with body to source, for headroom.
