* lo8_div_stdcell_ref -- REFERENCE CIRCUIT, NOT A BLOCK: the stdcell-only divider (29-stage Johnson
* counter of sg13g2_dfrbp_1, every flip-flop at the full clock) that lo8_div replaced. Kept only so
* that `make pll-div-stdcell-slow` can rerun its failing slow-corner case (docs/pll.md, Divider):
* the reason a first divide stage of our own (the /4/5 TSPC prescaler) is in lo8_div.
*
* lo8_div -- programmable divider N = 56 / 57 / 58 from sg13g2_stdcell cells (issue 5), 1.2 V.
* Pins: VDD VSS CLK RESET_B SA SB DIV
*   CLK      the buffered oscillator (lo8_buf), up to 2.33 GHz
*   RESET_B  active-low reset (all flip-flops to 0: a legal state of the counter)
*   SA, SB   ratio select: N=56: SA=0 SB=1;  N=57: SA=1 SB=1;  N=58: SA=1 SB=0
*   DIV      CLK / N, duty ~50 %, to lo8_pfd
* A Johnson (twisted-ring) counter of dfrbp flip-flops Q0..Q28 clocked together:
*   D0 = NOT((Q28 AND SA) OR (Q27 AND SB))   (one a22oi cell)
*   N=56: D0 = NOT Q27 (28 stages: /56);  N=58: D0 = NOT Q28 (29 stages: /58);
*   N=57: D0 = NOR(Q28, Q27) (29 stages, one state skipped: /57).
* Every flip-flop sees the full clock; the only logic in a 2.3 GHz path is one a22oi before Q0.
* (A first version with mux2 + nor2 in that path divided by 58 instead of 57 at 2.28 GHz, TT:
* docs/pll.md.) The clock is distributed by a buf_16.
.subckt lo8_div VDD VSS CLK RESET_B SA SB DIV
XCB CK CLK VDD VSS sg13g2_buf_16
XAO D0 Q28 SA Q27 SB VDD VSS sg13g2_a22oi_1
XF0 Q0 QN0 CK D0 RESET_B VDD VSS sg13g2_dfrbp_1
XF1 Q1 QN1 CK Q0 RESET_B VDD VSS sg13g2_dfrbp_1
XF2 Q2 QN2 CK Q1 RESET_B VDD VSS sg13g2_dfrbp_1
XF3 Q3 QN3 CK Q2 RESET_B VDD VSS sg13g2_dfrbp_1
XF4 Q4 QN4 CK Q3 RESET_B VDD VSS sg13g2_dfrbp_1
XF5 Q5 QN5 CK Q4 RESET_B VDD VSS sg13g2_dfrbp_1
XF6 Q6 QN6 CK Q5 RESET_B VDD VSS sg13g2_dfrbp_1
XF7 Q7 QN7 CK Q6 RESET_B VDD VSS sg13g2_dfrbp_1
XF8 Q8 QN8 CK Q7 RESET_B VDD VSS sg13g2_dfrbp_1
XF9 Q9 QN9 CK Q8 RESET_B VDD VSS sg13g2_dfrbp_1
XF10 Q10 QN10 CK Q9 RESET_B VDD VSS sg13g2_dfrbp_1
XF11 Q11 QN11 CK Q10 RESET_B VDD VSS sg13g2_dfrbp_1
XF12 Q12 QN12 CK Q11 RESET_B VDD VSS sg13g2_dfrbp_1
XF13 Q13 QN13 CK Q12 RESET_B VDD VSS sg13g2_dfrbp_1
XF14 Q14 QN14 CK Q13 RESET_B VDD VSS sg13g2_dfrbp_1
XF15 Q15 QN15 CK Q14 RESET_B VDD VSS sg13g2_dfrbp_1
XF16 Q16 QN16 CK Q15 RESET_B VDD VSS sg13g2_dfrbp_1
XF17 Q17 QN17 CK Q16 RESET_B VDD VSS sg13g2_dfrbp_1
XF18 Q18 QN18 CK Q17 RESET_B VDD VSS sg13g2_dfrbp_1
XF19 Q19 QN19 CK Q18 RESET_B VDD VSS sg13g2_dfrbp_1
XF20 Q20 QN20 CK Q19 RESET_B VDD VSS sg13g2_dfrbp_1
XF21 Q21 QN21 CK Q20 RESET_B VDD VSS sg13g2_dfrbp_1
XF22 Q22 QN22 CK Q21 RESET_B VDD VSS sg13g2_dfrbp_1
XF23 Q23 QN23 CK Q22 RESET_B VDD VSS sg13g2_dfrbp_1
XF24 Q24 QN24 CK Q23 RESET_B VDD VSS sg13g2_dfrbp_1
XF25 Q25 QN25 CK Q24 RESET_B VDD VSS sg13g2_dfrbp_1
XF26 Q26 QN26 CK Q25 RESET_B VDD VSS sg13g2_dfrbp_1
XF27 Q27 QN27 CK Q26 RESET_B VDD VSS sg13g2_dfrbp_1
XF28 Q28 QN28 CK Q27 RESET_B VDD VSS sg13g2_dfrbp_1
XOB DIV Q0 VDD VSS sg13g2_buf_2
.ends lo8_div
