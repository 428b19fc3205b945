# SKY130 kit table for isabias

kit sky130 {
    process    sky130A
    lib        libs.tech/combined/sky130.lib.spice
    supply     {1.62 1.8 1.98}
    device nmos  {model sky130_fd_pr__nfet_01v8 pins {d g s b} params {w l}}
    device pmos  {model sky130_fd_pr__pfet_01v8 pins {d g s b} params {w l}}
    device rhigh {model {0.35 sky130_fd_pr__res_xhigh_po_0p35 0.69 sky130_fd_pr__res_xhigh_po_0p69 1.41 sky130_fd_pr__res_xhigh_po_1p41 2.85 sky130_fd_pr__res_xhigh_po_2p85 5.73 sky130_fd_pr__res_xhigh_po_5p73} pins {r0 r1 sub} params {l} by w}
}
