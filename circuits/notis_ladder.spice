.subckt notis_ladder VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TSH TSL TWH TWL

* Two unit lengths of one width. A long unit (l 48.23) is eight short ones (l 6.0,
* 8.91 kOhm) with the heads counted, so the long groups above and below the taps
* cost an eighth of the simulation time of short units. Counts in short units:
* 244 in all (2.17 MOhm), TWH at 127 from VSS, TWL 125. The fine section runs from
* 130 to 140 in half units, each two short units in parallel, and feeds the trim
* selector. Code 0000 puts TSH at 136 and TSL at 134.

* TOP, 104 UNITS
XRTOPL1 VREF topl1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRTOPL2 topl1 topl2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRTOPL3 topl2 topl3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRTOPL4 topl3 topl4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRTOPL5 topl4 topl5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRTOPL6 topl5 topl6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRTOPL7 topl6 topl7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRTOPL8 topl7 topl8 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRTOPL9 topl8 topl9 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRTOPL10 topl9 topl10 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRTOPL11 topl10 topl11 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRTOPL12 topl11 topl12 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRTOPL13 topl12 fine20 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23

* FINE SECTION, 20 HALF UNITS OF 1.4 C
XRFINE19A fine20 fine19 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE19B fine20 fine19 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE18A fine19 fine18 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE18B fine19 fine18 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE17A fine18 fine17 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE17B fine18 fine17 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE16A fine17 fine16 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE16B fine17 fine16 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE15A fine16 fine15 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE15B fine16 fine15 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE14A fine15 fine14 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE14B fine15 fine14 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE13A fine14 fine13 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE13B fine14 fine13 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE12A fine13 fine12 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE12B fine13 fine12 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE11A fine12 fine11 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE11B fine12 fine11 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE10A fine11 fine10 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE10B fine11 fine10 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE9A fine10 fine9 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE9B fine10 fine9 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE8A fine9 fine8 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE8B fine9 fine8 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE7A fine8 fine7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE7B fine8 fine7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE6A fine7 fine6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE6B fine7 fine6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE5A fine6 fine5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE5B fine6 fine5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE4A fine5 fine4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE4B fine5 fine4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE3A fine4 fine3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE3B fine4 fine3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE2A fine3 fine2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE2B fine3 fine2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE1A fine2 fine1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE1B fine2 fine1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE0A fine1 fine0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRFINE0B fine1 fine0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0

* DOWN TO THE WARNING TAPS, 3 UNITS
XRMID1 fine0 mid1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRMID2 mid1 mid2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRMID3 mid2 TWH VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRWHYST1 TWH whyst1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0 ; hysteresis, 8.8 mV or 5.5 C of VPTAT
XRWHYST2 whyst1 TWL VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0

* BASE, 125 UNITS
XRBASES1 TWL bases1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRBASES2 bases1 bases2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRBASES3 bases2 bases3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRBASES4 bases3 bases4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRBASES5 bases4 base_fine VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRBASEL1 base_fine basel1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRBASEL2 basel1 basel2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRBASEL3 basel2 basel3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRBASEL4 basel3 basel4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRBASEL5 basel4 basel5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRBASEL6 basel5 basel6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRBASEL7 basel6 basel7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRBASEL8 basel7 basel8 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRBASEL9 basel8 basel9 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRBASEL10 basel9 basel10 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRBASEL11 basel10 basel11 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRBASEL12 basel11 basel12 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRBASEL13 basel12 basel13 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRBASEL14 basel13 basel14 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRBASEL15 basel14 VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23

* TRIM CODE
* The code is two's complement, so the tap index is the code with TRIM3 inverted.
XMINV0P trim0_b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMINV0N trim0_b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMINV1P trim1_b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMINV1N trim1_b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMINV2P trim2_b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMINV2N trim2_b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMINV3P trim3_b TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMINV3N trim3_b TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TSH SELECTOR
XTGSH0_0 fine4 sh0_0 trim0_b TRIM0 VDD VSS notis_ladder_tg
XTGSH0_1 fine5 sh0_0 TRIM0 trim0_b VDD VSS notis_ladder_tg
XTGSH0_2 fine6 sh0_1 trim0_b TRIM0 VDD VSS notis_ladder_tg
XTGSH0_3 fine7 sh0_1 TRIM0 trim0_b VDD VSS notis_ladder_tg
XTGSH0_4 fine8 sh0_2 trim0_b TRIM0 VDD VSS notis_ladder_tg
XTGSH0_5 fine9 sh0_2 TRIM0 trim0_b VDD VSS notis_ladder_tg
XTGSH0_6 fine10 sh0_3 trim0_b TRIM0 VDD VSS notis_ladder_tg
XTGSH0_7 fine11 sh0_3 TRIM0 trim0_b VDD VSS notis_ladder_tg
XTGSH0_8 fine12 sh0_4 trim0_b TRIM0 VDD VSS notis_ladder_tg
XTGSH0_9 fine13 sh0_4 TRIM0 trim0_b VDD VSS notis_ladder_tg
XTGSH0_10 fine14 sh0_5 trim0_b TRIM0 VDD VSS notis_ladder_tg
XTGSH0_11 fine15 sh0_5 TRIM0 trim0_b VDD VSS notis_ladder_tg
XTGSH0_12 fine16 sh0_6 trim0_b TRIM0 VDD VSS notis_ladder_tg
XTGSH0_13 fine17 sh0_6 TRIM0 trim0_b VDD VSS notis_ladder_tg
XTGSH0_14 fine18 sh0_7 trim0_b TRIM0 VDD VSS notis_ladder_tg
XTGSH0_15 fine19 sh0_7 TRIM0 trim0_b VDD VSS notis_ladder_tg
XTGSH1_0 sh0_0 sh1_0 trim1_b TRIM1 VDD VSS notis_ladder_tg
XTGSH1_1 sh0_1 sh1_0 TRIM1 trim1_b VDD VSS notis_ladder_tg
XTGSH1_2 sh0_2 sh1_1 trim1_b TRIM1 VDD VSS notis_ladder_tg
XTGSH1_3 sh0_3 sh1_1 TRIM1 trim1_b VDD VSS notis_ladder_tg
XTGSH1_4 sh0_4 sh1_2 trim1_b TRIM1 VDD VSS notis_ladder_tg
XTGSH1_5 sh0_5 sh1_2 TRIM1 trim1_b VDD VSS notis_ladder_tg
XTGSH1_6 sh0_6 sh1_3 trim1_b TRIM1 VDD VSS notis_ladder_tg
XTGSH1_7 sh0_7 sh1_3 TRIM1 trim1_b VDD VSS notis_ladder_tg
XTGSH2_0 sh1_0 sh2_0 trim2_b TRIM2 VDD VSS notis_ladder_tg
XTGSH2_1 sh1_1 sh2_0 TRIM2 trim2_b VDD VSS notis_ladder_tg
XTGSH2_2 sh1_2 sh2_1 trim2_b TRIM2 VDD VSS notis_ladder_tg
XTGSH2_3 sh1_3 sh2_1 TRIM2 trim2_b VDD VSS notis_ladder_tg
XTGSH3_0 sh2_0 TSH TRIM3 trim3_b VDD VSS notis_ladder_tg
XTGSH3_1 sh2_1 TSH trim3_b TRIM3 VDD VSS notis_ladder_tg

