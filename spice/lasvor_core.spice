* lasvor_core: the drawn core of LASVOR, lasvor_ptat + lasvor_loops + lasvor_sum.
* Hand-written level above the xschem leaves. The loop breaks are pins of this cell, joined in
* the top cell lasvor by short straps (architecture, section 6): mn5d to pg (L2), d3f, d3i and
* b3 to d3 (L1, MPc's feeder, L3). A bench that opens a loop or reads a feeder current
* instantiates this cell with those pins apart (benches/probed.inc).
* Pins: vdd vss vref trim0 trim1 trim2, then pg (the gate line), mn5d (MN5's drain), d3 (MN4's
* drain), d3f (MN5's source side, through MN5L), d3i (MPc's drain), b3 (Q3's base).
* Wire loads are estimates for the planned floorplan (about 120 x 100 um), 0.1 fF/um of
* metal1/2 to substrate, until the core is drawn:
*   pg   routes over the PMOS row, about 400 um           -> 40 fF (budget for PG to ground: 50 fF)
*   a    MN1 to MN5 and CA, about 150 um                   -> 15 fF
*   g    MPb to MN1/MN2, about 150 um                      -> 15 fF
*   d3   MPc row, MN5, the Q3 ring and MN4, about 300 um    -> 30 fF
*   vref MP4 row to MN6, MN4/MN4b gates, about 250 um      -> 25 fF
.subckt lasvor_core vdd vss vref trim0 trim1 trim2 pg mn5d d3 d3f d3i b3
xptat  vss vref a g d3 b3 lasvor_ptat
xloops vdd vss pg mn5d a g d3f d3i lasvor_loops
xsum   vdd vss pg vref trim0 trim1 trim2 lasvor_sum
cw_pg   pg   vss 40f
cw_a    a    vss 15f
cw_g    g    vss 15f
cw_d3   d3   vss 30f
cw_vref vref vss 25f
.ends lasvor_core
