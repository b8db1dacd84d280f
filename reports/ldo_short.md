# lo8_ldo short (CI) characterisation

Conditions: {"corner": "tt/slow/fast/hot", "temp": "27/125/-40", "vdd": "VIN 1.08/1.2/1.32 V", "load": "0-50 mA", "ac": "loop gain at VIN 1.08, 1.2 and 1.32 V, loads 0 mA, 1 mA, 10 mA, 50 mA; PSRR at full load (50 mA, ideal current load) at the nominal rail VIN 1.2 V (judged); at 1.08 V and the worst over the three rails reported beside it", "tran": "load step (VIN 1.2 V) and start-up (0->1.32 V in 10 us and 100 ns) at tt/slow/fast", "slow": "ss, wcs, 125 C", "fast": "ff, bcs, -40 C", "hot": "ff, bcs, 125 C", "mc": "tt, 27 C, VIN 1.2 V, full load, mismatch sections, seeds 1..8"}

204 s wall.

| row | worst | limit | pass |
|---|---|---|---|
| vout_min | 0.9862 V | >= 0.97 | yes |
| vout_max | 1.012 V | <= 1.03 | yes |
| pm_min_deg | 55.78 deg | >= 45.0 | yes |
| psrr_1m_db | -19.73 dB | <= -30.0 | NO |
| psrr_40m_db | -0.3546 dB | <= -20.0 | NO |
| vin_ok | 1  | >= 1 | yes |
| dropout_mv | 44.12 mV | <= 110.0 | yes |
| load_reg_mv | 8.908 mV | <= 10.0 | yes |
| line_reg_mv | 5.823 mV | <= 10.0 | yes |
| iq_ma | 0.8307 mA | <= 1.0 | yes |
| startup_peak_v | 1.012 V | <= 1.32 | yes |

Monte Carlo (Vout, tt 27 C, VIN 1.2 V, 50 mA): 8 samples, mean 0.9983600875 V, sigma 0.007068404581240884 V

| condition | Vout min | Vout max | load reg mV | line reg mV | dropout mV | Iq mA | PM min deg | PSRR 1M | PSRR 40M |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9949 | 1.0011 | 3.73 | 2.90 | 33.4 | 0.729 | 62.7 | -25.3 | -1.7 |
| slow | 1.0000 | 1.0104 | 6.28 | 5.82 | 44.1 | 0.640 | 69.2 | -19.7 | -0.4 |
| fast | 0.9958 | 0.9990 | 3.11 | 0.13 | 23.7 | 0.831 | 55.8 | -28.8 | -3.4 |
| hot | 0.9983 | 1.0117 | 8.91 | 4.51 | 33.3 | 0.787 | 64.0 | -22.4 | -1.0 |

Start-up and load step (tt/slow/fast):

- tt: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.001065, "final_v": 1.001065, "seconds": 13.167169332504272}, "1e-07": {"ramp_s": 1e-07, "peak_v": 0.9996695, "final_v": 0.9990954, "seconds": 24.725410223007202}}; load step {"vo_pre": 1.000116, "vo_min": 0.6153374, "vo_full": 0.9968553, "vo_max_release": 1.198229, "undershoot_mv": 384.7786, "overshoot_mv": 193.0099999999999, "seconds": 16.77310585975647}
- slow: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.010382, "final_v": 1.01038, "seconds": 13.11575174331665}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.005353, "final_v": 1.00375, "seconds": 22.17195439338684}}; load step null
- fast: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 0.9984754, "final_v": 0.9984754, "seconds": 10.851669788360596}, "1e-07": {"ramp_s": 1e-07, "peak_v": 0.9982044, "final_v": 0.9980568, "seconds": 18.23647451400757}}; load step null
- hot: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.011704, "final_v": 1.011704, "seconds": 10.533235311508179}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.011328, "final_v": 1.011133, "seconds": 20.097265481948853}}; load step null
