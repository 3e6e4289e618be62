.subckt notis_bgr VDD VSS PG VA VB VREF VPTAT IBOP

* MIRRORS
XM1 VA PG VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 ; WL 1000 um2, 2.5 uA at 27 C
XM2 VB PG VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 ; WL 1000 um2
XM3 VREF PG VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=20 ad=14.21 as=14.21 pd=98.58 ps=98.58 ; width trims L for the flattest loaded VREF
XM4 VPTAT PG VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 ; m4 = 1, so K = 9
XM5A IBOP_MID PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; stack of two for 1 uA at WL 1600 um2
XM5B IBOP PG IBOP_MID VDD sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* BIPOLARS
* Q2 is eight separate units so that each draws its own mismatch.
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2A VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3 VSS VSS E3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1, 3 SERIES BY 3 PARALLEL
* Every resistor below is the same 21.5 kOhm unit (w 5.73, l 60.9).
XR1A1 VB R1A1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XR1A2 R1A1 R1A2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XR1A3 R1A2 E2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XR1B1 VB R1B1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XR1B2 R1B1 R1B2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XR1B3 R1B2 E2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XR1C1 VB R1C1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XR1C2 R1C1 R1C2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XR1C3 R1C2 E2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9

* R2, 10 UNITS
XR2A VREF R2A VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XR2B R2A R2B VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XR2C R2B R2C VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XR2D R2C R2D VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XR2E R2D R2E VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XR2F R2E R2F VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XR2G R2F R2G VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XR2H R2G R2H VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XR2I R2H R2I VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XR2J R2I E3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9

* PTAT STRING, 9 UNITS
XRS1 VPTAT RS1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XRS2 RS1 RS2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XRS3 RS2 RS3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XRS4 RS3 RS4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XRS5 RS4 RS5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XRS6 RS5 RS6 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XRS7 RS6 RS7 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XRS8 RS7 RS8 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
XRS9 RS8 VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
.ends
