# Phase noise from a transient with noise sources (issue 3, part 4): vuoct8/pn_trnoise.py,
# blocks/lo8_ring/benches/lo8_ring_noise_core.spice + lo8_ring_trnoise.spice, docs/pn_trnoise.md
.PHONY: pn-trnoise pn-trnoise-ci

# ngspice threads for the one long noisy transient: all cores up to 3
PN_THREADS := $(shell n=$(NPROC); [ $$n -gt 3 ] && n=3; echo $$n)

pn-trnoise: pn ## ring transient with trnoise sized by .noise: L(1 MHz) beside eq. (26) -> reports/pn_trnoise.*
	@$(PY) -m vuoct8.pn_trnoise --threads $(PN_THREADS)

pn-trnoise-ci: pn ## CI form of pn-trnoise (0.25 us record, wider tolerance) -> reports/pn_trnoise_ci.*
	@$(PY) -m vuoct8.pn_trnoise --short --threads $(PN_THREADS)

CI_MEASURE += pn-trnoise-ci
