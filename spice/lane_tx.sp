* ----------------------------------------------------------------------------
* lane_tx.sp : data and strobe transmitters of one lane
* ----------------------------------------------------------------------------
* Each strobe leg repeats the last data mux, its clock inverters, the
* pre-driver and the driver, so strobe edges leave with the data edges.
* Pads carry no pad capacitance here.
.subckt lane_tx d0 d1 d2 d3 d4 d5 d6 d7 clk1p5 clk1p5b clk3 clk3b clk6 clk6b park
+ pad_dq pad_sp pad_sn vdd_dq vdd_stb vss

* data
xtree  d0 d1 d2 d3 d4 d5 d6 d7 clk1p5 clk1p5b clk3 clk3b clk6 clk6b sdq vdd_dq vss ser_tree8
xpdq   sdq park pub_dq pd_dq vdd_dq vss tx_predrv
xddq   pub_dq pd_dq pad_dq vdd_dq vss tx_drv

* strobe P, high while clk6 is high
xmsp   vdd_stb vss ckp ckbp ssp vdd_stb vss ser_mux2
xpsp   ssp park pub_sp pd_sp vdd_stb vss tx_predrv
xdsp   pub_sp pd_sp pad_sp vdd_stb vss tx_drv

* strobe N, high while clk6 is low
xmsn   vss vdd_stb ckn ckbn ssn vdd_stb vss ser_mux2
xpsn   ssn park pub_sn pd_sn vdd_stb vss tx_predrv
xdsn   pub_sn pd_sn pad_sn vdd_stb vss tx_drv

* clock inverters, equal to those of the last data mux
Npspa  ckp    clk6b vdd_stb vdd_stb pmos_slvt nfin=4
Nnspa  ckp    clk6b vss     vss     nmos_slvt nfin=3
Npspb  ckbp   clk6  vdd_stb vdd_stb pmos_slvt nfin=4
Nnspb  ckbp   clk6  vss     vss     nmos_slvt nfin=3
Npsna  ckn    clk6b vdd_stb vdd_stb pmos_slvt nfin=4
Nnsna  ckn    clk6b vss     vss     nmos_slvt nfin=3
Npsnb  ckbn   clk6  vdd_stb vdd_stb pmos_slvt nfin=4
Nnsnb  ckbn   clk6  vss     vss     nmos_slvt nfin=3

* wire load
Cwspa  ckp    vss '0.15f*cap_scale'
Cwspb  ckbp   vss '0.15f*cap_scale'
Cwsna  ckn    vss '0.15f*cap_scale'
Cwsnb  ckbn   vss '0.15f*cap_scale'
.ends
