design check_hand

cell bias_core {
    ports vdd vss vsr pd trim_t1 trim_t2 ng pg vcn vcp
    mos MN1  nmos unit pg  pg  vss vss -repeat 2
    mos MOFF nmos unit mid vss vss vss
}
