* lo8_pfd -- tri-state phase-frequency detector from sg13g2_stdcell cells (issue 5), 1.2 V.
* Pins: VDD VSS REF DIV UPB UP DN DNB
*   REF, DIV  rising edges compared; UPB/UP and DN/DNB (command and complement) drive lo8_cp
* Two resettable flip-flops with D at VDD; when both outputs are high the NAND pulls RESET_B
* low through a delay line (two dlygate4sd1 cells, ~0.2 ns each), so that at zero phase error
* both pump switches turn fully on for the delay before the reset: no dead zone (a phase error
* smaller than the pump's switching time still produces a net charge). UPB is the up
* flip-flop's Q_N, UP its Q, DN / DNB the down flip-flop's Q / Q_N, each through a buf_2.
.subckt lo8_pfd VDD VSS REF DIV UPB UP DN DNB
XFU UPQ UPQN REF VDD RB VDD VSS sg13g2_dfrbp_1
XFD DNQ DNQN DIV VDD RB VDD VSS sg13g2_dfrbp_1
XNR RBX UPQ DNQ VDD VSS sg13g2_nand2_1
XD1 RBD RBX VDD VSS sg13g2_dlygate4sd1_1
XD2 RB RBD VDD VSS sg13g2_dlygate4sd1_1
XBU UPB UPQN VDD VSS sg13g2_buf_2
XBD DN DNQ VDD VSS sg13g2_buf_2
XBUC UP UPQ VDD VSS sg13g2_buf_2
XBDC DNB DNQN VDD VSS sg13g2_buf_2
.ends lo8_pfd
