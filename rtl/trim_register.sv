module trim_register #(
    // typical code of trim/codes.spice (trim_code_typical)
    parameter logic [2:0] RESET_CODE = 3'd3
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       load,
    input  logic [2:0] data,
    output logic       trim0,
    output logic       trim1,
    output logic       trim2
);

    logic [2:0] code;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            code <= RESET_CODE;
        else if (load)
            code <= data;
    end

    assign trim0 = code[0];
    assign trim1 = code[1];
    assign trim2 = code[2];

endmodule
