`timescale 1ns/1ps

// Real-number model of the miyodac macro. The real decoder feeds 19 cell flip-flops clocked
// by clk and gated by pd, as the drivers are, and each cell steers its current to outp or
// outn. A switching cell moves its current over a ramp and adds a feedthrough and a recovery
// pulse on each side, its tail's swing couples a doublet into the other cells, and each
// termination passes the sum through one pole. Every term is solved in closed form, so the
// outputs are exact at any instant, and so is the charge through each termination.
//
// The corner's values come from miyodac_model_params.svh, which miyodac_measure writes from
// the block runs (iverilog -I FOLDER). Times are in ns, currents in A, charges in C. A
// WAKE_TAU of 0 says that no wake was taken, and a release of pd then stops the run.

module miyodac_model #(
    // The outputs are updated on this step and on every change of the cells. With 0 the
    // testbench calls update(time) itself wherever it samples them, which is far quicker.
    parameter real STEP_NS = 0.001
) (
    input  logic       clk,
    input  logic       pd,
    input  logic       rst_n,
    input  logic [7:0] code,
    output real        ioutp,   // drawn from vdda through the outp termination
    output real        ioutn,
    output real        qoutp,   // through the outp termination since time zero, without the wake
    output real        qoutn
);

    `include "miyodac_model_params.svh"

    localparam int CELLS = 19;
    localparam real NS = 1e-9;
    localparam real WAKE_LEVELS = 255.0;

    // A term whose exponent is below -SETTLED is taken as finished
    localparam real SETTLED = 20.0;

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

    function automatic int weight_of(int i);
        return i < 15 ? 16 : 1 << (i - 15);
    endfunction

    // Row of a weight in the tables: 16, 8, 4, 2, 1
    function automatic int row_of(int i);
        case (weight_of(i))
            16: return 0;
            8: return 1;
            4: return 2;
            2: return 3;
            default: return 4;
        endcase
    endfunction

    // Terms of a switching cell, x ns after its clock edge

    // steering ramp from 0 to 1, centred on delay
    function automatic real ramp(real x, real delay, real width);
        if (x <= delay - width / 2)
            return 0.0;
        if (x >= delay + width / 2)
            return 1.0;
        return (x - delay) / width + 0.5;
    endfunction

    // running area of a unit step through the output pole, which the ramp is made of
    function automatic real lag(real y);
        if (y <= 0.0)
            return 0.0;
        if (y > SETTLED * OUTPUT_TAU)
            return y - OUTPUT_TAU;
        return y - OUTPUT_TAU * (1.0 - $exp(-y / OUTPUT_TAU));
    endfunction

    function automatic real ramp_out(real x, real delay, real width);
        return (lag(x - delay + width / 2) - lag(x - delay - width / 2)) / width;
    endfunction

    function automatic real ramp_area(real x, real delay, real width);
        if (x <= delay - width / 2)
            return 0.0;
        if (x >= delay + width / 2)
            return x - delay;
        return (x - delay + width / 2) * (x - delay + width / 2) / (2.0 * width);
    endfunction

    // pulse of unit area that starts at start and decays with tau, per ns
    function automatic real pulse_out(real x, real start, real tau);
        real y;
        y = x - start;
        if (y <= 0.0 || y > SETTLED * (tau > OUTPUT_TAU ? tau : OUTPUT_TAU))
            return 0.0;
        // equal time constants have the limit y e^(-y/tau) / tau^2
        if (tau - OUTPUT_TAU < 1e-6 * OUTPUT_TAU && OUTPUT_TAU - tau < 1e-6 * OUTPUT_TAU)
            return y * $exp(-y / tau) / (tau * tau);
        return ($exp(-y / tau) - $exp(-y / OUTPUT_TAU)) / (tau - OUTPUT_TAU);
    endfunction

    function automatic real pulse_area(real x, real start, real tau);
        if (x <= start)
            return 0.0;
        if (x - start > SETTLED * tau)
            return 1.0;
        return 1.0 - $exp(-(x - start) / tau);
    endfunction

    // Cells, as shares of outp, each with its last clock edge
    real from_share [CELLS];
    real to_share [CELLS];
    real switched_at [CELLS];
    int  direction [CELLS];             // 0 towards outp (on), 1 towards outn (off)
    real edge_charge [CELLS][2];        // what the cell drew from each side up to its last edge
    real coupled [CELLS][2];            // other cells' tail capacitance to this cell's tail, by side
    logic [CELLS-1:0] previous;

    // An unknown flip-flop splits its current, as mid-level gates would
    function automatic real steer(logic value);
        return value === 1'b1 ? 1.0 : value === 1'b0 ? 0.0 : 0.5;
    endfunction

    function automatic real side_share(real share, int side);
        return side == 0 ? share : 1.0 - share;
    endfunction

    // Current that cell i draws from a side through its own switch, as the termination sees
    // it (area 0), or the charge it has drawn since its last edge (area 1)
    function automatic real own(int i, int side, real x, bit area);
        real base, prior, change, size, pulses;
        int w, d;
        base = side == 0 ? cell_p[i] : cell_n[i];
        prior = side_share(from_share[i], side);
        change = side_share(to_share[i], side) - prior;
        size = change < 0.0 ? -change : change;
        w = row_of(i);
        d = direction[i];
        if (!DYNAMIC)
            return area ? base * (prior + change) * x * NS : base * (prior + change);
        if (size == 0.0)
            return area ? base * prior * x * NS : base * prior;
        if (area) begin
            pulses = feed_charge[w][d][side] * pulse_area(x, feed_start[w][d][side], feed_tau[w][d][side])
                     + recovery_charge[w][d][side] * pulse_area(x, recovery_start[w][d][side], recovery_tau[w][d][side]);
            return base * (prior * x + change * ramp_area(x, ramp_delay[w][d][side], ramp_width[w][d][side])) * NS
                   + size * pulses;
        end
        pulses = feed_charge[w][d][side] * pulse_out(x, feed_start[w][d][side], feed_tau[w][d][side])
                 + recovery_charge[w][d][side] * pulse_out(x, recovery_start[w][d][side], recovery_tau[w][d][side]);
        return base * (prior + change * ramp_out(x, ramp_delay[w][d][side], ramp_width[w][d][side]))
               + size * pulses / NS;
    endfunction

    // Doublet that the swing of cell i's tail couples into the cells on a side, in the same two forms
    function automatic real coupling(int i, int side, real x, bit area);
        real size, first, second;
        int w, d;
        size = to_share[i] - from_share[i];
        size = size < 0.0 ? -size : size;
        if (!DYNAMIC || size == 0.0 || coupled[i][side] == 0.0)
            return 0.0;
        w = row_of(i);
        d = direction[i];
        if (area) begin
            first = pulse_area(x, coupling_first_start[w][d], coupling_first_tau[w][d]);
            second = pulse_area(x, coupling_second_start[w][d], coupling_second_tau[w][d]);
            return coupled[i][side] * size * coupling_volts[w][d] * (first - second);
        end
        first = pulse_out(x, coupling_first_start[w][d], coupling_first_tau[w][d]);
        second = pulse_out(x, coupling_second_start[w][d], coupling_second_tau[w][d]);
        return coupled[i][side] * size * coupling_volts[w][d] * (first - second) / NS;
    endfunction

    // Sums over the cells: what the termination sees of their currents, and their charge so far
    real seen [2];
    real drawn [2];

    // A cell whose terms have all finished draws its settled current, and its charge grows
    // from the offset that its ramp and pulses left.
    real quiet_at [CELLS];
    real settled_charge [CELLS][2];

    function automatic real horizon(int i);
        real last, end_of;
        int w, d;
        if (!DYNAMIC)
            return 0.0;
        w = row_of(i);
        d = direction[i];
        last = 0.0;
        for (int side = 0; side < 2; side++) begin
            end_of = ramp_delay[w][d][side] + ramp_width[w][d][side] / 2;
            last = end_of > last ? end_of : last;
            end_of = feed_start[w][d][side] + feed_tau[w][d][side] * SETTLED;
            last = end_of > last ? end_of : last;
            end_of = recovery_start[w][d][side] + recovery_tau[w][d][side] * SETTLED;
            last = end_of > last ? end_of : last;
        end
        end_of = coupling_first_start[w][d] + coupling_first_tau[w][d] * SETTLED;
        last = end_of > last ? end_of : last;
        end_of = coupling_second_start[w][d] + coupling_second_tau[w][d] * SETTLED;
        last = end_of > last ? end_of : last;
        return last + OUTPUT_TAU * SETTLED;
    endfunction

    function automatic real offset_of(int i, int side);
        real change, size;
        int w, d;
        if (!DYNAMIC)
            return 0.0;
        w = row_of(i);
        d = direction[i];
        change = side_share(to_share[i], side) - side_share(from_share[i], side);
        size = change < 0.0 ? -change : change;
        return -(side == 0 ? cell_p[i] : cell_n[i]) * change * ramp_delay[w][d][side] * NS
               + size * (feed_charge[w][d][side] + recovery_charge[w][d][side]);
    endfunction

    task automatic sums(input real now);
        real x, settled;
        for (int side = 0; side < 2; side++) begin
            seen[side] = 0.0;
            drawn[side] = 0.0;
        end
        for (int i = 0; i < CELLS; i++) begin
            x = now - switched_at[i];
            for (int side = 0; side < 2; side++)
                if (now >= quiet_at[i]) begin
                    settled = (side == 0 ? cell_p[i] : cell_n[i]) * side_share(to_share[i], side);
                    seen[side] += settled;
                    drawn[side] += edge_charge[i][side] + settled * x * NS + settled_charge[i][side];
                end else begin
                    seen[side] += own(i, side, x, 0) + coupling(i, side, x, 0);
                    drawn[side] += edge_charge[i][side] + own(i, side, x, 1) + coupling(i, side, x, 1);
                end
        end
    endtask

    // Output conductance of the cells on each side
    real conductance [2];

    task automatic conductances();
        for (int side = 0; side < 2; side++) begin
            conductance[side] = 0.0;
            for (int i = 0; i < CELLS; i++)
                conductance[side] += side_share(to_share[i], side) * weight_of(i) * UNIT_GOUT;
        end
    endtask

    // Wake. Only a fall of pd from 1 counts, so a bench that starts with pd low starts awake.
    logic last_pd;
    real released_at;

    always @(pd) begin
        if (pd === 1'b0 && last_pd === 1'b1) begin
            if (DYNAMIC && WAKE_TAU == 0.0)
                $fatal(1, "miyodac_model: pd was released, and these parameters hold no wake");
            released_at = $realtime;
        end
        last_pd = pd;
    end

    function automatic real awake(real now);
        real since, start;
        if (pd !== 1'b0)
            return 0.0;
        if (!DYNAMIC)
            return 1.0;
        since = now - released_at;
        start = WAKE - WAKE_TAU * $ln(WAKE_LEVELS);
        if (start < 0.0)
            start = 0.0;
        return since < start ? 0.0 : 1.0 - $exp(-(since - start) / WAKE_TAU);
    endfunction

    // Outputs. Between two edges the cells' conductance G on a side is constant, and the
    // termination current obeys tau dI/dt = D + G (VDDA - TERM_OHM I - CELL_VOUT) - I, where D
    // is what the cells draw. So I = (seen + G (VDDA - CELL_VOUT)) / (1 + G TERM_OHM), with
    // seen = D through the pole, and its charge over an interval is the drawn charge, less tau
    // times the change of seen, plus G (VDDA - CELL_VOUT) times the time, over 1 + G TERM_OHM.
    // The factor 1 + G TERM_OHM, within 1e-3 of 1, is left out of the time constant.
    real charge_mark [2];
    real seen_mark [2];
    real drawn_mark [2];
    real marked_at;

    function automatic real charge_since_mark(int side, real now);
        real tau;
        tau = DYNAMIC ? OUTPUT_TAU : 0.0;
        return charge_mark[side]
               + ((drawn[side] - drawn_mark[side]) - tau * NS * (seen[side] - seen_mark[side])
                  + conductance[side] * (VDDA - CELL_VOUT) * (now - marked_at) * NS)
                 / (1.0 + conductance[side] * TERM_OHM);
    endfunction

    task automatic update(input real now);
        real scale;
        sums(now);
        scale = awake(now);
        ioutp = scale * (seen[0] + conductance[0] * (VDDA - CELL_VOUT)) / (1.0 + conductance[0] * TERM_OHM);
        ioutn = scale * (seen[1] + conductance[1] * (VDDA - CELL_VOUT)) / (1.0 + conductance[1] * TERM_OHM);
        qoutp = charge_since_mark(0, now);
        qoutn = charge_since_mark(1, now);
    endtask

    // A clock edge that changes cells closes the charge of their last edge, starts the new
    // one, and sets the coupling of each switching cell's tail to the idle cells on each side.
    always @(state) begin
        real now, x;
        now = $realtime;
        sums(now);
        for (int side = 0; side < 2; side++)
            charge_mark[side] = charge_since_mark(side, now);

        for (int i = 0; i < CELLS; i++)
            if (state[i] !== previous[i]) begin
                x = now - switched_at[i];
                for (int side = 0; side < 2; side++)
                    edge_charge[i][side] += own(i, side, x, 1) + coupling(i, side, x, 1);
                from_share[i] = to_share[i];
                to_share[i] = steer(state[i]);
                direction[i] = to_share[i] >= from_share[i] ? 0 : 1;
                switched_at[i] = now;
                quiet_at[i] = now + horizon(i);
                for (int side = 0; side < 2; side++)
                    settled_charge[i][side] = offset_of(i, side);
            end
        previous = state;

        // Cells that switch together already hold their mutual coupling in their own laws,
        // which the block run takes with the cells of one step switching at once.
        for (int i = 0; i < CELLS; i++)
            if (switched_at[i] == now)
                for (int side = 0; side < 2; side++) begin
                    coupled[i][side] = 0.0;
                    for (int j = 0; j < CELLS; j++)
                        if (switched_at[j] != now)
                            coupled[i][side] += side_share(to_share[j], side) * tail_capacitance[j][i];
                end

        conductances();
        sums(now);
        for (int side = 0; side < 2; side++) begin
            seen_mark[side] = seen[side];
            drawn_mark[side] = drawn[side];
        end
        marked_at = now;
        update(now);
    end

    always @(pd)
        update($realtime);

    initial begin
        if (DYNAMIC) begin
            if (OUTPUT_TAU <= 0.0 || WAKE_TAU < 0.0 || WAKE < 0.0)
                $fatal(1, "miyodac_model: OUTPUT_TAU must be positive, and WAKE and WAKE_TAU not negative");
            for (int w = 0; w < 5; w++)
                for (int d = 0; d < 2; d++) begin
                    if (coupling_first_tau[w][d] <= 0.0 || coupling_second_tau[w][d] <= 0.0)
                        $fatal(1, "miyodac_model: coupling time constants must be positive");
                    for (int side = 0; side < 2; side++)
                        if (ramp_width[w][d][side] <= 0.0 || ramp_delay[w][d][side] < ramp_width[w][d][side] / 2
                                || feed_tau[w][d][side] <= 0.0 || recovery_tau[w][d][side] <= 0.0)
                            $fatal(1, "miyodac_model: a ramp must start after its edge, and widths and time constants must be positive");
                end
        end
        if (TERM_OHM <= 0.0)
            $fatal(1, "miyodac_model: TERM_OHM must be positive");

        for (int i = 0; i < CELLS; i++) begin
            from_share[i] = 0.5;
            to_share[i] = 0.5;
            switched_at[i] = 0.0;
            direction[i] = 0;
            quiet_at[i] = 0.0;
            for (int side = 0; side < 2; side++) begin
                edge_charge[i][side] = 0.0;
                coupled[i][side] = 0.0;
                settled_charge[i][side] = 0.0;
            end
        end
        released_at = -1e9;
        conductances();
        for (int side = 0; side < 2; side++) begin
            charge_mark[side] = 0.0;
            seen_mark[side] = 0.0;
            drawn_mark[side] = 0.0;
        end
        marked_at = 0.0;
        sums(0.0);
        for (int side = 0; side < 2; side++)
            seen_mark[side] = seen[side];
        update(0.0);
        if (DYNAMIC && STEP_NS > 0.0)
            forever begin
                #(STEP_NS);
                update($realtime);
            end
    end

endmodule