* TSL SELECTOR
XTGSL0_0 fine0 sl0_0 trim0_b TRIM0 VDD VSS notis_ladder_tg
XTGSL0_1 fine1 sl0_0 TRIM0 trim0_b VDD VSS notis_ladder_tg
XTGSL0_2 fine2 sl0_1 trim0_b TRIM0 VDD VSS notis_ladder_tg
XTGSL0_3 fine3 sl0_1 TRIM0 trim0_b VDD VSS notis_ladder_tg
XTGSL0_4 fine4 sl0_2 trim0_b TRIM0 VDD VSS notis_ladder_tg
XTGSL0_5 fine5 sl0_2 TRIM0 trim0_b VDD VSS notis_ladder_tg
XTGSL0_6 fine6 sl0_3 trim0_b TRIM0 VDD VSS notis_ladder_tg
XTGSL0_7 fine7 sl0_3 TRIM0 trim0_b VDD VSS notis_ladder_tg
XTGSL0_8 fine8 sl0_4 trim0_b TRIM0 VDD VSS notis_ladder_tg
XTGSL0_9 fine9 sl0_4 TRIM0 trim0_b VDD VSS notis_ladder_tg
XTGSL0_10 fine10 sl0_5 trim0_b TRIM0 VDD VSS notis_ladder_tg
XTGSL0_11 fine11 sl0_5 TRIM0 trim0_b VDD VSS notis_ladder_tg
XTGSL0_12 fine12 sl0_6 trim0_b TRIM0 VDD VSS notis_ladder_tg
XTGSL0_13 fine13 sl0_6 TRIM0 trim0_b VDD VSS notis_ladder_tg
XTGSL0_14 fine14 sl0_7 trim0_b TRIM0 VDD VSS notis_ladder_tg
XTGSL0_15 fine15 sl0_7 TRIM0 trim0_b VDD VSS notis_ladder_tg
XTGSL1_0 sl0_0 sl1_0 trim1_b TRIM1 VDD VSS notis_ladder_tg
XTGSL1_1 sl0_1 sl1_0 TRIM1 trim1_b VDD VSS notis_ladder_tg
XTGSL1_2 sl0_2 sl1_1 trim1_b TRIM1 VDD VSS notis_ladder_tg
XTGSL1_3 sl0_3 sl1_1 TRIM1 trim1_b VDD VSS notis_ladder_tg
XTGSL1_4 sl0_4 sl1_2 trim1_b TRIM1 VDD VSS notis_ladder_tg
XTGSL1_5 sl0_5 sl1_2 TRIM1 trim1_b VDD VSS notis_ladder_tg
XTGSL1_6 sl0_6 sl1_3 trim1_b TRIM1 VDD VSS notis_ladder_tg
XTGSL1_7 sl0_7 sl1_3 TRIM1 trim1_b VDD VSS notis_ladder_tg
XTGSL2_0 sl1_0 sl2_0 trim2_b TRIM2 VDD VSS notis_ladder_tg
XTGSL2_1 sl1_1 sl2_0 TRIM2 trim2_b VDD VSS notis_ladder_tg
XTGSL2_2 sl1_2 sl2_1 trim2_b TRIM2 VDD VSS notis_ladder_tg
XTGSL2_3 sl1_3 sl2_1 TRIM2 trim2_b VDD VSS notis_ladder_tg
XTGSL3_0 sl2_0 TSL TRIM3 trim3_b VDD VSS notis_ladder_tg
XTGSL3_1 sl2_1 TSL trim3_b TRIM3 VDD VSS notis_ladder_tg

.ends

* Transmission gate of the trim selector. Length 1 keeps the subthreshold leakage
* between taps at 125 C under a tenth of a nanoamp.
.subckt notis_ladder_tg A Y ON OFF VDD VSS
XMN A ON Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP A OFF Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
