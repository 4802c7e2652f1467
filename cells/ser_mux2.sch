v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
ser_mux2.sch : 2:1 serializer mux with half-cycle latch on d1
----------------------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {q = d0 while clk is high, latched d1 while clk is low} -400 -120 0 0 0.25 0.25 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=d0}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=d1}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=clkb}
C {opin.sym} -400 -240 0 0 {name=p5 lab=q}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {pfet.sym} 100 0 0 0 {name=Np1 model=pmos_slvt nfin=3}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l2 lab=a_p}
C {lab_pin.sym} 120 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l4 lab=d1}
T {3 fins: latch input, settles in a quarter 6 GHz period at ss} 210 -10 0 0 0.2 0.2 {}
C {pfet.sym} 100 200 0 0 {name=Np2 model=pmos_slvt nfin=3}
C {lab_pin.sym} 120 170 0 1 {name=l5 lab=a_p}
C {lab_pin.sym} 120 230 0 1 {name=l6 lab=l}
C {lab_pin.sym} 120 200 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 80 200 0 0 {name=l8 lab=clkb}
T {3 fins: clock device at the latch node, as Np1} 210 190 0 0 0.2 0.2 {}
C {nfet.sym} 100 400 0 0 {name=Nn2 model=nmos_slvt nfin=2}
C {lab_pin.sym} 120 370 0 1 {name=l9 lab=l}
C {lab_pin.sym} 120 430 0 1 {name=l10 lab=a_n}
C {lab_pin.sym} 120 400 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 80 400 0 0 {name=l12 lab=clk}
T {2 fins: clock device at the latch node, p/n 3:2} 210 390 0 0 0.2 0.2 {}
C {nfet.sym} 100 600 0 0 {name=Nn1 model=nmos_slvt nfin=2}
C {lab_pin.sym} 120 570 0 1 {name=l13 lab=a_n}
C {lab_pin.sym} 120 630 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 120 600 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 80 600 0 0 {name=l16 lab=d1}
T {2 fins: latch input, as Np1} 210 590 0 0 0.2 0.2 {}
C {pfet.sym} 100 800 0 0 {name=Np3 model=pmos_slvt nfin=3}
C {lab_pin.sym} 120 770 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 120 830 0 1 {name=l18 lab=lb}
C {lab_pin.sym} 120 800 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 80 800 0 0 {name=l20 lab=l}
T {3 fins: latch inverter drives the keeper and the d1 mux leg} 210 790 0 0 0.2 0.2 {}
C {nfet.sym} 100 1000 0 0 {name=Nn3 model=nmos_slvt nfin=2}
C {lab_pin.sym} 120 970 0 1 {name=l21 lab=lb}
C {lab_pin.sym} 120 1030 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 120 1000 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 80 1000 0 0 {name=l24 lab=l}
T {2 fins: latch inverter, p/n 3:2} 210 990 0 0 0.2 0.2 {}
C {pfet.sym} 520 0 0 0 {name=Np4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 540 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 540 30 0 1 {name=l26 lab=c_p}
C {lab_pin.sym} 540 0 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l28 lab=lb}
T {1 fin: keeper, only holds the latch node} 630 -10 0 0 0.2 0.2 {}
C {pfet.sym} 520 200 0 0 {name=Np5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 540 170 0 1 {name=l29 lab=c_p}
C {lab_pin.sym} 540 230 0 1 {name=l30 lab=l}
C {lab_pin.sym} 540 200 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=l32 lab=clk}
T {1 fin: keeper clock device} 630 190 0 0 0.2 0.2 {}
C {nfet.sym} 520 400 0 0 {name=Nn5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 540 370 0 1 {name=l33 lab=l}
C {lab_pin.sym} 540 430 0 1 {name=l34 lab=c_n}
C {lab_pin.sym} 540 400 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 500 400 0 0 {name=l36 lab=clkb}
T {1 fin: keeper clock device} 630 390 0 0 0.2 0.2 {}
C {nfet.sym} 520 600 0 0 {name=Nn4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 540 570 0 1 {name=l37 lab=c_n}
C {lab_pin.sym} 540 630 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 500 600 0 0 {name=l40 lab=lb}
T {1 fin: keeper, lvt to cut leakage at ff_hot} 630 590 0 0 0.2 0.2 {}
C {pfet.sym} 940 0 0 0 {name=Np6 model=pmos_slvt nfin=4}
C {lab_pin.sym} 960 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 960 30 0 1 {name=l42 lab=e0_p}
C {lab_pin.sym} 960 0 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l44 lab=d0}
T {4 fins: d0 leg, m crosses mid-rail 5 ps after the clock at ss_cold} 1050 -10 0 0 0.2 0.2 {}
C {pfet.sym} 940 200 0 0 {name=Np7 model=pmos_slvt nfin=4}
C {lab_pin.sym} 960 170 0 1 {name=l45 lab=e0_p}
C {lab_pin.sym} 960 230 0 1 {name=l46 lab=m}
C {lab_pin.sym} 960 200 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=clkb}
T {4 fins: clock device next to m, so m follows the clock edge} 1050 190 0 0 0.2 0.2 {}
C {nfet.sym} 940 400 0 0 {name=Nn7 model=nmos_slvt nfin=3}
C {lab_pin.sym} 960 370 0 1 {name=l49 lab=m}
C {lab_pin.sym} 960 430 0 1 {name=l50 lab=e0_n}
C {lab_pin.sym} 960 400 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l52 lab=clk}
T {3 fins: clock device next to m, p/n 4:3} 1050 390 0 0 0.2 0.2 {}
C {nfet.sym} 940 600 0 0 {name=Nn6 model=nmos_slvt nfin=3}
C {lab_pin.sym} 960 570 0 1 {name=l53 lab=e0_n}
C {lab_pin.sym} 960 630 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 960 600 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l56 lab=d0}
T {3 fins: d0 leg, as Np6} 1050 590 0 0 0.2 0.2 {}
C {pfet.sym} 1360 0 0 0 {name=Np8 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1380 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1380 30 0 1 {name=l58 lab=e1_p}
C {lab_pin.sym} 1380 0 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1340 0 0 0 {name=l60 lab=lb}
T {4 fins: d1 leg, equal to the d0 leg for equal delays} 1470 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1360 200 0 0 {name=Np9 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1380 170 0 1 {name=l61 lab=e1_p}
C {lab_pin.sym} 1380 230 0 1 {name=l62 lab=m}
C {lab_pin.sym} 1380 200 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1340 200 0 0 {name=l64 lab=clk}
T {4 fins: clock device next to m, as Np7} 1470 190 0 0 0.2 0.2 {}
C {nfet.sym} 1360 400 0 0 {name=Nn9 model=nmos_slvt nfin=3}
C {lab_pin.sym} 1380 370 0 1 {name=l65 lab=m}
C {lab_pin.sym} 1380 430 0 1 {name=l66 lab=e1_n}
C {lab_pin.sym} 1380 400 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1340 400 0 0 {name=l68 lab=clkb}
T {3 fins: clock device next to m, as Nn7} 1470 390 0 0 0.2 0.2 {}
C {nfet.sym} 1360 600 0 0 {name=Nn8 model=nmos_slvt nfin=3}
C {lab_pin.sym} 1380 570 0 1 {name=l69 lab=e1_n}
C {lab_pin.sym} 1380 630 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1380 600 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1340 600 0 0 {name=l72 lab=lb}
T {3 fins: d1 leg, as Np8} 1470 590 0 0 0.2 0.2 {}
C {pfet.sym} 1780 0 0 0 {name=Np10 model=pmos_slvt nfin=5}
C {lab_pin.sym} 1800 -30 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1800 30 0 1 {name=l74 lab=q}
C {lab_pin.sym} 1800 0 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1760 0 0 0 {name=l76 lab=m}
T {5 fins: drives the next mux or the pre-driver with a 4 ps edge} 1890 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1780 200 0 0 {name=Nn10 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1800 170 0 1 {name=l77 lab=q}
C {lab_pin.sym} 1800 230 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1800 200 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1760 200 0 0 {name=l80 lab=m}
T {4 fins: output, p/n balanced for equal rise and fall} 1890 190 0 0 0.2 0.2 {}
C {capa.sym} 2200 0 0 0 {name=Cw1 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 2200 -30 0 1 {name=l81 lab=l}
C {lab_pin.sym} 2200 30 0 1 {name=l82 lab=vss}
C {capa.sym} 2200 200 0 0 {name=Cw2 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 2200 170 0 1 {name=l83 lab=lb}
C {lab_pin.sym} 2200 230 0 1 {name=l84 lab=vss}
C {capa.sym} 2200 400 0 0 {name=Cw3 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 2200 370 0 1 {name=l85 lab=m}
C {lab_pin.sym} 2200 430 0 1 {name=l86 lab=vss}
C {capa.sym} 2200 600 0 0 {name=Cw4 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 2200 570 0 1 {name=l87 lab=q}
C {lab_pin.sym} 2200 630 0 1 {name=l88 lab=vss}
C {capa.sym} 2200 800 0 0 {name=Cw5 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 2200 770 0 1 {name=l89 lab=a_p}
C {lab_pin.sym} 2200 830 0 1 {name=l90 lab=vss}
C {capa.sym} 2200 1000 0 0 {name=Cw6 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 2200 970 0 1 {name=l91 lab=a_n}
C {lab_pin.sym} 2200 1030 0 1 {name=l92 lab=vss}
C {capa.sym} 2620 0 0 0 {name=Cw7 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 2620 -30 0 1 {name=l93 lab=c_p}
C {lab_pin.sym} 2620 30 0 1 {name=l94 lab=vss}
C {capa.sym} 2620 200 0 0 {name=Cw8 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 2620 170 0 1 {name=l95 lab=c_n}
C {lab_pin.sym} 2620 230 0 1 {name=l96 lab=vss}
C {capa.sym} 2620 400 0 0 {name=Cw9 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 2620 370 0 1 {name=l97 lab=e0_p}
C {lab_pin.sym} 2620 430 0 1 {name=l98 lab=vss}
C {capa.sym} 2620 600 0 0 {name=Cw10 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 2620 570 0 1 {name=l99 lab=e0_n}
C {lab_pin.sym} 2620 630 0 1 {name=l100 lab=vss}
C {capa.sym} 2620 800 0 0 {name=Cw11 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 2620 770 0 1 {name=l101 lab=e1_p}
C {lab_pin.sym} 2620 830 0 1 {name=l102 lab=vss}
C {capa.sym} 2620 1000 0 0 {name=Cw12 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 2620 970 0 1 {name=l103 lab=e1_n}
C {lab_pin.sym} 2620 1030 0 1 {name=l104 lab=vss}
