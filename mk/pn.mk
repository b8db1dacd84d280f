# Phase noise from a transient with noise sources (issue 3, part 4): vuoct8/pn_trnoise.py,
# blocks/lo8_ring/benches/lo8_ring_noise_core.spice + lo8_ring_trnoise.spice, docs/pn_trnoise.md
.PHONY: pn-trnoise pn-trnoise-ci

# ngspice threads of the CI form's single run: the cores up to 2 (the long form runs three
# single-thread seeds side by side)
PN_THREADS := $(shell n=$(NPROC); [ $$n -gt 2 ] && n=2; echo $$n)

pn-trnoise: pn ## ring transient with trnoise sized by .noise: L(1 MHz) beside eq. (26) -> reports/pn_trnoise.*
	@$(PY) -m vuoct8.pn_trnoise --threads 1

pn-trnoise-ci: pn ## CI form of pn-trnoise (0.2 us record, wider tolerance) -> reports/pn_trnoise_ci.*
	@$(PY) -m vuoct8.pn_trnoise --short --threads $(PN_THREADS)

CI_MEASURE += pn-trnoise-ci
