* lo8_lf -- passive loop filter of the PLL (issue 5), written by vuoct8/pll_design.py. Do not edit.
* Pins: VC VSS.  R (rppd) in series with C1 (cap_cmim, 4 units), C2 (cap_cmim) from VC to VSS.
* Drawn for (after the measure-and-correct loop): R = 2.511e+04 ohm, C1 = 1.274e-11 F, C2 = 9.794e-13 F (reports/pll_design.json)
.subckt lo8_lf VC VSS
XR VC VZ VSS rppd w=1u l=94.885u b=0 m=1
XC1 VZ VSS cap_cmim w=46.026u l=46.026u m=4
XC2 VC VSS cap_cmim w=25.499u l=25.499u m=1
.ends lo8_lf
