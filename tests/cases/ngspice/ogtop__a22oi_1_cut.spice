* ------------------------------------------------------------------
* ogtop__a22oi_1_cut.spice  a22oi_1 netlist cut short inside a device card
* ------------------------------------------------------------------
.subckt ogtop__a22oi_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMN0 Y A1 n0 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN1 n0 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN2 Y B1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN3 n1 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP0 Y A1 p0 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 Y A2 p0 VPB sky1