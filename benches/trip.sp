NOTIS trip points of both flags, rising and falling
.csparam supply_search=0
.include benches/trip_search.inc
.end
