* Divider of two resistors, a test deck of the plain-deck reader
.include "header.spice"
.include "cells.spice"
.param rtop=1k
.param rbottom=3k
VIN in 0 1
RTOP in out {rtop}
RBOT out 0 {rbottom}
.op
.control
run
print v(out)
.endc
.end
