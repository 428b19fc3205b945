# SKY130 kit table for isabias

kit sky130 {
    process    sky130A
    lib        libs.tech/combined/sky130.lib.spice
    supply     {1.62 1.8 1.98}
    size_unit  {}
    device nmos  {model sky130_fd_pr__nfet_01v8 pins {d g s b} params {w l}}
    device pmos  {model sky130_fd_pr__pfet_01v8 pins {d g s b} params {w l}}
    device rhigh {model {0.35 sky130_fd_pr__res_xhigh_po_0p35 0.69 sky130_fd_pr__res_xhigh_po_0p69 1.41 sky130_fd_pr__res_xhigh_po_1p41 2.85 sky130_fd_pr__res_xhigh_po_2p85 5.73 sky130_fd_pr__res_xhigh_po_5p73} pins {r0 r1 sub} params {l} by w}

    # SIZING
    size_lengths {0.5 1 2 4 8}
    size_widths  {0.42 1 2 3 4 5 6 8 10 12 16 20 24 32 40}
    diode_widths {0.42 1 2 4 8 16}
    # Shorter res_xhigh_po pieces hold false operating points (design review B1 and C1).
    res_min_length 5
    # Drawn extension beyond W and L on each side, and the factor for dummies, rings and wiring
    footprint {nmos {0.3 0.6} pmos {0.3 0.6} rhigh {0.3 1.8}}
    overhead  {nmos 2.0 pmos 2.0 rhigh 1.5}
    fixed_size header         {w 4 l 0.15}
    fixed_size pulldown       {w 0.42 l 0.5}
    fixed_size pullup         {w 0.42 l 0.5}
    fixed_size trim_switch    {w 16 l 0.15}
    fixed_size startup_pull   {w 0.42 l 8}
    fixed_size startup_inject {w 0.42 l 1}
    fixed_size startup_sense  {w 40 l 1}

    # LAYOUT
    # Widest finger that the layout draws, in um; the netlist splits a wider device the same way.
    finger_width 10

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
    mismatch_sizes {{2 0.5} {2 1} {8 4}}
    model_card {libs.tech/combined/continuous/models_resistors.spice sky130_fd_pr__res_xhigh_po}

    # OPERATING-POINT CHECK
    # The deck is composed as the combined library composes its sections (ss, hh and the rest),
    # so that the FET, resistor and capacitor corners can be chosen apart.
    op_choices  {process {tt ss ff} res {typical high low} cap {typical high low}}
    op_defaults {res typical cap typical}
    op_aliases  {res_file {res {typical nom high high low low}} cap_file {cap {typical nom high high low low}}}
    op_model    {.param MC_MM_SWITCH=0}
    op_model    {.param MC_PR_SWITCH=0}
    op_model    {.param corner_factor=1}
    op_model    {.param process_mc_factor=1}
    op_model    {.param mismatch_factor=1}
    op_model    {.include libs.tech/combined/continuous/parameters_fet_%process%.spice}
    op_model    {.include libs.tech/combined/continuous/parameters_res_%res_file%.spice}
    op_model    {.include libs.tech/combined/continuous/parameters_cap_%cap_file%.spice}
    op_model    {.include libs.tech/combined/continuous/models_global.spice}
    op_model    {.include libs.tech/combined/continuous/models_fet.spice}
    op_model    {.include libs.tech/combined/continuous/models_bjt.spice}
    op_model    {.include libs.tech/combined/continuous/models_diodes.spice}
    op_model    {.include libs.tech/combined/continuous/models_resistors.spice}
    op_model    {.include libs.tech/combined/continuous/models_capacitors.spice}
    op_model    {.include libs.tech/combined/corners/%process%.spice}
    op_model    {.include libs.tech/combined/corners/%process%/specialized_cells.spice}
    op_model    {.include libs.tech/combined/rescap/res_%res%__cap_%cap%.spice}
    op_model    {.include libs.tech/combined/rescap/res_%res%__cap_%cap%__lin.spice}
    op_probe nmos {prefix @m inner msky130_fd_pr__nfet_01v8 current id vds vds vdsat vdsat}
    op_probe pmos {prefix @m inner msky130_fd_pr__pfet_01v8 current id vds vds vdsat vdsat}
}
