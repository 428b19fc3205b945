# Hand-written. Sizes that replace the search's for the PMOS side of the bank and the vcp bias
# diode, in um. The search placed vcp with its closed-form VDSAT (review finding S5), and its
# bank left the sources 5 mV into triode at slow_cold and their cascodes 21 mV into triode at
# fast_85c. These sizes come from a sweep of the block's margin bench; doc/bank.md gives the
# sweep and its figures (review finding B8).

size bank_p             w 20     l 8
size bank_cascode_p     w 10     l 0.5
size feed_sink_cascode  w 40     l 0.25
size diode_p            w 3.5    l 8

# The layout draws the PMOS mirror as fingers A B B A and the trim switches in 4 um fingers, to
# keep the switch bank low; the netlist splits them the same way. The sink feed copies the
# mirror, so it takes the mirror's 2 um fingers, or a model bin of its own would set its ratio
# (review finding B11).
size mirror_p           w 4      l 4      fingers 2
size feed_sink          w 4      l 4      fingers 2
size trim_switch        w 16     l 0.15   fingers 4

# The fixed resistor is half a trim segment's resistance shorter than the search's 7.81 um (half
# of the segment's 2024 ohm, at 3155 ohm per um of a 0.69 um strip), so that every code gives
# half a step more current and the process corners sit in the middle of the range: at slow_0c
# the search's length left one of 30 mismatch samples 0.24 uA under the target at code 7, where
# half a step was 0.16 uA, and a whole segment put 6 of 30 samples at code 0 at fast_85c
# (doc/mismatch.md).
size res_fixed          w 0.69   l 7.49
