// ctrl with a syntax error
module ctrl (
    input  logic [3:0] trim,
    output logic [3:0] trim_on
);

    assign trim_on = trim

endmodule
