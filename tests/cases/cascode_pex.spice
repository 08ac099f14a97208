* netlist in the form klayout-pex writes, shortened
.SUBCKT sentrode_cascode VDDH X Y SINK VG2 VDAC VGRC VSS
X$1 X VDDH VSS isolbox w=5.433e-05 l=1.368e-05
X$2 Y VDDH VSS isolbox w=1.368e-05 l=6.31e-06
X$3 VDAC VGRC Y Y sg13_hv_nmos w=6e-06 l=6e-07 as=2.04e-12 ad=2.04e-12
+ ps=1.268e-05 pd=1.268e-05
X$4 SINK VG2 X X sg13_hv_nmos w=6e-06 l=6e-07 as=2.04e-12 ad=1.14e-12
+ ps=1.268e-05 pd=6.38e-06
X$5 X VG2 SINK X sg13_hv_nmos w=6e-06 l=6e-07 as=1.14e-12 ad=1.14e-12
+ ps=6.38e-06 pd=6.38e-06
Cext_1 SINK VG2 12.8732f
Cext_2 X VSS 3.1f
.ENDS sentrode_cascode
