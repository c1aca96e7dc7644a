* rioneuron charge core: eight synapses, the integrator network and the trim DAC, drawn as one cell

.include synapse.spice
.include integrator_network.spice
.include trimdac.spice

.subckt charge_core vdd vss vreset
+ spike7 spike6 spike5 spike4 spike3 spike2 spike1 spike0
+ w7_3 w7_2 w7_1 w7_0 s7
+ w6_3 w6_2 w6_1 w6_0 s6
+ w5_3 w5_2 w5_1 w5_0 s5
+ w4_3 w4_2 w4_1 w4_0 s4
+ w3_3 w3_2 w3_1 w3_0 s3
+ w2_3 w2_2 w2_1 w2_0 s2
+ w1_3 w1_2 w1_1 w1_0 s1
+ w0_3 w0_2 w0_1 w0_0 s0
+ mask phi1 phi2 phi1e phi2e reset
+ trim5 trim4 trim3 trim2 trim1 trim0 cal s n vmem

* integrator network: Cf, Caz and the X, S and N switches
xnetwork vdd vss vreset x s n vmem phi1e phi2e reset integrator_network

* trim DAC on S
xtrim vdd vss s vreset trim5 trim4 trim3 trim2 trim1 trim0 reset cal trimdac

* synapses on X
xsyn0 vdd vss x vreset spike0 w0_3 w0_2 w0_1 w0_0 s0 mask phi1 phi2 synapse
xsyn1 vdd vss x vreset spike1 w1_3 w1_2 w1_1 w1_0 s1 mask phi1 phi2 synapse
xsyn2 vdd vss x vreset spike2 w2_3 w2_2 w2_1 w2_0 s2 mask phi1 phi2 synapse
xsyn3 vdd vss x vreset spike3 w3_3 w3_2 w3_1 w3_0 s3 mask phi1 phi2 synapse
xsyn4 vdd vss x vreset spike4 w4_3 w4_2 w4_1 w4_0 s4 mask phi1 phi2 synapse
xsyn5 vdd vss x vreset spike5 w5_3 w5_2 w5_1 w5_0 s5 mask phi1 phi2 synapse
xsyn6 vdd vss x vreset spike6 w6_3 w6_2 w6_1 w6_0 s6 mask phi1 phi2 synapse
xsyn7 vdd vss x vreset spike7 w7_3 w7_2 w7_1 w7_0 s7 mask phi1 phi2 synapse
.ends charge_core

