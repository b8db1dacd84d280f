* lo8_lf -- passive loop filter of the PLL (issue 5), written by vuoct8/pll_design.py. Do not edit.
* Pins: VC VSS.  R (rppd) in series with C1 (cap_cmim, 19 units), C2 (cap_cmim) from VC to VSS.
* Drawn for (after the measure-and-correct loop): R = 3374 ohm, C1 = 9.381e-11 F, C2 = 9.99e-13 F (reports/pll_design.json)
.subckt lo8_lf VC VSS
XR VC VZ VSS rppd w=1u l=12.752u b=0 m=1
XC1 VZ VSS cap_cmim w=57.320u l=57.320u m=19
XC2 VC VSS cap_cmim w=25.754u l=25.754u m=1
.ends lo8_lf
