* a fill cell without its width in sites
.subckt ogtop__fill VGND VNB VPB VPWR
.ends ogtop__fill
