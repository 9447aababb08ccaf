# LASVOR

LASVOR is a resistorless, op-amp-free voltage reference for the always-on domain of a wearable
ECG chip, on SKY130. Its output VREF is the zero-kelvin extrapolated threshold of the kit's
nfet_01v8 (0.84 V at the nominal trim code on the schematic), flat over -20 to 85 C, from a
1.8 V rail (1.62 to 1.98 V) shared with logic, so supply rejection sets every choice. It draws
about 4.7 uA. It is the saturated-MOS reference of Zhou, Deng, Ma and Huang (*A novel voltage
reference without the operational amplifier and resistors*, section II) carried over to 1.8 V
devices and vertical PNPs.

Status: first whole circuit at transistor level (schematic). Layout, extraction, the
error-and-noise model and the ripple aggressor's logic are not built yet; signoff/pending
lists them with every row not yet met.

## Block diagram

```
            VDD ──┬──────────────┬───────────────┬──────────────────────┐
                  │              │               │                      │
           lasvor_startup   lasvor_loops: MP1 (diode) ═ PG ═ MPa  MPb  MPc      lasvor_sum: MP4 (42 + trim 1,2,4 units)
           pull-up, sense,       │  ▲ mn5d         │A    │G    │D3 (d3i)          │
           injector ──► PG       │  MN5 ◄── A      │     │     │                  ▼ VREF ──► lasvor_out (MIM, 9 pF) ──► next stage
                                 │  │ d3f          ▼     ▼     ▼                  MN6 (gate = drain)
                                 │  ▼        lasvor_ptat: MN1  MN2 (common-gate pair, lvt, weak inversion)
                                 │  D3 ◄────────  Q3 x8 on D3 ── MN4 (triode, gate VREF): VD3 = VT ln 8
                                 │                Q2 x1 on D2 ── MN4b (replica)
            VSS ─────────────────┴──────────────────────────────────────────────────────┘
```

VREF = VTH + Vov(MN6). MN4, in deep triode with its gate on VREF, carries
I4 = uCox K4 (Vov - VD/2) VD with VD = VT ln 8 (the PNPs' delta-VBE); MP4 mirrors m·I4 into
MN6, so Vov = n VD [m r + sqrt(m^2 r^2 - m r)] (r = K4/K6) rises with T as fast as VTH falls,
and VREF = VTH0. The error node A (MN1 against MPa) drives MN5, which sets the gate line PG
through the diode MP1: three negative feedback loops (L1 through D3, L2 through PG, L3 through
MPc) hold I4 against VDD. Trim (trim2..trim0, static) moves m and so the slope only.

## Results

Figures from `signoff run signoff/lasvor.toml` (its report in build/signoff/lasvor/), on the
schematic (xschem leaves with junction areas, estimated wire loads), nominal code 4 unless a
row says otherwise. (E) rows are to be judged on the extracted layout, which is not drawn yet.

RESULTS_TABLE

## Commands

The main job, the whole reference at transistor level at one corner (default shown):

    make sim CORNER=tt TEMP=27 VDD=1.8

The tests: pytest on the measurement code, then `signoff run` on each configuration in signoff/:

    make test

`make netlist` writes the leaf netlists from the xschem sources into build/netlist/.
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
  stability, noise, tc, tracking, tc_mc; nominal.inc holds the nominal code and the live window.
- `lasvor/`: the measurement code (raw files, box TC, PSRR, settling, threshold extraction) and
  `make sim`; `tests/`: its tests, with inputs in tests/cases/ and the planted faults in
  tests/faults/.
- `docs/`: failures.md (each design failure, cause and fix), review.md (the design-review
  findings, each with the test or run that shows it), datasheet.md.

## Changes from the published design

- 1.8 V devices (nfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt) in place of the paper's 0.18 um set,
  and the supply narrowed to 1.62 to 1.98 V, the chip's rail.
- Vertical pnp_05v5 in place of free-collector bipolars: their collector is the substrate, so
  MN4 moves from the emitter to Q3's base, with the replica MN4b under Q2's base; E2 = E3 is
  forced by a common-gate pair (MN1, MN2) with no amplifier.
- N = 8 to fit a 3x3 common-centroid PNP array.
- MN5 drives D3 and the gate line rather than the bipolar bases; MPc injects 75% of I4 into D3.
- Three-bit slope trim on m (42 + 1, 2, 4 units), which moves the slope only.
- The current mirror is pfet_01v8_lvt, not pfet_01v8 as the plan had it: pfet_01v8's |VGS|
  (about 1.2 V at these currents, -20 C) would leave the gate line too low for MN5 at 1.62 V
  (docs/failures.md, F1). MN1/MN2 sit in isolated p-wells with body to source, for headroom.
