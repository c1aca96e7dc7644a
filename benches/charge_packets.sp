Charge core packets: each weight bit in both signs into S held by the bench, against Cf

vdd vdd 0 {vdd}
vreset_src vreset_src 0 0.6
rreset vreset_src vreset 100
creset vreset 0 50p

* Phases of a 5 MHz cycle that starts at 200 ns k, with 0.5 ns edges. phi2e opens X from S
* 0.3 ns into the cycle and phi2 releases the plates 0.5 ns later, phase 1 runs from 4 to
* 96 ns with phi1e leaving first, and phase 2 closes X onto S at 100 ns before the plates
* move at 100.5 ns.
vphi1e phi1e_src 0 pulse(0 {vdd} 4n 0.5n 0.5n 90.5n 200n)
vphi1 phi1_src 0 pulse(0 {vdd} 4n 0.5n 0.5n 91.5n 200n)
vphi2e phi2e_src 0 pulse(0 {vdd} 100n 0.5n 0.5n 99.8n 200n)
vphi2 phi2_src 0 pulse(0 {vdd} 100.5n 0.5n 0.5n 99.8n 200n)
rphi1e phi1e_src phi1e 1k
rphi1 phi1_src phi1 1k
rphi2e phi2e_src phi2e 1k
rphi2 phi2_src phi2 1k
vhigh high_src 0 {vdd}
rhigh high_src high 1k
vlow low_src 0 0
rlow low_src low 1k

* Synapses 0 to 3 hold weights +1, +2, +4 and +8, synapses 4 to 7 the same magnitudes
* negative. Synapse i spikes in cycle i + 2 alone, from 1 ns after that cycle's edge to
* 1 ns after the next. Cycles 0, 1 and 10 have no spike.
vspike0 spike0_src 0 pwl(0 0 401n 0 401.5n {vdd} 601n {vdd} 601.5n 0)
rspike0 spike0_src spike0 500
vspike1 spike1_src 0 pwl(0 0 601n 0 601.5n {vdd} 801n {vdd} 801.5n 0)
rspike1 spike1_src spike1 500
vspike2 spike2_src 0 pwl(0 0 801n 0 801.5n {vdd} 1001n {vdd} 1001.5n 0)
rspike2 spike2_src spike2 500
vspike3 spike3_src 0 pwl(0 0 1001n 0 1001.5n {vdd} 1201n {vdd} 1201.5n 0)
rspike3 spike3_src spike3 500
vspike4 spike4_src 0 pwl(0 0 1201n 0 1201.5n {vdd} 1401n {vdd} 1401.5n 0)
rspike4 spike4_src spike4 500
vspike5 spike5_src 0 pwl(0 0 1401n 0 1401.5n {vdd} 1601n {vdd} 1601.5n 0)
rspike5 spike5_src spike5 500
vspike6 spike6_src 0 pwl(0 0 1601n 0 1601.5n {vdd} 1801n {vdd} 1801.5n 0)
rspike6 spike6_src spike6 500
vspike7 spike7_src 0 pwl(0 0 1801n 0 1801.5n {vdd} 2001n {vdd} 2001.5n 0)
rspike7 spike7_src spike7 500

* Cf's reference charge: its bottom plate (vmem) steps down by vreset in phase 2 of cycle 11.
vmem_src vmem_src 0 pwl(0 0.6 2300.5n 0.6 2301n 0)
rmem vmem_src vmem 10

* S held at vreset through an ammeter, N near it through 1 Mohm. The ammeter's current is
* copied into 1 pF, so v(charge) is the charge into S in picocoulombs, integrated with the
* rest of the circuit rather than from the saved points afterwards.
vhold hold 0 0.6
vmeter s hold 0
fcopy 0 charge vmeter 1
ccharge charge 0 1p
rcharge charge 0 1g
vn n_src 0 0.6
rn n_src n 1meg

Xcharge vdd 0 vreset
+ spike7 spike6 spike5 spike4 spike3 spike2 spike1 spike0
+ high low low low high
+ low high low low high
+ low low high low high
+ low low low high high
+ high low low low low
+ low high low low low
+ low low high low low
+ low low low high low
+ low phi1 phi2 phi1e phi2e low
+ high low low low low low low s n vmem charge_core

.option klu

.control
set num_threads=1
save v(charge)
tran 0.5n 2400n
* charge into S over phase 2 of each cycle, from X closing onto S to just before it opens
let k = 0
while k < 12
  let t1 = k * 200n + 99n
  let t2 = k * 200n + 199.5n
  meas tran q1 find v(charge) at=$&t1
  meas tran q2 find v(charge) at=$&t2
  let q = (q2 - q1) * 1p
  echo "charge_$&k = $&q"
  let k = k + 1
end
.endc
.end
