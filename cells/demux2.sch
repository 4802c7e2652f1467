v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
demux2.sch : 1:2 demux on both clock phases
----------------------------------------------------------------------------} -200 -260 0 0 0.3 0.3 {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -80 0 0 {name=p2 lab=clk}
C {opin.sym} -200 -40 0 0 {name=p3 lab=q0}
C {opin.sym} -200 0 0 0 {name=p4 lab=q1}
C {iopin.sym} -200 40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p6 lab=vss}
C {nfet.sym} 200 100 0 0 {name=Nn1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=ckb}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vss}
T {2 fins: clock buffer, one small gate on clk} 140 145 0 0 0.15 0.15 {}
C {pfet.sym} 500 100 0 0 {name=Np1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 70 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 520 130 0 1 {name=l7 lab=ckb}
C {lab_pin.sym} 520 100 0 1 {name=l8 lab=vdd}
T {2 fins: clock buffer} 440 145 0 0 0.15 0.15 {}
C {nfet.sym} 800 100 0 0 {name=Nn2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 820 70 0 1 {name=l9 lab=ck}
C {lab_pin.sym} 780 100 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 820 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l12 lab=vss}
T {2 fins: clock buffer} 740 145 0 0 0.15 0.15 {}
C {pfet.sym} 1100 100 0 0 {name=Np2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1120 70 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1080 100 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 1120 130 0 1 {name=l15 lab=ck}
C {lab_pin.sym} 1120 100 0 1 {name=l16 lab=vdd}
T {2 fins: clock buffer} 1040 145 0 0 0.15 0.15 {}
C {nfet.sym} 1400 100 0 0 {name=Nn3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1420 70 0 1 {name=l17 lab=xa}
C {lab_pin.sym} 1380 100 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 1420 130 0 1 {name=l19 lab=d}
C {lab_pin.sym} 1420 100 0 1 {name=l20 lab=vss}
T {2 fins: pass gate, q0 master, open while clk low} 1340 145 0 0 0.15 0.15 {}
C {pfet.sym} 1700 100 0 0 {name=Np3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1720 70 0 1 {name=l21 lab=d}
C {lab_pin.sym} 1680 100 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 1720 130 0 1 {name=l23 lab=xa}
C {lab_pin.sym} 1720 100 0 1 {name=l24 lab=vdd}
T {2 fins: pass gate} 1640 145 0 0 0.15 0.15 {}
C {nfet.sym} 2000 100 0 0 {name=Nn4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2020 70 0 1 {name=l25 lab=m0}
C {lab_pin.sym} 1980 100 0 0 {name=l26 lab=xa}
C {lab_pin.sym} 2020 130 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2020 100 0 1 {name=l28 lab=vss}
T {2 fins: latch output, inverting} 1940 145 0 0 0.15 0.15 {}
C {pfet.sym} 2300 100 0 0 {name=Np4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2320 70 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2280 100 0 0 {name=l30 lab=xa}
C {lab_pin.sym} 2320 130 0 1 {name=l31 lab=m0}
C {lab_pin.sym} 2320 100 0 1 {name=l32 lab=vdd}
T {2 fins: latch output} 2240 145 0 0 0.15 0.15 {}
C {pfet.sym} 200 320 0 0 {name=Np5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 290 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 180 320 0 0 {name=l34 lab=ckb}
C {lab_pin.sym} 220 350 0 1 {name=l35 lab=ua}
C {lab_pin.sym} 220 320 0 1 {name=l36 lab=vdd}
T {2 fins: keeper, off while open} 140 365 0 0 0.15 0.15 {}
C {pfet.sym} 500 320 0 0 {name=Np6 model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 290 0 1 {name=l37 lab=ua}
C {lab_pin.sym} 480 320 0 0 {name=l38 lab=m0}
C {lab_pin.sym} 520 350 0 1 {name=l39 lab=xa}
C {lab_pin.sym} 520 320 0 1 {name=l40 lab=vdd}
T {2 fins: keeper} 440 365 0 0 0.15 0.15 {}
C {nfet.sym} 800 320 0 0 {name=Nn5 model=nmos_lvt nfin=2}
C {lab_pin.sym} 820 290 0 1 {name=l41 lab=xa}
C {lab_pin.sym} 780 320 0 0 {name=l42 lab=m0}
C {lab_pin.sym} 820 350 0 1 {name=l43 lab=va}
C {lab_pin.sym} 820 320 0 1 {name=l44 lab=vss}
T {2 fins: keeper} 740 365 0 0 0.15 0.15 {}
C {nfet.sym} 1100 320 0 0 {name=Nn6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1120 290 0 1 {name=l45 lab=va}
C {lab_pin.sym} 1080 320 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 1120 350 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1120 320 0 1 {name=l48 lab=vss}
T {2 fins: keeper, off while open} 1040 365 0 0 0.15 0.15 {}
C {nfet.sym} 1400 320 0 0 {name=Nn7 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1420 290 0 1 {name=l49 lab=xb}
C {lab_pin.sym} 1380 320 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 1420 350 0 1 {name=l51 lab=m0}
C {lab_pin.sym} 1420 320 0 1 {name=l52 lab=vss}
T {2 fins: pass gate, q0 slave, open while clk high} 1340 365 0 0 0.15 0.15 {}
C {pfet.sym} 1700 320 0 0 {name=Np7 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1720 290 0 1 {name=l53 lab=m0}
C {lab_pin.sym} 1680 320 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 1720 350 0 1 {name=l55 lab=xb}
C {lab_pin.sym} 1720 320 0 1 {name=l56 lab=vdd}
T {2 fins: pass gate} 1640 365 0 0 0.15 0.15 {}
C {nfet.sym} 2000 320 0 0 {name=Nn8 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2020 290 0 1 {name=l57 lab=q0}
C {lab_pin.sym} 1980 320 0 0 {name=l58 lab=xb}
C {lab_pin.sym} 2020 350 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2020 320 0 1 {name=l60 lab=vss}
T {2 fins: latch output, inverting} 1940 365 0 0 0.15 0.15 {}
C {pfet.sym} 2300 320 0 0 {name=Np8 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2320 290 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2280 320 0 0 {name=l62 lab=xb}
C {lab_pin.sym} 2320 350 0 1 {name=l63 lab=q0}
C {lab_pin.sym} 2320 320 0 1 {name=l64 lab=vdd}
T {2 fins: latch output} 2240 365 0 0 0.15 0.15 {}
C {pfet.sym} 200 540 0 0 {name=Np9 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 510 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 180 540 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 220 570 0 1 {name=l67 lab=ub}
C {lab_pin.sym} 220 540 0 1 {name=l68 lab=vdd}
T {2 fins: keeper, off while open} 140 585 0 0 0.15 0.15 {}
C {pfet.sym} 500 540 0 0 {name=Np10 model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 510 0 1 {name=l69 lab=ub}
C {lab_pin.sym} 480 540 0 0 {name=l70 lab=q0}
C {lab_pin.sym} 520 570 0 1 {name=l71 lab=xb}
C {lab_pin.sym} 520 540 0 1 {name=l72 lab=vdd}
T {2 fins: keeper} 440 585 0 0 0.15 0.15 {}
C {nfet.sym} 800 540 0 0 {name=Nn9 model=nmos_lvt nfin=2}
C {lab_pin.sym} 820 510 0 1 {name=l73 lab=xb}
C {lab_pin.sym} 780 540 0 0 {name=l74 lab=q0}
C {lab_pin.sym} 820 570 0 1 {name=l75 lab=vb}
C {lab_pin.sym} 820 540 0 1 {name=l76 lab=vss}
T {2 fins: keeper} 740 585 0 0 0.15 0.15 {}
C {nfet.sym} 1100 540 0 0 {name=Nn10 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1120 510 0 1 {name=l77 lab=vb}
C {lab_pin.sym} 1080 540 0 0 {name=l78 lab=ckb}
C {lab_pin.sym} 1120 570 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1120 540 0 1 {name=l80 lab=vss}
T {2 fins: keeper, off while open} 1040 585 0 0 0.15 0.15 {}
C {nfet.sym} 1400 540 0 0 {name=Nn11 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1420 510 0 1 {name=l81 lab=xc}
C {lab_pin.sym} 1380 540 0 0 {name=l82 lab=ck}
C {lab_pin.sym} 1420 570 0 1 {name=l83 lab=d}
C {lab_pin.sym} 1420 540 0 1 {name=l84 lab=vss}
T {2 fins: pass gate, q1 master, open while clk high} 1340 585 0 0 0.15 0.15 {}
C {pfet.sym} 1700 540 0 0 {name=Np11 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1720 510 0 1 {name=l85 lab=d}
C {lab_pin.sym} 1680 540 0 0 {name=l86 lab=ckb}
C {lab_pin.sym} 1720 570 0 1 {name=l87 lab=xc}
C {lab_pin.sym} 1720 540 0 1 {name=l88 lab=vdd}
T {2 fins: pass gate} 1640 585 0 0 0.15 0.15 {}
C {nfet.sym} 2000 540 0 0 {name=Nn12 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2020 510 0 1 {name=l89 lab=m1}
C {lab_pin.sym} 1980 540 0 0 {name=l90 lab=xc}
C {lab_pin.sym} 2020 570 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2020 540 0 1 {name=l92 lab=vss}
T {2 fins: latch output, inverting} 1940 585 0 0 0.15 0.15 {}
C {pfet.sym} 2300 540 0 0 {name=Np12 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2320 510 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2280 540 0 0 {name=l94 lab=xc}
C {lab_pin.sym} 2320 570 0 1 {name=l95 lab=m1}
C {lab_pin.sym} 2320 540 0 1 {name=l96 lab=vdd}
T {2 fins: latch output} 2240 585 0 0 0.15 0.15 {}
C {pfet.sym} 200 760 0 0 {name=Np13 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 730 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 180 760 0 0 {name=l98 lab=ck}
C {lab_pin.sym} 220 790 0 1 {name=l99 lab=uc}
C {lab_pin.sym} 220 760 0 1 {name=l100 lab=vdd}
T {2 fins: keeper, off while open} 140 805 0 0 0.15 0.15 {}
C {pfet.sym} 500 760 0 0 {name=Np14 model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 730 0 1 {name=l101 lab=uc}
C {lab_pin.sym} 480 760 0 0 {name=l102 lab=m1}
C {lab_pin.sym} 520 790 0 1 {name=l103 lab=xc}
C {lab_pin.sym} 520 760 0 1 {name=l104 lab=vdd}
T {2 fins: keeper} 440 805 0 0 0.15 0.15 {}
C {nfet.sym} 800 760 0 0 {name=Nn13 model=nmos_lvt nfin=2}
C {lab_pin.sym} 820 730 0 1 {name=l105 lab=xc}
C {lab_pin.sym} 780 760 0 0 {name=l106 lab=m1}
C {lab_pin.sym} 820 790 0 1 {name=l107 lab=vc}
C {lab_pin.sym} 820 760 0 1 {name=l108 lab=vss}
T {2 fins: keeper} 740 805 0 0 0.15 0.15 {}
C {nfet.sym} 1100 760 0 0 {name=Nn14 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1120 730 0 1 {name=l109 lab=vc}
C {lab_pin.sym} 1080 760 0 0 {name=l110 lab=ckb}
C {lab_pin.sym} 1120 790 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1120 760 0 1 {name=l112 lab=vss}
T {2 fins: keeper, off while open} 1040 805 0 0 0.15 0.15 {}
C {nfet.sym} 1400 760 0 0 {name=Nn15 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1420 730 0 1 {name=l113 lab=xe}
C {lab_pin.sym} 1380 760 0 0 {name=l114 lab=ckb}
C {lab_pin.sym} 1420 790 0 1 {name=l115 lab=m1}
C {lab_pin.sym} 1420 760 0 1 {name=l116 lab=vss}
T {2 fins: pass gate, q1 slave, open while clk low} 1340 805 0 0 0.15 0.15 {}
C {pfet.sym} 1700 760 0 0 {name=Np15 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1720 730 0 1 {name=l117 lab=m1}
C {lab_pin.sym} 1680 760 0 0 {name=l118 lab=ck}
C {lab_pin.sym} 1720 790 0 1 {name=l119 lab=xe}
C {lab_pin.sym} 1720 760 0 1 {name=l120 lab=vdd}
T {2 fins: pass gate} 1640 805 0 0 0.15 0.15 {}
C {nfet.sym} 2000 760 0 0 {name=Nn16 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2020 730 0 1 {name=l121 lab=s1}
C {lab_pin.sym} 1980 760 0 0 {name=l122 lab=xe}
C {lab_pin.sym} 2020 790 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2020 760 0 1 {name=l124 lab=vss}
T {2 fins: latch output, inverting} 1940 805 0 0 0.15 0.15 {}
C {pfet.sym} 2300 760 0 0 {name=Np16 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2320 730 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2280 760 0 0 {name=l126 lab=xe}
C {lab_pin.sym} 2320 790 0 1 {name=l127 lab=s1}
C {lab_pin.sym} 2320 760 0 1 {name=l128 lab=vdd}
T {2 fins: latch output} 2240 805 0 0 0.15 0.15 {}
C {pfet.sym} 200 980 0 0 {name=Np17 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 950 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 180 980 0 0 {name=l130 lab=ckb}
C {lab_pin.sym} 220 1010 0 1 {name=l131 lab=ue}
C {lab_pin.sym} 220 980 0 1 {name=l132 lab=vdd}
T {2 fins: keeper, off while open} 140 1025 0 0 0.15 0.15 {}
C {pfet.sym} 500 980 0 0 {name=Np18 model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 950 0 1 {name=l133 lab=ue}
C {lab_pin.sym} 480 980 0 0 {name=l134 lab=s1}
C {lab_pin.sym} 520 1010 0 1 {name=l135 lab=xe}
C {lab_pin.sym} 520 980 0 1 {name=l136 lab=vdd}
T {2 fins: keeper} 440 1025 0 0 0.15 0.15 {}
C {nfet.sym} 800 980 0 0 {name=Nn17 model=nmos_lvt nfin=2}
C {lab_pin.sym} 820 950 0 1 {name=l137 lab=xe}
C {lab_pin.sym} 780 980 0 0 {name=l138 lab=s1}
C {lab_pin.sym} 820 1010 0 1 {name=l139 lab=ve}
C {lab_pin.sym} 820 980 0 1 {name=l140 lab=vss}
T {2 fins: keeper} 740 1025 0 0 0.15 0.15 {}
C {nfet.sym} 1100 980 0 0 {name=Nn18 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1120 950 0 1 {name=l141 lab=ve}
C {lab_pin.sym} 1080 980 0 0 {name=l142 lab=ck}
C {lab_pin.sym} 1120 1010 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1120 980 0 1 {name=l144 lab=vss}
T {2 fins: keeper, off while open} 1040 1025 0 0 0.15 0.15 {}
C {nfet.sym} 1400 980 0 0 {name=Nn19 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1420 950 0 1 {name=l145 lab=xf}
C {lab_pin.sym} 1380 980 0 0 {name=l146 lab=ck}
C {lab_pin.sym} 1420 1010 0 1 {name=l147 lab=s1}
C {lab_pin.sym} 1420 980 0 1 {name=l148 lab=vss}
T {2 fins: pass gate, q1 realigned, open while clk high} 1340 1025 0 0 0.15 0.15 {}
C {pfet.sym} 1700 980 0 0 {name=Np19 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1720 950 0 1 {name=l149 lab=s1}
C {lab_pin.sym} 1680 980 0 0 {name=l150 lab=ckb}
C {lab_pin.sym} 1720 1010 0 1 {name=l151 lab=xf}
C {lab_pin.sym} 1720 980 0 1 {name=l152 lab=vdd}
T {2 fins: pass gate} 1640 1025 0 0 0.15 0.15 {}
C {nfet.sym} 2000 980 0 0 {name=Nn20 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2020 950 0 1 {name=l153 lab=q1b}
C {lab_pin.sym} 1980 980 0 0 {name=l154 lab=xf}
C {lab_pin.sym} 2020 1010 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2020 980 0 1 {name=l156 lab=vss}
T {2 fins: latch output, inverting} 1940 1025 0 0 0.15 0.15 {}
C {pfet.sym} 2300 980 0 0 {name=Np20 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2320 950 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 2280 980 0 0 {name=l158 lab=xf}
C {lab_pin.sym} 2320 1010 0 1 {name=l159 lab=q1b}
C {lab_pin.sym} 2320 980 0 1 {name=l160 lab=vdd}
T {2 fins: latch output} 2240 1025 0 0 0.15 0.15 {}
C {pfet.sym} 200 1200 0 0 {name=Np21 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 1170 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 180 1200 0 0 {name=l162 lab=ck}
C {lab_pin.sym} 220 1230 0 1 {name=l163 lab=uf}
C {lab_pin.sym} 220 1200 0 1 {name=l164 lab=vdd}
T {2 fins: keeper, off while open} 140 1245 0 0 0.15 0.15 {}
C {pfet.sym} 500 1200 0 0 {name=Np22 model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 1170 0 1 {name=l165 lab=uf}
C {lab_pin.sym} 480 1200 0 0 {name=l166 lab=q1b}
C {lab_pin.sym} 520 1230 0 1 {name=l167 lab=xf}
C {lab_pin.sym} 520 1200 0 1 {name=l168 lab=vdd}
T {2 fins: keeper} 440 1245 0 0 0.15 0.15 {}
C {nfet.sym} 800 1200 0 0 {name=Nn21 model=nmos_lvt nfin=2}
C {lab_pin.sym} 820 1170 0 1 {name=l169 lab=xf}
C {lab_pin.sym} 780 1200 0 0 {name=l170 lab=q1b}
C {lab_pin.sym} 820 1230 0 1 {name=l171 lab=vf}
C {lab_pin.sym} 820 1200 0 1 {name=l172 lab=vss}
T {2 fins: keeper} 740 1245 0 0 0.15 0.15 {}
C {nfet.sym} 1100 1200 0 0 {name=Nn22 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1120 1170 0 1 {name=l173 lab=vf}
C {lab_pin.sym} 1080 1200 0 0 {name=l174 lab=ckb}
C {lab_pin.sym} 1120 1230 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1120 1200 0 1 {name=l176 lab=vss}
T {2 fins: keeper, off while open} 1040 1245 0 0 0.15 0.15 {}
C {nfet.sym} 1400 1200 0 0 {name=Nn23 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1420 1170 0 1 {name=l177 lab=q1}
C {lab_pin.sym} 1380 1200 0 0 {name=l178 lab=q1b}
C {lab_pin.sym} 1420 1230 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1420 1200 0 1 {name=l180 lab=vss}
T {2 fins: output inverter, three latches invert} 1340 1245 0 0 0.15 0.15 {}
C {pfet.sym} 1700 1200 0 0 {name=Np23 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1720 1170 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1680 1200 0 0 {name=l182 lab=q1b}
C {lab_pin.sym} 1720 1230 0 1 {name=l183 lab=q1}
C {lab_pin.sym} 1720 1200 0 1 {name=l184 lab=vdd}
T {2 fins: output inverter} 1640 1245 0 0 0.15 0.15 {}
C {capa.sym} 200 1500 0 0 {name=Cw1 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 200 1470 0 1 {name=l185 lab=ckb}
C {lab_pin.sym} 200 1530 0 1 {name=l186 lab=vss}
C {capa.sym} 360 1500 0 0 {name=Cw2 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 360 1470 0 1 {name=l187 lab=ck}
C {lab_pin.sym} 360 1530 0 1 {name=l188 lab=vss}
C {capa.sym} 520 1500 0 0 {name=Cw3 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 520 1470 0 1 {name=l189 lab=xa}
C {lab_pin.sym} 520 1530 0 1 {name=l190 lab=vss}
C {capa.sym} 680 1500 0 0 {name=Cw4 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 680 1470 0 1 {name=l191 lab=m0}
C {lab_pin.sym} 680 1530 0 1 {name=l192 lab=vss}
C {capa.sym} 840 1500 0 0 {name=Cw5 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 840 1470 0 1 {name=l193 lab=ua}
C {lab_pin.sym} 840 1530 0 1 {name=l194 lab=vss}
C {capa.sym} 1000 1500 0 0 {name=Cw6 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 1000 1470 0 1 {name=l195 lab=va}
C {lab_pin.sym} 1000 1530 0 1 {name=l196 lab=vss}
C {capa.sym} 1160 1500 0 0 {name=Cw7 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 1160 1470 0 1 {name=l197 lab=xb}
C {lab_pin.sym} 1160 1530 0 1 {name=l198 lab=vss}
C {capa.sym} 1320 1500 0 0 {name=Cw8 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 1320 1470 0 1 {name=l199 lab=q0}
C {lab_pin.sym} 1320 1530 0 1 {name=l200 lab=vss}
C {capa.sym} 1480 1500 0 0 {name=Cw9 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 1480 1470 0 1 {name=l201 lab=ub}
C {lab_pin.sym} 1480 1530 0 1 {name=l202 lab=vss}
C {capa.sym} 1640 1500 0 0 {name=Cw10 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 1640 1470 0 1 {name=l203 lab=vb}
C {lab_pin.sym} 1640 1530 0 1 {name=l204 lab=vss}
C {capa.sym} 200 1660 0 0 {name=Cw11 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 200 1630 0 1 {name=l205 lab=xc}
C {lab_pin.sym} 200 1690 0 1 {name=l206 lab=vss}
C {capa.sym} 360 1660 0 0 {name=Cw12 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 360 1630 0 1 {name=l207 lab=m1}
C {lab_pin.sym} 360 1690 0 1 {name=l208 lab=vss}
C {capa.sym} 520 1660 0 0 {name=Cw13 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 520 1630 0 1 {name=l209 lab=uc}
C {lab_pin.sym} 520 1690 0 1 {name=l210 lab=vss}
C {capa.sym} 680 1660 0 0 {name=Cw14 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 680 1630 0 1 {name=l211 lab=vc}
C {lab_pin.sym} 680 1690 0 1 {name=l212 lab=vss}
C {capa.sym} 840 1660 0 0 {name=Cw15 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 840 1630 0 1 {name=l213 lab=xe}
C {lab_pin.sym} 840 1690 0 1 {name=l214 lab=vss}
C {capa.sym} 1000 1660 0 0 {name=Cw16 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 1000 1630 0 1 {name=l215 lab=s1}
C {lab_pin.sym} 1000 1690 0 1 {name=l216 lab=vss}
C {capa.sym} 1160 1660 0 0 {name=Cw17 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 1160 1630 0 1 {name=l217 lab=ue}
C {lab_pin.sym} 1160 1690 0 1 {name=l218 lab=vss}
C {capa.sym} 1320 1660 0 0 {name=Cw18 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 1320 1630 0 1 {name=l219 lab=ve}
C {lab_pin.sym} 1320 1690 0 1 {name=l220 lab=vss}
C {capa.sym} 1480 1660 0 0 {name=Cw19 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 1480 1630 0 1 {name=l221 lab=xf}
C {lab_pin.sym} 1480 1690 0 1 {name=l222 lab=vss}
C {capa.sym} 1640 1660 0 0 {name=Cw20 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 1640 1630 0 1 {name=l223 lab=q1b}
C {lab_pin.sym} 1640 1690 0 1 {name=l224 lab=vss}
C {capa.sym} 200 1820 0 0 {name=Cw21 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 200 1790 0 1 {name=l225 lab=uf}
C {lab_pin.sym} 200 1850 0 1 {name=l226 lab=vss}
C {capa.sym} 360 1820 0 0 {name=Cw22 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 360 1790 0 1 {name=l227 lab=vf}
C {lab_pin.sym} 360 1850 0 1 {name=l228 lab=vss}
C {capa.sym} 520 1820 0 0 {name=Cw23 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 520 1790 0 1 {name=l229 lab=q1}
C {lab_pin.sym} 520 1850 0 1 {name=l230 lab=vss}
T {wire load on every local net} 140 1420 0 0 0.2 0.2 {}
T {q0 takes d at the rising edge of clk and q1 at the falling edge. Both outputs change
just after the rising edge and hold for one clock period.} -200 2020 0 0 0.2 0.2 {}
