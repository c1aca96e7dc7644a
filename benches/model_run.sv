// Runs the controller and the neuron model on a stimulus file and writes the
// membrane and the decisions at every compare instant.
//   +stimulus=FILE  weights, then one spike vector a cycle (synapse 0 first)
//   +trace=FILE     cycle, vmem, spike_latch, fire, ready, trim
//   +first=N        rising clk edge of the first cycle of operation
//   +vth=V          threshold
//   +model_params=FILE, read by the model

`timescale 1ns/1ps

module model_run;

    localparam real PERIOD = 200.0;
    localparam real FIRST_EDGE = 100.5;
    localparam real RST_FALL = 5.0;
    localparam real RST_RELEASE = 50.0;
    localparam real INPUT_DELAY = 1.0;
    localparam real READ_DELAY = 5.0;

    logic        clk;
    logic        rst_n = 1'b1;
    logic [7:0]  spike = 8'h00;
    logic [31:0] weight = 32'h0;
    logic [7:0]  sign = 8'h00;
    real         vth;
    logic        spike_latch, cal, rst_req, mask, fire, ready;
    logic [5:0]  trim;
    real         vmem;

    neuron_pair #(.PERIOD(PERIOD), .FIRST_EDGE(FIRST_EDGE)) pair (
        .rst_n, .spike, .weight, .sign, .vth, .clk, .spike_latch, .trim, .cal,
        .rst_req, .mask, .fire, .ready, .vmem
    );

    initial begin
        #(RST_FALL) rst_n = 1'b0;
        #(RST_RELEASE - RST_FALL) rst_n = 1'b1;
    end

    initial begin
        string stimulus, trace, line, bits;
        integer input_fd, trace_fd, first, cycle, count, value;
        integer weights [8];

        if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("trace=%s", trace)
            || !$value$plusargs("first=%d", first) || !$value$plusargs("vth=%f", vth)) begin
            $display("model_run: +stimulus, +trace, +first and +vth are needed");
            $fatal(1);
        end
        input_fd = $fopen(stimulus, "r");
        trace_fd = $fopen(trace, "w");
        if (input_fd == 0 || trace_fd == 0) begin
            $display("model_run: cannot open %0s or %0s", stimulus, trace);
            $fatal(1);
        end

        // weights line
        count = 0;
        while (count == 0 && $fgets(line, input_fd))
            if (line.len() > 1 && line.substr(0, 0) != "#")
                count = $sscanf(line, "weights %d %d %d %d %d %d %d %d", weights[0], weights[1],
                                weights[2], weights[3], weights[4], weights[5], weights[6], weights[7]);
        if (count != 8) begin
            $display("model_run: %0s has no weights line", stimulus);
            $fatal(1);
        end
        for (int i = 0; i < 8; i++) begin
            sign[i] = weights[i] < 0;
            value = weights[i] < 0 ? -weights[i] : weights[i];
            weight[4 * i +: 4] = value[3:0];
        end

        // one compare a cycle, the last one after the last vector
        #(FIRST_EDGE + first * PERIOD - $realtime);
        cycle = 0;
        forever begin
            #(INPUT_DELAY);
            if ($fgets(line, input_fd) && $sscanf(line, "%s", bits) == 1 && bits.len() == 8) begin
                for (int i = 0; i < 8; i++)
                    spike[i] = bits.substr(i, i) == "1";
            end else if (!$feof(input_fd)) begin
                $display("model_run: cycle %0d unparsed: %0s", cycle, line);
                $fatal(1);
            end else begin
                spike = 8'h00;
            end
            #(READ_DELAY - INPUT_DELAY);
            $fdisplay(trace_fd, "%0d %.9f %0d %0d %0d %0d", cycle, vmem, spike_latch, fire, ready, trim);
            if ($feof(input_fd) && spike == 8'h00) begin
                $fclose(trace_fd);
                $finish;
            end
            cycle++;
            #(PERIOD - READ_DELAY);
        end
    end

endmodule
