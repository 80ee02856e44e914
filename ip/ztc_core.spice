.subckt ztc_core vdd vss pb vn vp vc trim_on3 trim_on2 trim_on1 trim_on0 trim_off3 trim_off2 trim_off1 trim_off0

* nmos branch
XMLN1 vn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ four pb units, about 1.6 ua
XMLN2 vn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLN3 vn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLN4 vn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN vn vn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ w/l 0.1 sets vn near 0.93 v, above its flat point, rising 0.5 mv/k

* pmos base leg
XMLP1 vp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ code 0 current, ten times the divider draw
XMLP2 vp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLP3 vp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLP4 vp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP vss vss vp vp sky130_fd_pr__pfet_01v8 w=0.9 l=1 ad=0.261 as=0.261 pd=2.38 ps=2.38   $ own well on vp; vp near 1.28 v at code 8 keeps the legs in saturation at sf_cold

* trim legs, half units
XMT0_1 vp gate0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 0.2 ua step, about 13 ppm/c a code
XMT1_1 vp gate1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT1_2 vp gate1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT2_1 vp gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT2_2 vp gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT2_3 vp gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT2_4 vp gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT3_1 vp gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT3_2 vp gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT3_3 vp gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT3_4 vp gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT3_5 vp gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT3_6 vp gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT3_7 vp gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT3_8 vp gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* trim gate switches
XMSN0 gate0 trim_on0 pb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long l keeps hot leakage off pb
XMSP0 gate0 trim_off0 pb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSU0 gate0 trim_on0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ parks an unused leg at vdd
XMSN1 gate1 trim_on1 pb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP1 gate1 trim_off1 pb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSU1 gate1 trim_on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN2 gate2 trim_on2 pb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP2 gate2 trim_off2 pb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSU2 gate2 trim_on2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN3 gate3 trim_on3 pb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP3 gate3 trim_off3 pb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSU3 gate3 trim_on3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* divider of 100 kohm unit segments
XRN_1 vn rn_1 vss sky130_fd_pr__res_high_po w=0.35 l=100   $ 34 units, weight 0.314 on vn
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
XRN_34 rn_33 vc vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_1 vp rp_1 vss sky130_fd_pr__res_high_po w=0.35 l=100   $ 53 units, weight 0.201 on vp, 0.14 ua drawn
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
XRP_47 rp_46 rp_47 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_48 rp_47 rp_48 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_49 rp_48 rp_49 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_50 rp_49 rp_50 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_51 rp_50 rp_51 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_52 rp_51 rp_52 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRP_53 rp_52 vc vss sky130_fd_pr__res_high_po w=0.35 l=100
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

* wire loads
CW1 pb vss 40f
CW2 vn vss 15f
CW3 vp vss 25f
CW4 vc vss 20f
CW5 gate0 vss 5f
CW6 gate1 vss 5f
CW7 gate2 vss 5f
CW8 gate3 vss 5f
.ends ztc_core
