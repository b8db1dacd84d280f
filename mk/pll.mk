# The PLL (issue 5): blocks/lo8_{pfd,cp,lf,div,buf,pll,vco_va}, vuoct8/pll_*.py, docs/pll.md
.PHONY: pll-div pll-design cp-mc cp-short pll-lock-behav pll-lock-tr pll-lock-tr-short pll-ci faults-pll

pll-design: setup ## loop design as code: filter from Kvco/Icp/fc/PM, margins, linear lock -> reports/pll_design.json
	@$(PY) -m vuoct8.pll_design

cp-mc: setup ## charge-pump up/down mismatch: 45 corners + 40 fixed-seed MC at two corners -> reports/pll_cp.json
	@$(PY) -m vuoct8.pll_cp --samples 40 --jobs $(NPROC)

cp-short: setup ## the CI form: 5 corners + 8 fixed-seed MC samples -> reports/pll_cp_short.json
	@$(PY) -m vuoct8.pll_cp --short --samples 8 --jobs $(NPROC)

pll-div: setup ## buffer + stdcell divider at transistor level, N = 56/57/58 at the channel frequency -> reports/pll_div.json
	@$(PY) -m vuoct8.pll_tr div --jobs $(NPROC)

pll-lock-behav: setup ## lock from 40 MHz, N = 56/57/58, Verilog-A VCO + transistor PFD/CP/filter -> reports/pll_lock_behav.*
	@$(PY) -m vuoct8.pll_lock behav --jobs $(NPROC) --tstop 6e-6

pll-lock-tr: setup ## transistor four-core ring + buffer + stdcell divider in the loop, benchmarked -> reports/pll_lock_tr.json
	@$(PY) -m vuoct8.pll_lock tr --threads $(THREADS)

pll-lock-tr-short: setup ## a short window of the transistor loop: frequency pulled the right way -> reports/pll_lock_tr_short.json
	@$(PY) -m vuoct8.pll_lock tr --short --threads $(THREADS)

pll-ci: setup
	@$(PY) -m vuoct8.pll_design
	@$(PY) -m vuoct8.pll_cp --short --samples 8 --jobs $(NPROC)
	@$(PY) -m vuoct8.pll_lock behav --n 58 --jobs $(NPROC) --tstop 3e-6
# CI locks the slowest channel only (N = 58, 2.3 us of 3 us); `make pll-lock-behav` runs all three
# the transistor-level short window (pll-lock-tr-short) is NOT in pll-ci: 100 ns of loop did not
# finish in 26 min on 2 shared cores (docs/pll.md); it stays a target of its own

faults-pll: setup ## planted fault: a charge-pump PMOS mis-sized must fail cp_mismatch
	@$(PY) -m vuoct8.pll_cp fault --samples 8 --jobs $(NPROC)

CI_MEASURE += pll-ci
FAULTS_EXTRA += faults-pll
