design rails_nested

cell core {
    ports vdd vss pg vsw
    rail pg vsw
    mos MH  pmos unit vsw vss vdd vdd
    mos MP1 pmos unit pg  pg  vsw vdd
}

# The middle cell brings out the core's pg but keeps its vsw inside.
cell middle {
    ports vdd vss bias
    inst CORE core vdd vss bias switched
    mos MM pmos unit vss bias switched vdd
}

cell top {
    ports vdd vss out
    inst M1 middle vdd vss bias
    mos MT pmos unit out bias vdd vdd
}
