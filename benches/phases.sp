phases: non-overlap gaps and strobe timing of the phase generator under load
.include spice/phasegen.spice
.include spice/comparator.spice

vdd vdd 0 {vdd}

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

* the comparator on strobe, with its inputs near the threshold reference
vref ref_src 0 0.86
rref ref_src inn 2k
cref inn 0 2p
rmem ref_src inp 2k
cmem inp 0 1p
xcmp vdd 0 inp inn strobe q qb comparator
cq q 0 10f
cqb qb 0 10f

.control
set num_threads=1
save v(vdd) v(clk) v(phi1) v(phi1e) v(phi2) v(phi2e) v(phi1r) v(strobe)
tran 20p 420n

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
.endc

.end
