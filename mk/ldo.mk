# The regulator (issue 4): blocks/lo8_ldo, vuoct8/ldo.py
.PHONY: ldo ldo-short ldo-ci ldo-ring  ldo-options

ldo: setup ## the regulator: all corners and 40 Monte Carlo samples -> reports/ldo.*, ldo_mc_full.json
	@$(PY) -m vuoct8.ldo --jobs $(JOBS)

ldo-short: setup ## the regulator at TT, slow, fast and hot, 8 MC samples -> reports/ldo_short.*, ldo_<tt|slow|fast|hot|mc>.json
	@$(PY) -m vuoct8.ldo --short --jobs $(JOBS)

ldo-ci: ldo-short ## CI short form of the regulator (the spec rows read its reports)

ldo-ring: setup ## the ring at TT fed by the regulator from the 1.2 V rail; frequency pushing -> reports/ldo_ring.json
	@$(PY) -m vuoct8.ldo ring --jobs $(JOBS)

CI_MEASURE += ldo-ci

ldo-options: setup ## what the PSRR rows would take: decap, gate anchor, load-adaptive amplifier, (ideal) ripple feed-forward, simulated -> reports/ldo_psrr_options.{json,md}
	@$(PY) -m vuoct8.ldo_options --jobs $(JOBS)
