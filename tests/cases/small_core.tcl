design small

cell pair {
    ports a b vss
    mos MA nmos unit a a vss vss
    mos MB nmos unit b a vss vss -repeat $K
    res RB rhigh leg b vss vss
}
