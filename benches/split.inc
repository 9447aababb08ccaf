* lasvor_split: the reference's leaves wired as spice/lasvor_core.spice and spice/lasvor.spice
* wire them, with the same estimated wire loads (summed: pg 40 + 8 fF, vref 25 + 10 fF), but
* with the nets the plan splits at cell edges brought out as pins, for the benches that open a
* loop there (stability) or read a branch current (benches/probed.inc):
*   pg, mn5d      the gate line and MN5's drain (joined in lasvor_core; L2's break)
*   a, a_p        A at lasvor_loops (MPa, MN5's gate, CA) and at lasvor_ptat (MN1's drain)
*   g, g_p        G at lasvor_loops (MPb) and at lasvor_ptat (MN1's gate, MN2)
*   d3, d3f, d3i  D3 at lasvor_ptat, MN5's source and MPc's drain (L1's and L3's breaks)
.subckt lasvor_split vdd vss vref pg mn5d a a_p g g_p d3 d3f d3i trim0 trim1 trim2
xstartup vdd vss vref pg lasvor_startup
xptat    vss vref a_p g_p d3 lasvor_ptat
xloops   vdd vss pg mn5d a g d3f d3i lasvor_loops
xsum     vdd vss pg vref trim0 trim1 trim2 lasvor_sum
xout     vref vss lasvor_out
cw_pg    pg   vss 48f
cw_a     a    vss 15f
cw_g     g    vss 15f
cw_d3    d3   vss 30f
cw_vref  vref vss 35f
.ends lasvor_split
