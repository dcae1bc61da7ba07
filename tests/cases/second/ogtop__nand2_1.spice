* ------------------------------------------------------------------
* ogtop__nand2_1.spice  nand2_1 ports alone, for the reader tests
* ------------------------------------------------------------------
.subckt ogtop__nand2_1 A B VGND VNB VPB VPWR Y
.ends ogtop__nand2_1
