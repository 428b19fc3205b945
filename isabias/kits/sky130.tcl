# SKY130 kit table for isabias

kit sky130 {
    process    sky130A
    lib        libs.tech/combined/sky130.lib.spice
    supply     {1.62 1.8 1.98}
    size_unit  {}
    device nmos  {model sky130_fd_pr__nfet_01v8 pins {d g s b} params {w l}}
    device pmos  {model sky130_fd_pr__pfet_01v8 pins {d g s b} params {w l}}
    device rhigh {model {0.35 sky130_fd_pr__res_xhigh_po_0p35 0.69 sky130_fd_pr__res_xhigh_po_0p69 1.41 sky130_fd_pr__res_xhigh_po_1p41 2.85 sky130_fd_pr__res_xhigh_po_2p85 5.73 sky130_fd_pr__res_xhigh_po_5p73} pins {r0 r1 sub} params {l} by w}

    # CHARACTERISATION
    library tt       {{libs.tech/combined/sky130.lib.spice tt}}
    library ss       {{libs.tech/combined/sky130.lib.spice ss}}
    library ff       {{libs.tech/combined/sky130.lib.spice ff}}
    library mismatch {{libs.tech/combined/sky130.lib.spice tt_mm}}
    library res_high {{libs.tech/combined/sky130.lib.spice hh}}
    library res_low  {{libs.tech/combined/sky130.lib.spice ll}}
    osdi       {}
    lengths    {0.15 0.5 1 2 4 8}
    fit_width  5
    widths     {0.42 1 2 5 10 20 40}
    res_widths {0.35 0.69 1.41 2.85 5.73}
    res_lengths {4 8 16}
    mismatch_sizes {{2 1} {8 4}}
    model_card {libs.tech/combined/continuous/models_resistors.spice sky130_fd_pr__res_xhigh_po}
}
