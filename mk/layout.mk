# The layout (issue 6): vuoct8/layout (our laygo2 technology, templates, router, rule, flow)
.PHONY: layout drc lvs layout-rule layout-ci layout-core layout-cp layout-current layout-trim pex-balance floorplan lvs-tolerance

layout: setup ## build lo8_ring's GDS + LVS netlist (build/layout/), pair rule, reports/layout.{json,png}
	@$(PY) -m vuoct8.layout.flow layout

drc: setup ## the kit's full DRC deck (no density) on the layout (built if stale); exit 1 on errors
	@$(PY) -m vuoct8.layout.flow drc

lvs: setup ## the kit's LVS of the layout against the CDL generated from the netlists; exit 1 unless match
	@$(PY) -m vuoct8.layout.flow lvs

layout-rule: setup ## our pair rule: common centroid, dummies, closed guard ring of each core's pair
	@$(PY) -m vuoct8.layout.flow rule

layout-core: setup ## one unit core alone: build, LVS, DRC -> reports/layout_lo8_core.json
	@$(PY) -m vuoct8.layout.flow ci --top lo8_core

layout-cp: setup ## the charge pump lo8_cp alone: build, LVS, DRC -> reports/layout_lo8_cp.json
	@$(PY) -m vuoct8.layout.flow ci --top lo8_cp

layout-current: setup ## our current-density check of the VDD/VSS metal (kit J_max) on lo8_ring
	@$(PY) -m vuoct8.layout.flow current

layout-ci: setup ## CI: build the layout, pair rule, current density, LVS and DRC
	@$(PY) -m vuoct8.layout.flow ci

CI_MEASURE += layout-ci

layout-trim: setup ## equal tank-node load: build + extract + dummy-wire table, iterated (phantom routes, halo, reserved isolated stubs, effective load) -> blocks/lo8_ring/layout/tank_trim.json
	@$(PY) -m vuoct8.layout.trim --reserved --phantom --halo --metric eff --damp 0.9

pex-balance: setup ## wiring C per tank node of the extracted ring and its core-to-core / P-N spread -> reports/pex_balance.json
	@test -f build/pex/lo8_ring_pex.spice || $(MAKE) --no-print-directory pex
	@$(PY) -m vuoct8.layout.balance

floorplan: setup ## the floorplan study: each candidate's coil K matrix, area and TT ring transient with K, the ring's own floor -> reports/floorplan.json, .md (needs build/layout/lo8_ring.gds for today's block area)
	@test -f build/layout/lo8_ring.gds || $(MAKE) --no-print-directory layout
	@$(PY) -m vuoct8.floorplan study --jobs $(JOBS)
	@$(PY) -m vuoct8.floorplan md

lvs-tolerance: setup ## LVS size tolerance (issue 37): one device parameter moved per run in a copy of the CDL or of a netlist, LVS of the built ring and charge pump -> reports/lvs_tolerance.json
	@test -f build/layout/lo8_ring.gds || $(PY) -m vuoct8.layout.flow layout
	@test -f build/layout/lo8_cp.gds || $(PY) -m vuoct8.layout.flow layout --top lo8_cp
	@$(PY) -m vuoct8.layout.lvs_tolerance --jobs 2
