.subckt notis_ladder VREF VSS TSH TSL TWH TWL

* Two unit lengths of one width. A long unit (l 48.23) is eight short ones (l 6.0,
* 8.91 kOhm) with the heads counted, so the long groups above and below the taps
* cost an eighth of the simulation time of short units. Counts in short units:
* 244 in all (2.17 MOhm), TSH at 136 from VSS, TSL 134, TWH 127, TWL 125.
* A tap moves by trading short units across it.

* TOP, 108 UNITS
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
XRTOPL13 topl12 top_fine VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRTOPS1 top_fine tops1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRTOPS2 tops1 tops2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRTOPS3 tops2 tops3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRTOPS4 tops3 TSH VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0

* TAPS, 11 UNITS
XRSHYST1 TSH shyst1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0 ; hysteresis, 8.8 mV or 5.5 C of VPTAT
XRSHYST2 shyst1 TSL VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRMID1 TSL mid1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRMID2 mid1 mid2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRMID3 mid2 mid3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRMID4 mid3 mid4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRMID5 mid4 mid5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRMID6 mid5 mid6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
XRMID7 mid6 TWH VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.0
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

* END DUMMIES
XRDUMMYTOP VREF VREF VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
XRDUMMYBASE VSS VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=48.23
.ends
