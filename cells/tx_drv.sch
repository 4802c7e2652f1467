v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
tx_drv.sch : unterminated push-pull pad driver
----------------------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=pu_b}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=pd}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=pad}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {pfet.sym} 100 0 0 0 {name=Np1 model=pmos_slvt nfin=384}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l2 lab=pad}
C {lab_pin.sym} 120 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l4 lab=pu_b}
T {384 fins: pull-up 40 ohm at mid-swing at ss_hot, under 42} 210 -10 0 0 0.2 0.2 {}
C {nfet.sym} 100 200 0 0 {name=Nn1 model=nmos_slvt nfin=320}
C {lab_pin.sym} 120 170 0 1 {name=l5 lab=pad}
C {lab_pin.sym} 120 230 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 80 200 0 0 {name=l8 lab=pd}
T {320 fins: 36 ohm at mid-swing at ss_hot, faster falls balance the pad duty} 210 190 0 0 0.2 0.2 {}
C {capa.sym} 520 0 0 0 {name=Cw1 m=1 value="'0.15f*cap_scale'"}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=pad}
C {lab_pin.sym} 520 30 0 1 {name=l10 lab=vss}
