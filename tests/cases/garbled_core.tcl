design garbled

cell pair {
    ports a b vss
    mos MA nmos unit a a vss
}
