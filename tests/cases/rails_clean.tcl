design rails_clean

cell core {
    ports vdd vss pg vsw
    rail pg vsw
    mos MH  pmos unit vsw vss vdd vdd
    mos MP1 pmos unit pg  pg  vsw vdd
    mos MBP pmos unit vss pg  vsw vdd
}

# The block's own pg is not the core's, so its copy on vdd keeps no rail.
cell block {
    ports vdd vss out
    inst CORE core vdd vss bias switched
    mos MFP pmos unit out  bias switched vdd
    mos MX  pmos unit out  pg   vdd      vdd
    mos MG  pmos unit pg   pg   vdd      vdd
    mos MN  nmos unit bias bias vss      vss
}
