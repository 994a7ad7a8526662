* write driver, pulls one bitline low while we is high
.subckt write_driver we d bl blb vdd vss

* In standby we is low, the bitlines are held high and d is wherever the host
* left it. Each device that is then off with the supply across it is long or
* stacked. The data devices stay short because the one that is off sits
* under an off stack, and the pull-ups because their common source rests at
* vdd.

* complements of d and we, one side of each off in standby
xinv_d_na d_b d inv_d_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_d_nb inv_d_stack d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_d_p d_b d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_we_na we_b we inv_we_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_we_nb inv_we_stack we vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_we_p we_b we vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-downs, with the we devices on the bitline so that d changing during a
* read shares no charge with it. The we device is a stack of two 1/0.18 um
* fingers because the data device under it is on for one level of d and puts
* the whole bitline voltage across it. The stack slows the write to about
* 0.45 ns at ss_cold, well inside the wordline pulse.
xpass_bl_a bl we pass_bl vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_bl_b pass_bl we mid_bl vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdata_bl mid_bl d_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_blb_a blb we pass_blb vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_blb_b pass_blb we mid_blb vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdata_blb mid_blb d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled pull-ups, on only while we is high, 2x the cell access device
xup_enable source we_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xup_bl bl blb source vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xup_blb blb bl source vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends write_driver
