* Integrator network: Cf, Caz, the X, S and N switches and their drivers

* ten unit capacitors
.subckt integrator_ten_units top bottom
XC0 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC8 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC9 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends integrator_ten_units

.subckt integrator_network vdd vss vreset x s n vmem phi1e phi2e reset

* Cf, 150 units, bottom plates on vmem
Xcf0 s vmem integrator_ten_units
Xcf1 s vmem integrator_ten_units
Xcf2 s vmem integrator_ten_units
Xcf3 s vmem integrator_ten_units
Xcf4 s vmem integrator_ten_units
Xcf5 s vmem integrator_ten_units
Xcf6 s vmem integrator_ten_units
Xcf7 s vmem integrator_ten_units
Xcf8 s vmem integrator_ten_units
Xcf9 s vmem integrator_ten_units
Xcf10 s vmem integrator_ten_units
Xcf11 s vmem integrator_ten_units
Xcf12 s vmem integrator_ten_units
Xcf13 s vmem integrator_ten_units
Xcf14 s vmem integrator_ten_units

* Caz, 320 units, bottom plates on s. Caz is large for noise: with the N switch it
* sets a pole that narrows the bandwidth in which the reset samples the amplifier's
* noise, its own kT/C falls, and the pair's gate capacitance divides N less.
Xcaz0 n s integrator_ten_units
Xcaz1 n s integrator_ten_units
Xcaz2 n s integrator_ten_units
Xcaz3 n s integrator_ten_units
Xcaz4 n s integrator_ten_units
Xcaz5 n s integrator_ten_units
Xcaz6 n s integrator_ten_units
Xcaz7 n s integrator_ten_units
Xcaz8 n s integrator_ten_units
Xcaz9 n s integrator_ten_units
Xcaz10 n s integrator_ten_units
Xcaz11 n s integrator_ten_units
Xcaz12 n s integrator_ten_units
Xcaz13 n s integrator_ten_units
Xcaz14 n s integrator_ten_units
Xcaz15 n s integrator_ten_units
Xcaz16 n s integrator_ten_units
Xcaz17 n s integrator_ten_units
Xcaz18 n s integrator_ten_units
Xcaz19 n s integrator_ten_units
Xcaz20 n s integrator_ten_units
Xcaz21 n s integrator_ten_units
Xcaz22 n s integrator_ten_units
Xcaz23 n s integrator_ten_units
Xcaz24 n s integrator_ten_units
Xcaz25 n s integrator_ten_units
Xcaz26 n s integrator_ten_units
Xcaz27 n s integrator_ten_units
Xcaz28 n s integrator_ten_units
Xcaz29 n s integrator_ten_units
Xcaz30 n s integrator_ten_units
Xcaz31 n s integrator_ten_units

* X switches
* The two charges that the X switches leave on X and S in a cycle cancel only when their
* sizes are balanced, and 0.5 um of XMx1 moves the membrane by about 0.25 mV a cycle.
* The balance is set on the extracted core, where the gate lines' wiring slows both
* switches and the schematic alone would drift the other way.
XMx1 x gx1 vreset vss sky130_fd_pr__nfet_01v8 w=4.12 l=0.15 ad=1.1948 as=1.1948 pd=8.82 ps=8.82 $ balanced against XMx2 on the extracted core
XMx2 x gx2 s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.1 pF of synapses through 0.4 kohm

* reset switches and the dummy on N
XMsn vmem gn n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.33 kohm, pole with Caz and the pair near 130 MHz
XMdummy n gd n vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half of XMsn, takes back the half of its charge left on N
XMss s gs vreset vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase buffers
XMi1n phi1eb phi1e vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1p phi1eb phi1e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi2n gx1 phi1eb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2p gx1 phi1eb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi3n phi2eb phi2e vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi3p phi2eb phi2e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi4n gx2 phi2eb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi4p gx2 phi2eb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reset chain. gn falls first and opens N from vmem, gd then turns the dummy on, so it
* takes back charge only once N is floating, and gs opens S two gates after gn.
XMr1n resetb reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr1p resetb reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2n gn resetb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2p gn resetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr3n gd gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr3p gd gn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr4n gs gd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr4p gs gd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends integrator_network
