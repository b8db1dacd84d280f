# The PLL (issue 5): blocks/lo8_{pfd,cp,lf,div,buf,pll,vco_va}, vuoct8/pll_*.py, docs/pll.md
.PHONY: pll-div pll-div-slow pll-div-stdcell-slow pll-div-slow-margin pll-lock-behav-58 pll-design cp-mc cp-short pll-lock-behav pll-lock-tr pll-lock-tr-report pll-lock-tr-short pll-ci

pll-design: setup ## loop design as code: the ring's tuning-port C measured (JOBS jobs, ~1 min), filter from Kvco/Icp/Cvar/PM, margins, linear lock -> reports/pll_design.json
	@NPROC=$(JOBS) $(PY) -m vuoct8.pll_design

cp-mc: setup ## charge-pump up/down mismatch: 45 corners + 40 fixed-seed MC at two corners -> reports/pll_cp.json
	@$(PY) -m vuoct8.pll_cp --samples 40 --jobs $(JOBS)

cp-short: setup ## the CI form: 5 corners + 8 fixed-seed MC samples -> reports/pll_cp_short.json
	@$(PY) -m vuoct8.pll_cp --short --samples 8 --jobs $(JOBS)

pll-div: setup ## buffer + divider (own /4/5 prescaler + stdcell counter) at transistor level, N = 56/57/58 at the channel frequency -> reports/pll_div.json
	@$(PY) -m vuoct8.pll_tr div --jobs $(JOBS)

pll-div-slow: setup ## the divider at the slow corner (ss, 125 C, 1.08 V), N = 58 at 2.32 GHz -> reports/pll_div_slow.json
	@$(PY) -m vuoct8.pll_tr div --corner slow --n 58 --jobs 1

pll-lock-behav: setup ## lock from 40 MHz, N = 56/57/58, Verilog-A VCO + transistor PFD/CP/filter -> reports/pll_lock_behav.*
	@$(PY) -m vuoct8.pll_lock behav --jobs $(JOBS) --tstop 6e-6

pll-div-stdcell-slow: setup ## why lo8_div has a prescaler of our own: the stdcell-only divider it replaced (blocks/lo8_div/benches/lo8_div_stdcell_ref.spice), slow corner, N = 58 at 2.32 GHz -> reports/pll_div_stdcell_slow.json
	@$(PY) -m vuoct8.pll_tr div --corner slow --n 58 --jobs 1 --div-netlist blocks/lo8_div/benches/lo8_div_stdcell_ref.spice --report pll_div_stdcell_slow

pll-div-slow-margin: setup ## the divider at the slow corner, N = 58 clocked at 2.6 GHz (12 % above the top channel): speed margin -> reports/pll_div_slow_margin.json
	@$(PY) -m vuoct8.pll_tr div --corner slow --n 58 --jobs 1 --fin 2.6e9 --report pll_div_slow_margin

pll-lock-behav-58: setup ## N = 58 alone over 6 us, max step 0.1 ns and 0.05 ns: how robust the lock is (margin to 100 ppm, phase spread) -> reports/pll_lock_behav_58{,_fine}.json
	@$(PY) -m vuoct8.pll_lock behav --n 58 --jobs 1 --tstop 6e-6 --report pll_lock_behav_58
	@$(PY) -m vuoct8.pll_lock behav --n 58 --jobs 1 --tstop 6e-6 --tmax 0.05e-9 --report pll_lock_behav_58_fine

pll-lock-tr: setup ## transistor four-core ring + buffer + divider + PFD/CP/filter in the loop, 5.3 us, benchmarked (~1.5 h single-thread here) -> reports/pll_lock_tr.json, .png
	@$(PY) -m vuoct8.pll_lock tr

pll-lock-tr-report: setup ## the last pll-lock-tr run analysed as it stands on disk (finished, or stopped after a snapshot) -> reports/pll_lock_tr.json, .png
	@$(PY) -m vuoct8.pll_lock tr --reanalyse

pll-lock-tr-short: setup ## a short window of the transistor loop, from above and below (two jobs): frequency pulled the right way -> reports/pll_lock_tr_short.json
	@$(PY) -m vuoct8.pll_lock tr --short

pll-ci: setup
	@NPROC=$(JOBS) $(PY) -m vuoct8.pll_design
	@$(PY) -m vuoct8.pll_cp --short --samples 8 --jobs $(JOBS)
	@$(PY) -m vuoct8.pll_lock behav --n 58 --jobs $(JOBS) --tstop 3e-6 --report pll_lock_behav_ci
	@$(PY) -m vuoct8.pll_lock tr --short
# CI locks the slowest channel only (N = 58, 3 us) into its own report (pll_lock_behav_ci), so
# the full form's report (`make pll-lock-behav`: all three channels, 6 us) is never overwritten;
# the rows lock_time_behav and ref_spur are judged at the worst of the two.
# The transistor-level short window: two single-thread ngspice jobs side by side (above / below),
# 111 ns each; fails (exit 1) unless the loop pulls the ring toward 58 x 40 MHz from both sides.

CI_MEASURE += pll-ci
