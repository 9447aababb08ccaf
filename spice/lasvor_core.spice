* lasvor_core: the drawn core of LASVOR, lasvor_ptat + lasvor_loops + lasvor_sum.
* Hand-written level above the xschem leaves. The loop breaks are pins of this cell, joined in
* the top cell lasvor by short straps (LASVOR architecture, section 6): mn5d to pg (L2), d3f,
* d3i and b3 to d3 (L1, MPc's feeder, L3). A bench that opens a loop or reads a feeder current
* instantiates this cell with those pins apart (benches/probed.inc).
* Pins: vdd vss vref trim0 trim1 trim2, then pg (the gate line), mn5d (MN5's drain), d3 (MN4's
* drain), d3f (MN5's source side, through MN5L), d3i (MPc's drain), b3 (Q3's base).
.subckt lasvor_core vdd vss vref trim0 trim1 trim2 pg mn5d d3 d3f d3i b3
xptat  vss vref a g d3 b3 lasvor_ptat
xloops vdd vss pg mn5d a g d3f d3i lasvor_loops
xsum   vdd vss pg vref trim0 trim1 trim2 lasvor_sum
.ends lasvor_core
