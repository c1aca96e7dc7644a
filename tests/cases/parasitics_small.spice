* hand-written test case for rioneuron.parasitics: a cut-down charge core
.subckt charge_core vdd vss vreset spike0 w0_1 w0_0 s0 mask phi1 phi2
+ phi1e phi2e reset trim0 cal s n vmem
X0 x xsyn0_plate1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 x xsyn0_plate1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 x xsyn0_plate0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 x x sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X4 s vmem sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X5 s xtrim_plate0 sky130_fd_pr__cap_mim_m3_1 l=1.37 w=1.37
X6 xsyn0_plate0 w0_0 xsyn0_switched vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
+ w=0.42 l=0.15
Cw0 x xsyn0_plate1 1.2e-15
Cw1 xsyn0_plate1 x 0.3f
Cw2 x xsyn0_plate0 0.55fF
Cw3 x vss 2.5e-14
Cw4 phi2 x 40a
Cw5 x phi1 0.03f
Cw6 spike0 x 0.012f
Cw7 s vmem 0.6f
Cw8 x x 1p
Cw9 vmem n 0.1f
Cw10 n vmem 20a
.ends charge_core
