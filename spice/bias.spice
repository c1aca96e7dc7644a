* Integrator amplifier bias lines

.subckt bias vdd vss ibias vbn vbr vbo vbt vbc

* Each line that feeds a current into the first-stage node (vbn, vbr, vbc, vbt) has its
* own diode and an RC filter, because the noise of a bias diode enters the amplifier
* 1:1 or multiplied and is then frozen on Caz at every reset. vbo feeds only the
* output stage and has its own diode, so the output swing, which couples into vbo through
* XM7's gate-drain capacitance, cannot reach the other lines. The filters' corners lie
* far above what Caz removes (tens of kHz), so the reset samples each filter's whole
* kT/C and a line's noise falls only with a larger capacitor, not a larger resistor.

* reference
XMb1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ takes the 10 uA
XMb2 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMb3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.5 uA/um, leaves the tail 70 mV at ss_cold

* Ahuja sink line, a quarter-current replica of XMsink and its degeneration
XMb4 vbnd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 20 uA
XMb6 vbnd vbnd sb6 vss sky130_fd_pr__nfet_01v8 w=9.5 l=2 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ XMsink / 4
XRb6a sb6 sb6b vss sky130_fd_pr__res_high_po w=0.35 l=1 $ four units of XRsink in series
XRb6b sb6b sb6c vss sky130_fd_pr__res_high_po w=0.35 l=1
XRb6c sb6c sb6d vss sky130_fd_pr__res_high_po w=0.35 l=1
XRb6d sb6d vss vss sky130_fd_pr__res_high_po w=0.35 l=1
XRn vbnd vbn vss sky130_fd_pr__res_high_po w=0.35 l=30 $ 30 kohm, corner near 0.75 MHz with XCn
XCn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 7 pF gate capacitance

* Ahuja return line, fed by a copy of the sink diode so that return and sink track
XMb9 vbrd vbnd sb9 vss sky130_fd_pr__nfet_01v8 w=9.5 l=2 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ 20 uA, 55 mV above saturation at ss_cold
XRb9a sb9 sb9b vss sky130_fd_pr__res_high_po w=0.35 l=1
XRb9b sb9b sb9c vss sky130_fd_pr__res_high_po w=0.35 l=1
XRb9c sb9c sb9d vss sky130_fd_pr__res_high_po w=0.35 l=1
XRb9d sb9d vss vss sky130_fd_pr__res_high_po w=0.35 l=1
XMb8 vbrd vbrd vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=2 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ XMret / 4
XRr vbrd vbr vss sky130_fd_pr__res_high_po w=0.35 l=30
XCr vdd vbr vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ to vdd, the return's source

* Cascode gate. A replica of XMc on a resistor puts xc near 0.45 V, which leaves
* XMsink and its resistor 90 mV above saturation at ff_hot and XMc 150 mV there.
* A diode in place of the resistor rose with temperature and pushed XMc into triode.
XMb5 vbcd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA
XMb7 vbcd vbcd vbcs vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.25 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ XMc / 10
XRb7 vbcs vss vss sky130_fd_pr__res_high_po w=0.35 l=45 $ 45 kohm
XRc vbcd vbc vss sky130_fd_pr__res_high_po w=0.35 l=30
XCc vss vbc vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail line
XRt vbp vbt vss sky130_fd_pr__res_high_po w=0.35 l=30
XCt vdd vbt vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* output stage line
XMb12 vbod ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA
XMb11 vbod vbod vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ XM7 / 10
XRo vbod vbo vss sky130_fd_pr__res_high_po w=0.35 l=8 $ with XM7's gate, a corner near 6 MHz, short next to a cycle

.ends bias
