// Start-up trim search and run-time control of the neuron.
//
// rst_n clears the controller at once and is released through two flops, so
// the integrator is reset for at least one whole cycle at trim code 32 before
// the first trial is compared, however short the pulse, and the release is
// timed on clk. The controller then holds the integrator in reset and the
// comparator on vreset (cal, rst_req) and binary-searches the trim code, MSB
// first. A trial code set at one edge is applied by that cycle's reset,
// compared at the next strobe and registered at the edge after, so each trial
// lasts two cycles and is judged on the second. At the last decision (edge E)
// the final code is set and cal cleared, while rst_req and the synapse mask
// stay for one more cycle, so cycle E only resets. At E+1 ready rises, the
// synapses open, and the decision registered then is dropped because it was
// made against vreset. From E+2 on, fire is the registered comparator output.
// trim_saturated rises with ready when the search has ended on code 0 or 63.
// The offset may then lie outside the trim range, or the comparator may be
// stuck, and the flag stays up until rst_n.

`timescale 1ns/1ps

module neuron_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       spike_latch,
    output logic [5:0] trim,
    output logic       cal,
    output logic       rst_req,
    output logic       mask,
    output logic       fire,
    output logic       ready,
    output logic       trim_saturated
);

    typedef enum logic [1:0] {SEARCH, HANDOVER, RUN} state_t;

    state_t     state;
    logic [2:0] bit_index;
    logic       judge;
    logic [5:0] decided;
    logic [1:0] release_sync;
    logic       run_n;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign run_n = release_sync[1];

    // clear the trial bit when the membrane read above the reference
    always_comb begin
        decided = trim;
        if (spike_latch)
            decided[bit_index] = 1'b0;
    end

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state     <= SEARCH;
            trim      <= 6'b100000;
            bit_index <= 3'd5;
            judge     <= 1'b0;
            cal       <= 1'b1;
            rst_req   <= 1'b1;
            mask      <= 1'b1;
            fire      <= 1'b0;
            ready     <= 1'b0;
        end else begin
            case (state)
                SEARCH: begin
                    judge <= ~judge;
                    if (judge) begin
                        if (bit_index == 3'd0) begin
                            trim  <= decided;
                            cal   <= 1'b0;
                            state <= HANDOVER;
                        end else begin
                            trim                  <= decided;
                            trim[bit_index - 3'd1] <= 1'b1;
                            bit_index             <= bit_index - 3'd1;
                        end
                    end
                end

                HANDOVER: begin
                    rst_req <= 1'b0;
                    mask    <= 1'b0;
                    ready   <= 1'b1;
                    state   <= RUN;
                end

                default: begin
                    fire <= spike_latch;
                end
            endcase
        end
    end

    // saturation flag, set with ready
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n)
            trim_saturated <= 1'b0;
        else if (state == HANDOVER)
            trim_saturated <= trim == 6'd0 || trim == 6'd63;
    end

endmodule
