* rioneuron trim DAC on the summing node

* Half unit sized on the kit's MIM formula C = Ca (w + dw) (l + dw). A side of 1.37 um keeps it
* within 3.8% of Cu/2 for dw = 0.055 to 0.245 um. A square of half the drawn area would be 6%
* large at tt and 9% at the high cap corner.
.subckt trimdac_half top bottom
XCunit top bottom sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37
.ends trimdac_half

.subckt trimdac_half4 top bottom
Xunit1 top bottom trimdac_half
Xunit2 top bottom trimdac_half
Xunit3 top bottom trimdac_half
Xunit4 top bottom trimdac_half
.ends trimdac_half4

.subckt trimdac_half16 top bottom
Xgroup1 top bottom trimdac_half4
Xgroup2 top bottom trimdac_half4
Xgroup3 top bottom trimdac_half4
Xgroup4 top bottom trimdac_half4
.ends trimdac_half16

.subckt trimdac vdd vss s vreset code5 code4 code3 code2 code1 code0 rst cal

* Every switch passes vreset or vss, where a PMOS has no gate drive at ss_cold, so all are single NMOS.

* release delay
* The plates must not move until the integrator's reset switches are open. The long PMOS holds
* them for 1.4 ns after rst falls at ff_hot (2.6 ns at ss_cold). The rising edge is not delayed.
XMlatenp rst_late_n rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlatenn rst_late_n rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlatep rst_late rst_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlaten rst_late rst_late_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* release = NOR(rst, rst_late), which keeps the two level switches of a node from conducting together
XMreleasep1 release_p rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreleasep2 release rst_late release_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreleasen1 release rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMreleasen2 release rst_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level A then B for selected plates (up to 0.36 pF at the high cap corner)
XMdriveup drive rst_late vreset vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdrivedown drive release vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* opposing array, vss then vreset
XMopposedown oppose rst_late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMopposeup oppose release vreset vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoppose1 s oppose trimdac_half16
Xoppose2 s oppose trimdac_half16

* code inverters
XMcode5p code5_n code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcode5n code5_n code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode4p code4_n code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcode4n code4_n code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode3p code3_n code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcode3n code3_n code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode2p code2_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcode2n code2_n code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode1p code1_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcode1n code1_n code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode0p code0_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcode0n code0_n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* code bits, static selects scaled with the bit weight
XMsel5 plate5 code5 drive vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgnd5 plate5 code5_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit5a s plate5 trimdac_half16
Xbit5b s plate5 trimdac_half16

XMsel4 plate4 code4 drive vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgnd4 plate4 code4_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbit4 s plate4 trimdac_half16

XMsel3 plate3 code3 drive vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMgnd3 plate3 code3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit3a s plate3 trimdac_half4
Xbit3b s plate3 trimdac_half4

XMsel2 plate2 code2 drive vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgnd2 plate2 code2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit2 s plate2 trimdac_half4

XMsel1 plate1 code1 drive vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgnd1 plate1 code1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit1a s plate1 trimdac_half
Xbit1b s plate1 trimdac_half

XMsel0 plate0 code0 drive vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgnd0 plate0 code0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit0 s plate0 trimdac_half

* half step, operation only
* A lone Cu/4 square would be 9% off at the cap corners, so the half step is the difference of a
* 1.425 um square stepping down and a 1 um square stepping up (within 2.1% of Cu/4). Outside reset
* each plate rests at the same level for either value of cal, and a change of cal moves nothing.
XMcalp cal_n cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcaln cal_n cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhalfdownsel half_down cal_n drive vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhalfdownrest half_down cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhalfupsel half_up cal_n oppose vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhalfuprest half_up cal vreset vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XChalfdown s half_down sky130_fd_pr__cap_mim_m3_1 w=1.425 l=1.425
XChalfup s half_up sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.ends trimdac
