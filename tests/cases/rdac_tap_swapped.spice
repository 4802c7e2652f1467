* ----------------------------------------------------------------------------
* rdac_tap_swapped.spice : tap tree with one leaf gate on the wrong bit
* ----------------------------------------------------------------------------
.subckt rdac_tap tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
+ tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41
+ tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ code0 code1 code2 code3 code4 code5 out vdd vss
*.PININFO tap0:I tap1:I tap2:I tap3:I tap4:I tap5:I tap6:I tap7:I tap8:I tap9:I tap10:I tap11:I tap12:I tap13:I tap14:I tap15:I
*+ tap16:I tap17:I tap18:I tap19:I tap20:I tap21:I tap22:I tap23:I tap24:I tap25:I tap26:I tap27:I tap28:I tap29:I tap30:I tap31:I tap32:I
*+ tap33:I tap34:I tap35:I tap36:I tap37:I tap38:I tap39:I tap40:I tap41:I tap42:I tap43:I tap44:I tap45:I tap46:I tap47:I tap48:I tap49:I
*+ tap50:I tap51:I tap52:I tap53:I tap54:I tap55:I tap56:I tap57:I tap58:I tap59:I tap60:I tap61:I tap62:I tap63:I code0:I code1:I code2:I
*+ code3:I code4:I code5:I out:O vdd:B vss:B
Npi0 codeb0 code0 vdd vdd pmos_lvt nfin=1
Nni0 codeb0 code0 vss vss nmos_lvt nfin=1
Cwb0 codeb0 vss '0.15f*cap_scale' m=1
Npi1 codeb1 code1 vdd vdd pmos_lvt nfin=1
Nni1 codeb1 code1 vss vss nmos_lvt nfin=1
Cwb1 codeb1 vss '0.15f*cap_scale' m=1
Npi2 codeb2 code2 vdd vdd pmos_lvt nfin=1
Nni2 codeb2 code2 vss vss nmos_lvt nfin=1
Cwb2 codeb2 vss '0.15f*cap_scale' m=1
Npi3 codeb3 code3 vdd vdd pmos_lvt nfin=1
Nni3 codeb3 code3 vss vss nmos_lvt nfin=1
Cwb3 codeb3 vss '0.15f*cap_scale' m=1
Npi4 codeb4 code4 vdd vdd pmos_lvt nfin=1
Nni4 codeb4 code4 vss vss nmos_lvt nfin=1
Cwb4 codeb4 vss '0.15f*cap_scale' m=1
Npi5 codeb5 code5 vdd vdd pmos_lvt nfin=1
Nni5 codeb5 code5 vss vss nmos_lvt nfin=1
Cwb5 codeb5 vss '0.15f*cap_scale' m=1
Nna1_0 n1_0 codeb0 tap0 vss nmos_slvt nfin=2
Cw0 n1_0 vss '0.15f*cap_scale' m=1
Nnb1_0 n1_0 code0 tap1 vss nmos_slvt nfin=2
Nna1_1 n1_1 codeb0 tap2 vss nmos_slvt nfin=2
Cw1 n1_1 vss '0.15f*cap_scale' m=1
Nnb1_1 n1_1 code0 tap3 vss nmos_slvt nfin=2
Nna1_2 n1_2 codeb0 tap4 vss nmos_slvt nfin=2
Cw2 n1_2 vss '0.15f*cap_scale' m=1
Nnb1_2 n1_2 code0 tap5 vss nmos_slvt nfin=2
Nna1_3 n1_3 codeb0 tap6 vss nmos_slvt nfin=2
Cw3 n1_3 vss '0.15f*cap_scale' m=1
Nnb1_3 n1_3 code0 tap7 vss nmos_slvt nfin=2
Npa1_4 n1_4 code0 tap8 vdd pmos_slvt nfin=4
Cw4 n1_4 vss '0.15f*cap_scale' m=1
Npb1_4 n1_4 codeb0 tap9 vdd pmos_slvt nfin=4
Npa1_5 n1_5 code0 tap10 vdd pmos_slvt nfin=4
Cw5 n1_5 vss '0.15f*cap_scale' m=1
Npb1_5 n1_5 code0 tap11 vdd pmos_slvt nfin=4
Npa1_6 n1_6 code0 tap12 vdd pmos_slvt nfin=4
Cw6 n1_6 vss '0.15f*cap_scale' m=1
Npb1_6 n1_6 codeb0 tap13 vdd pmos_slvt nfin=4
Npa1_7 n1_7 code0 tap14 vdd pmos_slvt nfin=4
Cw7 n1_7 vss '0.15f*cap_scale' m=1
Npb1_7 n1_7 codeb0 tap15 vdd pmos_slvt nfin=4
Npa1_8 n1_8 code0 tap16 vdd pmos_slvt nfin=4
Cw8 n1_8 vss '0.15f*cap_scale' m=1
Npb1_8 n1_8 codeb0 tap17 vdd pmos_slvt nfin=4
Npa1_9 n1_9 code0 tap18 vdd pmos_slvt nfin=4
Cw9 n1_9 vss '0.15f*cap_scale' m=1
Npb1_9 n1_9 codeb0 tap19 vdd pmos_slvt nfin=4
Npa1_10 n1_10 code0 tap20 vdd pmos_slvt nfin=4
Cw10 n1_10 vss '0.15f*cap_scale' m=1
Npb1_10 n1_10 codeb0 tap21 vdd pmos_slvt nfin=4
Npa1_11 n1_11 code0 tap22 vdd pmos_slvt nfin=4
Cw11 n1_11 vss '0.15f*cap_scale' m=1
Npb1_11 n1_11 codeb0 tap23 vdd pmos_slvt nfin=4
Npa1_12 n1_12 code0 tap24 vdd pmos_slvt nfin=4
Cw12 n1_12 vss '0.15f*cap_scale' m=1
Npb1_12 n1_12 codeb0 tap25 vdd pmos_slvt nfin=4
Npa1_13 n1_13 code0 tap26 vdd pmos_slvt nfin=4
Cw13 n1_13 vss '0.15f*cap_scale' m=1
Npb1_13 n1_13 codeb0 tap27 vdd pmos_slvt nfin=4
Npa1_14 n1_14 code0 tap28 vdd pmos_slvt nfin=4
Cw14 n1_14 vss '0.15f*cap_scale' m=1
Npb1_14 n1_14 codeb0 tap29 vdd pmos_slvt nfin=4
Npa1_15 n1_15 code0 tap30 vdd pmos_slvt nfin=4
Cw15 n1_15 vss '0.15f*cap_scale' m=1
Npb1_15 n1_15 codeb0 tap31 vdd pmos_slvt nfin=4
Npa1_16 n1_16 code0 tap32 vdd pmos_lvt nfin=4
Cw16 n1_16 vss '0.15f*cap_scale' m=1
Npb1_16 n1_16 codeb0 tap33 vdd pmos_lvt nfin=4
Npa1_17 n1_17 code0 tap34 vdd pmos_lvt nfin=4
Cw17 n1_17 vss '0.15f*cap_scale' m=1
Npb1_17 n1_17 codeb0 tap35 vdd pmos_lvt nfin=4
Npa1_18 n1_18 code0 tap36 vdd pmos_lvt nfin=4
Cw18 n1_18 vss '0.15f*cap_scale' m=1
Npb1_18 n1_18 codeb0 tap37 vdd pmos_lvt nfin=4
Npa1_19 n1_19 code0 tap38 vdd pmos_lvt nfin=4
Cw19 n1_19 vss '0.15f*cap_scale' m=1
Npb1_19 n1_19 codeb0 tap39 vdd pmos_lvt nfin=4
Npa1_20 n1_20 code0 tap40 vdd pmos_lvt nfin=4
Cw20 n1_20 vss '0.15f*cap_scale' m=1
Npb1_20 n1_20 codeb0 tap41 vdd pmos_lvt nfin=4
Npa1_21 n1_21 code0 tap42 vdd pmos_lvt nfin=4
Cw21 n1_21 vss '0.15f*cap_scale' m=1
Npb1_21 n1_21 codeb0 tap43 vdd pmos_lvt nfin=4
Npa1_22 n1_22 code0 tap44 vdd pmos_lvt nfin=4
Cw22 n1_22 vss '0.15f*cap_scale' m=1
Npb1_22 n1_22 codeb0 tap45 vdd pmos_lvt nfin=4
Npa1_23 n1_23 code0 tap46 vdd pmos_lvt nfin=4
Cw23 n1_23 vss '0.15f*cap_scale' m=1
Npb1_23 n1_23 codeb0 tap47 vdd pmos_lvt nfin=4
Npa1_24 n1_24 code0 tap48 vdd pmos_lvt nfin=4
Cw24 n1_24 vss '0.15f*cap_scale' m=1
Npb1_24 n1_24 codeb0 tap49 vdd pmos_lvt nfin=4
Npa1_25 n1_25 code0 tap50 vdd pmos_lvt nfin=4
Cw25 n1_25 vss '0.15f*cap_scale' m=1
Npb1_25 n1_25 codeb0 tap51 vdd pmos_lvt nfin=4
Npa1_26 n1_26 code0 tap52 vdd pmos_lvt nfin=4
Cw26 n1_26 vss '0.15f*cap_scale' m=1
Npb1_26 n1_26 codeb0 tap53 vdd pmos_lvt nfin=4
Npa1_27 n1_27 code0 tap54 vdd pmos_lvt nfin=4
Cw27 n1_27 vss '0.15f*cap_scale' m=1
Npb1_27 n1_27 codeb0 tap55 vdd pmos_lvt nfin=4
Npa1_28 n1_28 code0 tap56 vdd pmos_lvt nfin=4
Cw28 n1_28 vss '0.15f*cap_scale' m=1
Npb1_28 n1_28 codeb0 tap57 vdd pmos_lvt nfin=4
Npa1_29 n1_29 code0 tap58 vdd pmos_lvt nfin=4
Cw29 n1_29 vss '0.15f*cap_scale' m=1
Npb1_29 n1_29 codeb0 tap59 vdd pmos_lvt nfin=4
Npa1_30 n1_30 code0 tap60 vdd pmos_lvt nfin=4
Cw30 n1_30 vss '0.15f*cap_scale' m=1
Npb1_30 n1_30 codeb0 tap61 vdd pmos_lvt nfin=4
Npa1_31 n1_31 code0 tap62 vdd pmos_lvt nfin=4
Cw31 n1_31 vss '0.15f*cap_scale' m=1
Npb1_31 n1_31 codeb0 tap63 vdd pmos_lvt nfin=4
Nna2_0 n2_0 codeb1 n1_0 vss nmos_slvt nfin=2
Cw32 n2_0 vss '0.15f*cap_scale' m=1
Nnb2_0 n2_0 code1 n1_1 vss nmos_slvt nfin=2
Nna2_1 n2_1 codeb1 n1_2 vss nmos_slvt nfin=2
Cw33 n2_1 vss '0.15f*cap_scale' m=1
Nnb2_1 n2_1 code1 n1_3 vss nmos_slvt nfin=2
Npa2_2 n2_2 code1 n1_4 vdd pmos_slvt nfin=4
Cw34 n2_2 vss '0.15f*cap_scale' m=1
Npb2_2 n2_2 codeb1 n1_5 vdd pmos_slvt nfin=4
Npa2_3 n2_3 code1 n1_6 vdd pmos_slvt nfin=4
Cw35 n2_3 vss '0.15f*cap_scale' m=1
Npb2_3 n2_3 codeb1 n1_7 vdd pmos_slvt nfin=4
Npa2_4 n2_4 code1 n1_8 vdd pmos_slvt nfin=4
Cw36 n2_4 vss '0.15f*cap_scale' m=1
Npb2_4 n2_4 codeb1 n1_9 vdd pmos_slvt nfin=4
Npa2_5 n2_5 code1 n1_10 vdd pmos_slvt nfin=4
Cw37 n2_5 vss '0.15f*cap_scale' m=1
Npb2_5 n2_5 codeb1 n1_11 vdd pmos_slvt nfin=4
Npa2_6 n2_6 code1 n1_12 vdd pmos_slvt nfin=4
Cw38 n2_6 vss '0.15f*cap_scale' m=1
Npb2_6 n2_6 codeb1 n1_13 vdd pmos_slvt nfin=4
Npa2_7 n2_7 code1 n1_14 vdd pmos_slvt nfin=4
Cw39 n2_7 vss '0.15f*cap_scale' m=1
Npb2_7 n2_7 codeb1 n1_15 vdd pmos_slvt nfin=4
Npa2_8 n2_8 code1 n1_16 vdd pmos_lvt nfin=4
Cw40 n2_8 vss '0.15f*cap_scale' m=1
Npb2_8 n2_8 codeb1 n1_17 vdd pmos_lvt nfin=4
Npa2_9 n2_9 code1 n1_18 vdd pmos_lvt nfin=4
Cw41 n2_9 vss '0.15f*cap_scale' m=1
Npb2_9 n2_9 codeb1 n1_19 vdd pmos_lvt nfin=4
Npa2_10 n2_10 code1 n1_20 vdd pmos_lvt nfin=4
Cw42 n2_10 vss '0.15f*cap_scale' m=1
Npb2_10 n2_10 codeb1 n1_21 vdd pmos_lvt nfin=4
Npa2_11 n2_11 code1 n1_22 vdd pmos_lvt nfin=4
Cw43 n2_11 vss '0.15f*cap_scale' m=1
Npb2_11 n2_11 codeb1 n1_23 vdd pmos_lvt nfin=4
Npa2_12 n2_12 code1 n1_24 vdd pmos_lvt nfin=4
Cw44 n2_12 vss '0.15f*cap_scale' m=1
Npb2_12 n2_12 codeb1 n1_25 vdd pmos_lvt nfin=4
Npa2_13 n2_13 code1 n1_26 vdd pmos_lvt nfin=4
Cw45 n2_13 vss '0.15f*cap_scale' m=1
Npb2_13 n2_13 codeb1 n1_27 vdd pmos_lvt nfin=4
Npa2_14 n2_14 code1 n1_28 vdd pmos_lvt nfin=4
Cw46 n2_14 vss '0.15f*cap_scale' m=1
Npb2_14 n2_14 codeb1 n1_29 vdd pmos_lvt nfin=4
Npa2_15 n2_15 code1 n1_30 vdd pmos_lvt nfin=4
Cw47 n2_15 vss '0.15f*cap_scale' m=1
Npb2_15 n2_15 codeb1 n1_31 vdd pmos_lvt nfin=4
Nna3_0 n3_0 codeb2 n2_0 vss nmos_slvt nfin=2
Cw48 n3_0 vss '0.15f*cap_scale' m=1
Nnb3_0 n3_0 code2 n2_1 vss nmos_slvt nfin=2
Npa3_1 n3_1 code2 n2_2 vdd pmos_slvt nfin=4
Cw49 n3_1 vss '0.15f*cap_scale' m=1
Npb3_1 n3_1 codeb2 n2_3 vdd pmos_slvt nfin=4
Npa3_2 n3_2 code2 n2_4 vdd pmos_slvt nfin=4
Cw50 n3_2 vss '0.15f*cap_scale' m=1
Npb3_2 n3_2 codeb2 n2_5 vdd pmos_slvt nfin=4
Npa3_3 n3_3 code2 n2_6 vdd pmos_slvt nfin=4
Cw51 n3_3 vss '0.15f*cap_scale' m=1
Npb3_3 n3_3 codeb2 n2_7 vdd pmos_slvt nfin=4
Npa3_4 n3_4 code2 n2_8 vdd pmos_lvt nfin=4
Cw52 n3_4 vss '0.15f*cap_scale' m=1
Npb3_4 n3_4 codeb2 n2_9 vdd pmos_lvt nfin=4
Npa3_5 n3_5 code2 n2_10 vdd pmos_lvt nfin=4
Cw53 n3_5 vss '0.15f*cap_scale' m=1
Npb3_5 n3_5 codeb2 n2_11 vdd pmos_lvt nfin=4
Npa3_6 n3_6 code2 n2_12 vdd pmos_lvt nfin=4
Cw54 n3_6 vss '0.15f*cap_scale' m=1
Npb3_6 n3_6 codeb2 n2_13 vdd pmos_lvt nfin=4
Npa3_7 n3_7 code2 n2_14 vdd pmos_lvt nfin=4
Cw55 n3_7 vss '0.15f*cap_scale' m=1
Npb3_7 n3_7 codeb2 n2_15 vdd pmos_lvt nfin=4
Nna4_0 n4_0 codeb3 n3_0 vss nmos_slvt nfin=2
Cw56 n4_0 vss '0.15f*cap_scale' m=1
Npb4_0 n4_0 codeb3 n3_1 vdd pmos_slvt nfin=4
Npa4_1 n4_1 code3 n3_2 vdd pmos_slvt nfin=4
Cw57 n4_1 vss '0.15f*cap_scale' m=1
Npb4_1 n4_1 codeb3 n3_3 vdd pmos_slvt nfin=4
Npa4_2 n4_2 code3 n3_4 vdd pmos_lvt nfin=4
Cw58 n4_2 vss '0.15f*cap_scale' m=1
Npb4_2 n4_2 codeb3 n3_5 vdd pmos_lvt nfin=4
Npa4_3 n4_3 code3 n3_6 vdd pmos_lvt nfin=4
Cw59 n4_3 vss '0.15f*cap_scale' m=1
Npb4_3 n4_3 codeb3 n3_7 vdd pmos_lvt nfin=4
Nna5_0 n5_0 codeb4 n4_0 vss nmos_slvt nfin=2
Cw60 n5_0 vss '0.15f*cap_scale' m=1
Npa5_0 n5_0 code4 n4_0 vdd pmos_slvt nfin=4
Npb5_0 n5_0 codeb4 n4_1 vdd pmos_slvt nfin=4
Npa5_1 n5_1 code4 n4_2 vdd pmos_lvt nfin=4
Cw61 n5_1 vss '0.15f*cap_scale' m=1
Npb5_1 n5_1 codeb4 n4_3 vdd pmos_lvt nfin=4
Nna6_0 out codeb5 n5_0 vss nmos_slvt nfin=2
Cw62 out vss '0.15f*cap_scale' m=1
Npa6_0 out code5 n5_0 vdd pmos_lvt nfin=4
Npb6_0 out codeb5 n5_1 vdd pmos_lvt nfin=4
.ends
