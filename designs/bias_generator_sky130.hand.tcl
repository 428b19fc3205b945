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
