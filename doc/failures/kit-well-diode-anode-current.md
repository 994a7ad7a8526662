# Kit well diodes lose their anode current

In the body-bias analysis a 0 V meter on the anode of the kit's
sky130_fd_pr__model__parasitic__diode_pw2dn at -0.5 V read 0 A while the
meter on its cathode read 32 pA, and a meter on the biased p-well read
currents of microamps that grew in step with the bias, so the meters did
not sum to zero. With the anode at 0 V both meters agreed.

Cause: the kit's pw2dn and ps2dn diodes give a series resistance of
900e-12 ohm. A copy of the model with rs = 0 kept the anode current, and
one with rs = 1e-3 ohm lost 9 % of it, so the series conductance is large
enough that the current through it is lost to rounding whenever the anode
is away from 0 V.

Fix: the analysis puts no kit diode's anode on a floating node, takes the
bias pin's current from the other meters, and fails a point where that sum
and the devices' own body and diode currents differ by more than 2 %. A
drawn deep n-well would bring these diodes into an extracted netlist, and
any bench on it would need the same care.
