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

    // trim leg gate controls
    // left as they are in power-down, because pb then sits at vdd and every leg is off
    always_comb begin
        trim_on  = trim;
        trim_off = ~trim;
    end

    // test select decode, every select off in power-down
    always_comb begin
        sel_vn   = en && (tsel == 2'b01);
        sel_vp   = en && (tsel == 2'b10);
        sel_bias = en && (tsel == 2'b11);

        sel_vn_b   = ~sel_vn;
        sel_vp_b   = ~sel_vp;
        sel_bias_b = ~sel_bias;
    end

    // power-down controls
    always_comb begin
        pd   = ~en;
        pd_b = en;
    end

endmodule
