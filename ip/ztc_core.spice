.subckt ztc_core vdd vss pb vn vp vc trim_on3 trim_on2 trim_on1 trim_on0 trim_off3 trim_off2 trim_off1 trim_off0

* nmos branch
XMLN1 vn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ four pb units, about 1.35 ua
XMLN2 vn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLN3 vn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLN4 vn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN vn vn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ w/l 0.05 puts vn near 1.04 v, well above its flat point, rising 0.8 mv/k

* pmos base leg
XMLP1 vp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ ten units keep the first trim step under 20 ppm/c
XMLP2 vp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLP3 vp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLP4 vp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLP5 vp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLP6 vp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLP7 vp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLP8 vp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLP9 vp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLP10 vp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP vss vss vp vp sky130_fd_pr__pfet_01v8 w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18   $ own well on vp; wide, so vp stays near 1.41 v at code 15 and sf_cold

* trim legs, whole units
XMT0_1 vp gate0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ same device as every leg; 7 to 15 ppm/c a code
XMT1_1 vp gate1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT1_2 vp gate1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT2_1 vp gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT2_2 vp gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT2_3 vp gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT2_4 vp gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT3_1 vp gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT3_2 vp gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT3_3 vp gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT3_4 vp gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT3_5 vp gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT3_6 vp gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT3_7 vp gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT3_8 vp gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* trim gate switches
XMSN0 gate0 trim_on0 pb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ wide, charges eight unit gates within 2 us at ss_cold where the pfet cannot pass pb
XMSP0 gate0 trim_off0 pb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ standard vth, an lvt pass device leaks 25 na into pb at ff_hot
XMSU0 gate0 trim_on0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ parks an unused leg at vdd
XMSN1 gate1 trim_on1 pb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP1 gate1 trim_off1 pb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSU1 gate1 trim_on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN2 gate2 trim_on2 pb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP2 gate2 trim_off2 pb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSU2 gate2 trim_on2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN3 gate3 trim_on3 pb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP3 gate3 trim_off3 pb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSU3 gate3 trim_on3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* divider of 100 kohm unit segments
XRN_1 vn rn_1 vss sky130_fd_pr__res_high_po w=0.35 l=100   $ 51 units, weight 0.227 on vn
XRN_2 rn_1 rn_2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_3 rn_2 rn_3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_4 rn_3 rn_4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_5 rn_4 rn_5 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_6 rn_5 rn_6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_7 rn_6 rn_7 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_8 rn_7 rn_8 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_9 rn_8 rn_9 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_10 rn_9 rn_10 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_11 rn_10 rn_11 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_12 rn_11 rn_12 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_13 rn_12 rn_13 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_14 rn_13 rn_14 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_15 rn_14 rn_15 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_16 rn_15 rn_16 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_17 rn_16 rn_17 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_18 rn_17 rn_18 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_19 rn_18 rn_19 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_20 rn_19 rn_20 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_21 rn_20 rn_21 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_22 rn_21 rn_22 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_23 rn_22 rn_23 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_24 rn_23 rn_24 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_25 rn_24 rn_25 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_26 rn_25 rn_26 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_27 rn_26 rn_27 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_28 rn_27 rn_28 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_29 rn_28 rn_29 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_30 rn_29 rn_30 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_31 rn_30 rn_31 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_32 rn_31 rn_32 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_33 rn_32 rn_33 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_34 rn_33 rn_34 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_35 rn_34 rn_35 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_36 rn_35 rn_36 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_37 rn_36 rn_37 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_38 rn_37 rn_38 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_39 rn_38 rn_39 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_40 rn_39 rn_40 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_41 rn_40 rn_41 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_42 rn_41 rn_42 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_43 rn_42 rn_43 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_44 rn_43 rn_44 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_45 rn_44 rn_45 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_46 rn_45 rn_46 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_47 rn_46 rn_47 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_48 rn_47 rn_48 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_49 rn_48 rn_49 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_50 rn_49 rn_50 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRN_51 rn_50 vc vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_1 vp rp_1 vss sky130_fd_pr__res_high_po w=0.35 l=100   $ 47 units, weight 0.246 on vp, 0.15 ua drawn
XRP_2 rp_1 rp_2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_3 rp_2 rp_3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_4 rp_3 rp_4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_5 rp_4 rp_5 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_6 rp_5 rp_6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_7 rp_6 rp_7 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_8 rp_7 rp_8 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_9 rp_8 rp_9 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_10 rp_9 rp_10 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_11 rp_10 rp_11 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_12 rp_11 rp_12 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_13 rp_12 rp_13 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_14 rp_13 rp_14 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_15 rp_14 rp_15 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_16 rp_15 rp_16 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_17 rp_16 rp_17 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_18 rp_17 rp_18 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_19 rp_18 rp_19 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_20 rp_19 rp_20 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_21 rp_20 rp_21 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_22 rp_21 rp_22 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_23 rp_22 rp_23 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_24 rp_23 rp_24 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_25 rp_24 rp_25 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_26 rp_25 rp_26 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_27 rp_26 rp_27 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_28 rp_27 rp_28 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_29 rp_28 rp_29 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_30 rp_29 rp_30 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_31 rp_30 rp_31 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_32 rp_31 rp_32 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_33 rp_32 rp_33 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_34 rp_33 rp_34 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_35 rp_34 rp_35 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_36 rp_35 rp_36 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_37 rp_36 rp_37 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_38 rp_37 rp_38 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_39 rp_38 rp_39 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_40 rp_39 rp_40 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_41 rp_40 rp_41 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_42 rp_41 rp_42 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_43 rp_42 rp_43 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_44 rp_43 rp_44 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_45 rp_44 rp_45 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_46 rp_45 rp_46 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_47 rp_46 vc vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG_1 vc rg_1 vss sky130_fd_pr__res_high_po w=0.35 l=100   $ 22 units to ground
XRG_2 rg_1 rg_2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG_3 rg_2 rg_3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG_4 rg_3 rg_4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG_5 rg_4 rg_5 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG_6 rg_5 rg_6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG_7 rg_6 rg_7 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG_8 rg_7 rg_8 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG_9 rg_8 rg_9 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG_10 rg_9 rg_10 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG_11 rg_10 rg_11 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG_12 rg_11 rg_12 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG_13 rg_12 rg_13 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG_14 rg_13 rg_14 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG_15 rg_14 rg_15 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG_16 rg_15 rg_16 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG_17 rg_16 rg_17 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG_18 rg_17 rg_18 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG_19 rg_18 rg_19 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG_20 rg_19 rg_20 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG_21 rg_20 rg_21 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG_22 rg_21 vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* vc filter
XCF1 vc vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28   $ 4.8 pf holds vc against the buffer's common node above 100 khz
XCF2 vc vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCF3 vc vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28

.ends ztc_core
