// The controller driving the neuron model, with the benches' clock.

`timescale 1ns/1ps

module neuron_pair #(
    parameter real PERIOD = 200.0,
    parameter real FIRST_EDGE = 100.5
) (
    input  logic        rst_n,
    input  logic [7:0]  spike,
    input  logic [31:0] weight,
    input  logic [7:0]  sign,
    input  real         vth,
    output logic        clk,
    output logic        spike_latch,
    output logic [5:0]  trim,
    output logic        cal,
    output logic        rst_req,
    output logic        mask,
    output logic        fire,
    output logic        ready,
    output logic        trim_saturated,
    output real         vmem
);

    neuron_ctrl controller (
        .clk, .rst_n, .spike_latch, .trim, .cal, .rst_req, .mask, .fire, .ready, .trim_saturated
    );

    neuron_model neuron (
        .clk, .spike, .weight, .sign, .trim, .cal, .rst_req, .mask, .vth,
        .spike_latch, .vmem
    );

    initial begin
        clk = 1'b0;
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

endmodule
