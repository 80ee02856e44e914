`timescale 1ns / 1ps

module ctrl_reset_tb;

    logic [3:0] trim;
    logic [1:0] tsel;

    // nets rather than variables, so that an undriven output reads z
    wire [3:0] trim_on;
    wire [3:0] trim_off;
    wire       sel_vn, sel_vn_b, sel_vp, sel_vp_b, sel_bias, sel_bias_b;

    ctrl dut (
        .trim(trim), .tsel(tsel),
        .trim_on(trim_on), .trim_off(trim_off),
        .sel_vn(sel_vn), .sel_vn_b(sel_vn_b),
        .sel_vp(sel_vp), .sel_vp_b(sel_vp_b),
        .sel_bias(sel_bias), .sel_bias_b(sel_bias_b)
    );

    wire [13:0] outputs = {trim_on, trim_off, sel_vn, sel_vn_b, sel_vp, sel_vp_b, sel_bias, sel_bias_b};

    integer words = 0;
    integer unknown_outputs = 0;

    initial begin
        for (int word = 0; word < 64; word++) begin
            // power-up state
            trim = 'x;
            tsel = 'x;
            #10;

            {trim, tsel} = word[5:0];
            #10;
            words++;

            for (int bit_index = 0; bit_index < 14; bit_index++)
                if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
                    unknown_outputs++;
                    if (unknown_outputs <= 4)
                        $display("unknown output bit %0d = %b after trim=%b tsel=%b",
                                 bit_index, outputs[bit_index], trim, tsel);
                end
        end

        $display("words = %0d", words);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
