# A trial of the core on SG13G2, chosen by hand, not by the least-area search: no SG13G2 point
# passes the search's screen, and the points that miss fewest rules do not solve. It misses the
# 50 mV margin rule (MNC1 and MN2 at typical, MN1 and MN2 at slow_cold) and the trim step, and stays
# listed under roadmap:sg13g2_sizing. The resistor and the trim target are those that the search
# computes for K = 8 and a 10/1 unit, and the bank units those that it picks at that point. The
# feed of the sink reference is the mirror's size. The bank's margins on SG13G2 are not checked.
# Widths and lengths in um.

value K                8
value bank_ratio       2
value pmos_cascode     0
value core_target_ua   2.107
value output_target_ua 4.214

size unit_n             w 10     l 1
size cascode_n          w 10     l 0.5
size mirror_p           w 8      l 2
size feed_p             w 4      l 2
size feed_n             w 5      l 1
size diode_n            w 1      l 8
size diode_p            w 0.42   l 4
size res_fixed          w 0.5    l 6.57
size res_segment        w 1      l 2.14
size bank_n             w 2      l 8
size bank_cascode_n     w 4      l 0.5
size bank_p             w 1      l 4
size bank_cascode_p     w 2      l 0.5
size feed_sink          w 8      l 2
size feed_sink_cascode  w 8      l 0.5
size header             w 4      l 0.13
size pulldown           w 0.42   l 0.5
size pullup             w 0.42   l 0.5
size trim_switch        w 16     l 0.13
size startup_pull       w 0.42   l 8
size startup_inject     w 0.42   l 1
size startup_sense      w 40     l 1
