# vuoct8 specification table -- the ONLY source of limits.
#
# A row either carries a figure of the customer's brief (../shared/brief/customer-brief.md):
#   customer: the brief's words, verbatim (tests/test_brief.py finds them in the brief),
#   brief:    the name of the figure in the brief (tests/test_brief.py parses the brief and
#             holds the row's limit, unit and `at` conditions to it: a limit never changes),
#   at:       the conditions the figure holds at (supply, corner, temperature, samples);
# or is a design check of ours:
#   ours:     why we check it (a tighter figure of ours, a rating, a model's acceptance);
#             `customer` may still name the brief's line the check serves.
# limit: min / max (a range: both) or equals; kind: value (default), count (an integer: one
#   count past the limit fails), flag (1 = yes, limit equals: 1).
# measure: <report in reports/ without .json>.<key>, a list of them (one per corner or run,
#   judged at the worst; every one must be there, fresh and finite), or "not built".
# measure_pex: the same figure on the extracted netlist (reports/*_pex.json), its own column.
#   Rows without it (the regulator alone, the layout checks, area, CI) have no extracted figure.
# show: values printed beside the row, never judged ([key, scale] for another unit).
# revised: a section of docs/hand-analysis.md giving the reason of a limit of ours.
# by: the issue that measures the row (or will build it): an open issue where one is filed for it.
# `make spec` judges every row in both columns and ends with the unmet list (vuoct8/spec.py).
rows:
  # ---------------------------------------------------------------- oscillator, TT
  - id: f_tt
    name: Oscillation frequency, nominal code, VTUNE 0.5 V
    unit: GHz
    scale: 1.0e-9
    customer: "2.22 to 2.33 GHz"
    brief: band
    at: {corner: tt}
    limit: {min: 2.22, max: 2.33}
    conditions: TT, 27 C, VDD 1.0 V, code 2
    measure: tt.f
    measure_pex: tt_pex.f
    by: 41
  - id: f_model_err
    name: Frequency against the coded prediction (eqs. 2, 5, 14 with parasitics)
    unit: "%"
    scale: 100
    customer: "an ngspice transient at TT agrees with the coded frequency and G_g/d'"
    ours: "the brief's 'agrees' made a figure: within 3 % (hand-analysis, design checks)"
    limit: {min: -3.0, max: 3.0}
    conditions: TT, 27 C, VDD 1.0 V
    measure: tt.f_err_pred
    measure_pex: tt_pex.f_err_pred
    by: 41
  - id: gain_gd
    name: G_g/d' (gate-tank over drain amplitude)
    unit: ""
    ours: "the sizing's G_g/d' window: gate peak under the LV rating, start-up margin (hand-analysis)"
    limit: {min: 1.2, max: 1.5}
    conditions: TT and both extremes
    measure: [tt.gain_gd, corner_slow.gain_gd, corner_fast.gain_gd]
    measure_pex: [tt_pex.gain_gd, corner_slow_pex.gain_gd, corner_fast_pex.gain_gd]
    by: 41
  - id: gain_gd_model_err
    name: G_g/d' against the coded prediction (eq. 5)
    unit: "%"
    scale: 100
    customer: "an ngspice transient at TT agrees with the coded frequency and G_g/d'"
    ours: "the brief's 'agrees' made a figure: within 10 % (hand-analysis, design checks)"
    limit: {min: -10.0, max: 10.0}
    conditions: TT, 27 C, VDD 1.0 V
    measure: tt.gain_gd_err_pred
    measure_pex: tt_pex.gain_gd_err_pred
    by: 41
  - id: trend_agree
    name: Phase error against M, transient beside the Adler model (Spearman rank correlation)
    unit: ""
    customer: "A scipy integration of the Adler equations (6)-(10) shows the same phase error trend as the transient over M from 0.4 to 1.6."
    ours: "'the same trend' made a figure: rank correlation at least 0.8 over M = 0.4..1.6"
    limit: {min: 0.8}
    conditions: TT, 27 C, 1 % tank-1 mismatch, M from 0.4 to 1.6
    measure: trend.spearman
    by: 2
  - id: phase_order
    name: Eight phases in order, OUTk lagging OUT0 by k x 45 deg (eq. 14 mode)
    unit: ""
    kind: flag
    customer: "I need an eight-phase LO that I can drop into any SG13G2 tile."
    brief: eight_phase
    at: {phases: 8}
    limit: {equals: 1}
    conditions: TT and both extremes, noise start
    measure: [tt.right_mode, corner_slow.right_mode, corner_fast.right_mode]
    measure_pex: [tt_pex.right_mode, corner_slow_pex.right_mode, corner_fast_pex.right_mode]
    by: 41
  - id: adj_err_tt
    name: Worst adjacent-phase error, no mismatch
    unit: deg
    ours: "systematic error budget: at most half of the customer's 2 deg before mismatch"
    limit: {max: 1.0}
    conditions: TT and both extremes, no mismatch
    measure: [tt.worst_adj_err_deg, corner_slow.worst_adj_err_deg, corner_fast.worst_adj_err_deg]
    # extracted: the coils coupled by K lines from their drawn geometry (over the plane under the
    # substrate), and at TT also as in free space (the bracket's other end, reports/coil_coupling.json)
    measure_pex: [tt_pex.worst_adj_err_deg, corner_slow_pex.worst_adj_err_deg, corner_fast_pex.worst_adj_err_deg, tt_pex_free.worst_adj_err_deg]
    by: 41
  - id: vdd
    name: Oscillator supply
    unit: V
    customer: "run from a reduced 1.0 V supply taken from the 1.2 V rail"
    brief: supply
    at: {vdd: 1.0, rail: 1.2}
    ours: "the brief's 1.0 V held within +-3 % over corners, temperature and mismatch"
    limit: {min: 0.97, max: 1.03}
    conditions: regulator over corners, temperature and 40 MC samples
    measure: [ldo_tt.vout_min, ldo_tt.vout_max, ldo_slow.vout_min, ldo_slow.vout_max, ldo_fast.vout_min, ldo_fast.vout_max, ldo_hot.vout_min, ldo_hot.vout_max, ldo_mc.vout_min3s, ldo_mc.vout_max3s, ldo.vout_min, ldo.vout_max, ldo_mc_full.vout_min3s, ldo_mc_full.vout_max3s, ldo_ring.vdd_avg]
    by: 44
  - id: i_core
    name: Supply current per core at 1.0 V, worst corner and temperature
    unit: mA
    scale: 1000
    customer: "1.0 V supply, at most 8 mA per core"
    brief: current
    at: {vdd: 1.0, corners: every, temps: [-40, 27, 125]}
    limit: {max: 8.0}
    conditions: VDD 1.0 V; TT and the full corner set at 1.0 V (5 MOS x 3 passive x -40/27/125 C; the full set's runs of the nominal code, make corners-points), worst of the four cores
    measure: [tt.i_core_max, corner_tt.i_core_max, corners_points.worst.i_core_max_by_vdd.vdd_1v0]
    measure_pex: [tt_pex.i_core_max, corner_tt_pex.i_core_max, corners_points_pex.worst.i_core_max_by_vdd.vdd_1v0]
    show: {"slow (0.9 V), mA": [corner_slow.i_core_max, 1000], "fast (1.1 V), mA": [corner_fast.i_core_max, 1000], "full set, worst at 1.1 V, mA": [corners_points.worst.i_core_max_by_vdd.vdd_1v1, 1000]}
    by: 40
  - id: gate_peak
    name: Cross-pair gate peak voltage (LV device stress)
    unit: V
    ours: "reliability: LV NMOS VGS <= 1.65 V at 125 C, kit process spec sec. 2.1"
    limit: {max: 1.65}
    conditions: TT, 27 C, VDD 1.0 V
    measure: tt.gate_max
    measure_pex: tt_pex.gate_max
    by: 41
  - id: device_stress
    name: Largest |Vds|, |Vgs|, |Vgd| of every MOS over the whole transient, start-up included
    unit: V
    ours: "reliability: LV MOS <= 1.65 V, kit process spec sec. 2.1"
    limit: {max: 1.65}
    conditions: TT and both extremes, whole transient from the supply ramp; the full set settled
    # the full set (its nominal-code runs, make corners-points) gives the settled stress only, a lower bound of the whole
    # transient's: above the rating there, the row fails
    measure: [corner_tt.stress_max, corner_slow.stress_max, corner_fast.stress_max, corners_points.worst.stress_settled_max]
    measure_pex: [corner_tt_pex.stress_max, corner_slow_pex.stress_max, corner_fast_pex.stress_max, corners_points_pex.worst.stress_settled_max]
    show: {"fast, settled V": corner_fast.stress_settled_max}
    by: 40
  - id: iref_headroom
    name: IREF pin headroom below VDD (the reference current source's compliance)
    unit: V
    ours: "a PMOS current source of the tile feeds IREF from VDD and needs |Vds| >= 0.25 V to stay saturated; above VDD - 0.25 V the pin's current, and so the bias, is no longer the reference's"
    limit: {min: 0.25}
    conditions: TT and both extremes (noisy start), the full corner set (cheap start, its nominal-code runs, make corners-points), 40 fixed-seed start-up samples at ss/wcs, 125 C, 0.9 V (the CI set of 8 beside)
    # avg V(VDD) - max V(IREF) over each run's measuring window (vuoct8/ring.py iref_figures);
    # measured whether or not the ring oscillates
    measure: [tt.iref_headroom, corner_tt.iref_headroom, corner_slow.iref_headroom, corner_fast.iref_headroom, corners_points.worst.iref_headroom_min, mc_startup.iref_headroom_min, mc_startup_short.iref_headroom_min]
    measure_pex: [tt_pex.iref_headroom, corner_tt_pex.iref_headroom, corner_slow_pex.iref_headroom, corner_fast_pex.iref_headroom, corners_points_pex.worst.iref_headroom_min, mc_startup_pex.iref_headroom_min, mc_startup_short_pex.iref_headroom_min]
    revised: iref_headroom
    by: 40
  - id: adj_err_mc
    name: Worst adjacent-phase error over 40 fixed-seed mismatch samples
    unit: deg
    customer: "adjacent-phase error at most 2 degrees over 40 fixed-seed MOS/cap_cmim/rppd mismatch samples"
    brief: phase_error
    at: {samples: 40, seeds: fixed, mismatch: [MOS, cap_cmim, rppd]}
    limit: {max: 2.0}
    conditions: TT, 27 C, VDD 1.0 V, 40 fixed-seed Monte Carlo samples (the CI set, 8 of the same seeds, beside)
    measure: [mc_phase.worst_adj_err_deg, mc_phase_short.worst_adj_err_deg]
    measure_pex: [mc_phase_pex.worst_adj_err_deg, mc_phase_short_pex.worst_adj_err_deg]
    show: {"40 samples": mc_phase.worst_adj_err_deg, "CI set (8)": mc_phase_short.worst_adj_err_deg}
    by: 40
  - id: startup_09
    name: Start-up to 90 % swing at 0.9 V, slow corner, 125 C, every sample
    unit: ns
    customer: "start-up to 90% swing within 200 ns at 0.9 V, slow corner, 125 C, in every sample"
    brief: startup
    at: {vdd: 0.9, corner: slow, temp: 125, swing_pct: 90, samples: every}
    limit: {max: 200}
    conditions: ss/wcs, 125 C, VDD 0.9 V, supply ramp with noise, 40 fixed-seed samples (the CI set of 8 beside)
    measure: [mc_startup.t_startup_max_ns, mc_startup_short.t_startup_max_ns]
    measure_pex: [mc_startup_pex.t_startup_max_ns, mc_startup_short_pex.t_startup_max_ns]
    show: {"40 samples": mc_startup.t_startup_max_ns, "CI set (8)": mc_startup_short.t_startup_max_ns}
    by: 40
  - id: pn_1mhz
    name: Phase noise at 1 MHz offset
    unit: dBc/Hz
    customer: "phase noise at most -115 dBc/Hz at 1 MHz"
    brief: phase_noise
    at: {offset_hz: 1.0e+6}
    limit: {max: -115}
    conditions: TT, 27 C, eq. (26) with measured swing, Q and gm
    measure: pn.pn_1mhz_eq26
    measure_pex: pn_pex.pn_1mhz_eq26
    show: {"swing V/side": pn.inputs.V, "tank Q (AC)": pn.inputs.Q, "gm M1 S": pn.inputs.gm_m1,
           "F": pn.inputs.F, "trnoise dBc/Hz (CI form)": pn_trnoise_ci.pn_1mhz_trnoise,
           "trnoise dBc/Hz (long form)": pn_trnoise.pn_1mhz_trnoise}
    by: 41
  - id: area
    name: Area of the eight-phase LO
    unit: mm2
    customer: "area at most 2.0 mm2"
    brief: area
    at: {}
    limit: {max: 2.0}
    conditions: lo8_ring layout bounding box
    measure: layout.area_mm2
    by: 41
  - id: tuning
    name: Tuning coverage 2.22-2.33 GHz, VTUNE 0.3-0.7 V, codes overlapping
    unit: ""
    kind: flag
    customer: "The 2-bit bank plus varactor must cover 2.22 to 2.33 GHz at every corner."
    brief: band_every_corner
    # the band the coverage is judged against (vuoct8/charz.py reads it from here)
    at: {corners: every, band_ghz: [2.22, 2.33]}
    limit: {equals: 1}
    conditions: the three CI corners (noisy start) and the full set (make corners, 135 corners, cheap start)
    measure: [corner_tt.tuning_covered, corner_slow.tuning_covered, corner_fast.tuning_covered, corners.worst.tuning_covered]
    measure_pex: [corner_tt_pex.tuning_covered, corner_slow_pex.tuning_covered, corner_fast_pex.tuning_covered, corners_pex.worst.tuning_covered]
    show: {"full set, corners covered (of 135)": corners.worst.corners_covered, "full set, low-edge margin MHz": [corners.worst.margin_low_min, 1.0e-6]}
    by: 40
  # ---------------------------------------------------------------- regulator (no customer figure
  # beyond the 1.0 V from the 1.2 V rail). The rows read the CI form (TT, slow, fast, hot, 8 MC
  # samples) AND the committed full run (make ldo: 45 corners x 3 rails, 40 MC samples).
  - id: ldo_vout
    name: Regulator output
    unit: V
    customer: "run from a reduced 1.0 V supply taken from the 1.2 V rail"
    ours: "1.0 V within +-3 % over corners, temperature, mismatch and the rail"
    limit: {min: 0.97, max: 1.03}
    conditions: corners, temperature, 40 MC samples, VIN 1.08-1.32 V
    measure: [ldo_tt.vout_min, ldo_tt.vout_max, ldo_slow.vout_min, ldo_slow.vout_max, ldo_fast.vout_min, ldo_fast.vout_max, ldo_hot.vout_min, ldo_hot.vout_max, ldo_mc.vout_min3s, ldo_mc.vout_max3s, ldo.vout_min, ldo.vout_max, ldo_mc_full.vout_min3s, ldo_mc_full.vout_max3s]
    by: 44
  - id: ldo_pm
    name: Regulator phase margin
    unit: deg
    ours: "stability of the regulator loop, at least 45 deg"
    limit: {min: 45}
    conditions: load 0 to 125 % of the oscillator current, corners
    measure: [ldo_tt.pm_min_deg, ldo_slow.pm_min_deg, ldo_fast.pm_min_deg, ldo_hot.pm_min_deg, ldo.pm_min_deg]
    by: 44
  - id: ldo_psrr_1m
    name: Regulator PSRR at 1 MHz
    unit: dB
    ours: "a quiet supply for the LO: a 1 mV rail ripple stays a -62 dBc spur"
    limit: {max: -30}
    revised: ldo_psrr
    conditions: "full load (55 mA, ideal current load), rail 1.2 V (nominal, 200 mV headroom), TT, slow, fast; at the 1.08 V rail (80 mV headroom, pass device in triode) shown beside"
    measure: [ldo_tt.psrr_1m_db, ldo_slow.psrr_1m_db, ldo_fast.psrr_1m_db, ldo.psrr_1m_db]
    show: {"tt at 1.08 V": ldo_tt.psrr_1m_db_vlo, "slow at 1.08 V": ldo_slow.psrr_1m_db_vlo, "fast at 1.08 V": ldo_fast.psrr_1m_db_vlo, "hot (ff 125 C) at 1.2 V": ldo_hot.psrr_1m_db, "full corner run (make ldo), worst at 1.2 V": ldo.psrr_1m_db}
    by: 44
  - id: ldo_psrr_40m
    name: Regulator PSRR at 40 MHz
    unit: dB
    ours: "a quiet supply for the LO at the reference's harmonics"
    limit: {max: -20}
    revised: ldo_psrr
    conditions: "full load (55 mA, ideal current load), rail 1.2 V (nominal, 200 mV headroom), TT, slow, fast; at the 1.08 V rail (80 mV headroom, pass device in triode) shown beside"
    measure: [ldo_tt.psrr_40m_db, ldo_slow.psrr_40m_db, ldo_fast.psrr_40m_db, ldo.psrr_40m_db]
    show: {"tt at 1.08 V": ldo_tt.psrr_40m_db_vlo, "slow at 1.08 V": ldo_slow.psrr_40m_db_vlo, "fast at 1.08 V": ldo_fast.psrr_40m_db_vlo, "hot (ff 125 C) at 1.2 V": ldo_hot.psrr_40m_db, "full corner run (make ldo), worst at 1.2 V": ldo.psrr_40m_db}
    by: 44
  - id: ldo_vin
    name: Regulator input range in regulation
    unit: ""
    kind: flag
    customer: "run from a reduced 1.0 V supply taken from the 1.2 V rail"
    ours: "the 1.2 V rail taken as +-10 % (1.08 to 1.32 V)"
    limit: {equals: 1}
    conditions: output within its row over 1.08-1.32 V input
    measure: [ldo_tt.vin_ok, ldo_slow.vin_ok, ldo_fast.vin_ok, ldo_hot.vin_ok, ldo.vin_ok]
    by: 44
  - id: ldo_dropout
    name: Regulator dropout at full load
    unit: mV
    ours: "follows from the input range"
    limit: {max: 110}
    revised: ldo_dropout
    conditions: load 125 % of the oscillator current, slow corner
    measure: [ldo_tt.dropout_mv, ldo_slow.dropout_mv, ldo_fast.dropout_mv, ldo_hot.dropout_mv, ldo.dropout_mv]
    by: 44
  - id: ldo_load_reg
    name: Regulator load regulation, 0 to 125 % load
    unit: mV
    ours: "a third of the +-3 % output window"
    limit: {max: 10}
    revised: ldo_reg
    conditions: TT and both extremes
    measure: [ldo_tt.load_reg_mv, ldo_slow.load_reg_mv, ldo_fast.load_reg_mv, ldo_hot.load_reg_mv, ldo.load_reg_mv]
    by: 44
  - id: ldo_line_reg
    name: Regulator line regulation, 1.08 to 1.32 V
    unit: mV
    ours: "a third of the +-3 % output window"
    limit: {max: 10}
    revised: ldo_reg
    conditions: "TT and both extremes, full load, and the full corner run (where fs/-40 C is worse: docs/ldo.md)"
    measure: [ldo_tt.line_reg_mv, ldo_slow.line_reg_mv, ldo_fast.line_reg_mv, ldo_hot.line_reg_mv, ldo.line_reg_mv]
    show: {"full corner run (make ldo), worst mV": ldo.line_reg_mv}
    by: 44
  - id: ldo_iq
    name: Regulator quiescent current
    unit: mA
    ours: "a small share of the four cores' current"
    limit: {max: 1.0}
    revised: ldo_iq
    conditions: TT, no load
    measure: [ldo_tt.iq_ma, ldo_slow.iq_ma, ldo_fast.iq_ma, ldo_hot.iq_ma, ldo.iq_ma]
    by: 44
  - id: ldo_startup_peak
    name: Regulator output peak during the rail ramp
    unit: V
    ours: "no overshoot beyond the LV devices' rating"
    limit: {max: 1.32}
    conditions: rail ramp 0 to 1.32 V, all corners
    measure: [ldo_tt.startup_peak_v, ldo_slow.startup_peak_v, ldo_fast.startup_peak_v, ldo_hot.startup_peak_v, ldo.startup_peak_v]
    by: 44
  - id: pushing
    name: Frequency pushing from the 1.2 V rail through the regulator
    unit: MHz/V
    ours: "a rail step of 10 mV moves the LO by at most 100 kHz, inside the loop's reach"
    limit: {max: 10}
    revised: pushing
    conditions: "TT, one ring run through the regulator: rail 1.2 V until ring and regulator have settled, then 1.32 V, then 1.08 V; each plateau's two windows must agree within 0.25 MHz"
    measure: ldo_ring.pushing_abs_mhz_per_v
    measure_pex: ldo_ring_pex.pushing_abs_mhz_per_v
    show: {"1.2->1.32 V": ldo_ring.pushing_up_mhz_per_v, "1.08->1.2 V": ldo_ring.pushing_down_mhz_per_v, "free-running, ideal VDD": ldo_ring.pushing_free_mhz_per_v}
    by: 44
  # ---------------------------------------------------------------- layout and hand-over
  # the limits are the checks' own pass conditions
  - id: drc_errors
    name: DRC errors, the kit's full deck without density, every layout (ring, charge pump)
    unit: ""
    kind: count
    customer: "each layout has zero errors on the kit's full DRC deck (density and fill only on a finished tile)"
    brief: drc
    at: {deck: full, density: false}
    limit: {max: 0}
    conditions: lo8_ring and lo8_cp layouts, run_drc.py --no_density
    measure: [layout.drc.errors, layout_lo8_cp.drc.errors]
    by: 42
  - id: lvs_match
    name: LVS of every layout against the schematic netlists (ring, charge pump)
    unit: ""
    kind: flag
    customer: "matches its schematic in LVS with pins and device sizes (no property errors, no black box of own cells)"
    brief: lvs
    at: {pins: true, sizes: true}
    limit: {equals: 1}
    conditions: lo8_ring and lo8_cp layouts, run_lvs.py, judged from the lvsdb cross-reference
    measure: [layout.lvs.match, layout_lo8_cp.lvs.match]
    by: 42
  - id: layout_pair_rule
    name: Cross-pair common centroid, dummies at both row ends, closed guard ring (every core)
    unit: ""
    kind: flag
    customer: "each core's cross-coupled pair in common centroid with dummies and a guard ring checked by a layout rule"
    brief: pair_rule
    at: {}
    limit: {equals: 1}
    conditions: lo8_ring layout, vuoct8/layout/rules.py
    measure: layout.pair_rule_ok
    by: 6
  - id: layout_whole
    name: The whole LO laid out as one macro (cores, regulator, PLL), DRC 0 and LVS match
    unit: ""
    kind: flag
    ours: "the product is the whole LO (developers' brief: regulated from the 1.2 V rail, locked by the PLL, laid out whole, with LEF); today the ring and the charge pump are laid out, the regulator, PFD, filter and divider are not"
    limit: {equals: 1}
    conditions: one macro holding lo8_ring, lo8_ldo and the PLL blocks
    measure: not built
  - id: layout_current
    name: Supply metal and vias within the kit's DC current density
    unit: ""
    kind: flag
    ours: "supply and ground sized for the current (issue 6)"
    limit: {equals: 1}
    conditions: lo8_ring layout, vuoct8/layout/current.py, kit process spec current-density table
    measure: layout.current_density.ok
    by: 6
  - id: wiring_estimate
    name: The sizing's wiring C against the last extraction, worst node kind
    unit: "%"
    ours: "the schematic benches carry the layout's wiring C as an estimate: within 5 % of the extraction, else a size -> layout round is due"
    limit: {max: 5.0}
    conditions: blocks/lo8_core/spec/lo8_core_wiring.json against reports/pex_balance.json (make pex-balance)
    measure: wiring_check.worst_abs_dev_pct
    by: 41
  - id: lef_read_back
    name: LEF of the oscillator read back by OpenROAD after the kit's technology LEF
    unit: ""
    kind: flag
    customer: "Deliver LEF, a Verilog-A model compiled by OpenVAF and a datasheet."
    brief: lef
    at: {}
    limit: {equals: 1}
    conditions: blocks/lo8_ring/layout/lo8_ring.lef, OpenROAD read_lef; macro, size against the layout, pins, obstructions
    measure: lef.read_back_ok
    by: 7
  - id: va_model
    name: Verilog-A model of the LO compiled by OpenVAF and checked against the characterisation
    unit: ""
    kind: flag
    customer: "Deliver LEF, a Verilog-A model compiled by OpenVAF and a datasheet."
    brief: va_model
    at: {}
    limit: {equals: 1}
    conditions: blocks/lo8_lo_va, make lo-model check; frequency, current and phases at TT
    measure: lo_model.ok
    by: 41
  - id: datasheet
    name: Datasheet generated from the spec results
    unit: ""
    kind: flag
    customer: "Deliver LEF, a Verilog-A model compiled by OpenVAF and a datasheet."
    brief: datasheet
    at: {}
    limit: {equals: 1}
    conditions: docs/lo8_datasheet.md, make datasheet
    measure: datasheet.generated
    by: 7
  # ---------------------------------------------------------------- PLL
  - id: cp_mismatch
    name: Charge-pump up/down mismatch, VCTRL 0.3-0.7 V
    unit: "%"
    customer: "the charge pump's up/down mismatch stays at most 5% over 0.3 to 0.7 V of control voltage in Monte Carlo"
    brief: cp_mismatch
    at: {vctrl: [0.3, 0.7], mc: true}
    limit: {max: 5.0}
    conditions: 40 MC samples and corners
    measure: [pll_cp.mismatch_pct, pll_cp_short.mismatch_pct]
    measure_pex: not built
    by: 42
  - id: lock_time_behav
    name: PLL lock time from the 40 MHz reference, behavioural VCO
    unit: us
    customer: "The loop locks within 5 us from a 40 MHz reference, first with a behavioural VCO and then with the transistor core at one corner."
    brief: lock
    at: {fref_mhz: 40, vco: behavioural}
    limit: {max: 5.0}
    conditions: Verilog-A VCO fitted to the tuning curves, N = 56..58
    measure: [pll_lock_behav.lock_time_us, pll_lock_behav_ci.lock_time_us]
    measure_pex: pll_lock_behav_pex.lock_time_us
    by: 43
  - id: lock_time
    name: PLL lock time from the 40 MHz reference, transistor oscillator
    unit: us
    customer: "The loop locks within 5 us from a 40 MHz reference, first with a behavioural VCO and then with the transistor core at one corner."
    brief: lock
    at: {fref_mhz: 40, vco: transistor, corners: 1}
    limit: {max: 5.0}
    conditions: transistor four-core oscillator at one corner, run to its end
    measure: pll_lock_tr.lock_time_us
    measure_pex: not built
    by: 43
  - id: lock_pull_tr
    name: Transistor-level loop pulls the frequency toward N x fref, from above and below (short window)
    unit: ""
    kind: flag
    ours: "the CI form of the transistor lock (issue 5)"
    limit: {equals: 1}
    conditions: TT, N = 58, plan code (above) and next code (below), 80 ns of loop
    measure: pll_lock_tr_short.pull_ok
    by: 5
  - id: ref_spur
    name: Reference spur at 40 MHz offset
    unit: dBc
    ours: "a spur the eight-path receiver folds 50 dB below the LO"
    limit: {max: -50}
    revised: ref_spur
    conditions: locked, TT
    measure: [pll_lock_behav.ref_spur_dbc, pll_lock_behav_ci.ref_spur_dbc]
    measure_pex: pll_lock_behav_pex.ref_spur_dbc
    by: 43
  - id: pll_current
    name: PLL current (PFD, charge pump, divider, buffers)
    unit: mA
    ours: "the loop's share of the power budget"
    limit: {max: 5.0}
    revised: pll_current
    conditions: locked, TT
    measure: pll_current.i_total_ma
    measure_pex: pll_current_pex.i_total_ma
    by: 43
  # ---------------------------------------------------------------- planted faults: each must be
  # caught by its check (1 = caught); tests/run_faults.py plants every file of tests/faults/ in
  # its own copy on every `make test`
  - id: fault_cpc_cut
    name: "Planted fault: C_PC cut to M = 0.1 in one core, caught by the phase-error row"
    unit: ""
    kind: flag
    customer: "C_PC cut to M = 0.1 in one core, which breaks the phase-error limit"
    brief: fault_cpc
    at: {}
    limit: {equals: 1}
    conditions: make faults, tests/faults/cpc_cut.patch, one fixed-seed MC sample (seed 1) of the TT phase bench
    measure: faults.faults.cpc_cut.caught
  - id: fault_crossover_phase
    name: "Planted fault: the 4->1 crossover opened, caught by the phase-order row"
    unit: ""
    kind: flag
    customer: "the 180-degree crossover between cores 1 and 4 opened in the layout, which breaks the phase order and LVS"
    brief: fault_crossover
    at: {}
    limit: {equals: 1}
    conditions: make faults, tests/faults/crossover_removed.patch, the CI form of the TT ring transient
    measure: faults.faults.crossover_removed.caught
  - id: fault_crossover_lvs
    name: "Planted fault: the 4->1 crossover opened in the layout, caught by LVS"
    unit: ""
    kind: flag
    customer: "the 180-degree crossover between cores 1 and 4 opened in the layout, which breaks the phase order and LVS"
    brief: fault_crossover
    at: {}
    limit: {equals: 1}
    conditions: make faults, tests/faults/layout_crossover_open.py on a copy of the built GDS
    measure: faults.faults.layout_crossover_open.caught
  - id: fault_tail_quartered
    name: "Planted fault: M3/M4 tail width quartered, caught by the start-up row"
    unit: ""
    kind: flag
    customer: "the M3/M4 tail width quartered, which breaks start-up at 0.9 V"
    brief: fault_tail
    at: {}
    limit: {equals: 1}
    conditions: make faults, tests/faults/tail_quartered.patch, one fixed-seed MC sample (seed 1) of the slow-corner 0.9 V start-up bench
    measure: faults.faults.tail_quartered.caught
  - id: fault_cp_pmos
    name: "Planted fault: one charge-pump PMOS mis-sized, caught by the mismatch row"
    unit: ""
    kind: flag
    customer: "one charge-pump PMOS mis-sized, which breaks the mismatch limit"
    brief: fault_cp
    at: {}
    limit: {equals: 1}
    conditions: make faults, tests/faults/cp_pmos_mis_sized.patch, the CI form of the charge-pump characterisation (5 corners, 8 MC samples)
    measure: faults.faults.cp_pmos_mis_sized.caught
  - id: fault_layout_short
    name: "Planted fault: two nets shorted in the layout, caught by LVS"
    unit: ""
    kind: flag
    customer: "CI also plants faults (a key device mis-sized, a net shorted or opened in the layout, a spacing cut)"
    brief: faults_generic
    at: {}
    limit: {equals: 1}
    conditions: make faults, tests/faults/layout_net_short.py on a copy of the built GDS
    measure: faults.faults.layout_net_short.caught
  - id: fault_layout_open
    name: "Planted fault: a net opened in the layout (the tuning net), caught by LVS"
    unit: ""
    kind: flag
    customer: "CI also plants faults (a key device mis-sized, a net shorted or opened in the layout, a spacing cut)"
    brief: faults_generic
    at: {}
    limit: {equals: 1}
    conditions: make faults, tests/faults/layout_net_open.py on a copy of the built GDS
    measure: faults.faults.layout_net_open.caught
  - id: fault_layout_space
    name: "Planted fault: a Metal3 spacing cut in the layout, caught by DRC"
    unit: ""
    kind: flag
    customer: "CI also plants faults (a key device mis-sized, a net shorted or opened in the layout, a spacing cut)"
    brief: faults_generic
    at: {}
    limit: {equals: 1}
    conditions: make faults, tests/faults/layout_spacing_cut.py on a copy of the built GDS
    measure: faults.faults.layout_spacing_cut.caught
  - id: fault_layout_device
    name: "Planted fault: a key device mis-sized in the layout, caught by LVS (device sizes)"
    unit: ""
    kind: flag
    customer: "CI also plants faults (a key device mis-sized, a net shorted or opened in the layout, a spacing cut)"
    brief: faults_generic
    at: {}
    limit: {equals: 1}
    conditions: make faults, tests/faults/layout_device_mis_sized.py on a copy of the built GDS, one finger of core 1's cross pair 5 nm longer (twice the LVS setup's tolerance); its control (the same gate box at its own size) must match
    measure: faults.faults.layout_device_mis_sized.caught
  - id: fault_layout_current
    name: "Planted faults: a supply strap necked, a thin wire in parallel with the bus, caught by our current rule"
    unit: ""
    kind: flag
    ours: "our current-density rule must catch a necked strap and a thin parallel path"
    limit: {equals: 1}
    conditions: make faults, tests/faults/layout_supply_neck.py and layout_thin_parallel.py on copies of the built GDS
    measure: [faults.faults.layout_supply_neck.caught, faults.faults.layout_thin_parallel.caught]
  - id: fault_ldo_cc
    name: "Planted fault: the regulator's compensation capacitor removed, caught by the phase-margin row"
    unit: ""
    kind: flag
    ours: "the regulator's stability row must see a missing compensation"
    limit: {equals: 1}
    conditions: make faults, tests/faults/ldo_cc_removed.patch, the regulator's CI form without CC
    measure: faults.faults.ldo_cc_removed.caught
  - id: fault_pair_rule
    name: "Planted faults: the pair's common centroid broken, its guard ring opened, a dummy left out, each caught by our pair rule"
    unit: ""
    kind: flag
    ours: "our pair rule (the brief's common centroid, dummies and guard ring) must flag exactly the item each patch breaks"
    limit: {equals: 1}
    conditions: make faults, tests/faults/pair_centroid_break.patch, pair_guard_ring_gap.patch, pair_dummy_missing.patch on copies of the layout code, the pair built alone
    measure: [faults.faults.pair_centroid_break.caught, faults.faults.pair_guard_ring_gap.caught, faults.faults.pair_dummy_missing.caught]
  - id: fault_lvs_size
    name: "Planted faults: one device's W, one device's L past the LVS tolerance (ring, charge pump), caught by LVS; their controls within it match"
    unit: ""
    kind: flag
    customer: "CI also plants faults (a key device mis-sized, a net shorted or opened in the layout, a spacing cut)"
    brief: faults_generic
    at: {}
    limit: {equals: 1}
    conditions: make faults, tests/faults/{ring,cp}_{w,l}_past_tol.patch (twice the tolerance), each with its control at half the tolerance (tests/faults/controls/)
    measure: [faults.faults.ring_w_past_tol.caught, faults.faults.ring_l_past_tol.caught, faults.faults.cp_w_past_tol.caught, faults.faults.cp_l_past_tol.caught]
  - id: fault_lvs_pins
    name: "Planted faults: two ports swapped in the .subckt line, two pin labels swapped in the layout (ring, charge pump), caught by LVS"
    unit: ""
    kind: flag
    ours: "LVS must see a block's pins as its parent places them, by position: two ports swapped in the schematic's subcircuit line or in the layout's pin labels must fail it"
    limit: {equals: 1}
    conditions: make faults, tests/faults/{ring,cp}_ports_swapped.patch and {ring,cp}_pin_labels_swapped.py
    measure: [faults.faults.ring_ports_swapped.caught, faults.faults.cp_ports_swapped.caught, faults.faults.ring_pin_labels_swapped.caught, faults.faults.cp_pin_labels_swapped.caught]
  # ---------------------------------------------------------------- CI and Phase 2
  - id: ci_time
    name: CI time on two cores, clean clone, bash .ci/run
    unit: min
    scale: 0.016666666666666666
    customer: "CI also plants faults (a key device mis-sized, a net shorted or opened in the layout, a spacing cut), fails unless the specification, LVS and DRC checks catch them, and ends within 60 minutes."
    brief: ci_time
    at: {cores: 2}
    limit: {max: 60}
    conditions: make ci-2core (taskset -c 0,1), wall time of bash .ci/run
    measure: ci_2core.wall_s
    show: {"budget of ours (45 min), row ci_time_ours": [ci_2core.budget_s, 0.016666666666666666]}
  - id: ci_time_ours
    name: CI time on two cores, our budget
    unit: min
    scale: 0.016666666666666666
    ours: "we hold 45 of the customer's 60 minutes, for the work still to come"
    at: {cores: 2}
    limit: {max: 45}
    conditions: make ci-2core (taskset -c 0,1), wall time of bash .ci/run
    measure: ci_2core.wall_s
  - id: frac_n
    name: "Phase 2: fractional-N divider"
    unit: ""
    kind: flag
    customer: "Phase 2 adds a fractional-N divider and a quadrature (two-core) option for a second product."
    brief: phase2_frac_n
    at: {}
    limit: {equals: 1}
    conditions: not built
    measure: not built
  - id: quadrature
    name: "Phase 2: quadrature (two-core) option"
    unit: ""
    kind: flag
    customer: "Phase 2 adds a fractional-N divider and a quadrature (two-core) option for a second product."
    brief: phase2_quadrature
    at: {}
    limit: {equals: 1}
    conditions: not built
    measure: not built
