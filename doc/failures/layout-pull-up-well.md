# Pull-up well over the pull-down

The first cell shared one poly contact between the pull-down and the
pull-up of each half, with the pull-up's contact under its channel. Magic
reported n-diffusion closer than 0.34 um to the n-well (diff/tap.9) in every
cell and n-well narrower than 0.84 um (nwell.1) at the array edges. The
pfet_01v8 generator draws its own n-well over its poly contact, 0.5 um past
the diffusion, so the pull-up's well reached down to the pull-down.

Fix: the pull-up's poly contact is on the side of the cell centre, the
pull-down and access devices sit 0.19 um further out, and li1 joins the two
gate contacts over the pull-up's channel. The drawn n-well band covers the
generator's well (1.04 um either side of the centre line). Moving the
pull-down out also cleared the poly spacing (poly.2) between its poly contact
and the end of the pull-up's gate.
