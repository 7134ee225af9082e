`timescale 1ns/1ps

// The decoder for the wake bench, with its register holding code 255 from time 0,
// as it does after a sleep entered at that code. The bench starts from an operating
// point in power-down, where no register edge can load the code.
module miyodac_decoder_held (
    input  logic        clk,
    input  logic        pd,
    input  logic        rst_n,
    input  logic [7:0]  code,
    output logic [14:0] t,
    output logic [3:0]  b
);

    miyodac_decoder decoder (.*);

    // A released variable keeps its forced value until the register's next edge
    initial begin
        force decoder.code_held = 8'hff;
        #0.001 release decoder.code_held;
    end

endmodule
