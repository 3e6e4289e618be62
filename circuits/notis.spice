.subckt notis VDD VSS WARN SHDN VALID TRIM0 TRIM1 TRIM2 TRIM3

* CORE
xbgr VDD VSS pg va vb vref vptat ibop notis_bgr
xopamp VDD VSS vb va pg ibop notis_opamp
xstart VDD VSS pg vref ibop VALID notis_startup

* THRESHOLDS
xladder VDD VSS vref TRIM0 TRIM1 TRIM2 TRIM3 tsh tsl twh twl notis_ladder

* FLAGS
xshdn VDD VSS vptat tsh tsl SHDN pg VALID notis_comp
xwarn VDD VSS vptat twh twl WARN pg VALID notis_comp

* WIRE LOADS BETWEEN BLOCKS
Cw_pg pg VSS 100f          ; wire load, core to both comparator tails
Cw_vptat vptat VSS 60f     ; wire load, core to both comparator inputs
Cw_vref vref VSS 40f       ; wire load, core to ladder and start-up
Cw_va va VSS 20f           ; wire load
Cw_vb vb VSS 20f           ; wire load
Cw_ibop ibop VSS 20f       ; wire load
Cw_tsh tsh VSS 20f         ; wire load
Cw_tsl tsl VSS 20f         ; wire load
Cw_twh twh VSS 20f         ; wire load
Cw_twl twl VSS 20f         ; wire load
Cw_valid VALID VSS 40f     ; wire load, start-up to both comparators
.ends
