.subckt notis_startup VDD VSS PG VREF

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
.ends
