* ----------------------------------------------------------------------------
* vref_dac.sp : slicer reference, 64 steps from 0.3 to 0.7 vdd
* ----------------------------------------------------------------------------
* Unit 100 ohm: 16 kohm from vdd to vss, 4 kohm at the middle tap.
*
* VREF steps only in training, but its bits are retimed as the strobe DAC's
* are (spice/rdac64.sp): two trees on the string and a 2:1 transmission-gate
* mux, the logic writing the idle tree a word clock before it flips sel, so
* the driving tree never passes other taps on a step. sel = 0 selects tree
* A. The string stays at 16 kohm: the kick of writing the idle tree lands
* only in training, whose search waits hundreds of words after each step.
.subckt vref_dac va0 va1 va2 va3 va4 va5 vb0 vb1 vb2 vb3 vb4 vb5 vsel vref vdd vss

* end resistors
rbot vss t0  '4800*res_scale'
rtop t64 vdd '4800*res_scale'

* uniform string
r0  t0  t1  '100*res_scale'
r1  t1  t2  '100*res_scale'
r2  t2  t3  '100*res_scale'
r3  t3  t4  '100*res_scale'
r4  t4  t5  '100*res_scale'
r5  t5  t6  '100*res_scale'
r6  t6  t7  '100*res_scale'
r7  t7  t8  '100*res_scale'
r8  t8  t9  '100*res_scale'
r9  t9  t10 '100*res_scale'
r10 t10 t11 '100*res_scale'
r11 t11 t12 '100*res_scale'
r12 t12 t13 '100*res_scale'
r13 t13 t14 '100*res_scale'
r14 t14 t15 '100*res_scale'
r15 t15 t16 '100*res_scale'
r16 t16 t17 '100*res_scale'
r17 t17 t18 '100*res_scale'
r18 t18 t19 '100*res_scale'
r19 t19 t20 '100*res_scale'
r20 t20 t21 '100*res_scale'
r21 t21 t22 '100*res_scale'
r22 t22 t23 '100*res_scale'
r23 t23 t24 '100*res_scale'
r24 t24 t25 '100*res_scale'
r25 t25 t26 '100*res_scale'
r26 t26 t27 '100*res_scale'
r27 t27 t28 '100*res_scale'
r28 t28 t29 '100*res_scale'
r29 t29 t30 '100*res_scale'
r30 t30 t31 '100*res_scale'
r31 t31 t32 '100*res_scale'
r32 t32 t33 '100*res_scale'
r33 t33 t34 '100*res_scale'
r34 t34 t35 '100*res_scale'
r35 t35 t36 '100*res_scale'
r36 t36 t37 '100*res_scale'
r37 t37 t38 '100*res_scale'
r38 t38 t39 '100*res_scale'
r39 t39 t40 '100*res_scale'
r40 t40 t41 '100*res_scale'
r41 t41 t42 '100*res_scale'
r42 t42 t43 '100*res_scale'
r43 t43 t44 '100*res_scale'
r44 t44 t45 '100*res_scale'
r45 t45 t46 '100*res_scale'
r46 t46 t47 '100*res_scale'
r47 t47 t48 '100*res_scale'
r48 t48 t49 '100*res_scale'
r49 t49 t50 '100*res_scale'
r50 t50 t51 '100*res_scale'
r51 t51 t52 '100*res_scale'
r52 t52 t53 '100*res_scale'
r53 t53 t54 '100*res_scale'
r54 t54 t55 '100*res_scale'
r55 t55 t56 '100*res_scale'
r56 t56 t57 '100*res_scale'
r57 t57 t58 '100*res_scale'
r58 t58 t59 '100*res_scale'
r59 t59 t60 '100*res_scale'
r60 t60 t61 '100*res_scale'
r61 t61 t62 '100*res_scale'
r62 t62 t63 '100*res_scale'
r63 t63 t64 '100*res_scale'

* trees A and B, and the mux onto vref
xta t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ va0 va1 va2 va3 va4 va5 outa vdd vss rdac_tap
xtb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vb0 vb1 vb2 vb3 vb4 vb5 outb vdd vss rdac_tap
Nma  vref vselb outa vss nmos_slvt nfin=2 ; passes the low taps; 2 fins as in rdac64
Npa  vref vsel  outa vdd pmos_lvt  nfin=4 ; passes the high taps, twice the nmos for the weaker hole mobility
Nmb  vref vsel  outb vss nmos_slvt nfin=2 ; as Nma
Npb  vref vselb outb vdd pmos_lvt  nfin=4 ; as Npa
Npi  vselb vsel vdd vdd pmos_lvt nfin=2 ; local complement, so both halves of each gate switch together
Nni  vselb vsel vss vss nmos_lvt nfin=2 ; as Npi
Cwa  outa vss '0.15f*cap_scale*wire_scale' ; wire from tree A to the mux
Cwb  outb vss '0.15f*cap_scale*wire_scale' ; wire from tree B to the mux
Cws  vselb vss '0.15f*cap_scale*wire_scale' ; wire of the complement
.ends
