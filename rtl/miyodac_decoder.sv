`timescale 1ns/1ps

// Segment decoder of the DAC. The upper nibble of the code becomes the
// 15-bit thermometer code for the unary cells and the lower nibble passes
// straight through to the binary cells. All 19 bits are retimed by one
// register on the falling edge of clk, and pd stops that register's clock.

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

    // Segment decode
    logic [3:0]  segment;
    logic [14:0] thermometer;
    assign segment = ~code_gated_n[7:4];

    always_comb begin
        for (int i = 0; i < 15; i++)
            thermometer[i] = segment > i;
    end

    // Retiming register
    always_ff @(posedge register_clock or negedge rst_n) begin
        if (!rst_n) begin
            t <= '0;
            b <= '0;
        end else begin
            t <= thermometer;
            b <= ~code_gated_n[3:0];
        end
    end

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
