# Phase noise from a transient with noise sources (issue 3, part 4): vuoct8/pn_trnoise.py,
# blocks/lo8_ring/benches/lo8_ring_noise_core.spice + lo8_ring_trnoise.spice, docs/pn_trnoise.md
.PHONY: pn-trnoise pn-trnoise-ci

# the CI form's two seeds run side by side, one thread each, on up to two cores; the long
# form's three seeds on up to three
PN_JOBS_CI := $(shell n=$(NPROC); [ $$n -gt 2 ] && n=2; echo $$n)
PN_JOBS := $(shell n=$(NPROC); [ $$n -gt 3 ] && n=3; echo $$n)

pn-trnoise: pn ## ring transient with tank noise sources sized by .noise: L(1 MHz) beside eq. (26) -> reports/pn_trnoise.*
	@$(PY) -m vuoct8.pn_trnoise --threads 1 --jobs $(PN_JOBS)

pn-trnoise-ci: pn ## CI form of pn-trnoise (0.2 us record, wider tolerance) -> reports/pn_trnoise_ci.*
	@$(PY) -m vuoct8.pn_trnoise --short --threads 1 --jobs $(PN_JOBS_CI)

CI_MEASURE += pn-trnoise-ci
