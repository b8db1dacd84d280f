# Phase noise from a transient with noise sources (`make pn-trnoise`)

Issue 3, part 4. The specification row `pn_1mhz` keeps eq. (26) as its measure
(`make pn`, `reports/pn.json`: the measured TT swing, the tank Q and R from an AC run of the
gates-cut core, F from eq. (27)). This check runs the transistor-level ring with noise and
reads L(1 MHz) from the phase of its outputs; it is printed beside eq. (26) and not held
against the limit.

## Method

1. **Sizing the noise (.noise).** ngspice's MOS models add no noise in a transient, so the
   noise has to be injected. `blocks/lo8_ring/benches/lo8_ring_noise_core.spice` runs `.noise`
   on one unit core at its DC operating point, with its gates cut from the tank (the same
   `lo8_core_tank` copy that `make pn` uses: C_CC and C_F end on ground, so the circuit is
   stable and linear), biased by `lo8_bias` from the nominal IREF, TT, 27 C, nominal code
   and VTUNE. The output is v(DP,DN) and the input a differential test current across the tank,
   so ngspice's input-referred noise *is* the equivalent parallel noise current of the tank,
   i_n^2 = v_n^2/|Z|^2 (A^2/Hz, one-sided). It holds the inductor and substrate loss, every
   rppd, and the channel noise of M1/M2, the tails and the varactor/bank switches at the
   operating point. It is averaged over f0 +- 5 % (it varies by < 10 % there).
   *Choice and its limit:* the density is taken at the operating point, not averaged over the
   large-signal cycle (no cyclostationary ISF weighting); the cross pair, which is off half of
   each cycle in the oscillator, is counted with its full op gm. Flicker noise is printed for the
   record (`sizing.i_n_lowfreq_a_rthz`) but not injected: a low-frequency current into the tank
   node is shorted by the inductor, so it could not show its up-conversion anyway.
2. **The transient.** `blocks/lo8_ring/benches/lo8_ring_trnoise.spice` is the ring
   (`lo8_ring` and its sub-netlists included, not copied) with one white-noise current source
   across each core (OUTk to OUTk+4), independent per core, rms sqrt(S_i/(2 dt)) at a sample
   interval dt ~ 10 ps, linear between samples (what `trnoise` makes; white to far above f0).
   The samples are drawn by numpy from a fixed seed and played by an XSPICE `filesource`
   (`%id` outputs), as the oscillator's Monte Carlo bench does: ngspice 45's `trnoise` ignores
   `setseed`, so two CI runs of the same deck gave different records (below, "CI slope").
   max step ~ 5 ps, Gear integration; both set from the TT f0 so that the time grid is not
   commensurate with the carrier (next section). The supply ramp is clean: the noise currents start the ring.
   The density rule was checked in ngspice with trnoise (1 A rms at 5 ps into 1 ohm: 1e-11
   V^2/Hz = 2 A^2 dt); the filesource interpolates the same way. A trnoise dt of 5 ps forced
   ~1 ps steps (each sample a breakpoint); the filesource's samples are not breakpoints, so dt
   is set by the grid rule below (2 max steps).
3. **Extraction** (`vuoct8/pn_trnoise.py`): rising crossings of each differential output
   (linear interpolation) -> excess phase per cycle against the best-fit constant frequency ->
   sine-multitaper PSD (linear detrend, 3 tapers) -> L(f) = S_phi/2 -> L(1 MHz) from S_phi = a/f^2
   fitted over a band of the 1/f^2 region (mean of S_phi f^2 over the band). The four outputs'
   spectra are averaged (they are locked, so nearly equal close in).
   `tests/test_pn_trnoise.py` checks this on synthetic tones with a known random-walk phase
   (white FM) at -110/-125/-135 dBc/Hz: the long form reads 0.5 dB low on average (detrend and
   window) with 1.2 dB rms per record; the CI form within +-2 dB rms.

## Forms and cost

| target | runs | record each | PSD | fit band |
|---|---|---|---|---|
| `make pn-trnoise` | 3 seeds side by side, 1 thread each | 1.2 us after 0.4 us start-up | 3 sine tapers (bins every 0.83 MHz) | 1.5-12 MHz |
| `make pn-trnoise-ci` | 2 seeds side by side, 1 thread each | 0.2 us after 0.4 us, cubic removed from the phase | 3 sine tapers (bins every 5 MHz) | 10-120 MHz |

