* ----------------------------------------------------------------------------
* phase_det.sp : 2X converse-oversampling phase detector
* ----------------------------------------------------------------------------
* With data toggling every UI both flops toggle every UI, and between their
* updates the new A against the old B reads the inverse decision. A is therefore
* retimed on the B clock, so that both sides of the XOR change together, and the
* XOR is registered by the data edge delayed past their settling. The flag is
* set from the same late edge, about 8 ps after dec moves.
.subckt phase_det pad vref strobe clr dec flag vdd vss

* data edges
Xrx pad vref edge vdd vss dq_edge_rx

* early and half-UI samples, four cells of about 10 ps
Xa strobe edge  qa vdd vss det_flop
Xh1 edge h1   vdd vss vernier_ref
Xh2 h1   h2   vdd vss vernier_ref
Xh3 h2   h3   vdd vss vernier_ref
Xh4 h3   clkb vdd vss vernier_ref
Xb strobe clkb qb vdd vss det_flop

* A retimed on the B clock
Xr qa clkb qr vdd vss det_flop

* late edge, past the settling of both samples
* 1 fin rvt: slow stages of about 6 ps, and 2 fins last for flop C and the flag
Nnl1  l1   clkb vss vss nmos_rvt nfin=1
Npl1  l1   clkb vdd vdd pmos_rvt nfin=1
Nnl2  l2   l1   vss vss nmos_rvt nfin=1
Npl2  l2   l1   vdd vdd pmos_rvt nfin=1
Nnl3  l3   l2   vss vss nmos_rvt nfin=1
Npl3  l3   l2   vdd vdd pmos_rvt nfin=1
Nnl4  l4   l3   vss vss nmos_rvt nfin=1
Npl4  l4   l3   vdd vdd pmos_rvt nfin=1
Nnl5  l5   l4   vss vss nmos_rvt nfin=1
Npl5  l5   l4   vdd vdd pmos_rvt nfin=1
Nnl6  l6   l5   vss vss nmos_rvt nfin=1
Npl6  l6   l5   vdd vdd pmos_rvt nfin=1
Nnl7  l7   l6   vss vss nmos_rvt nfin=1
Npl7  l7   l6   vdd vdd pmos_rvt nfin=1
Nnl8  l8   l7   vss vss nmos_rvt nfin=1
Npl8  l8   l7   vdd vdd pmos_rvt nfin=1
Nnl9  l9   l8   vss vss nmos_rvt nfin=1
Npl9  l9   l8   vdd vdd pmos_rvt nfin=1
Nnl10 late l9   vss vss nmos_lvt nfin=2
Npl10 late l9   vdd vdd pmos_lvt nfin=2

* pair differs, 2 fins throughout
Nna qan qr  vss vss nmos_lvt nfin=2
Npa qan qr  vdd vdd pmos_lvt nfin=2
Nnb qbn qb  vss vss nmos_lvt nfin=2
Npb qbn qb  vdd vdd pmos_lvt nfin=2
Nn1 up  qr  x1  vss nmos_lvt nfin=2
Nn2 x1  qb  vss vss nmos_lvt nfin=2
Nn3 up  qan x2  vss nmos_lvt nfin=2
Nn4 x2  qbn vss vss nmos_lvt nfin=2
Np1 xp  qr  vdd vdd pmos_lvt nfin=2
Np2 xp  qb  vdd vdd pmos_lvt nfin=2
Np3 up  qan xp  vdd pmos_lvt nfin=2
Np4 up  qbn xp  vdd pmos_lvt nfin=2

* decision and fresh-edge flag
Xc up   late dec  vdd vss det_flop
Xf late clr  flag vdd vss edge_flag

* wire load
Cw1   edge vss '0.15f*cap_scale*wire_scale'
Cw2   h1   vss '0.15f*cap_scale*wire_scale'
Cw3   h2   vss '0.15f*cap_scale*wire_scale'
Cw4   h3   vss '0.15f*cap_scale*wire_scale'
Cw5   clkb vss '0.15f*cap_scale*wire_scale'
Cw6   l1   vss '0.15f*cap_scale*wire_scale'
Cw7   l2   vss '0.15f*cap_scale*wire_scale'
Cw8   l3   vss '0.15f*cap_scale*wire_scale'
Cw9   l4   vss '0.15f*cap_scale*wire_scale'
Cw10  l5   vss '0.15f*cap_scale*wire_scale'
Cw11  l6   vss '0.15f*cap_scale*wire_scale'
Cw12  l7   vss '0.15f*cap_scale*wire_scale'
Cw13  l8   vss '0.15f*cap_scale*wire_scale'
Cw14  l9   vss '0.15f*cap_scale*wire_scale'
Cw15  late vss '0.15f*cap_scale*wire_scale'
Cw16  qa   vss '0.15f*cap_scale*wire_scale'
Cw17  qb   vss '0.15f*cap_scale*wire_scale'
Cw18  qr   vss '0.15f*cap_scale*wire_scale'
Cw19  qan  vss '0.15f*cap_scale*wire_scale'
Cw20  qbn  vss '0.15f*cap_scale*wire_scale'
Cw21  x1   vss '0.15f*cap_scale*wire_scale'
Cw22  x2   vss '0.15f*cap_scale*wire_scale'
Cw23  xp   vss '0.15f*cap_scale*wire_scale'
Cw24  up   vss '0.15f*cap_scale*wire_scale'
.ends
