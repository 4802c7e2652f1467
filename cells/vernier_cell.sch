v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
vernier_cell.sch : Vernier delay cell, switched MOS capacitor load
----------------------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=vctl}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=trim1}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=trim0}
C {opin.sym} -400 -400 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -360 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=vss}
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
T {The switched node bleeds to vss through 1 Mohm per fin of the base unit, about 60 ps with it and 140 ps at the widest trim, so its level} 600 -690 0 0 0.2 0.2 {}
T {is set again within every half period and the delay does not depend on the last pulse width.} 600 -660 0 0 0.2 0.2 {}
T {Without the bleed the line multiplies duty-cycle error by about 5 at ss_hot on the widest trim.} 600 -630 0 0 0.2 0.2 {}
T {Trim 0 to 3 switch 19, 27, 35 and 43 capacitor fins; a depleted unit still loads the node, so the} 600 -590 0 0 0.2 0.2 {}
T {ranges step by 1.12 to 1.17 and span 1.49, so the trim windows overlap across the 1.4 spread of the corners.} 600 -560 0 0 0.2 0.2 {}
T {Trim units sit on the switched node and are switched by their gates, not through series switches:} 600 -520 0 0 0.2 0.2 {}
T {a unit behind its own switch settled too slowly for 6 GHz at ss_hot with doubled wire loads.} 600 -490 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=Nsmid model=nmos_lvt nfin=7}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=mid}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=vctl}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=xmid}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vss}
T {7 fins: one switch for all three units of the node} 690 -10 0 0 0.2 0.2 {}
C {capa.sym} 400 0 0 0 {name=Cwmid m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 400 -30 0 1 {name=l21 lab=mid}
C {lab_pin.sym} 400 30 0 1 {name=l22 lab=vss}
C {capa.sym} 700 150 0 0 {name=Cwxmid m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 700 120 0 1 {name=l23 lab=xmid}
C {lab_pin.sym} 700 180 0 1 {name=l24 lab=vss}
C {nfet.sym} 1200 400 0 0 {name=Nc0mid model=nmos_slvt nfin=19}
C {lab_pin.sym} 1220 370 0 1 {name=l25 lab=xmid}
C {lab_pin.sym} 1180 400 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1220 430 0 1 {name=l27 lab=xmid}
C {lab_pin.sym} 1220 400 0 1 {name=l28 lab=vss}
T {19 fins: base unit, inverted over the swing; widest trim keeps 2 UI at ff_cold} 1290 390 0 0 0.2 0.2 {}
C {res.sym} 1600 400 0 0 {name=Rb0mid value="'52.6k*res_scale'" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1600 370 0 1 {name=l29 lab=xmid}
C {lab_pin.sym} 1600 430 0 1 {name=l30 lab=vss}
T {52.6k: 1 Mohm per fin of the base unit} 1630 390 0 0 0.2 0.2 {}
C {nfet.sym} 1200 800 0 0 {name=Nc1mid model=nmos_slvt nfin=8}
C {lab_pin.sym} 1220 770 0 1 {name=l37 lab=xmid}
C {lab_pin.sym} 1180 800 0 0 {name=l38 lab=trim0}
C {lab_pin.sym} 1220 830 0 1 {name=l39 lab=xmid}
C {lab_pin.sym} 1220 800 0 1 {name=l40 lab=vss}
T {8 fins: trim0 unit, switched by its gate: inverted with trim0 high, depleted with it low} 1290 790 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1200 0 0 {name=Nc2mid model=nmos_slvt nfin=16}
C {lab_pin.sym} 1220 1170 0 1 {name=l49 lab=xmid}
C {lab_pin.sym} 1180 1200 0 0 {name=l50 lab=trim1}
C {lab_pin.sym} 1220 1230 0 1 {name=l51 lab=xmid}
C {lab_pin.sym} 1220 1200 0 1 {name=l52 lab=vss}
T {16 fins: trim1 unit, switched by its gate as the trim0 unit} 1290 1190 0 0 0.2 0.2 {}
C {nfet.sym} 2100 0 0 0 {name=Nsout model=nmos_lvt nfin=7}
C {lab_pin.sym} 2120 -30 0 1 {name=l55 lab=out}
C {lab_pin.sym} 2080 0 0 0 {name=l56 lab=vctl}
C {lab_pin.sym} 2120 30 0 1 {name=l57 lab=xout}
C {lab_pin.sym} 2120 0 0 1 {name=l58 lab=vss}
C {capa.sym} 1900 0 0 0 {name=Cwout m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 1900 -30 0 1 {name=l59 lab=out}
C {lab_pin.sym} 1900 30 0 1 {name=l60 lab=vss}
C {capa.sym} 2200 150 0 0 {name=Cwxout m=1 value="'0.15f*cap_scale*wire_scale'"}
C {lab_pin.sym} 2200 120 0 1 {name=l61 lab=xout}
C {lab_pin.sym} 2200 180 0 1 {name=l62 lab=vss}
C {nfet.sym} 2700 400 0 0 {name=Nc0out model=nmos_slvt nfin=19}
C {lab_pin.sym} 2720 370 0 1 {name=l63 lab=xout}
C {lab_pin.sym} 2680 400 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 2720 430 0 1 {name=l65 lab=xout}
C {lab_pin.sym} 2720 400 0 1 {name=l66 lab=vss}
C {res.sym} 3100 400 0 0 {name=Rb0out value="'52.6k*res_scale'" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 3100 370 0 1 {name=l67 lab=xout}
C {lab_pin.sym} 3100 430 0 1 {name=l68 lab=vss}
C {nfet.sym} 2700 800 0 0 {name=Nc1out model=nmos_slvt nfin=8}
C {lab_pin.sym} 2720 770 0 1 {name=l75 lab=xout}
C {lab_pin.sym} 2680 800 0 0 {name=l76 lab=trim0}
C {lab_pin.sym} 2720 830 0 1 {name=l77 lab=xout}
C {lab_pin.sym} 2720 800 0 1 {name=l78 lab=vss}
C {nfet.sym} 2700 1200 0 0 {name=Nc2out model=nmos_slvt nfin=16}
C {lab_pin.sym} 2720 1170 0 1 {name=l87 lab=xout}
C {lab_pin.sym} 2680 1200 0 0 {name=l88 lab=trim1}
C {lab_pin.sym} 2720 1230 0 1 {name=l89 lab=xout}
C {lab_pin.sym} 2720 1200 0 1 {name=l90 lab=vss}
