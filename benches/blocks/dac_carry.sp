dac steering nodes at the major carries
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../../build/netlist/sentrode_bias.spice
.include ../../build/netlist/sentrode_dac.spice
.include ../../build/netlist/sentrode_core.spice
.param vdd=3.3 vddl=1.2
.temp 27
.options method=gear reltol=1e-4 gmin=1e-11

* supplies and reference
vddh vddh 0 {vdd}
vlog vdd 0 {vddl}
iref 0 iref 5u
ven en_drive 0 {vddl}
ren en_drive en 1k
vpwr pwr_drive 0 {vdd}
rpwr pwr_drive pwr_ok 1k

* codes 39, 40, 63, 64, 127, 128, 127 for 8 us each, 1 ns edges through 1 kOhm
.param t1=8u t2=16u t3=24u t4=32u t5=40u t6=48u
vc0 d0 0 pwl(0 {vddl} {t1} {vddl} {t1+1n} 0 {t2} 0 {t2+1n} {vddl} {t3} {vddl} {t3+1n} 0 {t4} 0 {t4+1n} {vddl} {t5} {vddl} {t5+1n} 0 {t6} 0 {t6+1n} {vddl})
vc1 d1 0 pwl(0 {vddl} {t1} {vddl} {t1+1n} 0 {t2} 0 {t2+1n} {vddl} {t3} {vddl} {t3+1n} 0 {t4} 0 {t4+1n} {vddl} {t5} {vddl} {t5+1n} 0 {t6} 0 {t6+1n} {vddl})
vc2 d2 0 pwl(0 {vddl} {t1} {vddl} {t1+1n} 0 {t2} 0 {t2+1n} {vddl} {t3} {vddl} {t3+1n} 0 {t4} 0 {t4+1n} {vddl} {t5} {vddl} {t5+1n} 0 {t6} 0 {t6+1n} {vddl})
vc3 d3 0 pwl(0 0 {t1} 0 {t1+1n} {vddl} {t3} {vddl} {t3+1n} 0 {t4} 0 {t4+1n} {vddl} {t5} {vddl} {t5+1n} 0 {t6} 0 {t6+1n} {vddl})
vc4 d4 0 pwl(0 0 {t2} 0 {t2+1n} {vddl} {t3} {vddl} {t3+1n} 0 {t4} 0 {t4+1n} {vddl} {t5} {vddl} {t5+1n} 0 {t6} 0 {t6+1n} {vddl})
vc5 d5 0 pwl(0 {vddl} {t3} {vddl} {t3+1n} 0 {t4} 0 {t4+1n} {vddl} {t5} {vddl} {t5+1n} 0 {t6} 0 {t6+1n} {vddl})
vc6 d6 0 pwl(0 0 {t3} 0 {t3+1n} {vddl} {t5} {vddl} {t5+1n} 0 {t6} 0 {t6+1n} {vddl})
vc7 d7 0 pwl(0 0 {t5} 0 {t5+1n} {vddl} {t6} {vddl} {t6+1n} 0)
rc0 d0 code0 1k
rc1 d1 code1 1k
rc2 d2 code2 1k
rc3 d3 code3 1k
rc4 d4 code4 1k
rc5 d5 code5 1k
rc6 d6 code6 1k
rc7 d7 code7 1k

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
xcore vdac sink vset ib_main ib_servo enh 0 vddh 0 sentrode_core
vsink sink 0 1.5

.control
set num_threads=1
save v(xdac.vc) v(xdac.c3) v(xdac.c5) v(xdac.c6) v(xdac.c7) v(xdac.bit6) v(xdac.bit6_n) v(xdac.bit7) v(xdac.bit7_n)
tran 1n 56u 0 20n

* excursion of each node within 200 ns of each edge, from its value 10 ns before
foreach edge 8e-6 16e-6 24e-6 32e-6 40e-6 48e-6
  let t_before = $edge - 10e-9
  let t_start = $edge
  let t_stop = $edge + 200e-9
  foreach node vc c3 c5 c6 c7
    meas tran before find v(xdac.$node) at=$&t_before
    meas tran high max v(xdac.$node) from=$&t_start to=$&t_stop
    meas tran low min v(xdac.$node) from=$&t_start to=$&t_stop
    let rise = (high - before)*1e3
    let fall = (before - low)*1e3
    echo "edge $edge $node rise_mv = $&rise fall_mv = $&fall"
  end
end
.endc
.end
