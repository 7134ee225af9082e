`timescale 1ns/1ps

// Real-number model of the miyodac macro. The real decoder feeds 19 cell
// flip-flops clocked by clk and gated by pd, as the drivers are, and each cell
// steers its measured current to outp or outn. Every output is a termination
// with a first-order time constant, integrated on a fixed 1 ps step, and each
// switching cell adds a current ramp and a glitch charge on both sides.
//
// All numbers come from the file named by +params=PATH, written by the model
// bench from block runs at one corner. Lines are "key value ...", # starts a
// comment, and SI units are used throughout.
//
//   vdda_v V, term_ohm R             supply and termination
//   cell N IP IN                     cell N (0..18) current into outp and outn when
//                                    steered there, at the output voltage cell_vout_v
//   cell_vout_v V, unit_gout_s G     a cell of weight w draws w*G*(V - cell_vout_v) more
//   dynamic off                      ideal switching at the clock edge, settled outputs
//
// Dynamic keys, all required unless "dynamic off" is given:
//
//   switch W DIR SIDE DELAY EDGE CHARGE CENTRE
//       W is the cell weight (16, 8, 4, 2, 1), DIR is "on" (steered to outp) or
//       "off", SIDE is p or n. The side's current moves linearly over EDGE with its
//       midpoint DELAY new_share the rising edge of clk, and the glitch CHARGE (coulombs
//       drawn from the output, like the cell current) comes as a triangle of base
//       2*EDGE centred CENTRE new_share the clock edge.
//   output_tau_s T                   termination times the output capacitance
//   wake_s T, wake_tau_s T           new_share pd falls, the cell currents reach 1/255 of
//                                    final at wake_s, approaching with wake_tau_s

module miyodac_model (
    input  logic       clk,
    input  logic       pd,
    input  logic       rst_n,
    input  logic [7:0] code,
    output real        ioutp,
    output real        ioutn
);

    localparam int CELLS = 19;
    localparam int WEIGHTS = 5;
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
    real vdda, term, cell_vout, unit_gout, output_tau, wake, wake_tau;
    real cell_p [CELLS];
    real cell_n [CELLS];
    int  cell_weight [CELLS];
    bit  dynamic;

    // [weight index][direction: 0 on, 1 off][side: 0 p, 1 n]
    real delay  [WEIGHTS][2][2];
    real width  [WEIGHTS][2][2];
    real charge [WEIGHTS][2][2];
    real centre [WEIGHTS][2][2];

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

    function automatic string strip_comment(string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#") begin
                if (i == 0)
                    return "";
                return line.substr(0, i - 1);
            end
        return line;
    endfunction

    function automatic bit is_scalar(string key);
        return key == "vdda_v" || key == "term_ohm" || key == "cell_vout_v" || key == "unit_gout_s"
            || key == "output_tau_s" || key == "wake_s" || key == "wake_tau_s";
    endfunction

    task automatic repeated(inout bit seen, input string path, input int number, input string what);
        if (seen)
            $fatal(1, "miyodac_model: %s line %0d: '%s' repeated", path, number, what);
        seen = 1;
    endtask

    task automatic read_params();
        string path, line, key, extra, word1, word2;
        int fd, count, number, index, direction, side, weight;
        real value1, value2, value3, value4;
        bit seen_vdda, seen_term, seen_vout, seen_gout, seen_dynamic, seen_tau, seen_wake, seen_wake_tau;
        bit seen_cell [CELLS];
        bit seen_switch [WEIGHTS][2][2];

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "miyodac_model: no +params=PATH given");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "miyodac_model: cannot open %s", path);

        dynamic = 1;
        number = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0)
                break;
            number++;
            line = strip_comment(line);
            key = "";
            if ($sscanf(line, "%s", key) < 1)
                continue;

            // Every line has a known count of fields, and one more field means garbage
            if (is_scalar(key)) begin
                count = $sscanf(line, "%s %f %s", key, value1, extra);
                if (count != 2)
                    $fatal(1, "miyodac_model: %s line %0d: '%s' takes one number", path, number, key);
                if (key == "vdda_v") begin
                    repeated(seen_vdda, path, number, key);
                    vdda = value1;
                end else if (key == "term_ohm") begin
                    repeated(seen_term, path, number, key);
                    term = value1;
                end else if (key == "cell_vout_v") begin
                    repeated(seen_vout, path, number, key);
                    cell_vout = value1;
                end else if (key == "unit_gout_s") begin
                    repeated(seen_gout, path, number, key);
                    unit_gout = value1;
                end else if (key == "output_tau_s") begin
                    repeated(seen_tau, path, number, key);
                    output_tau = value1;
                end else if (key == "wake_s") begin
                    repeated(seen_wake, path, number, key);
                    wake = value1;
                end else begin
                    repeated(seen_wake_tau, path, number, key);
                    wake_tau = value1;
                end
            end else if (key == "cell") begin
                count = $sscanf(line, "%s %d %f %f %s", key, index, value1, value2, extra);
                if (count != 4)
                    $fatal(1, "miyodac_model: %s line %0d: 'cell' takes an index and two currents", path, number);
                if (index < 0 || index >= CELLS)
                    $fatal(1, "miyodac_model: %s line %0d: cell %0d does not exist", path, number, index);
                if (seen_cell[index])
                    $fatal(1, "miyodac_model: %s line %0d: cell %0d repeated", path, number, index);
                seen_cell[index] = 1;
                cell_p[index] = value1;
                cell_n[index] = value2;
            end else if (key == "dynamic") begin
                count = $sscanf(line, "%s %s %s", key, word1, extra);
                if (count != 2 || word1 != "off")
                    $fatal(1, "miyodac_model: %s line %0d: the only form is 'dynamic off'", path, number);
                repeated(seen_dynamic, path, number, key);
                dynamic = 0;
            end else if (key == "switch") begin
                count = $sscanf(line, "%s %d %s %s %f %f %f %f %s", key, weight, word1, word2,
                                value1, value2, value3, value4, extra);
                if (count != 8)
                    $fatal(1, "miyodac_model: %s line %0d: 'switch' takes W DIR SIDE DELAY EDGE CHARGE CENTRE",
                           path, number);
                index = weight_index(weight);
                direction = word1 == "on" ? 0 : word1 == "off" ? 1 : -1;
                side = word2 == "p" ? 0 : word2 == "n" ? 1 : -1;
                if (index < 0 || direction < 0 || side < 0)
                    $fatal(1, "miyodac_model: %s line %0d: no switch '%0d %s %s'", path, number, weight, word1, word2);
                if (value2 <= 0)
                    $fatal(1, "miyodac_model: %s line %0d: the edge must be positive", path, number);
                if (seen_switch[index][direction][side])
                    $fatal(1, "miyodac_model: %s line %0d: switch %0d %s %s repeated", path, number, weight, word1, word2);
                seen_switch[index][direction][side] = 1;
                delay[index][direction][side] = value1 * 1e9;
                width[index][direction][side] = value2 * 1e9;
                charge[index][direction][side] = value3;
                centre[index][direction][side] = value4 * 1e9;
            end else begin
                $fatal(1, "miyodac_model: %s line %0d: unknown key '%s'", path, number, key);
            end
        end
        $fclose(fd);

        // Required keys
        if (!seen_vdda) $fatal(1, "miyodac_model: %s has no vdda_v", path);
        if (!seen_term) $fatal(1, "miyodac_model: %s has no term_ohm", path);
        if (!seen_vout) $fatal(1, "miyodac_model: %s has no cell_vout_v", path);
        if (!seen_gout) $fatal(1, "miyodac_model: %s has no unit_gout_s", path);
        for (int i = 0; i < CELLS; i++)
            if (!seen_cell[i])
                $fatal(1, "miyodac_model: %s has no cell %0d", path, i);
        if (term <= 0)
            $fatal(1, "miyodac_model: term_ohm must be positive");
        if (dynamic) begin
            if (!seen_tau) $fatal(1, "miyodac_model: %s has no output_tau_s", path);
            if (!seen_wake) $fatal(1, "miyodac_model: %s has no wake_s", path);
            if (!seen_wake_tau) $fatal(1, "miyodac_model: %s has no wake_tau_s", path);
            for (int w = 0; w < WEIGHTS; w++)
                for (int d = 0; d < 2; d++)
                    for (int s = 0; s < 2; s++)
                        if (!seen_switch[w][d][s])
                            $fatal(1, "miyodac_model: %s has no switch %0d %s %s", path,
                                   16 >> w, d == 0 ? "on" : "off", s == 0 ? "p" : "n");
            if (output_tau <= 0 || wake_tau <= 0 || wake < 0)
                $fatal(1, "miyodac_model: output_tau_s and wake_tau_s must be positive, wake_s not negative");
        end else if (seen_tau || seen_wake || seen_wake_tau) begin
            $fatal(1, "miyodac_model: %s gives dynamic keys with 'dynamic off'", path);
        end
    endtask

    // Share of a cell steered to outp: an unknown gate level splits the current
    function automatic real steer(logic bit_value);
        return bit_value === 1'b1 ? 1.0 : bit_value === 1'b0 ? 0.0 : 0.5;
    endfunction

    // Settled current into one termination, cells drawing gout*(V - cell_vout)
    function automatic real settled(real drawn, real conductance);
        return (drawn + conductance * (vdda - cell_vout)) / (1.0 + conductance * term);
    endfunction

    // Cell states as shares of outp, with the time of each cell's last change
    real from_share [CELLS];
    real to_share [CELLS];
    real switched_at [CELLS];
    logic [CELLS-1:0] previous;
    bit loaded;

    always @(state) begin
        for (int i = 0; i < CELLS; i++)
            if (state[i] !== previous[i]) begin
                from_share[i] = to_share[i];
                to_share[i] = steer(state[i]);
                switched_at[i] = $realtime;
            end
        previous = state;
    end

    // Wake: only a fall of pd from 1 counts, so a bench that starts with pd low starts awake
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
        return since < start * 1e9 ? 0.0 : 1.0 - $exp(-(since - start * 1e9) / (wake_tau * 1e9));
    endfunction

    // Current that cell i draws from one side (0 p, 1 n) at time now, in ns
    function automatic real side_current(int i, int side, real now);
        real base, old_share, new_share, position, ramp, distance, glitch;
        int w, direction;
        base = side == 0 ? cell_p[i] : cell_n[i];
        old_share = side == 0 ? from_share[i] : 1.0 - from_share[i];
        new_share = side == 0 ? to_share[i] : 1.0 - to_share[i];
        if (!dynamic || to_share[i] == from_share[i])
            return base * new_share;

        w = weight_index(cell_weight[i]);
        direction = to_share[i] > from_share[i] ? 0 : 1;
        position = (now - switched_at[i] - delay[w][direction][side]) / width[w][direction][side] + 0.5;
        ramp = position < 0.0 ? 0.0 : position > 1.0 ? 1.0 : position;

        // glitch triangle of base 2*edge, scaled by the size of the change
        distance = now - switched_at[i] - centre[w][direction][side];
        distance = distance < 0.0 ? -distance : distance;
        glitch = 0.0;
        if (distance < width[w][direction][side])
            glitch = charge[w][direction][side] * (new_share - old_share) * (new_share > old_share ? 1.0 : -1.0)
                     / (width[w][direction][side] * 1e-9) * (1.0 - distance / width[w][direction][side]);
        return base * (old_share + (new_share - old_share) * ramp) + glitch;
    endfunction

    // Drawn currents and conductances of both sides at time now
    task automatic sums(real now, output real drawn_p, output real drawn_n,
                                 output real conductance_p, output real conductance_n);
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

    initial begin
        for (int i = 0; i < CELLS; i++) begin
            cell_weight[i] = i < 15 ? 16 : 1 << (i - 15);
            from_share[i] = 0.5;
            to_share[i] = 0.5;
            switched_at[i] = -1e9;
        end
        released_at = -1e9;
        read_params();
        #0 loaded = 1;
    end

    // Settled outputs, updated on every change
    always @(state, pd, loaded) begin
        real drawn_p, drawn_n, conductance_p, conductance_n;
        if (loaded && !dynamic) begin
            sums($realtime, drawn_p, drawn_n, conductance_p, conductance_n);
            ioutp = settled(drawn_p, conductance_p);
            ioutn = settled(drawn_n, conductance_n);
        end
    end

    // Outputs as termination currents with one time constant, on a fixed step:
    // tau dI/dt = drawn(V) - I, with V = vdda - term * I
    initial begin
        real drawn_p, drawn_n, conductance_p, conductance_n, blend;
        wait (loaded);
        if (dynamic) begin
            blend = 1.0 - $exp(-STEP_NS / (output_tau * 1e9));
            sums($realtime, drawn_p, drawn_n, conductance_p, conductance_n);
            ioutp = settled(drawn_p, conductance_p);
            ioutn = settled(drawn_n, conductance_n);
            forever begin
                #(STEP_NS);
                sums($realtime, drawn_p, drawn_n, conductance_p, conductance_n);
                ioutp += blend * (drawn_p + conductance_p * (vdda - term * ioutp - cell_vout) - ioutp);
                ioutn += blend * (drawn_n + conductance_n * (vdda - term * ioutn - cell_vout) - ioutn);
            end
        end
    end

endmodule
