v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
stb_rx.sch : gated differential strobe receiver
----------------------------------------------------------------------------} -200 -260 0 0 0.3 0.3 {}
T {Pseudo-differential inverter stages, cross-coupled so that padp and padn switch at their crossing.} 200 -200 0 0 0.2 0.2 {}
T {en low holds out low. Switch en only while padp is low, so that no edge is cut.} 200 -170 0 0 0.2 0.2 {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=padp}
C {ipin.sym} -200 -80 0 0 {name=p2 lab=padn}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=en}
C {opin.sym} -200 0 0 0 {name=p4 lab=out}
C {iopin.sym} -200 40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p6 lab=vss}
C {nfet.sym} 200 100 0 0 {name=Nn1p model=nmos_lvt nfin=6}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=ap}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=padp}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vss}
T {6 fins: input offset 10 mV sigma} 140 145 0 0 0.15 0.15 {}
C {pfet.sym} 460 100 0 0 {name=Np1p model=pmos_lvt nfin=6}
C {lab_pin.sym} 480 70 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=padp}
C {lab_pin.sym} 480 130 0 1 {name=l7 lab=ap}
C {lab_pin.sym} 480 100 0 1 {name=l8 lab=vdd}
T {6 fins: same as pull-down} 400 145 0 0 0.15 0.15 {}
C {nfet.sym} 720 100 0 0 {name=Nn1n model=nmos_lvt nfin=6}
C {lab_pin.sym} 740 70 0 1 {name=l9 lab=an}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=padn}
C {lab_pin.sym} 740 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 100 0 1 {name=l12 lab=vss}
T {mirror of the padp input} 660 145 0 0 0.15 0.15 {}
C {pfet.sym} 980 100 0 0 {name=Np1n model=pmos_lvt nfin=6}
C {lab_pin.sym} 1000 70 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=padn}
C {lab_pin.sym} 1000 130 0 1 {name=l15 lab=an}
C {lab_pin.sym} 1000 100 0 1 {name=l16 lab=vdd}
T {mirror of the padp input} 920 145 0 0 0.15 0.15 {}
C {nfet.sym} 1240 100 0 0 {name=Nn2p model=nmos_lvt nfin=4}
C {lab_pin.sym} 1260 70 0 1 {name=l17 lab=an}
C {lab_pin.sym} 1220 100 0 0 {name=l18 lab=ap}
C {lab_pin.sym} 1260 130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1260 100 0 1 {name=l20 lab=vss}
T {4 fins: cross-couple, holds 10 % common-mode shift} 1180 145 0 0 0.15 0.15 {}
C {pfet.sym} 1500 100 0 0 {name=Np2p model=pmos_lvt nfin=4}
C {lab_pin.sym} 1520 70 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 100 0 0 {name=l22 lab=ap}
C {lab_pin.sym} 1520 130 0 1 {name=l23 lab=an}
C {lab_pin.sym} 1520 100 0 1 {name=l24 lab=vdd}
T {cross-couple, 2/3 of input} 1440 145 0 0 0.15 0.15 {}
C {nfet.sym} 200 300 0 0 {name=Nn2n model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 270 0 1 {name=l25 lab=ap}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=an}
C {lab_pin.sym} 220 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l28 lab=vss}
T {cross-couple, 2/3 of input} 140 345 0 0 0.15 0.15 {}
C {pfet.sym} 460 300 0 0 {name=Np2n model=pmos_lvt nfin=4}
C {lab_pin.sym} 480 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 440 300 0 0 {name=l30 lab=an}
C {lab_pin.sym} 480 330 0 1 {name=l31 lab=ap}
C {lab_pin.sym} 480 300 0 1 {name=l32 lab=vdd}
T {cross-couple, 2/3 of input} 400 345 0 0 0.15 0.15 {}
C {nfet.sym} 720 300 0 0 {name=Nn3p model=nmos_lvt nfin=6}
C {lab_pin.sym} 740 270 0 1 {name=l33 lab=bp}
C {lab_pin.sym} 700 300 0 0 {name=l34 lab=ap}
C {lab_pin.sym} 740 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 740 300 0 1 {name=l36 lab=vss}
T {6 fins: drives gate and cross-couple} 660 345 0 0 0.15 0.15 {}
C {pfet.sym} 980 300 0 0 {name=Np3p model=pmos_lvt nfin=6}
C {lab_pin.sym} 1000 270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 960 300 0 0 {name=l38 lab=ap}
C {lab_pin.sym} 1000 330 0 1 {name=l39 lab=bp}
C {lab_pin.sym} 1000 300 0 1 {name=l40 lab=vdd}
T {matched to pull-down} 920 345 0 0 0.15 0.15 {}
C {nfet.sym} 1240 300 0 0 {name=Nn3n model=nmos_lvt nfin=6}
C {lab_pin.sym} 1260 270 0 1 {name=l41 lab=bn}
C {lab_pin.sym} 1220 300 0 0 {name=l42 lab=an}
C {lab_pin.sym} 1260 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1260 300 0 1 {name=l44 lab=vss}
T {mirror of bp stage} 1180 345 0 0 0.15 0.15 {}
C {pfet.sym} 1500 300 0 0 {name=Np3n model=pmos_lvt nfin=6}
C {lab_pin.sym} 1520 270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=an}
C {lab_pin.sym} 1520 330 0 1 {name=l47 lab=bn}
C {lab_pin.sym} 1520 300 0 1 {name=l48 lab=vdd}
T {mirror of bp stage} 1440 345 0 0 0.15 0.15 {}
C {nfet.sym} 200 500 0 0 {name=Nn4p model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 470 0 1 {name=l49 lab=bn}
C {lab_pin.sym} 180 500 0 0 {name=l50 lab=bp}
C {lab_pin.sym} 220 530 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 500 0 1 {name=l52 lab=vss}
T {4 fins: second cross-couple} 140 545 0 0 0.15 0.15 {}
C {pfet.sym} 460 500 0 0 {name=Np4p model=pmos_lvt nfin=4}
C {lab_pin.sym} 480 470 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 440 500 0 0 {name=l54 lab=bp}
C {lab_pin.sym} 480 530 0 1 {name=l55 lab=bn}
C {lab_pin.sym} 480 500 0 1 {name=l56 lab=vdd}
T {second cross-couple} 400 545 0 0 0.15 0.15 {}
C {nfet.sym} 720 500 0 0 {name=Nn4n model=nmos_lvt nfin=4}
C {lab_pin.sym} 740 470 0 1 {name=l57 lab=bp}
C {lab_pin.sym} 700 500 0 0 {name=l58 lab=bn}
C {lab_pin.sym} 740 530 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 740 500 0 1 {name=l60 lab=vss}
T {second cross-couple} 660 545 0 0 0.15 0.15 {}
C {pfet.sym} 980 500 0 0 {name=Np4n model=pmos_lvt nfin=4}
C {lab_pin.sym} 1000 470 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 960 500 0 0 {name=l62 lab=bn}
C {lab_pin.sym} 1000 530 0 1 {name=l63 lab=bp}
C {lab_pin.sym} 1000 500 0 1 {name=l64 lab=vdd}
T {second cross-couple} 920 545 0 0 0.15 0.15 {}
C {pfet.sym} 1240 500 0 0 {name=Np5a model=pmos_lvt nfin=6}
C {lab_pin.sym} 1260 470 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1220 500 0 0 {name=l66 lab=bp}
C {lab_pin.sym} 1260 530 0 1 {name=l67 lab=gp}
C {lab_pin.sym} 1260 500 0 1 {name=l68 lab=vdd}
T {6 fins: gate rise, sets duty} 1180 545 0 0 0.15 0.15 {}
C {pfet.sym} 1500 500 0 0 {name=Np5b model=pmos_lvt nfin=6}
C {lab_pin.sym} 1520 470 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1480 500 0 0 {name=l70 lab=en}
C {lab_pin.sym} 1520 530 0 1 {name=l71 lab=gp}
C {lab_pin.sym} 1520 500 0 1 {name=l72 lab=vdd}
T {en pull-up, static} 1440 545 0 0 0.15 0.15 {}
C {nfet.sym} 200 700 0 0 {name=Nn5a model=nmos_lvt nfin=8}
C {lab_pin.sym} 220 670 0 1 {name=l73 lab=gp}
C {lab_pin.sym} 180 700 0 0 {name=l74 lab=bp}
C {lab_pin.sym} 220 730 0 1 {name=l75 lab=xp}
C {lab_pin.sym} 220 700 0 1 {name=l76 lab=vss}
T {8 fins: series pair of the gate} 140 745 0 0 0.15 0.15 {}
C {nfet.sym} 460 700 0 0 {name=Nn5b model=nmos_lvt nfin=8}
C {lab_pin.sym} 480 670 0 1 {name=l77 lab=xp}
C {lab_pin.sym} 440 700 0 0 {name=l78 lab=en}
C {lab_pin.sym} 480 730 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 480 700 0 1 {name=l80 lab=vss}
T {en low opens the stack} 400 745 0 0 0.15 0.15 {}
C {pfet.sym} 720 700 0 0 {name=Np6 model=pmos_lvt nfin=8}
C {lab_pin.sym} 740 670 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 700 700 0 0 {name=l82 lab=gp}
C {lab_pin.sym} 740 730 0 1 {name=l83 lab=out}
C {lab_pin.sym} 740 700 0 1 {name=l84 lab=vdd}
T {8 fins: trimmed for rise equal to fall} 660 745 0 0 0.15 0.15 {}
C {nfet.sym} 980 700 0 0 {name=Nn6 model=nmos_lvt nfin=6}
C {lab_pin.sym} 1000 670 0 1 {name=l85 lab=out}
C {lab_pin.sym} 960 700 0 0 {name=l86 lab=gp}
C {lab_pin.sym} 1000 730 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1000 700 0 1 {name=l88 lab=vss}
T {6 fins: drives two line inputs} 920 745 0 0 0.15 0.15 {}
C {pfet.sym} 1240 700 0 0 {name=Np7a model=pmos_lvt nfin=6}
C {lab_pin.sym} 1260 670 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1220 700 0 0 {name=l90 lab=bn}
C {lab_pin.sym} 1260 730 0 1 {name=l91 lab=gn}
C {lab_pin.sym} 1260 700 0 1 {name=l92 lab=vdd}
T {dummy gate, balances bn load} 1180 745 0 0 0.15 0.15 {}
C {pfet.sym} 1500 700 0 0 {name=Np7b model=pmos_lvt nfin=6}
C {lab_pin.sym} 1520 670 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1480 700 0 0 {name=l94 lab=en}
C {lab_pin.sym} 1520 730 0 1 {name=l95 lab=gn}
C {lab_pin.sym} 1520 700 0 1 {name=l96 lab=vdd}
T {dummy gate} 1440 745 0 0 0.15 0.15 {}
C {nfet.sym} 200 900 0 0 {name=Nn7a model=nmos_lvt nfin=8}
C {lab_pin.sym} 220 870 0 1 {name=l97 lab=gn}
C {lab_pin.sym} 180 900 0 0 {name=l98 lab=bn}
C {lab_pin.sym} 220 930 0 1 {name=l99 lab=xn}
C {lab_pin.sym} 220 900 0 1 {name=l100 lab=vss}
T {dummy gate} 140 945 0 0 0.15 0.15 {}
C {nfet.sym} 460 900 0 0 {name=Nn7b model=nmos_lvt nfin=8}
C {lab_pin.sym} 480 870 0 1 {name=l101 lab=xn}
C {lab_pin.sym} 440 900 0 0 {name=l102 lab=en}
C {lab_pin.sym} 480 930 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 480 900 0 1 {name=l104 lab=vss}
T {dummy gate} 400 945 0 0 0.15 0.15 {}
C {pfet.sym} 720 900 0 0 {name=Np8 model=pmos_lvt nfin=8}
C {lab_pin.sym} 740 870 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 700 900 0 0 {name=l106 lab=gn}
C {lab_pin.sym} 740 930 0 1 {name=l107 lab=outd}
C {lab_pin.sym} 740 900 0 1 {name=l108 lab=vdd}
T {dummy output, loads gn as out loads gp} 660 945 0 0 0.15 0.15 {}
C {nfet.sym} 980 900 0 0 {name=Nn8 model=nmos_lvt nfin=6}
C {lab_pin.sym} 1000 870 0 1 {name=l109 lab=outd}
C {lab_pin.sym} 960 900 0 0 {name=l110 lab=gn}
C {lab_pin.sym} 1000 930 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1000 900 0 1 {name=l112 lab=vss}
T {dummy output} 920 945 0 0 0.15 0.15 {}
C {capa.sym} 200 1160 0 0 {name=Cw1 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 200 1130 0 1 {name=l113 lab=ap}
C {lab_pin.sym} 200 1190 0 1 {name=l114 lab=vss}
C {capa.sym} 360 1160 0 0 {name=Cw2 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 360 1130 0 1 {name=l115 lab=an}
C {lab_pin.sym} 360 1190 0 1 {name=l116 lab=vss}
C {capa.sym} 520 1160 0 0 {name=Cw3 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 520 1130 0 1 {name=l117 lab=bp}
C {lab_pin.sym} 520 1190 0 1 {name=l118 lab=vss}
C {capa.sym} 680 1160 0 0 {name=Cw4 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 680 1130 0 1 {name=l119 lab=bn}
C {lab_pin.sym} 680 1190 0 1 {name=l120 lab=vss}
C {capa.sym} 840 1160 0 0 {name=Cw5 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 840 1130 0 1 {name=l121 lab=gp}
C {lab_pin.sym} 840 1190 0 1 {name=l122 lab=vss}
C {capa.sym} 1000 1160 0 0 {name=Cw6 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 1000 1130 0 1 {name=l123 lab=xp}
C {lab_pin.sym} 1000 1190 0 1 {name=l124 lab=vss}
C {capa.sym} 1160 1160 0 0 {name=Cw7 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 1160 1130 0 1 {name=l125 lab=gn}
C {lab_pin.sym} 1160 1190 0 1 {name=l126 lab=vss}
C {capa.sym} 1320 1160 0 0 {name=Cw8 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 1320 1130 0 1 {name=l127 lab=xn}
C {lab_pin.sym} 1320 1190 0 1 {name=l128 lab=vss}
C {capa.sym} 1480 1160 0 0 {name=Cw9 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 1480 1130 0 1 {name=l129 lab=out}
C {lab_pin.sym} 1480 1190 0 1 {name=l130 lab=vss}
C {capa.sym} 1640 1160 0 0 {name=Cw10 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 1640 1130 0 1 {name=l131 lab=outd}
C {lab_pin.sym} 1640 1190 0 1 {name=l132 lab=vss}
T {wire load 0.15 fF on every local net} 180 1090 0 0 0.2 0.2 {}
