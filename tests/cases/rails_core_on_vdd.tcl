design rails_core_on_vdd

cell core {
    ports vdd vss pg vsw
    rail pg vsw
    mos MH  pmos unit vsw vss vdd vdd
    mos MP1 pmos unit pg  pg  vsw vdd
    mos MBP pmos unit vss pg  vdd vdd
}

cell block {
    ports vdd vss out
    inst CORE core vdd vss pg vsw
    mos MFP pmos unit out pg vsw vdd
}
