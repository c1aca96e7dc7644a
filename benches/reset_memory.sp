Reset memory: two analog parts with different histories, then ten resets of both
.include spice/neuron.spice

* One analog part with its own supply, references, bias and control inverters.
* Synapses 0 and 1 are at -15 and synapses 2 to 7 at +15, so a spike on the down
* group takes 30 LSB and one on the up group adds 90 LSB.
.subckt reset_fixture vdd_src clk_src vreset_src vth_src down_src up_src
+ cal_drive rst_req_drive mask_drive trim5_drive trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive
+ vdd vmem strobe

* supply, references and bias
rsupply vdd_src vdd 0.5
cdecouple vdd 0 1n
rreset vreset_src vreset 100
creset vreset 0 50p
rth vth_src vth 1k
cth vth 0 10p
ibias vdd ibias 10u
rbias vdd ibias 5meg
rclk clk_src clk 200

* controls, inverted as the controller's bridged outputs are
xi_t5 vdd 0 trim5_drive trim5 neuron_inv
xi_t4 vdd 0 trim4_drive trim4 neuron_inv
xi_t3 vdd 0 trim3_drive trim3 neuron_inv
xi_t2 vdd 0 trim2_drive trim2 neuron_inv
xi_t1 vdd 0 trim1_drive trim1 neuron_inv
xi_t0 vdd 0 trim0_drive trim0 neuron_inv
xi_cal vdd 0 cal_drive cal neuron_inv
xi_rst vdd 0 rst_req_drive rst_req neuron_inv
xi_mask vdd 0 mask_drive mask neuron_inv

* spikes
rspike7 up_src spike7 500
rspike6 up_src spike6 500
rspike5 up_src spike5 500
rspike4 up_src spike4 500
rspike3 up_src spike3 500
rspike2 up_src spike2 500
rspike1 down_src spike1 500
rspike0 down_src spike0 500

* weights and signs
rw7_3 vdd_src w7_3 1k
rw7_2 vdd_src w7_2 1k
rw7_1 vdd_src w7_1 1k
rw7_0 vdd_src w7_0 1k
rs7 s7 0 1k
rw6_3 vdd_src w6_3 1k
rw6_2 vdd_src w6_2 1k
rw6_1 vdd_src w6_1 1k
rw6_0 vdd_src w6_0 1k
rs6 s6 0 1k
rw5_3 vdd_src w5_3 1k
rw5_2 vdd_src w5_2 1k
rw5_1 vdd_src w5_1 1k
rw5_0 vdd_src w5_0 1k
rs5 s5 0 1k
rw4_3 vdd_src w4_3 1k
rw4_2 vdd_src w4_2 1k
rw4_1 vdd_src w4_1 1k
rw4_0 vdd_src w4_0 1k
rs4 s4 0 1k
rw3_3 vdd_src w3_3 1k
rw3_2 vdd_src w3_2 1k
rw3_1 vdd_src w3_1 1k
rw3_0 vdd_src w3_0 1k
rs3 s3 0 1k
rw2_3 vdd_src w2_3 1k
rw2_2 vdd_src w2_2 1k
rw2_1 vdd_src w2_1 1k
rw2_0 vdd_src w2_0 1k
rs2 s2 0 1k
rw1_3 vdd_src w1_3 1k
rw1_2 vdd_src w1_2 1k
rw1_1 vdd_src w1_1 1k
rw1_0 vdd_src w1_0 1k
rs1 vdd_src s1 1k
rw0_3 vdd_src w0_3 1k
rw0_2 vdd_src w0_2 1k
rw0_1 vdd_src w0_1 1k
rw0_0 vdd_src w0_0 1k
rs0 vdd_src s0 1k

xcore vdd 0 clk ibias vreset vth
+ spike7 spike6 spike5 spike4 spike3 spike2 spike1 spike0
+ w7_3 w7_2 w7_1 w7_0 s7 w6_3 w6_2 w6_1 w6_0 s6
+ w5_3 w5_2 w5_1 w5_0 s5 w4_3 w4_2 w4_1 w4_0 s4
+ w3_3 w3_2 w3_1 w3_0 s3 w2_3 w2_2 w2_1 w2_0 s2
+ w1_3 w1_2 w1_1 w1_0 s1 w0_3 w0_2 w0_1 w0_0 s0
+ vmem strobe spike_latch trim5 trim4 trim3 trim2 trim1 trim0 cal rst_req mask neuron_core

