`timescale 1ns/1ps

// Real-number model of the miyodac macro. The real decoder feeds 19 cell
// flip-flops clocked by clk and gated by pd, as the drivers are, and each cell
// steers its measured current to outp or outn. Each output is its termination
// with one time constant, integrated on a fixed 1 ps step, and a switching cell
// adds a current ramp and its glitch charge, both taken from block runs.
//
// Parameters come from the file named by +params=PATH, one "key value ..." a
// line, # to the end of a line a comment, SI units throughout:
//
//   vdda_v V, term_ohm R        supply and termination at the corner
//   cell N IP IN                cell N (0..18) current drawn from outp and from
//                               outn when steered there, at output voltage cell_vout_v
//   cell_vout_v V, unit_gout_s G   a cell of weight w draws w*G*(V - cell_vout_v) more
//   dynamic off                 ideal switching at the clock edge and settled outputs
//
// Unless "dynamic off" is given, every one of these is required as well:
//
//   switch W DIR SIDE DELAY WIDTH   a cell of weight W (16, 8, 4, 2, 1) turning on
//                               (DIR on, steered to outp) or off moves the current of
//                               SIDE (p or n) linearly over WIDTH, centred DELAY after
//                               the rising edge of clk
//   glitch_bin_s T              bin of the glitch charges
//   glitch W DIR SIDE Q0 Q1 ... charge that the switching cell draws from SIDE beyond
//                               its ramp, in consecutive bins from the clock edge
//   output_tau_s T              termination times the output capacitance
//   wake_s T, wake_tau_s T      after pd falls, the cells come within 1/255 of their
//                               current at wake_s, the last part with wake_tau_s

module miyodac_model (
    input  logic       clk,
    input  logic       pd,
    input  logic       rst_n,
    input  logic [7:0] code,
    output real        ioutp,   // amperes drawn from vdda through the outp termination
    output real        ioutn    // same for outn
);

    localparam int CELLS = 19;
    localparam int WEIGHTS = 5;
    localparam int MAX_BINS = 200;
    localparam int MAX_FIELDS = MAX_BINS + 4;
    localparam real STEP_NS = 0.001;
    localparam real WAKE_LEVELS = 255.0;

    // Decoder and cell flip-flops
    logic [14:0] t;
    logic [3:0]  b;
    logic [CELLS-1:0] data, state;
    logic cell_clock;

    miyodac_decoder decoder (
        .clk  (clk),
        .pd   (pd),
        .rst_n(rst_n),
        .code (code),
        .t    (t),
        .b    (b)
    );

    assign data = {b, t};

    // The driver's clock gate is clk AND NOT pd, so a release with clk high is a capture edge
    assign cell_clock = clk & ~pd;

    always_ff @(posedge cell_clock)
        state <= data;

    // Parameters
    real vdda, term, cell_vout, unit_gout, output_tau, wake, wake_tau, glitch_bin;
    real cell_p [CELLS];
    real cell_n [CELLS];
    int  cell_weight [CELLS];
    bit  dynamic;

    // Switching, indexed [weight index][0 on, 1 off][0 p, 1 n], times in ns
    real ramp_delay [WEIGHTS][2][2];
    real ramp_width [WEIGHTS][2][2];
    real glitch [WEIGHTS][2][2][MAX_BINS];
    int  glitch_bins [WEIGHTS][2][2];

    function automatic int weight_index(int weight);
        case (weight)
            16: return 0;
            8: return 1;
            4: return 2;
            2: return 3;
            1: return 4;
            default: return -1;
        endcase
    endfunction

    // Parser
    string path;
    int    line_number;
    string words [MAX_FIELDS];
    int    word_count;

    function automatic void fail(input string message);
        if (line_number > 0)
            $fatal(1, "miyodac_model: %s line %0d: %s", path, line_number, message);
        $fatal(1, "miyodac_model: %s: %s", path, message);
    endfunction

    // Splits a line into words, up to a comment
    task automatic split(input string line);
        int start;
        byte character;
        word_count = 0;
        start = -1;
        for (int i = 0; i <= line.len(); i++) begin
            character = 8'h20;
            if (i < line.len())
                character = line[i];
            if (character == 8'h23 || character == 8'h20 || character == 8'h09
                    || character == 8'h0a || character == 8'h0d) begin
                if (start >= 0) begin
                    if (word_count == MAX_FIELDS)
                        fail("too many fields");
                    words[word_count] = line.substr(start, i - 1);
                    word_count++;
                    start = -1;
                end
                if (character == 8'h23)
                    break;
            end else if (start < 0) begin
                start = i;
            end
        end
    endtask

    function automatic real number_of(int index);
        real value;
        string word, rest;
        word = words[index];
        if ($sscanf(word, "%f%s", value, rest) != 1)
            fail($sformatf("'%s' is not a number", words[index]));
        return value;
    endfunction

    function automatic int integer_of(int index);
        int value;
        string word, rest;
        word = words[index];
        if ($sscanf(word, "%d%s", value, rest) != 1)
            fail($sformatf("'%s' is not an integer", words[index]));
        return value;
    endfunction

    task automatic fields(input int count);
        if (word_count != count)
            fail($sformatf("'%s' takes %0d fields, the line has %0d", words[0], count - 1, word_count - 1));
    endtask

    task automatic once(inout bit seen);
        if (seen)
            fail($sformatf("'%s' is repeated", words[0]));
        seen = 1;
    endtask

    task automatic read_params();
        string line;
        int fd, index, weight, direction, side;
        bit seen_vdda, seen_term, seen_vout, seen_gout, seen_dynamic;
        bit seen_tau, seen_wake, seen_wake_tau, seen_bin;
        bit seen_cell [CELLS];
        bit seen_switch [WEIGHTS][2][2];
        bit seen_glitch [WEIGHTS][2][2];

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "miyodac_model: no +params=PATH given");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "miyodac_model: cannot open %s", path);

        dynamic = 1;
        line_number = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0)
                break;
            line_number++;
            split(line);
            if (word_count == 0)
                continue;

            if (words[0] == "vdda_v") begin
                fields(2); once(seen_vdda); vdda = number_of(1);
            end else if (words[0] == "term_ohm") begin
                fields(2); once(seen_term); term = number_of(1);
            end else if (words[0] == "cell_vout_v") begin
                fields(2); once(seen_vout); cell_vout = number_of(1);
            end else if (words[0] == "unit_gout_s") begin
                fields(2); once(seen_gout); unit_gout = number_of(1);
            end else if (words[0] == "output_tau_s") begin
                fields(2); once(seen_tau); output_tau = number_of(1) * 1e9;
            end else if (words[0] == "wake_s") begin
                fields(2); once(seen_wake); wake = number_of(1) * 1e9;
            end else if (words[0] == "wake_tau_s") begin
                fields(2); once(seen_wake_tau); wake_tau = number_of(1) * 1e9;
            end else if (words[0] == "glitch_bin_s") begin
                fields(2); once(seen_bin); glitch_bin = number_of(1) * 1e9;
            end else if (words[0] == "dynamic") begin
                fields(2);
                if (words[1] != "off")
                    fail("the only form is 'dynamic off'");
                once(seen_dynamic);
                dynamic = 0;
            end else if (words[0] == "cell") begin
                fields(4);
                index = integer_of(1);
                if (index < 0 || index >= CELLS)
                    fail($sformatf("cell %0d does not exist", index));
                if (seen_cell[index])
                    fail($sformatf("cell %0d is repeated", index));
                seen_cell[index] = 1;
                cell_p[index] = number_of(2);
                cell_n[index] = number_of(3);
            end else if (words[0] == "switch" || words[0] == "glitch") begin
                if (word_count < 5)
                    fail($sformatf("'%s' needs W DIR SIDE and its numbers", words[0]));
                weight = integer_of(1);
                index = weight_index(weight);
                direction = words[2] == "on" ? 0 : words[2] == "off" ? 1 : -1;
                side = words[3] == "p" ? 0 : words[3] == "n" ? 1 : -1;
                if (index < 0 || direction < 0 || side < 0)
                    fail($sformatf("no cell edge '%s %s %s'", words[1], words[2], words[3]));
                if (words[0] == "switch") begin
                    fields(6);
                    if (seen_switch[index][direction][side])
                        fail("this switch line is repeated");
                    seen_switch[index][direction][side] = 1;
                    ramp_delay[index][direction][side] = number_of(4) * 1e9;
                    ramp_width[index][direction][side] = number_of(5) * 1e9;
                    if (ramp_width[index][direction][side] <= 0)
                        fail("the ramp width must be positive");
                end else begin
                    if (seen_glitch[index][direction][side])
                        fail("this glitch line is repeated");
                    seen_glitch[index][direction][side] = 1;
                    glitch_bins[index][direction][side] = word_count - 4;
                    for (int k = 4; k < word_count; k++)
                        glitch[index][direction][side][k - 4] = number_of(k);
                end
            end else begin
                fail($sformatf("unknown key '%s'", words[0]));
            end
        end
        $fclose(fd);
        line_number = 0;

        // Required keys
        if (!seen_vdda) fail("vdda_v is missing");
        if (!seen_term) fail("term_ohm is missing");
        if (!seen_vout) fail("cell_vout_v is missing");
        if (!seen_gout) fail("unit_gout_s is missing");
        for (int i = 0; i < CELLS; i++)
            if (!seen_cell[i])
                fail($sformatf("cell %0d is missing", i));
        if (term <= 0)
            fail("term_ohm must be positive");

        if (!dynamic) begin
            if (seen_tau || seen_wake || seen_wake_tau || seen_bin)
                fail("dynamic keys are given with 'dynamic off'");
            for (int w = 0; w < WEIGHTS; w++)
                for (int d = 0; d < 2; d++)
                    for (int s = 0; s < 2; s++)
                        if (seen_switch[w][d][s] || seen_glitch[w][d][s])
                            fail("switch and glitch lines are given with 'dynamic off'");
        end else begin
            if (!seen_tau) fail("output_tau_s is missing");
            if (!seen_wake) fail("wake_s is missing");
            if (!seen_wake_tau) fail("wake_tau_s is missing");
            if (!seen_bin) fail("glitch_bin_s is missing");
            for (int w = 0; w < WEIGHTS; w++)
                for (int d = 0; d < 2; d++)
                    for (int s = 0; s < 2; s++) begin
                        if (!seen_switch[w][d][s])
                            fail($sformatf("switch %0d %s %s is missing", 16 >> w, d ? "off" : "on", s ? "n" : "p"));
                        if (!seen_glitch[w][d][s])
                            fail($sformatf("glitch %0d %s %s is missing", 16 >> w, d ? "off" : "on", s ? "n" : "p"));
                    end
            if (output_tau <= 0 || wake_tau <= 0 || glitch_bin <= 0 || wake < 0)
                fail("output_tau_s, wake_tau_s and glitch_bin_s must be positive and wake_s not negative");
        end
    endtask

    // Cell states as shares of outp, with the time of each cell's last change.
    // An unknown flip-flop splits its current, as mid-level gates would.
    real from_share [CELLS];
    real to_share [CELLS];
    real switched_at [CELLS];
    logic [CELLS-1:0] previous;
    bit loaded;

    function automatic real steer(logic value);
        return value === 1'b1 ? 1.0 : value === 1'b0 ? 0.0 : 0.5;
    endfunction

    always @(state) begin
        for (int i = 0; i < CELLS; i++)
            if (state[i] !== previous[i]) begin
                from_share[i] = to_share[i];
                to_share[i] = steer(state[i]);
                switched_at[i] = $realtime;
            end
        previous = state;
    end

    // Wake. Only a fall of pd from 1 counts, so a bench that starts with pd low starts awake.
    logic last_pd;
    real released_at;

    always @(pd) begin
        if (pd === 1'b0 && last_pd === 1'b1)
            released_at = $realtime;
        last_pd = pd;
    end

    function automatic real awake(real now);
        real since, start;
        if (pd !== 1'b0)
            return 0.0;
        if (!dynamic)
            return 1.0;
        since = now - released_at;
        start = wake - wake_tau * $ln(WAKE_LEVELS);
        if (start < 0.0)
            start = 0.0;
        return since < start ? 0.0 : 1.0 - $exp(-(since - start) / wake_tau);
    endfunction

    // Current that cell i draws from one side (0 p, 1 n) at time now
    function automatic real side_current(int i, int side, real now);
        real base, old_share, new_share, since, position, ramp, extra;
        int w, direction, bin;
        base = side == 0 ? cell_p[i] : cell_n[i];
        old_share = side == 0 ? from_share[i] : 1.0 - from_share[i];
        new_share = side == 0 ? to_share[i] : 1.0 - to_share[i];
        if (!dynamic || to_share[i] == from_share[i])
            return base * new_share;

        w = weight_index(cell_weight[i]);
        direction = to_share[i] > from_share[i] ? 0 : 1;
        since = now - switched_at[i];
        position = (since - ramp_delay[w][direction][side]) / ramp_width[w][direction][side] + 0.5;
        ramp = position < 0.0 ? 0.0 : position > 1.0 ? 1.0 : position;

        // glitch charge of the bin, spread over it and scaled by the size of the change
        extra = 0.0;
        bin = $floor(since / glitch_bin);
        if (bin >= 0 && bin < glitch_bins[w][direction][side])
            extra = glitch[w][direction][side][bin] / (glitch_bin * 1e-9)
                    * (to_share[i] > from_share[i] ? to_share[i] - from_share[i] : from_share[i] - to_share[i]);
        return base * (old_share + (new_share - old_share) * ramp) + extra;
    endfunction

    // Drawn currents and conductances of both sides
    real drawn_p, drawn_n, conductance_p, conductance_n;

    task automatic sums(input real now);
        real scale;
        scale = awake(now);
        drawn_p = 0.0;
        drawn_n = 0.0;
        conductance_p = 0.0;
        conductance_n = 0.0;
        for (int i = 0; i < CELLS; i++) begin
            drawn_p += side_current(i, 0, now);
            drawn_n += side_current(i, 1, now);
            conductance_p += to_share[i] * cell_weight[i] * unit_gout;
            conductance_n += (1.0 - to_share[i]) * cell_weight[i] * unit_gout;
        end
        drawn_p *= scale;
        drawn_n *= scale;
        conductance_p *= scale;
        conductance_n *= scale;
    endtask

    // Settled current into one termination
    function automatic real settled(real drawn, real conductance);
        return (drawn + conductance * (vdda - cell_vout)) / (1.0 + conductance * term);
    endfunction

    initial begin
        for (int i = 0; i < CELLS; i++) begin
            cell_weight[i] = i < 15 ? 16 : 1 << (i - 15);
            from_share[i] = 0.5;
            to_share[i] = 0.5;
            switched_at[i] = -1e9;
        end
        released_at = -1e9;
        ioutp = 0.0;
        ioutn = 0.0;
        read_params();
        #0 loaded = 1;
    end

    // Settled outputs on every change
    always @(state, pd, loaded)
        if (loaded && !dynamic) begin
            sums($realtime);
            ioutp = settled(drawn_p, conductance_p);
            ioutn = settled(drawn_n, conductance_n);
        end

    // Termination currents with one time constant on a fixed step:
    // tau dI/dt = drawn(V) - I, where V = vdda - term * I
    initial begin
        real blend;
        wait (loaded);
        if (dynamic) begin
            blend = 1.0 - $exp(-STEP_NS / output_tau);
            sums($realtime);
            ioutp = settled(drawn_p, conductance_p);
            ioutn = settled(drawn_n, conductance_n);
            forever begin
                #(STEP_NS);
                sums($realtime);
                ioutp += blend * (drawn_p + conductance_p * (vdda - term * ioutp - cell_vout) - ioutp);
                ioutn += blend * (drawn_n + conductance_n * (vdda - term * ioutn - cell_vout) - ioutn);
            end
        end
    end

endmodule
