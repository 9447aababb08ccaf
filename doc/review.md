# LASVOR review table

The project's own table of the design-review findings: DR1 to DR10 of *LASVOR design review,
first round* (shared/design-review.md), and the cases of the second review (issue 4). Each names
the test or run that shows it and its status. Figures are from the schematic, from
`signoff run signoff/lasvor.toml` (reports in build/signoff/lasvor/), unless a row says otherwise.
"Shown" means the named bench prints the figure at every corner it runs; "met" means its row
holds there; "open" means it does not, with the row in signoff/pending.

| id | finding | test or run that shows it | status |
|---|---|---|---|
| DR1 | a break leaving a positive loop closed reads a meaningless phase margin | stability bench prints sign_l1..3 (real part of T at 1 Hz) and fails a positive remainder with pm = -180; MPc carries 87.5% of I4 (28 of 32 feeder units) | shown. L1 and L2 read +1 and 112 to 130 deg; L3 reads -1 at every corner: the plan's L3 break leaves the self-bias path through MN4's gate closed (failures F7): open, in pending |
| DR2 | line regulation from m and Ia/Ib drift | line bench at -20 and 85 C of every corner prints m and Ia/Ib at 1.62 and 1.98 V and their drift, and dVREF/dVDD | met: 0.87 to 1.36 mV/V (limit 4; design 1 mV/V missed by 0.36 at ss_cold, -20 C); m drifts 0.07 to 0.08% (budget 0.1%: met), Ia/Ib up to -0.21% at -20 C (budget 0.1%: missed, a design target, not a row) |
| DR3 | tracking read on a device of another width | tracking bench extracts VTH on MN6's unit finger (W 1 L 4, read from the netlist) at reltol 1e-6 and prints the 10 um reading too | met: 0.951 (ss) and 0.952 (ff) on the finger; 1.213 on the 10 um device, as the finding predicted |
| DR4 | start-up timed from the loaded rail, final value from the run under test | startup bench times from the source's own crossing (before its 10 ohm), runs 0.5 ms past the ramp, requires the final VREF and supply current in the live window; the planted fault (start-up pull-up gates on VDD) must fail it | met: 13.2 us at worst (ss_cold, 85 C, 10 us ramp; design 30 us); fault startup_dead_startup caught (9999 us at every corner) |
| DR5 | release below VTH, slow weak-inversion climb | startup bench prints VREF and I(MN4) (the feeders into D3) at release, at code 4 and at code 0 | shown: at ss_cold, -20 C, 10 us ramp, code 0 releases 67 mV below its final VREF (at least 50 asked); with the 1 ms ramp the core starts at low VDD and follows the ramp (startup 0 us) |
| DR6 | a dead core passes psrr, noise, iq, vref, stability, tracking | every bench checks the live window of benches/nominal.inc (VREF 0.70 to 0.90 V, supply current 3.45 to 6.41 uA) and prints a failing figure otherwise; the planted start-up fault fails vref and startup in CI | shown for vref and startup by the [[fault]] entries; for stability, tc, tracking and tc_mc by runs with PG tied to VDD in a scratch copy (issue 2's bench work): every figure printed as failing (-999 or 9999). psrr, noise, iq and line use the same window (not run with that patch) |
| DR7 | PG too slow for PSRR at 100 kHz and L2/L3 margins | psrr bench prints pg_track_100k = abs(v(pg)/v(vdd)); stability bench at ss_cold and ff_hot | met: PSRR 40.0 to 40.8 dB at 100 kHz (design 40), PG follows VDD to 0.996; bypass CB 3.6 pF (cap_mim_m3_1, bottom plate on VDD). The run without the bypass is not made yet. L2 met; L3 see DR1 |
| DR8 | Ia/Ib missing from mismatch and noise budgets | tc_mc prints ia_ib_ratio over 30 fixed seeds; noise bench's post script prints the contribution of each device group at 1 kHz | shown: Ia/Ib 0.978 to 1.022 over the 30 seeds, sigma 1.0%, tc_mismatch 19.7 to 30.1 ppm/C (stretch, met); noise: MN6 60%, MN1/MN2 13%, Q2/Q3 13%, MN4 8%, MPa/MPb 4% (stretch row missed, pending) |
| DR9 | zero-TC VREF above the window | tc bench over the eight codes at every corner prints the best code and its VREF at 27 C | met: best code 4 at every corner; VREF 0.852 V at tt (window 0.74 to 0.86), 0.870 at ss_cold, 0.834 at ff_hot. The unit finger was chosen for it (failures F2) |
| DR10 | trim LSB too coarse | tc bench prints the box at the best code's two neighbours | met: code 4 20.8 ppm/C at tt, neighbours 33 and 35; one LSB is 2.1% of m, about 20 ppm/C |

## Second review (issue 4)

| case | finding | status |
|---|---|---|
| 1 | only lasvor_core drawn: the start-up and output cells and PG's route to the injector and the MIM would escape layout and extraction | not built yet: the layout is a later issue. The rule is in signoff/pending's `layout` row: `make layout` draws the top cell lasvor (start-up, core, output), DRC, LVS and extraction run on it, and every (E) row runs on its extracted netlist, with PG's parasitics (injector route, MIM over the devices) within the 80 fF budget |