Both extrapolate the fitted 1/f^2 line to 1 MHz; this is valid while the offset is inside the
cores' coupling bandwidth, where eq. (23) puts all four phases together (w0/(2Q) ~ 80 MHz),
and above the flicker corner, which these sources do not model. The first Welch bin reads
about 1 dB low after the linear detrend and the Hann window, so the long form's band starts at
the second bin. On synthetic tones (tests/test_pn_trnoise.py, 40 records each) the long
band reads -0.1 dB off with 1.6 dB rms per record and output; the CI form -0.1 dB, 2.0 dB rms.

## CI slope (16 Dec, second session of the day)

A clean-clone CI run failed `test_ci_report_beside_eq26`: the CI form's slope read
+8.6 dB/dec (window -40..-12) where the previous runs had read -21 and -28. Nothing in the
design had changed: the estimator was too noisy for the check. One 0.2 us record, one
window, 8 bins over 10-50 MHz, each bin a chi-square of 2 degrees of freedom: on synthetic
white FM at -133 dBc/Hz its slope has a 12 dB/dec standard deviation (the four outputs do
not help, their close-in phase is common), so the check failed about one run in four; and
trnoise's unseedable generator made every run a new draw. Fixed by
(a) seeded noise (filesource, above): a run repeats; (b) two seeds side by side (same wall
time on two cores), three sine tapers each, and the band widened to 10-120 MHz: the settled
records stay on 1/f^2 up to ~250 MHz (the grid beat), measured on the failing design's CI
records. On synthetic white FM the CI form's slope is now -19.3 +- 2.7 dB/dec and its level
-132.8 +- 0.7 dB for -133 true (100 records; `tests/test_pn_trnoise.py` holds 30 of them to
sd < 4 dB/dec). The dt grid went from 4 to 2 max steps to keep its beat above twice the band.

## The time grid and the start-up window (soft-start regression, issue 3 part 4)

After the soft start of the tail bias the CI form read -119.7 dBc/Hz (13.5 dB above eq. (26)).
Two causes, both of the bench, neither of the design (measured on one seed, TT, from
diagnostic transients of the same deck):

1. **The time grid beat with the carrier.** The ring now runs at 2.2729 GHz, and the fixed
   5 ps max step is 87.99 steps per cycle (the 20 ps trnoise breakpoints 21.998): the
   integration error then repeats at the beat, 14.2 MHz (and 3.6 MHz) with harmonics -- a
   deterministic phase modulation that the extraction reads as phase noise. The spectrum of a
   settled record (0.4-0.9 us) showed that comb at 14/28/42/56/70 MHz, 15-20 dB above
   eq. (26); the 0.4-0.6 us window read -121.3 dBc/Hz (flat, -1 dB/dec), and **with the
   injected noise scaled by 0.01 it still read -120.8**: numerical, not noise. (Before the
   soft start f0 was 2.2653 GHz, 87.7 steps per cycle: the beat sat near 0.3 f0, outside
   the bands.) A cubic instead of a linear crossing interpolation changed nothing (< 0.1 dB):
   the error is in the simulated waveform, not in the extraction. Fix: the grid follows the
   TT f0 of reports/tt.json (`time_grid`): 88.5 max steps per cycle (beat at f0/2) and
   dt = 4 max steps (f0 dt = 1/22.125, beat at 284 MHz), both outside the fit bands for a
   ring frequency within +-0.2 % of tt.json's (`tests/test_pn_trnoise.py` checks it, and that
   the old grid would fail). Same window 0.4-0.6 us on that grid: -135.5 dBc/Hz.
2. **The record overlapped the soft-start settling.** The ring starts at ~0.1 us and its
   frequency settles later than before: 2.27264 GHz at 0.2 us, 2.27288 at 0.35 us, then
   within 5 ppm (amplitude 2.228 -> 2.236 V pp over 0.2-0.35 us). On the new grid the
   0.2-0.4 us window read -121.6 dBc/Hz with a -50 dB/dec slope (the drift, beyond what the
   cubic removes). Both forms' records now start at 0.4 us (CI 0.4-0.6 us, long 0.4-1.6 us):
   a record of the steady state. This costs the CI form 0.2 us more transient (see
   `tran.sim_seconds`).

