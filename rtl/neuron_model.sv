// Real-number model of the neuron's analog part: synapses, integrator, trim DAC,
// reference mux and comparator, cycle by cycle. The comparator decides on the
// membrane just after each rising clk edge, the reset (a fire or rst_req) takes
// the membrane to the trimmed reset level in phase 1, and phase 2 adds each
// active synapse's packet, the per-cycle drift and the finite-gain leak, which
// is proportional to the membrane at the end of the transfer.
// The parameters are read from a file given by +model_params=FILE, one set a
// corner, as the model bench writes them. Noise is off unless the file sets it.

`timescale 1ns/1ps

module neuron_model (
    input  logic        clk,
    input  logic [7:0]  spike,
    input  logic [31:0] weight,       // four bits a synapse, synapse 0 in [3:0]
    input  logic [7:0]  sign,         // 1 for a negative weight
    input  logic [5:0]  trim,
    input  logic        cal,
    input  logic        rst_req,
    input  logic        mask,
    input  real         vth,
    output logic        spike_latch,
    output real         vmem
);

    // parameters, in volts unless noted
    real vreset;                  // reference of the reset and of calibration
    real reset_level;             // membrane after a reset at trim code 32
    real trim_step;               // reset level per trim code
    real half_step;               // left out of the reset level in calibration
    real comparator_offset;       // trip point above the reference
    real drift;                   // per cycle, at the reset level
    real leak;                    // fraction of (vmem - vreset) lost per cycle
    real residue;                 // fraction of a packet not settled at the compare
    real gain_pos [4];            // packet of each weight bit, positive sign
    real gain_neg [4];            // magnitude of the same, negative sign
    real offset_pos;              // added to the magnitude of every positive packet
    real offset_neg;              // and of every negative one
    real noise_reset;             // rms sample held on Caz from each reset
    real noise_carry;             // part of that sample X carries each cycle
    real noise_cycle;             // rms of the fresh sample of every cycle
    integer noise_seed;

    // state
    real    settled;              // membrane once phase 2 has settled
    real    held_sample;          // Caz sample since the last reset
    real    packet;
    logic   reset_now;
    logic   [7:0] active;

    localparam real STROBE_NS = 2.0;
    localparam real RESET_NS = 10.0;

    // Charge injected as the phase switches open reaches X only through a
    // selected plate, so a zero weight adds nothing.
    function automatic real synapse_packet(input logic [3:0] bits, input logic negative);
        real sum;
        if (bits == 4'd0)
            return 0.0;
        sum = negative ? offset_neg : offset_pos;
        for (int b = 0; b < 4; b++)
            if (bits[b])
                sum += negative ? gain_neg[b] : gain_pos[b];
        return negative ? -sum : sum;
    endfunction

    function automatic real normal();
        return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    // Icarus compares a string in a case statement as a zero-width vector, so
    // the names are matched in an if chain.
    task automatic set_parameter(input string name, input real value);
        if (name == "vreset") vreset = value;
        else if (name == "reset_level") reset_level = value;
        else if (name == "trim_step") trim_step = value;
        else if (name == "half_step") half_step = value;
        else if (name == "comparator_offset") comparator_offset = value;
        else if (name == "drift") drift = value;
        else if (name == "leak") leak = value;
        else if (name == "residue") residue = value;
        else if (name == "offset_pos") offset_pos = value;
        else if (name == "offset_neg") offset_neg = value;
        else if (name == "gain_pos_0") gain_pos[0] = value;
        else if (name == "gain_pos_1") gain_pos[1] = value;
        else if (name == "gain_pos_2") gain_pos[2] = value;
        else if (name == "gain_pos_3") gain_pos[3] = value;
        else if (name == "gain_neg_0") gain_neg[0] = value;
        else if (name == "gain_neg_1") gain_neg[1] = value;
        else if (name == "gain_neg_2") gain_neg[2] = value;
        else if (name == "gain_neg_3") gain_neg[3] = value;
        else if (name == "noise_reset") noise_reset = value;
        else if (name == "noise_carry") noise_carry = value;
        else if (name == "noise_cycle") noise_cycle = value;
        else if (name == "noise_seed") noise_seed = $rtoi(value);
        else begin
            $display("neuron_model: unknown parameter %0s", name);
            $fatal(1);
        end
    endtask

    // An ideal neuron until a file says otherwise.
    task automatic load(input string path);
        integer fd, count, line_number;
        string line, name;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("neuron_model: cannot open %0s", path);
            $fatal(1);
        end
        line_number = 0;
        while ($fgets(line, fd)) begin
            line_number++;
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2) begin
                $display("neuron_model: %0s line %0d unparsed: %0s", path, line_number, line);
                $fatal(1);
            end
            set_parameter(name, value);
        end
        $fclose(fd);
    endtask

    initial begin
        string path;
        vreset = 0.6;
        reset_level = 0.6;
        trim_step = 2.0e-3;
        half_step = 1.0e-3;
        comparator_offset = 0.0;
        drift = 0.0;
        leak = 0.0;
        residue = 0.0;
        offset_pos = 0.0;
        offset_neg = 0.0;
        for (int b = 0; b < 4; b++) begin
            gain_pos[b] = 4.0e-3 * (1 << b);
            gain_neg[b] = 4.0e-3 * (1 << b);
        end
        noise_reset = 0.0;
        noise_carry = 0.8;
        noise_cycle = 0.0;
        noise_seed = 1;
        if ($value$plusargs("model_params=%s", path))
            load(path);
        settled = reset_level;
        vmem = reset_level;
        held_sample = 0.0;
        spike_latch = 1'b0;
        reset_now = 1'b0;
    end

    // compare, then the reset decision of phase 1
    always @(posedge clk) begin
        #(STROBE_NS);
        spike_latch = vmem - (cal ? vreset : vth) > comparator_offset;
        #(RESET_NS - STROBE_NS);
        reset_now = spike_latch | rst_req;
        active = spike & ~{8{mask}};
    end

    // phase 2: packets, leak and drift onto the membrane
    always @(negedge clk) begin
        packet = 0.0;
        for (int i = 0; i < 8; i++)
            if (active[i])
                packet += synapse_packet(weight[4 * i +: 4], sign[i]);

        if (reset_now) begin
            held_sample = noise_reset * normal();
            settled = reset_level + trim_step * ($itor(trim) - 32.0) - (cal ? half_step : 0.0) + packet;
        end else begin
            settled += packet + drift - leak * (settled + packet - vreset);
        end
        settled += noise_carry * held_sample + noise_cycle * normal();
        vmem = settled - residue * packet;
    end

endmodule
