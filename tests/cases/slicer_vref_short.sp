* short reference string, tap t2 at 500 of 1600 ohm
.subckt vref_short vref vdd vss
rbot vss t0  '200*res_scale'
r0   t0  t1  '100*res_scale'
r1   t1  t2  '200*res_scale'
r2   t2  t3  '300*res_scale'
rtop t3  vdd '800*res_scale'
.ends
