v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
dq_edge_rx.sch : self-biased comparator from DQ pad to CMOS
----------------------------------------------------------------------------} -200 -420 0 0 0.3 0.3 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=pad}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=vref}
C {opin.sym} -200 -120 0 0 {name=p3 lab=out}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=vss}
T {self-biased complementary pair} 120 -90 0 0 0.3 0.3 {}
C {pfet.sym} 200 0 0 0 {name=Npt model=pmos_slvt nfin=12}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=bias}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=ps}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {12 fins slvt: tail, four in a stack at 0.665 V} 140 42 0 0 0.15 0.15 {}
C {nfet.sym} 200 140 0 0 {name=Nnt model=nmos_slvt nfin=12}
C {lab_pin.sym} 220 110 0 1 {name=l5 lab=ns}
C {lab_pin.sym} 180 140 0 0 {name=l6 lab=bias}
C {lab_pin.sym} 220 170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 140 0 1 {name=l8 lab=vss}
T {12 fins slvt: tail} 140 182 0 0 0.15 0.15 {}
C {pfet.sym} 480 0 0 0 {name=Npa model=pmos_slvt nfin=6}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=ps}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=pad}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=bias}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=vdd}
T {6 fins slvt: 18 ps pad to out at tt} 420 42 0 0 0.15 0.15 {}
C {nfet.sym} 480 140 0 0 {name=Nna model=nmos_slvt nfin=6}
C {lab_pin.sym} 500 110 0 1 {name=l13 lab=bias}
C {lab_pin.sym} 460 140 0 0 {name=l14 lab=pad}
C {lab_pin.sym} 500 170 0 1 {name=l15 lab=ns}
C {lab_pin.sym} 500 140 0 1 {name=l16 lab=vss}
T {6 fins slvt: pad side, sets bias} 420 182 0 0 0.15 0.15 {}
C {pfet.sym} 760 0 0 0 {name=Npb model=pmos_slvt nfin=6}
C {lab_pin.sym} 780 -30 0 1 {name=l17 lab=ps}
C {lab_pin.sym} 740 0 0 0 {name=l18 lab=vref}
C {lab_pin.sym} 780 30 0 1 {name=l19 lab=amp}
C {lab_pin.sym} 780 0 0 1 {name=l20 lab=vdd}
T {6 fins slvt: same as pad side} 700 42 0 0 0.15 0.15 {}
C {nfet.sym} 760 140 0 0 {name=Nnb model=nmos_slvt nfin=6}
C {lab_pin.sym} 780 110 0 1 {name=l21 lab=amp}
C {lab_pin.sym} 740 140 0 0 {name=l22 lab=vref}
C {lab_pin.sym} 780 170 0 1 {name=l23 lab=ns}
C {lab_pin.sym} 780 140 0 1 {name=l24 lab=vss}
T {6 fins slvt: same as pad side} 700 182 0 0 0.15 0.15 {}
T {buffer} 120 370 0 0 0.3 0.3 {}
C {pfet.sym} 200 460 0 0 {name=Np1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 430 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 180 460 0 0 {name=l26 lab=amp}
C {lab_pin.sym} 220 490 0 1 {name=l27 lab=ampb}
C {lab_pin.sym} 220 460 0 1 {name=l28 lab=vdd}
T {2 fins: light load on amp} 140 502 0 0 0.15 0.15 {}
C {nfet.sym} 200 600 0 0 {name=Nn1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 570 0 1 {name=l29 lab=ampb}
C {lab_pin.sym} 180 600 0 0 {name=l30 lab=amp}
C {lab_pin.sym} 220 630 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l32 lab=vss}
T {2 fins: light load on amp} 140 642 0 0 0.15 0.15 {}
C {pfet.sym} 480 460 0 0 {name=Np2 model=pmos_lvt nfin=5}
C {lab_pin.sym} 500 430 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 460 460 0 0 {name=l34 lab=ampb}
C {lab_pin.sym} 500 490 0 1 {name=l35 lab=out}
C {lab_pin.sym} 500 460 0 1 {name=l36 lab=vdd}
T {4/5 fins: flop A and the chain, rise as fast as fall} 420 502 0 0 0.15 0.15 {}
C {nfet.sym} 480 600 0 0 {name=Nn2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 500 570 0 1 {name=l37 lab=out}
C {lab_pin.sym} 460 600 0 0 {name=l38 lab=ampb}
C {lab_pin.sym} 500 630 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 500 600 0 1 {name=l40 lab=vss}
T {4/5 fins: flop A and the chain, rise as fast as fall} 420 642 0 0 0.15 0.15 {}
T {wire load} 120 830 0 0 0.3 0.3 {}
C {capa.sym} 200 920 0 0 {name=Cw1 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 200 890 0 1 {name=l41 lab=ps}
C {lab_pin.sym} 200 950 0 1 {name=l42 lab=vss}
C {capa.sym} 320 920 0 0 {name=Cw2 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 320 890 0 1 {name=l43 lab=bias}
C {lab_pin.sym} 320 950 0 1 {name=l44 lab=vss}
C {capa.sym} 440 920 0 0 {name=Cw3 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 440 890 0 1 {name=l45 lab=amp}
C {lab_pin.sym} 440 950 0 1 {name=l46 lab=vss}
C {capa.sym} 560 920 0 0 {name=Cw4 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 560 890 0 1 {name=l47 lab=ns}
C {lab_pin.sym} 560 950 0 1 {name=l48 lab=vss}
C {capa.sym} 680 920 0 0 {name=Cw5 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 680 890 0 1 {name=l49 lab=ampb}
C {lab_pin.sym} 680 950 0 1 {name=l50 lab=vss}
C {capa.sym} 800 920 0 0 {name=Cw6 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 800 890 0 1 {name=l51 lab=out}
C {lab_pin.sym} 800 950 0 1 {name=l52 lab=vss}
