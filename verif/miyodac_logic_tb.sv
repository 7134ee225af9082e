`timescale 1ns/1ps

// Self-checking testbench of the decoder inside the real-number model, run with the ideal cells of benches/logic.py

module miyodac_logic_tb;

    localparam real LSB = 1.0e-3 / 255;
    localparam real TOLERANCE = 0.01 * LSB;
    localparam int RANDOM_CYCLES = 3000;
    localparam int SLEEPS = 200;
    localparam int REPORTED = 20;

    logic       clk = 1'b1;
    logic       pd = 1'b0;
    logic       rst_n = 1'b1;
    logic [7:0] code = '0;
    real        ioutp, ioutn;

    miyodac_model model (
        .clk  (clk),
        .pd   (pd),
        .rst_n(rst_n),
        .code (code),
        .ioutp(ioutp),
        .ioutn(ioutn)
    );

    // 100 MHz, rising edges on multiples of 10 ns
    always #5 clk = ~clk;

    // Failure count
    int failures = 0;
    int checks = 0;
    int planned_cycles = 0;

    function automatic void fail(string what);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL at %t: %s", $realtime, what);
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic logic [14:0] thermometer_of(logic [7:0] value);
        return 15'((16'd1 << value[7:4]) - 16'd1);
    endfunction

    // Expected register and cell state
    // We keep our own copy of both, clocked by the testbench's clk and pd. A release with clk low gives the register one edge that races the code
    // gates, so its content is not known until the next falling edge. A release
    // with clk high lets the cell flip-flops capture at once or at the next
    // rising edge, so we leave them unknown until that edge.
    logic [7:0] register_code = '0;
    logic [7:0] cell_code = '0;
    bit         register_known = 1'b0;
    bit         cell_known = 1'b0;

    always @(negedge rst_n) begin
        register_code = '0;
        register_known = 1'b1;
    end

    always @(negedge clk)
        if (rst_n && !pd) begin
            register_code = code;
            register_known = 1'b1;
        end

    always @(posedge clk)
        if (!pd) begin
            cell_code = register_code;
            cell_known = register_known;
        end

    always @(negedge pd)
        if (clk)
            cell_known = 1'b0;
        else
            register_known = 1'b0;

    // Sampled checks
    task automatic check_currents(logic [7:0] value);
        if (!(magnitude(ioutp - value * LSB) <= TOLERANCE))
            fail($sformatf("ioutp %.4f uA, expected %.4f uA for code %0d", ioutp * 1e6, value * LSB * 1e6, value));
        if (!(magnitude(ioutn - (255 - value) * LSB) <= TOLERANCE))
            fail($sformatf("ioutn %.4f uA, expected %.4f uA for code %0d", ioutn * 1e6, (255 - value) * LSB * 1e6, value));
    endtask

    task automatic check_outputs();
        checks++;
        if (register_known) begin
            if (model.decoder.t !== thermometer_of(register_code))
                fail($sformatf("t %b, expected %b for code %0d", model.decoder.t, thermometer_of(register_code), register_code));
            if (model.decoder.b !== register_code[3:0])
                fail($sformatf("b %b, expected %b for code %0d", model.decoder.b, register_code[3:0], register_code));
        end
        if (pd) begin
            if (!(magnitude(ioutp) <= TOLERANCE && magnitude(ioutn) <= TOLERANCE))
                fail($sformatf("output current in power-down, ioutp %.4f uA, ioutn %.4f uA", ioutp * 1e6, ioutn * 1e6));
        end else if (cell_known) begin
            check_currents(cell_code);
        end
    endtask

    // one sample before the falling edge and one before the rising edge
    always @(posedge clk) begin
        #4 check_outputs();
        #5 check_outputs();
    end

    // The cells must come out of power-down as they went in, which a release
    // with clk low shows before the next rising edge.
    always @(negedge pd)
        if (!clk && cell_known) begin
            #0.01;
            checks++;
            check_currents(cell_code);
        end

    // Register watch
    // Power-down must stop the register clock (design review R1) and hold
    // every register bit while the code keeps moving (R9).
    always @(posedge model.decoder.gate.register_clock)
        if (pd !== 1'b0)
            fail("register clock edge in power-down");

    realtime sleep_start = -1.0;

    always @(posedge pd)
        sleep_start = $realtime;

    always @(model.decoder.gate.code_gated_n)
        if (pd === 1'b1 && $realtime != sleep_start)
            fail($sformatf("code gates moved in power-down to %b", model.decoder.gate.code_gated_n));

    // Icarus 13 can take $isunknown of a concatenation as true in a condition
    // even when every bit is known, so the unknown test is a reduction XOR.
    always @(model.decoder.t or model.decoder.b)
        if (pd === 1'b1 && rst_n === 1'b1)
            fail($sformatf("register moved in power-down to t %b, b %b", model.decoder.t, model.decoder.b));

    // t is decoded behind the register, so it settles some delta cycles after b
    always @(model.decoder.t or model.decoder.b) begin
        #0.001;
        if (register_known && (^{model.decoder.t, model.decoder.b}) === 1'bx)
            fail($sformatf("unknown register output t %b, b %b", model.decoder.t, model.decoder.b));
    end

    // Stimulus
    // Every rising edge that the stimulus waits for plans two sampled checks
    task automatic wait_cycle();
        @(posedge clk);
        planned_cycles++;
    endtask

    // codes change 1 ns after a rising edge, as in the analog benches
    task automatic next_code(logic [7:0] value);
        wait_cycle();
        #1 code = value;
    endtask

    // fixed seed, so every run draws the same sequence
    int seed = 7;

    function automatic int unsigned draw(int unsigned low, int unsigned high);
        return low + {$random(seed)} % (high - low + 1);
    endfunction

    // a time after a rising edge, at least 0.1 ns from either edge
    function automatic real random_phase(bit clk_high);
        return (clk_high ? 0.1 : 5.1) + draw(0, 4800) / 1000.0;
    endfunction

    int releases[2] = '{0, 0};
    int entries[2] = '{0, 0};

    // The code also changes in the cycles of entry and release, so that the
    // register and the cells hold different codes through power-down.
    task automatic sleep_once(bit enter_high, bit release_high);
        wait_cycle();
        fork
            #1 code = 8'(draw(0, 255));
            #(random_phase(enter_high)) pd = 1'b1;
        join
        entries[enter_high]++;

        // codes keep changing twice a cycle in power-down
        repeat (draw(1, 6)) begin
            wait_cycle();
            #1 code = 8'(draw(0, 255));
            #5 code = 8'(draw(0, 255));
        end

        wait_cycle();
        fork
            #1 code = 8'(draw(0, 255));
            #(random_phase(release_high)) pd = 1'b0;
        join
        releases[release_high]++;
    endtask

    int around [7] = '{-2, -1, 0, 1, 0, -1, -2};

    // large steps between the ends and across midscale
    logic [7:0] jumps [14] = '{8'd0, 8'd255, 8'd0, 8'd128, 8'd127, 8'd128, 8'd255, 8'd127, 8'd0,
                               8'd15, 8'd240, 8'd16, 8'd239, 8'd255};

    // each cell boundary, up and back down
    task automatic boundary_codes();
        int value;
        for (int segment = 0; segment <= 16; segment++)
            foreach (around[i]) begin
                value = 16 * segment + around[i];
                if (value >= 0 && value <= 255)
                    next_code(8'(value));
            end
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // power-up with the code moving, then reset for three cycles
        #2 rst_n = 1'b0;
        repeat (3) next_code(8'(draw(0, 255)));
        wait_cycle();
        #2 rst_n = 1'b1;

        // every code up and down, then the cell boundaries and large steps
        for (int value = 0; value < 256; value++)
            next_code(8'(value));
        for (int value = 255; value >= 0; value--)
            next_code(8'(value));
        boundary_codes();
        foreach (jumps[i])
            next_code(jumps[i]);

        // random codes with a reset in the middle
        repeat (RANDOM_CYCLES / 2) next_code(8'(draw(0, 255)));
        wait_cycle();
        #(random_phase(draw(0, 1))) rst_n = 1'b0;
        repeat (2) next_code(8'(draw(0, 255)));
        wait_cycle();
        #2 rst_n = 1'b1;
        repeat (RANDOM_CYCLES / 2) next_code(8'(draw(0, 255)));

        // power-down, first in each pair of phases, then at random phases
        for (int phases = 0; phases < 4; phases++) begin
            repeat (3) next_code(8'(draw(0, 255)));
            sleep_once(phases[1], phases[0]);
        end
        repeat (SLEEPS) begin
            repeat (draw(3, 8)) next_code(8'(draw(0, 255)));
            sleep_once(draw(0, 1), draw(0, 1));
        end
        repeat (4) next_code(8'(draw(0, 255)));
        wait_cycle();
        #9.5;

        $display("checks = %0d", checks);
        $display("checks_planned = %0d", 2 * planned_cycles);
        $display("power-down entries with clk low and high: %0d, %0d", entries[0], entries[1]);
        $display("power-down releases with clk low and high: %0d, %0d", releases[0], releases[1]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
