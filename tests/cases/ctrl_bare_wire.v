// trim_on[0] is wired straight to trim[0]
module ctrl (en,
    pd,
    pd_b,
    sel_bias,
    sel_bias_b,
    sel_vn,
    sel_vn_b,
    sel_vp,
    sel_vp_b,
    trim,
    trim_off,
    trim_on,
    tsel);
 input en;
 output pd;
 output pd_b;
 output sel_bias;
 output sel_bias_b;
 output sel_vn;
 output sel_vn_b;
 output sel_vp;
 output sel_vp_b;
 input [3:0] trim;
 output [3:0] trim_off;
 output [3:0] trim_on;
 input [1:0] tsel;

 wire net1;
 wire net2;
 wire net3;
 wire \sel.n ;
 wire \sel.p ;

 sky130_fd_sc_hd__buf_2 input1 (.A(tsel[0]),
    .X(net1));
 sky130_fd_sc_hd__buf_2 input2 (.A(tsel[1]),
    .X(net2));
 sky130_fd_sc_hd__buf_2 input9 (.A(en),
    .X(net3));
 sky130_fd_sc_hd__and3b_1 _0_ (.A_N(net2),
    .B(net1),
    .C(net3),
    .X(\sel.n ));
 sky130_fd_sc_hd__and3b_1 _1_ (.A_N(net1),
    .B(net2),
    .C(net3),
    .X(\sel.p ));
 sky130_fd_sc_hd__buf_2 output3 (.A(\sel.n ),
    .X(sel_vn));
 sky130_fd_sc_hd__inv_1 _2_ (.A(\sel.n ),
    .Y(sel_vn_b));
 sky130_fd_sc_hd__buf_2 output4 (.A(\sel.p ),
    .X(sel_vp));
 sky130_fd_sc_hd__inv_1 _3_ (.A(\sel.p ),
    .Y(sel_vp_b));
 sky130_fd_sc_hd__and3_2 _4_ (.A(net1),
    .B(net2),
    .C(net3),
    .X(sel_bias));
 sky130_fd_sc_hd__nand3_1 _5_ (.A(net1),
    .B(net2),
    .C(net3),
    .Y(sel_bias_b));
 assign trim_on[0] = trim[0];
 sky130_fd_sc_hd__buf_2 output6 (.A(trim[1]),
    .X(trim_on[1]));
 sky130_fd_sc_hd__buf_2 output7 (.A(trim[2]),
    .X(trim_on[2]));
 sky130_fd_sc_hd__buf_2 output8 (.A(trim[3]),
    .X(trim_on[3]));
 sky130_fd_sc_hd__inv_1 _6_ (.A(trim[0]),
    .Y(trim_off[0]));
 sky130_fd_sc_hd__inv_1 _7_ (.A(trim[1]),
    .Y(trim_off[1]));
 sky130_fd_sc_hd__inv_1 _8_ (.A(trim[2]),
    .Y(trim_off[2]));
 sky130_fd_sc_hd__inv_1 _9_ (.A(trim[3]),
    .Y(trim_off[3]));
 sky130_fd_sc_hd__inv_1 _10_ (.A(net3),
    .Y(pd));
 sky130_fd_sc_hd__buf_2 output10 (.A(net3),
    .X(pd_b));
 sky130_fd_sc_hd__diode_2 ANTENNA_1 (.DIODE(tsel[1]));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_0 ();
 sky130_fd_sc_hd__decap_3 FILLER_1 ();
 sky130_ef_sc_hd__decap_12 FILLER_2 ();
endmodule
