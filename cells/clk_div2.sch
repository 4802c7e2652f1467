v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
clk_div2.sch : static divide-by-2 with asynchronous reset
----------------------------------------------------------------------------} -200 -260 0 0 0.3 0.3 {}
T {Master-slave flop on the rising clk edge, with qb fed back as data.} 200 -200 0 0 0.2 0.2 {}
T {rst is asynchronous: q falls at once and rises on the first clk rise after rst falls.} 200 -170 0 0 0.2 0.2 {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 -80 0 0 {name=p2 lab=rst}
C {opin.sym} -200 -40 0 0 {name=p3 lab=q}
C {opin.sym} -200 0 0 0 {name=p4 lab=qb}
C {iopin.sym} -200 40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p6 lab=vss}
C {nfet.sym} 200 100 0 0 {name=Nn1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=clkn}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vss}
T {2 fins: clock buffer, one gate load on clk} 140 145 0 0 0.15 0.15 {}
C {pfet.sym} 460 100 0 0 {name=Np1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 480 70 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 480 130 0 1 {name=l7 lab=clkn}
C {lab_pin.sym} 480 100 0 1 {name=l8 lab=vdd}
T {clock buffer} 400 145 0 0 0.15 0.15 {}
C {nfet.sym} 720 100 0 0 {name=Nn2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 70 0 1 {name=l9 lab=clkp}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=clkn}
C {lab_pin.sym} 740 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 100 0 1 {name=l12 lab=vss}
T {clock buffer} 660 145 0 0 0.15 0.15 {}
C {pfet.sym} 980 100 0 0 {name=Np2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1000 70 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=clkn}
C {lab_pin.sym} 1000 130 0 1 {name=l15 lab=clkp}
C {lab_pin.sym} 1000 100 0 1 {name=l16 lab=vdd}
T {clock buffer} 920 145 0 0 0.15 0.15 {}
C {nfet.sym} 1240 100 0 0 {name=Nn3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1260 70 0 1 {name=l17 lab=rstb}
C {lab_pin.sym} 1220 100 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 1260 130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1260 100 0 1 {name=l20 lab=vss}
T {min size, static reset} 1180 145 0 0 0.15 0.15 {}
C {pfet.sym} 1500 100 0 0 {name=Np3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 70 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 100 0 0 {name=l22 lab=rst}
C {lab_pin.sym} 1520 130 0 1 {name=l23 lab=rstb}
C {lab_pin.sym} 1520 100 0 1 {name=l24 lab=vdd}
T {min size, static reset} 1440 145 0 0 0.15 0.15 {}
C {nfet.sym} 200 300 0 0 {name=Nn4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 270 0 1 {name=l25 lab=qb}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=clkn}
C {lab_pin.sym} 220 330 0 1 {name=l27 lab=m1}
C {lab_pin.sym} 220 300 0 1 {name=l28 lab=vss}
T {2 fins: master pass gate} 140 345 0 0 0.15 0.15 {}
C {pfet.sym} 460 300 0 0 {name=Np4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 480 270 0 1 {name=l29 lab=m1}
C {lab_pin.sym} 440 300 0 0 {name=l30 lab=clkp}
C {lab_pin.sym} 480 330 0 1 {name=l31 lab=qb}
C {lab_pin.sym} 480 300 0 1 {name=l32 lab=vdd}
T {master pass gate} 400 345 0 0 0.15 0.15 {}
C {pfet.sym} 720 300 0 0 {name=Np5a model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 700 300 0 0 {name=l34 lab=m1}
C {lab_pin.sym} 740 330 0 1 {name=l35 lab=m2}
C {lab_pin.sym} 740 300 0 1 {name=l36 lab=vdd}
T {master forward, nand with rstb} 660 345 0 0 0.15 0.15 {}
C {pfet.sym} 980 300 0 0 {name=Np5b model=pmos_lvt nfin=2}
C {lab_pin.sym} 1000 270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 960 300 0 0 {name=l38 lab=rstb}
C {lab_pin.sym} 1000 330 0 1 {name=l39 lab=m2}
C {lab_pin.sym} 1000 300 0 1 {name=l40 lab=vdd}
T {reset forces m2 high} 920 345 0 0 0.15 0.15 {}
C {nfet.sym} 1240 300 0 0 {name=Nn5a model=nmos_lvt nfin=4}
C {lab_pin.sym} 1260 270 0 1 {name=l41 lab=m2}
C {lab_pin.sym} 1220 300 0 0 {name=l42 lab=m1}
C {lab_pin.sym} 1260 330 0 1 {name=l43 lab=x5}
C {lab_pin.sym} 1260 300 0 1 {name=l44 lab=vss}
T {4 fins: series pair} 1180 345 0 0 0.15 0.15 {}
C {nfet.sym} 1500 300 0 0 {name=Nn5b model=nmos_lvt nfin=4}
C {lab_pin.sym} 1520 270 0 1 {name=l45 lab=x5}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=rstb}
C {lab_pin.sym} 1520 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l48 lab=vss}
T {series pair} 1440 345 0 0 0.15 0.15 {}
C {pfet.sym} 200 500 0 0 {name=Np6a model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 470 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 180 500 0 0 {name=l50 lab=m2}
C {lab_pin.sym} 220 530 0 1 {name=l51 lab=y6}
C {lab_pin.sym} 220 500 0 1 {name=l52 lab=vdd}
T {min size, master keeper} 140 545 0 0 0.15 0.15 {}
C {pfet.sym} 460 500 0 0 {name=Np6b model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 470 0 1 {name=l53 lab=y6}
C {lab_pin.sym} 440 500 0 0 {name=l54 lab=clkn}
C {lab_pin.sym} 480 530 0 1 {name=l55 lab=m1}
C {lab_pin.sym} 480 500 0 1 {name=l56 lab=vdd}
T {keeper on while clk high} 400 545 0 0 0.15 0.15 {}
C {nfet.sym} 720 500 0 0 {name=Nn6a model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 470 0 1 {name=l57 lab=m1}
C {lab_pin.sym} 700 500 0 0 {name=l58 lab=clkp}
C {lab_pin.sym} 740 530 0 1 {name=l59 lab=x6}
C {lab_pin.sym} 740 500 0 1 {name=l60 lab=vss}
T {keeper on while clk high} 660 545 0 0 0.15 0.15 {}
C {nfet.sym} 980 500 0 0 {name=Nn6b model=nmos_lvt nfin=1}
C {lab_pin.sym} 1000 470 0 1 {name=l61 lab=x6}
C {lab_pin.sym} 960 500 0 0 {name=l62 lab=m2}
C {lab_pin.sym} 1000 530 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1000 500 0 1 {name=l64 lab=vss}
T {min size, master keeper} 920 545 0 0 0.15 0.15 {}
C {nfet.sym} 1240 500 0 0 {name=Nn7 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1260 470 0 1 {name=l65 lab=m2}
C {lab_pin.sym} 1220 500 0 0 {name=l66 lab=clkp}
C {lab_pin.sym} 1260 530 0 1 {name=l67 lab=s1}
C {lab_pin.sym} 1260 500 0 1 {name=l68 lab=vss}
T {slave pass gate} 1180 545 0 0 0.15 0.15 {}
C {pfet.sym} 1500 500 0 0 {name=Np7 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1520 470 0 1 {name=l69 lab=s1}
C {lab_pin.sym} 1480 500 0 0 {name=l70 lab=clkn}
C {lab_pin.sym} 1520 530 0 1 {name=l71 lab=m2}
C {lab_pin.sym} 1520 500 0 1 {name=l72 lab=vdd}
T {slave pass gate} 1440 545 0 0 0.15 0.15 {}
C {pfet.sym} 200 700 0 0 {name=Np8a model=pmos_lvt nfin=4}
C {lab_pin.sym} 220 670 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 180 700 0 0 {name=l74 lab=s1}
C {lab_pin.sym} 220 730 0 1 {name=l75 lab=y8}
C {lab_pin.sym} 220 700 0 1 {name=l76 lab=vdd}
T {4 fins: series pair of the nor} 140 745 0 0 0.15 0.15 {}
C {pfet.sym} 460 700 0 0 {name=Np8b model=pmos_lvt nfin=4}
C {lab_pin.sym} 480 670 0 1 {name=l77 lab=y8}
C {lab_pin.sym} 440 700 0 0 {name=l78 lab=rst}
C {lab_pin.sym} 480 730 0 1 {name=l79 lab=s2}
C {lab_pin.sym} 480 700 0 1 {name=l80 lab=vdd}
T {series pair} 400 745 0 0 0.15 0.15 {}
C {nfet.sym} 720 700 0 0 {name=Nn8a model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 670 0 1 {name=l81 lab=s2}
C {lab_pin.sym} 700 700 0 0 {name=l82 lab=s1}
C {lab_pin.sym} 740 730 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 740 700 0 1 {name=l84 lab=vss}
T {slave forward, nor with rst} 660 745 0 0 0.15 0.15 {}
C {nfet.sym} 980 700 0 0 {name=Nn8b model=nmos_lvt nfin=2}
C {lab_pin.sym} 1000 670 0 1 {name=l85 lab=s2}
C {lab_pin.sym} 960 700 0 0 {name=l86 lab=rst}
C {lab_pin.sym} 1000 730 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1000 700 0 1 {name=l88 lab=vss}
T {reset forces s2 low} 920 745 0 0 0.15 0.15 {}
C {pfet.sym} 1240 700 0 0 {name=Np9a model=pmos_lvt nfin=1}
C {lab_pin.sym} 1260 670 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1220 700 0 0 {name=l90 lab=s2}
C {lab_pin.sym} 1260 730 0 1 {name=l91 lab=y9}
C {lab_pin.sym} 1260 700 0 1 {name=l92 lab=vdd}
T {min size, slave keeper} 1180 745 0 0 0.15 0.15 {}
C {pfet.sym} 1500 700 0 0 {name=Np9b model=pmos_lvt nfin=1}
C {lab_pin.sym} 1520 670 0 1 {name=l93 lab=y9}
C {lab_pin.sym} 1480 700 0 0 {name=l94 lab=clkp}
C {lab_pin.sym} 1520 730 0 1 {name=l95 lab=s1}
C {lab_pin.sym} 1520 700 0 1 {name=l96 lab=vdd}
T {keeper on while clk low} 1440 745 0 0 0.15 0.15 {}
C {nfet.sym} 200 900 0 0 {name=Nn9a model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 870 0 1 {name=l97 lab=s1}
C {lab_pin.sym} 180 900 0 0 {name=l98 lab=clkn}
C {lab_pin.sym} 220 930 0 1 {name=l99 lab=x9}
C {lab_pin.sym} 220 900 0 1 {name=l100 lab=vss}
T {keeper on while clk low} 140 945 0 0 0.15 0.15 {}
C {nfet.sym} 460 900 0 0 {name=Nn9b model=nmos_lvt nfin=1}
C {lab_pin.sym} 480 870 0 1 {name=l101 lab=x9}
C {lab_pin.sym} 440 900 0 0 {name=l102 lab=s2}
C {lab_pin.sym} 480 930 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 480 900 0 1 {name=l104 lab=vss}
T {min size, slave keeper} 400 945 0 0 0.15 0.15 {}
C {nfet.sym} 720 900 0 0 {name=Nn10 model=nmos_lvt nfin=4}
C {lab_pin.sym} 740 870 0 1 {name=l105 lab=q}
C {lab_pin.sym} 700 900 0 0 {name=l106 lab=s1}
C {lab_pin.sym} 740 930 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 740 900 0 1 {name=l108 lab=vss}
T {4 fins: drives next divider and buffer} 660 945 0 0 0.15 0.15 {}
C {pfet.sym} 980 900 0 0 {name=Np10 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1000 870 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 960 900 0 0 {name=l110 lab=s1}
C {lab_pin.sym} 1000 930 0 1 {name=l111 lab=q}
C {lab_pin.sym} 1000 900 0 1 {name=l112 lab=vdd}
T {output, matched to pull-down} 920 945 0 0 0.15 0.15 {}
C {nfet.sym} 1240 900 0 0 {name=Nn11 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1260 870 0 1 {name=l113 lab=qb}
C {lab_pin.sym} 1220 900 0 0 {name=l114 lab=s2}
C {lab_pin.sym} 1260 930 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1260 900 0 1 {name=l116 lab=vss}
T {qb also feeds the master} 1180 945 0 0 0.15 0.15 {}
C {pfet.sym} 1500 900 0 0 {name=Np11 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1520 870 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1480 900 0 0 {name=l118 lab=s2}
C {lab_pin.sym} 1520 930 0 1 {name=l119 lab=qb}
C {lab_pin.sym} 1520 900 0 1 {name=l120 lab=vdd}
T {output, matched to pull-down} 1440 945 0 0 0.15 0.15 {}
C {capa.sym} 200 1160 0 0 {name=Cw1 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 200 1130 0 1 {name=l121 lab=clkn}
C {lab_pin.sym} 200 1190 0 1 {name=l122 lab=vss}
C {capa.sym} 360 1160 0 0 {name=Cw2 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 360 1130 0 1 {name=l123 lab=clkp}
C {lab_pin.sym} 360 1190 0 1 {name=l124 lab=vss}
C {capa.sym} 520 1160 0 0 {name=Cw3 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 520 1130 0 1 {name=l125 lab=rstb}
C {lab_pin.sym} 520 1190 0 1 {name=l126 lab=vss}
C {capa.sym} 680 1160 0 0 {name=Cw4 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 680 1130 0 1 {name=l127 lab=m1}
C {lab_pin.sym} 680 1190 0 1 {name=l128 lab=vss}
C {capa.sym} 840 1160 0 0 {name=Cw5 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 840 1130 0 1 {name=l129 lab=m2}
C {lab_pin.sym} 840 1190 0 1 {name=l130 lab=vss}
C {capa.sym} 1000 1160 0 0 {name=Cw6 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 1000 1130 0 1 {name=l131 lab=x5}
C {lab_pin.sym} 1000 1190 0 1 {name=l132 lab=vss}
C {capa.sym} 1160 1160 0 0 {name=Cw7 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 1160 1130 0 1 {name=l133 lab=y6}
C {lab_pin.sym} 1160 1190 0 1 {name=l134 lab=vss}
C {capa.sym} 1320 1160 0 0 {name=Cw8 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 1320 1130 0 1 {name=l135 lab=x6}
C {lab_pin.sym} 1320 1190 0 1 {name=l136 lab=vss}
C {capa.sym} 1480 1160 0 0 {name=Cw9 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 1480 1130 0 1 {name=l137 lab=s1}
C {lab_pin.sym} 1480 1190 0 1 {name=l138 lab=vss}
C {capa.sym} 1640 1160 0 0 {name=Cw10 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 1640 1130 0 1 {name=l139 lab=s2}
C {lab_pin.sym} 1640 1190 0 1 {name=l140 lab=vss}
C {capa.sym} 200 1320 0 0 {name=Cw11 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 200 1290 0 1 {name=l141 lab=y8}
C {lab_pin.sym} 200 1350 0 1 {name=l142 lab=vss}
C {capa.sym} 360 1320 0 0 {name=Cw12 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 360 1290 0 1 {name=l143 lab=y9}
C {lab_pin.sym} 360 1350 0 1 {name=l144 lab=vss}
C {capa.sym} 520 1320 0 0 {name=Cw13 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 520 1290 0 1 {name=l145 lab=x9}
C {lab_pin.sym} 520 1350 0 1 {name=l146 lab=vss}
C {capa.sym} 680 1320 0 0 {name=Cw14 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 680 1290 0 1 {name=l147 lab=q}
C {lab_pin.sym} 680 1350 0 1 {name=l148 lab=vss}
C {capa.sym} 840 1320 0 0 {name=Cw15 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 840 1290 0 1 {name=l149 lab=qb}
C {lab_pin.sym} 840 1350 0 1 {name=l150 lab=vss}
T {wire load 0.15 fF on every local net} 180 1090 0 0 0.2 0.2 {}
