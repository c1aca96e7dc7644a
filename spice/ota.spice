* Two-stage integrator amplifier with Ahuja compensation

.subckt ota vdd vss inp inn out vbn vbp vbc

* The pfet threshold rises with length (about 0.65 V at 0.15 um, 1.0 V at 0.5 um). With
* the inputs at 0.6 V the pair's source must stay low enough for the tail at 1.71 V and
* 0 C, so the pair is short and wide (weak inversion, vsg 0.91 V at ss_cold), which
* leaves the tail 50 mV above saturation. A longer pair would raise the gain and lose
* the tail.

* input stage
XM5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 30 uA, 3 x XMb3
XM1 d1 inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.25 ad=29 as=29 pd=200.58 ps=200.58 $ bodies on tail, so no body effect
XM2 n1 inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.25 ad=29 as=29 pd=200.58 ps=200.58
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ d1 near n1, equal pair drains
XM4 n1 d1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Ahuja branch
XMret n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=38.5 l=1 ad=11.165 as=11.165 pd=77.58 ps=77.58 $ 40 uA, trimmed to XMsink
XMc n1 vbc xc vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm 0.65 mS, weak inversion
XMsink xc vbn vss vss sky130_fd_pr__nfet_01v8 w=10.8 l=2 ad=3.132 as=3.132 pd=22.18 ps=22.18 $ 40 uA, low gm for noise
XCc xc out sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.66 pF

* Any difference between XMret and XMsink flows into n1 and is an offset of about
* 5 mV/uA, so XMret is trimmed against the drain voltages of both copies.

* output stage
XM6 out n1 vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ vdsat 0.13 V for vmem at 0.34 V
XM7 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 $ 200 uA, 20 x XMb3


.ends ota
