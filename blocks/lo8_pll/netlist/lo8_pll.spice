* lo8_pll -- the integer-N charge-pump PLL around the eight-phase LO (issue 5).
* Pins: VDD VDDD VSS IREF IBN REF RESET_B B0 B1 SA SB VC OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 DIV
*   VDD      1.0 V oscillator supply;  VDDD  1.2 V rail: buffer, divider, PFD, charge pump
*   IREF     oscillator bias current in;  IBN  charge-pump bias current in (10 uA)
*   REF      40 MHz reference (1.2 V logic);  RESET_B  divider reset (active low)
*   B0 B1    bank code;  SA SB  divider ratio (lo8_div: 56 = 0 1, 57 = 1 1, 58 = 1 0)
*   VC       control voltage (observation);  OUT0..7  the eight phases;  DIV  divided clock
.subckt lo8_pll VDD VDDD VSS IREF IBN REF RESET_B B0 B1 SA SB VC OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 DIV
XLO VDD VSS IREF VC B0 B1 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 lo8_ring
XBUF VDDD VSS OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 CK lo8_buf
XDIV VDDD VSS CK RESET_B SA SB DIV lo8_div
XPFD VDDD VSS REF DIV UPB UP DN DNB lo8_pfd
XCP VDDD VSS IBN UPB UP DN DNB VC lo8_cp
XLF VC VSS lo8_lf
.ends lo8_pll
