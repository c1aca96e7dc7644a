// Reset test of the controller: no output bit may be unknown once rst_n is asserted.

`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD = 200.0;
    localparam real RST_FALL = 5.0;
    localparam int  RUN_CYCLES = 20;

    logic       clk = 1'bx;
    logic       rst_n = 1'b1;
    logic       spike_latch = 1'bx;
    logic [5:0] trim;
    logic       cal, rst_req, mask, fire, ready, trim_saturated;

    neuron_ctrl controller (
        .clk, .rst_n, .spike_latch, .trim, .cal, .rst_req, .mask, .fire, .ready, .trim_saturated
    );

    // every output bit, trim[5] first
    logic [11:0] outputs;
    logic [11:0] unknown = '0;
    integer checks = 0;
    assign outputs = {trim, cal, rst_req, mask, fire, ready, trim_saturated};

    function automatic string bit_name(input integer index);
        if (index >= 6)
            return $sformatf("trim[%0d]", index - 6);
        case (index)
            5: return "cal";
            4: return "rst_req";
            3: return "mask";
            2: return "fire";
            1: return "ready";
            default: return "trim_saturated";
        endcase
    endfunction

    task automatic look(input string when);
        checks++;
        for (int b = $bits(outputs) - 1; b >= 0; b--)
            if ($isunknown(outputs[b]) && !unknown[b]) begin
                unknown[b] = 1'b1;
                $display("unknown: %0s is %b %0s", bit_name(b), outputs[b], when);
            end
    endtask

    logic levels [3] = '{1'b0, 1'b1, 1'bx};
    integer seed = 5;

    initial begin
        // clk and spike_latch unknown while rst_n falls, as at power-up
        #(RST_FALL);
        rst_n = 1'b0;
        #1;
        look("just after rst_n fell, clk and spike_latch unknown");

        // each level of clk and spike_latch held in reset
        foreach (levels[c])
            foreach (levels[s]) begin
                clk = levels[c];
                spike_latch = levels[s];
                #10;
                look($sformatf("in reset with clk %b and spike_latch %b", clk, spike_latch));
            end

        // every step of clk from one level to another, with spike_latch at each level
        foreach (levels[s])
            foreach (levels[from])
                foreach (levels[to]) begin
                    spike_latch = levels[s];
                    clk = levels[from];
                    #10;
                    clk = levels[to];
                    #1;
                    look($sformatf("in reset after clk stepped from %b to %b with spike_latch %b",
                                   levels[from], levels[to], spike_latch));
                end

        // rising edges in reset with spike_latch unknown
        clk = 1'b0;
        repeat (3) begin
            #(PERIOD / 2) clk = 1'b1;
            #1 look("at a rising edge in reset with spike_latch unknown");
            #(PERIOD / 2 - 1) clk = 1'b0;
        end

        // release between edges, then run with spike_latch driven
        spike_latch = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        #1 look("just after rst_n released");
        repeat (RUN_CYCLES) begin
            #(PERIOD / 4 - 1) clk = 1'b1;
            #0.5 look("just after a rising edge");
            #0.5 spike_latch = $random(seed);
            #(PERIOD / 2 - 1) clk = 1'b0;
            look("at a falling edge");
            #(PERIOD / 4);
        end

        $display("%0d looks at %0d output bits", checks, $bits(outputs));
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
