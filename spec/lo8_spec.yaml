# vuoct8 specification table -- the ONLY source of limits (milestone 1, issue 2).
# Every row of the customer's table stays; `customer` is always printed beside `limit`.
# A limit differs from the customer's figure only where docs/hand-analysis.md gives the
# engineering reason (`revised:` names the section). Limits were fixed at milestone 1 and
# change no more.
# measure: <results file in reports/ without .json>.<key>; absent = NOT MEASURED yet
#   (the issue that will measure it is named in `by`).
# measure_pex: the same figure from the runs on the extracted netlist (issue 7, make pex and
#   the pex-* targets; reports/*_pex.json), judged against the same limit in its own column.
#   Rows without it (regulator alone, layout checks, area) have no extracted figure.
# gating_issues: the issues resolved so far; a FAIL in one of their rows exits `make spec` with 1
# (CI red). Rows of open issues are measured and printed with PASS/FAIL but do not gate until
# their issue is resolved and added here.
gating_issues: [2, 5, 6]
rows:
  # ---------------------------------------------------------------- oscillator, TT
  - id: f_tt
    name: Oscillation frequency, nominal code, VTUNE 0.5 V
    unit: GHz
    scale: 1.0e-9
    customer: "2.22 to 2.33 GHz"
    limit: {min: 2.22, max: 2.33}
    conditions: TT, 27 C, VDD 1.0 V, code 2
    measure: tt.f
    measure_pex: tt_pex.f
    by: 2
  - id: f_model_err
    name: Frequency against the coded prediction (eqs. 2, 5, 14 with parasitics)
    unit: "%"
    scale: 100
    customer: "(design check, no customer figure)"
    limit: {min: -3.0, max: 3.0}
    conditions: TT, 27 C, VDD 1.0 V
    measure: tt.f_err_pred
    measure_pex: tt_pex.f_err_pred
    by: 2
  - id: gain_gd
    name: G_g/d' (gate-tank over drain amplitude)
    unit: ""
    customer: "(design check, no customer figure)"
    limit: {min: 1.2, max: 1.5}
    conditions: TT, 27 C, VDD 1.0 V
    measure: [tt.gain_gd, corner_slow.gain_gd, corner_fast.gain_gd]
    measure_pex: [tt_pex.gain_gd, corner_slow_pex.gain_gd, corner_fast_pex.gain_gd]
    by: 2
  - id: gain_gd_model_err
    name: G_g/d' against the coded prediction (eq. 5)
    unit: "%"
    scale: 100
    customer: "(design check, no customer figure)"
    limit: {min: -10.0, max: 10.0}
    conditions: TT, 27 C, VDD 1.0 V
    measure: tt.gain_gd_err_pred
    measure_pex: tt_pex.gain_gd_err_pred
    by: 2
  - id: phase_order
    name: Eight phases in order, OUTk lagging OUT0 by k x 45 deg (eq. 14 mode)
    unit: ""
    customer: "eight phases, 45 deg apart"
    limit: {equals: 1}
    conditions: TT, 27 C, VDD 1.0 V, noise start
    measure: [tt.right_mode, corner_slow.right_mode, corner_fast.right_mode]
    measure_pex: [tt_pex.right_mode, corner_slow_pex.right_mode, corner_fast_pex.right_mode]
    by: 2
  - id: adj_err_tt
    name: Worst adjacent-phase error, no mismatch
    unit: deg
    customer: "(design check)"
    limit: {max: 1.0}
    conditions: TT, 27 C, VDD 1.0 V
    measure: [tt.worst_adj_err_deg, corner_slow.worst_adj_err_deg, corner_fast.worst_adj_err_deg]
    measure_pex: [tt_pex.worst_adj_err_deg, corner_slow_pex.worst_adj_err_deg, corner_fast_pex.worst_adj_err_deg]
    by: 2
  - id: vdd
    name: Oscillator supply
    unit: V
    customer: "1.0 V regulated from the 1.2 V rail"
    limit: {min: 0.97, max: 1.03}
    conditions: regulator over corners, temperature and 40 MC samples
    measure: [ldo_tt.vout_min, ldo_tt.vout_max, ldo_slow.vout_min, ldo_slow.vout_max, ldo_fast.vout_min, ldo_fast.vout_max, ldo_hot.vout_min, ldo_hot.vout_max, ldo_mc.vout_min3s, ldo_mc.vout_max3s, ldo.vout_min, ldo.vout_max, ldo_mc_full.vout_min3s, ldo_mc_full.vout_max3s, ldo_ring.vdd_avg]
    by: 4
  - id: i_core
    name: Supply current per core
    unit: mA
    scale: 1000
    customer: "<= 10 mA per core at 1.0 V"
    limit: {max: 10.0}
    conditions: TT, 27 C, VDD 1.0 V (worst of the four cores)
    measure: [tt.i_core_max, corner_slow.i_core_max, corner_fast.i_core_max]
    measure_pex: [tt_pex.i_core_max, corner_slow_pex.i_core_max, corner_fast_pex.i_core_max]
    # the full corner set at the customer's 1.0 V (issue 3's characterisation), beside the row
    show: {"full set, worst at 1.0 V, mA": [corners.worst.i_core_max_by_vdd.vdd_1v0, 1000], "full set, worst at 1.1 V, mA": [corners.worst.i_core_max_by_vdd.vdd_1v1, 1000]}
    by: 2
  - id: gate_peak
    name: Cross-pair gate peak voltage (LV device stress)
    unit: V
    customer: "(reliability: LV NMOS VGS <= 1.65 V at 125 C, kit process spec sec. 2.1)"
    limit: {max: 1.65}
    conditions: TT, 27 C, VDD 1.0 V
    measure: tt.gate_max
    measure_pex: tt_pex.gate_max
    by: 2
  # added with issue 3 (part 5): the same kit rating held over every device and terminal pair
  - id: device_stress
    name: Largest |Vds|, |Vgs|, |Vgd| of every MOS over the whole transient, start-up included
    unit: V
    customer: "(reliability: LV MOS <= 1.65 V, kit process spec sec. 2.1)"
    limit: {max: 1.65}
    conditions: TT and both extremes, whole transient from the supply ramp
    # the full set (make corners) gives the settled stress only, a lower bound of the whole
    # transient's: above the rating there, the row fails
    measure: [corner_tt.stress_max, corner_slow.stress_max, corner_fast.stress_max, corners.worst.stress_settled_max]
    measure_pex: [corner_tt_pex.stress_max, corner_slow_pex.stress_max, corner_fast_pex.stress_max]
    show: {"fast, settled V": corner_fast.stress_settled_max}
    by: 3
  - id: adj_err_mc
    name: Worst adjacent-phase error over 40 mismatch samples
    unit: deg
    customer: "<= 5 deg (reference design measured 4.8 deg worst)"
    limit: {max: 5.0}
    conditions: TT, 27 C, 40 fixed-seed Monte Carlo samples
    # judged at the worse of the 40-sample run (`make mc`) and the CI set (8 of the same seeds,
    # rerun by every `make test`): both must be present and both must pass
    measure: [mc_phase.worst_adj_err_deg, mc_phase_short.worst_adj_err_deg]
    measure_pex: [mc_phase_pex.worst_adj_err_deg, mc_phase_short_pex.worst_adj_err_deg]
    show: {"40 samples": mc_phase.worst_adj_err_deg, "CI set (8)": mc_phase_short.worst_adj_err_deg}
    by: 3
  - id: startup_09
    name: Start-up to 90 % swing at 0.9 V, slow corner, 125 C
    unit: ns
    customer: "starts at 0.9 V in every Monte Carlo sample"
    limit: {max: 500}
    revised: startup_09
    conditions: ss, 125 C, VDD 0.9 V, supply ramp with noise, 40 samples
    # judged at the worse of the 40-sample run (`make mc`, reports/mc_startup.json) and the CI
    # set (8 of the same seeds, rerun by every `make test`), as adj_err_mc
    measure: [mc_startup.t_startup_max_ns, mc_startup_short.t_startup_max_ns]
    measure_pex: [mc_startup_pex.t_startup_max_ns, mc_startup_short_pex.t_startup_max_ns]
    show: {"40 samples": mc_startup.t_startup_max_ns, "CI set (8)": mc_startup_short.t_startup_max_ns}
    by: 3
  - id: pn_1mhz
    name: Phase noise at 1 MHz offset
    unit: dBc/Hz
    customer: "<= -133 dBc/Hz at 1 MHz"
    limit: {max: -133}
    conditions: TT, 27 C, eq. (26) with measured swing, Q and gm
    measure: pn.pn_1mhz_eq26
    measure_pex: pn_pex.pn_1mhz_eq26
    show: {"swing V/side": pn.inputs.V, "tank Q (AC)": pn.inputs.Q, "gm M1 S": pn.inputs.gm_m1,
           "F": pn.inputs.F, "trnoise dBc/Hz (CI form)": pn_trnoise_ci.pn_1mhz_trnoise,
           "trnoise dBc/Hz (long form)": pn_trnoise.pn_1mhz_trnoise}
    by: 3
  - id: area
    name: Area of the eight-phase LO
    unit: mm2
    customer: "<= 1.71 mm2 (reference design 1.8 x 0.95 mm)"
    limit: {max: 3.0}
    revised: area
    conditions: layout bounding box (estimate from footprints until the layout exists)
    measure: layout.area_mm2
    by: 3
  - id: tuning
    name: Tuning coverage 2.22-2.33 GHz, VTUNE 0.3-0.7 V, codes overlapping
    unit: ""
    customer: "2.22 to 2.33 GHz at every corner"
    limit: {equals: 1}
    conditions: all corners, -40/27/125 C, 0.9/1.0/1.1 V
    # the three CI corners (noisy start) and the full 135-corner set (make corners, cheap start)
    measure: [corner_tt.tuning_covered, corner_slow.tuning_covered, corner_fast.tuning_covered, corners.worst.tuning_covered]
    show: {"full set, corners covered (of 135)": corners.worst.corners_covered, "full set, low-edge margin MHz": [corners.worst.margin_low_min, 1.0e-6]}
    measure_pex: [corner_tt_pex.tuning_covered, corner_slow_pex.tuning_covered, corner_fast_pex.tuning_covered]
    by: 3
  # ---------------------------------------------------------------- regulator
  # The regulator's rows read the CI form (TT, slow, fast, hot, 8 MC samples) AND the committed
  # full run (make ldo: 45 corners x 3 rails, 40 MC samples, reports/ldo.json, ldo_mc_full.json),
  # judged at the worst of all.
  - id: ldo_vout
    name: Regulator output
    unit: V
    customer: "1.0 V +-3 %"
    limit: {min: 0.97, max: 1.03}
    conditions: corners, temperature, 40 MC samples, VIN 1.08-1.32 V
    measure: [ldo_tt.vout_min, ldo_tt.vout_max, ldo_slow.vout_min, ldo_slow.vout_max, ldo_fast.vout_min, ldo_fast.vout_max, ldo_hot.vout_min, ldo_hot.vout_max, ldo_mc.vout_min3s, ldo_mc.vout_max3s, ldo.vout_min, ldo.vout_max, ldo_mc_full.vout_min3s, ldo_mc_full.vout_max3s]
    by: 4
  - id: ldo_pm
    name: Regulator phase margin
    unit: deg
    customer: ">= 45 deg"
    limit: {min: 45}
    conditions: load 0 to 125 % of the oscillator current, corners
    measure: [ldo_tt.pm_min_deg, ldo_slow.pm_min_deg, ldo_fast.pm_min_deg, ldo_hot.pm_min_deg, ldo.pm_min_deg]
    by: 4
  - id: ldo_psrr_1m
    name: Regulator PSRR at 1 MHz
    unit: dB
    customer: "(no figure: quiet supply)"
    limit: {max: -30}
    revised: ldo_psrr
    conditions: "full load (55 mA, ideal current load), rail 1.2 V (nominal, 200 mV headroom), TT, slow, fast; at the 1.08 V rail (80 mV headroom, pass device in triode) shown beside"
    measure: [ldo_tt.psrr_1m_db, ldo_slow.psrr_1m_db, ldo_fast.psrr_1m_db, ldo.psrr_1m_db]
    show: {"tt at 1.08 V": ldo_tt.psrr_1m_db_vlo, "slow at 1.08 V": ldo_slow.psrr_1m_db_vlo, "fast at 1.08 V": ldo_fast.psrr_1m_db_vlo, "hot (ff 125 C) at 1.2 V": ldo_hot.psrr_1m_db, "full corner run (make ldo), worst at 1.2 V": ldo.psrr_1m_db}
    by: 4
  - id: ldo_psrr_40m
    name: Regulator PSRR at 40 MHz
    unit: dB
    customer: "(no figure: quiet supply)"
    limit: {max: -20}
    revised: ldo_psrr
    conditions: "full load (55 mA, ideal current load), rail 1.2 V (nominal, 200 mV headroom), TT, slow, fast; at the 1.08 V rail (80 mV headroom, pass device in triode) shown beside"
    measure: [ldo_tt.psrr_40m_db, ldo_slow.psrr_40m_db, ldo_fast.psrr_40m_db, ldo.psrr_40m_db]
    show: {"tt at 1.08 V": ldo_tt.psrr_40m_db_vlo, "slow at 1.08 V": ldo_slow.psrr_40m_db_vlo, "fast at 1.08 V": ldo_fast.psrr_40m_db_vlo, "hot (ff 125 C) at 1.2 V": ldo_hot.psrr_40m_db, "full corner run (make ldo), worst at 1.2 V": ldo.psrr_40m_db}
    by: 4
  - id: ldo_vin
    name: Regulator input range in regulation
    unit: ""
    customer: "1.2 V rail +-10 % (1.08 to 1.32 V)"
    limit: {equals: 1}
    conditions: output within its row over 1.08-1.32 V input
    measure: [ldo_tt.vin_ok, ldo_slow.vin_ok, ldo_fast.vin_ok, ldo_hot.vin_ok, ldo.vin_ok]
    by: 4
  - id: ldo_dropout
    name: Regulator dropout at full load
    unit: mV
    customer: "(follows from the input range)"
    limit: {max: 110}
    revised: ldo_dropout
    conditions: load 125 % of the oscillator current, slow corner
    measure: [ldo_tt.dropout_mv, ldo_slow.dropout_mv, ldo_fast.dropout_mv, ldo_hot.dropout_mv, ldo.dropout_mv]
    by: 4
  - id: ldo_load_reg
    name: Regulator load regulation, 0 to 125 % load
    unit: mV
    customer: "(no figure)"
    limit: {max: 10}
    revised: ldo_reg
    conditions: TT and both extremes
    measure: [ldo_tt.load_reg_mv, ldo_slow.load_reg_mv, ldo_fast.load_reg_mv, ldo_hot.load_reg_mv, ldo.load_reg_mv]
    by: 4
  - id: ldo_line_reg
    name: Regulator line regulation, 1.08 to 1.32 V
    unit: mV
    customer: "(no figure)"
    limit: {max: 10}
    revised: ldo_reg
    conditions: "TT and both extremes, full load (beside it the full corner run, where fs/-40 C is worse: docs/ldo.md)"
    measure: [ldo_tt.line_reg_mv, ldo_slow.line_reg_mv, ldo_fast.line_reg_mv, ldo_hot.line_reg_mv, ldo.line_reg_mv]
    show: {"full corner run (make ldo), worst mV": ldo.line_reg_mv}
    by: 4
  - id: ldo_iq
    name: Regulator quiescent current
    unit: mA
    customer: "(no figure)"
    limit: {max: 1.0}
    revised: ldo_iq
    conditions: TT, no load
    measure: [ldo_tt.iq_ma, ldo_slow.iq_ma, ldo_fast.iq_ma, ldo_hot.iq_ma, ldo.iq_ma]
    by: 4
  - id: ldo_startup_peak
    name: Regulator output peak during the rail ramp
    unit: V
    customer: "no overshoot beyond the LV devices' rating"
    limit: {max: 1.32}
    conditions: rail ramp 0 to 1.32 V, all corners
    measure: [ldo_tt.startup_peak_v, ldo_slow.startup_peak_v, ldo_fast.startup_peak_v, ldo_hot.startup_peak_v, ldo.startup_peak_v]
    by: 4
  - id: pushing
    name: Frequency pushing from the 1.2 V rail through the regulator
    unit: MHz/V
    customer: "(no figure)"
    limit: {max: 10}
    revised: pushing
    conditions: "TT, one ring run through the regulator: rail 1.2 V until ring and regulator have settled, then 1.32 V, then 1.08 V; each plateau's two windows must agree within 0.25 MHz"
    measure: ldo_ring.pushing_abs_mhz_per_v
    measure_pex: ldo_ring_pex.pushing_abs_mhz_per_v
    show: {"1.2->1.32 V": ldo_ring.pushing_up_mhz_per_v, "1.08->1.2 V": ldo_ring.pushing_down_mhz_per_v, "free-running, ideal VDD": ldo_ring.pushing_free_mhz_per_v}
    by: 4
  # ---------------------------------------------------------------- layout (issue 6)
  # rows added with issue 6: the acceptance of the customer's "laid out whole, clean in the
  # kit's DRC and LVS"; the limits are the checks' own pass conditions, not design choices
  - id: drc_errors
    name: DRC errors, the kit's full deck without density, whole oscillator
    unit: ""
    customer: "clean in the kit's DRC"
    limit: {max: 0}
    conditions: lo8_ring layout, run_drc.py --no_density
    measure: layout.drc.errors
    by: 6
  - id: lvs_match
    name: LVS of the whole oscillator against the schematic netlists
    unit: ""
    customer: "clean in the kit's LVS"
    limit: {equals: 1}
    conditions: lo8_ring layout, run_lvs.py, judged from the lvsdb cross-reference
    measure: layout.lvs.match
    by: 6
  - id: layout_pair_rule
    name: Cross-pair common centroid, dummies at both row ends, closed guard ring (every core)
    unit: ""
    customer: "(design rule of ours, issue 6)"
    limit: {equals: 1}
    conditions: lo8_ring layout, vuoct8/layout/rules.py
    measure: layout.pair_rule_ok
    by: 6
  - id: layout_current
    name: Supply metal and vias within the kit's DC current density
    unit: ""
    customer: "(supply and ground sized for the current, issue 6)"
    limit: {equals: 1}
    conditions: lo8_ring layout, vuoct8/layout/current.py, kit process spec current-density table
    measure: layout.current_density.ok
    by: 6
  # ---------------------------------------------------------------- PLL
  - id: cp_mismatch
    name: Charge-pump up/down mismatch, VCTRL 0.3-0.7 V
    unit: "%"
    customer: "<= 5 %"
    limit: {max: 5.0}
    conditions: 40 MC samples and corners
    measure: [pll_cp.mismatch_pct, pll_cp_short.mismatch_pct]
    measure_pex: [pll_cp_pex.mismatch_pct]
    by: 5
  - id: lock_time_behav
    name: PLL lock time from the 40 MHz reference, behavioural VCO
    unit: us
    customer: "<= 5 us"
    limit: {max: 5.0}
    conditions: Verilog-A VCO fitted to the tuning curves, N = 56..58
    measure: [pll_lock_behav.lock_time_us, pll_lock_behav_ci.lock_time_us]
    measure_pex: pll_lock_behav_pex.lock_time_us
    by: 5
  - id: lock_time
    name: PLL lock time from the 40 MHz reference, transistor oscillator
    unit: us
    customer: "<= 5 us"
    limit: {max: 5.0}
    conditions: transistor four-core oscillator at one corner
    measure: pll_lock_tr.lock_time_us
    measure_pex: pll_lock_tr_pex.lock_time_us
    by: 5
  - id: lock_pull_tr
    name: Transistor-level loop pulls the frequency toward N x fref, from above and below (short window)
    unit: ""
    customer: "(CI form of the transistor lock, issue 5)"
    limit: {equals: 1}
    conditions: TT, N = 58, plan code (above) and next code (below), 80 ns of loop
    measure: pll_lock_tr_short.pull_ok
    by: 5
  - id: ref_spur
    name: Reference spur at 40 MHz offset
    unit: dBc
    customer: "(no figure)"
    limit: {max: -50}
    revised: ref_spur
    conditions: locked, TT
    measure: [pll_lock_behav.ref_spur_dbc, pll_lock_behav_ci.ref_spur_dbc]
    measure_pex: pll_lock_behav_pex.ref_spur_dbc
    by: 5
  - id: pll_current
    name: PLL current (PFD, charge pump, divider, buffers)
    unit: mA
    customer: "(no figure)"
    limit: {max: 5.0}
    revised: pll_current
    conditions: locked, TT
    measure: pll_current.i_total_ma
    measure_pex: pll_current_pex.i_total_ma
    by: 5
