* fixture for the neuron's analog part without its controller
* The deck drives vth_src, clk, the spike, weight and sign pins, and the control
* sources (trimN_drive, cal_drive, rst_req_drive, mask_drive). Each control source
* feeds one inverter, as the controller's bridged outputs do in the neuron, so the
* drive levels are inverted.

.include benches/supply.spice
vreset_src vreset_src 0 0.6
rreset vreset_src vreset 100
creset vreset 0 50p
rth vth_src vth 1k
cth vth 0 10p
ibias vdd ibias 10u
rbias vdd ibias 5meg

xi_t5 vdd 0 trim5_drive trim5 neuron_inv
xi_t4 vdd 0 trim4_drive trim4 neuron_inv
xi_t3 vdd 0 trim3_drive trim3 neuron_inv
xi_t2 vdd 0 trim2_drive trim2 neuron_inv
xi_t1 vdd 0 trim1_drive trim1 neuron_inv
xi_t0 vdd 0 trim0_drive trim0 neuron_inv
xi_cal vdd 0 cal_drive cal neuron_inv
xi_rst vdd 0 rst_req_drive rst_req neuron_inv
xi_mask vdd 0 mask_drive mask neuron_inv

xcore vdd 0 clk ibias vreset vth
+ spike7 spike6 spike5 spike4 spike3 spike2 spike1 spike0
+ w7_3 w7_2 w7_1 w7_0 s7 w6_3 w6_2 w6_1 w6_0 s6
+ w5_3 w5_2 w5_1 w5_0 s5 w4_3 w4_2 w4_1 w4_0 s4
+ w3_3 w3_2 w3_1 w3_0 s3 w2_3 w2_2 w2_1 w2_0 s2
+ w1_3 w1_2 w1_1 w1_0 s1 w0_3 w0_2 w0_1 w0_0 s0
+ vmem strobe spike_latch trim5 trim4 trim3 trim2 trim1 trim0 cal rst_req mask neuron_core

* probe on vmem, as in the whole-neuron fixture
cprobe vmem 0 50f
