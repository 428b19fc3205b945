# The core sizes chosen by hand before the least-area search (commit 50c021d), kept as a test input.

value K 8
value core_target_ua 2.16

size unit_n         w 10   l 1
size cascode_n      w 5    l 0.5
size mirror_p       w 16   l 4
size header         w 4    l 0.15
size pulldown       w 0.42 l 0.5
size trim_switch    w 16   l 0.15
size res_fixed      w 0.69 l 8.55
size res_segment    w 5.73 l 5.3
size feed_p         w 8    l 4
size diode_n        w 0.84 l 8
size feed_n         w 5    l 1
size diode_p        w 2    l 2.5
size startup_pull   w 0.42 l 8
size startup_inject w 0.42 l 1
size startup_sense  w 40   l 1
