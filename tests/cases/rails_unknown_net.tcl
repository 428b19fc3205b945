design rails_unknown_net

cell core {
    ports vdd vss pg vsw
    rail pg vsx
    mos MP1 pmos unit pg pg vsw vdd
}
