# The model's sense delay took only the latch's rising output

The model's sense block run measured se to q at three splits on columns that
all read 1, so q rose in each. The access benches take the slowest of the
sixteen q pins, half of which fall. In the first periphery the two outputs
differed by about 60 ps at tt and the model agreed with the whole macro to
0.50 %. The sense amplifier redesigned for standby has long, narrow off
devices in its NOR latch and output inverter, and its falling q is about
0.12 ns slower than its rising q at tt (sense amplifier block deck). The
model then read 2.889 ns against the macro's 3.057 ns, and 1.189 against
1.346 ns for the early read: 11.67 % (model bench at tt, before the fix).

Fix: the sense block run reads 0 as well as 1 at each split, and each
split's delay is the slower of the two (`model::slower`, with its tests).
The same bench then gave 1.65 % at tt.
