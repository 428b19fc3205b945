design bias_generator

cell bias_core {
    ports vdd vss vsr pd trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 ng pg vcn vcp vsw

    # POWER-DOWN HEADER
    mos MH   pmos header    vsw pd  vdd vdd
    mos MPD1 nmos pulldown  ng  pd  vss vss
    mos MPD2 nmos pulldown  vcn pd  vss vss

    # PMOS MIRROR
    # Where the stack leaves room (SG13G2) the mirror is cascoded on vcp.
    if {$pmos_cascode} {
        mos MP1  pmos mirror_p  y1  pg  vsw vdd
        mos MP2  pmos mirror_p  y2  pg  vsw vdd
        mos MPC1 pmos cascode_p ng  vcp y1  vdd
        mos MPC2 pmos cascode_p pg  vcp y2  vdd
    } else {
        mos MP1  pmos mirror_p  ng  pg  vsw vdd
        mos MP2  pmos mirror_p  pg  pg  vsw vdd
    }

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
    # With the PMOS side cascoded on vcp, a second injector on su pulls vcp down, or a long
    # power-down leaves the cascodes off at release.
    mos MS1  pmos startup_pull su  vss vsw vdd
    mos MS2  nmos startup_inject pg su vss vss
    mos MS3  nmos startup_sense su ng vss vss
    if {$pmos_cascode} {
        mos MS4 nmos startup_inject vcp su vss vss
    }
}
