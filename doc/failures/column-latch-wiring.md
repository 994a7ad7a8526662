# The drawn column's latch wiring slowed sense enable to q

The first drawing of the column stacked every device in a band of its own
down a 112.3 um slice, so the sense amplifier's latch nets ran on long
vertical tracks: about 10 fF of wire on set_n and reset_n, 4 to 8 fF on
set, reset, state and state_b, and 4 fF on q, where the schematic has
none. At ss_cold, se to q (one column, 0.9 V split, se from a standard
cell) went from 0.50 ns reading a 1 and 0.68 ns reading a 0 on the
schematic to 0.79 and 1.14 ns, against the 0.8 ns budget, and the access
bench's time from standby at ss_cold from 3.30 to 3.93 ns (`signoff sim`
at ss_cold, the first drawn column with the schematic decoder and driver). Removing the
wiring of set, reset, state and state_b in the extracted netlist alone
brought a 0 back to 0.81 ns, so the output latch set most of it.

Attempts:
- Tracks of equal length for each mirrored pair and the tail devices moved
  between the pair and the latch (115.1 um): 0.81 and 1.12 ns, and the se
  line, on two tracks with six gate lines, loaded the control driver with
  198 fF against 108 fF, so the access time at ss_cold rose to 4.09 ns.
- Mirrored pairs side by side in one band, se on one track, the latch
  reordered (97.5 um): 0.73 and 1.03 ns, se back to 109 fF. In the whole
  run of commit 5bcff8c the access time at ss_cold is 3.819 ns (access
  bench, every block extracted) and 3.892 ns on the whole extracted macro.

Reading a 0 is still over the budget. The slow step is state_b pulled up
through the nor's two stacked 2/0.28 um pfets, which are long for the
standby current, while state_b runs from the nor to the output inverter at
the foot of the column. The access time stays within the specification's
5 ns and its 4 ns stretch. The row `column_se_to_q` of the pending list
keeps the figure.
