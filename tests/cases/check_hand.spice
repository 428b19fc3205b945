* Resistive stand-in for bias_core with values known by hand: ng 0.9 V, mid 0.45 V and 9 uA in
* vsr from the divider; 10 uA forced into the two MN1 diodes; vcn 1.35 V with trim_t1 high and
* vcp 0.9 V with trim_t2 low; 109 uA from vdd. MOFF is off and leaks a few pA.
.subckt bias_core vdd vss vsr pd trim_t1 trim_t2 ng pg vcn vcp
RA vdd ng 100k
RB ng mid 50k
RC mid vsr 50k
IA vdd pg 10u
XMN1_1 pg pg vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMN1_2 pg pg vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMOFF mid vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
RD trim_t1 vcn 10k
RE vcn vss 30k
RF vdd vcp 10k
RG vcp trim_t2 10k
.ends bias_core