cprobe vmem 0 50f
.ends reset_fixture

* shared sources
* Both parts hang on the same ideal sources through their own resistors, so neither
* loads the other, and both are solved on the same time steps.
vsupply vdd_src 0 {vdd}
vreset_src vreset_src 0 0.6
vth_src vth_src 0 0.856
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)

* Trim code 32 in operation (cal low). Both parts reset with the mask at edges 0 to 4
* and 10 to 19, and run freely at edges 5 to 9. Edges are at 100.5 ns + 200 ns n.
vrst_req_drive rst_req_drive 0 pwl(0 0 1100.8n 0 1101.8n {vdd} 2100.8n {vdd} 2101.8n 0)
vmask_drive mask_drive 0 pwl(0 0 1100.8n 0 1101.8n {vdd} 2100.8n {vdd} 2101.8n 0)
vcal_drive cal_drive 0 {vdd}
vtrim5_drive trim5_drive 0 0
vtrim4_drive trim4_drive 0 {vdd}
vtrim3_drive trim3_drive 0 {vdd}
vtrim2_drive trim2_drive 0 {vdd}
vtrim1_drive trim1_drive 0 {vdd}
vtrim0_drive trim0_drive 0 {vdd}

* history of part b, spikes 1.5 ns after an edge
* Cycles 5 to 9 take the membrane to -30, -60, 0, +60 and +150 LSB (0.36 to 1.2 V),
* and it fires at edge 10. Part a stays idle.
vdown_a down_a 0 0
vup_a up_a 0 0
vdown_b down_b 0 pwl(0 0 1101.5n 0 1102n {vdd} 1901.5n {vdd} 1902n 0)
vup_b up_b 0 pwl(0 0 1501.5n 0 1502n {vdd} 2101.5n {vdd} 2102n 0)

xa vdd_src clk_src vreset_src vth_src down_a up_a
+ cal_drive rst_req_drive mask_drive trim5_drive trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive
+ vdd_a vmem_a strobe_a reset_fixture
xb vdd_src clk_src vreset_src vth_src down_b up_b
+ cal_drive rst_req_drive mask_drive trim5_drive trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive
+ vdd_b vmem_b strobe_b reset_fixture

* comparator latches start with q low
.ic v(xa.xcore.xcomp.la)=0 v(xa.xcore.xcomp.lb)={vdd} v(xb.xcore.xcomp.la)=0 v(xb.xcore.xcomp.lb)={vdd}

.option klu

.control
set num_threads=1
save v(vdd_a) v(vmem_a) v(strobe_a) v(vmem_b) v(strobe_b)
tran 2n 4.131u
let half = v(vdd_a)[0] / 2
set half = "$&half"

* The strobe's rise n + 1 is the compare at edge n, which reads the reset made at
* edge n - 1 after one idle cycle.

* part b's membrane at the compares of its history, against part a
let k = 6
while k <= 10
  let rise = k + 1
  set rise = "$&rise"
  meas tran level_a find v(vmem_a) when v(strobe_a)=$half rise=$rise
  meas tran level_b find v(vmem_b) when v(strobe_b)=$half rise=$rise
  let membrane = (level_b - level_a) / 4m
  set k_text = "$&k"
  echo "history_$k_text = $&membrane"
  let k = k + 1
end

* ten resets after the history, at edges 10 to 19
let largest = 0
let k = 1
while k <= 10
  let rise = k + 11
  set rise = "$&rise"
  meas tran level_a find v(vmem_a) when v(strobe_a)=$half rise=$rise
  meas tran level_b find v(vmem_b) when v(strobe_b)=$half rise=$rise
  let difference = (level_b - level_a) / 4m
  if abs(difference) > largest
    let largest = abs(difference)
  end
  set k_text = "$&k"
  echo "reset_difference_$k_text = $&difference"
  let k = k + 1
end
let final_a = level_a
echo "reset_memory_lsb = $&largest"

* first four resets from the rail, against part a's level after the last reset
let k = 1
while k <= 4
  let rise = k + 1
  set rise = "$&rise"
  meas tran level_a find v(vmem_a) when v(strobe_a)=$half rise=$rise
  let settling = (level_a - final_a) / 4m
  set k_text = "$&k"
  echo "rail_settling_$k_text = $&settling"
  let k = k + 1
end
let reset_level = (final_a - 0.6) / 4m
echo "reset_level_lsb = $&reset_level"
.endc
.end
