loop gain of the main and replica loops
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../build/netlist/sentrode_bias.spice
.include ../build/netlist/sentrode_dac.spice
.include ../build/netlist/sentrode_core.spice
.include ../build/netlist/sentrode_hbridge.spice
.param vdd=3.3 vddl=1.2
.csparam vlogic={vddl}
.csparam vsupply={vdd}
.options method=gear reltol=1e-4
* 1 TOhm from every node to ground: without it the operating point of the bridge, with the capacitors
* on its stack nodes, does not converge, and it moves SINK's free voltage by 2 uV
.options rshunt=1e12
* every AC analysis solves its operating point again from the junction guess, which plain Newton
* never reaches here, so its 100 first iterations are skipped
.options noopiter

* supplies and reference
vddh vddh 0 {vdd}
vlog vdd 0 {vddl}
iref 0 iref 5u
ven en_drive 0 {vddl}
ren en_drive en 1k

* bridge held in the cathodic phase, each control through 1 kOhm
vcath cath_drive 0 {vddl}
rcath cath_drive cath 1k
vanod anod_drive 0 0
ranod anod_drive anod 1k
vdump dump_drive 0 0
rdump dump_drive dump 1k
vshort short_drive 0 0
rshort short_drive short 1k

* code bits, each through 1 kOhm
vc0 code0_drive 0 0
rc0 code0_drive code0 1k
vc1 code1_drive 0 0
rc1 code1_drive code1 1k
vc2 code2_drive 0 0
rc2 code2_drive code2 1k
vc3 code3_drive 0 0
rc3 code3_drive code3 1k
vc4 code4_drive 0 0
rc4 code4_drive code4 1k
vc5 code5_drive 0 0
rc5 code5_drive code5 1k
vc6 code6_drive 0 0
rc6 code6_drive code6 1k
vc7 code7_drive 0 0
rc7 code7_drive code7 1k

* trim pins at code 0, each through 1 kOhm
vtrim trim_source 0 0
rtrim0 trim_source trim0 1k
rtrim1 trim_source trim1 1k
rtrim2 trim_source trim2 1k
rtrim3 trim_source trim3 1k
rtrim4 trim_source trim4 1k
rtrim5 trim_source trim5 1k

xbias iref en pwr_ok vset ib_dac ib_main ib_servo enh vdd vddh 0 trim0 trim1 trim2 trim3 trim4 trim5 sentrode_bias
xdac code0 code1 code2 code3 code4 code5 code6 code7 ib_dac enh vdac vdd vddh 0 sentrode_dac

* The core is instantiated here as its parts, wired exactly as in core.sch, because each loop is
* broken at an op-amp output and core has no element there that a probe could take the place of.
xmain vset x vg2a ib_main enh vddh 0 sentrode_opamp
xservo vset y vgrca ib_servo enh vddh 0 sentrode_opamp
xout sink vg2 x vdac vgrc y 0 vddh sentrode_outstage
xmep enb enh vddh vddh sg13_hv_pmos w=1u l=0.5u ng=1 m=1
xmen enb enh 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xmoff vdac enb 0 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1
xcx x 0 cparasitic C=50f
xcy y 0 cparasitic C=30f
xcvg2 vg2 0 cparasitic C=30f
xcvgrc vgrc 0 cparasitic C=30f
xcvdac vdac 0 cparasitic C=50f
xmhold vg2 sink_idle 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xmxclamp x enb 0 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1
xmyclamp y enb 0 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1

* Tian's probes: a series voltage and a shunt current injection at each op-amp output, one at a time
vprobe_main vg2 vg2a dc 0 ac 0
iprobe_main 0 vg2 dc 0 ac 0
vprobe_servo vgrc vgrca dc 0 ac 0
iprobe_servo 0 vgrc dc 0 ac 0

* sink loaded by the bridge and the electrode
xbridge sink e_act e_ret cath anod dump short enh pwr_ok sink_idle vdd vddh 0 sentrode_hbridge
xcsink sink 0 cparasitic C=150f

* The bridge's own operating point does not converge at ss without a start on its cathodic state.
.nodeset v(xbridge.bridge_enable)={vdd} v(xbridge.bridge_enable_n)=0
.nodeset v(xbridge.cath_h)={vdd} v(xbridge.cath_hn)=0 v(xbridge.anod_h)=0 v(xbridge.anod_hn)={vdd}
.nodeset v(xbridge.dump_h)=0 v(xbridge.dump_hn)={vdd} v(xbridge.short_h)=0 v(xbridge.short_hn)={vdd}
.nodeset v(xbridge.gate_low_act)={vdd} v(xbridge.gate_high_ret)=0 v(xbridge.gate_dump)={vdd}
.nodeset v(xbridge.gate_low_ret)=0 v(xbridge.gate_high_act)={vdd}
.nodeset v(xbridge.gate_short_act)=0 v(xbridge.gate_short_ret)=0

* electrode
relectrode e_act electrode_mid 2k
celectrode electrode_mid e_ret 100n

* The capacitor's DC voltage is set through 1 GH, which is open above a few microhertz, so each
* operating point stands for one instant of a slow cathodic phase.
lcharge electrode_mid charge 1g
vcharge charge e_ret 0

* SINK is held through 1 GH at the voltage where the hold carries no current, found by a DC
* sweep below, because the ss corner's operating point does not converge with SINK left free.
vsteer steer 0 1.5
lsteer steer sink 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vhigh = vlogic
let supply = vsupply

