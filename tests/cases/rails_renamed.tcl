design rails_renamed

cell core {
    ports vdd vss pg vsw
    rail pg vsw
    mos MH  pmos unit vsw vss vdd vdd
    mos MP1 pmos unit pg  pg  vsw vdd
}

# The block's own vsw is not the core's.
cell block {
    ports vdd vss out
    inst CORE core vdd vss bias switched
    mos MH2 pmos unit vsw vss  vdd vdd
    mos MFP pmos unit out bias vsw vdd
}
