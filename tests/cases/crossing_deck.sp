opamp gain at one corner
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/sentrode_opamp.spice
.param vdd=3.3 vddl=1.2
.temp 27
vddh vddh 0 {vdd}
.end
