// Self-checking testbench of the controller driving the real-number neuron model.

`timescale 1ns/1ps

module logic_tb;

    localparam real PERIOD = 200.0;
    localparam real FIRST_EDGE = 100.5;
    localparam real RST_FALL = 5.0;
    localparam real RST_RELEASE = 50.0;
    localparam real SAMPLE_DELAY = 0.5;
    localparam real INPUT_DELAY = 1.0;
    localparam real COMPARE_READ = 3.0;
    localparam real ASSERT_DELAY = 60.0;
    localparam real RELEASE_DELAY = 49.5;

    localparam int  FIRST_DECISION = 3;
    localparam int  LAST_DECISION = FIRST_DECISION + 10;
    localparam int  SEARCH_CYCLES = LAST_DECISION + 1;
    localparam int  STREAM_CYCLES = 24;
    localparam real LSB = 4.0e-3;
    localparam int  THETA = 64;
    localparam real VTH_IDLE = 0.856;
    localparam real VTH_LOW = 0.3;
    localparam real TOLERANCE = 1.0e-9;

    logic        clk;
    logic        rst_n = 1'b1;
    logic [7:0]  spike = 8'h00;
    logic [31:0] weight = 32'h0;
    logic [7:0]  sign = 8'h00;
    real         vth = VTH_IDLE;
    logic        spike_latch, cal, rst_req, mask, fire, ready, trim_saturated;
    logic [5:0]  trim;
    real         vmem;

    neuron_pair #(.PERIOD(PERIOD), .FIRST_EDGE(FIRST_EDGE)) pair (
        .rst_n, .spike, .weight, .sign, .vth, .clk, .spike_latch, .trim, .cal,
        .rst_req, .mask, .fire, .ready, .trim_saturated, .vmem
    );

    // bookkeeping
    integer errors = 0;
    integer checks = 0;
    integer searches = 0;
    integer scenes = 0;
    string  scene;

    task automatic start_scene(input string name);
        scene = name;
        scenes++;
    endtask

    task automatic check(input logic ok, input string message);
        checks++;
        if (ok !== 1'b1) begin
            errors++;
            $display("miss: %0s: %0s", scene, message);
        end
    endtask

    // synapses
    integer weights [8] = '{9, -4, 13, 6, -11, 3, 15, -7};
    integer seed = 11;

    function automatic integer units(input logic [7:0] vector);
        integer sum;
        sum = 0;
        for (int i = 0; i < 8; i++)
            if (vector[i])
                sum += weights[i];
        return sum;
    endfunction

    function automatic real level(input integer code);
        return pair.neuron.reset_level + pair.neuron.trim_step * ($itor(code) - 32.0);
    endfunction

    // calibration resets leave out the trim DAC's half step
    function automatic real search_level(input integer code);
        return level(code) - pair.neuron.half_step;
    endfunction

    // One clock cycle: the decision registered at the edge, the outputs just
    // after it, new spikes at 1 ns (masked or not) and the model's own
    // decision at 3 ns.
    real        edge_time;
    logic       registered, compared;
    real        compared_vmem;
    logic [5:0] out_trim;
    logic       out_cal, out_rst_req, out_mask, out_fire, out_ready, out_trim_saturated;

    task automatic cycle();
        @(posedge clk);
        edge_time = $realtime;
        registered = spike_latch;
        #(SAMPLE_DELAY);
        out_trim = trim;
        out_cal = cal;
        out_rst_req = rst_req;
        out_mask = mask;
        out_fire = fire;
        out_ready = ready;
        out_trim_saturated = trim_saturated;
        #(INPUT_DELAY - SAMPLE_DELAY);
        spike = $random(seed);
        #(COMPARE_READ - INPUT_DELAY);
        compared = spike_latch;
        compared_vmem = vmem;
    endtask

    task automatic wait_after_edge(input real delay);
        #(edge_time + delay - $realtime);
    endtask

    task automatic expect_reset_values(input string when);
        check(trim === 6'b100000 && cal === 1'b1 && rst_req === 1'b1 && mask === 1'b1
              && fire === 1'b0 && ready === 1'b0 && trim_saturated === 1'b0,
              $sformatf("%0s: trim %b cal %b rst_req %b mask %b fire %b ready %b trim_saturated %b, not the reset values",
                        when, trim, cal, rst_req, mask, fire, ready, trim_saturated));
    endtask

    // The trim code may move only at an edge while rst_n is high.
    logic watch_trim = 1'b0;
    always @(trim) begin
        real phase;
        integer count;
        if (watch_trim && rst_n === 1'b1) begin
            phase = $realtime - FIRST_EDGE;
            count = $rtoi(phase / PERIOD + 0.5);
            check(phase - count * PERIOD < 1.0e-3 && count * PERIOD - phase < 1.0e-3,
                  $sformatf("trim moved to %0d at %0.3f ns, between edges", trim, $realtime));
        end
    end

    // Trim search and hand-over, from the first edge after rst_n releases
    // (edge 0) to edge E+1. A reference search runs beside the controller
    // and takes each decision from its own trial code. The membrane and the
    // decisions are checked against the codes that the controller applied,
    // so that one slip is reported once. A search cut short by rst_n stops
    // after last_edge with nothing checked at the end.
    logic [5:0] code;
    logic       forced;
    logic       stuck = 1'b0;
    logic       stuck_level;

    function automatic logic reads_high(input logic [5:0] trial);
        if (stuck)
            return stuck_level;
        return search_level(trial) - pair.neuron.vreset > pair.neuron.comparator_offset;
    endfunction

    function automatic logic saturated(input logic [5:0] final_code);
        return final_code == 6'd0 || final_code == 6'd63;
    endfunction

    function automatic logic judges(input integer index);
        return index >= FIRST_DECISION && index <= LAST_DECISION && (index - FIRST_DECISION) % 2 == 0;
    endfunction

    task automatic run_search(input integer last_edge = SEARCH_CYCLES);
        logic [5:0] expected, one_back, two_back;
        integer     bit_index;
        logic       in_step;
        real        offset, target;

        searches++;
        expected = 6'b100000;
        one_back = 6'b100000;
        two_back = 6'b100000;
        bit_index = 5;
        in_step = 1'b1;
        vth = forced ? VTH_LOW : VTH_IDLE;

        for (int i = 0; i <= last_edge; i++) begin
            cycle();

            // each trial applied by the reset of the cycle that sets it
            if (judges(i + 1))
                check(compared_vmem - search_level(one_back) < TOLERANCE && search_level(one_back) - compared_vmem < TOLERANCE,
                      $sformatf("membrane %0.6f V at the compare after edge %0d, code %0d resets to %0.6f V",
                                compared_vmem, i, one_back, search_level(one_back)));

            // judged trial, on the decision made after the edge before
            if (judges(i)) begin
                check(registered === reads_high(two_back),
                      $sformatf("edge %0d registered %b on bit %0d, code %0d reads %b",
                                i, registered, bit_index, two_back, reads_high(two_back)));
                if (reads_high(expected))
                    expected[bit_index] = 1'b0;
                if (bit_index > 0)
                    expected[bit_index - 1] = 1'b1;
                bit_index--;
            end
            two_back = one_back;
            one_back = out_trim;

            // code sequence, MSB first, reported once at the first step off it
            if (in_step) begin
                if (judges(i))
                    check(out_trim === expected,
                          $sformatf("edge %0d judged bit %0d to code %0d, expected %0d",
                                    i, bit_index + 1, out_trim, expected));
                else
                    check(out_trim === expected,
                          $sformatf("trim moved to %0d at edge %0d, which judges no trial (expected %0d)",
                                    out_trim, i, expected));
                in_step = out_trim === expected;
            end

            // hand-over
            check(out_cal === (i < LAST_DECISION),
                  $sformatf("cal %b after edge %0d, the last decision is edge %0d", out_cal, i, LAST_DECISION));
            check(out_rst_req === (i < SEARCH_CYCLES),
                  $sformatf("rst_req %b after edge %0d, it falls at edge %0d", out_rst_req, i, SEARCH_CYCLES));
            check(out_mask === (i < SEARCH_CYCLES),
                  $sformatf("mask %b after edge %0d, it falls at edge %0d", out_mask, i, SEARCH_CYCLES));
            check(out_ready === (i >= SEARCH_CYCLES),
                  $sformatf("ready %b after edge %0d, it rises at edge %0d", out_ready, i, SEARCH_CYCLES));
            check(out_fire === 1'b0,
                  $sformatf("fire %b after edge %0d, before E+2", out_fire, i));
            check(out_trim_saturated === (i >= SEARCH_CYCLES && saturated(expected)),
                  $sformatf("trim_saturated %b after edge %0d, the search is to end on %0d at edge %0d",
                            out_trim_saturated, i, expected, LAST_DECISION));
        end

        if (last_edge < SEARCH_CYCLES)
            return;

        // The forced case needs a decision at E+1 that fires, or it shows nothing.
        if (forced)
            check(registered === 1'b1,
                  $sformatf("the decision registered at E+1 is %b with vth at %0.3f V, so the forced fire is void",
                            registered, VTH_LOW));

        // cycle E only resets, with the final code and the synapses masked
        code = out_trim;
        check(compared_vmem - level(code) < TOLERANCE && level(code) - compared_vmem < TOLERANCE,
              $sformatf("membrane %0.6f V at the compare after E+1, the final code %0d resets to %0.6f V",
                        compared_vmem, code, level(code)));

        // final code within a trim step of the trip point, or at the end of the range
        offset = pair.neuron.comparator_offset;
        target = pair.neuron.vreset + offset;
        if (stuck)
            check(code === (stuck_level ? 6'd0 : 6'd63),
                  $sformatf("comparator stuck at %b, code %0d instead of %0d", stuck_level, code, stuck_level ? 0 : 63));
        else if (target < search_level(0))
            check(code === 6'd0,
                  $sformatf("offset %0.3f mV lies below the trim range, code %0d instead of 0", offset * 1e3, code));
        else if (target >= search_level(63) + pair.neuron.trim_step)
            check(code === 6'd63,
                  $sformatf("offset %0.3f mV lies above the trim range, code %0d instead of 63", offset * 1e3, code));
        else
            check(search_level(code) - target < TOLERANCE && target - search_level(code) < pair.neuron.trim_step + TOLERANCE,
                  $sformatf("code %0d resets to %0.4f mV from vreset in calibration, more than a step from the offset %0.4f mV",
                            code, (search_level(code) - pair.neuron.vreset) * 1e3, offset * 1e3));
    endtask

    // Operation from edge E+2 on. The threshold is set half an LSB below the
    // membrane of theta units on the final code, so that every compare of the
    // ideal neuron clears it by 2 mV.
    task automatic operate(input integer cycles);
        integer membrane_units, driven, fires, quiet;
        logic   predicted;

        predicted = forced;
        check(compared === predicted,
              $sformatf("the decision after E+1 is %b, the ideal neuron gives %b", compared, predicted));
        membrane_units = 0;
        driven = units(spike);
        vth = level(code) - pair.neuron.comparator_offset + LSB * (THETA - 0.5);
        fires = 0;
        quiet = 0;

        for (int k = 2; k < cycles + 2; k++) begin
            cycle();

            // registered fire
            check(out_fire === registered,
                  $sformatf("fire %b after edge E+%0d, the decision after E+%0d was %b",
                            out_fire, k, k - 1, registered));
            if (registered)
                fires++;
            else
                quiet++;

            check(out_trim === code && out_cal === 1'b0 && out_rst_req === 1'b0 && out_mask === 1'b0
                  && out_ready === 1'b1,
                  $sformatf("after edge E+%0d trim %0d cal %b rst_req %b mask %b ready %b, not those of operation",
                            k, out_trim, out_cal, out_rst_req, out_mask, out_ready));
            check(out_trim_saturated === saturated(code),
                  $sformatf("trim_saturated %b after edge E+%0d on code %0d", out_trim_saturated, k, code));

            // ideal neuron
            membrane_units = (registered ? 0 : membrane_units) + driven;
            predicted = membrane_units >= THETA;
            check(compared === predicted,
                  $sformatf("the decision after E+%0d is %b on %0d units, the ideal neuron gives %b",
                            k, compared, membrane_units, predicted));
            check(compared_vmem - level(code) - LSB * membrane_units < 1.0e-6
                  && level(code) + LSB * membrane_units - compared_vmem < 1.0e-6,
                  $sformatf("membrane %0.6f V after E+%0d, %0d units on code %0d give %0.6f V",
                            compared_vmem, k, membrane_units, code, level(code) + LSB * membrane_units));
            driven = units(spike);
        end

        check(fires > 0 && quiet > 0,
              $sformatf("the stream gave %0d fires and %0d quiet cycles, so fire was not shown both ways",
                        fires, quiet));
    endtask

    // rst_n asserted between edges and held across the next one, then
    // released between edges as at power-up
    task automatic restart(input real reset_level, input real trim_step, input real offset);
        wait_after_edge(ASSERT_DELAY);
        rst_n = 1'b0;
        #0.01;
        expect_reset_values("at once after rst_n fell between edges");
        pair.neuron.reset_level = reset_level;
        pair.neuron.trim_step = trim_step;
        pair.neuron.comparator_offset = offset;
        cycle();
        expect_reset_values("after an edge in reset");
        wait_after_edge(RELEASE_DELAY);
        rst_n = 1'b1;
    endtask

    // Offsets in mV: both ends of the range, zero, steps that are not
    // multiples of the trim step, and a few outside the range.
    localparam int OFFSETS = 65;
    real offsets [OFFSETS];

    task automatic make_offsets();
        real extra [16];
        integer count;
        extra = '{-70.0, -64.5, -63.9, -61.3, -59.9, -0.7, -0.3, 0.3, 0.9, 59.1, 60.7, 61.7, 62.9, 63.5, 65.0, 70.0};
        count = 0;
        for (int e = 0; e < 5; e++)
            offsets[count++] = extra[e];
        for (int k = -24; k <= 24; k++) begin
            offsets[count++] = 2.5 * k;
            if (k == 0)
                for (int e = 5; e < 9; e++)
                    offsets[count++] = extra[e];
        end
        for (int e = 9; e < 16; e++)
            offsets[count++] = extra[e];
    endtask

    task automatic sweep(input real reset_level, input real trim_step);
        integer low_code, high_code;
        low_code = 63;
        high_code = 0;
        for (int n = 0; n < OFFSETS; n++) begin
            start_scene($sformatf("reset level %0.3f V, step %0.2f mV, offset %0.3f mV",
                                  reset_level, trim_step * 1e3, offsets[n]));
            forced = n % 4 == 3;
            restart(reset_level, trim_step, offsets[n] * 1e-3);
            run_search();
            operate(STREAM_CYCLES);
            if (code < low_code)
                low_code = code;
            if (code > high_code)
                high_code = code;
        end
        $display("reset level %0.3f V, step %0.2f mV: %0d offsets from %0.1f to %0.1f mV, codes %0d to %0d",
                 reset_level, trim_step * 1e3, OFFSETS, offsets[0], offsets[OFFSETS - 1], low_code, high_code);
    endtask

    // a second rst_n: falls at a time after an edge, clearing every output at once
    task automatic assert_reset(input real after);
        wait_after_edge(after);
        rst_n = 1'b0;
        #0.01;
        expect_reset_values("at once after rst_n fell");
    endtask

    // ... and rises again, after which the search must find the first code
    task automatic release_and_search_again(input real after, input logic [5:0] first_code);
        wait_after_edge(after);
        rst_n = 1'b1;
        run_search();
        check(code === first_code, $sformatf("the search ended on %0d, the first on %0d", code, first_code));
        operate(STREAM_CYCLES);
    endtask

    // Second rst_n during operation, between edges and across an edge: the
    // search runs again and must find the same code.
    task automatic second_reset();
        logic [5:0] first_code;
        start_scene("second rst_n, offset -13.700 mV");
        forced = 1'b0;
        restart(0.605, 1.9e-3, -13.7e-3);
        run_search();
        operate(STREAM_CYCLES);
        first_code = code;

        // between edges, held over three edges while the comparator fires
        start_scene("second rst_n between edges");
        assert_reset(ASSERT_DELAY);
        for (int n = 0; n < 3; n++) begin
            cycle();
            expect_reset_values($sformatf("after edge %0d in reset", n));
            check(registered === 1'b1 || n < 2,
                  $sformatf("no decision fired at edge %0d in reset, so the hold against a fire is void", n));
        end
        release_and_search_again(RELEASE_DELAY, first_code);

        // across an edge
        start_scene("second rst_n across an edge");
        assert_reset(PERIOD - 10.0);
        cycle();
        expect_reset_values("after the edge in reset");
        release_and_search_again(20.0, first_code);
    endtask

    // Second rst_n shorter than a cycle, between two edges: one over the
    // reset decision of phase 1, one in phase 2, with the design review's
    // offset of +11 mV.
    task automatic short_pulses();
        logic [5:0] first_code;
        start_scene("short rst_n, offset 11.000 mV");
        forced = 1'b0;
        restart(0.6, 2.0e-3, 11.0e-3);
        run_search();
        operate(STREAM_CYCLES);
        first_code = code;

        start_scene("short rst_n from 5 to 95 ns after an edge");
        assert_reset(5.0);
        release_and_search_again(95.0, first_code);

        start_scene("short rst_n from 120 to 180 ns after an edge");
        assert_reset(120.0);
        release_and_search_again(180.0, first_code);
    endtask

    // rst_n cutting a search short, in a trial and around the hand-over, each
    // time followed by a whole search that must find the first code again
    task automatic interrupt(input string name, input integer last_edge, input real fall,
                             input logic [5:0] first_code);
        start_scene(name);
        assert_reset(ASSERT_DELAY);
        cycle();
        expect_reset_values("after an edge in reset");
        wait_after_edge(RELEASE_DELAY);
        rst_n = 1'b1;
        run_search(last_edge);

        assert_reset(fall);
        cycle();
        expect_reset_values("after the edge in reset");
        release_and_search_again(RELEASE_DELAY, first_code);
        check(!saturated(code) && out_trim_saturated === 1'b0,
              $sformatf("trim_saturated %b on code %0d after the search that followed", out_trim_saturated, code));
    endtask

    task automatic interrupted_searches();
        logic [5:0] first_code;
        start_scene("interrupted searches, offset -13.700 mV");
        forced = 1'b0;
        restart(0.6, 2.0e-3, -13.7e-3);
        run_search();
        operate(STREAM_CYCLES);
        first_code = code;

        interrupt("rst_n across the edge judging bit 4", FIRST_DECISION + 1, PERIOD - 10.0, first_code);
        interrupt("rst_n after the compare of the bit 3 trial", FIRST_DECISION + 3, ASSERT_DELAY, first_code);
        interrupt("rst_n in the first cycle of the bit 1 trial", FIRST_DECISION + 6, ASSERT_DELAY, first_code);
        interrupt("rst_n across edge E", LAST_DECISION - 1, PERIOD - 10.0, first_code);
        interrupt("rst_n just after edge E", LAST_DECISION, 5.0, first_code);
        interrupt("rst_n across edge E+1", LAST_DECISION, PERIOD - 10.0, first_code);
        interrupt("rst_n just after edge E+1", SEARCH_CYCLES, 5.0, first_code);
    endtask

    // A comparator stuck low never clears a trial bit and one stuck high
    // clears every one. The flag must rise with ready and fall at once with
    // rst_n, after which a working comparator finds its code again.
    task automatic stuck_comparator(input logic level);
        start_scene($sformatf("comparator stuck %0s", level ? "high" : "low"));
        forced = 1'b0;
        stuck = 1'b1;
        stuck_level = level;
        // A force may not name a task's own variable, so the level is a constant.
        if (level)
            force pair.neuron.spike_latch = 1'b1;
        else
            force pair.neuron.spike_latch = 1'b0;
        restart(0.6, 2.0e-3, 0.0);
        run_search();
        check(out_ready === 1'b1 && out_trim_saturated === 1'b1,
              $sformatf("ready %b trim_saturated %b after E+1 on code %0d", out_ready, out_trim_saturated, code));

        for (int k = 2; k < 6; k++) begin
            cycle();
            check(out_trim === code && out_ready === 1'b1 && out_trim_saturated === 1'b1 && out_fire === level,
                  $sformatf("after edge E+%0d trim %0d ready %b trim_saturated %b fire %b with the comparator stuck",
                            k, out_trim, out_ready, out_trim_saturated, out_fire));
        end

        start_scene($sformatf("comparator stuck %0s, then rst_n", level ? "high" : "low"));
        assert_reset(ASSERT_DELAY);
        release pair.neuron.spike_latch;
        stuck = 1'b0;
        cycle();
        expect_reset_values("after an edge in reset");
        wait_after_edge(RELEASE_DELAY);
        rst_n = 1'b1;
        run_search();
        check(!saturated(code), $sformatf("the search with a working comparator ended on %0d", code));
        operate(STREAM_CYCLES);
    endtask

    // Offsets a twentieth of a step either side of the boundary between codes
    // 0 and 1 and of that between codes 62 and 63. Only codes 0 and 63 raise
    // the flag, even where the offset still lies inside the trim range.
    task automatic range_ends(input real reset_level, input real trim_step);
        integer ends [4] = '{1, 0, 62, 63};
        real    sides [4] = '{0.05, -0.05, -0.05, 0.05};
        real    boundary, offset;
        integer boundary_code;
        for (int n = 0; n < 4; n++) begin
            boundary_code = n < 2 ? 1 : 63;
            boundary = reset_level + trim_step * (boundary_code - 32.0) - pair.neuron.half_step - pair.neuron.vreset;
            offset = boundary + sides[n] * trim_step;
            start_scene($sformatf("range end, reset level %0.3f V, step %0.2f mV, offset %0.3f mV",
                                  reset_level, trim_step * 1e3, offset * 1e3));
            forced = 1'b0;
            restart(reset_level, trim_step, offset);
            run_search();
            check(code === ends[n] && out_trim_saturated === saturated(ends[n]),
                  $sformatf("the search ended on %0d with trim_saturated %b, expected %0d with %b",
                            code, out_trim_saturated, ends[n], saturated(ends[n])));
            operate(STREAM_CYCLES);
        end
    endtask

    initial begin
        for (int i = 0; i < 8; i++) begin
            sign[i] = weights[i] < 0;
            weight[4 * i +: 4] = weights[i] < 0 ? -weights[i] : weights[i];
        end

        // power-up as in the model bench, with the offset of the design review's case
        start_scene("power-up");
        #(RST_FALL);
        rst_n = 1'b0;
        #0.01;
        expect_reset_values("at once after rst_n fell");
        pair.neuron.comparator_offset = 11.0e-3;
        watch_trim = 1'b1;
        #(RST_RELEASE - $realtime);
        rst_n = 1'b1;
        forced = 1'b0;
        run_search();
        operate(STREAM_CYCLES);

        make_offsets();
        sweep(0.6, 2.0e-3);
        sweep(0.605, 1.9e-3);
        second_reset();
        short_pulses();
        interrupted_searches();
        stuck_comparator(1'b0);
        stuck_comparator(1'b1);
        range_ends(0.6, 2.0e-3);
        range_ends(0.605, 1.9e-3);

        $display("%0d scenes, %0d searches, %0d checks, %0d misses", scenes, searches, checks, errors);
        $display("errors = %0d", errors);
        $finish(0);
    end

endmodule
