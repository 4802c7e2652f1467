* ----------------------------------------------------------------------------
* phase_det.sp : 2X converse-oversampling phase detector
* ----------------------------------------------------------------------------
* With data toggling every UI both flops toggle every UI, and between their
* updates the new A against the old B reads the inverse decision. A is therefore
* retimed one reference cell after the B clock, and B is delayed by a matching
* cell, so that both sides of the XOR change together, and the XOR is
* registered by the B clock delayed past their settling. The flag is set from
* the same late edge.
.subckt phase_det pad vref strobe clr dec flag vdd vss

* data edges
Xrx pad vref edge vdd vss dq_edge_rx

* early and half-UI samples
* The chain is short of half a UI so that both windows, the chain and UI less
* the chain, exceed the data-crossing spread (at most about 23 ps at the slow
* corners) from ss_cold to ss_hot with doubled wire loads, where the chain
* nearly doubles. Two reference cells track the Vernier lines, and the
* inverter inverts the B clock, which the double-edge flops accept.
Xa strobe edge  qa vdd vss det_flop
Xh1 edge h1   vdd vss vernier_ref
Xh2 h1   h2   vdd vss vernier_ref

* 4 and 3 fins: a sharp B clock into flops B, R and the late chain, so that
* the B sampling instant moves little with data polarity
Nnh3  clkb h2   vss vss nmos_lvt nfin=3
Nph3  clkb h2   vdd vdd pmos_lvt nfin=4
Xb strobe clkb qb vdd vss det_flop

* A retimed one reference cell after the B clock. Near its sampling instant
* flop A's clock-to-output grows past the half-UI chain at ss_hot with doubled
* loads, and a retime on the B clock itself caught qa in transition. The cell
* adds its delay to that race at every corner and load, as the flops scale.
Xrc clkb rclk vdd vss vernier_ref
Xr qa rclk qr vdd vss det_flop

* 1 p fin and 2 n fins: gate load that keeps the B clock's load as it was
* with flop R's clock input on it (4 and 4 fins, less the cell's 3 and 2), so
* the B sampling instant stays where the dead-zone record measured it
Ncbp vdd clkb vdd vdd pmos_lvt nfin=1
Ncbn vss clkb vss vss nmos_lvt nfin=2

* B delayed by the same cell and load as flop R's clock, so that qr and qbd
* change together
Xqd qb qbd vdd vss vernier_ref

* late edge, past the settling of both samples
* The XOR is steady from its settling after one B clock to its earliest
* change after the next, one UI later with data toggling every UI, and flop C
* samples 8 to 20 ps after this edge. Four reference cells and three
* inverters give flop C equal slack at ff_cold and at ss_hot with doubled
* loads, and a fifth cell follows the pair's one-cell delay. No chain can
* sit mid-window at both, since the window start scales with corner and its
* UI does not. Reference cells scale with corner and wire
* load as the flops do, where 1-fin stages grew 2.3 times with doubled loads
* at ss_hot.
Xl1 clkb l1   vdd vss vernier_ref
Xl2 l1   l2   vdd vss vernier_ref
Xl3 l2   l3   vdd vss vernier_ref
Xl4 l3   l4   vdd vss vernier_ref
Xl5 l4   l4d  vdd vss vernier_ref

* 2 fins: buffer to the clocks of flop C and the flag, whose double-edge
* flops take either polarity
Nnl5  l5   l4d  vss vss nmos_lvt nfin=2
Npl5  l5   l4d  vdd vdd pmos_lvt nfin=2
Nnl6  l6   l5   vss vss nmos_lvt nfin=2
Npl6  l6   l5   vdd vdd pmos_lvt nfin=2
Nnl7  late l6   vss vss nmos_lvt nfin=2
Npl7  late l6   vdd vdd pmos_lvt nfin=2

* pair differs, 2 fins throughout
Nna qan qr  vss vss nmos_lvt nfin=2
Npa qan qr  vdd vdd pmos_lvt nfin=2
Nnb qbn qbd vss vss nmos_lvt nfin=2
Npb qbn qbd vdd vdd pmos_lvt nfin=2
Nn1 up  qr  x1  vss nmos_lvt nfin=2
Nn2 x1  qbd vss vss nmos_lvt nfin=2
Nn3 up  qan x2  vss nmos_lvt nfin=2
Nn4 x2  qbn vss vss nmos_lvt nfin=2
Np1 xp  qr  vdd vdd pmos_lvt nfin=2
Np2 xp  qbd vdd vdd pmos_lvt nfin=2
Np3 up  qan xp  vdd pmos_lvt nfin=2
Np4 up  qbn xp  vdd pmos_lvt nfin=2

* decision and fresh-edge flag
Xc up   late dec  vdd vss det_flop
Xf late clr  flag vdd vss edge_flag

* wire load
Cw1   edge vss '0.15f*cap_scale*wire_scale'
Cw2   h1   vss '0.15f*cap_scale*wire_scale'
Cw3   h2   vss '0.15f*cap_scale*wire_scale'
Cw4   clkb vss '0.15f*cap_scale*wire_scale'
Cw5   l1   vss '0.15f*cap_scale*wire_scale'
Cw6   l2   vss '0.15f*cap_scale*wire_scale'
Cw7   l3   vss '0.15f*cap_scale*wire_scale'
Cw8   l4   vss '0.15f*cap_scale*wire_scale'
Cw9   l5   vss '0.15f*cap_scale*wire_scale'
Cw10  l6   vss '0.15f*cap_scale*wire_scale'
Cw11  late vss '0.15f*cap_scale*wire_scale'
Cw12  qa   vss '0.15f*cap_scale*wire_scale'
Cw13  qb   vss '0.15f*cap_scale*wire_scale'
Cw14  qr   vss '0.15f*cap_scale*wire_scale'
Cw15  qan  vss '0.15f*cap_scale*wire_scale'
Cw16  qbn  vss '0.15f*cap_scale*wire_scale'
Cw17  x1   vss '0.15f*cap_scale*wire_scale'
Cw18  x2   vss '0.15f*cap_scale*wire_scale'
Cw19  xp   vss '0.15f*cap_scale*wire_scale'
Cw20  up   vss '0.15f*cap_scale*wire_scale'
Cw21  rclk vss '0.15f*cap_scale*wire_scale'
Cw22  qbd  vss '0.15f*cap_scale*wire_scale'
Cw23  l4d  vss '0.15f*cap_scale*wire_scale'
.ends
