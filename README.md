# LASVOR

LASVOR is a resistorless, op-amp-free voltage reference for the always-on domain of a wearable
ECG chip, on SKY130. Its output VREF is the zero-kelvin extrapolated threshold of the kit's
nfet_01v8 (0.773 V at the nominal trim code, tt, extracted layout), flat over -20 to 85 C, from
a 1.8 V rail (1.62 to 1.98 V) shared with logic, so supply rejection sets every choice. It
draws 4.22 uA (tt, iq bench, extracted). It is the saturated-MOS reference of Zhou, Deng, Ma
and Huang (*A novel voltage reference without the operational amplifier and resistors*,
section II) carried over to 1.8 V devices and vertical PNPs.

Status: the whole reference is drawn (layout/lasvor.tcl, 0.0128 mm2) and every row of the
specification, the noise stretch row included, is met on the drawn cells' extraction at the
three locked corners and at the crossings, the model's agreement included: output noise at
1 kHz 0.60 to 0.65 uV/rtHz (extracted) in 0.0128 mm2 (`make layout`'s AREA line; the area may
grow to 0.013 mm2 for the noise row, LASVOR design review, third round, DR22). The knee of VREF
against VDD, the minimum supply, is at most 1.518 V at the corners and 1.530 V at the
crossings (rows vdd_knee and vdd_knee_crossings, at most 1.56 V; LASVOR architecture, section
10), and line regulation is within its 1 mV/V design target again (at most 0.83 mV/V, the fs
crossing at 85 C), with the self-cascode MN5C on MN5's drain (doc/failures.md F24). The
error-and-noise model (model/, `make model`), the ripple aggressor's logic with its OpenROAD
flow (logic/, `make logic`, `make flow`) and `make ripple` are built. A power-down pin en
(high = on; LASVOR architecture, section 9) turns the reference off (at most 3.1 nA, ff_hot)
and wakes it within 66 us at every corner with VDD steady, from en held low long enough to
discharge VREF; en must stay low for at least 1 us. The views a chip needs to place LASVOR are
built: the top cell's LEF with one obstruction over the whole cell (no chip wire may cross
LASVOR), an xschem symbol, and kit antenna diodes on the gate-only inputs, with the project's
own antenna check in CI (`make antenna`). signoff/pending lists
what is still missed: three design targets of the plan, start-up within 40 us, PSRR of 40 dB
at 100 kHz and L3's DC return ratio of 20 dB. The datasheet, doc/datasheet.md, is the user
guide.

## Block diagram

```
 vdd ──┬──────────────────────┬───────────────────────────────────────┬──────────────────┐
       │ lasvor_startup       │ lasvor_loops                          │ lasvor_sum       │
       │  kick MPU1-4 (gates  │  MP1 diode ══ PG ══ MPa   MPb   MPc   │  MP4: 33 units   │
       │  on VREF) and MPJ    │   │ mn5d          │A    │G    │d3i   │  + trim 1, 2, 4  │
       │  (gate on PG) -> X   │  MN5C <── A       │     │     │      │  (trim2..trim0)  │
       │                      │  MN5 <── A        │     │     │      │                  │
       │  MND : MNI = 1 : 2.5 │  MN5L (diode)     │     │     │      │        │ VREF    │
       │  MNI pulls PG ───────┼─> PG   │ d3f      │     │     │      │        v         │
       │  MNS (VREF) releases │        └──────────┼─────┼─────┴───> D3   MN6: 2 x 2     │
       │                      │ lasvor_ptat       v     v           │   fingers W2 L8   │
       │                      │  MN1 ── E2 ─ Q2 x1 (base on MN4b)   │                   │
       │                      │  MN2 ── E3 ─ Q3 x8 (base b3 -> D3) ─┘  lasvor_out:      │
       │                      │  MN4 (triode, gate VREF) on D3: VD3 = VT ln 8           │
       │                      │                                          MIM 9 pF on VREF
 vss ──┴──────────────────────┴────────────────────────────────────────────────────────────
```

