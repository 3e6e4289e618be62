.subckt notis_comp VDD VSS IN REFH REFL OUT BIASP VALID

* INPUT PAIR
* The pair's body is VDD. Tied to the tail it left the pair 54 mV of VSD at fs, 105 C, in
* triode; the body effect lifts the tail and keeps every input device at least 0.12 V
* above VDSAT at all five corners.
XMTAIL tail BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.73 as=0.73 pd=5.58 ps=5.58 ; 0.7 uA from the core mirror
XMIN left in_filtered tail VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; WL 360 um2 for 0.8 mV offset
XMREF stage1 ref_filtered tail VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58

* INPUT FILTER
* A 20 mV supply step moves VPTAT against the taps by up to 50 mV for about 2 us while
* the core's loop recovers. The difference of the two inputs passes a 13 us low-pass
* (both resistors and the sources into one capacitor across the gates). The gates draw
* no current, so no DC error is added, and the common mode is not filtered, so the
* capacitor draws no charge from VREF or VPTAT at power-up. Filters to VSS on each input
* drew that charge through the ladder and VREF still moved 0.26 % at 150 us. A longer
* filter holds the flags back after power-up at the hot crossings. The capacitor is small
* and the resistors long because the held capacitor loads the taps (see FILTER HOLD).
* Each resistor is 14 series units of 87.5 um, interleaved with the other's in one
* array, because a 1225 um bar cannot be drawn beside the pair. The extra heads lower
* the total by 0.03 %.
XRFIN1 IN in_unit1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5 ; 9.1 MOhm in all
XRFIN2 in_unit1 in_unit2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFIN3 in_unit2 in_unit3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFIN4 in_unit3 in_unit4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFIN5 in_unit4 in_unit5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFIN6 in_unit5 in_unit6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFIN7 in_unit6 in_unit7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFIN8 in_unit7 in_unit8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFIN9 in_unit8 in_unit9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFIN10 in_unit9 in_unit10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFIN11 in_unit10 in_unit11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFIN12 in_unit11 in_unit12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFIN13 in_unit12 in_unit13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFIN14 in_unit13 in_filtered VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFREF1 ref ref_unit1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFREF2 ref_unit1 ref_unit2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFREF3 ref_unit2 ref_unit3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFREF4 ref_unit3 ref_unit4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFREF5 ref_unit4 ref_unit5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFREF6 ref_unit5 ref_unit6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFREF7 ref_unit6 ref_unit7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFREF8 ref_unit7 ref_unit8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFREF9 ref_unit8 ref_unit9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFREF10 ref_unit9 ref_unit10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFREF11 ref_unit10 ref_unit11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFREF12 ref_unit11 ref_unit12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFREF13 ref_unit12 ref_unit13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XRFREF14 ref_unit13 ref_filtered VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87.5
XCFILTER in_filtered ref_filtered sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.45 pF

* MIRROR LOAD
XMLOADD left left VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low gm against the pair
XMLOAD stage1 left VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GAIN STAGE
XMGAIN stage2 stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=5 ad=0.319 as=0.319 pd=2.78 ps=2.78 ; set for under 0.1 mV systematic offset
XMSOURCE stage2 BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.73 as=0.73 pd=5.58 ps=5.58

* SHARPENING INVERTERS
* Two long-channel inverters multiply the gain by several hundred, so that no step of
* the trip search can leave state between the rails. Their length holds the crowbar
* current near 1 uA while stage2 crosses their threshold.
XMSHARP1P sharp1 stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSHARP1N sharp1 stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSHARP2P sharp2 sharp1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSHARP2N sharp2 sharp1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DECISION AND ITS INVERSE
XMSTATEP state sharp2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSTATEN state sharp2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOUTBP outb state VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOUTBN outb state VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TAP SELECT
* Both gates of each switch come from state and outb, so a state set on them fixes the
* tap, and the forced pin leaves the tap to the comparator.
XSHN REFH outb ref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSHP REFH state ref VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSLN REFL state ref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSLP REFL outb ref VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VALID BUFFERS
XMVALIDBP validb VALID VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMVALIDBN validb VALID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMVALIDP valid_buf validb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMVALIDN valid_buf validb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* FILTER HOLD
* While not valid each filter resistor is shorted, so the capacitor follows the inputs'
* difference and draws no charge through the resistors afterwards. Held, it sits between
* VPTAT and the tap, and the charge it takes in the start-up's swing leaves the tap
* through the ladder over several microseconds. At 2.7 pF the taps were still up to
* 7.5 mV off at the release, so the capacitor is 0.45 pF. The pair's gates add about
* 0.44 pF across the filter, so 9.1 MOhm keeps the time constant of 2.7 pF and 2.6 MOhm.
* Minimum-length switches keep the step that their channel charge puts on VPTAT
* and the taps as they open under 0.6 mV. Once open, they carry only junction leakage.
XSWINN IN validb in_filtered VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSWINP IN valid_buf in_filtered VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSWREFN ref validb ref_filtered VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSWREFP ref valid_buf ref_filtered VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* RELEASE DELAY
* The force lifts 0.1 us to 0.2 us after the filter switches open, so the comparator decides
* from its held inputs before the pin follows it. A falling VALID forces at once.
XMRELP release validb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak pull-up, slow rise
XMRELN release validb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCREL release VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF
XMARMBP releaseb release VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long against crowbar on the slow edge
XMARMBN releaseb release VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMARMP armed releaseb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMARMN armed releaseb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* FORCED OUTPUT
* OUT is the NAND of outb and armed, so it is state once armed and high before.
XMOUTP1 OUT outb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOUTP2 OUT armed VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOUTN1 OUT outb outn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOUTN2 outn armed VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
