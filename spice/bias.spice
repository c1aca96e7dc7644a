* Integrator amplifier bias mirrors

.subckt bias vdd vss ibias vbn vbp vbc

* reference
XMb1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ takes the 10 uA
XMb2 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copies it to the pmos side
XMb3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA/um, vdsat 0.16 V

* Every pmos source runs at the density of XMb3 and is at least 10 um wide, because
* the pfet threshold moves by tens of mV below that and would upset the ratios.

* sink gate
* vbn is made from the pmos side at the sink's own 40 uA, so the Ahuja sink and its
* pmos return track, and the diode's noise reaches the sink 1:1 and not multiplied.
XMb4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 40 uA, same as XMret
XMb6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10.8 l=2 ad=3.132 as=3.132 pd=22.18 ps=22.18 $ copy of XMsink

* cascode gate
XMb5 vbc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA
XMb7 vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=4 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ weak, so vbc leaves 0.3 to 0.4 V on the sink

* Filter vbc, which is a 30 kohm node. Its noise moves the source of XMc, and Cc turns
* that into current at the first-stage output. A larger cap slows the recovery of vbc
* after a step and shows up as a tail in settling.
XCvbc vbc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF


.ends bias
