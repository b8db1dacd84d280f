# Pins (written once; every view uses this list)

Order is the subcircuit's port order. Voltages at TT, 1.0 V supply.

The order of each laid-out top (lo8_ring below, lo8_core: VDD VSS DP DN CP CN IP IN VBG VBT
VTUNE B0 B1, lo8_cp: VDD VSS IBN UPB UP DN DNB OUT) is also held, once, in
`vuoct8/layout/ports.py`: our LVS fails when the CDL's `.SUBCKT` line or the GDS's pin labels
differ from it (docs/layout.md, "LVS tolerance and pin order"), and the LEF writes its pins in
that order. `tests/test_lvs_pins.py` holds the table against the ring's list on this page and
against the netlists' `.subckt` lines.

## lo8_ring -- the eight-phase LO (the block a tile instantiates)

| # | pin | dir | what |
|---|---|---|---|
| 1 | VDD | supply | 1.0 V oscillator supply (from the regulator, issue 4) |
| 2 | VSS | ground | ground and substrate |
| 3 | IREF | in | reference current **into** the pin, nominal 100 uA (`bias.iref` in blocks/lo8_core/spec/lo8_core_design.yaml; sets the tail and gate biases) |
| 4 | VTUNE | in | varactor control, 0.3-0.7 V (charge-pump range); higher = higher frequency |
| 5 | B0 | in | bank bit 0 (0 / VDD); 1 adds the small bank capacitor (lower frequency) |
| 6 | B1 | in | bank bit 1 (0 / VDD); twice bit 0 |
| 7-14 | OUT0 .. OUT7 | out | the eight phases, drains of the four cores; OUTk lags OUT0 by k x 45 deg. OUT0..3 = DP of cores 1..4, OUT4..7 = DN of cores 1..4. DC level VDD, swing ~0.6 V per side |

## lo8_core -- one unit core

| pin | what |
|---|---|
| VDD, VSS | supply, ground/substrate |
| DP, DN | drains (outputs) |
| CP, CN | gate-tank nodes V_C (in phase with DP, DN); drive the next core's IP/IN |
| IP, IN | injection inputs, through R_PC and C_PC onto the gates |
| VBG | DC gate bias of the cross pair (through R_S) |
| VBT | DC gate bias of the split tails (through R_b) |
| VTUNE, B0, B1 | as above |

## lo8_bias -- shared bias

| pin | what |
|---|---|
| VDD, VSS | supply, ground |
| IREF | reference current in |
| VBG, VBT | outputs to the four cores |

## lo8_aac -- amplitude loop (one per ring, senses core 1)

| pin | what |
|---|---|
| VDD, VSS | supply, ground/substrate |
| DP, DN | drains of core 1 (OUT0, OUT4): gates of the two peak-detector followers |
| VBG | cross-pair gate bias (input): divided by rppd to the loop's reference V_S |
| VBT | tail bias node of lo8_bias: the steal device pulls it down (through lo8_bias's R_T) when the drain peak exceeds ~V_S + Vgs(MD) + Vth(MS) |

## inductor2 (our model of the kit device)

| pin | what |
|---|---|
| LA, LB | the coil's two ends |
| SUB | substrate |
Parameters as the kit's LVS device: w, s, d (m), nr_r; f0 (Hz) sets the skin-effect frequency.
