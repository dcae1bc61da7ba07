* an inverter without its supply ports
.subckt ogtop__bare_1 A Y
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends ogtop__bare_1
