* lo8_cp -- charge pump with replica-biased matching (issue 5). Supply 1.2 V (docs/pll.md).
* Pins: VDD VSS IBN UPB UP DN DNB OUT
*   IBN  bias current INTO the pin (nominal 10 uA), mirrored x40 into the pump sources (Icp 400 uA;
*        the replica branch carries x10: main devices are 4 x the replica's)
*   UPB/UP  up command and its complement (UPB = 0: source current into OUT)
*   DN/DNB  down command and its complement (DN = 1: sink current from OUT)
*   OUT  the control voltage node (loop filter), 0.3-0.7 V
* Main branch:    VDD - MPS (PB) - SP - MSWP (UPB) - OUT - MSWN (DN) - SN - MNS (NB) - VSS
*   current steering: when a command is off its current flows through MSWPD / MSWND into DUM,
*   which a unity-gain buffer holds at OUT's voltage, so SP and SN never collapse (no charge
*   sharing onto OUT, no kick coupled into PB or NB at each reference edge)
* Replica branch (1/4 of the main branch's size and current): VDD - MPSR (PB) - SPR - MSWPR (on) - REP - MSWNR (on) - SNR - MNSR (NB) - VSS
* The amplifier (PMOS pair MA1 at REP, MA2 at OUT) drives PB until REP = OUT: the replica's
* PMOS then sinks exactly the NMOS current at the output's voltage, so the main up current
* equals the main down current at every control voltage.
.subckt lo8_cp VDD VSS IBN UPB UP DN DNB OUT
* bias: NMOS diode (unit of the sink), PMOS diode for the amplifier's tail
XMNB IBN IBN VSS VSS sg13_lv_nmos w=9.6u l=2u ng=1 m=1
XMNB2 PBI IBN VSS VSS sg13_lv_nmos w=9.6u l=2u ng=1 m=1
XMPBI PBI PBI VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
* bias decoupling: the sinks' gate line (IBN) against the switching edges
XCB IBN VSS cap_cmim w=30u l=30u m=1
* main branch
XMPS SP PB VDD VDD sg13_lv_pmos w=20u l=2u ng=2 m=32
XMSWP OUT UPB SP VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=4
XMSWN OUT DN SN VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=4
XMNS SN IBN VSS VSS sg13_lv_nmos w=9.6u l=2u ng=1 m=40
XMSWPD DUM UP SP VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=4
XMSWND DUM DNB SN VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=4
* replica branch (switches held on)
XMPSR SPR PB VDD VDD sg13_lv_pmos w=20u l=2u ng=2 m=8
XMSWPR REP VSS SPR VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMSWNR REP VDD SNR VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMNSR SNR IBN VSS VSS sg13_lv_nmos w=9.6u l=2u ng=1 m=10
* replica amplifier: symmetrical OTA (output swings near both rails, so PB reaches what the
* PMOS sources need at every corner). PMOS pair (bulk to its common source): MA1 at OUT, MA2 at
* REP; NMOS diodes MD1/MD2; MD1's current turned up through MPX/MPO, MD2's pulls PB down.
XMAT TL PBI VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=2
XMA1 D1 OUT TL TL sg13_lv_pmos w=10u l=1u ng=4 m=2
XMA2 D2 REP TL TL sg13_lv_pmos w=10u l=1u ng=4 m=2
XMD1 D1 D1 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMD2 D2 D2 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMO1 X D1 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMO2 PB D2 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMPX X X VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XMPO PB X VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
* DUM buffer: the same symmetrical OTA in unity gain (MB1 at DUM, MB2 at OUT). It only carries
* the up/down difference (zero when both are off and the currents match); CD smooths the edges.
XMBT TB PBI VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=2
XMB1 E1 DUM TB TB sg13_lv_pmos w=10u l=1u ng=4 m=2
XMB2 E2 OUT TB TB sg13_lv_pmos w=10u l=1u ng=4 m=2
XMBD1 E1 E1 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMBD2 E2 E2 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMBO1 Y E1 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=4
XMBO2 DUM E2 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=16
XMBPY Y Y VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XMBPO DUM Y VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=16
XCD DUM VSS cap_cmim w=36u l=36u m=1
* compensation of the replica loop (amplifier -> PB -> PMOS -> REP): PB is the dominant pole
* (gate capacitance of the PMOS sources plus CC); REP, a high-impedance node, would add a second
* integrator, so it sees RZ in series with CR: above 1/(RZ CR) the node is resistive (RZ) and the
* loop crosses over with one integrator (docs/pll.md). No DC load on REP: matching unchanged.
XCC VDD PB cap_cmim w=20u l=20u m=1
XRZ REP RZN VSS rppd w=1u l=41u b=0 m=1
XCR RZN VSS cap_cmim w=36u l=36u m=1
.ends lo8_cp