* code 1
alter vc0 dc = $&vhigh
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = 0

* capacitor 20 us into the phase
let charge = -10u*20u/100n
alter vcharge dc = $&charge

* free SINK voltage
let top = supply - 0.05
dc vsteer 1.5 $&top 20m
let sink_free = 0
meas dc sink_free when i(vsteer)=0
let low = sink_free - 20m
let high = sink_free + 20m
dc vsteer $&low $&high 1m
let sink_fine = 0
meas dc sink_fine when i(vsteer)=0
if sink_fine = 0
  echo "no free SINK voltage at code 1"
  quit 1
end
alter vsteer dc = $&sink_fine

* main loop
alter @vprobe_main[acmag] = 1
ac dec 10 10 100meg
set voltage_plot = $curplot
let tv = -v(vg2a)/v(vg2)
alter @vprobe_main[acmag] = 0
alter @iprobe_main[acmag] = 1
ac dec 10 10 100meg
alter @iprobe_main[acmag] = 0
let ti = i(vprobe_main)/(1 - i(vprobe_main))
let tv = {$voltage_plot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tphase = 180/pi*cph(t)
wrdata loop_code1.txt tmag tphase
meas ac fc_main_1 when tmag=1 fall=1
meas ac phase_main_1 find tphase at=fc_main_1
let pm_code1_deg = 180 + phase_main_1
let fc_mhz = fc_main_1/1e6
echo "pm_code1_deg = $&pm_code1_deg"
echo "fc_code1_mhz = $&fc_mhz"

* servo loop
alter @vprobe_servo[acmag] = 1
ac dec 10 10 100meg
set voltage_plot = $curplot
let tv = -v(vgrca)/v(vgrc)
alter @vprobe_servo[acmag] = 0
alter @iprobe_servo[acmag] = 1
ac dec 10 10 100meg
alter @iprobe_servo[acmag] = 0
let ti = i(vprobe_servo)/(1 - i(vprobe_servo))
let tv = {$voltage_plot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tphase = 180/pi*cph(t)
meas ac fc_servo_1 when tmag=1 fall=1
meas ac phase_servo_1 find tphase at=fc_servo_1
let replica_pm_code1_deg = 180 + phase_servo_1
let fc_mhz = fc_servo_1/1e6
echo "replica_pm_code1_deg = $&replica_pm_code1_deg"
echo "replica_fc_code1_mhz = $&fc_mhz"

* code 255
alter vc0 dc = $&vhigh
alter vc1 dc = $&vhigh
alter vc2 dc = $&vhigh
alter vc3 dc = $&vhigh
alter vc4 dc = $&vhigh
alter vc5 dc = $&vhigh
alter vc6 dc = $&vhigh
alter vc7 dc = $&vhigh

* The 2 kOhm drop alone is 5.1 V here, so the capacitor is taken as charged the other way, by
* the voltage that leaves SINK at 0.5 V, above the 0.35 V where the sink must still hold its current.
alter vsteer dc = 0.5
let low = 0.1 - supply + 2.55m*2k
let high = low + 1.2
dc vcharge $&low $&high 20m
let charge_free = -10
meas dc charge_free when i(vsteer)=0
let low = charge_free - 20m
let high = charge_free + 20m
dc vcharge $&low $&high 1m
let charge_fine = -10
meas dc charge_fine when i(vsteer)=0
if charge_fine = -10
  echo "no capacitor voltage for SINK at 0.5 V at code 255"
  quit 1
end
alter vcharge dc = $&charge_fine

* main loop
alter @vprobe_main[acmag] = 1
ac dec 10 10 100meg
set voltage_plot = $curplot
let tv = -v(vg2a)/v(vg2)
alter @vprobe_main[acmag] = 0
alter @iprobe_main[acmag] = 1
ac dec 10 10 100meg
alter @iprobe_main[acmag] = 0
let ti = i(vprobe_main)/(1 - i(vprobe_main))
let tv = {$voltage_plot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tphase = 180/pi*cph(t)
wrdata loop_code255.txt tmag tphase
meas ac fc_main_255 when tmag=1 fall=1
meas ac phase_main_255 find tphase at=fc_main_255
let pm_code255_deg = 180 + phase_main_255
let fc_mhz = fc_main_255/1e6
echo "pm_code255_deg = $&pm_code255_deg"
echo "fc_code255_mhz = $&fc_mhz"

* servo loop
alter @vprobe_servo[acmag] = 1
ac dec 10 10 100meg
set voltage_plot = $curplot
let tv = -v(vgrca)/v(vgrc)
alter @vprobe_servo[acmag] = 0
alter @iprobe_servo[acmag] = 1
ac dec 10 10 100meg
alter @iprobe_servo[acmag] = 0
let ti = i(vprobe_servo)/(1 - i(vprobe_servo))
let tv = {$voltage_plot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tphase = 180/pi*cph(t)
meas ac fc_servo_255 when tmag=1 fall=1
meas ac phase_servo_255 find tphase at=fc_servo_255
let replica_pm_code255_deg = 180 + phase_servo_255
let fc_mhz = fc_servo_255/1e6
echo "replica_pm_code255_deg = $&replica_pm_code255_deg"
echo "replica_fc_code255_mhz = $&fc_mhz"
.endc
.end