VREF = VTH + Vov(MN6). MN4, in deep triode with its gate on VREF, carries
I4 = uCox K4 (Vov - VD/2) VD with VD = VT ln 8 (the PNPs' delta-VBE); MP4 mirrors m·I4 into
MN6, so Vov = VD [m r + sqrt(m^2 r^2 - m r)] (r = K4/K6) rises with T as fast as VTH falls,
and VREF = VTH0. The error node A (MN1 against MPa) drives MN5, which sets the gate line PG
through the diode MP1: three negative feedback loops (L1 through MN5's source and D3, L2
through PG, L3 through Q3's base) hold I4 against VDD. MN5's level shifter MN5L keeps A on G's
level, so MPa and MPb see equal drain voltages, and MN5C, a self-cascode between MN5's drain
and PG with its gate on A, keeps PG's swing with VDD off MN5's drain, so that A, and MN1's
drain with it, stands still against VDD (doc/failures.md F24). Trim (trim2..trim0, static)
moves m, which sets the slope; VREF at 27 C moves about 9 mV a code with it.

## Results

Extracted: `signoff run signoff/lasvor.toml` on this tree, which simulates the four drawn cells'
extraction (Magic, capacitance; its report in build/signoff/lasvor/), at the three locked
corners (tt 1.8 V 27 C, ss 1.62 V -20 C, ff 1.98 V 85 C), nominal code 4 unless a row says
otherwise. Schematic: `signoff sim signoff/lasvor.toml BENCH --schematic` on the same tree (the
xschem leaves with junction areas). Model: the bench `model` in the same run, and `make model`
(build/model/). Crossings: `signoff run signoff/lasvor_crossings.toml` (doc/crossings.md). The
datasheet, doc/datasheet.md, has every figure with its run, the curves, the trim table and the
mismatch record.
The worst-corner and range columns come from that `signoff run`; the "run; source" column
names each row's bench and what it simulates (the extracted layout, the model, the RTL or the
routed aggressor).

| row (locked limit) | worst corner | range | schematic, range | run; source | status |
|---|---|---|---|---|---|
| vref_typical (0.74 to 0.86 V) | 0.773 V, tt |  | 0.773 | vref bench; extracted | met |
| vref_corners (0.70 to 0.90 V) | 0.758 V, ff_hot | 0.758 to 0.791 | 0.757 to 0.790 | vref bench; extracted | met; crossings 0.743 to 0.804 |
| tc, best of eight codes (80 ppm/C, E) | 20.2 ppm/C, ff_hot (code 5) | 19.5 to 20.2; best code 4 at tt and ss_cold, 5 at ff_hot (codes 4 and 5 within 0.4 ppm/C) | 17.7 to 18.8 (code 4) | tc bench; extracted | met; crossings at most 20.0 (best code 4 or 5) |
| line_regulation, -20 and 85 C (4 mV/V, E) | 0.78 mV/V, ss_cold 85 C | 0.41 to 0.78 | 0.45 to 0.78 | line bench; extracted | met; crossings at most 0.83 (fs, 85 C); within the 1 mV/V design target |
| psrr_100k, 1.8 V, 2 pF (26 dB, E) | 38.7 dB, ff_hot | 38.7 to 40.0 | 43.0 to 44.3 | psrr bench; extracted | met; crossings at least 38.8 |
| supply_current, tt (12 uA) | 4.22 uA |  | 4.20 | iq bench; extracted | met |
| startup, 10 us and 1 ms ramps (100 us, E) | 60.1 us, ss_cold -20 C, 10 us | 0 to 60.1 | 0 to 55.0 | startup bench; extracted | met; crossings at most 78.5 (sf_cold); code 0 at most 64.5, 85.6 at sf_cold (startup_code0); for a rail that rises from 0 V without pausing: a dip or a pause part-way takes longer (doc/datasheet.md, "Start-up") |
| process_tracking, ss and ff (0.8 to 1.2) | 0.981 | 0.981 to 0.982 | 0.983 to 0.984 | tracking bench; extracted | met |
| loop1_phase_margin (45 deg) | 105.5 deg, ff_hot | 105.5 to 112.2 | 103.7 to 110.6 | stability bench; extracted | met |
| loop2_phase_margin (45 deg) | 123.9 deg, ss_cold | 123.9 to 126.3 | 124.0 to 127.5 | stability bench; extracted | met |
| loop3_phase_margin (45 deg) | 66.4 deg, ss_cold | 66.4 to 67.4; +18.7 to +21.5 dB at DC, unity 151 to 155 kHz | 66.6 to 67.7 | stability bench; extracted | met; crossings at least 65.7 |
| model_agreement (2 mV), the model against the extracted VREF over -20 to 85 C | 0.106 mV, ff_hot | 0.105 to 0.106 |  | model bench; the model against the extracted top cell | met |
| noise_1k, stretch (1 uV/rtHz) | 0.652 uV/rtHz, ff_hot (.noise, an estimate) | 0.603 to 0.652; 28.7 to 29.2 uV rms over 0.5 to 150 Hz | 0.602 to 0.651 | noise bench; extracted | met (stretch), in 0.0128 mm2 |
| tc_mismatch, stretch, 30 seeds (120 ppm/C) | 30.0 ppm/C | 11.0 to 30.0 | 11.1 to 27.4 | tc_mc bench; extracted | met |
| logic_bench, failures (0) | 0 |  |  | logic_bench bench; RTL in Icarus | met |
| logic_reset, unknown outputs (0) | 0 |  |  | logic_reset bench; RTL in Icarus | met |
| logic_route, violations after detailed routing (0) | 0 |  |  | flow bench; routed layout | met |
| logic_setup_slack, slow and fast, 5% derate (0 ns) | 13.073 ns, slow | 13.073 (slow), 15.010 (fast) |  | flow bench; routed netlist with its SPEF | met |
| logic_hold_slack, slow and fast, 5% derate (0 ns) | 0.167 ns, fast | 0.617 (slow), 0.167 (fast) |  | flow bench; routed netlist with its SPEF | met |

The model (`make model`, fitted at each corner to block runs of the drawn cells) predicts the
extracted box TC at code 4 within 0.1 ppm/C (19.7 / 19.4 / 20.5 against 19.8 / 19.5 / 20.6
ppm/C at tt / ss_cold / ff_hot), PSRR at 100 kHz within 0.6 dB and the noise at 1 kHz within
1.2% of the top cell in the same runs; its 10,000-die mismatch record gives a yield of 1.0000
on the tc row and on vref_typical (VREF sigma 5.4 mV; best code 4 or 5 for 99% of the dies;
doc/datasheet.md, "Mismatch and yield").

The project's own rows in signoff/lasvor.toml, from the plan's budgets (LASVOR architecture,
sections 5, 9 and 10): VREF's start-up peak at most 10% (extracted: at most 1.7% at code 4
and 5.3% at code 0, ff_hot, -20 C, 10 us ramp), the start-up row's 100 us held at code 0 too
(extracted: at most 64.5 us, ss_cold, -20 C), the largest local slope of line regulation at
most 2 mV/V (extracted: at most 1.03 mV/V), the injector's final current at most 1% of I5
(extracted: at most 0.0038% at code 4 and 0.0054% at code 0) and the knee of VREF(VDD) at most
1.56 V at both temperature ends (vdd_knee; extracted: at most 1.518 V, tt, -20 C; the
datasheet's "Minimum supply" gives it at each corner and crossing). Each die of the start-up runs
alone in its deck: startup (the nominal die), startup_code0, and the probed twins
startup_probed and startup_probed_code0 (doc/failures.md F20).

The power-down mode's rows (LASVOR architecture, section 9), each met at every corner on the
extraction (`signoff run signoff/lasvor.toml`; doc/datasheet.md, "Power-down"): the off current
with en low at most 10 nA (off_current; 0.12 to 3.10 nA, ff_hot the highest), VREF under 50 mV
within 20 us of en falling (en_falling; 0.71 to 1.00 us), the wake-up with VDD steady within
100 us at both temperature ends, codes 4 and 0 (wakeup, wakeup_code0; at most 65.2 us, ss_cold,
-20 C, code 0), its peak at most 10% (at most 5.6%, ff_hot, -20 C, code 0), en low for 1 us
and back (en_pulse; at most 62.1 us to settle again) and en held low through the VDD ramp
(en_held_ramp; at most 59.9 us from en's edge). The planted fault with the kick's chain
ungated in power-down fails off_current.

The layout, `signoff run signoff/lasvor_layout.toml`: SIGNOFF PASS, zero DRC errors (the
kit's KLayout deck and Magic's full rules) and an LVS match in each of the four cells (lasvor
168 devices, lasvor_core 149, lasvor_startup 14, lasvor_out 1), vref_drawn 0.7575 to 0.7907 V,
and the lef check on the top cell's LEF; PG's capacitance to ground 12.87 fF (budget 50 fF; the
power-down switch MPPG adds 1.1 fF) and the area 0.0128 mm2 (`make pg-cap`;
`make layout`'s AREA line 12,844 um2), within the 0.013 mm2 that the noise row may take
(DR22), against the published design's 0.012 mm2. Under mismatch
(tc_mc, 30 seeds, extracted) VREF spans 0.763 to 0.784 V (sigma 5.3 mV; the absolute value is
untrimmed) and the best code of a die is 4 or 5 (22 and 8 dies). The nominal die's zero-TC
point lies about half an LSB above code 4, so codes 4 and 5 read within 0.4 ppm/C of each
other at the corners; MP4 keeps 33 fixed units, since a re-centre by one unit moves the point
by a whole LSB and cannot centre it better (doc/datasheet.md, "Trim").

`make ripple` (the routed aggressor, 32 flops at 1 MHz at transistor level, on LASVOR's rail
behind 2 ohm and 5 nH with 91 pF of on-chip MIM decoupling; LASVOR extracted), on this tree
(about 24 minutes a corner): the rail rings by 6.0 to 12.2 mV peak, VREF by 0.070 to 0.136 mV
peak, and the rejection at the clock's first five harmonics is 37.5 to 39.6 dB at tt, ss_cold
and ff_hot (one run a corner, build/ripple/CORNER/ripple.txt; doc/datasheet.md, "Supply
rejection and ripple").

Design targets of the plan not met (extracted; listed in signoff/pending): start-up within
40 us (60.1 us at ss_cold, 78.5 us at sf_cold), PSRR of 40 dB at 100 kHz (38.7 dB at ff_hot,
38.8 dB at the sf_hot crossing, 43.0 dB on the schematic at ff_hot) and L3's DC return ratio of
20 dB (18.7 dB at ss_cold, 12.1 dB at the sf_cold crossing; doc/failures.md F23). Line
regulation's 1 mV/V between the ends, which the headroom change for the knee had missed at
85 C (1.006 to 1.042 mV/V at four points; doc/failures.md F21), is met again with MN5C and
MN1/MN2 W 48 L 2.45 (at most 0.78 mV/V at the corners and 0.83 mV/V at the crossings;
doc/failures.md F24). The noise is within its 0.9 uV/rtHz design target.

## Commands

The main job, the whole reference at transistor level at one corner (default shown):

    make sim CORNER=tt TEMP=27 VDD=1.8

The tests: pytest on the measurement code, then `signoff run` on each configuration in signoff/:

    make test

These two commands do all the set-up on a fresh machine that has the EDA tools, the kit and
the `signoff` command: each depends on `make deps`, which installs the Python packages of
requirements.txt into `$(PYTHON)` (python3 unless set) whenever that file is newer than
build/requirements.stamp.

`make netlist` writes the leaf netlists from the xschem sources into build/netlist/, and
`make layout` draws the four cells into build/layout/ (one Magic script, layout/lasvor.tcl) and
writes the top cell's LEF for a chip's router, build/layout/lasvor.lef (layout/lef.tcl, Magic's
`lef write -hide`: the pins, and one obstruction over the whole cell from li1 to met5 with the
pins cut out; signoff's lef check in signoff/lasvor_layout.toml judges it). `make test` builds
both first.

The layout's own sign-off of kind analog (DRC, LVS of each drawn cell, VREF on the top cell's
extraction), and the extraction's figures:

    signoff run signoff/lasvor_layout.toml
    make pg-cap          # PG's capacitance to ground from the top's extraction (budget 50 fF), area
    make pex             # the same, then the (E) benches and vref on the extraction, per corner
    make layout-plot     # doc/layout.png
    make antenna         # Magic's antenna check on the top cell's extraction: antenna_violations = N

The crossings (doc/crossings.md): `signoff run signoff/lasvor_crossings.toml`.

The model, the aggressor and the records that the datasheet quotes:

    make model           # the model at the three corners (bench model through signoff) and its
                         # 10,000-die mismatch record: build/model/report.txt, yield.txt
    make logic           # the aggressor's self-checking bench and reset test (Icarus)
    make flow            # the aggressor through the stock OpenROAD flow on sky130hd (build/flow/)
    make ripple          # the routed aggressor on LASVOR's rail: build/ripple/CORNER/ripple.txt
    make plots           # doc/*.png and the datasheet's trim table, after make test and make model

`bash .ci/run` installs what is used, builds, runs the antenna check (`make antenna`) and
`make test`, and prints signoff/pending.

## Sign-off

The project needs the machine's `signoff` command (`signoff help`): it runs the benches at the
locked corners and judges every row of the specification, and DRC and LVS for the drawn cells.
Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means everything that failed stands
in signoff/pending, which CI prints. Three configurations: signoff/lasvor.toml (kind models,
every locked row, on the drawn cells' extraction), signoff/lasvor_layout.toml (kind analog,
DRC and LVS of lasvor, lasvor_core, lasvor_startup and lasvor_out, and vref_drawn) and
signoff/lasvor_crossings.toml (the project's own, the crossings); all three include the four
drawn cells from signoff/cells/lasvor_drawn.toml. The locked limits are copies,
signoff/lasvor.limits.toml and signoff/lasvor_layout.limits.toml, each included by the
configuration of its name.

`bash .ci/run` on a clean clone with an empty HOME took 841 s on 8 cores, within its aim of 30
minutes: make test 819 s, of which signoff/lasvor.toml's spec 335 s and its seven faults 203 s,
signoff/lasvor_crossings.toml's spec 254 s and signoff/lasvor_layout.toml about 37 s (signoff's
report, build/signoff/NAME/report.json). The start-up benches run one die a deck (doc/failures.md
F20); before that the run took 4,095 s, and 507 s on the tree before the headroom change
(doc/failures.md F21, F24), whose line bench swept from 1.62 V and had no knee rows.

## Layout of the project

- `xschem/`: the leaves, one block a file: lasvor_startup, lasvor_ptat, lasvor_loops (with the
  MN5 branch), lasvor_sum (the summing pair and the trim), lasvor_out. Each device's size has
  its reason beside it. lasvor.sym is the whole reference's symbol for a user's schematic: its X
  line calls the subcircuit lasvor, pins in the order of spice/lasvor.spice.
- `spice/`: the hand-written levels lasvor_core (ptat + loops + sum) and lasvor (the reference,
  with the power-down pin en and the four antenna diodes).
- `benches/`: one ngspice deck (or command bench) a row: vref, iq, line, psrr, startup,
  stability, noise, tc, tracking, tc_mc, model; the start-up's other dies in decks of their
  own (startup_code0, startup_probed, startup_probed_code0), which share startup_ramp.inc (the
  ramp and the start-up decks' numerics), startup_top.inc and startup_twin.inc (the figures of
  a top die and of a probed twin); the power-down mode's decks (poweroff, wakeup,
  wakeup_code0, en_pulse, en_held_ramp), which share enable.inc (the supply and en's drive)
  and wake_top.inc (the figures of a wake-up); nominal.inc holds the nominal code, en held
  high (nominal_en) and the live windows,
  probed.inc the reference with the core's break pins apart (loop breaks, feeder ammeters),
  leaves.inc a diagnostic die of the schematic leaves (Ia and Ib). The line bench's replicas
  and unit counts are read from the leaf netlists (build/netlist/line_replicas.inc, `make
  netlist`, model/netlist.py).
- `lasvor/`: the measurement code (raw files, box TC, PSRR, settling, threshold extraction) and
  `make sim`; `tests/`: its tests, with inputs in tests/cases/ and the planted faults in
  tests/faults/. Raw files are decoded by spicelib's RawRead (dialect ngspice), which reads
  every raw file the benches write (DC sweeps, operating points, .noise with its 2,164
  vectors, and the tests' binary and ASCII files of a transient and an AC plot in one file)
  with the same values as the earlier hand-written reader. spicelib reads a payload shorter
  than the file holds without complaint and reads lazily, so lasvor/raw.py walks each plot's
  header and payload extent first and reads every vector at once; the tests of garbled,
  truncated and miscounted files stand as before.
- `model/`: the error-and-noise model (equations.py holds its equations; fit.py the fits to the
  block runs; yield_mc.py the mismatch record; `python3 -m model` is `make model`), with its
  bench benches/model.py.
- `logic/`: the ripple aggressor ripple_lfsr (SystemVerilog), its self-checking bench and reset
  test (sim.sh, Icarus), and its flow (flow.sh, config.mk, ripple_lfsr.sdc, sta.tcl).
- `ripple/`: `make ripple`: the routed netlist as OpenROAD writes it from the flow's routed
  database (write_cdl.tcl, write_cdl with the taps, fills and decaps), turned into a SPICE
  subcircuit of the kit's cells with each net's routed capacitance from the SPEF lumped to
  ground (netlist.py), the deck with the supply network, and the analysis of VREF's ripple.
- `layout/`: lasvor.tcl, the Magic script that draws lasvor_core, lasvor_startup, lasvor_out and
  the top cell lasvor into build/layout/; lef.tcl, the top cell's LEF; antenna.py, the antenna
  check (`make antenna`); plot.py (doc/layout.png) and pg_cap.py.
- `doc/`: datasheet.md (the user guide), failures.md (each design failure, cause and fix),
  design_review.rst (the design-review findings, each with the test or run that shows it),
  crossings.md, and the datasheet's plots with their generator plots.py.

## Changes from the published design

- 1.8 V devices (nfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt) in place of the paper's 0.18 um set,
  and the supply narrowed to 1.62 to 1.98 V, the chip's rail.
- Vertical pnp_05v5 in place of free-collector bipolars: their collector is the substrate, so
  MN4 moves from the emitter to Q3's base, with the replica MN4b under Q2's base; E2 = E3 is
  forced by a common-gate pair (MN1, MN2) with no amplifier.
- N = 8 to fit a 3x3 common-centroid PNP array.
- MN5 drives D3 (through its level shifter MN5L, doc/failures.md F9) and the gate line rather
  than the bipolar bases; MPc injects 87.5% of I4 into D3 (the plan asks for at least 75%).
- Three-bit slope trim on m (33 fixed units + 1, 2, 4), which moves the slope only.
- MN4, MN4b and MN6 are two-high stacks of a W 2 L 8 unit finger (4, 4 and 2 stacks: 128, 128
  and 64 um2 of gate, four times the W 1 L 4 stacks' at the same W/L; noise, doc/failures.md
  F11, F17).
- Ia and Ib are twice the first cut's (MPa and MPb 16 mirror units, 0.58 uA): Q2's base-current
  flicker, which flows in MN4b's triode resistance, then meets Q2's own 1/gm at E2 and nearly
  cancels, and MN1/MN2's channel noise falls with the current (doc/failures.md F17). MN5L is a
  regular-threshold diode (nfet_01v8 W 80 L 0.5) under MN5, which keeps A on G's level over
  temperature at that current, and CA is five 10 x 10 MIM units (DR25).
- MN1/MN2 are nfet_01v8_lvt W 48 L 2.45 (W/L 19.6, twelve W 4 fingers each) and MN5
  nfet_01v8 W 18 L 2, which put G and A lower at -20 C than W 16 L 8 and W 4 L 2 did, so MPb
  keeps its headroom at the bottom of the supply range: the knee of VREF(VDD) at 1.530 V or
  lower (doc/failures.md F21, F24; LASVOR architecture, section 10).
- MN5C, nfet_01v8_lvt W 6 L 0.5 with its gate on A, between MN5's drain (n5d) and the gate
  line's pin mn5d: a self-cascode that holds A still against VDD, since PG, where MN5's drain
  went, follows VDD. Without it, the W 40 L 3 pair of the headroom change read 0.98 to
  1.04 mV/V of line at 85 C; with it and MN1/MN2 W 48 L 2.45, 0.83 mV/V at most (extracted;
  doc/failures.md F24).
- The area is 0.0128 mm2, against the published design's 0.012 mm2: the longer mirror row sets
  the width (DR22).
- The start-up injects a current limited by a 2.5:1 mirror and by the core's own share
  through MPJ, so VREF does not overshoot (doc/failures.md F12).
- The current mirror is pfet_01v8_lvt, not pfet_01v8 as the plan had it: pfet_01v8's |VGS|
  (about 1.2 V at these currents, -20 C) would leave the gate line too low for MN5 at 1.62 V
  (doc/failures.md, F1). MN1/MN2 sit in isolated p-wells with body to source, for headroom.
