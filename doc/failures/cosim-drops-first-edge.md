# d_cosim dropped the first edge of a sequencer output

In one whole sign-off run the retention bench at sf_hot read 16 errors. The
cells still held a split of 1.69 V before the wake, but every q kept the
value its latch started from, and the transient had 327 time points against
348 in a rerun. Nineteen reruns of the same deck passed.

ngspice's d_cosim model (digital.cm) keeps the last value of each output in
event state memory and drops any change from the co-simulation that equals
it. That memory is the tail of a realloc in the model's second
`cm_event_alloc` and is never written before the output first changes, so it
holds whatever the heap held. The shim that vlnggen builds reports an output
only when it differs from zero, which makes the first report of every output
a one. An output whose slot happened to hold the bytes of a strong one lost
its first rising edge, and with se lost the read never reached q.

memcheck with `--track-origins=yes` shows this as conditional jumps in the
comparison of d_cosim's output routine, on memory created by that realloc:
23 errors from 2 contexts in the block sequencer deck at tt, and 20 errors
from 4 contexts in the retention deck's first case at sf_hot. The
.meas lines are not the trigger. Without them ngspice in batch mode runs no
analysis at all, and the same errors appear with a `.print` line instead.

Writing the bytes of a strong one (state 1, strength 0) into the tail of
every grown realloc with `LD_PRELOAD` reproduces the failure in the
retention deck's first case at sf_hot:

| slot forced | points | accesses | read margin | points, fixed | read margin, fixed |
|---|---|---|---|---|---|
| none | 348 | 1 | 0.99 V | 349 | 0.99 V |
| pre_n | 338 | 1 | 0.99 V | 349 | 0.99 V |
| se | 327 | 1 | -0.99 V | 349 | 0.99 V |
| wle | 318 | 0 | -0.99 V | 349 | 0.99 V |

Fix: `sequencer_cosim` drives every output high from the start of the run to
the first clock edge or the end of reset, and `sequencer_pins` passes each
output through an AND gate with `release`, which is rst_n delayed by 200 ps.
Every stored value is written during this start-up pulse, and the pins stay
low through it. The release delay is longer than the logic's own response to
rst_n, and the d_cosim delay is 99 ps with 1 ps in the gate, which leaves
every figure of the block sequencer deck unchanged. The retention deck's
first case takes one more time point, which moves its standby vg by 22 uV.
With the fix, that case prints the same figures whichever slots are forced,
the block sequencer deck does the same with all of them forced, and 40 runs
of the retention case, 8 at a time, printed identical figures.

memcheck still reports 5 errors from 1 context in both decks, all before the
first clock edge. They are the first comparison of each output, which
d_cosim makes before it writes the slot, and no deck can avoid them while
the model has inputs. Their outcome only decides whether the start-up pulse
reaches the gates, which hold the pins low as long as rst_n is low from the
start of the run, as it must be in every bench that uses `sequencer_pins`.
