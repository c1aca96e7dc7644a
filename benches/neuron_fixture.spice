* whole-neuron fixture: supply, vreset, bias current, the neuron and its loads
* The deck drives vth_src.

.include benches/supply.spice
vreset_src vreset_src 0 0.6
rreset vreset_src vreset 100
creset vreset 0 50p
rth vth_src vth 1k
cth vth 0 10p
ibias vdd ibias 10u
rbias vdd ibias 5meg

xn vdd 0 clk rst_n ibias vreset vth
+ spike7 spike6 spike5 spike4 spike3 spike2 spike1 spike0
+ w7_3 w7_2 w7_1 w7_0 s7 w6_3 w6_2 w6_1 w6_0 s6
+ w5_3 w5_2 w5_1 w5_0 s5 w4_3 w4_2 w4_1 w4_0 s4
+ w3_3 w3_2 w3_1 w3_0 s3 w2_3 w2_2 w2_1 w2_0 s2
+ w1_3 w1_2 w1_1 w1_0 s1 w0_3 w0_2 w0_1 w0_0 s0
+ fire ready trim_saturated vmem neuron

* a register input on each output, and a probe on vmem
cfire fire 0 10f
cready ready 0 10f
csaturated trim_saturated 0 10f
cprobe vmem 0 50f
