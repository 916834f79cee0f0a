# flow: detailed router crash after the antenna repair

## 1 Failure

The detailed router was given -no_pin_access (through DETAILED_ROUTE_ARGS) to skip its own pin access, which repeats the five minutes that the global route stage has already spent. Routing reached 0 violations after 26 minutes, and the run then stopped on signal 6, an assertion in GuideProcessor::coverPins.

## 2 Cause

After routing, the stock detail_route.tcl repairs antennas (12 violations here) by inserting diodes and calls the detailed router again with the same arguments. The new diodes had no access points, and the router did not compute them.

## 3 Fix

DETAILED_ROUTE_ARGS is no longer set, so each detailed router call runs its own pin access.