A real design cause was considered and is not needed to explain the numbers: the transient's
only noise is the tank-injected trnoise (the .noise density at f0 +- 5 %), so the low-frequency
thermal noise of R_T (20.8 kohm on the tail gate, 4kTR ~ 19 nV/rtHz) is *not* in it and could
not have moved it. Its AM-PM contribution at 1 MHz (needs the ring's df/dVBT and a .noise of
VBT at 1 MHz) is not measured here: open.

## Settling and the cubic detrend (before the soft start)

The ring's frequency still drifts by about 100 ppm during the first few hundred ns (the bias
settling after the supply ramp): a linear-frequency detrend then reads the drift as close-in
noise (a first CI window at 0.12-0.3 us read 20 dB high with a -50 dB/dec slope). The CI form
removes a cubic from the phase (tested: a 100 ppm exponential drift reads below -145 dBc/Hz
with it, above -120 without); even so, 0.2-0.4 us windows of the long runs read about 3 dB
above their 0.6-1.3 us windows (-132 against -135.5 dBc/Hz, band 10-50 MHz): the CI figure is
an indication with a wider tolerance (a few dB high), the long form is the figure.
The ring's four outputs are locked and so nearly equal close in: averaging them does not
reduce that spread, the seeds do (long form ~1 dB rms).

The run checks that the amplitude has settled over the record (`tran.amp_settle`, < 2 %)
and that the ring oscillates; it fails otherwise.

Cost: the ring transient with these sources takes about 0.5 s of wall time per ns on one
free core and 1.2 s/ns on this shared machine; OpenMP threads gain little and lose under load.
A 5 ps noise interval forces ~1 ps steps (0.5 us took 9 min on 2 cores), hence 20 ps. The
8 us record the brief suggests would take over an hour, so the long form uses three
independent 1.2 us records. Measured times: `tran.sim_seconds` in the reports.
`python -m vuoct8.pn_trnoise --reuse [--short]` re-analyses the transients left in
build/pn_trnoise without simulating; `--noise-scale K` multiplies the injected power (L must
move by 10 log10 K: a check that the result is the injected noise, not numerical jitter).

## Reading the result

`reports/pn_trnoise.json`: `pn_1mhz_trnoise` beside `pn_1mhz_eq26` and `delta_db`;
`sizing.f_eff_vs_tank` is the injected density against the tank's own 4kT/R_d
(R_d = 2 R_side from `make pn`), to compare with eq. (27)'s F (`sizing.f_eq27`): their ratio
accounts for the part of the difference that comes from the noise model, the rest from the
large-signal behaviour that eq. (26) abstracts. `reports/pn_trnoise.png` plots L(f) with the
fit and the eq. (26) line.

## Results (TT, 27 C, nominal code, VTUNE 0.5 V; soft-start design; seeded noise, 16 Dec)

- .noise: S_i = 2.21e-22 A^2/Hz differential at the tank, |Z| = 243 ohm: 3.3 uA rms per
  source at 9.95 ps samples (`reports/pn_trnoise*.json`, `sizing`).
- Long form (`reports/pn_trnoise.json`, `.png`): L(1 MHz) = -136.3 dBc/Hz, slope -18.4 dB/dec
  over 1.5-12 MHz (outputs -138.0 .. -135.1), beside eq. (26) -133.1 dBc/Hz (V 0.560 V, Q 13.08,
  gm 32.2 mS); three 1.6 us runs side by side, 2084 s on a loaded machine. The same records
  with one taper read -137.0 at -13.9 dB/dec (the reason for three).
- CI form (`reports/pn_trnoise_ci.json`): -134.7 dBc/Hz, slope -17.3 dB/dec over 10-120 MHz.
- Noise-scale check (`reports/pn_trnoise_ci_x10.json`): the CI form with 10x the noise power
  reads -124.0 dBc/Hz, 10.7 dB above: the result is the injected noise, not numerical jitter.
- So the transistor-level ring with its op-point noise sits 1.6-3.2 dB below eq. (26) with the
  measured inputs; eq. (26) itself is at the limit (-133.1 against -133). The comparison is
  beside the row, not against its limit.
