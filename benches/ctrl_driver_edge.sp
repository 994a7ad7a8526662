control drivers into sixteen drawn columns

vsup vdd 0 {vdd}
vhost vdd_host 0 {vdd}

* each control input through a standard cell as from the sequencer
vsource source 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
xpre_n source 0 0 vdd_host vdd_host pre_n sky130_fd_sc_hd__buf_2
xse source 0 0 vdd_host vdd_host se sky130_fd_sc_hd__buf_2
xwe source 0 0 vdd_host vdd_host we sky130_fd_sc_hd__buf_2

xpre_n_driver pre_n pre_n_column vdd 0 ctrl_driver
xse_driver se se_column vdd 0 ctrl_driver
xwe_driver we we_column vdd 0 ctrl_driver

* the columns share one bitline pair held at vdd through 2 kohm a column,
* with the array's 25 fF a column; only the control lines are measured
vbitline bitline 0 {vdd}
rbl bitline bl 125
rblb bitline blb 125
cbl bl 0 400f
cblb blb 0 400f

xcolumn0 pre_n_column se_column we_column 0 bl blb q0 vdd 0 column
xcolumn1 pre_n_column se_column we_column 0 bl blb q1 vdd 0 column
xcolumn2 pre_n_column se_column we_column 0 bl blb q2 vdd 0 column
xcolumn3 pre_n_column se_column we_column 0 bl blb q3 vdd 0 column
xcolumn4 pre_n_column se_column we_column 0 bl blb q4 vdd 0 column
xcolumn5 pre_n_column se_column we_column 0 bl blb q5 vdd 0 column
xcolumn6 pre_n_column se_column we_column 0 bl blb q6 vdd 0 column
xcolumn7 pre_n_column se_column we_column 0 bl blb q7 vdd 0 column
xcolumn8 pre_n_column se_column we_column 0 bl blb q8 vdd 0 column
xcolumn9 pre_n_column se_column we_column 0 bl blb q9 vdd 0 column
xcolumn10 pre_n_column se_column we_column 0 bl blb q10 vdd 0 column
xcolumn11 pre_n_column se_column we_column 0 bl blb q11 vdd 0 column
xcolumn12 pre_n_column se_column we_column 0 bl blb q12 vdd 0 column
xcolumn13 pre_n_column se_column we_column 0 bl blb q13 vdd 0 column
xcolumn14 pre_n_column se_column we_column 0 bl blb q14 vdd 0 column
xcolumn15 pre_n_column se_column we_column 0 bl blb q15 vdd 0 column

* output pin loads
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f

.tran 10p 10n 0 10p

.include include/line_settle.spice

.end
