* reference string that turns back on itself and never reaches vdd
.subckt vref_loop vref vdd vss
rbot vss t0  '200*res_scale'
r0   t0  t1  '100*res_scale'
r1   t1  t0  '100*res_scale'
.ends
