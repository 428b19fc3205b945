design bias_generator

cell bias_core {
    ports vdd vss vsr pd trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 ng pg vcn vcp

    # POWER-DOWN HEADER
    mos MH   pmos header    vsw pd  vdd vdd
    mos MPD1 nmos pulldown  ng  pd  vss vss
    mos MPD2 nmos pulldown  vcn pd  vss vss

    # PMOS MIRROR
    mos MP1  pmos mirror_p  ng  pg  vsw vdd
    mos MP2  pmos mirror_p  pg  pg  vsw vdd

    # NMOS PAIR AND CASCODES
    mos MNC1 nmos cascode_n ng  vcn x1  vss
    mos MNC2 nmos cascode_n pg  vcn x2  vss
    mos MN1  nmos unit_n    x1  ng  vss vss
    mos MN2  nmos unit_n    x2  ng  rs  vss -repeat $K

    # DEGENERATION RESISTOR AND TRIM
    # Each thermometer line shorts one equal segment, so every code step adds exactly one segment.
    res RF rhigh res_fixed rs r1 vss
    for {set index 1} {$index <= 7} {incr index} {
        set top r$index
        set bottom [expr {$index < 7 ? "r[expr {$index + 1}]" : "vsr"}]
        res R$index rhigh res_segment $top $bottom vss
        mos MT$index nmos trim_switch $top trim_t$index $bottom vss
    }

    # CASCODE BIAS
    mos MBP  pmos feed_p    vcn pg  vsw vdd
    mos MBN  nmos diode_n   vcn vcn vss vss
    mos MVN  nmos feed_n    vcp ng  vss vss
    mos MVP  pmos diode_p   vcp vcp vsw vdd

    # START-UP
    # A kit whose PMOS side is cascoded on vcp (SG13G2) needs a second injector on su that pulls
    # vcp down, or a long power-down leaves the cascodes off at release.
    mos MS1  pmos startup_pull su  vss vsw vdd
    mos MS2  nmos startup_inject pg su vss vss
    mos MS3  nmos startup_sense su ng vss vss
}
