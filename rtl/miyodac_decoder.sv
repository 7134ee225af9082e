`timescale 1ns/1ps

// Segment decoder of the DAC. The code is retimed by one register on the
// falling edge of clk, and pd stops that register's clock. Behind it the upper
// nibble becomes the 15-bit thermometer code for the unary cells and the lower
// nibble passes straight through to the binary cells, so the decode has half a
// period to settle before the cell flip-flops take it on the rising edge.

module miyodac_decoder (
    input  logic        clk,
    input  logic        pd,
    input  logic        rst_n,
    input  logic [7:0]  code,
    output logic [14:0] t,
    output logic [3:0]  b
);

    logic [7:0] code_gated_n;
    logic       register_clock;

    miyodac_decoder_gate gate (
        .clk           (clk),
        .pd            (pd),
        .code          (code),
        .code_gated_n  (code_gated_n),
        .register_clock(register_clock)
    );

    // Retiming register
    // We register the eight code bits rather than the 19 outputs, because the
    // flip-flops dominate the decoder's leakage in power-down.
    logic [7:0] code_held;

    always_ff @(posedge register_clock or negedge rst_n) begin
        if (!rst_n)
            code_held <= '0;
        else
            code_held <= ~code_gated_n;
    end

    // Segment decode
    logic [3:0] segment;
    assign segment = code_held[7:4];

    always_comb begin
        for (int i = 0; i < 15; i++)
            t[i] = segment > i;
    end

    assign b = code_held[3:0];

endmodule

// The code keeps toggling at the sample rate in power-down, so every code pin
// goes first into a NAND that pd holds high, and nothing behind it switches.
// We use the inverting form because a cell such as nor2b would put its own
// inverter on the pin, and we keep this hierarchy because synthesis would
// otherwise feed the raw pins into the decoding logic too.
(* keep_hierarchy *)
module miyodac_decoder_gate (
    input  logic       clk,
    input  logic       pd,
    input  logic [7:0] code,
    output logic [7:0] code_gated_n,
    output logic       register_clock
);

    assign code_gated_n = ~(code & {8{~pd}});

    // A single NOR makes the clock, so the register captures on the falling
    // edge of clk and holds while pd is high. Releasing pd with clk low gives
    // one extra edge while the gated code is still changing, so the register
    // may hold a wrong code (X in simulation) until the next falling edge.
    assign register_clock = ~(clk | pd);

endmodule
