* rioneuron phase generator

.subckt phasegen vdd vss clk phi1 phi1e phi2 phi2e phi1r strobe

* phase 2 request, clk low and phi1 low
XMn2_pa n2_m clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for a slow rise of n2, which sets the phi1 to phi2 gap
XMn2_pb n2 phi1 n2_m vdd sky130_fd_pr__pfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2_na n2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast fall ends phase 2 at the rising edge
XMn2_nb n2 phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 2 drivers
XMx2_p x2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx2_n x2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMphi2e_p phi2e x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 fF of X switch drivers
XMphi2e_n phi2e x2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMy2_p y2 phi2e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small to make phi2 trail phi2e
XMy2_n y2 phi2e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMphi2_p phi2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ eight synapses and wire, about 280 fF
XMphi2_n phi2 y2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* phase 1 request, clk high and phi2 low
* The stack is driven from y2, which rises one stage before phi2 falls. Its long devices
* make up for that and hold strobe more than 1 ns behind phi2e at ff_hot.
XMm1_pa m1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMm1_pb m1 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMm1_na m1 clk m1_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for a slow fall
XMm1_nb m1_m y2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 1 drivers
XMs1_p s1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ two local gates
XMs1_n s1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMb1_p b1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1_n b1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMphi1e_p phi1e b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 fF of X switch drivers
XMphi1e_n phi1e b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc1_p c1 phi1e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small to make phi1 trail phi1e
XMc1_n c1 phi1e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMphi1_p phi1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ eight synapses and wire, about 280 fF
XMphi1_n phi1 c1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* phi1r, phase 1 and a delayed s1
XMdb_p db s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdb_n db s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down on XCdb holds phi1r about 5 ns behind the rise of s1 and strobe (7 ns at ss_cold)
XCdb db vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ bottom plate on vss
XMr_pa r_m c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 fF reset gate
XMr_pb phi1r db r_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr_na phi1r c1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMr_nb phi1r db vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* strobe, ending late
* The comparator resets only after the integrator's reset switches have opened, or the
* kick of its reset is stored on Caz. strobe = not (m1 and u), and u rises about 3 ns
* after phi1r falls.
XMu_p u phi1r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for a slow rise of u, 2.8 ns at ff_hot
XMu_n u phi1r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs_pa strobe m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ comparator's strobe inverter and wire
XMs_pb strobe u vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMs_na strobe m1 s_m vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ series pair, twice the width of s1's NMOS
XMs_nb s_m u vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* wire loads (estimates)
cw_n2 n2 vss 1f
cw_x2 x2 vss 1f
cw_y2 y2 vss 2f
cw_m1 m1 vss 1f
cw_b1 b1 vss 1f
cw_s1 s1 vss 1f
cw_u u vss 1f
cw_c1 c1 vss 2f
cw_db db vss 1f

.ends phasegen
