# lo8_core design choices: the inputs of `make size` (vuoct8/design.py).
# Every capacitor value below is *derived* by the sizing code from eqs. (1)/(2)/(5);
# only the choices a designer makes by judgement are written here, each with its reason.
f0: 2.23e9             # nominal code (2) at VTUNE 0.5 V: half a bank step below the band
                       # centre, so that codes 0..3 x VTUNE 0.3-0.7 span the band at every
                       # cap_cmim corner (+-5 %), see docs/hand-analysis.md#tuning
f_inductor: 2.3e9      # frequency at which the inductor model's skin resistance is evaluated
gain_gd: 1.35          # G_g/d' target: gate swing 1.35x the drain swing; higher lifts the gate
                       # peak above the LV rating at the chosen current (docs/hand-analysis.md)
tank_l1: 2.0e-9        # per side; one inductor2 each (highest Q per area near 2 nH, see inductor.md)
tank_l2: 2.0e-9
tank_geometry:         # w, s, d (um), nr_r: the coils of issue 23's sizing, held while the model's L
                       # changed from the current sheet to the segment sum (issue 24; 1.848
                       # against 1.943 nH here, 4.9 % lower). The caps follow the new L (make size); the coil is re-chosen
                       # with the bias redesign (issue 25), not here.
  tank_l1: [25.5, 2.1, 232.06, 2]
  tank_l2: [25.5, 2.1, 232.06, 2]
M: 1.0                 # C_PC/C_CC; phase error flattens above ~1 (Fig. 10 / eq. 17)
coupling_lag_deg: 25.0 # R_PC's delay of the injected current: selects the eq. (14) mode
c_tot: 0.5e-12         # C_CC in series with C_PC, held constant over M (eq. 5)
vtune_mid: 0.5         # centre of the charge pump's 0.3-0.7 V range
code_nominal: 2        # bank code (B1 B0 = 1 0) at which the TT bench runs
vdd: 1.0
drain_amp: 0.55        # expected drain amplitude per side (large-signal varactor C only)
devices:
  m1_w: 96.0e-6        # cross pair: 2 um fingers, short L for gm and low Cgs per gm
  m1_l: 0.13e-6
  m1_finger: 2.0e-6
  tail_w: 128.0e-6     # split tails, longer L than M1 (lower 1/f noise, r_o, eq. 30); current sources
                       # since issue 25 (64 um before): wide for a low Vdsat under the pair's sources
  tail_l: 0.30e-6
  tail_finger: 4.0e-6
  var_w: 360.0e-6      # LV nmos varactor, D/S on VTUNE: its 0.3-0.7 V range must exceed a bank step
  var_l: 0.5e-6
  var_finger: 2.0e-6
  c_f: 0.036e-12       # adaptive feedback coupling into the tail gate; 0.08 pF before: its class-C
                       # boost makes start-up need more tail bias than the swing needs, so the
                       # fast corner jumped to 0.64 V per side at start-up (docs/aac.md). 25 fF
                       # before the layout's wiring on the tail gate (~0.1 pF, lo8_core_wiring.json)
                       # was counted: 36 fF keeps the coupling ratio C_F/(C_F + C_gs + C_wire)
  c_ss: 2.4e-12        # C_SS per half (two anti-parallel halves between the pair's sources): ~14 ohm at
                       # 2.3 GHz against the pair's 1/gm ~30 ohm, so the current-source tails do not
                       # degenerate the pair (issue 25)
  r_s: 3.0e3           # > 2.8 kohm where the paper's Fig. 19 flattens
  r_b: 6.0e3
  bank_c0: 0.6e-12     # per side, bit 0 (bit 1 is twice): a step of ~90 MHz
  bank_sw_w_per_pf: 200.0e-6   # R_on small against 1/(w C): bank Q ~50
  bank_r: 20.0e3       # pull to the inverted bit: RC >> 1/f0, << bank settling (ns)
bias:                  # lo8_bias (issue 25): the core's current is defined by a replica, not by the swing
  iref: 100.0e-6       # reference current into the IREF pin: the tails carry rep_n x i_vbt, set by it
                       # (300 uA before issue 25, when the pin was the tail replica diode itself and sat
                       # at 1.02 V at ss/125 C/0.9 V, above the supply)
  in_w: 16.0e-6        # IREF input diode MB0 at L 1 um: low current density, so the pin sits 0.37-0.49 V
  in_finger: 4.0e-6    # over the corners, far below VDD - 0.25 V (row iref_headroom)
  np_ratio: 1          # MB1 = MB0: the PMOS mirror's unit current is iref (100 uA)
  mp_w: 24.0e-6        # PMOS mirror unit at 100 uA: |Vgs| ~0.67 V, so MB1 keeps ~0.33 V (at 300 uA in this
                       # width MB1's drain sat at 0.17 V, in triode, and the mirror's ratios were lost)
  vbg_ratio: 12        # VBG branch current / unit: 1.2 mA slews the gates' coupling caps in ~20 ns
  mbg_w: 12.0e-6       # VBG replica diode, starting width (make size trims it to vbg_target)
  vbg_target: 0.87     # cross-pair gate DC in the bias cell alone; in the ring the amplitude loop's V_S divider
                       # draws ~0.17 of its 1.2 mA and VBG sits ~0.035 V lower (0.83 V at TT). The pair's
                       # sources (the tails' Vds) sit ~0.2 V below it (0.12 V at 0.8 V: the tails in triode
                       # swing their current with the sources' ripple, +40 % at ff/125 C, issue 25),
                       # enough for the tails at every 1.0 V corner; the gate peak DC + G*amp stays below
                       # the rating, and a higher DC would push M1 into triode at the drain's trough sooner
  i_vbt: 200.0e-6      # current of the replica branch (one core half at 1/rep_n)
  rep_n: 16            # replica scale: each tail carries ~16 x 200 uA = 3.2 mA (6.4 mA a core before the
                       # swing's rectification by C_F and the pair; measured in docs/hand-analysis.md#bias25)
  r_t: 3.25e3          # R_T (rppd) of the soft-start ramp into C_DT and the tail gates: tau ~12 ns (13 kohm
                       # before issue 25: the slow corner waited ~70 ns for its ramp)
aac:                   # amplitude loop lo8_aac (blocks/lo8_aac): regulated drain peak ~ V_S + Vgs(MD) + Vth(MS)
  r_s_top: 1.75e3      # rhigh (2.6 kohm before C_F was cut: the TT swing for eq. 26, docs/aac.md);
                       # V_S = VBG r_s_bot / (r_s_top + r_s_bot) sets the regulated drain peak
  r_s_bot: 3.0e3       # rsil (opposite temperature coefficient: V_S rises with T)
  md_w: 2.0e-6         # detector followers (load the drains lightly)
  r_pk: 20.0e3         # detector discharge: R_PK C_PK ~ 7 ns follows the envelope (no squegging)
  c_pk: 0.34e-12
  ms_w: 8.0e-6         # steal device: pulls VBT down through lo8_bias's R_T
  ms_l: 0.5e-6
