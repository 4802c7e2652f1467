* ----------------------------------------------------------------------------
* lane_rx.sp : receiver of one DQ bit with the strobe path
* ----------------------------------------------------------------------------
.subckt lane_rx pad_dq pad_sp pad_sn en rst clr
+ cs0 cs1 cs2 cs3 cs4 cs5 cr0 cr1 cr2 cr3 cr4 cr5 trim1 trim0
+ v0 v1 v2 v3 v4 v5 q0 q1 q2 q3 q4 q5 q6 q7 dec flag
+ vdd_dq vdd_stb vss

* strobe path and VREF DAC, shared by the byte
xstrobe pad_sp pad_sn en rst cs0 cs1 cs2 cs3 cs4 cs5 cr0 cr1 cr2 cr3 cr4 cr5 trim1 trim0
+ vref clk_e clk_o stb_r div2 div2b div4 div4b vdd_stb vss rx_strobe
xvref   v0 v1 v2 v3 v4 v5 vref vdd_stb vss vref_dac

* VREF filter of this bit
xvf    vref vref_bit vref_edge vss vref_filter

* data slicers and demux
xslice pad_dq vref_bit clk_e clk_o div2 div2b div4 div4b q0 q1 q2 q3 q4 q5 q6 q7 vdd_dq vss rx_slice

* phase detector on this bit
xpd    pad_dq vref_edge stb_r clr dec flag vdd_dq vss phase_det
.ends
