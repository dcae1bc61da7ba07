* an inverter under a kit cell's name
.subckt sky130_fd_sc_hs__inv_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends sky130_fd_sc_hs__inv_1
