* ----------------------------------------------------------------------------
* rdac64.sp : graded control-voltage string with two tap trees
* ----------------------------------------------------------------------------
* Taps run from 0.391 to 0.985 of vdd. They are spaced wide near the bottom,
* where the switched load turns on slowly, and evenly above, so that the
* line's delay is close to linear in code at every corner. 16 kohm in all.
.subckt rdac64 cs0 cs1 cs2 cs3 cs4 cs5 cr0 cr1 cr2 cr3 cr4 cr5 vctl_s vctl_r vdd vss

* end resistor
rbot vss t0   '6259.2*res_scale'

* graded string
r1   t0   t1   '239.1*res_scale'
r2   t1   t2   '239.1*res_scale'
r3   t2   t3   '239.1*res_scale'
r4   t3   t4   '239.1*res_scale'
r5   t4   t5   '239.1*res_scale'
r6   t5   t6   '239.1*res_scale'
r7   t6   t7   '213.8*res_scale'
r8   t7   t8   '203.0*res_scale'
r9   t8   t9   '203.0*res_scale'
r10  t9   t10  '203.0*res_scale'
r11  t10  t11  '203.0*res_scale'
r12  t11  t12  '203.0*res_scale'
r13  t12  t13  '182.0*res_scale'
r14  t13  t14  '150.4*res_scale'
r15  t14  t15  '150.4*res_scale'
r16  t15  t16  '150.4*res_scale'
r17  t16  t17  '150.4*res_scale'
r18  t17  t18  '150.4*res_scale'
r19  t18  t19  '150.1*res_scale'
r20  t19  t20  '147.2*res_scale'
r21  t20  t21  '147.2*res_scale'
r22  t21  t22  '147.2*res_scale'
r23  t22  t23  '147.2*res_scale'
r24  t23  t24  '147.2*res_scale'
r25  t24  t25  '147.2*res_scale'
r26  t25  t26  '114.8*res_scale'
r27  t26  t27  '106.8*res_scale'
r28  t27  t28  '106.8*res_scale'
r29  t28  t29  '106.8*res_scale'
r30  t29  t30  '106.8*res_scale'
r31  t30  t31  '106.8*res_scale'
r32  t31  t32  '123.1*res_scale'
r33  t32  t33  '139.5*res_scale'
r34  t33  t34  '139.5*res_scale'
r35  t34  t35  '139.5*res_scale'
r36  t35  t36  '139.5*res_scale'
r37  t36  t37  '139.5*res_scale'
r38  t37  t38  '138.2*res_scale'
r39  t38  t39  '133.0*res_scale'
r40  t39  t40  '133.0*res_scale'
r41  t40  t41  '133.0*res_scale'
r42  t41  t42  '133.0*res_scale'
r43  t42  t43  '133.0*res_scale'
r44  t43  t44  '133.0*res_scale'
r45  t44  t45  '132.8*res_scale'
r46  t45  t46  '132.8*res_scale'
r47  t46  t47  '132.8*res_scale'
r48  t47  t48  '132.8*res_scale'
r49  t48  t49  '132.8*res_scale'
r50  t49  t50  '132.8*res_scale'
r51  t50  t51  '131.2*res_scale'
r52  t51  t52  '130.1*res_scale'
r53  t52  t53  '130.1*res_scale'
r54  t53  t54  '130.1*res_scale'
r55  t54  t55  '130.1*res_scale'
r56  t55  t56  '130.1*res_scale'
r57  t56  t57  '128.9*res_scale'
r58  t57  t58  '126.2*res_scale'
r59  t58  t59  '126.2*res_scale'
r60  t59  t60  '126.2*res_scale'
r61  t60  t61  '126.2*res_scale'
r62  t61  t62  '126.2*res_scale'
r63  t62  t63  '126.2*res_scale'
r64  t63  vdd  '240.0*res_scale'

* line S and line R taps
xs t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ cs0 cs1 cs2 cs3 cs4 cs5 vctl_s vdd vss rdac_tap
xr t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ cr0 cr1 cr2 cr3 cr4 cr5 vctl_r vdd vss rdac_tap
.ends
