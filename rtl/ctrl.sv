module ctrl (
    input  logic [3:0] trim,
    input  logic [1:0] tsel,
    output logic [3:0] trim_on,
    output logic [3:0] trim_off,
    output logic       sel_vn,
    output logic       sel_vn_b,
    output logic       sel_vp,
    output logic       sel_vp_b,
    output logic       sel_bias,
    output logic       sel_bias_b
);

    // trim leg gate controls
    always_comb begin
        trim_on  = trim;
        trim_off = ~trim;
    end

    // test select decode
    always_comb begin
        sel_vn   = (tsel == 2'b01);
        sel_vp   = (tsel == 2'b10);
        sel_bias = (tsel == 2'b11);

        sel_vn_b   = ~sel_vn;
        sel_vp_b   = ~sel_vp;
        sel_bias_b = ~sel_bias;
    end

endmodule
