* rioneuron top: the analog part (blocks, reference mux, reset gate), and the controller

* Nothing is included. The listed cells (charge_core, ota_core, comparator and phasegen)
* come with the netlist of each run, and a second copy of a cell's helper subcircuits
* would be a duplicate definition.

* minimum inverter for the controller's bridged outputs
.subckt neuron_inv vdd vss a y
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends neuron_inv

.subckt neuron_core vdd vss clk ibias vreset vth
+ spike7 spike6 spike5 spike4 spike3 spike2 spike1 spike0
+ w7_3 w7_2 w7_1 w7_0 s7
+ w6_3 w6_2 w6_1 w6_0 s6
+ w5_3 w5_2 w5_1 w5_0 s5
+ w4_3 w4_2 w4_1 w4_0 s4
+ w3_3 w3_2 w3_1 w3_0 s3
+ w2_3 w2_2 w2_1 w2_0 s2
+ w1_3 w1_2 w1_1 w1_0 s1
+ w0_3 w0_2 w0_1 w0_0 s0
+ vmem strobe spike_latch trim5 trim4 trim3 trim2 trim1 trim0 cal rst_req mask

* phases and comparator
xphase vdd vss clk phi1 phi1e phi2 phi2e phi1r strobe phasegen
xcomp vdd vss vmem ref strobe spike_latch spike_latchb comparator

* integrator amplifier, and the charge core around it (synapses, Cf, Caz, switches, trim DAC)
xamp vdd vss ibias vreset n vmem ota_core
xcharge vdd vss vreset
+ spike7 spike6 spike5 spike4 spike3 spike2 spike1 spike0
+ w7_3 w7_2 w7_1 w7_0 s7 w6_3 w6_2 w6_1 w6_0 s6
+ w5_3 w5_2 w5_1 w5_0 s5 w4_3 w4_2 w4_1 w4_0 s4
+ w3_3 w3_2 w3_1 w3_0 s3 w2_3 w2_2 w2_1 w2_0 s2
+ w1_3 w1_2 w1_1 w1_0 s1 w0_3 w0_2 w0_1 w0_0 s0
+ mask phi1 phi2 phi1e phi2e reset
+ trim5 trim4 trim3 trim2 trim1 trim0 cal s n vmem charge_core

* reference mux: vreset during calibration, vth in operation
* The StrongARM kicks its inputs as the tail node rises. vmem is held by the
* integrator, so ref gets 1 pF to match, or the kick on the lighter side
* reads as an offset of tens of millivolts.
XCref ref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xi_calb vdd vss cal calb neuron_inv
XMrn1 ref cal vreset vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp1 ref calb vreset vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn2 ref calb vth vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp2 ref cal vth vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset gate: reset = phi1r and (spike_latch or rst_req), an OAI21 and an inverter
XMg1 resetb phi1r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMg2 resetb spike_latch gp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMg3 gp rst_req vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMg4 resetb phi1r gn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMg5 gn spike_latch vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMg6 gn rst_req vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMg7 reset resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMg8 reset resetb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* estimated wire loads
cw_vmem vmem vss 30f
cw_ref ref vss 15f
cw_reset reset vss 10f
cw_mask mask vss 40f
cw_spike_latch spike_latch vss 5f
cw_trim5 trim5 vss 5f
cw_trim4 trim4 vss 5f
cw_trim3 trim3 vss 5f
cw_trim2 trim2 vss 5f
cw_trim1 trim1 vss 5f
cw_trim0 trim0 vss 5f
cw_cal cal vss 10f
.ends neuron_core

.subckt neuron vdd vss clk rst_n ibias vreset vth
+ spike7 spike6 spike5 spike4 spike3 spike2 spike1 spike0
+ w7_3 w7_2 w7_1 w7_0 s7
+ w6_3 w6_2 w6_1 w6_0 s6
+ w5_3 w5_2 w5_1 w5_0 s5
+ w4_3 w4_2 w4_1 w4_0 s4
+ w3_3 w3_2 w3_1 w3_0 s3
+ w2_3 w2_2 w2_1 w2_0 s2
+ w1_3 w1_2 w1_1 w1_0 s1
+ w0_3 w0_2 w0_1 w0_0 s0
+ fire ready trim_saturated vmem

* analog part, driven by the controller's restored outputs
xcore vdd vss clk ibias vreset vth
+ spike7 spike6 spike5 spike4 spike3 spike2 spike1 spike0
+ w7_3 w7_2 w7_1 w7_0 s7
+ w6_3 w6_2 w6_1 w6_0 s6
+ w5_3 w5_2 w5_1 w5_0 s5
+ w4_3 w4_2 w4_1 w4_0 s4
+ w3_3 w3_2 w3_1 w3_0 s3
+ w2_3 w2_2 w2_1 w2_0 s2
+ w1_3 w1_2 w1_1 w1_0 s1
+ w0_3 w0_2 w0_1 w0_0 s0
+ vmem strobe spike_latch trim5 trim4 trim3 trim2 trim1 trim0 cal rst_req mask neuron_core

* controller through d_cosim, with bridges at the supply's levels
actrl_in [clk rst_n spike_latch] [d_clk d_rst_n d_spike] ctrl_adc
actrl [d_clk d_rst_n d_spike] [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_rst_req d_mask d_fire d_ready d_trim_saturated] null ctrl_model
actrl_out [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_rst_req d_mask d_fire d_ready d_trim_saturated]
+ [trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b cal_b rst_req_b mask_b fire_b ready_b trim_saturated_b] ctrl_dac
.model ctrl_adc adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model ctrl_model d_cosim simulation="$ROOT/build/cosim/neuron_ctrl_cosim.so"

* the wrapper inverts every output, so one inverter restores each
xi_t5 vdd vss trim5_b trim5 neuron_inv
xi_t4 vdd vss trim4_b trim4 neuron_inv
xi_t3 vdd vss trim3_b trim3 neuron_inv
xi_t2 vdd vss trim2_b trim2 neuron_inv
xi_t1 vdd vss trim1_b trim1 neuron_inv
xi_t0 vdd vss trim0_b trim0 neuron_inv
xi_cal vdd vss cal_b cal neuron_inv
xi_rst vdd vss rst_req_b rst_req neuron_inv
xi_mask vdd vss mask_b mask neuron_inv
xi_fire vdd vss fire_b fire neuron_inv
xi_ready vdd vss ready_b ready neuron_inv
xi_sat vdd vss trim_saturated_b trim_saturated neuron_inv
.ends neuron
