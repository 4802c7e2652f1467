* strongarm with the fin count of its tail device missing
.subckt strongarm inp inn clk outp outn vdd vss
Nn1 tail clk vss vss nmos_lvt
Nn2 dp inp tail vss nmos_slvt nfin=24
Nn3 dn inn tail vss nmos_slvt nfin=24
Np1 outn outp vdd vdd pmos_slvt nfin=4
.ends
