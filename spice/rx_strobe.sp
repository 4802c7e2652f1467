* ----------------------------------------------------------------------------
* rx_strobe.sp : strobe receiver, Vernier lines with their DAC, splits
* ----------------------------------------------------------------------------
* The path serves nine bits. The clock pins of the eight slicer pairs not
* simulated are gate loads of the same fins: a slicer clock pin is its tail
* and precharge gates, which such a load presents to clk_split. The replica
* split carries the same load as the main one, so both track over PVT.
.subckt rx_strobe pad_sp pad_sn en rst
+ csa0 csa1 csa2 csa3 csa4 csa5 csb0 csb1 csb2 csb3 csb4 csb5 ssel
+ cra0 cra1 cra2 cra3 cra4 cra5 crb0 crb1 crb2 crb3 crb4 crb5 rsel trim1 trim0
+ vref clk_e clk_o stb_r div2 div2b div4 div4b vdd vss

* strobe receiver and control voltages; vref comes from the byte's VREF DAC
* and feeds only the replica's dummy slicer here
xstb   pad_sp pad_sn en stb vdd vss stb_rx
xdac   csa0 csa1 csa2 csa3 csa4 csa5 csb0 csb1 csb2 csb3 csb4 csb5 ssel
+ cra0 cra1 cra2 cra3 cra4 cra5 crb0 crb1 crb2 crb3 crb4 crb5 rsel vctl_s vctl_r vdd vss rdac64

* line S to the slicer clocks
xls    stb vctl_s trim1 trim0 line_s vdd vss vernier_line
xsplit line_s clk_e clk_o vdd vss clk_split

* line R to the replica split
xlr    stb vctl_r trim1 trim0 line_r vdd vss vernier_line
xrepl  line_r stb_r stb_rb vdd vss clk_split
xrdum  vss vref_rep stb_r rep_p rep_n vdd vss strongarm
Rrep   vref     vref_rep '10k*res_scale' ; keeps the dummy slicer's kick off the shared DAC node
Crep   vref_rep vss      '20f*cap_scale' ; holds the dummy's input near VREF between kicks

* slicer clock pins of the other eight bits
Ndeen  vss clk_e  vss vss nmos_lvt nfin=128 ; 8 slicer tails of 16 fins
Ndeep  vdd clk_e  vdd vdd pmos_lvt nfin=64  ; 8 slicers, four 2-fin precharge
Ndoen  vss clk_o  vss vss nmos_lvt nfin=128 ; 8 slicer tails
Ndoep  vdd clk_o  vdd vdd pmos_lvt nfin=64  ; 8 slicers' precharge
Nrepen vss stb_r  vss vss nmos_lvt nfin=128 ; as clk_e
Nrepep vdd stb_r  vdd vdd pmos_lvt nfin=64  ; as clk_e
Nreon  vss stb_rb vss vss nmos_lvt nfin=144 ; as clk_o with its real slicer
Nreop  vdd stb_rb vdd vdd pmos_lvt nfin=72  ; as clk_o with its real slicer
Cwde   clk_e  vss '8*0.15f*cap_scale*wire_scale'
Cwdo   clk_o  vss '8*0.15f*cap_scale*wire_scale'
Cwre   stb_r  vss '8*0.15f*cap_scale*wire_scale'
Cwrb   stb_rb vss '9*0.15f*cap_scale*wire_scale'

* demux clocks
xclkgen clk_e rst div2 div2b div4 div4b vdd vss rx_clkgen
.ends
