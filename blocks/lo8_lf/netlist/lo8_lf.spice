* lo8_lf -- passive loop filter of the PLL (issue 5), written by vuoct8/pll_design.py. Do not edit.
* Pins: VC VSS.  R (rppd) in series with C1 (cap_cmim, 4 units), C2 (cap_cmim) from VC to VSS.
* Design values: R = 2.314e+04 ohm, C1 = 1.387e-11 F, C2 = 1.067e-12 F (reports/pll_design.json)
.subckt lo8_lf VC VSS
XR VC VZ VSS rppd w=1u l=87.455u b=0 m=1
XC1 VZ VSS cap_cmim w=48.030u l=48.030u m=4
XC2 VC VSS cap_cmim w=26.622u l=26.622u m=1
.ends lo8_lf
