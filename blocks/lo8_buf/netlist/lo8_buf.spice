* lo8_buf -- from the oscillator's eight phases to the divider's 1.2 V logic (issue 5).
* Pins: VDD VSS OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 CK
*   OUTk  the LC drain nodes (DC at the 1.0 V oscillator supply, ~0.5 V amplitude per side)
*   CK    1.2 V square wave from OUT0 (to lo8_div)
* Eight identical units, one per phase, so every phase sees the same load (coupling cap plus an
* inverter's gate); only unit 0's output is used, the other seven drive identical dummy loads.
* Unit: CIN (cap_cmim) AC-couples the phase onto a self-biased inverter (RF, rppd, from its
* output to its input: the input sits at the inverter's switching point), a second inverter
* squares the edge.
.subckt lo8_buf_unit VDD VSS IN Y
XCIN IN G cap_cmim w=8u l=8u m=1
XRF G Z VSS rppd w=0.5u l=20u b=0 m=1
XP1 Z G VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 m=1
XN1 Z G VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XP2 Y Z VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 m=1
XN2 Y Z VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1
.ends lo8_buf_unit
.subckt lo8_buf VDD VSS OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 CK
XU0 VDD VSS OUT0 Y0 lo8_buf_unit
XU1 VDD VSS OUT1 Y1 lo8_buf_unit
XU2 VDD VSS OUT2 Y2 lo8_buf_unit
XU3 VDD VSS OUT3 Y3 lo8_buf_unit
XU4 VDD VSS OUT4 Y4 lo8_buf_unit
XU5 VDD VSS OUT5 Y5 lo8_buf_unit
XU6 VDD VSS OUT6 Y6 lo8_buf_unit
XU7 VDD VSS OUT7 Y7 lo8_buf_unit
* unit 0 drives the divider through a stdcell inverter pair; the others the same cells, unused
XI0 C0 Y0 VDD VSS sg13g2_inv_4
XJ0 CK C0 VDD VSS sg13g2_inv_4
XI1 C1 Y1 VDD VSS sg13g2_inv_4
XI2 C2 Y2 VDD VSS sg13g2_inv_4
XI3 C3 Y3 VDD VSS sg13g2_inv_4
XI4 C4 Y4 VDD VSS sg13g2_inv_4
XI5 C5 Y5 VDD VSS sg13g2_inv_4
XI6 C6 Y6 VDD VSS sg13g2_inv_4
XI7 C7 Y7 VDD VSS sg13g2_inv_4
.ends lo8_buf
