.subckt notis_opamp VDD VSS INP INN OUT IB

* BIAS FROM IB
XM8 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM9 pbias IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM10 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 ; same density as the tail

* INPUT PAIR AND TAIL
XM5 tail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 ; W/L 50 at 2 uA, saturated in 50 mV
XM1 first INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=8 ad=92.8 as=92.8 pd=640.58 ps=640.58 ; WL 2560 um2 for 0.22 mV, table point gm/ID 18 at 3.3 nA/um, L 8
XM2 mirror INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=8 ad=92.8 as=92.8 pd=640.58 ps=640.58 ; WL 2560 um2 for 0.22 mV, table point gm/ID 18 at 3.3 nA/um, L 8

* MIRROR LOAD
* The load runs at the same gm/ID as M6, so that the first-stage output sits at the diode voltage and the systematic offset stays under 0.1 mV at every corner.
XM3 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; WL 600 um2, table point gm/ID 18 at 36 nA/um, L 20
XM4 first mirror VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; WL 600 um2, table point gm/ID 18 at 36 nA/um, L 20

* SECOND STAGE
XM6 OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; table point gm/ID 19 at 0.13 uA/um, L 4, VDSAT 80 mV
XM7 OUT pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=450 l=2 ad=130.5 as=130.5 pd=900.58 ps=900.58 ; 9 x M10, 10.6 uA with its larger VSD

* COMPENSATION
XRZ first zero VSS sky130_fd_pr__res_xhigh_po w=1.41 l=4 ; 6 kOhm, a little above 1/gm of M6
XCC zero OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 ; 11 pF, 67 deg or more at every corner and a 30 us start-up at slow
.ends
