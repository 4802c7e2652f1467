* ----------------------------------------------------------------------------
* rx_clkgen.sp : divide-by-2 and divide-by-4 demux clocks
* ----------------------------------------------------------------------------
* Both dividers reset together, and after rst falls div2 and div4 rise on
* the first rising edge of clk_e. Each true and complement pair is split from
* the divider's q alone, inverter against transmission gate as in clk_split,
* because the divider's own qb lags q by one gate.
.subckt rx_clkgen clk_e rst div2 div2b div4 div4b vdd vss

* dividers
Xd2   clk_e  rst  q2  q2b  vdd  vss  clk_div2
Xd4   q2     rst  q4  q4b  vdd  vss  clk_div2

* div2 split
Nnb2  b2     q2     vss  vss  nmos_lvt  nfin=6    ; keeps the split off the divider loop
Npb2  b2     q2     vdd  vdd  pmos_lvt  nfin=6    ; keeps the split off the divider loop
Nna2  a2     b2     vss  vss  nmos_lvt  nfin=6    ; same delay as the pass gate path
Npa2  a2     b2     vdd  vdd  pmos_lvt  nfin=6    ; same delay as the pass gate path
Nnt2  b2     vdd    t2   vss  nmos_lvt  nfin=6    ; pass gate delay equal to one inverter
Npt2  b2     vss    t2   vdd  pmos_lvt  nfin=6    ; pass gate delay equal to one inverter
Nnx2a t2     a2     vss  vss  nmos_lvt  nfin=2    ; weak, aligns the crossings
Npx2a t2     a2     vdd  vdd  pmos_lvt  nfin=2    ; weak, aligns the crossings
Nnx2b a2     t2     vss  vss  nmos_lvt  nfin=2    ; weak, aligns the crossings
Npx2b a2     t2     vdd  vdd  pmos_lvt  nfin=2    ; weak, aligns the crossings
Nnc2  div2   t2     vss  vss  nmos_lvt  nfin=20   ; 18 fF of demux clock pins
Npc2  div2   t2     vdd  vdd  pmos_lvt  nfin=20   ; 18 fF of demux clock pins
Nnd2  div2b  a2     vss  vss  nmos_lvt  nfin=20   ; 18 fF of demux clock pins
Npd2  div2b  a2     vdd  vdd  pmos_lvt  nfin=20   ; 18 fF of demux clock pins

* div4 split
Nnb4  b4     q4     vss  vss  nmos_lvt  nfin=10   ; keeps the split off the divider loop
Npb4  b4     q4     vdd  vdd  pmos_lvt  nfin=10   ; keeps the split off the divider loop
Nna4  a4     b4     vss  vss  nmos_lvt  nfin=10   ; same delay as the pass gate path
Npa4  a4     b4     vdd  vdd  pmos_lvt  nfin=10   ; same delay as the pass gate path
Nnt4  b4     vdd    t4   vss  nmos_lvt  nfin=10   ; pass gate delay equal to one inverter
Npt4  b4     vss    t4   vdd  pmos_lvt  nfin=10   ; pass gate delay equal to one inverter
Nnx4a t4     a4     vss  vss  nmos_lvt  nfin=3    ; weak, aligns the crossings
Npx4a t4     a4     vdd  vdd  pmos_lvt  nfin=3    ; weak, aligns the crossings
Nnx4b a4     t4     vss  vss  nmos_lvt  nfin=3    ; weak, aligns the crossings
Npx4b a4     t4     vdd  vdd  pmos_lvt  nfin=3    ; weak, aligns the crossings
Nnc4  div4   t4     vss  vss  nmos_lvt  nfin=36   ; 36 fF of demux clock pins
Npc4  div4   t4     vdd  vdd  pmos_lvt  nfin=36   ; 36 fF of demux clock pins
Nnd4  div4b  a4     vss  vss  nmos_lvt  nfin=36   ; 36 fF of demux clock pins
Npd4  div4b  a4     vdd  vdd  pmos_lvt  nfin=36   ; 36 fF of demux clock pins

* wire load
Cwb2  b2     vss  '0.15f*cap_scale'
Cwa2  a2     vss  '0.15f*cap_scale'
Cwt2  t2     vss  '0.15f*cap_scale'
Cwb4  b4     vss  '0.15f*cap_scale'
Cwa4  a4     vss  '0.15f*cap_scale'
Cwt4  t4     vss  '0.15f*cap_scale'
Cwd2  div2   vss  '0.15f*cap_scale'
Cwd2b div2b  vss  '0.15f*cap_scale'
Cwd4  div4   vss  '0.15f*cap_scale'
Cwd4b div4b  vss  '0.15f*cap_scale'
.ends
