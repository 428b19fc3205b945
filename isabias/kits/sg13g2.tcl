# SG13G2 kit table for isabias

kit sg13g2 {
    process    ihp-sg13g2
    supply     {1.08 1.2 1.32}
    size_unit  u
    device nmos  {model sg13_lv_nmos pins {d g s b} params {w l}}
    device pmos  {model sg13_lv_pmos pins {d g s b} params {w l}}
    device rhigh {model rhigh pins {1 2 bn} params {w l}}

    # SIZING
    size_lengths {0.5 1 2 4 8}
    size_widths  {0.42 1 2 3 4 5 6 8 10 12 16 20 24 32 40}
    diode_widths {0.42 1 2 4 8 16}
    res_min_length 2
    # Drawn extension beyond W and L on each side, and the factor for dummies, rings and wiring
    footprint {nmos {0.3 0.6} pmos {0.3 0.6} rhigh {0.3 1.8}}
    overhead  {nmos 2.0 pmos 2.0 rhigh 1.5}
    fixed_size header         {w 4 l 0.13}
    fixed_size pulldown       {w 0.42 l 0.5}
    fixed_size pullup         {w 0.42 l 0.5}
    fixed_size trim_switch    {w 16 l 0.13}
    fixed_size startup_pull   {w 0.42 l 8}
    fixed_size startup_inject {w 0.42 l 1}
    fixed_size startup_sense  {w 40 l 1}

    # CHARACTERISATION
    library tt       {{libs.tech/ngspice/models/cornerMOSlv.lib mos_tt} {libs.tech/ngspice/models/cornerRES.lib res_typ} {libs.tech/ngspice/models/cornerHBT.lib hbt_typ}}
    library ss       {{libs.tech/ngspice/models/cornerMOSlv.lib mos_ss} {libs.tech/ngspice/models/cornerRES.lib res_typ}}
    library ff       {{libs.tech/ngspice/models/cornerMOSlv.lib mos_ff} {libs.tech/ngspice/models/cornerRES.lib res_typ}}
    library mismatch {{libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch} {libs.tech/ngspice/models/cornerRES.lib res_typ}}
    library res_high {{libs.tech/ngspice/models/cornerMOSlv.lib mos_tt} {libs.tech/ngspice/models/cornerRES.lib res_wcs}}
    library res_low  {{libs.tech/ngspice/models/cornerMOSlv.lib mos_tt} {libs.tech/ngspice/models/cornerRES.lib res_bcs}}
    osdi       {libs.tech/ngspice/osdi/psp103.osdi libs.tech/ngspice/osdi/r3_cmc.osdi}
    lengths    {0.13 0.5 1 2 4 8}
    fit_width  5
    widths     {0.42 1 2 5 10 20 40}
    res_widths {0.5 1 2 4}
    res_lengths {4 8 16}
    mismatch_sizes {{2 0.5} {2 1} {8 4}}

    # OPERATING-POINT CHECK
    op_choices  {process {tt ss ff} res {typ wcs bcs}}
    op_defaults {res typ}
    op_aliases  {}
    op_model    {.lib libs.tech/ngspice/models/cornerMOSlv.lib mos_%process%}
    op_model    {.lib libs.tech/ngspice/models/cornerRES.lib res_%res%}
    op_probe nmos {prefix @n inner nsg13_lv_nmos current ids vds vds vdsat vdss}
    op_probe pmos {prefix @n inner nsg13_lv_pmos current ids vds vds vdsat vdss}
}
