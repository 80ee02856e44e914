`timescale 1ns / 1ps

module ctrl_reset_tb;

    logic       en;
    logic [3:0] trim;
    logic [1:0] tsel;

    // nets rather than variables, so that an undriven output reads z
    wire [3:0] trim_on;
    wire [3:0] trim_off;
    wire       sel_vn, sel_vn_b, sel_vp, sel_vp_b, sel_bias, sel_bias_b;
    wire       pd, pd_b;

    ctrl dut (
        .en(en), .trim(trim), .tsel(tsel),
        .trim_on(trim_on), .trim_off(trim_off),
        .sel_vn(sel_vn), .sel_vn_b(sel_vn_b),
        .sel_vp(sel_vp), .sel_vp_b(sel_vp_b),
        .sel_bias(sel_bias), .sel_bias_b(sel_bias_b),
        .pd(pd), .pd_b(pd_b)
    );

    wire [15:0] outputs = {trim_on, trim_off, sel_vn, sel_vn_b, sel_vp, sel_vp_b, sel_bias, sel_bias_b, pd, pd_b};

    integer words = 0;
    integer unknown_outputs = 0;

    initial begin
        for (int word = 0; word < 128; word++) begin
            // power-up state
            en   = 'x;
            trim = 'x;
            tsel = 'x;
            #10;

            {en, trim, tsel} = word[6:0];
            #10;
            words++;

            for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
                if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
                    unknown_outputs++;
                    if (unknown_outputs <= 4)
                        $display("unknown output bit %0d = %b after en=%b trim=%b tsel=%b",
                                 bit_index, outputs[bit_index], en, trim, tsel);
                end
        end

        $display("words = %0d", words);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
