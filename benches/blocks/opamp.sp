opamp open-loop gain and supply current
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/sentrode_opamp.spice
.param vdd=3.3 vddl=1.2
.options method=gear reltol=1e-4

* supplies and bias
vddh vddh 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive enh 1k
ibias ib 0 5u
iset 0 inp 5u
rset inp 0 16k

xdut inp inn out ib enh vddh 0 sentrode_opamp

* load: M2 with its source at V_SET
xm2 drain out source source sg13_hv_nmos w=300u l=0.6u ng=50 m=1
vdrain drain 0 1.5
vsource source 0 80m

* dc loop through a gate-source shift, open above a few uHz
vshift out shifted 0.92
lbreak shifted inn 1g
cbreak inn acin 1
vac acin 0 dc 0 ac 1

.control
set num_threads=1
op
let idd = -i(vddh)*1e6
print v(out)
echo "idd_ua = $&idd"
ac dec 20 1 1g
let gain = -v(out)/v(inn)
meas ac dc_gain_db find vdb(out) at=1
meas ac ugf when vdb(out)=0
let phase_deg = 180/pi*cph(gain)
meas ac phase_ugf find phase_deg at=ugf
let ugf_mhz = ugf/1e6
let pm = 180 + phase_ugf
echo "ugf_mhz = $&ugf_mhz"
echo "phase_deg = $&phase_ugf"
echo "pm_unity_deg = $&pm"
.endc
.end
