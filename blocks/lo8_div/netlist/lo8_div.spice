* lo8_div -- programmable divider N = 56 / 57 / 58 (issue 5), 1.2 V: a /4/5 dual-modulus
* prescaler of our own (TSPC flip-flops and static gates from kit devices) in front of a
* sg13g2_stdcell program/swallow counter, N = 4 P + S with P = 14, S = 0 / 1 / 2.
* Pins: VDD VSS CLK RESET_B SA SB DIV
*   CLK      the buffered oscillator (lo8_buf), up to 2.33 GHz
*   RESET_B  active-low reset of the counter (all flip-flops to 0: state s0)
*   SA, SB   ratio select: N=56: SA=0 SB=1;  N=57: SA=1 SB=1;  N=58: SA=1 SB=0
*   DIV      CLK / N, duty ~50 %, to lo8_pfd
* Prescaler (full rate, only the three TSPC flip-flops and two gates see CLK):
*   Q1' = NOR(Q2, Q3), Q2' = Q1, Q3' = Q2 AND MC:  /4 (000 100 110 010) with MC = 0,
*   /5 (000 100 110 011 001) with MC = 1. Every state converges into the cycle: no reset.
*   A TSPC stage gives the complement of its input: FF1 takes NOR(Q2,Q3) and gives Q1B,
*   FF2 takes Q1B and gives Q2, FF3 takes NAND(Q2,MC) and gives Q3: one gate per loop path.
* Counter (f/4 or f/5, <= 583 MHz): a 7-stage Johnson counter J0..J6 of dfrbp_1 (14 states),
*   clocked on Q2 FALLING (then the next modulus decision, which FF3 takes when Q2 = 1, comes
*   3 CLK periods later: the counter's clk->Q and the decode have that long).
*   MC = SA (s0 + NOT SB s1),  s0 = NOT J0 NOT J6,  s1 = J0 NOT J1:  S = 0 (56), 1 (57), 2 (58)
*   prescaler cycles of the 14 are /5 (the extra CLK period falls after Q2's fall, i.e. in the
*   counter state after the one that set MC).  DIV = J0 (7 of 14 states high).
.subckt lo8_div VDD VSS CLK RESET_B SA SB DIV
* --- prescaler
XG1 D1 Q2 Q3 VDD VSS lo8_div_nor2
XF1 VDD VSS CLK D1 Q1B lo8_div_tspc
XF2 VDD VSS CLK Q1B Q2 lo8_div_tspc
XG3 D3 Q2 MC VDD VSS lo8_div_nand2
XF3 VDD VSS CLK D3 Q3 lo8_div_tspc
* --- counter clock: Q2 falling -> CKC rising
XCI CKN Q2 VDD VSS sg13g2_inv_1
XCB CKC CKN VDD VSS sg13g2_buf_4
* --- program counter (Johnson, 7 stages)
XJ0 J0 JN0 CKC JN6 RESET_B VDD VSS sg13g2_dfrbp_1
XJ1 J1 JN1 CKC J0 RESET_B VDD VSS sg13g2_dfrbp_1
XJ2 J2 JN2 CKC J1 RESET_B VDD VSS sg13g2_dfrbp_1
XJ3 J3 JN3 CKC J2 RESET_B VDD VSS sg13g2_dfrbp_1
XJ4 J4 JN4 CKC J3 RESET_B VDD VSS sg13g2_dfrbp_1
XJ5 J5 JN5 CKC J4 RESET_B VDD VSS sg13g2_dfrbp_1
XJ6 J6 JN6 CKC J5 RESET_B VDD VSS sg13g2_dfrbp_1
* --- swallow decode: MC
XS0 S0 JN0 JN6 VDD VSS sg13g2_and2_1
XS1 S1 J0 JN1 VDD VSS sg13g2_and2_1
XSAB SAB SB SA VDD VSS sg13g2_nor2b_1
XMCB MCB S0 SA S1 SAB VDD VSS sg13g2_a22oi_1
XMC MC MCB VDD VSS sg13g2_inv_1
XOB DIV J0 VDD VSS sg13g2_buf_2
.ends lo8_div

* TSPC positive-edge flip-flop (Yuan-Svensson, 9 transistors): QB = NOT D at the rising CLK edge
* (dynamic: held by charge for half a period, fine at >= 500 MHz). Stage 2 is sized stronger than
* stage 3 so that the precharged Y falls before QB can dip at a rising edge.
.subckt lo8_div_tspc VDD VSS CLK D QB
XP1 A D VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XP2 X CLK A VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN1 X D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP3 Y CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN2 Y X B VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XN3 B CLK VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XP4 QB Y VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN4 QB CLK C VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XN5 C Y VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
.ends lo8_div_tspc

.subckt lo8_div_nor2 Y A B VDD VSS
XPA PA A VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XPB Y B PA VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XNA Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XNB Y B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends lo8_div_nor2

.subckt lo8_div_nand2 Y A B VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XPB Y B VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XNA Y A NA VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XNB NA B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends lo8_div_nand2
