* The nominal die: LASVOR at trim code 4 (trim2 high, trim1 and trim0 low). nominal_trim is
* the one place that names the nominal code; every bench but tc reaches it through this file
* (benches/benchutil.py reads it from here for the command benches).
.subckt nominal_trim vdd vss trim0 trim1 trim2
* the trim register's static outputs, about 1 kohm each: code 4 = 100
rt0 trim0 vss 1k
rt1 trim1 vss 1k
rt2 trim2 vdd 1k
.ends nominal_trim

.subckt lasvor_nominal vdd vss vref
xtrim vdd vss t0 t1 t2 nominal_trim
xdut  vdd vss vref t0 t1 t2 lasvor
.ends lasvor_nominal

* the same die with 0 V ammeters at its cell edges (benches/probed.inc)
.subckt lasvor_probed_nominal vdd vss vref
xtrim vdd vss t0 t1 t2 nominal_trim
xdut  vdd vss vref t0 t1 t2 lasvor_probed
.ends lasvor_probed_nominal

* The live window every bench checks before it prints a figure (DR6): VREF within
* 0.70 to 0.90 V and the supply current within 30% of its design, 2.95 uA at code 4
* (vref bench, schematic, tt, 27 C, 1.8 V; 2.40 uA at ss_cold and 3.59 uA at ff_hot).
.csparam live_vref_min = 0.70
.csparam live_vref_max = 0.90
.csparam live_idd_min = 2.06e-6
.csparam live_idd_max = 3.84e-6
