v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
strongarm.sch : StrongARM latch, precharged high
----------------------------------------------------------------------------} -200 -260 0 0 0.3 0.3 {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -80 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=clk}
C {opin.sym} -200 0 0 0 {name=p4 lab=outp}
C {opin.sym} -200 40 0 0 {name=p5 lab=outn}
C {iopin.sym} -200 80 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p7 lab=vss}
C {nfet.sym} 200 100 0 0 {name=Nn1 model=nmos_lvt nfin=16}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vss}
T {16 fins: tail, 15 mV resolved in 19 ps at ss_hot} 140 145 0 0 0.15 0.15 {}
C {nfet.sym} 500 100 0 0 {name=Nn2 model=nmos_slvt nfin=24}
C {lab_pin.sym} 520 70 0 1 {name=l5 lab=dp}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 520 130 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 520 100 0 1 {name=l8 lab=vss}
T {24 fins: input pair, 3-sigma offset 29-32 mV over corners} 440 145 0 0 0.15 0.15 {}
C {nfet.sym} 800 100 0 0 {name=Nn3 model=nmos_slvt nfin=24}
C {lab_pin.sym} 820 70 0 1 {name=l9 lab=dn}
C {lab_pin.sym} 780 100 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 820 130 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 820 100 0 1 {name=l12 lab=vss}
T {24 fins: input pair; slvt for vdd/2 common mode} 740 145 0 0 0.15 0.15 {}
C {nfet.sym} 1100 100 0 0 {name=Nn4 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1120 70 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 1080 100 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 1120 130 0 1 {name=l15 lab=dp}
C {lab_pin.sym} 1120 100 0 1 {name=l16 lab=vss}
T {8 fins: latch, 2-3 mV sigma at the input} 1040 145 0 0 0.15 0.15 {}
C {nfet.sym} 1400 100 0 0 {name=Nn5 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1420 70 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 1380 100 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 1420 130 0 1 {name=l19 lab=dn}
C {lab_pin.sym} 1420 100 0 1 {name=l20 lab=vss}
T {8 fins: latch, matches Nn4} 1340 145 0 0 0.15 0.15 {}
C {pfet.sym} 1700 100 0 0 {name=Np1 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1720 70 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1680 100 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 1720 130 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 1720 100 0 1 {name=l24 lab=vdd}
T {4 fins: latch pull-up, restores the winner} 1640 145 0 0 0.15 0.15 {}
C {pfet.sym} 200 320 0 0 {name=Np2 model=pmos_slvt nfin=4}
C {lab_pin.sym} 220 290 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 180 320 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 220 350 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 220 320 0 1 {name=l28 lab=vdd}
T {4 fins: latch pull-up, matches Np1} 140 365 0 0 0.15 0.15 {}
C {pfet.sym} 500 320 0 0 {name=Np3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 290 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 480 320 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 520 350 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 520 320 0 1 {name=l32 lab=vdd}
T {2 fins: precharge within 83 ps at ss} 440 365 0 0 0.15 0.15 {}
C {pfet.sym} 800 320 0 0 {name=Np4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 820 290 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 780 320 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 820 350 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 820 320 0 1 {name=l36 lab=vdd}
T {2 fins: precharge within 83 ps at ss} 740 365 0 0 0.15 0.15 {}
C {pfet.sym} 1100 320 0 0 {name=Np5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1120 290 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1080 320 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1120 350 0 1 {name=l39 lab=dp}
C {lab_pin.sym} 1120 320 0 1 {name=l40 lab=vdd}
T {2 fins: clears dp, no memory of the last bit} 1040 365 0 0 0.15 0.15 {}
C {pfet.sym} 1400 320 0 0 {name=Np6 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1420 290 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1380 320 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1420 350 0 1 {name=l43 lab=dn}
C {lab_pin.sym} 1420 320 0 1 {name=l44 lab=vdd}
T {2 fins: clears dn, no memory of the last bit} 1340 365 0 0 0.15 0.15 {}
C {capa.sym} 200 620 0 0 {name=Cw1 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 200 590 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 200 650 0 1 {name=l46 lab=vss}
C {capa.sym} 360 620 0 0 {name=Cw2 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 360 590 0 1 {name=l47 lab=dp}
C {lab_pin.sym} 360 650 0 1 {name=l48 lab=vss}
C {capa.sym} 520 620 0 0 {name=Cw3 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 520 590 0 1 {name=l49 lab=dn}
C {lab_pin.sym} 520 650 0 1 {name=l50 lab=vss}
C {capa.sym} 680 620 0 0 {name=Cw4 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 680 590 0 1 {name=l51 lab=outp}
C {lab_pin.sym} 680 650 0 1 {name=l52 lab=vss}
C {capa.sym} 840 620 0 0 {name=Cw5 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 840 590 0 1 {name=l53 lab=outn}
C {lab_pin.sym} 840 650 0 1 {name=l54 lab=vss}
T {wire load on every local net} 140 540 0 0 0.2 0.2 {}
T {outn falls when inp is above inn, so outn drives the set input of sr_latch} -200 820 0 0 0.2 0.2 {}
