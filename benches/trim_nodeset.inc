* initial guesses of the trim bench, from tt_27C_3v3: only the time to a solution depends on them
.nodeset v(code0)=1.2
.nodeset v(code1)=1.2
.nodeset v(code2)=1.2
.nodeset v(code3)=1.2
.nodeset v(code4)=1.2
.nodeset v(code5)=1.2
.nodeset v(code6)=1.2
.nodeset v(code7)=1.2
.nodeset v(en)=1.2
.nodeset v(enh)=3.3
.nodeset v(ib_dac)=2.331
.nodeset v(ib_main)=2.273
.nodeset v(ib_servo)=2.273
.nodeset v(iref)=1.864
.nodeset v(pwr_ok)=3.3
.nodeset v(sink)=1.5
.nodeset v(vdac)=1.287
.nodeset v(vdd)=1.2
.nodeset v(vddh)=3.3
.nodeset v(vddh_bias)=3.3
.nodeset v(vset)=0.07971
.nodeset v(xbias.enh_n)=8.765e-10
.nodeset v(xbias.gr)=0.9066
.nodeset v(xbias.nd)=0.9147
.nodeset v(xbias.nm)=0.9082
.nodeset v(xbias.np)=0.9062
.nodeset v(xbias.ns)=0.9082
.nodeset v(xbias.pg)=1.777
.nodeset v(xbias.x1.en_source)=6.68e-12
.nodeset v(xbias.x1.enh_n)=9.703e-10
.nodeset v(xbias.x1.in_n)=7.729e-08
.nodeset v(xbias.x1.la)=3.3
.nodeset v(xbias.x1.lb)=3.049e-11
.nodeset v(xbias.x1.xc1.1)=6.68e-12
.nodeset v(xbias.xr1.dt)=0
.nodeset v(xcore.enb)=4.791e-10
.nodeset v(xcore.vg2)=0.9834
.nodeset v(xcore.vgrc)=0.9868
.nodeset v(xcore.x)=0.0795
.nodeset v(xcore.xmain.cl1)=0.6556
.nodeset v(xcore.xmain.cl2)=0.3278
.nodeset v(xcore.xmain.cz)=0.7207
.nodeset v(xcore.xmain.dm)=1.003
.nodeset v(xcore.xmain.enb)=4.791e-10
.nodeset v(xcore.xmain.fn)=0.864
.nodeset v(xcore.xmain.fp)=0.8642
.nodeset v(xcore.xmain.net_2_1)=0
.nodeset v(xcore.xmain.o1)=0.7207
.nodeset v(xcore.xmain.tail)=1.547
.nodeset v(xcore.xmain.x29.1)=0.7207
.nodeset v(xcore.xmain.x61.dt)=0
.nodeset v(xcore.xservo.cl1)=0.6579
.nodeset v(xcore.xservo.cl2)=0.3289
.nodeset v(xcore.xservo.cz)=0.7206
.nodeset v(xcore.xservo.dm)=1.003
.nodeset v(xcore.xservo.enb)=4.791e-10
.nodeset v(xcore.xservo.fn)=0.864
.nodeset v(xcore.xservo.fp)=0.8642
.nodeset v(xcore.xservo.net_2_1)=0
.nodeset v(xcore.xservo.o1)=0.7206
.nodeset v(xcore.xservo.tail)=1.547
.nodeset v(xcore.xservo.x29.1)=0.7206
.nodeset v(xcore.xservo.x61.dt)=0
.nodeset v(xcore.y)=0.0795
.nodeset v(xdac.bit0)=3.3
.nodeset v(xdac.bit0_n)=1.796e-10
.nodeset v(xdac.bit1)=3.3
.nodeset v(xdac.bit1_n)=1.796e-10
.nodeset v(xdac.bit2)=3.3
.nodeset v(xdac.bit2_n)=1.796e-10
.nodeset v(xdac.bit3)=3.3
.nodeset v(xdac.bit3_n)=1.796e-10
.nodeset v(xdac.bit4)=3.3
.nodeset v(xdac.bit4_n)=1.796e-10
.nodeset v(xdac.bit5)=3.3
.nodeset v(xdac.bit5_n)=1.796e-10
.nodeset v(xdac.bit6)=3.3
.nodeset v(xdac.bit6_n)=1.796e-10
.nodeset v(xdac.bit7)=3.3
.nodeset v(xdac.bit7_n)=1.796e-10
.nodeset v(xdac.c0)=1.345
.nodeset v(xdac.c1)=1.375
.nodeset v(xdac.c2)=1.416
.nodeset v(xdac.c3)=1.471
.nodeset v(xdac.c4)=1.545
.nodeset v(xdac.c5)=1.647
.nodeset v(xdac.c6)=1.651
.nodeset v(xdac.c7)=1.657
.nodeset v(xdac.cascode_hold)=4.851e-09
.nodeset v(xdac.cascode_hold_stack)=2.911e-09
.nodeset v(xdac.ra)=2.805
.nodeset v(xdac.s0)=2.804
.nodeset v(xdac.s1)=2.804
.nodeset v(xdac.s2)=2.804
.nodeset v(xdac.s3)=2.804
.nodeset v(xdac.s4)=2.804
.nodeset v(xdac.s5)=2.804
.nodeset v(xdac.s6)=2.804
.nodeset v(xdac.s7)=2.804
.nodeset v(xdac.vc)=1.915
.nodeset v(xdac.vc_down)=3.3
.nodeset v(xdac.vcn)=0.7773
.nodeset v(xdac.x0.en_source)=1.137e-11
.nodeset v(xdac.x0.enh_n)=9.703e-10
.nodeset v(xdac.x0.in_n)=7.729e-08
.nodeset v(xdac.x0.la)=3.3
.nodeset v(xdac.x0.la_n)=4.791e-10
.nodeset v(xdac.x0.lb)=5.188e-11
.nodeset v(xdac.x0.lb_n)=3.3
.nodeset v(xdac.x0.xc1.1)=1.796e-10
.nodeset v(xdac.x0.xc2.1)=3.3
.nodeset v(xdac.x0.xc3.1)=1.137e-11
.nodeset v(xdac.x1.en_source)=1.137e-11
.nodeset v(xdac.x1.enh_n)=9.703e-10
.nodeset v(xdac.x1.in_n)=7.729e-08
.nodeset v(xdac.x1.la)=3.3
.nodeset v(xdac.x1.la_n)=4.791e-10
.nodeset v(xdac.x1.lb)=5.188e-11
.nodeset v(xdac.x1.lb_n)=3.3
.nodeset v(xdac.x1.xc1.1)=1.796e-10
.nodeset v(xdac.x1.xc2.1)=3.3
.nodeset v(xdac.x1.xc3.1)=1.137e-11
.nodeset v(xdac.x2.en_source)=1.137e-11
.nodeset v(xdac.x2.enh_n)=9.703e-10
.nodeset v(xdac.x2.in_n)=7.729e-08
.nodeset v(xdac.x2.la)=3.3
.nodeset v(xdac.x2.la_n)=4.791e-10
.nodeset v(xdac.x2.lb)=5.188e-11
.nodeset v(xdac.x2.lb_n)=3.3
.nodeset v(xdac.x2.xc1.1)=1.796e-10
.nodeset v(xdac.x2.xc2.1)=3.3
.nodeset v(xdac.x2.xc3.1)=1.137e-11
.nodeset v(xdac.x3.en_source)=1.137e-11
.nodeset v(xdac.x3.enh_n)=9.703e-10
.nodeset v(xdac.x3.in_n)=7.729e-08
.nodeset v(xdac.x3.la)=3.3
.nodeset v(xdac.x3.la_n)=4.791e-10
.nodeset v(xdac.x3.lb)=5.188e-11
.nodeset v(xdac.x3.lb_n)=3.3
.nodeset v(xdac.x3.xc1.1)=1.796e-10
.nodeset v(xdac.x3.xc2.1)=3.3
.nodeset v(xdac.x3.xc3.1)=1.137e-11
.nodeset v(xdac.x4.en_source)=1.137e-11
.nodeset v(xdac.x4.enh_n)=9.703e-10
.nodeset v(xdac.x4.in_n)=7.729e-08
.nodeset v(xdac.x4.la)=3.3
.nodeset v(xdac.x4.la_n)=4.791e-10
.nodeset v(xdac.x4.lb)=5.188e-11
.nodeset v(xdac.x4.lb_n)=3.3
.nodeset v(xdac.x4.xc1.1)=1.796e-10
.nodeset v(xdac.x4.xc2.1)=3.3
.nodeset v(xdac.x4.xc3.1)=1.137e-11
.nodeset v(xdac.x5.en_source)=1.137e-11
.nodeset v(xdac.x5.enh_n)=9.703e-10
.nodeset v(xdac.x5.in_n)=7.729e-08
.nodeset v(xdac.x5.la)=3.3
.nodeset v(xdac.x5.la_n)=4.791e-10
.nodeset v(xdac.x5.lb)=5.188e-11
.nodeset v(xdac.x5.lb_n)=3.3
.nodeset v(xdac.x5.xc1.1)=1.796e-10
.nodeset v(xdac.x5.xc2.1)=3.3
.nodeset v(xdac.x5.xc3.1)=1.137e-11
.nodeset v(xdac.x6.en_source)=1.137e-11
.nodeset v(xdac.x6.enh_n)=9.703e-10
.nodeset v(xdac.x6.in_n)=7.729e-08
.nodeset v(xdac.x6.la)=3.3
.nodeset v(xdac.x6.la_n)=4.791e-10
.nodeset v(xdac.x6.lb)=5.188e-11
.nodeset v(xdac.x6.lb_n)=3.3
.nodeset v(xdac.x6.xc1.1)=1.796e-10
.nodeset v(xdac.x6.xc2.1)=3.3
.nodeset v(xdac.x6.xc3.1)=1.137e-11
.nodeset v(xdac.x7.en_source)=1.137e-11
.nodeset v(xdac.x7.enh_n)=9.703e-10
.nodeset v(xdac.x7.in_n)=7.729e-08
.nodeset v(xdac.x7.la)=3.3
.nodeset v(xdac.x7.la_n)=4.791e-10
.nodeset v(xdac.x7.lb)=5.188e-11
.nodeset v(xdac.x7.lb_n)=3.3
.nodeset v(xdac.x7.xc1.1)=1.796e-10
.nodeset v(xdac.x7.xc2.1)=3.3
.nodeset v(xdac.x7.xc3.1)=1.137e-11
