* lasvor_core: the drawn core of LASVOR, lasvor_ptat + lasvor_loops + lasvor_sum.
* Hand-written level above the xschem leaves. The split nets of lasvor_loops are joined here:
* mn5d to pg (L2), d3f and d3i to d3 (L1, L3); benches that open a loop or read a branch
* current use benches/split.inc, which wires the same leaves with these wire loads (and those
* of spice/lasvor.spice) summed: change a load here, change it there.
* Wire loads are estimates for the planned floorplan (about 120 x 100 um, the paper's 0.012 mm2), 0.1 fF/um of metal1/2 to substrate, until the core is drawn:
*   pg   routes over the 98-unit PMOS row, about 400 um   -> 40 fF (budget for PG to ground: 80 fF)
*   a    MN1 to MN5 and CA, about 150 um                   -> 15 fF
*   g    MPb to MN1/MN2, about 150 um                      -> 15 fF
*   d3   MPc row, MN5, the Q3 ring and MN4, about 300 um    -> 30 fF
*   vref MP4 row to MN6, MN4/MN4b gates, about 250 um      -> 25 fF
.subckt lasvor_core vdd vss vref pg trim0 trim1 trim2
xptat  vss vref a g d3 lasvor_ptat
xloops vdd vss pg pg a g d3 d3 lasvor_loops
xsum   vdd vss pg vref trim0 trim1 trim2 lasvor_sum
cw_pg   pg   vss 40f
cw_a    a    vss 15f
cw_g    g    vss 15f
cw_d3   d3   vss 30f
cw_vref vref vss 25f
.ends lasvor_core
