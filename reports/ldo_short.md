# lo8_ldo short (CI) characterisation

Conditions: {"corner": "tt/slow/fast/hot", "temp": "27/125/-40", "vdd": "VIN 1.08/1.2/1.32 V", "load": "0-55 mA", "ac": "loop gain at VIN 1.08, 1.2 and 1.32 V, loads 0 mA, 1 mA, 10 mA, 55 mA; PSRR at full load (55 mA, ideal current load) at the nominal rail VIN 1.2 V (judged); at 1.08 V and the worst over the three rails reported beside it", "tran": "load step (VIN 1.2 V) and start-up (0->1.32 V in 10 us and 100 ns) at tt/slow/fast", "slow": "ss, wcs, 125 C", "fast": "ff, bcs, -40 C", "hot": "ff, bcs, 125 C", "mc": "tt, 27 C, VIN 1.2 V, full load, mismatch sections, seeds 1..8"}

160 s wall.

| row | worst | limit | pass |
|---|---|---|---|
| vout_min | 0.986 V | >= 0.97 | yes |
| vout_max | 1.012 V | <= 1.03 | yes |
| pm_min_deg | 50.85 deg | >= 45.0 | yes |
| psrr_1m_db | -28.35 dB | <= -30.0 | NO |
| psrr_40m_db | -20.57 dB | <= -20.0 | yes |
| vin_ok | 1  | >= 1 | yes |
| dropout_mv | 48.36 mV | <= 110.0 | yes |
| load_reg_mv | 9.049 mV | <= 10.0 | yes |
| line_reg_mv | 6.473 mV | <= 10.0 | yes |
| iq_ma | 0.854 mA | <= 1.0 | yes |
| startup_peak_v | 1.012 V | <= 1.32 | yes |

Monte Carlo (Vout, tt 27 C, VIN 1.2 V, 55 mA): 8 samples, mean 0.998252675 V, sigma 0.0070669337719005895 V

| condition | Vout min | Vout max | load reg mV | line reg mV | dropout mV | Iq mA | PM min deg | PSRR 1M | PSRR 40M |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9948 | 1.0011 | 3.90 | 2.97 | 36.7 | 0.748 | 57.6 | -54.9 | -23.4 |
| slow | 0.9992 | 1.0104 | 7.05 | 6.47 | 48.4 | 0.657 | 64.9 | -31.9 | -22.1 |
| fast | 0.9957 | 0.9990 | 3.25 | 0.10 | 26.0 | 0.854 | 50.8 | -43.2 | -26.1 |
| hot | 0.9980 | 1.0117 | 9.05 | 4.67 | 36.5 | 0.812 | 64.1 | -28.3 | -20.6 |

Start-up and load step (tt/slow/fast):

- tt: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.001108, "final_v": 1.001104, "seconds": 13.37487530708313}, "1e-07": {"ramp_s": 1e-07, "peak_v": 0.9996548, "final_v": 0.9990691, "seconds": 23.35927152633667}}; load step {"vo_pre": 1.000116, "vo_min": 0.7589828, "vo_full": 0.9967534, "vo_max_release": 1.183606, "undershoot_mv": 241.13320000000004, "overshoot_mv": 133.073, "seconds": 18.397695064544678}
- slow: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.010439, "final_v": 1.010433, "seconds": 11.143106460571289}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.005232, "final_v": 1.003583, "seconds": 22.349923610687256}}; load step null
- fast: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 0.9985885, "final_v": 0.9985697, "seconds": 10.039453029632568}, "1e-07": {"ramp_s": 1e-07, "peak_v": 0.9982116, "final_v": 0.9980613, "seconds": 23.208057403564453}}; load step null
- hot: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.012269, "final_v": 1.011998, "seconds": 10.255129098892212}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.011373, "final_v": 1.011164, "seconds": 31.053314208984375}}; load step null
