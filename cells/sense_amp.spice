* strongarm sense amplifier with an sr output latch
.subckt sense_amp se bl blb q vdd vss

* In standby se is low and both bitlines are high, so set_n, reset_n and the
* pair's drains sit at vdd, tail near vdd less a threshold, set and reset low,
* and the latch holds the last read. Each device that is then off with the
* supply across it is drawn long or stacked, in a width bin where the kit's
* off current is low at both ff_hot and tt. Devices on in standby stay short.

* tail, two 1 um fingers, long since its drain stays high in standby. At
* l = 0.18 the macro's operating point at fs_cold fails every stepping, so
* the fingers are at 0.2
xtail_a tail se vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_b tail se vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, long for matching, narrow to load the bitlines lightly
xin_bl drain_bl bl tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_blb drain_blb blb tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled nfets, as large as the input pair since they set most of the offset
xn_set set_n reset_n drain_bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_reset reset_n set_n drain_blb vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pfets, 1 um for regeneration speed
xp_set set_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_reset reset_n set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset devices, minimum for se load
xrst_set set_n se vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst_reset reset_n se vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst_bl drain_bl se vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst_blb drain_blb se vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer set_n and reset_n, since a latch gate loads each by the held state
* and biases every read toward the previous value
xinv_set_n set set_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_set_p set set_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.28 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_reset_n reset reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_reset_p reset reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.28 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nor latch. Both pull-downs of the high side are off with the supply across
* them, so n1 is long and 1 um wide for speed and the feedback n2, which is
* off the set and reset path, is a stack. p2 of the low side is off too. A
* 2 um pfet at l = 0.28 leaks a third of one at 0.3 at tt and a fifth more
* at ff_hot.
xnor_set_n1 state_b set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_set_n2a state_b state set_feedback vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_set_n2b set_feedback state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_set_p1 set_stack set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_set_p2 state_b state set_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.28 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_reset_n1 state reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_reset_n2a state state_b reset_feedback vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_reset_n2b reset_feedback state_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_reset_p1 reset_stack reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_reset_p2 state state_b reset_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.28 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter for the 10 fF pin, one side off in standby
xout_n q state_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p q state_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.28 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sense_amp
