.model logic d_cosim simulation="$ROOT/build/sequencer/sequencer_cosim.so"
