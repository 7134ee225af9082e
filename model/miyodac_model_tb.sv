`timescale 1ns/1ps

// Drives the model from a list of input changes and writes both output currents and
// their charges from start_ns on, as a table that miyodac_measure reads.
module miyodac_model_tb;

    logic       clk = 0;
    logic       pd = 0;
    logic       rst_n = 1;
    logic [7:0] code = 0;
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

    string stimulus_path, out_path, line;
    real   sample_ns, start_ns, stop_ns;

    // Stimulus: one "TIME_NS CLK PD RST_N CODE" line for every change, in time order
    initial begin
        int fd, count, number, clk_value, pd_value, rst_value, code_value;
        real at;
        string extra;
        if (!$value$plusargs("stimulus=%s", stimulus_path))
            $fatal(1, "miyodac_model_tb: no +stimulus=PATH given");
        fd = $fopen(stimulus_path, "r");
        if (fd == 0)
            $fatal(1, "miyodac_model_tb: cannot open %s", stimulus_path);
        number = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0)
                break;
            number++;
            if ($sscanf(line, "%s", extra) < 1 || extra[0] == 8'h23)
                continue;
            count = $sscanf(line, "%f %d %d %d %d %s", at, clk_value, pd_value, rst_value, code_value, extra);
            if (count != 5 || at < $realtime)
                $fatal(1, "miyodac_model_tb: %s line %0d: expected 'TIME_NS CLK PD RST_N CODE' in time order",
                       stimulus_path, number);
            #(at - $realtime);
            clk = clk_value[0];
            pd = pd_value[0];
            rst_n = rst_value[0];
            code = code_value[7:0];
        end
        $fclose(fd);
    end

    // Record
    initial begin
        int fd;
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "miyodac_model_tb: no +out=PATH given");
        if (!$value$plusargs("sample_ns=%f", sample_ns) || sample_ns <= 0)
            $fatal(1, "miyodac_model_tb: no positive +sample_ns=STEP given");
        if (!$value$plusargs("stop_ns=%f", stop_ns) || stop_ns <= 0)
            $fatal(1, "miyodac_model_tb: no positive +stop_ns=TIME given");
        if (!$value$plusargs("start_ns=%f", start_ns))
            start_ns = 0.0;
        if (start_ns < 0 || start_ns >= stop_ns)
            $fatal(1, "miyodac_model_tb: +start_ns must lie from 0 to stop_ns");
        fd = $fopen(out_path, "w");
        if (fd == 0)
            $fatal(1, "miyodac_model_tb: cannot write %s", out_path);
        $fdisplay(fd, " time ip in qp qn");
        #(start_ns + sample_ns / 2);
        while ($realtime <= stop_ns) begin
            model.update($realtime);
            $fdisplay(fd, " %.12e %.12e %.12e %.12e %.12e", $realtime * 1e-9, ioutp, ioutn, qoutp, qoutn);
            #(sample_ns);
        end
        $fclose(fd);
        $finish;
    end

endmodule
