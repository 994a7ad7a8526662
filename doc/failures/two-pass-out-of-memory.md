# Two macro runs a job ran the machine out of memory

The first version of `scripts/two_pass.tcl` ran the macro bench's two
patterns at once, to keep the longest run of the sign-off near 8 minutes.
In the whole `.ci/run` of commit 98a5d74 the kernel killed three ngspice
runs (macro at ff_hot and another corner, march_ends at tt, "child killed:
kill signal"), and the cahrel configuration failed with no value for
function_corners, march_all and march_ends. A run of the whole macro holds
about 2.2 GB (VmHWM 50 s into the ss_cold run, with KLU and with the sparse
solver alike), and with eight jobs, five of them macro runs of two
processes each, the 23 GB machine without swap had too little.

Fix: the second passes run one after another, one ngspice process a job,
as every other bench does.
