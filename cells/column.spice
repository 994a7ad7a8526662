* one column below the array, with its precharge, sense amplifier and write driver
.subckt column pre_n se we d bl blb q vdd vss
xprecharge pre_n bl blb vdd precharge
xsense se bl blb q vdd vss sense_amp
xwrite we d bl blb vdd vss write_driver
.ends column
