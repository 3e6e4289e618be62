NOTIS rising shutdown trip alone
.csparam supply_search=2
.include benches/trip_search.inc
.end
