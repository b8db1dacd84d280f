# The regulator (issue 4): blocks/lo8_ldo, vuoct8/ldo.py
.PHONY: ldo ldo-short ldo-ring

ldo: setup ## the regulator: all corners and 40 Monte Carlo samples -> reports/ldo.*
	@$(PY) -m vuoct8.ldo --jobs $(NPROC)

ldo-short: setup ## the regulator at TT and its extremes, 8 MC samples, and its planted fault
	@$(PY) -m vuoct8.ldo --short --jobs $(NPROC)
	@$(PY) -m vuoct8.ldo fault

ldo-ring: setup ## the ring at TT fed by the regulator from the 1.2 V rail; frequency pushing
	@$(PY) -m vuoct8.ldo ring


