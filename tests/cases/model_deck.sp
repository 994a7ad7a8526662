* model deck assembly case
.include model_deck_include.spice
.include ../../cells/decoder.spice
.param vdd=1.8 c_bl=40f split1=0.1
vdd vdd 0 {vdd}
.end
