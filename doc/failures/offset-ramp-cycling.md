# The offset ramp measured a cycling amplifier

The offset benches ramped bl - blb by 4 mV a cycle over 120 se cycles and
took the input at the first read of 1. Each read then followed 1.1 ns of se
low, after which the tail node has recharged only part of the way through
the input pair. Every read of this macro follows a standby, when the tail
sits a threshold below vdd. On the drawn column the ramp gave a mean offset
of +9.7 mV at tt (20 samples, extracted column), while one read from the
operating point gave -50.5 mV with no mismatch. The tail's fall on the
first read couples unequally into the two halves of the drawn latch, so the
ramp hid the drawing's systematic offset. The schematic sense amplifier
gives about 0 mV either way.

Fix: both offset benches find the offset by successive approximation
(`benches/include/offset_search.spice`). Each of eight steps is one read
from the operating point with the input at the middle of the bracket, which
is the read that the macro makes. A step costs an operating point and 3 ns,
so a sample takes about 0.7 s of CPU against about 4 s for the ramp. The
sense amplifier's sigma at sf_hot moved from 16.5 mV to 17.1 mV.
