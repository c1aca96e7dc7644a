phases: non-overlap gaps, strobe timing and the comparator's decision against phi1r
* phasegen and the comparator come with the cells of the run
.include benches/supply.spice

* 5 MHz clock, 1 ns edges, through the bench source impedance
vclk clk_src 0 pulse(0 {vdd} 9.5n 1n 1n 99n 200n)
rclk clk_src clk 1k

xdut vdd 0 clk phi1 phi1e phi2 phi2e phi1r strobe phasegen

* loads: eight synapses (30 fF each) and wire on phi1 and phi2, integrator switch drivers, reset gate
cphi1 phi1 0 280f
cphi2 phi2 0 280f
cphi1e phi1e 0 20f
cphi2e phi2e 0 20f
cphi1r phi1r 0 10f

* The comparator is the load on strobe, and its decision is timed on that same strobe.
* Its membrane input steps from 1 mV below its trip point to 1 mV above it for the
* second cycle and back below it for the third.
vref ref_src 0 0.86
rref ref_src inn 2k
cref inn 0 2p
vtrip mem_a ref_src 0
vstep mem_b mem_a pwl(0 -1m 130n -1m 131n 1m 330n 1m 331n -1m)
rmem mem_b inp 2k
cmem inp 0 1p
xcmp vdd 0 inp inn strobe q qb comparator

* q drives the reset gate (about 6 fF of gates) and its wire
cq q 0 10f
cqb qb 0 10f

.control
set num_threads=1
save v(vdd) v(clk) v(phi1) v(phi1e) v(phi2) v(phi2e) v(phi1r) v(strobe) v(q)

* rising trip point (inp - inn) at the threshold level, by bisection on the first strobe
set lo = -0.04
set hi = 0.04
let n = 0
while n < 13
  let mid = ($lo + $hi) / 2
  let probe = mid + 1m
  set mid = "$&mid"
  set probe = "$&probe"
  alter vtrip dc = $probe
  tran 20p 40n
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
set trip = "$&trip"
alter vtrip dc = $trip

tran 20p 440n

* edges of the second cycle (clk rises at 210 ns and falls at 310 ns)
* A phase counts as off below 10% of vdd, so a non-overlap gap runs from the 10% point
* of the falling phase to the 10% point of the rising one. Early-before-late order and
* the phi1r delay are taken at 50%, like the comparator's decision time, and so is the
* end of strobe, against the 10% point of phi1r.
let low = v(vdd)[0] / 10
let half = v(vdd)[0] / 2
set low = "$&low"
set half = "$&half"
meas tran phi2e_off when v(phi2e)=$low fall=1 td=205n
meas tran phi2_off when v(phi2)=$low fall=1 td=205n
meas tran phi2e_mid_fall when v(phi2e)=$half fall=1 td=205n
meas tran phi2_mid_fall when v(phi2)=$half fall=1 td=205n
meas tran strobe_on when v(strobe)=$low rise=1 td=205n
meas tran strobe_mid_rise when v(strobe)=$half rise=1 td=205n
meas tran phi1e_on when v(phi1e)=$low rise=1 td=205n
meas tran phi1_on when v(phi1)=$low rise=1 td=205n
meas tran phi1r_mid_rise when v(phi1r)=$half rise=1 td=205n
meas tran phi1e_off when v(phi1e)=$low fall=1 td=305n
meas tran phi1_off when v(phi1)=$low fall=1 td=305n
meas tran phi1r_off when v(phi1r)=$low fall=1 td=305n
meas tran phi1e_mid_fall when v(phi1e)=$half fall=1 td=305n
meas tran phi1_mid_fall when v(phi1)=$half fall=1 td=305n
meas tran strobe_mid_fall when v(strobe)=$half fall=1 td=305n
meas tran phi2e_on when v(phi2e)=$low rise=1 td=305n
meas tran phi2_on when v(phi2)=$low rise=1 td=305n

let gap21 = (min(phi1e_on, phi1_on) - max(phi2e_off, phi2_off)) * 1e9
let gap12 = (min(phi2e_on, phi2_on) - max(max(phi1e_off, phi1_off), phi1r_off)) * 1e9
let gap_strobe = (strobe_on - phi2e_off) * 1e9
let gap_early1 = (phi1_mid_fall - phi1e_mid_fall) * 1e9
let gap_early2 = (phi2_mid_fall - phi2e_mid_fall) * 1e9
let reset_delay = (phi1r_mid_rise - strobe_mid_rise) * 1e9
echo "gap_phi2_phi1_ns = $&gap21"
echo "gap_phi1_phi2_ns = $&gap12"
echo "gap_phi2e_strobe_ns = $&gap_strobe"
echo "gap_phi1e_phi1_ns = $&gap_early1"
echo "gap_phi2e_phi2_ns = $&gap_early2"
echo "phi1r_after_strobe_ns = $&reset_delay"
let strobe_late = (strobe_mid_fall - phi1r_off) * 1e9
echo "strobe_after_phi1r_ns = $&strobe_late"

* Decisions of the second cycle (q rises, a fire) and of the third (q falls after a
* fire), each against the rise of phi1r in the same cycle. A fire decided late shortens
* the reset, and a late fall lets phi1r reset a membrane that did not fire.
meas tran q_up when v(q)=$half rise=1 td=205n
meas tran strobe_up3 when v(strobe)=$half rise=1 td=405n
meas tran q_down when v(q)=$half fall=1 td=405n
meas tran phi1r_up3 when v(phi1r)=$half rise=1 td=405n
let decide = max(q_up - strobe_mid_rise, q_down - strobe_up3) * 1e9
let reset_margin = min(phi1r_mid_rise - q_up, phi1r_up3 - q_down) * 1e9
let trip_mv = $trip * 1000
echo "trip_mv = $&trip_mv"
echo "decide_ns = $&decide"
echo "phi1r_after_decision_ns = $&reset_margin"
.endc

.end
