v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
det_flop.sch : double-edge-triggered flop
----------------------------------------------------------------------------} -200 -420 0 0 0.3 0.3 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=clk}
C {opin.sym} -200 -120 0 0 {name=p3 lab=q}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=vss}
T {matched clock phases} 120 -90 0 0 0.3 0.3 {}
C {pfet.sym} 200 0 0 0 {name=Npc1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=c1}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {2 fins: true clock} 140 42 0 0 0.15 0.15 {}
C {nfet.sym} 200 140 0 0 {name=Nnc1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 110 0 1 {name=l5 lab=c1}
C {lab_pin.sym} 180 140 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 220 170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 140 0 1 {name=l8 lab=vss}
T {2 fins: true clock} 140 182 0 0 0.15 0.15 {}
C {pfet.sym} 480 0 0 0 {name=Npc2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=c1}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=ck}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=vdd}
T {2 fins: true clock} 420 42 0 0 0.15 0.15 {}
C {nfet.sym} 480 140 0 0 {name=Nnc2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 500 110 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 460 140 0 0 {name=l14 lab=c1}
C {lab_pin.sym} 500 170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 500 140 0 1 {name=l16 lab=vss}
T {2 fins: true clock} 420 182 0 0 0.15 0.15 {}
C {pfet.sym} 760 0 0 0 {name=Npc3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 780 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 780 30 0 1 {name=l19 lab=c3}
C {lab_pin.sym} 780 0 0 1 {name=l20 lab=vdd}
T {2 fins: inverted clock} 700 42 0 0 0.15 0.15 {}
C {nfet.sym} 760 140 0 0 {name=Nnc3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 780 110 0 1 {name=l21 lab=c3}
C {lab_pin.sym} 740 140 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 780 170 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 780 140 0 1 {name=l24 lab=vss}
T {2 fins: inverted clock} 700 182 0 0 0.15 0.15 {}
C {pfet.sym} 1040 0 0 0 {name=Npp model=pmos_lvt nfin=2}
C {lab_pin.sym} 1060 -30 0 1 {name=l25 lab=c3}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1060 30 0 1 {name=l27 lab=ckb}
C {lab_pin.sym} 1060 0 0 1 {name=l28 lab=vdd}
T {2 fins: always on, delay of c2} 980 42 0 0 0.15 0.15 {}
C {nfet.sym} 1040 140 0 0 {name=Nnp model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 110 0 1 {name=l29 lab=c3}
C {lab_pin.sym} 1020 140 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1060 170 0 1 {name=l31 lab=ckb}
C {lab_pin.sym} 1060 140 0 1 {name=l32 lab=vss}
T {2 fins: always on, delay of c2} 980 182 0 0 0.15 0.15 {}
C {pfet.sym} 1320 0 0 0 {name=Npx1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1340 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l34 lab=ckb}
C {lab_pin.sym} 1340 30 0 1 {name=l35 lab=ck}
C {lab_pin.sym} 1340 0 0 1 {name=l36 lab=vdd}
T {1 fin: weak pair aligns ck and ckb} 1260 42 0 0 0.15 0.15 {}
C {nfet.sym} 1320 140 0 0 {name=Nnx1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1340 110 0 1 {name=l37 lab=ck}
C {lab_pin.sym} 1300 140 0 0 {name=l38 lab=ckb}
C {lab_pin.sym} 1340 170 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1340 140 0 1 {name=l40 lab=vss}
T {1 fin: weak pair aligns ck and ckb} 1260 182 0 0 0.15 0.15 {}
C {pfet.sym} 1600 0 0 0 {name=Npx2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 1620 30 0 1 {name=l43 lab=ckb}
C {lab_pin.sym} 1620 0 0 1 {name=l44 lab=vdd}
T {1 fin: weak pair} 1540 42 0 0 0.15 0.15 {}
C {nfet.sym} 1600 140 0 0 {name=Nnx2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1620 110 0 1 {name=l45 lab=ckb}
C {lab_pin.sym} 1580 140 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 1620 170 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1620 140 0 1 {name=l48 lab=vss}
T {1 fin: weak pair} 1540 182 0 0 0.15 0.15 {}
T {latch one, holds from the rising edge} 120 370 0 0 0.3 0.3 {}
C {pfet.sym} 200 460 0 0 {name=Npt1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 430 0 1 {name=l49 lab=d}
C {lab_pin.sym} 180 460 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 220 490 0 1 {name=l51 lab=n1}
C {lab_pin.sym} 220 460 0 1 {name=l52 lab=vdd}
T {2 fins: open while clk low} 140 502 0 0 0.15 0.15 {}
C {nfet.sym} 200 600 0 0 {name=Nnt1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 570 0 1 {name=l53 lab=d}
C {lab_pin.sym} 180 600 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 220 630 0 1 {name=l55 lab=n1}
C {lab_pin.sym} 220 600 0 1 {name=l56 lab=vss}
T {2 fins: open while clk low} 140 642 0 0 0.15 0.15 {}
C {pfet.sym} 480 460 0 0 {name=Npf1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 500 430 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 460 460 0 0 {name=l58 lab=n1}
C {lab_pin.sym} 500 490 0 1 {name=l59 lab=n1b}
C {lab_pin.sym} 500 460 0 1 {name=l60 lab=vdd}
T {3/2 fins: trip point evens rising and falling d} 420 502 0 0 0.15 0.15 {}
C {nfet.sym} 480 600 0 0 {name=Nnf1 model=nmos_lvt nfin=3}
C {lab_pin.sym} 500 570 0 1 {name=l61 lab=n1b}
C {lab_pin.sym} 460 600 0 0 {name=l62 lab=n1}
C {lab_pin.sym} 500 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 500 600 0 1 {name=l64 lab=vss}
T {3/2 fins: trip point evens rising and falling d} 420 642 0 0 0.15 0.15 {}
C {pfet.sym} 760 460 0 0 {name=Npk1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 780 430 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 740 460 0 0 {name=l66 lab=n1b}
C {lab_pin.sym} 780 490 0 1 {name=l67 lab=r1}
C {lab_pin.sym} 780 460 0 1 {name=l68 lab=vdd}
T {1 fin: feedback} 700 502 0 0 0.15 0.15 {}
C {nfet.sym} 760 600 0 0 {name=Nnk1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 780 570 0 1 {name=l69 lab=r1}
C {lab_pin.sym} 740 600 0 0 {name=l70 lab=n1b}
C {lab_pin.sym} 780 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 780 600 0 1 {name=l72 lab=vss}
T {1 fin: feedback} 700 642 0 0 0.15 0.15 {}
C {pfet.sym} 1040 460 0 0 {name=Npg1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 430 0 1 {name=l73 lab=r1}
C {lab_pin.sym} 1020 460 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 1060 490 0 1 {name=l75 lab=n1}
C {lab_pin.sym} 1060 460 0 1 {name=l76 lab=vdd}
T {1 fin: feedback gate} 980 502 0 0 0.15 0.15 {}
C {nfet.sym} 1040 600 0 0 {name=Nng1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1060 570 0 1 {name=l77 lab=r1}
C {lab_pin.sym} 1020 600 0 0 {name=l78 lab=ck}
C {lab_pin.sym} 1060 630 0 1 {name=l79 lab=n1}
C {lab_pin.sym} 1060 600 0 1 {name=l80 lab=vss}
T {1 fin: feedback gate} 980 642 0 0 0.15 0.15 {}
T {latch two, holds from the falling edge} 120 830 0 0 0.3 0.3 {}
C {pfet.sym} 200 920 0 0 {name=Npt2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 890 0 1 {name=l81 lab=d}
C {lab_pin.sym} 180 920 0 0 {name=l82 lab=ckb}
C {lab_pin.sym} 220 950 0 1 {name=l83 lab=n2}
C {lab_pin.sym} 220 920 0 1 {name=l84 lab=vdd}
T {2 fins: open while clk high} 140 962 0 0 0.15 0.15 {}
C {nfet.sym} 200 1060 0 0 {name=Nnt2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 1030 0 1 {name=l85 lab=d}
C {lab_pin.sym} 180 1060 0 0 {name=l86 lab=ck}
C {lab_pin.sym} 220 1090 0 1 {name=l87 lab=n2}
C {lab_pin.sym} 220 1060 0 1 {name=l88 lab=vss}
T {2 fins: open while clk high} 140 1102 0 0 0.15 0.15 {}
C {pfet.sym} 480 920 0 0 {name=Npf2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 500 890 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 460 920 0 0 {name=l90 lab=n2}
C {lab_pin.sym} 500 950 0 1 {name=l91 lab=n2b}
C {lab_pin.sym} 500 920 0 1 {name=l92 lab=vdd}
T {3/2 fins: as latch one} 420 962 0 0 0.15 0.15 {}
C {nfet.sym} 480 1060 0 0 {name=Nnf2 model=nmos_lvt nfin=3}
C {lab_pin.sym} 500 1030 0 1 {name=l93 lab=n2b}
C {lab_pin.sym} 460 1060 0 0 {name=l94 lab=n2}
C {lab_pin.sym} 500 1090 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 500 1060 0 1 {name=l96 lab=vss}
T {3/2 fins: as latch one} 420 1102 0 0 0.15 0.15 {}
C {pfet.sym} 760 920 0 0 {name=Npk2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 780 890 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 740 920 0 0 {name=l98 lab=n2b}
C {lab_pin.sym} 780 950 0 1 {name=l99 lab=r2}
C {lab_pin.sym} 780 920 0 1 {name=l100 lab=vdd}
T {1 fin: feedback} 700 962 0 0 0.15 0.15 {}
C {nfet.sym} 760 1060 0 0 {name=Nnk2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 780 1030 0 1 {name=l101 lab=r2}
C {lab_pin.sym} 740 1060 0 0 {name=l102 lab=n2b}
C {lab_pin.sym} 780 1090 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 780 1060 0 1 {name=l104 lab=vss}
T {1 fin: feedback} 700 1102 0 0 0.15 0.15 {}
C {pfet.sym} 1040 920 0 0 {name=Npg2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 890 0 1 {name=l105 lab=r2}
C {lab_pin.sym} 1020 920 0 0 {name=l106 lab=ck}
C {lab_pin.sym} 1060 950 0 1 {name=l107 lab=n2}
C {lab_pin.sym} 1060 920 0 1 {name=l108 lab=vdd}
T {1 fin: feedback gate} 980 962 0 0 0.15 0.15 {}
C {nfet.sym} 1040 1060 0 0 {name=Nng2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1060 1030 0 1 {name=l109 lab=r2}
C {lab_pin.sym} 1020 1060 0 0 {name=l110 lab=ckb}
C {lab_pin.sym} 1060 1090 0 1 {name=l111 lab=n2}
C {lab_pin.sym} 1060 1060 0 1 {name=l112 lab=vss}
T {1 fin: feedback gate} 980 1102 0 0 0.15 0.15 {}
T {output mux} 120 1290 0 0 0.3 0.3 {}
C {pfet.sym} 200 1380 0 0 {name=Npm1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 1350 0 1 {name=l113 lab=n1b}
C {lab_pin.sym} 180 1380 0 0 {name=l114 lab=ckb}
C {lab_pin.sym} 220 1410 0 1 {name=l115 lab=m}
C {lab_pin.sym} 220 1380 0 1 {name=l116 lab=vdd}
T {2 fins: latch one while clk high} 140 1422 0 0 0.15 0.15 {}
C {nfet.sym} 200 1520 0 0 {name=Nnm1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 1490 0 1 {name=l117 lab=n1b}
C {lab_pin.sym} 180 1520 0 0 {name=l118 lab=ck}
C {lab_pin.sym} 220 1550 0 1 {name=l119 lab=m}
C {lab_pin.sym} 220 1520 0 1 {name=l120 lab=vss}
T {2 fins: latch one while clk high} 140 1562 0 0 0.15 0.15 {}
C {pfet.sym} 480 1380 0 0 {name=Npm2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 500 1350 0 1 {name=l121 lab=n2b}
C {lab_pin.sym} 460 1380 0 0 {name=l122 lab=ck}
C {lab_pin.sym} 500 1410 0 1 {name=l123 lab=m}
C {lab_pin.sym} 500 1380 0 1 {name=l124 lab=vdd}
T {2 fins: latch two while clk low} 420 1422 0 0 0.15 0.15 {}
C {nfet.sym} 480 1520 0 0 {name=Nnm2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 500 1490 0 1 {name=l125 lab=n2b}
C {lab_pin.sym} 460 1520 0 0 {name=l126 lab=ckb}
C {lab_pin.sym} 500 1550 0 1 {name=l127 lab=m}
C {lab_pin.sym} 500 1520 0 1 {name=l128 lab=vss}
T {2 fins: latch two while clk low} 420 1562 0 0 0.15 0.15 {}
C {pfet.sym} 760 1380 0 0 {name=Npo model=pmos_lvt nfin=2}
C {lab_pin.sym} 780 1350 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 740 1380 0 0 {name=l130 lab=m}
C {lab_pin.sym} 780 1410 0 1 {name=l131 lab=q}
C {lab_pin.sym} 780 1380 0 1 {name=l132 lab=vdd}
T {2 fins: output} 700 1422 0 0 0.15 0.15 {}
C {nfet.sym} 760 1520 0 0 {name=Nno model=nmos_lvt nfin=2}
C {lab_pin.sym} 780 1490 0 1 {name=l133 lab=q}
C {lab_pin.sym} 740 1520 0 0 {name=l134 lab=m}
C {lab_pin.sym} 780 1550 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 780 1520 0 1 {name=l136 lab=vss}
T {2 fins: output} 700 1562 0 0 0.15 0.15 {}
T {wire load} 120 1750 0 0 0.3 0.3 {}
C {capa.sym} 200 1840 0 0 {name=Cw1 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 200 1810 0 1 {name=l137 lab=c1}
C {lab_pin.sym} 200 1870 0 1 {name=l138 lab=vss}
C {capa.sym} 320 1840 0 0 {name=Cw2 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 320 1810 0 1 {name=l139 lab=c3}
C {lab_pin.sym} 320 1870 0 1 {name=l140 lab=vss}
C {capa.sym} 440 1840 0 0 {name=Cw3 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 440 1810 0 1 {name=l141 lab=ckb}
C {lab_pin.sym} 440 1870 0 1 {name=l142 lab=vss}
C {capa.sym} 560 1840 0 0 {name=Cw4 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 560 1810 0 1 {name=l143 lab=ck}
C {lab_pin.sym} 560 1870 0 1 {name=l144 lab=vss}
C {capa.sym} 680 1840 0 0 {name=Cw5 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 680 1810 0 1 {name=l145 lab=n1}
C {lab_pin.sym} 680 1870 0 1 {name=l146 lab=vss}
C {capa.sym} 800 1840 0 0 {name=Cw6 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 800 1810 0 1 {name=l147 lab=n1b}
C {lab_pin.sym} 800 1870 0 1 {name=l148 lab=vss}
C {capa.sym} 920 1840 0 0 {name=Cw7 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 920 1810 0 1 {name=l149 lab=r1}
C {lab_pin.sym} 920 1870 0 1 {name=l150 lab=vss}
C {capa.sym} 1040 1840 0 0 {name=Cw8 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 1040 1810 0 1 {name=l151 lab=n2}
C {lab_pin.sym} 1040 1870 0 1 {name=l152 lab=vss}
C {capa.sym} 1160 1840 0 0 {name=Cw9 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 1160 1810 0 1 {name=l153 lab=n2b}
C {lab_pin.sym} 1160 1870 0 1 {name=l154 lab=vss}
C {capa.sym} 1280 1840 0 0 {name=Cw10 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 1280 1810 0 1 {name=l155 lab=r2}
C {lab_pin.sym} 1280 1870 0 1 {name=l156 lab=vss}
C {capa.sym} 200 1980 0 0 {name=Cw11 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 200 1950 0 1 {name=l157 lab=m}
C {lab_pin.sym} 200 2010 0 1 {name=l158 lab=vss}
C {capa.sym} 320 1980 0 0 {name=Cw12 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 320 1950 0 1 {name=l159 lab=q}
C {lab_pin.sym} 320 2010 0 1 {name=l160 lab=vss}
