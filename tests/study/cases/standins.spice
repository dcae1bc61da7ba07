* ------------------------------------------------------------------
* standins.spice    Cells of known figures in place of the a22oi
* ------------------------------------------------------------------
* Switch thresholds and the delay stand-ins' shifts assume VDD = 1.8 V.
.model sw_high sw vt=0.9 vh=0 ron=1k roff=1e12
.model sw_low  sw vt=-0.9 vh=0 ron=1k roff=1e12

* Delay line of 40 ps on A1, then a steep inverter whose threshold the side
* state shifts: 0.6 VDD in state 00, 0.8 VDD with B2 high, 0.3 VDD with B1
* high. The output edge after A1 rises comes (th - 0.5) ramps later than the
* line's delay, and the one after A1 falls (0.5 - th) ramps later.
.subckt delay_b2 A1 A2 B1 B2 VGND VNB VPB VPWR Y
ebuf  drive VGND A1 VGND 2
rfeed drive line 50
tline line VGND late VGND z0=50 td=40p
rend  late VGND 50
bout  Y VGND v = 0.5 * v(VPWR) * (1 - tanh((v(late) - v(VPWR) * (0.6 + 0.2 * v(B2) / v(VPWR) - 0.3 * v(B1) / v(VPWR))) / (0.05 * v(VPWR))))
.ends delay_b2

* As delay_b2 with other shifts: 0.85 VDD with B1 high, 0.25 VDD with B2
* high.
.subckt delay_b1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
ebuf  drive VGND A1 VGND 2
rfeed drive line 50
tline line VGND late VGND z0=50 td=40p
rend  late VGND 50
bout  Y VGND v = 0.5 * v(VPWR) * (1 - tanh((v(late) - v(VPWR) * (0.6 + 0.25 * v(B1) / v(VPWR) - 0.35 * v(B2) / v(VPWR))) / (0.05 * v(VPWR))))
.ends delay_b1

* Inverter of ideal switches on A1 with 5 fF on A1 and static current from
* VPWR to VGND: 20 kOhm always, A1 / 10 kOhm, and a switched 40 kOhm with B2
* high and 80 kOhm with A2 and B1 both high, each switch adding 1 kOhm. The
* current on A1 is linear, because a switch there would change state only
* at a time step and leave a leakage error in the energy.
.subckt switched A1 A2 B1 B2 VGND VNB VPB VPWR Y
sup   VPWR Y VGND A1 sw_low
sdown Y VGND A1 VGND sw_high
cin   A1 VGND 5f
rbase VPWR VGND 20k
ba1   VPWR VGND i = v(A1) / 10k
sb2   VPWR nb2 B2 VGND sw_high
rb2   nb2 VGND 40k
sa2   VPWR na2 A2 VGND sw_high
sb1   na2 nb1 B1 VGND sw_high
rb1   nb1 VGND 80k
.ends switched

* Transfer curve VDD/2 (1 - tanh((A1 - VDD/2) / w)) with w = 0.1 V below
* VDD/2 and 0.2 V above, so NM_H is the smaller margin. The 10 kOhm into the
* bench's load gives Y a delay, as a cell has, and leaves the DC curve as it is.
.subckt curve_high A1 A2 B1 B2 VGND VNB VPB VPWR Y
bout ny VGND v = 0.5 * v(VPWR) * (1 - tanh((v(A1) - 0.5 * v(VPWR)) / (v(A1) < 0.5 * v(VPWR) ? 0.1 : 0.2)))
rout ny Y 10k
.ends curve_high

* The same curve with the widths swapped, so NM_L is the smaller margin.
.subckt curve_low A1 A2 B1 B2 VGND VNB VPB VPWR Y
bout ny VGND v = 0.5 * v(VPWR) * (1 - tanh((v(A1) - 0.5 * v(VPWR)) / (v(A1) < 0.5 * v(VPWR) ? 0.2 : 0.1)))
rout ny Y 10k
.ends curve_low

* Output tied high through R kOhm, so it never switches.
.subckt stuck A1 A2 B1 B2 VGND VNB VPB VPWR Y R=1
rtie VPWR Y {R * 1k}
.ends stuck

* The switched inverter with its A1 capacitance as a parameter in fF.
.subckt loaded A1 A2 B1 B2 VGND VNB VPB VPWR Y C_in=5
sup   VPWR Y VGND A1 sw_low
sdown Y VGND A1 VGND sw_high
cin   A1 VGND {C_in * 1f}
.ends loaded

* A device whose model no section defines.
.subckt broken A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMN0 Y A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends broken
