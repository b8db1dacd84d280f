# lo8_ldo short (CI) characterisation

Conditions: {"corner": "tt/slow/fast/hot", "temp": "27/125/-40", "vdd": "VIN 1.08/1.2/1.32 V", "load": "0-50 mA", "ac": "loop gain at VIN 1.08, 1.2 and 1.32 V, loads 0 mA, 1 mA, 10 mA, 50 mA; PSRR at full load at the condition's own VIN (tt 1.2, slow 1.08, fast and hot 1.32 V)", "tran": "load step (VIN 1.2 V) and start-up (0->1.32 V in 10 us and 100 ns) at tt/slow/fast", "slow": "ss, wcs, 125 C, VIN 1.08 V", "fast": "ff, bcs, -40 C, VIN 1.32 V", "hot": "ff, bcs, 125 C, VIN 1.32 V", "mc": "tt, 27 C, VIN 1.2 V, full load, mismatch sections, seeds 1..8"}

55 s wall.

| row | worst | limit | pass |
|---|---|---|---|
| vout_min | 0.9866 V | >= 0.97 | yes |
| vout_max | 1.014 V | <= 1.03 | yes |
| pm_min_deg | 59.87 deg | >= 45.0 | yes |
| psrr_1m_db | -0.5235 dB | <= -30.0 | NO |
| psrr_40m_db | 2.64 dB | <= -20.0 | NO |
| vin_ok | 1  | >= 1 | yes |
| dropout_mv | 51.22 mV | <= 110.0 | yes |
| load_reg_mv | 9.278 mV | <= 10.0 | yes |
| line_reg_mv | 9.664 mV | <= 10.0 | yes |
| iq_ma | 0.8191 mA | <= 1.0 | yes |
| startup_peak_v | 1.082 V | <= 1.32 | yes |

Monte Carlo (Vout, tt 27 C, VIN 1.2 V, 45 mA): 8 samples, mean 1.00077455 V, sigma 0.0061744167389085666 V

| condition | Vout min | Vout max | load reg mV | line reg mV | dropout mV | Iq mA | PM min deg | PSRR 1M | PSRR 40M |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9947 | 1.0055 | 6.28 | 6.55 | 36.7 | 0.718 | 66.8 | -8.5 | 1.1 |
| slow | 0.9942 | 1.0096 | 8.84 | 9.66 | 51.2 | 0.628 | 70.5 | -0.5 | 0.0 |
| fast | 0.9985 | 1.0047 | 4.92 | 2.87 | 24.1 | 0.819 | 59.9 | -14.0 | 2.6 |
| hot | 0.9889 | 1.0054 | 9.28 | 8.10 | 39.8 | 0.771 | 63.1 | -9.0 | 1.6 |

Start-up and load step (tt/slow/fast):

- tt: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.005475, "final_v": 1.005474, "seconds": 5.94113564491272}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.00408, "final_v": 1.003506, "seconds": 11.389352560043335}}; load step {"vo_pre": 1.003572, "vo_min": 0.345796, "vo_full": 0.998954, "vo_max_release": 1.198091, "undershoot_mv": 657.776, "overshoot_mv": 183.53200000000004, "seconds": 7.1954615116119385}
- slow: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.00956, "final_v": 1.009558, "seconds": 5.665656566619873}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.018858, "final_v": 1.002928, "seconds": 12.319213390350342}}; load step null
- fast: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.004688, "final_v": 1.004688, "seconds": 6.164860486984253}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.004415, "final_v": 1.004266, "seconds": 12.381556749343872}}; load step null
- hot: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.005435, "final_v": 1.005435, "seconds": 5.938127756118774}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.082202, "final_v": 1.004869, "seconds": 10.99316143989563}}; load step null
