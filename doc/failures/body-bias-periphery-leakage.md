# Body-bias periphery leaked more than the row

The first cut of the mode's per-row circuits in `make body-bias` drew the
two switch drivers with 0.42/0.15 devices and charged the idle timer
through a pfet gated by the inverted wordline. At ff_hot the drivers drew
6.6 nA a row, since a 0.42/0.15 pfet_01v8 leaks about 6.5 nA off there,
twice the whole array. At tt the off pfet charger out-leaked the decay
nfet, the timer node floated to the sense inverter's threshold, and the
row's drivers and timer drew 41 nA.

Fix: the drivers are 0.42/0.5 on both sides, and the timer is charged by an
nfet gated by the wordline itself, whose gate sits below its source once the
node decays, so the decay wins and the node rests at 75 mV. One row's
drivers and timer still draw 52 pA at ff_hot and 1.0 pA at tt (0 V of bias),
more than the row itself at tt.
