`timescale 1ns/1ps

// Clocks a list of codes through the model and writes one line for each code: the outputs
// settled at the end of the period in which that code holds the cells, and their mean over
// that period, from the charge through each termination.

module miyodac_record_tb;

    localparam real PERIOD = 10.0;
    localparam int MAX_CODES = 65536;

    // rising edges on the multiples of the period
    logic       clk = 1'b1;
    logic       pd = 1'b0;
    logic       rst_n = 1'b0;
    logic [7:0] code = '0;
    real        ioutp, ioutn, qoutp, qoutn;

    miyodac_model #(.STEP_NS(0.0)) model (
        .clk  (clk),
        .pd   (pd),
        .rst_n(rst_n),
        .code (code),
        .ioutp(ioutp),
        .ioutn(ioutn),
        .qoutp(qoutp),
        .qoutn(qoutn)
    );

    always #(PERIOD / 2) clk = ~clk;

    logic [7:0] codes [MAX_CODES];
    int         count, file, status, value;
    string      code_path, out_path;
    real        settled_p, settled_n, charge_p, charge_n;

    initial begin
        if (!$value$plusargs("codes=%s", code_path)) $fatal(1, "no +codes=FILE");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE");

        // code list, one decimal code a line
        file = $fopen(code_path, "r");
        if (file == 0) $fatal(1, "cannot open %s", code_path);
        count = 0;
        while (!$feof(file)) begin
            status = $fscanf(file, "%d\n", value);
            if (status != 1) $fatal(1, "%s: line %0d is not a code", code_path, count + 1);
            if (value < 0 || value > 255) $fatal(1, "%s: code %0d out of range", code_path, value);
            if (count == MAX_CODES) $fatal(1, "%s: more than %0d codes", code_path, MAX_CODES);
            codes[count] = value[7:0];
            count++;
        end
        $fclose(file);
        if (count == 0) $fatal(1, "%s holds no code", code_path);

        file = $fopen(out_path, "w");
        if (file == 0) $fatal(1, "cannot write %s", out_path);

        // reset, then three cycles at code 0
        repeat (2) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (3) @(posedge clk);

        // A code set just after one rising edge is in the decoder's register from the falling
        // edge and holds the cells from the next rising edge to the one after, so its line is
        // written two edges later, with the settled outputs taken 0.5 ns before that edge.
        for (int index = 0; index <= count + 1; index++) begin
            @(posedge clk);
            model.update($realtime);
            if (index >= 2)
                $fdisplay(file, "%0d %.12e %.12e %.12e %.12e", codes[index - 2], settled_p, settled_n,
                          (qoutp - charge_p) / (PERIOD * 1e-9), (qoutn - charge_n) / (PERIOD * 1e-9));
            charge_p = qoutp;
            charge_n = qoutn;
            #1 if (index < count) code = codes[index];
            #(PERIOD - 1.5);
            model.update($realtime);
            settled_p = ioutp;
            settled_n = ioutn;
        end
        $fclose(file);
        $finish;
    end

endmodule
