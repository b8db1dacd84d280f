# Hand-over (issue 7): extraction (vuoct8/pex.py), LEF (vuoct8/lef.py), the Verilog-A model of
# the LO (vuoct8/lo_model.py, blocks/lo8_lo_va) and the datasheet (vuoct8/datasheet.py).
.PHONY: handover-ci wiring-report lef-check lo-model-check wiring wiring-check pex pex-rc pex-rc-margin pex-rc-tt pex-kpex pex-tt pex-tt-free pex-coil-attribution pex-corners pex-mc pex-mc40 pex-pn pex-pll lef lo-model datasheet

# ngspice jobs of the extracted characterisation: the cores, at most 4 (a long run on a shared machine)
PEX_JOBS := $(shell n=$(JOBS); [ $$n -gt 4 ] && n=4; echo $$n)

pex: setup ## Magic extraction of the ring layout (coils as our pi model, coupled by K lines from their drawn geometry) -> build/pex/lo8_ring_pex.spice (+ _free), reports/pex.json, coil_coupling.json/.png
	@test -f build/layout/lo8_ring.gds -a -f build/layout/lo8_ring_nets.json || $(PY) -m vuoct8.layout.flow layout
	@$(PY) -m vuoct8.pex

pex-rc: setup ## wiring resistance (Magic extresist) reduced to the tank series R and its Q cost -> reports/pex_rc.json
	@test -f build/pex/lo8_ring_pex.gds || $(MAKE) --no-print-directory pex
	@$(PY) -m vuoct8.pex_rc

pex-rc-margin: setup ## does the extracted ring start at TT with the lumped lead R x 0.1/0.5/1 (300 ns each) -> reports/pex_rc.json
	@test -f build/pex/lo8_ring_pex.gds || $(MAKE) --no-print-directory pex
	@$(PY) -m vuoct8.pex_rc --margin --jobs 3

pex-rc-tt: pex-rc ## TT transient of the extracted ring with each tank coil behind its lumped lead R -> reports/tt_pexr.json
	@$(PY) -m vuoct8.pex_rc --reuse --write-netlist
	@VUOCT8_PEX_NETLIST=build/pex/lo8_ring_pex_r.spice $(PY) -m vuoct8.tt --netlist extracted

pex-tt: setup ## TT transient of the extracted ring (260 ns: the 180 ns short form ends before the soft-started extracted ring oscillates) -> reports/tt_pex.json
	@$(PY) -m vuoct8.tt --netlist extracted

pex-tt-free: setup ## TT transient of the extracted ring with the coils coupled as in free space (the bracket's other end) -> reports/tt_pex_free.json
	@test -f build/pex/lo8_ring_pex_free.spice || $(MAKE) --no-print-directory pex
	@VUOCT8_PEX_NETLIST=build/pex/lo8_ring_pex_free.spice $(PY) -m vuoct8.tt --netlist extracted

pex-coil-attribution: setup ## the extracted TT with subsets of the coils' K lines (none, all, within cores, between cores, each ring link), JOBS jobs -> reports/coil_attribution.json
	@test -f build/pex/lo8_ring_pex.spice || $(MAKE) --no-print-directory pex
	@$(PY) -m vuoct8.coil_coupling attribute --jobs $(JOBS)

pex-corners: setup ## TT and both extremes with tuning on the extracted ring -> reports/corner_*_pex.json, tt_pex.json
	@$(PY) -m vuoct8.charz corners --short --tt-json --netlist extracted --jobs $(PEX_JOBS)

pex-mc: setup ## 8 fixed-seed MC samples (phase error, start-up) on the extracted ring -> reports/mc_*_pex.json
	@$(PY) -m vuoct8.charz mc --samples 8 --netlist extracted --jobs $(PEX_JOBS)

pex-mc40: setup ## 40 fixed-seed MC samples (phase error, start-up) on the extracted ring, JOBS jobs (~35 min on 6) -> reports/mc_phase_pex.json, mc_startup_pex.json
	@$(PY) -m vuoct8.charz mc --samples 40 --netlist extracted --jobs $(JOBS)

pex-pn: setup ## eq. (26) phase noise from the extracted TT swing -> reports/pn_pex.json
	@$(PY) -m vuoct8.charz pn --netlist extracted

lef: setup ## LEF abstract of lo8_ring by Magic (lef write -hide) -> blocks/lo8_ring/layout/lo8_ring.lef
	@test -f build/layout/lo8_ring.gds || $(PY) -m vuoct8.layout.flow layout
	@$(PY) -m vuoct8.lef

lo-model: setup ## fit the Verilog-A LO model to the characterisation JSON -> blocks/lo8_lo_va/, reports/lo_model.json
	@$(PY) -m vuoct8.lo_model fit

datasheet: setup ## generate docs/lo8_datasheet.md (+ plots in docs/datasheet/) from the JSON results
	@$(PY) -m vuoct8.datasheet

pex-pll: setup ## behavioural PLL lock (N = 56/57/58) with the VCO fitted to the extracted ring -> reports/pll_lock_behav_pex.*
	@$(PY) -m vuoct8.pll_lock behav --netlist extracted --jobs $(PEX_JOBS) --tstop 6e-6

pex-kpex: setup ## cross-check: klayout-pex 2.5D (own Python 3.12 venv in build/) on the same GDS, C per net beside Magic's -> reports/pex_kpex.json
	@$(PY) -m vuoct8.pex_kpex

wiring: setup ## the layout's wiring C per kind of node (from reports/pex_balance.json) -> blocks/lo8_core/spec/lo8_core_wiring.json (then make size)
	@$(PY) -m vuoct8.wiring write

wiring-check: setup ## exit 1 if the sizing's wiring estimate differs from the last extraction (reports/pex_balance.json) by > 5 %
	@$(PY) -m vuoct8.wiring check

wiring-report: setup ## the sizing's wiring estimate against the last extraction -> reports/wiring_check.json (row wiring_estimate)
	@$(PY) -m vuoct8.wiring report

lef-check: setup ## read the committed LEF back into OpenROAD after the kit's tech LEF -> reports/lef.json (row lef_read_back)
	@$(PY) -m vuoct8.lef check

lo-model-check: setup ## compile the committed Verilog-A LO model (OpenVAF) and check it in ngspice -> reports/lo_model.json (row va_model)
	@$(PY) -m vuoct8.lo_model check

# CI: the hand-over checks, after the layout and the measurements; the datasheet last
handover-ci: lef-check lo-model-check wiring-report
	@$(MAKE) --no-print-directory datasheet

CI_AFTER += handover-ci
