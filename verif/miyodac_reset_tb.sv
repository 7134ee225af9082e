`timescale 1ns/1ps

// Reset test of the decoder inside the real-number model, one copy awake and one in power-down

module miyodac_reset_tb;

    localparam real LSB = 1.0e-3 / 255;
    localparam real TOLERANCE = 0.01 * LSB;

    logic       clk = 1'b1;
    logic       rst_n = 1'b1;
    logic       pd_awake = 1'b0;
    logic       pd_asleep = 1'b1;
    logic [7:0] code = 'x;
    real        ioutp_awake, ioutn_awake, ioutp_asleep, ioutn_asleep;

    miyodac_model awake (
        .clk  (clk),
        .pd   (pd_awake),
        .rst_n(rst_n),
        .code (code),
        .ioutp(ioutp_awake),
        .ioutn(ioutn_awake)
    );

    miyodac_model asleep (
        .clk  (clk),
        .pd   (pd_asleep),
        .rst_n(rst_n),
        .code (code),
        .ioutp(ioutp_asleep),
        .ioutn(ioutn_asleep)
    );

    always #5 clk = ~clk;

    // Counts
    int unknowns = 0;
    int wrong = 0;

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Register bits of one copy: each bit that is not a known 0 counts.
    task automatic check_register(string name, logic [18:0] bits);
        for (int i = 0; i < 19; i++)
            if (bits[i] !== 1'b0) begin
                if (bits[i] !== 1'b1)
                    unknowns++;
                else
                    wrong++;
            end
        if (bits !== '0)
            $display("FAIL at %t: %s register t %b, b %b after reset", $realtime, name, bits[14:0], bits[18:15]);
    endtask

    // An unknown cell flip-flop shows in the model as a current that is not
    // a number or not the expected one, so each such output counts once.
    task automatic check_current(string name, real value, real expected);
        if (!(magnitude(value - expected) <= TOLERANCE)) begin
            unknowns++;
            $display("FAIL at %t: %s %.4f uA, expected %.4f uA", $realtime, name, value * 1e6, expected * 1e6);
        end
    endtask

    // Units that a set of register bits steers to outp, or -1 if any bit is unknown
    function automatic int units_of(logic [18:0] bits);
        int units = 0;
        for (int i = 0; i < 19; i++) begin
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                return -1;
            if (bits[i])
                units += i < 15 ? 16 : 1 << (i - 15);
        end
        return units;
    endfunction

    // Once codes arrive, every register bit must be known, and the currents
    // must be those of the bits that the cells took on the last rising edge.
    // The model may split an unknown cell's current between the sides, so an
    // unknown cell shows as a current off those bits.
    task automatic check_known(string name, logic [18:0] bits, logic [18:0] fed, real ioutp, real ioutn);
        int units;
        for (int i = 0; i < 19; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                unknowns++;
        if (units_of(bits) < 0)
            $display("FAIL at %t: %s register t %b, b %b", $realtime, name, bits[14:0], bits[18:15]);
        units = units_of(fed);
        if (units < 0) begin
            unknowns += 2;  // both outputs
            $display("FAIL at %t: %s cells fed with unknown bits", $realtime, name);
        end else begin
            check_current({name, " ioutp"}, ioutp, units * LSB);
            check_current({name, " ioutn"}, ioutn, (255 - units) * LSB);
        end
    endtask

    int seed = 11;
    logic [18:0] fed_awake, fed_asleep;

    task automatic check_both();
        check_known("awake", {awake.decoder.b, awake.decoder.t}, fed_awake, ioutp_awake, ioutn_awake);
        check_known("asleep", {asleep.decoder.b, asleep.decoder.t}, fed_asleep, ioutp_asleep, ioutn_asleep);
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // unknown codes at power-up, reset asserted with clk high
        #12.3 rst_n = 1'b0;
        #0.01;
        check_register("awake", {awake.decoder.b, awake.decoder.t});
        check_register("asleep", {asleep.decoder.b, asleep.decoder.t});

        // hold reset over three rising edges, so the awake cells take code 0
        repeat (3) @(posedge clk);
        #2;
        check_register("awake", {awake.decoder.b, awake.decoder.t});
        check_register("asleep", {asleep.decoder.b, asleep.decoder.t});
        check_current("awake ioutp", ioutp_awake, 0.0);
        check_current("awake ioutn", ioutn_awake, 255 * LSB);
        check_current("asleep ioutp", ioutp_asleep, 0.0);
        check_current("asleep ioutn", ioutn_asleep, 0.0);

        // known codes, reset released with clk high, power-down left a cycle later
        code = 8'($random(seed));
        #1 rst_n = 1'b1;
        #0.01;
        check_register("awake", {awake.decoder.b, awake.decoder.t});
        check_register("asleep", {asleep.decoder.b, asleep.decoder.t});
        @(posedge clk);
        #1 code = 8'($random(seed));
        #1 pd_asleep = 1'b0;

        // both copies then take a code each cycle
        #7;
        fed_awake = {awake.decoder.b, awake.decoder.t};
        fed_asleep = {asleep.decoder.b, asleep.decoder.t};
        repeat (6) begin
            @(posedge clk);
            #1 code = 8'($random(seed));
            #3 check_both();
            #5 check_both();
            fed_awake = {awake.decoder.b, awake.decoder.t};
            fed_asleep = {asleep.decoder.b, asleep.decoder.t};
        end

        $display("register bits at 1 after reset: %0d", wrong);
        $display("reset_unknowns = %0d", unknowns + wrong);
        $finish;
    end

endmodule
