.subckt notis_startup VDD VSS PG VREF IBOP VALID

* VREF SENSE
* An lvt pull-up keeps the threshold near 0.65 V down to a 1.3 V supply, so the op-amp
* is biased early in the ramp and the same node says when VREF is up. It has no
* capacitor, so the bias lets go as soon as VREF rises.
XP KICK VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.15 uA once VREF is up
XN KICK VREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OP-AMP BIAS WHILE VREF IS LOW
* The op-amp's bias comes from the core's own mirror, so with the core off the
* op-amp is dead. About 0.5 uA into IBOP biases it before the core runs, and the
* core's own VA above VB at low current then lets the op-amp pull PG down at its
* slew rate. A pull on PG itself dragged Cc and the first stage with it and the
* core collapsed once. The gate sits at VDD once VREF is up, so only leakage remains.
XKBP kickb KICK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKBN kickb KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIB IBOP kickb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 0.5 uA, slow enough to come out of slew without overshoot at ss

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
* A PG mirror of about 0.1 uA at tt. The nfet pair keeps its headroom under inputs near 1.1 V.
XMSBP sbias PG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; w 0.42 at l 20 has no valid bin at ss, -40 C
XMSBN sbias sbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSTAIL stail sbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; about 70 nA, which pays for the fall detector
XMSA sa div stail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSB sout VREF stail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLA sa sa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt load for headroom at 1.3 V
XMLB sout sa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SUPPLY LOW
XMLOWP low sout VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLOWN low sout VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* HOLD
* A PG mirror of about 40 nA into 1.1 pF crosses the inverter in about 18 us. A low
* supply or a low VREF empties it at once. In a fast dip the mirrors stop and VREF
* falls within 1 us, below the supply sense's view, so the kick node must reset it too.
XMHOLDA holdm PG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of two for about 40 nA
XMHOLDB hold PG holdm VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCHOLD hold VSS sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 ; 1.1 pF, about 18 us with the mirror at tt
XMRSTK hold KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRSTL hold low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHOLDBP holdb hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long against crowbar on the slow ramp
XMHOLDBN holdb hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SUPPLY FALL
* VREF falls with the supply, so the sense cannot see a fast fall, and the flags
* must be forced before the core collapses. The charged hold capacitor remembers the
* old supply. XDRD sits one VSG below VDD at about 8 nA, and XCDR keeps g on VDD
* through an edge, so the matched XDRP draws a few nA from the hold until VDD falls
* about 0.2 V below it and XDRP beats XDRL. Regular pfets, because the lvt ones are
* nearly on at VSG = 0 at fs and fast, 125 C. The hold keeps its charge, so drop
* holds VALID low at the bottom of a dip, where the NOR has no drive left.
XDRD g g VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRS1 g sbias drs1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; stack of three for about 8 nA
XDRS2 drs1 sbias drs2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDRS3 drs2 sbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCDR g VDD sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 ; 0.15 pF against about 30 fF on g
XDRP drop g hold hold sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRL drop sbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; about 50 nA, six times the idle current
XMVDROP VALID drop VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VALID, THE NOR OF HOLDB, LOW AND KICK
XMVP1 vp1 holdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVP2 vp2 low vp1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVP3 VALID KICK vp2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVN1 VALID holdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMVN2 VALID low VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMVN3 VALID KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
