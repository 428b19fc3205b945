design rails_missing

cell core {
    ports vdd vss pg vsw
    rail pg
    mos MP1 pmos unit pg pg vsw vdd
}
