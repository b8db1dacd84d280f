* lo8_ring -- the eight-phase LO: four lo8_core coupled in phase 1->2->3->4 and through the
* 180-degree crossover 4->1 (Fig. 9), with their shared bias.
* Pins (docs/pins.md): VDD VSS IREF VTUNE B0 B1 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7
*   OUTk lags OUT0 by k*45 degrees in the wanted (upper) mode: OUT0..3 = DP of cores 1..4,
*   OUT4..7 = DN of cores 1..4.
.subckt lo8_ring VDD VSS IREF VTUNE B0 B1 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7
XBIAS VDD VSS IREF VBG VBT lo8_bias
* amplitude loop: senses core 1's drains, trims the shared tail bias VBT (blocks/lo8_aac)
XAAC VDD VSS OUT0 OUT4 VBG VBT lo8_aac
* core j: DP DN CP CN IP IN ; IP/IN take the previous core's CN/CP (in phase) ...
XCORE1 VDD VSS OUT0 OUT4 C1P C1N C4P C4N VBG VBT VTUNE B0 B1 lo8_core
XCORE2 VDD VSS OUT1 OUT5 C2P C2N C1N C1P VBG VBT VTUNE B0 B1 lo8_core
XCORE3 VDD VSS OUT2 OUT6 C3P C3N C2N C2P VBG VBT VTUNE B0 B1 lo8_core
XCORE4 VDD VSS OUT3 OUT7 C4P C4N C3N C3P VBG VBT VTUNE B0 B1 lo8_core
* ... except core 1, which takes core 4's CP/CN: the 180-degree crossover (IP <- C4P, IN <- C4N)
.ends lo8_ring
