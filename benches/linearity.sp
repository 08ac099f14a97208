sink current against code at 1.5 V
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../build/netlist/bias.spice
.include ../build/netlist/dac.spice
.include ../build/netlist/core.spice
.param vdd=3.3 vddl=1.2
.options method=gear reltol=1e-5 abstol=1e-13

* supplies and reference
vddh vddh 0 {vdd}
vlog vdd 0 {vddl}
iref 0 iref 5u
ven en_drive 0 {vddl}
ren en_drive en 1k
vpwr pwr_drive 0 {vdd}
rpwr pwr_drive pwr_ok 1k

* The code is one swept source, decoded into the eight bits by the bench. A DC sweep starts each
* point from the last solution, where a fresh operating point per code costs a gmin-stepping run.
vcode code 0 0
rcode code 0 1meg
bbit0 code0_drive 0 v = {vddl}*(floor(floor(v(code)+0.5)/1) - 2*floor(floor(v(code)+0.5)/2))
bbit1 code1_drive 0 v = {vddl}*(floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
bbit2 code2_drive 0 v = {vddl}*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
bbit3 code3_drive 0 v = {vddl}*(floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16))
bbit4 code4_drive 0 v = {vddl}*(floor(floor(v(code)+0.5)/16) - 2*floor(floor(v(code)+0.5)/32))
bbit5 code5_drive 0 v = {vddl}*(floor(floor(v(code)+0.5)/32) - 2*floor(floor(v(code)+0.5)/64))
bbit6 code6_drive 0 v = {vddl}*(floor(floor(v(code)+0.5)/64) - 2*floor(floor(v(code)+0.5)/128))
bbit7 code7_drive 0 v = {vddl}*(floor(floor(v(code)+0.5)/128) - 2*floor(floor(v(code)+0.5)/256))
rc0 code0_drive code0 1k
rc1 code1_drive code1 1k
rc2 code2_drive code2 1k
rc3 code3_drive code3 1k
rc4 code4_drive code4 1k
rc5 code5_drive code5 1k
rc6 code6_drive code6 1k
rc7 code7_drive code7 1k

xbias iref en pwr_ok vset ib_dac ib_main ib_servo enh vdd vddh 0 bias
xdac code0 code1 code2 code3 code4 code5 code6 code7 ib_dac enh vdac vdd vddh 0 dac
xcore vdac sink vset ib_main ib_servo enh vddh 0 core

vsink sink 0 1.5

.nodeset v(vdac)=0.3 v(xcore.x)=0.02 v(xcore.y)=0.02 v(xcore.vg2)=2 v(xcore.vgrc)=2

.control
set num_threads=1
save i(vsink)

* up, then down: a level-shifter latch that kept its last state would show as a difference
dc vcode 0 255 1
let isink = -i(vsink)
set up_plot = $curplot
dc vcode 255 0 -1
let idown = -i(vsink)
let iup = {$up_plot}.isink
let hysteresis_lsb = 0
let k = 0
while k < 256
  let step = abs(iup[k] - idown[255 - k])/10u
  if step > hysteresis_lsb
    let hysteresis_lsb = step
  end
  let k = k + 1
end
echo "hysteresis_lsb = $&hysteresis_lsb"

setplot $up_plot
wrdata linearity.txt isink
let fs_current_ma = isink[255]*1e3
echo "fs_current_ma = $&fs_current_ma"
.endc
.end
