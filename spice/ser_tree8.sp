* ----------------------------------------------------------------------------
* ser_tree8.sp : 8:1 serializer tree of ser_mux2 cells
* ----------------------------------------------------------------------------
* Bits leave in the order d0 d1 ... d7 within each 1.5 GHz period, d0 first.
* Every mux has its own pair of clock inverters of one size, so the clock
* insertion delay is the same in all three ranks at every corner.
.subckt ser_tree8 d0 d1 d2 d3 d4 d5 d6 d7 clk1p5 clk1p5b clk3 clk3b clk6 clk6b q vdd vss

* 1.5 GHz rank
xm04   d0    d4    ck04   ckb04   s04    vdd vss ser_mux2
xm26   d2    d6    ck26   ckb26   s26    vdd vss ser_mux2
xm15   d1    d5    ck15   ckb15   s15    vdd vss ser_mux2
xm37   d3    d7    ck37   ckb37   s37    vdd vss ser_mux2

* 3 GHz rank
xm0426 s04   s26   ckeven ckbeven seven  vdd vss ser_mux2
xm1537 s15   s37   ckodd  ckbodd  sodd   vdd vss ser_mux2

* 6 GHz rank
xmout  seven sodd  ckout  ckbout  q      vdd vss ser_mux2

* clock inverters, 4 and 3 fins: about 0.6 fF of mux clock pins, 3 ps edges at tt
Np04a  ck04    clk1p5b vdd vdd pmos_slvt nfin=4
Nn04a  ck04    clk1p5b vss vss nmos_slvt nfin=3
Np04b  ckb04   clk1p5  vdd vdd pmos_slvt nfin=4
Nn04b  ckb04   clk1p5  vss vss nmos_slvt nfin=3
Np26a  ck26    clk1p5b vdd vdd pmos_slvt nfin=4
Nn26a  ck26    clk1p5b vss vss nmos_slvt nfin=3
Np26b  ckb26   clk1p5  vdd vdd pmos_slvt nfin=4
Nn26b  ckb26   clk1p5  vss vss nmos_slvt nfin=3
Np15a  ck15    clk1p5b vdd vdd pmos_slvt nfin=4
Nn15a  ck15    clk1p5b vss vss nmos_slvt nfin=3
Np15b  ckb15   clk1p5  vdd vdd pmos_slvt nfin=4
Nn15b  ckb15   clk1p5  vss vss nmos_slvt nfin=3
Np37a  ck37    clk1p5b vdd vdd pmos_slvt nfin=4
Nn37a  ck37    clk1p5b vss vss nmos_slvt nfin=3
Np37b  ckb37   clk1p5  vdd vdd pmos_slvt nfin=4
Nn37b  ckb37   clk1p5  vss vss nmos_slvt nfin=3
Npeva  ckeven  clk3b   vdd vdd pmos_slvt nfin=4
Nneva  ckeven  clk3b   vss vss nmos_slvt nfin=3
Npevb  ckbeven clk3    vdd vdd pmos_slvt nfin=4
Nnevb  ckbeven clk3    vss vss nmos_slvt nfin=3
Npoda  ckodd   clk3b   vdd vdd pmos_slvt nfin=4
Nnoda  ckodd   clk3b   vss vss nmos_slvt nfin=3
Npodb  ckbodd  clk3    vdd vdd pmos_slvt nfin=4
Nnodb  ckbodd  clk3    vss vss nmos_slvt nfin=3
Npouta ckout   clk6b   vdd vdd pmos_slvt nfin=4
Nnouta ckout   clk6b   vss vss nmos_slvt nfin=3
Npoutb ckbout  clk6    vdd vdd pmos_slvt nfin=4
Nnoutb ckbout  clk6    vss vss nmos_slvt nfin=3

* wire load
Cw04a  ck04    vss '0.15f*cap_scale'
Cw04b  ckb04   vss '0.15f*cap_scale'
Cw26a  ck26    vss '0.15f*cap_scale'
Cw26b  ckb26   vss '0.15f*cap_scale'
Cw15a  ck15    vss '0.15f*cap_scale'
Cw15b  ckb15   vss '0.15f*cap_scale'
Cw37a  ck37    vss '0.15f*cap_scale'
Cw37b  ckb37   vss '0.15f*cap_scale'
Cweva  ckeven  vss '0.15f*cap_scale'
Cwevb  ckbeven vss '0.15f*cap_scale'
Cwoda  ckodd   vss '0.15f*cap_scale'
Cwodb  ckbodd  vss '0.15f*cap_scale'
Cwouta ckout   vss '0.15f*cap_scale'
Cwoutb ckbout  vss '0.15f*cap_scale'
.ends
