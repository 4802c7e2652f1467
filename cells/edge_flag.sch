v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
edge_flag.sch : flag set by any clock edge, cleared by clr
----------------------------------------------------------------------------} -200 -420 0 0 0.3 0.3 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=clr}
C {opin.sym} -200 -120 0 0 {name=p3 lab=q}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=vss}
T {edge delay} 120 -90 0 0 0.3 0.3 {}
C {pfet.sym} 200 0 0 0 {name=Npa model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=a}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {2 fins: one gate load on clk} 140 42 0 0 0.15 0.15 {}
C {nfet.sym} 200 140 0 0 {name=Nna model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 110 0 1 {name=l5 lab=a}
C {lab_pin.sym} 180 140 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 220 170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 140 0 1 {name=l8 lab=vss}
T {2 fins: one gate load on clk} 140 182 0 0 0.15 0.15 {}
C {pfet.sym} 480 0 0 0 {name=Npc1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=c1}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=vdd}
T {2 fins: chain} 420 42 0 0 0.15 0.15 {}
C {nfet.sym} 480 140 0 0 {name=Nnc1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 500 110 0 1 {name=l13 lab=c1}
C {lab_pin.sym} 460 140 0 0 {name=l14 lab=a}
C {lab_pin.sym} 500 170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 500 140 0 1 {name=l16 lab=vss}
T {2 fins: chain} 420 182 0 0 0.15 0.15 {}
C {pfet.sym} 760 0 0 0 {name=Npc2 model=pmos_rvt nfin=1}
C {lab_pin.sym} 780 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l18 lab=c1}
C {lab_pin.sym} 780 30 0 1 {name=l19 lab=c2}
C {lab_pin.sym} 780 0 0 1 {name=l20 lab=vdd}
T {1 fin rvt: slow, sets pulse width} 700 42 0 0 0.15 0.15 {}
C {nfet.sym} 760 140 0 0 {name=Nnc2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 780 110 0 1 {name=l21 lab=c2}
C {lab_pin.sym} 740 140 0 0 {name=l22 lab=c1}
C {lab_pin.sym} 780 170 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 780 140 0 1 {name=l24 lab=vss}
T {1 fin rvt: slow, sets pulse width} 700 182 0 0 0.15 0.15 {}
C {pfet.sym} 1040 0 0 0 {name=Npc3 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1060 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=c2}
C {lab_pin.sym} 1060 30 0 1 {name=l27 lab=c3}
C {lab_pin.sym} 1060 0 0 1 {name=l28 lab=vdd}
T {1 fin rvt: chain} 980 42 0 0 0.15 0.15 {}
C {nfet.sym} 1040 140 0 0 {name=Nnc3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1060 110 0 1 {name=l29 lab=c3}
C {lab_pin.sym} 1020 140 0 0 {name=l30 lab=c2}
C {lab_pin.sym} 1060 170 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1060 140 0 1 {name=l32 lab=vss}
T {1 fin rvt: chain} 980 182 0 0 0.15 0.15 {}
C {pfet.sym} 1320 0 0 0 {name=Npc4 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1340 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l34 lab=c3}
C {lab_pin.sym} 1340 30 0 1 {name=l35 lab=c4}
C {lab_pin.sym} 1340 0 0 1 {name=l36 lab=vdd}
T {1 fin rvt: chain} 1260 42 0 0 0.15 0.15 {}
C {nfet.sym} 1320 140 0 0 {name=Nnc4 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1340 110 0 1 {name=l37 lab=c4}
C {lab_pin.sym} 1300 140 0 0 {name=l38 lab=c3}
C {lab_pin.sym} 1340 170 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1340 140 0 1 {name=l40 lab=vss}
T {1 fin rvt: chain} 1260 182 0 0 0.15 0.15 {}
T {set pulse after either edge} 120 370 0 0 0.3 0.3 {}
C {pfet.sym} 200 460 0 0 {name=Nps1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 430 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 180 460 0 0 {name=l42 lab=a}
C {lab_pin.sym} 220 490 0 1 {name=l43 lab=sp}
C {lab_pin.sym} 220 460 0 1 {name=l44 lab=vdd}
T {2 fins: restore} 140 502 0 0 0.15 0.15 {}
C {pfet.sym} 200 600 0 0 {name=Nps3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 570 0 1 {name=l45 lab=sp}
C {lab_pin.sym} 180 600 0 0 {name=l46 lab=c1}
C {lab_pin.sym} 220 630 0 1 {name=l47 lab=setb}
C {lab_pin.sym} 220 600 0 1 {name=l48 lab=vdd}
T {2 fins: restore} 140 642 0 0 0.15 0.15 {}
C {nfet.sym} 200 740 0 0 {name=Nns1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 710 0 1 {name=l49 lab=setb}
C {lab_pin.sym} 180 740 0 0 {name=l50 lab=a}
C {lab_pin.sym} 220 770 0 1 {name=l51 lab=sn1}
C {lab_pin.sym} 220 740 0 1 {name=l52 lab=vss}
T {2 fins: after a falling clk} 140 782 0 0 0.15 0.15 {}
C {nfet.sym} 200 880 0 0 {name=Nns2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 850 0 1 {name=l53 lab=sn1}
C {lab_pin.sym} 180 880 0 0 {name=l54 lab=c3}
C {lab_pin.sym} 220 910 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 220 880 0 1 {name=l56 lab=vss}
T {2 fins: after a falling clk} 140 922 0 0 0.15 0.15 {}
C {pfet.sym} 480 460 0 0 {name=Nps2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 500 430 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 460 460 0 0 {name=l58 lab=c3}
C {lab_pin.sym} 500 490 0 1 {name=l59 lab=sp}
C {lab_pin.sym} 500 460 0 1 {name=l60 lab=vdd}
T {2 fins: restore} 420 502 0 0 0.15 0.15 {}
C {pfet.sym} 480 600 0 0 {name=Nps4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 500 570 0 1 {name=l61 lab=sp}
C {lab_pin.sym} 460 600 0 0 {name=l62 lab=c4}
C {lab_pin.sym} 500 630 0 1 {name=l63 lab=setb}
C {lab_pin.sym} 500 600 0 1 {name=l64 lab=vdd}
T {2 fins: restore} 420 642 0 0 0.15 0.15 {}
C {nfet.sym} 480 740 0 0 {name=Nns3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 500 710 0 1 {name=l65 lab=setb}
C {lab_pin.sym} 460 740 0 0 {name=l66 lab=c1}
C {lab_pin.sym} 500 770 0 1 {name=l67 lab=sn2}
C {lab_pin.sym} 500 740 0 1 {name=l68 lab=vss}
T {2 fins: after a rising clk} 420 782 0 0 0.15 0.15 {}
C {nfet.sym} 480 880 0 0 {name=Nns4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 500 850 0 1 {name=l69 lab=sn2}
C {lab_pin.sym} 460 880 0 0 {name=l70 lab=c4}
C {lab_pin.sym} 500 910 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 500 880 0 1 {name=l72 lab=vss}
T {2 fins: after a rising clk} 420 922 0 0 0.15 0.15 {}
T {clear pulse on the rising edge of clr} 120 1110 0 0 0.3 0.3 {}
C {pfet.sym} 200 1200 0 0 {name=Npr0 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 1170 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 180 1200 0 0 {name=l74 lab=clr}
C {lab_pin.sym} 220 1230 0 1 {name=l75 lab=r0}
C {lab_pin.sym} 220 1200 0 1 {name=l76 lab=vdd}
T {2 fins: one gate load on clr} 140 1242 0 0 0.15 0.15 {}
C {nfet.sym} 200 1340 0 0 {name=Nnr0 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 1310 0 1 {name=l77 lab=r0}
C {lab_pin.sym} 180 1340 0 0 {name=l78 lab=clr}
C {lab_pin.sym} 220 1370 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 220 1340 0 1 {name=l80 lab=vss}
T {2 fins: one gate load on clr} 140 1382 0 0 0.15 0.15 {}
C {pfet.sym} 480 1200 0 0 {name=Npr1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 500 1170 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 460 1200 0 0 {name=l82 lab=r0}
C {lab_pin.sym} 500 1230 0 1 {name=l83 lab=r1}
C {lab_pin.sym} 500 1200 0 1 {name=l84 lab=vdd}
T {1 fin rvt: slow, sets pulse width} 420 1242 0 0 0.15 0.15 {}
C {nfet.sym} 480 1340 0 0 {name=Nnr1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 500 1310 0 1 {name=l85 lab=r1}
C {lab_pin.sym} 460 1340 0 0 {name=l86 lab=r0}
C {lab_pin.sym} 500 1370 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 500 1340 0 1 {name=l88 lab=vss}
T {1 fin rvt: slow, sets pulse width} 420 1382 0 0 0.15 0.15 {}
C {pfet.sym} 760 1200 0 0 {name=Npr2 model=pmos_rvt nfin=1}
C {lab_pin.sym} 780 1170 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 740 1200 0 0 {name=l90 lab=r1}
C {lab_pin.sym} 780 1230 0 1 {name=l91 lab=r2}
C {lab_pin.sym} 780 1200 0 1 {name=l92 lab=vdd}
T {1 fin rvt: chain} 700 1242 0 0 0.15 0.15 {}
C {nfet.sym} 760 1340 0 0 {name=Nnr2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 780 1310 0 1 {name=l93 lab=r2}
C {lab_pin.sym} 740 1340 0 0 {name=l94 lab=r1}
C {lab_pin.sym} 780 1370 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 780 1340 0 1 {name=l96 lab=vss}
T {1 fin rvt: chain} 700 1382 0 0 0.15 0.15 {}
C {pfet.sym} 1040 1200 0 0 {name=Npr3 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1060 1170 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l98 lab=r2}
C {lab_pin.sym} 1060 1230 0 1 {name=l99 lab=r3}
C {lab_pin.sym} 1060 1200 0 1 {name=l100 lab=vdd}
T {1 fin rvt: chain} 980 1242 0 0 0.15 0.15 {}
C {nfet.sym} 1040 1340 0 0 {name=Nnr3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1060 1310 0 1 {name=l101 lab=r3}
C {lab_pin.sym} 1020 1340 0 0 {name=l102 lab=r2}
C {lab_pin.sym} 1060 1370 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1060 1340 0 1 {name=l104 lab=vss}
T {1 fin rvt: chain} 980 1382 0 0 0.15 0.15 {}
C {pfet.sym} 1320 1200 0 0 {name=Npp1 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1340 1170 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1300 1200 0 0 {name=l106 lab=r0}
C {lab_pin.sym} 1340 1230 0 1 {name=l107 lab=rp}
C {lab_pin.sym} 1340 1200 0 1 {name=l108 lab=vdd}
T {4 fins: stacked pull-up, wide pulse} 1260 1242 0 0 0.15 0.15 {}
C {pfet.sym} 1320 1340 0 0 {name=Npp2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1340 1310 0 1 {name=l109 lab=rp}
C {lab_pin.sym} 1300 1340 0 0 {name=l110 lab=r3}
C {lab_pin.sym} 1340 1370 0 1 {name=l111 lab=rst}
C {lab_pin.sym} 1340 1340 0 1 {name=l112 lab=vdd}
T {4 fins: stacked pull-up} 1260 1382 0 0 0.15 0.15 {}
C {nfet.sym} 1320 1480 0 0 {name=Nnp1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1340 1450 0 1 {name=l113 lab=rst}
C {lab_pin.sym} 1300 1480 0 0 {name=l114 lab=r0}
C {lab_pin.sym} 1340 1510 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1340 1480 0 1 {name=l116 lab=vss}
T {1 fin: pulse end} 1260 1522 0 0 0.15 0.15 {}
C {nfet.sym} 1320 1620 0 0 {name=Nnp2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1340 1590 0 1 {name=l117 lab=rst}
C {lab_pin.sym} 1300 1620 0 0 {name=l118 lab=r3}
C {lab_pin.sym} 1340 1650 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1340 1620 0 1 {name=l120 lab=vss}
T {1 fin: pulse end} 1260 1662 0 0 0.15 0.15 {}
T {set-dominant latch} 120 1850 0 0 0.3 0.3 {}
C {pfet.sym} 200 1940 0 0 {name=Npq1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 1910 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 180 1940 0 0 {name=l122 lab=setb}
C {lab_pin.sym} 220 1970 0 1 {name=l123 lab=s}
C {lab_pin.sym} 220 1940 0 1 {name=l124 lab=vdd}
T {2 fins: set, wins over clear} 140 1982 0 0 0.15 0.15 {}
C {nfet.sym} 200 2080 0 0 {name=Nnq1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 2050 0 1 {name=l125 lab=s}
C {lab_pin.sym} 180 2080 0 0 {name=l126 lab=setb}
C {lab_pin.sym} 220 2110 0 1 {name=l127 lab=qn}
C {lab_pin.sym} 220 2080 0 1 {name=l128 lab=vss}
T {2 fins: latch} 140 2122 0 0 0.15 0.15 {}
C {pfet.sym} 480 1940 0 0 {name=Npq2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 500 1910 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 460 1940 0 0 {name=l130 lab=sb}
C {lab_pin.sym} 500 1970 0 1 {name=l131 lab=qp}
C {lab_pin.sym} 500 1940 0 1 {name=l132 lab=vdd}
T {2 fins: hold} 420 1982 0 0 0.15 0.15 {}
C {pfet.sym} 480 2080 0 0 {name=Npq3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 500 2050 0 1 {name=l133 lab=qp}
C {lab_pin.sym} 460 2080 0 0 {name=l134 lab=rst}
C {lab_pin.sym} 500 2110 0 1 {name=l135 lab=s}
C {lab_pin.sym} 500 2080 0 1 {name=l136 lab=vdd}
T {2 fins: hold} 420 2122 0 0 0.15 0.15 {}
C {nfet.sym} 480 2220 0 0 {name=Nnq2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 500 2190 0 1 {name=l137 lab=qn}
C {lab_pin.sym} 460 2220 0 0 {name=l138 lab=sb}
C {lab_pin.sym} 500 2250 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 500 2220 0 1 {name=l140 lab=vss}
T {2 fins: hold} 420 2262 0 0 0.15 0.15 {}
C {nfet.sym} 480 2360 0 0 {name=Nnq3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 500 2330 0 1 {name=l141 lab=qn}
C {lab_pin.sym} 460 2360 0 0 {name=l142 lab=rst}
C {lab_pin.sym} 500 2390 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 500 2360 0 1 {name=l144 lab=vss}
T {2 fins: clear} 420 2402 0 0 0.15 0.15 {}
C {pfet.sym} 760 1940 0 0 {name=Npk model=pmos_lvt nfin=2}
C {lab_pin.sym} 780 1910 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 740 1940 0 0 {name=l146 lab=s}
C {lab_pin.sym} 780 1970 0 1 {name=l147 lab=sb}
C {lab_pin.sym} 780 1940 0 1 {name=l148 lab=vdd}
T {2 fins: fast loop against the pulse width} 700 1982 0 0 0.15 0.15 {}
C {nfet.sym} 760 2080 0 0 {name=Nnk model=nmos_lvt nfin=2}
C {lab_pin.sym} 780 2050 0 1 {name=l149 lab=sb}
C {lab_pin.sym} 740 2080 0 0 {name=l150 lab=s}
C {lab_pin.sym} 780 2110 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 780 2080 0 1 {name=l152 lab=vss}
T {2 fins: fast loop against the pulse width} 700 2122 0 0 0.15 0.15 {}
C {pfet.sym} 1040 1940 0 0 {name=Npo model=pmos_lvt nfin=2}
C {lab_pin.sym} 1060 1910 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1020 1940 0 0 {name=l154 lab=sb}
C {lab_pin.sym} 1060 1970 0 1 {name=l155 lab=q}
C {lab_pin.sym} 1060 1940 0 1 {name=l156 lab=vdd}
T {2 fins: output} 980 1982 0 0 0.15 0.15 {}
C {nfet.sym} 1040 2080 0 0 {name=Nno model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 2050 0 1 {name=l157 lab=q}
C {lab_pin.sym} 1020 2080 0 0 {name=l158 lab=sb}
C {lab_pin.sym} 1060 2110 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1060 2080 0 1 {name=l160 lab=vss}
T {2 fins: output} 980 2122 0 0 0.15 0.15 {}
T {wire load} 120 2590 0 0 0.3 0.3 {}
C {capa.sym} 200 2680 0 0 {name=Cw1 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 200 2650 0 1 {name=l161 lab=a}
C {lab_pin.sym} 200 2710 0 1 {name=l162 lab=vss}
C {capa.sym} 320 2680 0 0 {name=Cw2 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 320 2650 0 1 {name=l163 lab=c1}
C {lab_pin.sym} 320 2710 0 1 {name=l164 lab=vss}
C {capa.sym} 440 2680 0 0 {name=Cw3 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 440 2650 0 1 {name=l165 lab=c2}
C {lab_pin.sym} 440 2710 0 1 {name=l166 lab=vss}
C {capa.sym} 560 2680 0 0 {name=Cw4 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 560 2650 0 1 {name=l167 lab=c3}
C {lab_pin.sym} 560 2710 0 1 {name=l168 lab=vss}
C {capa.sym} 680 2680 0 0 {name=Cw5 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 680 2650 0 1 {name=l169 lab=c4}
C {lab_pin.sym} 680 2710 0 1 {name=l170 lab=vss}
C {capa.sym} 800 2680 0 0 {name=Cw6 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 800 2650 0 1 {name=l171 lab=sn1}
C {lab_pin.sym} 800 2710 0 1 {name=l172 lab=vss}
C {capa.sym} 920 2680 0 0 {name=Cw7 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 920 2650 0 1 {name=l173 lab=sn2}
C {lab_pin.sym} 920 2710 0 1 {name=l174 lab=vss}
C {capa.sym} 1040 2680 0 0 {name=Cw8 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 1040 2650 0 1 {name=l175 lab=sp}
C {lab_pin.sym} 1040 2710 0 1 {name=l176 lab=vss}
C {capa.sym} 1160 2680 0 0 {name=Cw9 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 1160 2650 0 1 {name=l177 lab=setb}
C {lab_pin.sym} 1160 2710 0 1 {name=l178 lab=vss}
C {capa.sym} 1280 2680 0 0 {name=Cw10 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 1280 2650 0 1 {name=l179 lab=r0}
C {lab_pin.sym} 1280 2710 0 1 {name=l180 lab=vss}
C {capa.sym} 200 2820 0 0 {name=Cw11 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 200 2790 0 1 {name=l181 lab=r1}
C {lab_pin.sym} 200 2850 0 1 {name=l182 lab=vss}
C {capa.sym} 320 2820 0 0 {name=Cw12 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 320 2790 0 1 {name=l183 lab=r2}
C {lab_pin.sym} 320 2850 0 1 {name=l184 lab=vss}
C {capa.sym} 440 2820 0 0 {name=Cw13 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 440 2790 0 1 {name=l185 lab=r3}
C {lab_pin.sym} 440 2850 0 1 {name=l186 lab=vss}
C {capa.sym} 560 2820 0 0 {name=Cw14 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 560 2790 0 1 {name=l187 lab=rp}
C {lab_pin.sym} 560 2850 0 1 {name=l188 lab=vss}
C {capa.sym} 680 2820 0 0 {name=Cw15 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 680 2790 0 1 {name=l189 lab=rst}
C {lab_pin.sym} 680 2850 0 1 {name=l190 lab=vss}
C {capa.sym} 800 2820 0 0 {name=Cw16 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 800 2790 0 1 {name=l191 lab=qn}
C {lab_pin.sym} 800 2850 0 1 {name=l192 lab=vss}
C {capa.sym} 920 2820 0 0 {name=Cw17 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 920 2790 0 1 {name=l193 lab=qp}
C {lab_pin.sym} 920 2850 0 1 {name=l194 lab=vss}
C {capa.sym} 1040 2820 0 0 {name=Cw18 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 1040 2790 0 1 {name=l195 lab=s}
C {lab_pin.sym} 1040 2850 0 1 {name=l196 lab=vss}
C {capa.sym} 1160 2820 0 0 {name=Cw19 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 1160 2790 0 1 {name=l197 lab=sb}
C {lab_pin.sym} 1160 2850 0 1 {name=l198 lab=vss}
C {capa.sym} 1280 2820 0 0 {name=Cw20 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 1280 2790 0 1 {name=l199 lab=q}
C {lab_pin.sym} 1280 2850 0 1 {name=l200 lab=vss}
