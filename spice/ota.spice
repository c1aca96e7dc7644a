* Two-stage integrator amplifier with Ahuja compensation

.subckt ota vdd vss inp inn out vbn vbr vbo vbt vbc

* The reset sample on Caz is about kT/Cc times the amplifier's excess noise, so Cc is
* 3.4 pF and the first stage carries the current that keeps GBW near 50 MHz with it.
* In this kit an nfet's channel noise is two to five times its textbook value, so every
* nmos that feeds current into n1 is long, degenerated and held well above threshold.

* input stage
XM5 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ 160 uA, 53 mV spare at ss_cold
XM1 d1 inn tail tail sky130_fd_pr__pfet_01v8 w=360 l=0.25 ad=104.4 as=104.4 pd=720.58 ps=720.58 $ weak inversion, gm 1.2 mS
XM2 p2 inp tail tail sky130_fd_pr__pfet_01v8 w=360 l=0.25 ad=104.4 as=104.4 pd=720.58 ps=720.58 $ bodies on tail, no body effect
XMk2 n1 vss p2 tail sky130_fd_pr__pfet_01v8 w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 0.2 V above saturation at ff_hot
XM3 d1 d1 s3 vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM4 n1 d1 s4 vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XR3 s3 vss vss sky130_fd_pr__res_high_po w=0.35 l=1.5 $ 0.15 V, halves the load's noise current
XR4 s4 vss vss sky130_fd_pr__res_high_po w=0.35 l=1.5

* The short pair's output resistance (20 kohm at ff_hot) set the first stage's gain, and
* the integrator leaks by the synapse capacitance over Cf divided by the amplifier's gain
* every cycle. XMk2 cascodes the output side only, because d1 is a diode node whose
* resistance the pair does not set, and its gate on vss holds XM2's drain one vsg up,
* near 1 V. That lifts the gain by about 20 dB. A longer pair did the same but raised
* its threshold by 0.1 V and took the tail out of saturation at ss_cold.

* XM1's drain sits at d1 (0.85 V) and XM2's near 1 V, so the pair's drain-induced
* threshold shift gives +5 to +8 mV of systematic offset, which the start-up trim and
* Caz take out. Twice the load's degeneration gave a few mV more and little less noise.

* Ahuja branch
XMret n1 vbr vdd vdd sky130_fd_pr__pfet_01v8 w=66 l=2 ad=19.14 as=19.14 pd=132.58 ps=132.58 $ 80 uA, vsg 0.2 V above threshold
XMc n1 vbc xc vss sky130_fd_pr__nfet_01v8 w=96 l=0.25 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ gm 1.8 mS, Ahuja zero near 1.5 GBW
XMsink xc vbn ss vss sky130_fd_pr__nfet_01v8 w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ 80 uA, slews Cc at 25 V/us
XRsink ss vss vss sky130_fd_pr__res_high_po w=0.35 l=1 $ 0.13 V of degeneration
XCca xc out sky130_fd_pr__cap_mim_m3_1 w=30 l=28 $ two plates within the generator's 30 um
XCcb xc out sky130_fd_pr__cap_mim_m3_1 w=30 l=28

* output stage
XM6 out n1 vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ vdsat 0.13 V for vmem at 0.34 V
XM7 out vbo vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 ad=116 as=116 pd=800.58 ps=800.58 $ 200 uA

.ends ota
