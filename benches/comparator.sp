comparator: decision time, hold across reset, trip shift and power at 5 MHz
* the comparator comes with the cells of the run

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* strobe from a 5 MHz source through a two-inverter driver
vclk clk_src 0 pulse(0 {vdd} 9.5n 1n 1n 99n 200n)
rclk clk_src clk 1k
xd1p strobe_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n strobe_b clk 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2p strobe strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2n strobe strobe_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference through the bench source impedance and its decoupling
vref ref_src 0 0.86
rref ref_src inn 2k
cref inn 0 2p

* membrane: reference, trip offset and a step per cycle, behind an estimate of the integrator output in hold
vtrip mem_a ref_src 0
vstep mem_b mem_a pwl(0 1m 130n 1m 131n -1m 330n -1m 331n 1m 730n 1m 731n 0.47
+ 930n 0.47 931n -0.52 1130n -0.52 1131n -1m 1330n -1m 1331n 1m)
rmem mem_b inp 2k
cmem inp 0 1p

xdut vddc 0 inp inn strobe q qb comparator

* next stage on each output
cq q 0 10f
cqb qb 0 10f
xlqp q_n q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlqn q_n q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlqbp qb_n qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlqbn qb_n qb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch starts with q low
.ic v(xdut.la)=0 v(xdut.lb)={vdd}

.control
set num_threads=1
save v(vdd) v(strobe) v(q) v(qb) i(vddc)

* rising trip point (inp - inn) at each reference level, by bisection on the first strobe
set level_0 = 0.6
set level_1 = 0.86
let k = 0
while k < 2
  if k = 0
    alter vref dc = $level_0
  else
    alter vref dc = $level_1
  end
  set lo = -0.04
  set hi = 0.04
  let n = 0
  while n < 13
    let mid = ($lo + $hi) / 2
    let probe = mid - 1m
    set mid = "$&mid"
    set probe = "$&probe"
    alter vtrip dc = $probe
    tran 20p 60n
    let qend = v(q)[length(v(q)) - 1] - v(vdd)[0] / 2
    if qend > 0
      set hi = $mid
    else
      set lo = $mid
    end
    destroy
    let n = n + 1
  end
  let trip = ($lo + $hi) / 2
  if k = 0
    set trip_low = "$&trip"
  else
    set trip_high = "$&trip"
  end
  let k = k + 1
end
let shift = ($trip_low - $trip_high) * 1000
echo "offset_shift_mv = $&shift"

* eight cycles at the upper level, 1 mV either side of its trip point
alter vtrip dc = $trip_high
tran 50p 1610n
let half = v(vdd)[0] / 2
set half = "$&half"
meas tran strobe_up1 when v(strobe)=$half rise=1
meas tran q_up1 when v(q)=$half rise=1
meas tran strobe_up2 when v(strobe)=$half rise=2
meas tran q_down2 when v(q)=$half fall=1
let decide = max(q_up1 - strobe_up1, q_down2 - strobe_up2) * 1e9
echo "decide_ns = $&decide"

* hold: from just before strobe falls to the next rising strobe
let both = (v(q) + v(qb) - abs(v(q) - v(qb))) / 2
let errors = 0
let c = 0
while c < 8
  let t0 = 108n + 200n * c
  let t1 = t0 + 102n
  if c = 7
    let t1 = 1609n
  end
  let window = (time gt t0) & (time lt t1)
  let q_swing = vecmax(v(q) * window) - vecmin(v(q) + 10 * (1 - window))
  let qb_swing = vecmax(v(qb) * window) - vecmin(v(qb) + 10 * (1 - window))
  let both_high = vecmax(both * window)
  if (q_swing > 0.2 * $half) | (qb_swing > 0.2 * $half) | (both_high > $half)
    let errors = errors + 1
  end
  let c = c + 1
end
echo "hold_errors = $&errors"

meas tran supply avg i(vddc) from=9.5n to=1609.5n
let power = -supply * 2 * $half * 1e6
echo "power_uw = $&power"
.endc

.end
