* lo8_lf -- passive loop filter of the PLL (issue 5), written by vuoct8/pll_design.py. Do not edit.
* Pins: VC VSS.  R (rppd) in series with C1 (cap_cmim, 4 units), C2 (cap_cmim) from VC to VSS.
* Drawn for (after the measure-and-correct loop): R = 2.607e+04 ohm, C1 = 1.225e-11 F, C2 = 9.412e-13 F (reports/pll_design.json)
.subckt lo8_lf VC VSS
XR VC VZ VSS rppd w=1u l=98.534u b=0 m=1
XC1 VZ VSS cap_cmim w=45.129u l=45.129u m=4
XC2 VC VSS cap_cmim w=24.996u l=24.996u m=1
.ends lo8_lf
