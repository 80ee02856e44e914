// cut off in the middle of an instance, with a stray line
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
    .B(net2
@@ truncated @@
