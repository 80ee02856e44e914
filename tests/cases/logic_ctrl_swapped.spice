* ctrl netlist with the inputs of the sel_vn and sel_vp gates swapped

.subckt ctrl vdd vss en trim3 trim2 trim1 trim0 tsel1 tsel0 trim_on3 trim_on2 trim_on1 trim_on0 trim_off3 trim_off2 trim_off1 trim_off0 sel_vn sel_vn_b sel_vp sel_vp_b sel_bias sel_bias_b pd pd_b
X_00_ net4 vss vss vdd vdd net17 sky130_fd_sc_hd__inv_1
X_01_ net2 vss vss vdd vdd net15 sky130_fd_sc_hd__inv_1
X_02_ net5 vss vss vdd vdd net18 sky130_fd_sc_hd__inv_1
X_03_ net1 vss vss vdd vdd net8 sky130_fd_sc_hd__inv_1
X_04_ net6 net7 net1 vss vss vdd vdd net11 sky130_fd_sc_hd__and3b_1
X_05_ net7 net6 net1 vss vss vdd vdd net12 sky130_fd_sc_hd__nand3b_1
X_06_ net7 net6 net1 vss vss vdd vdd net13 sky130_fd_sc_hd__and3b_1
X_07_ net6 net7 net1 vss vss vdd vdd net14 sky130_fd_sc_hd__nand3b_1
X_08_ net1 net6 net7 vss vss vdd vdd net9 sky130_fd_sc_hd__and3_1
X_09_ net1 net6 net7 vss vss vdd vdd net10 sky130_fd_sc_hd__nand3_1
X_10_ net3 vss vss vdd vdd net16 sky130_fd_sc_hd__inv_1
Xinput1 en vss vss vdd vdd net1 sky130_fd_sc_hd__buf_2
Xinput2 trim0 vss vss vdd vdd net2 sky130_fd_sc_hd__buf_2
Xinput3 trim1 vss vss vdd vdd net3 sky130_fd_sc_hd__buf_2
Xinput4 trim2 vss vss vdd vdd net4 sky130_fd_sc_hd__buf_2
Xinput5 trim3 vss vss vdd vdd net5 sky130_fd_sc_hd__buf_2
Xinput6 tsel0 vss vss vdd vdd net6 sky130_fd_sc_hd__buf_2
Xinput7 tsel1 vss vss vdd vdd net7 sky130_fd_sc_hd__buf_2
Xoutput8 net8 vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
Xoutput9 net1 vss vss vdd vdd pd_b sky130_fd_sc_hd__buf_2
Xoutput10 net9 vss vss vdd vdd sel_bias sky130_fd_sc_hd__buf_2
Xoutput11 net10 vss vss vdd vdd sel_bias_b sky130_fd_sc_hd__buf_2
Xoutput12 net11 vss vss vdd vdd sel_vn sky130_fd_sc_hd__buf_2
Xoutput13 net12 vss vss vdd vdd sel_vn_b sky130_fd_sc_hd__buf_2
Xoutput14 net13 vss vss vdd vdd sel_vp sky130_fd_sc_hd__buf_2
Xoutput15 net14 vss vss vdd vdd sel_vp_b sky130_fd_sc_hd__buf_2
Xoutput16 net15 vss vss vdd vdd trim_off0 sky130_fd_sc_hd__buf_2
Xoutput17 net16 vss vss vdd vdd trim_off1 sky130_fd_sc_hd__buf_2
Xoutput18 net17 vss vss vdd vdd trim_off2 sky130_fd_sc_hd__buf_2
Xoutput19 net18 vss vss vdd vdd trim_off3 sky130_fd_sc_hd__buf_2
Xoutput20 net2 vss vss vdd vdd trim_on0 sky130_fd_sc_hd__buf_2
Xoutput21 net3 vss vss vdd vdd trim_on1 sky130_fd_sc_hd__buf_2
Xoutput22 net4 vss vss vdd vdd trim_on2 sky130_fd_sc_hd__buf_2
Xoutput23 net5 vss vss vdd vdd trim_on3 sky130_fd_sc_hd__buf_2

* estimated top-level wires to the switches, removed once drawn
Cwire_trim_on3 trim_on3 vss 3f
Cwire_trim_on2 trim_on2 vss 3f
Cwire_trim_on1 trim_on1 vss 3f
Cwire_trim_on0 trim_on0 vss 3f
Cwire_trim_off3 trim_off3 vss 3f
Cwire_trim_off2 trim_off2 vss 3f
Cwire_trim_off1 trim_off1 vss 3f
Cwire_trim_off0 trim_off0 vss 3f
Cwire_sel_vn sel_vn vss 3f
Cwire_sel_vn_b sel_vn_b vss 3f
Cwire_sel_vp sel_vp vss 3f
Cwire_sel_vp_b sel_vp_b vss 3f
Cwire_sel_bias sel_bias vss 3f
Cwire_sel_bias_b sel_bias_b vss 3f
Cwire_pd pd vss 3f
Cwire_pd_b pd_b vss 3f
.ends ctrl
