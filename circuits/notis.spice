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

.ends
