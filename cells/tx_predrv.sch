v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
tx_predrv.sch : tapered pre-driver with park for tx_drv
----------------------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {pu_b = pd = not (in and not park); park high parks the pad low} -400 -120 0 0 0.25 0.25 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=park}
C {opin.sym} -400 -320 0 0 {name=p3 lab=pu_b}
C {opin.sym} -400 -280 0 0 {name=p4 lab=pd}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {pfet.sym} 100 0 0 0 {name=Np1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l2 lab=parkb}
C {lab_pin.sym} 120 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l4 lab=park}
T {1 fin: park is static} 210 -10 0 0 0.2 0.2 {}
C {nfet.sym} 100 200 0 0 {name=Nn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 170 0 1 {name=l5 lab=parkb}
C {lab_pin.sym} 120 230 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 80 200 0 0 {name=l8 lab=park}
T {1 fin: park is static} 210 190 0 0 0.2 0.2 {}
C {pfet.sym} 100 400 0 0 {name=Np2 model=pmos_slvt nfin=3}
C {lab_pin.sym} 120 370 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 120 430 0 1 {name=l10 lab=y}
C {lab_pin.sym} 120 400 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 80 400 0 0 {name=l12 lab=in}
T {3 fins: input load of about 0.4 fF on the last mux} 210 390 0 0 0.2 0.2 {}
C {pfet.sym} 100 600 0 0 {name=Np3 model=pmos_slvt nfin=3}
C {lab_pin.sym} 120 570 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 120 630 0 1 {name=l14 lab=y}
C {lab_pin.sym} 120 600 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 80 600 0 0 {name=l16 lab=parkb}
T {3 fins: parks y high} 210 590 0 0 0.2 0.2 {}
C {nfet.sym} 100 800 0 0 {name=Nn2 model=nmos_slvt nfin=4}
C {lab_pin.sym} 120 770 0 1 {name=l17 lab=y}
C {lab_pin.sym} 120 830 0 1 {name=l18 lab=x}
C {lab_pin.sym} 120 800 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 80 800 0 0 {name=l20 lab=in}
T {4 fins: series pair, matches the 3-fin pull-up} 210 790 0 0 0.2 0.2 {}
C {nfet.sym} 100 1000 0 0 {name=Nn3 model=nmos_slvt nfin=4}
C {lab_pin.sym} 120 970 0 1 {name=l21 lab=x}
C {lab_pin.sym} 120 1030 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 120 1000 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 80 1000 0 0 {name=l24 lab=parkb}
T {4 fins: series pair with Nn2} 210 990 0 0 0.2 0.2 {}
C {pfet.sym} 520 0 0 0 {name=Np4 model=pmos_slvt nfin=10}
C {lab_pin.sym} 540 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 540 30 0 1 {name=l26 lab=yu}
C {lab_pin.sym} 540 0 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l28 lab=y}
T {10 fins: taper about 5 to the 81 fins of the last stage} 630 -10 0 0 0.2 0.2 {}
C {nfet.sym} 520 200 0 0 {name=Nn4 model=nmos_slvt nfin=7}
C {lab_pin.sym} 540 170 0 1 {name=l29 lab=yu}
C {lab_pin.sym} 540 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 500 200 0 0 {name=l32 lab=y}
T {7 fins: p/n 10:7 as in the last stage} 630 190 0 0 0.2 0.2 {}
C {pfet.sym} 520 400 0 0 {name=Np5 model=pmos_slvt nfin=46}
C {lab_pin.sym} 540 370 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 540 430 0 1 {name=l34 lab=pu_b}
C {lab_pin.sym} 540 400 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l36 lab=yu}
T {46 fins: drives the 384-fin pull-up gate, 8 ps edge at tt} 630 390 0 0 0.2 0.2 {}
C {nfet.sym} 520 600 0 0 {name=Nn5 model=nmos_slvt nfin=35}
C {lab_pin.sym} 540 570 0 1 {name=l37 lab=pu_b}
C {lab_pin.sym} 540 630 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 500 600 0 0 {name=l40 lab=yu}
T {35 fins: turns the pull-up on, sets the pad rise delay} 630 590 0 0 0.2 0.2 {}
C {pfet.sym} 940 0 0 0 {name=Np6 model=pmos_slvt nfin=9}
C {lab_pin.sym} 960 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 960 30 0 1 {name=l42 lab=yd}
C {lab_pin.sym} 960 0 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l44 lab=y}
T {9 fins: taper about 4 to the 62 fins of the last stage} 1050 -10 0 0 0.2 0.2 {}
C {nfet.sym} 940 200 0 0 {name=Nn6 model=nmos_slvt nfin=6}
C {lab_pin.sym} 960 170 0 1 {name=l45 lab=yd}
C {lab_pin.sym} 960 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 960 200 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=y}
T {6 fins: p/n 9:6 as in the last stage} 1050 190 0 0 0.2 0.2 {}
C {pfet.sym} 940 400 0 0 {name=Np7 model=pmos_slvt nfin=36}
C {lab_pin.sym} 960 370 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 960 430 0 1 {name=l50 lab=pd}
C {lab_pin.sym} 960 400 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 920 400 0 0 {name=l52 lab=yd}
T {36 fins: turns the pull-down on, sets the pad fall delay} 1050 390 0 0 0.2 0.2 {}
C {nfet.sym} 940 600 0 0 {name=Nn7 model=nmos_slvt nfin=26}
C {lab_pin.sym} 960 570 0 1 {name=l53 lab=pd}
C {lab_pin.sym} 960 630 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 960 600 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l56 lab=yd}
T {26 fins: drives the 320-fin pull-down gate, 9 ps edge at tt} 1050 590 0 0 0.2 0.2 {}
C {capa.sym} 1360 0 0 0 {name=Cw1 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 1360 -30 0 1 {name=l57 lab=parkb}
C {lab_pin.sym} 1360 30 0 1 {name=l58 lab=vss}
C {capa.sym} 1360 200 0 0 {name=Cw2 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 1360 170 0 1 {name=l59 lab=y}
C {lab_pin.sym} 1360 230 0 1 {name=l60 lab=vss}
C {capa.sym} 1360 400 0 0 {name=Cw3 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 1360 370 0 1 {name=l61 lab=x}
C {lab_pin.sym} 1360 430 0 1 {name=l62 lab=vss}
C {capa.sym} 1360 600 0 0 {name=Cw4 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 1360 570 0 1 {name=l63 lab=yu}
C {lab_pin.sym} 1360 630 0 1 {name=l64 lab=vss}
C {capa.sym} 1780 0 0 0 {name=Cw5 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 1780 -30 0 1 {name=l65 lab=yd}
C {lab_pin.sym} 1780 30 0 1 {name=l66 lab=vss}
C {capa.sym} 1780 200 0 0 {name=Cw6 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 1780 170 0 1 {name=l67 lab=pu_b}
C {lab_pin.sym} 1780 230 0 1 {name=l68 lab=vss}
C {capa.sym} 1780 400 0 0 {name=Cw7 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 1780 370 0 1 {name=l69 lab=pd}
C {lab_pin.sym} 1780 430 0 1 {name=l70 lab=vss}
