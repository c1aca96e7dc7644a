// Packs the controller's ports into one input and one output vector for d_cosim.
// Every output leaves inverted, because the neuron top restores each one with
// a transistor inverter before it reaches a switch.

`timescale 1ns/1ps

module neuron_ctrl_cosim (
    input  logic [2:0]  din,    // clk, rst_n, spike_latch
    output logic [11:0] dout    // inverted trim[5:0], cal, rst_req, mask, fire, ready, trim_saturated
);

    logic [5:0] trim;
    logic       cal, rst_req, mask, fire, ready, trim_saturated;

    neuron_ctrl controller (
        .clk            (din[2]),
        .rst_n          (din[1]),
        .spike_latch    (din[0]),
        .trim           (trim),
        .cal            (cal),
        .rst_req        (rst_req),
        .mask           (mask),
        .fire           (fire),
        .ready          (ready),
        .trim_saturated (trim_saturated)
    );

    assign dout = ~{trim, cal, rst_req, mask, fire, ready, trim_saturated};

endmodule
