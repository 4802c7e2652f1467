v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
sr_latch.sch : NAND set-reset latch with active-low inputs
----------------------------------------------------------------------------} -200 -260 0 0 0.3 0.3 {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=s_b}
C {ipin.sym} -200 -80 0 0 {name=p2 lab=r_b}
C {opin.sym} -200 -40 0 0 {name=p3 lab=q}
C {opin.sym} -200 0 0 0 {name=p4 lab=qb}
C {iopin.sym} -200 40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p6 lab=vss}
C {pfet.sym} 200 100 0 0 {name=Np1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=s_b}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=q}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
T {2 fins: light load on the slicer} 140 145 0 0 0.15 0.15 {}
C {pfet.sym} 500 100 0 0 {name=Np2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 70 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 520 130 0 1 {name=l7 lab=q}
C {lab_pin.sym} 520 100 0 1 {name=l8 lab=vdd}
T {2 fins: feedback} 440 145 0 0 0.15 0.15 {}
C {nfet.sym} 800 100 0 0 {name=Nn1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 820 70 0 1 {name=l9 lab=q}
C {lab_pin.sym} 780 100 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 820 130 0 1 {name=l11 lab=x1}
C {lab_pin.sym} 820 100 0 1 {name=l12 lab=vss}
T {2 fins: feedback, top of the stack} 740 145 0 0 0.15 0.15 {}
C {nfet.sym} 1100 100 0 0 {name=Nn2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1120 70 0 1 {name=l13 lab=x1}
C {lab_pin.sym} 1080 100 0 0 {name=l14 lab=s_b}
C {lab_pin.sym} 1120 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1120 100 0 1 {name=l16 lab=vss}
T {2 fins: slicer input next to vss} 1040 145 0 0 0.15 0.15 {}
C {pfet.sym} 200 320 0 0 {name=Np3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 290 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 180 320 0 0 {name=l18 lab=r_b}
C {lab_pin.sym} 220 350 0 1 {name=l19 lab=qb}
C {lab_pin.sym} 220 320 0 1 {name=l20 lab=vdd}
T {2 fins: light load on the slicer} 140 365 0 0 0.15 0.15 {}
C {pfet.sym} 500 320 0 0 {name=Np4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 290 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 480 320 0 0 {name=l22 lab=q}
C {lab_pin.sym} 520 350 0 1 {name=l23 lab=qb}
C {lab_pin.sym} 520 320 0 1 {name=l24 lab=vdd}
T {2 fins: feedback} 440 365 0 0 0.15 0.15 {}
C {nfet.sym} 800 320 0 0 {name=Nn3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 820 290 0 1 {name=l25 lab=qb}
C {lab_pin.sym} 780 320 0 0 {name=l26 lab=q}
C {lab_pin.sym} 820 350 0 1 {name=l27 lab=x2}
C {lab_pin.sym} 820 320 0 1 {name=l28 lab=vss}
T {2 fins: feedback, top of the stack} 740 365 0 0 0.15 0.15 {}
C {nfet.sym} 1100 320 0 0 {name=Nn4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1120 290 0 1 {name=l29 lab=x2}
C {lab_pin.sym} 1080 320 0 0 {name=l30 lab=r_b}
C {lab_pin.sym} 1120 350 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1120 320 0 1 {name=l32 lab=vss}
T {2 fins: slicer input next to vss} 1040 365 0 0 0.15 0.15 {}
C {capa.sym} 200 620 0 0 {name=Cw1 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 200 590 0 1 {name=l33 lab=q}
C {lab_pin.sym} 200 650 0 1 {name=l34 lab=vss}
C {capa.sym} 360 620 0 0 {name=Cw2 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 360 590 0 1 {name=l35 lab=qb}
C {lab_pin.sym} 360 650 0 1 {name=l36 lab=vss}
C {capa.sym} 520 620 0 0 {name=Cw3 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 520 590 0 1 {name=l37 lab=x1}
C {lab_pin.sym} 520 650 0 1 {name=l38 lab=vss}
C {capa.sym} 680 620 0 0 {name=Cw4 m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 680 590 0 1 {name=l39 lab=x2}
C {lab_pin.sym} 680 650 0 1 {name=l40 lab=vss}
T {wire load on every local net} 140 540 0 0 0.2 0.2 {}
T {The slicer drives the bottom device of each stack. Its gate load then does not depend on the
latch state. With the inputs on top, the state-dependent load gave the slicer 5 mV of hysteresis.} -200 820 0 0 0.2 0.2 {}
