.subckt notis_startup VDD VSS PG VREF VALID

* VREF SENSE
* The long pfet keeps the inverter's threshold near 0.6 V and its current in the nA range once VREF is up.
XP KICK VREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN KICK VREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, so KICK falls over about 1 us

* SOFT RELEASE
* KICK falls slowly once VREF is up, so the op-amp's Miller node recovers while the
* pull-down fades. A fast release let M7 lift PG before M6 woke, the core collapsed
* and the start-up fired again at the slow corner.
XCKICK KICK VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF

* PG PULL-DOWN
XPD PG KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 40 uA, 1 V into 30 pF in 1 us
* SUPPLY SENSE
* 8 of 11 units of VDD against VREF, about 1.5 V at the settled VREF. 7.9 MOhm, 0.23 uA at 1.8 V.
XRDIV1 VDD div1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRDIV2 div1 div2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRDIV3 div2 div VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRDIV4 div div4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRDIV5 div4 div5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRDIV6 div5 div6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRDIV7 div6 div7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRDIV8 div7 div8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRDIV9 div8 div9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRDIV10 div9 div10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRDIV11 div10 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100

* SENSE BIAS
* A PG mirror of about 50 nA. The nfet pair keeps its headroom under inputs near 1.1 V.
XMSBP sbias PG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; w 0.42 at l 20 has no valid bin at ss, -40 C
XMSBN sbias sbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSTAIL stail sbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSA sa div stail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSB sout VREF stail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLA sa sa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt load for headroom at 1.3 V
XMLB sout sa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SUPPLY LOW
XMLOWP low sout VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLOWN low sout VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* REFERENCE LOW
* A fast supply dip stops the mirrors and VREF falls within 1 us, faster than the kick
* node with its capacitor. This inverter has no capacitor and an lvt pull-up, so it
* still switches near 0.65 V at 1.3 V.
XMVLP1 vlowm VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of two for 0.1 uA at VREF
XMVLP2 vlow VREF vlowm VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVLN vlow VREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* HOLD
* A PG mirror of about 40 nA into 1.25 pF crosses the inverter in about 20 us. A low
* supply, a low VREF or a kick empties it at once.
XMHOLDA holdm PG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of two
XMHOLDB hold PG holdm VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCHOLD hold VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 1.25 pF
XMRSTK hold KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRSTL hold low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRSTV hold vlow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHOLDBP holdb hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long against crowbar on the slow ramp
XMHOLDBN holdb hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VALID, THE NOR OF HOLDB, LOW AND VLOW
XMVP1 vp1 holdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVP2 vp2 low vp1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVP3 VALID vlow vp2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVN1 VALID holdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMVN2 VALID low VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMVN3 VALID vlow VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WIRE LOADS
CWSOUT sout VSS 5f ; wire load
CWVALID VALID VSS 10f ; wire load
.ends
