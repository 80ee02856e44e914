* ctrl netlist whose sel_bias_b gate has VPWR on an open net

.subckt ctrl vdd vss trim3 trim2 trim1 trim0 tsel1 tsel0 trim_on3 trim_on2 trim_on1 trim_on0 trim_off3 trim_off2 trim_off1 trim_off0 sel_vn sel_vn_b sel_vp sel_vp_b sel_bias sel_bias_b
Xsel_bias tsel1 tsel0 vss vss vdd vdd sel_bias sky130_fd_sc_hd__and2_0
Xsel_bias_b tsel1 tsel0 vss vss vdd vdd_open sel_bias_b sky130_fd_sc_hd__nand2_1
Xsel_vn tsel1 tsel0 vss vss vdd vdd sel_vn sky130_fd_sc_hd__nor2b_1
Xsel_vn_b tsel1 tsel0 vss vss vdd vdd sel_vn_b sky130_fd_sc_hd__nand2b_1
Xsel_vp tsel0 tsel1 vss vss vdd vdd sel_vp sky130_fd_sc_hd__nor2b_1
Xsel_vp_b tsel0 tsel1 vss vss vdd vdd sel_vp_b sky130_fd_sc_hd__nand2b_1
Xtrim_off0 trim0 vss vss vdd vdd trim_off0 sky130_fd_sc_hd__clkinv_1
Xtrim_off1 trim1 vss vss vdd vdd trim_off1 sky130_fd_sc_hd__clkinv_1
Xtrim_off2 trim2 vss vss vdd vdd trim_off2 sky130_fd_sc_hd__clkinv_1
Xtrim_off3 trim3 vss vss vdd vdd trim_off3 sky130_fd_sc_hd__clkinv_1
Xtrim_on0 trim0 vss vss vdd vdd trim_on0 sky130_fd_sc_hd__buf_2
Xtrim_on1 trim1 vss vss vdd vdd trim_on1 sky130_fd_sc_hd__buf_2
Xtrim_on2 trim2 vss vss vdd vdd trim_on2 sky130_fd_sc_hd__buf_2
Xtrim_on3 trim3 vss vss vdd vdd trim_on3 sky130_fd_sc_hd__buf_2

* estimated wire loads, removed once drawn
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
.ends ctrl
