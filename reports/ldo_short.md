# lo8_ldo short (CI) characterisation

Conditions: {"corner": "tt/slow/fast/hot", "temp": "27/125/-40", "vdd": "VIN 1.08/1.2/1.32 V", "load": "0-55 mA", "ac": "loop gain at VIN 1.08, 1.2 and 1.32 V, loads 0 mA, 1 mA, 10 mA, 55 mA; PSRR at full load (55 mA, ideal current load) at the nominal rail VIN 1.2 V (judged); at 1.08 V and the worst over the three rails reported beside it", "tran": "load step (VIN 1.2 V) and start-up (0->1.32 V in 10 us and 100 ns) at tt/slow/fast", "slow": "ss, wcs, 125 C", "fast": "ff, bcs, -40 C", "hot": "ff, bcs, 125 C", "mc": "tt, 27 C, VIN 1.2 V, full load, mismatch sections, seeds 1..8"}

150 s wall.

| row | worst | limit | pass |
|---|---|---|---|
| vout_min | 0.986 V | >= 0.97 | yes |
| vout_max | 1.012 V | <= 1.03 | yes |
| pm_min_deg | 55.78 deg | >= 45.0 | yes |
| psrr_1m_db | -19.12 dB | <= -30.0 | NO |
| psrr_40m_db | -0.3337 dB | <= -20.0 | NO |
| vin_ok | 1  | >= 1 | yes |
| dropout_mv | 48.36 mV | <= 110.0 | yes |
| load_reg_mv | 9.054 mV | <= 10.0 | yes |
| line_reg_mv | 6.473 mV | <= 10.0 | yes |
| iq_ma | 0.8307 mA | <= 1.0 | yes |
| startup_peak_v | 1.012 V | <= 1.32 | yes |

Monte Carlo (Vout, tt 27 C, VIN 1.2 V, 55 mA): 8 samples, mean 0.998252675 V, sigma 0.0070669337719005895 V

| condition | Vout min | Vout max | load reg mV | line reg mV | dropout mV | Iq mA | PM min deg | PSRR 1M | PSRR 40M |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9948 | 1.0011 | 3.90 | 2.97 | 36.7 | 0.729 | 62.7 | -24.8 | -1.6 |
| slow | 0.9992 | 1.0104 | 7.05 | 6.47 | 48.4 | 0.640 | 69.2 | -19.1 | -0.3 |
| fast | 0.9957 | 0.9990 | 3.25 | 0.10 | 26.0 | 0.831 | 55.8 | -28.4 | -3.3 |
| hot | 0.9980 | 1.0117 | 9.05 | 4.66 | 36.5 | 0.787 | 64.0 | -21.8 | -0.9 |

Start-up and load step (tt/slow/fast):

- tt: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.001065, "final_v": 1.001065, "seconds": 14.002313137054443}, "1e-07": {"ramp_s": 1e-07, "peak_v": 0.9996695, "final_v": 0.9990954, "seconds": 26.93118643760681}}; load step {"vo_pre": 1.000116, "vo_min": 0.5965081, "vo_full": 0.9967478, "vo_max_release": 1.198406, "undershoot_mv": 403.60790000000003, "overshoot_mv": 193.0400000000001, "seconds": 16.798843145370483}
- slow: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.010382, "final_v": 1.01038, "seconds": 14.72899580001831}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.005353, "final_v": 1.00375, "seconds": 26.262569427490234}}; load step null
- fast: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 0.9984754, "final_v": 0.9984754, "seconds": 12.908060550689697}, "1e-07": {"ramp_s": 1e-07, "peak_v": 0.9982044, "final_v": 0.9980568, "seconds": 25.632189750671387}}; load step null
- hot: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.011704, "final_v": 1.011704, "seconds": 13.573076248168945}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.011328, "final_v": 1.011133, "seconds": 25.7422297000885}}; load step null
