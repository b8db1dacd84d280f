# lo8_ldo short (CI) characterisation

Conditions: {"corner": "tt/slow/fast/hot", "temp": "27/125/-40", "vdd": "VIN 1.08/1.2/1.32 V", "load": "0-55 mA", "ac": "loop gain at VIN 1.08, 1.2 and 1.32 V, loads 0 mA, 1 mA, 10 mA, 55 mA; PSRR at full load (55 mA, ideal current load) at the nominal rail VIN 1.2 V (judged); at 1.08 V and the worst over the three rails reported beside it", "tran": "load step (VIN 1.2 V) and start-up (0->1.32 V in 10 us and 100 ns) at tt/slow/fast", "slow": "ss, wcs, 125 C", "fast": "ff, bcs, -40 C", "hot": "ff, bcs, 125 C", "mc": "tt, 27 C, VIN 1.2 V, full load, mismatch sections, seeds 1..8"}

588 s wall.

| row | worst | limit | pass |
|---|---|---|---|
| vout_min | 0.986 V | >= 0.97 | yes |
| vout_max | 1.012 V | <= 1.03 | yes |
| pm_min_deg | 49.81 deg | >= 45.0 | yes |
| psrr_1m_db | -33.2 dB | <= -30.0 | yes |
| psrr_40m_db | -22.32 dB | <= -20.0 | yes |
| vin_ok | 1  | >= 1 | yes |
| dropout_mv | 48.36 mV | <= 110.0 | yes |
| load_reg_mv | 9.057 mV | <= 10.0 | yes |
| line_reg_mv | 6.473 mV | <= 10.0 | yes |
| iq_ma | 0.8969 mA | <= 1.0 | yes |
| startup_peak_v | 1.012 V | <= 1.32 | yes |

Monte Carlo (Vout, tt 27 C, VIN 1.2 V, 55 mA): 8 samples, mean 0.99825295 V, sigma 0.007067211551140337 V

| condition | Vout min | Vout max | load reg mV | line reg mV | dropout mV | Iq mA | PM min deg | PSRR 1M | PSRR 40M |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9948 | 1.0011 | 3.90 | 2.97 | 36.7 | 0.765 | 56.6 | -49.0 | -23.9 |
| slow | 0.9992 | 1.0104 | 7.05 | 6.47 | 48.4 | 0.698 | 63.6 | -33.2 | -22.3 |
| fast | 0.9957 | 0.9990 | 3.25 | 0.10 | 26.0 | 0.862 | 49.8 | -43.6 | -24.1 |
| hot | 0.9980 | 1.0117 | 9.06 | 4.67 | 36.5 | 0.897 | 57.9 | -47.0 | -22.8 |

Start-up and load step (tt/slow/fast):

- tt: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.001096, "final_v": 1.001093, "seconds": 19.366371393203735}, "1e-07": {"ramp_s": 1e-07, "peak_v": 0.9996415, "final_v": 0.9990511, "seconds": 40.233304500579834}}; load step {"vo_pre": 1.000116, "vo_min": 0.7370888, "vo_full": 0.9967593, "vo_max_release": 1.187458, "undershoot_mv": 263.0272, "overshoot_mv": 135.89299999999983, "seconds": 56.703285455703735}
- slow: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.010413, "final_v": 1.010409, "seconds": 18.34126901626587}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.005167, "final_v": 1.003499, "seconds": 70.71520757675171}}; load step null
- fast: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 0.9986054, "final_v": 0.9985831, "seconds": 30.347893238067627}, "1e-07": {"ramp_s": 1e-07, "peak_v": 0.9982093, "final_v": 0.9980583, "seconds": 79.82991671562195}}; load step null
- hot: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.012303, "final_v": 1.012294, "seconds": 27.361798524856567}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.011349, "final_v": 1.01114, "seconds": 86.93930625915527}}; load step null
