# lo8_ldo short (CI) characterisation

Conditions: {"corner": "tt/slow/fast/hot", "temp": "27/125/-40", "vdd": "VIN 1.08/1.2/1.32 V", "load": "0-40 mA", "ac": "loop gain at VIN 1.08, 1.2 and 1.32 V, loads 0 mA, 1 mA, 10 mA, 40 mA; PSRR at full load at the condition's own VIN (tt 1.2, slow 1.08, fast and hot 1.32 V)", "tran": "load step (VIN 1.2 V) and start-up (0->1.32 V in 10 us and 100 ns) at tt/slow/fast", "slow": "ss, wcs, 125 C, VIN 1.08 V", "fast": "ff, bcs, -40 C, VIN 1.32 V", "hot": "ff, bcs, 125 C, VIN 1.32 V", "mc": "tt, 27 C, VIN 1.2 V, full load, mismatch sections, seeds 1..8"}

85 s wall.

| row | worst | limit | pass |
|---|---|---|---|
| vout_min | 0.96 V | >= 0.97 | NO |
| vout_max | 1.03 V | <= 1.03 | NO |
| pm_min_deg | 56.66 deg | >= 45.0 | yes |
| psrr_1m_db | -1.753 dB | <= -30.0 | NO |
| psrr_40m_db | 3.284 dB | <= -20.0 | NO |
| vin_ok | 1  | >= 1 | yes |
| dropout_mv | 39.61 mV | <= 110.0 | yes |
| load_reg_mv | 19.38 mV | <= 10.0 | NO |
| line_reg_mv | 11.05 mV | <= 10.0 | NO |
| iq_ma | 0.8004 mA | <= 1.0 | yes |
| startup_peak_v | 1.013 V | <= 1.32 | yes |

Monte Carlo (Vout, tt 27 C, VIN 1.2 V, 45 mA): 8 samples, mean 0.9858928124999999 V, sigma 0.019006248794423773 V

| condition | Vout min | Vout max | load reg mV | line reg mV | dropout mV | Iq mA | PM min deg | PSRR 1M | PSRR 40M |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9918 | 1.0022 | 5.33 | 6.53 | 26.9 | 0.703 | 64.3 | -10.7 | 1.5 |
| slow | 0.9874 | 1.0043 | 7.60 | 11.05 | 39.6 | 0.616 | 68.5 | -1.8 | 0.1 |
| fast | 0.9999 | 1.0041 | 4.18 | 0.86 | 18.0 | 0.800 | 56.7 | -15.9 | 3.3 |
| hot | 0.9835 | 1.0129 | 19.38 | 9.98 | 31.3 | 0.753 | 66.4 | -10.9 | 1.7 |

Start-up and load step (tt/slow/fast):

- tt: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.002216, "final_v": 1.002216, "seconds": 16.230132341384888}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.000979, "final_v": 1.000459, "seconds": 25.518099784851074}}; load step {"vo_pre": 0.9999054, "vo_min": 0.427885, "vo_full": 0.9956956, "vo_max_release": 1.197393, "undershoot_mv": 572.0204, "overshoot_mv": 189.19699999999983, "seconds": 19.467207193374634}
- slow: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.004303, "final_v": 1.004302, "seconds": 14.14161491394043}, "1e-07": {"ramp_s": 1e-07, "peak_v": 0.9997991, "final_v": 0.9983344, "seconds": 22.360191583633423}}; load step {"vo_pre": 1.000348, "vo_min": 0.3296321, "vo_full": 0.9941632, "vo_max_release": 1.197641, "undershoot_mv": 670.7159, "overshoot_mv": 181.96599999999984, "seconds": 17.839170217514038}
- fast: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.003763, "final_v": 1.003763, "seconds": 13.613372087478638}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.003529, "final_v": 1.003398, "seconds": 20.653689861297607}}; load step {"vo_pre": 1.003458, "vo_min": 0.499289, "vo_full": 1.000179, "vo_max_release": 1.197182, "undershoot_mv": 504.169, "overshoot_mv": 188.57999999999998, "seconds": 16.847671031951904}
- hot: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.012901, "final_v": 1.012901, "seconds": 12.509889125823975}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.01259, "final_v": 1.012424, "seconds": 17.43142819404602}}; load step {"vo_pre": 1.006335, "vo_min": 0.3271467, "vo_full": 0.9893689, "vo_max_release": 1.197154, "undershoot_mv": 679.1882999999999, "overshoot_mv": 178.59599999999998, "seconds": 18.187419891357422}
