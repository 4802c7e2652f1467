* ----------------------------------------------------------------------------
* clk_split.sp : matched even and odd slicer clocks
* ----------------------------------------------------------------------------
* The odd path has three inverters. The even path has two, with an always-on
* transmission gate standing in for the middle inversion. A weak cross-coupled
* pair on the two nodes ahead of the drivers pulls their crossings together,
* which holds the skew where gate and inverter delays part over PVT.
.subckt clk_split in clk_e clk_o vdd vss

* odd path
Nno1  o1     in     vss  vss  nmos_lvt  nfin=4    ; light load on the line output
Npo1  o1     in     vdd  vdd  pmos_lvt  nfin=4    ; light load on the line output
Nno2  o2     o1     vss  vss  nmos_lvt  nfin=12   ; 12 against 11: odd rise equal to fall
Npo2  o2     o1     vdd  vdd  pmos_lvt  nfin=11   ; 12 against 11: odd rise equal to fall
Nno3  clk_o  o2     vss  vss  nmos_lvt  nfin=44   ; 12 ps edge into nine slicers at tt
Npo3  clk_o  o2     vdd  vdd  pmos_lvt  nfin=44   ; 12 ps edge into nine slicers at tt

* even path
Nne1  e1     in     vss  vss  nmos_lvt  nfin=11   ; drives the driver gate through the pass gate
Npe1  e1     in     vdd  vdd  pmos_lvt  nfin=13   ; 13 against 11: even rise equal to fall
Nnt   e1     vdd    t    vss  nmos_lvt  nfin=16   ; pass gate delay equal to one inverter
Npt   e1     vss    t    vdd  pmos_lvt  nfin=12   ; pass gate delay equal to one inverter
Nne3  clk_e  t      vss  vss  nmos_lvt  nfin=44   ; same as the clk_o driver
Npe3  clk_e  t      vdd  vdd  pmos_lvt  nfin=44   ; same as the clk_o driver

* crossing alignment
Nnx1  t      o2     vss  vss  nmos_lvt  nfin=3    ; weak, a quarter of the nodes' drive
Npx1  t      o2     vdd  vdd  pmos_lvt  nfin=3    ; weak, a quarter of the nodes' drive
Nnx2  o2     t      vss  vss  nmos_lvt  nfin=3    ; weak, a quarter of the nodes' drive
Npx2  o2     t      vdd  vdd  pmos_lvt  nfin=3    ; weak, a quarter of the nodes' drive

* wire load
Cwo1  o1     vss  '0.15f*cap_scale'
Cwo2  o2     vss  '0.15f*cap_scale'
Cwe1  e1     vss  '0.15f*cap_scale'
Cwt   t      vss  '0.15f*cap_scale'
Cwe   clk_e  vss  '0.15f*cap_scale'
Cwo   clk_o  vss  '0.15f*cap_scale'
.ends
