* ------------------------------------------------------------------
* subcircuits.spice Subcircuit headers the study must parse or refuse
* ------------------------------------------------------------------
* A top-level device ahead of every subcircuit, which belongs to no cell.
XMHEAD Y A1 VPWR VPB sky130_fd_pr__pfet_01v8 w={W_n} l=0.15

* Ports in another order over a continuation line, with one width on each
* row.
.subckt continued Y A1 A2 B1 B2
+ VGND VNB VPB VPWR W_n=0.5 W_p=1
XMN0 Y A1 VGND VNB sky130_fd_pr__nfet_01v8
+ w={W_n} l=0.15
XMP0 Y A1 VPWR VPB sky130_fd_pr__pfet_01v8 w={W_p} l=0.15
.ends continued

* A top-level device after the subcircuit, which belongs to no cell.
XMTOP Y A1 VPWR VPB sky130_fd_pr__pfet_01v8 w={W_n} l=0.15

* One width on both rows.
.subckt shared A1 A2 B1 B2 VGND VNB VPB VPWR Y W=0.6
XMN0 Y A1 VGND VNB sky130_fd_pr__nfet_01v8 w={W} l=0.15
XMP0 Y A1 VPWR VPB sky130_fd_pr__pfet_01v8 w={W} l=0.15
.ends shared

* Widths after the params: keyword.
.subckt with_params A1 A2 B1 B2 VGND VNB VPB VPWR Y params: W_n=0.5 W_p=1
.ends with_params

* An M card, a device of default width and a comment that names a device.
.subckt mos_card A1 A2 B1 B2 VGND VNB VPB VPWR Y W=0.6
M0 Y A1 VGND VNB sky130_fd_pr__nfet_01v8 w={W} l=0.15
XMP0 Y A1 VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15
* was XMP1 Y A2 VPWR VPB sky130_fd_pr__pfet_01v8 w={W} l=0.15
.ends mos_card

* B2 missing, and a device that shares a width name with another cell.
.subckt short_ports A1 A2 B1 VGND VNB VPB VPWR Y
XMP0 Y A1 VPWR VPB sky130_fd_pr__pfet_01v8 w={W_n} l=0.15
.ends short_ports

* A port too many.
.subckt extra_port A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y
.ends extra_port

* A width that is no number.
.subckt word_width A1 A2 B1 B2 VGND VNB VPB VPWR Y W_n=wide
.ends word_width
