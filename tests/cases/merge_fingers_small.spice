* made-up extraction for the finger-merge test
.subckt pair vdd vss inp inn out
X0 tail inp d1 tail sky130_fd_pr__pfet_01v8 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.25
X1 d1 inp tail tail sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=2.175 ps=15.29 w=15 l=0.25
X2 tail inn d2 tail sky130_fd_pr__pfet_01v8 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.25
X3 tail tail tail tail sky130_fd_pr__pfet_01v8 ad=2.175 pd=15.29 as=1.2k ps=1.369k w=15 l=0.25
X4 tail tail tail tail sky130_fd_pr__pfet_01v8 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.25
X5 d1 d1 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X6 d1 d1 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X7 net_1 vss vss sky130_fd_pr__res_high_po_0p35 l=1
C0 tail vss 12.5f
C1 d1 d2 0.4f
.ends pair
