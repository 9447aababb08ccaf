* lasvor: the whole reference, start-up + core + output node.
* Hand-written level above the xschem leaves and lasvor_core (include lasvor_core.spice too).
* Pins: vdd vss vref trim0 trim1 trim2 (trim2 is the MSB; code 4 is the nominal die).
* Wire loads (estimates, 0.1 fF/um, until the whole reference is drawn):
*   pg   core edge to the injector MNI, about 80 um  -> 8 fF
*   vref core to lasvor_out's MIM and the sense device, about 100 um -> 10 fF
.subckt lasvor vdd vss vref trim0 trim1 trim2
xstartup vdd vss vref pg lasvor_startup
xcore    vdd vss vref pg trim0 trim1 trim2 lasvor_core
xout     vref vss lasvor_out
cw_pg    pg   vss 8f
cw_vref  vref vss 10f
.ends lasvor
