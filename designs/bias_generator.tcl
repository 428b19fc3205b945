design bias_generator

cell bias_core {
    ports vdd vss vsr pd trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 ng pg vcn vcp vsw

    # RAIL OF PG
    # A PMOS on pg with its source on vdd is fully on in power-down, where pg sits near vss, and
    # while the core runs it copies the core current high by the header's drop. The netlister
    # holds every PMOS on pg to a source on vsw, here and in every cell above on the nets that it
    # ties to pg and vsw.
    rail pg vsw

    # POWER-DOWN HEADER
    # MPD1 holds ng at vss in power-down, so the core leaves every power-down from one state
    # (review finding D3). vcn needs no pull-down of its own (finding B7).
    mos MH   pmos header    vsw pd  vdd vdd
    mos MPD1 nmos pulldown  ng  pd  vss vss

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
    # vcp sits on the rail of the devices that it cascodes: the core's PMOS cascodes on vsw where
    # there are any, otherwise the bank's sources on vdd (review finding BK3).
    mos MVN  nmos feed_n    vcp ng  vss vss
    if {$pmos_cascode} {
        mos MVP  pmos diode_p   vcp vcp vsw vdd
    } else {
        mos MVP  pmos diode_p   vcp vcp vdd vdd
    }

    # START-UP
    # The pull-up is two devices in series with their gates on vcn, so it is fully on while vcn
    # sits at vss and carries under 0.2 uA once the core runs (finding B9). After a short
    # power-down vcn has fallen only part way through MBN, and the pull-up starts the core at
    # part strength (finding B7). With the PMOS side cascoded on vcp, a second injector on su
    # pulls vcp down, or a long power-down leaves the cascodes off at release.
    mos MS1  pmos startup_pull sm  vcn vsw vdd
    mos MS5  pmos startup_pull su  vcn sm  vdd
    mos MS2  nmos startup_inject pg su vss vss
    mos MS3  nmos startup_sense su ng vss vss
    if {$pmos_cascode} {
        mos MS4 nmos startup_inject vcp su vss vss
    }
}

cell bias_generator {
    ports vdd vss pd trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 isnk1 isnk2 isnk3 isnk4 isrc1 isrc2 isrc3 isrc4

    inst CORE bias_core vdd vss vss pd trim_t1 trim_t2 trim_t3 trim_t4 trim_t5 trim_t6 trim_t7 ng pg vcn vcp vsw

    # SINK REFERENCE
    # A cascoded PMOS copy of the core on vsw feeds the reference, whose gate is taken at the top
    # of its cascode (wide-swing form).
    mos MFP  pmos feed_sink         fp  pg  vsw vdd
    mos MFPC pmos feed_sink_cascode gn  vcp fp  vdd
    mos MRNC nmos bank_cascode_n    gn  vcn rn  vss
    mos MRN  nmos bank_n            rn  gn  vss vss

    # SOURCE REFERENCE
    # Fed by a cascoded NMOS copy of the sink reference, so that no bank copies the core's
    # weak-inversion devices.
    mos MFNC nmos bank_cascode_n    gp  vcn fn  vss
    mos MFN  nmos bank_n            fn  gn  vss vss
    mos MRPC pmos bank_cascode_p    gp  vcp rp  vdd
    mos MRP  pmos bank_p            rp  gp  vdd vdd

    # OUTPUTS
    # Each output is two mirror units behind two cascode units.
    foreach index {1 2 3 4} {
        mos MSN$index  nmos bank_n         sn$index    gn  vss          vss -repeat 2
        mos MSNC$index nmos bank_cascode_n isnk$index  vcn sn$index     vss -repeat 2
        mos MSP$index  pmos bank_p         sp$index    gp  vdd          vdd -repeat 2
        mos MSPC$index pmos bank_cascode_p isrc$index  vcp sp$index     vdd -repeat 2
    }

    # POWER-DOWN
    # The core pulls ng down itself. gn goes to vss, and gp and vcp go to vdd, which takes the
    # inverted pd.
    mos MPD3 nmos pulldown gn  pd  vss vss
    mos MIN  nmos pulldown pdb pd  vss vss
    mos MIP  pmos pullup   pdb pd  vdd vdd
    mos MPU1 pmos pullup   gp  pdb vdd vdd
    mos MPU2 pmos pullup   vcp pdb vdd vdd
}
