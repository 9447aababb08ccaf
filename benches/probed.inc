* lasvor_probed: the whole reference with 0 V ammeters at the
* cell edges, for the benches that print branch currents: the leaves of lasvor_core and
* lasvor instantiated as in spice/lasvor_core.spice and spice/lasvor.spice, with the same
* estimated wire loads. At DC:
*   i(vp_ia)  = Ia, MPa into the error node A      i(vp_ib) = Ib, MPb into G
*   i(vp_i5)  = I5, MN5's drain current from PG    i(vp_ic) = I(MPc) into D3
*   i(vp_i5s) = MN5's source current into D3; the feeders' sum i(vp_ic) + i(vp_i5s) is I4
*   less Q3's base current. I6 is MN6's own drain current (a single device).
.subckt lasvor_probed vdd vss vref trim0 trim1 trim2
xstartup vdd vss vref pg lasvor_startup
xptat  vss vref a_p g_p d3 lasvor_ptat
xloops vdd vss pg mn5d a g d3f d3i lasvor_loops
xsum   vdd vss pg vref trim0 trim1 trim2 lasvor_sum
xout   vref vss lasvor_out
vp_ia  a   a_p 0
vp_ib  g   g_p 0
vp_i5  mn5d pg 0
vp_i5s d3f d3 0
vp_ic  d3i d3 0
cw_pg   pg   vss 48f
cw_a    a    vss 15f
cw_g    g    vss 15f
cw_d3   d3   vss 30f
cw_vref vref vss 35f
.ends lasvor_probed
