* rioneuron synapse

.subckt synapse vdd vss x vreset spike w3 w2 w1 w0 sign mask phi1 phi2

* Every switch here passes vreset or vss. At ss_cold a PMOS passing 0.6 V has about 60 Mohm
* against 1.3 kohm for the NMOS beside it, so single NMOS switches stand in for transmission gates.

* local inverters
XMphi1p phi1_n phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMphi1n phi1_n phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmaskp mask_n mask vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMmaskn mask_n mask vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* spike and mask latch, transparent while phi1 is high
* A spike may change 1 ns after the rising edge while X is still on S, so nothing
* reaches the plates until phase 1 opens the latch. The mask pulls idle high at any
* time and cuts the keeper's pull-down, so the latch is set to idle from reset on
* rather than starting wherever the operating point left it.
XMloadclkp load_p phi1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMloadspikep idle spike load_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMloadmaskp idle mask_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMloadclkn idle phi1 load_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMloadspiken load_n1 spike load_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMloadmaskn load_n2 mask_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMactivep active idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMactiven active idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkeepclkp idle phi1 keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkeepp keep_p active vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkeepclkn idle phi1_n keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkeepn keep_n active keep_mask vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkeepmaskn keep_mask mask_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sign rails
* sign and the w bits are static configuration and need no latch.
XMsignp sign_n sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsignn sign_n sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlevel1up level1 sign_n vreset vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlevel1down level1 sign vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlevel2up level2 sign vreset vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlevel2down level2 sign_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switched node
* Four switches lie in series from a rail to a plate (about 5 kohm for bit 3 at ss_cold), and
* every plate settles to 0.6 mV within 6 ns of a phase edge.
* Between phases the node floats at its last level while a spike is held. Only its level at the
* end of phase 1 and during phase 2 reaches S.
XMphase1 level1 phi1 common vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMphase2 level2 phi2 common vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMactive common active switched vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMidle switched idle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* weight select inverters
XMw3p w3_n w3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMw3n w3_n w3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMw2p w2_n w2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMw2n w2_n w2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMw1p w1_n w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMw1n w1_n w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMw0p w0_n w0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMw0n w0_n w0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* plate selects, scaled with the bit weight
XMsel3 plate3 w3 switched vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgnd3 plate3 w3_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsel2 plate2 w2 switched vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgnd2 plate2 w2_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsel1 plate1 w1 switched vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMgnd1 plate1 w1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsel0 plate0 w0 switched vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgnd0 plate0 w0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* weight capacitors, top plates on x
XCbit3a x plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCbit3b x plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCbit3c x plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCbit3d x plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCbit3e x plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCbit3f x plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCbit3g x plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCbit3h x plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCbit2a x plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCbit2b x plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCbit2c x plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCbit2d x plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCbit1a x plate1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCbit1b x plate1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCbit0a x plate0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ends synapse
