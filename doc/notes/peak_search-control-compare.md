# Comparisons in the testbench control section

## Seen
blk_cosim at tt stopped with "ambiguous output redirect", and a file named "threshold)" appeared in the run folder.

## Cause
In an ngspice control section, ">" redirects output, even inside a let expression.

## Fix
The testbench compares with gt and lt.
