// ctrl whose trim_off goes through a mask register that is never written
module ctrl (
    input  logic       en,
    input  logic [3:0] trim,
    input  logic [1:0] tsel,
    output logic [3:0] trim_on,
    output logic [3:0] trim_off,
    output logic       sel_vn,
    output logic       sel_vn_b,
    output logic       sel_vp,
    output logic       sel_vp_b,
    output logic       sel_bias,
    output logic       sel_bias_b,
    output logic       pd,
    output logic       pd_b
);

    logic [3:0] mask;

    assign trim_on  = trim;
    assign trim_off = ~trim ^ mask;

    assign sel_vn   = en && (tsel == 2'b01);
    assign sel_vp   = en && (tsel == 2'b10);
    assign sel_bias = en && (tsel == 2'b11);

    assign sel_vn_b   = ~sel_vn;
    assign sel_vp_b   = ~sel_vp;
    assign sel_bias_b = ~sel_bias;

    assign pd   = ~en;
    assign pd_b = en;

endmodule
