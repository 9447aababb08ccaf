* lasvor: the whole reference, start-up + core + output node.
* Hand-written level above lasvor_startup, lasvor_core (spice/lasvor_core.spice) and lasvor_out.
* Pins: vdd vss vref trim0 trim1 trim2 (trim2 is the MSB; code 4 is the nominal die).
* The straps of the core's loop breaks: mn5d on pg, d3f, d3i and b3 on d3.
.subckt lasvor vdd vss vref trim0 trim1 trim2
xstartup vdd vss vref pg lasvor_startup
xcore    vdd vss vref trim0 trim1 trim2 pg pg d3 d3 d3 d3 lasvor_core
xout     vref vss lasvor_out
.ends lasvor
