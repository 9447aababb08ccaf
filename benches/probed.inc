* lasvor_probed: the whole reference (benches/split.inc) with 0 V ammeters at its cell edges,
* for the benches that print branch currents. At DC:
*   i(vp_ia)  = Ia, MPa into the error node A      i(vp_ib) = Ib, MPb into G
*   i(vp_i5)  = I5, MN5's drain current from PG    i(vp_ic) = I(MPc) into D3
*   i(vp_i5s) = MN5's source current into D3; the feeders' sum i(vp_ic) + i(vp_i5s) is I4
*   less Q3's base current. I6 is MN6's own drain current (a single device).
.include benches/split.inc
.subckt lasvor_probed vdd vss vref trim0 trim1 trim2
xdut   vdd vss vref pg mn5d a a_p g g_p d3 d3f d3i trim0 trim1 trim2 lasvor_split
vp_ia  a    a_p 0
vp_ib  g    g_p 0
vp_i5  mn5d pg  0
vp_i5s d3f  d3  0
vp_ic  d3i  d3  0
.ends lasvor_probed
