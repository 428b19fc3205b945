# SG13G2 kit table for isabias

kit sg13g2 {
    process    ihp-sg13g2
    supply     {1.08 1.2 1.32}
    size_unit  u
    device nmos  {model sg13_lv_nmos pins {d g s b} params {w l}}
    device pmos  {model sg13_lv_pmos pins {d g s b} params {w l}}
    device rhigh {model rhigh pins {1 2 bn} params {w l}}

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
    mismatch_sizes {{2 1} {8 4}}
}
