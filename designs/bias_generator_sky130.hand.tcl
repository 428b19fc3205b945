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

# With its 2.0% mismatch screen the search keeps the core's point and takes 5/8 sink units and
# 8/8 source units, and with them a 5/0.5 core cascode and a 0.42/4 vcn diode, both on vcn with
# the sink units (doc/sizing.md). The bank's units are set here, so the core keeps the cascode
# and the vcn diode with which it was signed off.
size cascode_n          w 24     l 0.5
size diode_n            w 0.42   l 2

# The sink units, the sink reference and the source feed share one size. At 12/4 the sinks'
# 3 sigma over 200 samples of the signed-off block read 2.27 to 2.52%, too close to the 3% row
# for a 30-sample estimate. At 20/8 the prediction is 1.45% for the sinks and 1.61% for the
# sources, and the units keep 66 mV or more over VDSAT at slow_cold and fast_85c. The two 10 um
# fingers keep the sink array as long as the source array, where 24/6 in four fingers made it
# the block's longest row (doc/mismatch.md).
size bank_n             w 20     l 8
size bank_cascode_n     w 12     l 0.5
