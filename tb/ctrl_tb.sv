`timescale 1ns / 1ps

module ctrl_tb;

    logic       en;
    logic [3:0] trim;
    logic [1:0] tsel;
    wire  [3:0] trim_on;
    wire  [3:0] trim_off;
    wire        sel_vn, sel_vn_b, sel_vp, sel_vp_b, sel_bias, sel_bias_b;
    wire        pd, pd_b;

    ctrl dut (
        .en(en), .trim(trim), .tsel(tsel),
        .trim_on(trim_on), .trim_off(trim_off),
        .sel_vn(sel_vn), .sel_vn_b(sel_vn_b),
        .sel_vp(sel_vp), .sel_vp_b(sel_vp_b),
        .sel_bias(sel_bias), .sel_bias_b(sel_bias_b),
        .pd(pd), .pd_b(pd_b)
    );

    // reference decode, packed as {sel_vn, sel_vn_b, sel_vp, sel_vp_b, sel_bias, sel_bias_b}
    function automatic logic [5:0] expected_select(input logic enable, input logic [1:0] word);
        if (!enable)
            return 6'b01_01_01;
        case (word)
            2'b00:   return 6'b01_01_01;
            2'b01:   return 6'b10_01_01;
            2'b10:   return 6'b01_10_01;
            2'b11:   return 6'b01_01_10;
            default: return 6'bxx_xx_xx;
        endcase
    endfunction

    logic [15:0] expected;
    logic [15:0] observed;
    integer words = 0;
    integer failures = 0;

    initial begin
        for (int word = 0; word < 128; word++) begin
            {en, trim, tsel} = word[6:0];
            #10;

            expected = {trim, ~trim, expected_select(en, tsel), ~en, en};
            observed = {trim_on, trim_off, sel_vn, sel_vn_b, sel_vp, sel_vp_b, sel_bias, sel_bias_b, pd, pd_b};
            words++;

            // !== so that an x or z output is a failure too
            if (observed !== expected) begin
                failures++;
                if (failures <= 4)
                    $display("mismatch en=%b trim=%b tsel=%b: outputs %b, expected %b",
                             en, trim, tsel, observed, expected);
            end
        end

        $display("words = %0d", words);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
