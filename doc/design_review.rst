LASVOR design review table
==========================

The project's own table of the findings of *LASVOR design review* (first round, DR1 to DR10;
second round, DR11 to DR21), each with the test or run that shows it and its status. Unless a
row says otherwise, figures come from one ``signoff run signoff/lasvor.toml`` on the drawn
cells' extraction (extracted), at tt, ss_cold and ff_hot; ``signoff run
signoff/lasvor_layout.toml`` is the layout's run and ``signoff run
signoff/lasvor_crossings.toml`` the crossings' (doc/crossings.md). "Shown" means the named
bench prints the figure at every corner it runs; "met" that its row or budget holds there;
"open" that it does not, with the item in signoff/pending. Severity: *binding* where a row of
the specification would fail or read falsely, *budget* where a design target of LASVOR
architecture, section 5 is at stake, *stretch* for a stretch row.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 28 20 12

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - status
   * - DR1
     - a loop break that leaves a positive loop closed reads a meaningless phase margin
     - binding
     - breaks at d3f (L1), mn5d (L2), b3 (L3, DR11); MPc carries 87.5% of I4
     - stability bench: sign of T at 1 Hz, DC return ratio, unity frequency, margin per loop;
       a positive remainder prints -180
     - met: sign +1 for L1 to L3 at every corner; L1 95.6 to 101.8 deg, L2 122.9 to 132.5 deg
   * - DR2
     - line regulation from the drift of m and Ia/Ib
     - binding
     - mirror unit W 1 L 16; A held on G's level (DR18)
     - line bench at -20 and 85 C: m and Ia/Ib at both ends and their drift, dVREF/dVDD
     - met: 0.38 to 1.04 mV/V (limit 4, design 1: 1.04 at ss_cold, 85 C, missed by 0.04);
       m drifts 0.06 to 0.08%, Ia/Ib at most 0.065% (budget 0.1% each)
   * - DR3
     - tracking read on a device of another width
     - binding
     - MN4, MN4b, MN6 from one finger (W 1 L 4, stacked alike); threshold on that finger at
       reltol 1e-6
     - tracking bench, with the 10 um device's reading beside it
     - met: 0.937 (ss and ff) on the finger; 1.195 on the 10 um device, as predicted
   * - DR4
     - start-up timed from the loaded rail; a core stuck off reads settled
     - binding
     - time from the source's own crossing; 0.5 ms past the ramp; final state in the live
       window
     - startup bench; the planted fault (the kick's gates on VDD, schematic and layout) must
       fail it
     - met: at most 51.4 us (row 100 us); fault startup_dead_startup caught (9999 us)
   * - DR5
     - release below VTH, slow climb in weak inversion
     - binding
     - sense device MNS W 0.42 L 10 releases near the running level
     - startup bench: VREF and I4 at release, codes 4 and 0
     - met: code 0 releases 68 mV (-20 C) and 114 mV (85 C) below its final VREF at ss_cold
       (at least 50)
   * - DR6
     - a dead core passes psrr, noise, iq, vref, stability, tracking
     - binding
     - every bench checks the live window of benches/nominal.inc and prints a failing figure
     - the planted start-up fault, [[fault]] entries on vref, iq and startup
     - met for vref, iq, startup (caught: -1 V, 999 uA, 9999 us); the other benches use the
       same window, not run under the fault
   * - DR7
     - PG too slow for PSRR at 100 kHz and for the L2/L3 margins
     - binding
     - bypass CB 3.6 pF on VDD; PG's capacitance to ground small (DR21)
     - psrr bench (pg_track_100k); stability bench at every corner
     - met: PSRR 39.7 to 40.8 dB (design 40: 39.7 at ff_hot), PG follows VDD to 0.998; the
       run without the bypass is not made
   * - DR8
     - Ia/Ib missing from the mismatch and noise budgets
     - stretch
     - MPa/MPb matched and sized as m
     - tc_mc: Ia/Ib on a leaf die over 30 seeds (schematic); noise bench shares
     - shown: Ia/Ib sigma 1.3% over 30 seeds (tc_mc, schematic run); MPa/MPb 9% of the noise
       power
   * - DR9
     - zero-TC VREF above the vref_typical window
     - binding
     - the slope re-centred on code 4 (MP4 32 + 4 units); the model reads VTH and the laws from
       MN6's and MN4's devices as drawn, at their own bias, at each temperature
     - tc bench over the eight codes; model bench (its printed VTH0, k and alpha of MN6's
       law, model_agreement)
     - met: best code 4 at every corner; VREF 0.774 V at tt; the model within 0.17 mV of the
       extracted VREF over -20 to 85 C
   * - DR10
     - trim LSB too coarse
     - budget
     - LSB 2.8% of m, about 20 ppm/C
     - tc bench: the box at the best code's neighbours
     - met: code 4 13.6 ppm/C at tt, neighbours 30.6 and 31.5; at most 17.5 at the corners
   * - DR11
     - L3 read a positive remainder at the D3 break
     - binding
     - break at Q3's base: pin b3 of lasvor_ptat, a pin of lasvor_core joined to D3 in lasvor
     - stability bench at b3 against D3
     - met: +1, 22.0 to 25.7 dB at DC, unity 197 to 245 kHz, 66.2 to 68.4 deg
   * - DR12
     - VREF peaked 61 to 72% above its final value on a 10 us ramp
     - budget
     - a current-limited injector: a kick, MPJ's ratio share and a 2.5:1 mirror
       (doc/failures.md F12)
     - startup bench: peak in percent, both ramps, codes 4 and 0, and PG at release; row
       startup_peak of signoff/lasvor.toml
     - met: at most 7.8% (ff_hot, -20 C, 10 us ramp); start-up up to 51.4 us, over the plan's
       40 us design target (open, listed)
   * - DR13
     - a live high code voided the trim search at fs, 85 C
     - binding
     - a code other than the nominal one is dead only outside its current window or
       0.6 to 1.0 V
     - tc bench (live_codes) at the crossings
     - met: all eight codes live at every corner and crossing
   * - DR14
     - the crossings were never run
     - binding
     - each block's bench run at the crossings; mended cases kept as rows
     - ``signoff run signoff/lasvor_crossings.toml``, doc/crossings.md
     - met: every row at every crossing (doc/crossings.md)
   * - DR15
     - VREF at tt 8 mV under the 0.86 V ceiling
     - budget
     - the zero-TC point re-centred (doc/failures.md F10, F11)
     - vref bench on the extraction
     - met: 0.774 V at tt, 86 mV inside the ceiling
   * - DR16
     - noise at 1 kHz 1.83 to 1.95 uV/rtHz
     - stretch
     - one attempt within 6 uA: MN4, MN4b, MN6 as two-high stacks (doc/failures.md F11)
     - noise bench with per-device shares
     - open: 1.27 to 1.28 uV/rtHz (limit 1); listed in signoff/pending
   * - DR17
     - (E) benches on a bench copy of the core's wiring would stay on the schematic
     - binding
     - lasvor_core drawn as one cell with its breaks as pins; lasvor, lasvor_startup,
       lasvor_out drawn and listed with their layout
     - signoff's row texts (no "on the schematic") and the benches' cells.spice ("extracted by
       Magic")
     - met: every row of signoff/lasvor.toml on the extraction
   * - DR18
     - local slope of 7.6 to 15 mV/V at 1.62 V, cold
     - budget
     - the level shifter MN5L under MN5 keeps A within 0.11 V of G (doc/failures.md F9)
     - line bench: largest local slope, MPa/MPb output conductance at 1.62 V; row
       line_local_slope
     - met: at most 1.46 mV/V at the corners, 1.96 at the crossings (schematic); MPa/MPb
       4.1 to 6.9 nA/V
   * - DR19
     - LVS of the top cell refuses ideal elements
     - binding
     - the SPICE levels hold devices and instances only; the extraction carries the loads
     - ``signoff run signoff/lasvor_layout.toml``, lvs
     - met: lasvor 140 devices, 6 ports match
   * - DR20
     - a d3f/d3i label swap inside the core passes the top's LVS
     - binding
     - every drawn cell is compared on its own, the core with its breaks apart
     - planted fault tests/faults/layout_core_d3f_d3i_swapped.patch
     - met: caught by lvs:lasvor_core
   * - DR21
     - an output MIM over PG's route would cost PSRR
     - budget
     - no MIM over the mirror row or PG's route; PG's budget 50 fF; (E) benches on the flat
       extraction of lasvor
     - ``make pg-cap`` (layout/pg_cap.py on the top's extraction); psrr bench
     - met: PG to ground 8.75 fF (budget 50); PSRR 39.7 to 40.8 dB extracted
