* ----------------------------------------------------------------------------
* rdac64.sp : graded control-voltage string with double-buffered tap trees
* ----------------------------------------------------------------------------
* Taps run from 0.391 to 0.985 of vdd. They are spaced wide near the bottom,
* where the switched load turns on slowly, and evenly above, so that the
* line's delay is close to linear in code at every corner.
*
* The codes step while the strobe runs, and a binary tree that switches
* several levels at once passes other taps on its way and shares the stale
* charge of its newly selected branch with the line's control node. Each
* line therefore has two trees on the string and a 2:1 transmission-gate
* mux at their outputs: the logic writes a new code into the idle tree, and
* one word clock later flips sel, so the driving tree's bits never move and
* a step is one edge of one bit. sel = 0 selects tree A, sel = 1 tree B.
*
* 2 kohm in all, an eighth of a single-tree string: writing the idle tree
* kicks every tap through its leaf gates, and the driving tree passes the
* kick to the line, which moves in proportion to the string's resistance
* (1.96 ps outside the band at 4 kohm, 1.0 at 2 kohm, code-step deck at tt).
* About 245 uW, under 3 fJ a bit of the byte.
.subckt rdac64 csa0 csa1 csa2 csa3 csa4 csa5 csb0 csb1 csb2 csb3 csb4 csb5 ssel
+ cra0 cra1 cra2 cra3 cra4 cra5 crb0 crb1 crb2 crb3 crb4 crb5 rsel vctl_s vctl_r vdd vss

* end resistor
rbot vss  t0   '782.4*res_scale'

* graded string
r1   t0   t1   '29.89*res_scale'
r2   t1   t2   '29.89*res_scale'
r3   t2   t3   '29.89*res_scale'
r4   t3   t4   '29.89*res_scale'
r5   t4   t5   '29.89*res_scale'
r6   t5   t6   '29.89*res_scale'
r7   t6   t7   '26.73*res_scale'
r8   t7   t8   '25.38*res_scale'
r9   t8   t9   '25.38*res_scale'
r10  t9   t10  '25.38*res_scale'
r11  t10  t11  '25.38*res_scale'
r12  t11  t12  '25.38*res_scale'
r13  t12  t13  '22.75*res_scale'
r14  t13  t14  '18.8*res_scale'
r15  t14  t15  '18.8*res_scale'
r16  t15  t16  '18.8*res_scale'
r17  t16  t17  '18.8*res_scale'
r18  t17  t18  '18.8*res_scale'
r19  t18  t19  '18.76*res_scale'
r20  t19  t20  '18.4*res_scale'
r21  t20  t21  '18.4*res_scale'
r22  t21  t22  '18.4*res_scale'
r23  t22  t23  '18.4*res_scale'
r24  t23  t24  '18.4*res_scale'
r25  t24  t25  '18.4*res_scale'
r26  t25  t26  '14.35*res_scale'
r27  t26  t27  '13.35*res_scale'
r28  t27  t28  '13.35*res_scale'
r29  t28  t29  '13.35*res_scale'
r30  t29  t30  '13.35*res_scale'
r31  t30  t31  '13.35*res_scale'
r32  t31  t32  '15.39*res_scale'
r33  t32  t33  '17.44*res_scale'
r34  t33  t34  '17.44*res_scale'
r35  t34  t35  '17.44*res_scale'
r36  t35  t36  '17.44*res_scale'
r37  t36  t37  '17.44*res_scale'
r38  t37  t38  '17.27*res_scale'
r39  t38  t39  '16.62*res_scale'
r40  t39  t40  '16.62*res_scale'
r41  t40  t41  '16.62*res_scale'
r42  t41  t42  '16.62*res_scale'
r43  t42  t43  '16.62*res_scale'
r44  t43  t44  '16.62*res_scale'
r45  t44  t45  '16.6*res_scale'
r46  t45  t46  '16.6*res_scale'
r47  t46  t47  '16.6*res_scale'
r48  t47  t48  '16.6*res_scale'
r49  t48  t49  '16.6*res_scale'
r50  t49  t50  '16.6*res_scale'
r51  t50  t51  '16.4*res_scale'
r52  t51  t52  '16.26*res_scale'
r53  t52  t53  '16.26*res_scale'
r54  t53  t54  '16.26*res_scale'
r55  t54  t55  '16.26*res_scale'
r56  t55  t56  '16.26*res_scale'
r57  t56  t57  '16.11*res_scale'
r58  t57  t58  '15.78*res_scale'
r59  t58  t59  '15.78*res_scale'
r60  t59  t60  '15.78*res_scale'
r61  t60  t61  '15.78*res_scale'
r62  t61  t62  '15.78*res_scale'
r63  t62  t63  '15.78*res_scale'
r64  t63  vdd  '30*res_scale'

* line S: trees A and B, and the mux onto vctl_s
xsa t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ csa0 csa1 csa2 csa3 csa4 csa5 outsa vdd vss rdac_tap
xsb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ csb0 csb1 csb2 csb3 csb4 csb5 outsb vdd vss rdac_tap
Nmsa  vctl_s sselb outsa vss nmos_slvt nfin=2 ; passes the low taps; 2 fins keep the gate charge small against vctl's load
Npsa  vctl_s ssel  outsa vdd pmos_lvt  nfin=4 ; passes the high taps, twice the nmos for the weaker hole mobility
Nmsb  vctl_s ssel  outsb vss nmos_slvt nfin=2 ; as Nmsa
Npsb  vctl_s sselb outsb vdd pmos_lvt  nfin=4 ; as Npsa
Npis  sselb ssel vdd vdd pmos_lvt nfin=2 ; local complement, so both halves of each gate switch together
Nnis  sselb ssel vss vss nmos_lvt nfin=2 ; as Npis
Cwsa  outsa vss '0.15f*cap_scale*wire_scale' ; wire from tree A to the mux
Cwsb  outsb vss '0.15f*cap_scale*wire_scale' ; wire from tree B to the mux
Cwss  sselb vss '0.15f*cap_scale*wire_scale' ; wire of the complement

* line R: trees A and B, and the mux onto vctl_r
xra t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ cra0 cra1 cra2 cra3 cra4 cra5 outra vdd vss rdac_tap
xrb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ crb0 crb1 crb2 crb3 crb4 crb5 outrb vdd vss rdac_tap
Nmra  vctl_r rselb outra vss nmos_slvt nfin=2 ; passes the low taps; 2 fins keep the gate charge small against vctl's load
Npra  vctl_r rsel  outra vdd pmos_lvt  nfin=4 ; passes the high taps, twice the nmos for the weaker hole mobility
Nmrb  vctl_r rsel  outrb vss nmos_slvt nfin=2 ; as Nmra
Nprb  vctl_r rselb outrb vdd pmos_lvt  nfin=4 ; as Npra
Npir  rselb rsel vdd vdd pmos_lvt nfin=2 ; local complement, so both halves of each gate switch together
Nnir  rselb rsel vss vss nmos_lvt nfin=2 ; as Npir
Cwra  outra vss '0.15f*cap_scale*wire_scale' ; wire from tree A to the mux
Cwrb  outrb vss '0.15f*cap_scale*wire_scale' ; wire from tree B to the mux
Cwrs  rselb vss '0.15f*cap_scale*wire_scale' ; wire of the complement
.ends
