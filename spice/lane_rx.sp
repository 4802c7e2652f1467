* ----------------------------------------------------------------------------
* lane_rx.sp : receiver of one DQ bit with the strobe path
* ----------------------------------------------------------------------------
.subckt lane_rx pad_dq pad_sp pad_sn en rst clr
+ csa0 csa1 csa2 csa3 csa4 csa5 csb0 csb1 csb2 csb3 csb4 csb5 ssel
+ cra0 cra1 cra2 cra3 cra4 cra5 crb0 crb1 crb2 crb3 crb4 crb5 rsel trim1 trim0
+ va0 va1 va2 va3 va4 va5 vb0 vb1 vb2 vb3 vb4 vb5 vsel q0 q1 q2 q3 q4 q5 q6 q7 dec flag
+ vdd_dq vdd_stb vss

* strobe path and VREF DAC, shared by the byte
xstrobe pad_sp pad_sn en rst csa0 csa1 csa2 csa3 csa4 csa5 csb0 csb1 csb2 csb3 csb4 csb5 ssel
+ cra0 cra1 cra2 cra3 cra4 cra5 crb0 crb1 crb2 crb3 crb4 crb5 rsel trim1 trim0
+ vref clk_e clk_o stb_r div2 div2b div4 div4b vdd_stb vss rx_strobe
xvref   va0 va1 va2 va3 va4 va5 vb0 vb1 vb2 vb3 vb4 vb5 vsel vref vdd_stb vss vref_dac

* VREF filter of this bit
xvf    vref vref_bit vref_edge vss vref_filter

* data slicers and demux
xslice pad_dq vref_bit clk_e clk_o div2 div2b div4 div4b q0 q1 q2 q3 q4 q5 q6 q7 vdd_dq vss rx_slice

* phase detector on this bit
xpd    pad_dq vref_edge stb_r clr dec flag vdd_dq vss phase_det
.ends
