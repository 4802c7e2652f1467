* reference string with a gap between t1 and t2
.subckt vref_broken vref vdd vss
rbot vss t0  '200*res_scale'
r0   t0  t1  '100*res_scale'
r2   t2  t3  '300*res_scale'
rtop t3  vdd '800*res_scale'
.ends
