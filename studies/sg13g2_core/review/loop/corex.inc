* CORE B1
.subckt coreb1x vdd vss x1 x2 n1 pg vcp r p1 p2 q
XMN1 x1m x1 vss vss sg13_lv_nmos w=3u l=1u
XMN2a x2 x1 r vss sg13_lv_nmos w=3u l=1u
XMN2b x2 x1 r vss sg13_lv_nmos w=3u l=1u
XMN2c x2 x1 r vss sg13_lv_nmos w=3u l=1u
XMN2d x2 x1 r vss sg13_lv_nmos w=3u l=1u
XMN2e x2 x1 r vss sg13_lv_nmos w=3u l=1u
XMN2f x2 x1 r vss sg13_lv_nmos w=3u l=1u
XR r vss vss rhigh w=0.5u l={rl}
XMNC1 n1 n1 x1c vss sg13_lv_nmos w=6u l=0.5u
XMNC2 pg n1 x2 vss sg13_lv_nmos w=10u l=0.5u
XMP1 p1 pg vdd vdd sg13_lv_pmos w=4u l=4u
XMP2 p2 pg vdd vdd sg13_lv_pmos w=4u l=4u
XMPC1 n1 vcp p1 vdd sg13_lv_pmos w=16u l=0.5u
XMPC2 pg vcp p2 vdd sg13_lv_pmos w=16u l=0.5u
XMVN vcp x1 vss vss sg13_lv_nmos w=3u l=4u
XMVQ q vcp vdd vdd sg13_lv_pmos w=2u l=8u
XMVP vcp vcp q vdd sg13_lv_pmos w=2u l=0.5u
VAM1 x1 x1m 0
VAC1 x1c x1 0
.ends
