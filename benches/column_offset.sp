sense amplifier input offset of the drawn column

* bl - blb is diff, bracketed between start and -start and halved 8 times
.param diff=0 start=-0.128 steps=8 common={vdd-0.1}

vsup vdd 0 {vdd}

* one read, se through a standard cell with 100 ps edges
vse se_src 0 pwl(0 0 1n 0 1.1n {vdd})
xse se_src 0 0 vdd vdd se sky130_fd_sc_hd__buf_2

* precharge off and write driver idle, as during a read
xpre_n vdd 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2
xwe 0 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xd 0 0 0 vdd vdd d sky130_fd_sc_hd__buf_2

* bitlines split about the common mode, through 2 kohm
vbl bl_src 0 {common+diff/2}
vblb blb_src 0 {common-diff/2}
rbl bl_src bl 2k
rblb blb_src blb 2k

* the extracted array's bitline: 21.2 fF of wire and 16 access drains
cw_bl bl 0 25f
cw_blb blb 0 25f

xdut pre_n se we d bl blb q vdd 0 column

* output pin load
cl_q q 0 10f

* the output latch starts at 0, so a read of 1 flips it
.nodeset v(xdut.xsense.state)=0 v(xdut.xsense.state_b)={vdd}

.tran 10p 3n 0 10p

.include include/offset_search.spice

.end
