NOTIS shutdown trip at both ends of the supply range
.csparam supply_search=1
.include benches/trip_search.inc
.end
