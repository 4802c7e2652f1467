v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
vernier_ref.sch : reference buffer matching the Vernier cell at vctl low
----------------------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=in}
C {opin.sym} -400 -520 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -480 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Np1 model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {3 fins: stronger pull-up holds the strobe duty at ss_hot} 90 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 100 0 0 {name=Nn1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {2 fins: ten cells reach 2 UI at ff_cold with clean 6 GHz edges} 90 90 0 0 0.2 0.2 {}
C {pfet.sym} 0 300 0 0 {name=Np2 model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=out}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vdd}
C {nfet.sym} 0 400 0 0 {name=Nn2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=out}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 20 430 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l16 lab=vss}
T {second stage equal to the first} 90 340 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=Nsmid model=nmos_lvt nfin=7}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=mid}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vss}
T {7 fins, off: the cell's switch as the node sees it at vctl low} 690 -10 0 0 0.2 0.2 {}
C {capa.sym} 400 0 0 0 {name=Cwmid m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 400 -30 0 1 {name=l21 lab=mid}
C {lab_pin.sym} 400 30 0 1 {name=l22 lab=vss}
C {nfet.sym} 1400 0 0 0 {name=Nsout model=nmos_lvt nfin=7}
C {lab_pin.sym} 1420 -30 0 1 {name=l23 lab=out}
C {lab_pin.sym} 1380 0 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 1420 30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l26 lab=vss}
C {capa.sym} 1200 0 0 0 {name=Cwout m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 1200 -30 0 1 {name=l27 lab=out}
C {lab_pin.sym} 1200 30 0 1 {name=l28 lab=vss}
