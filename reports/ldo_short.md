# lo8_ldo short (CI) characterisation

Conditions: {"corner": "tt/slow/fast/hot", "temp": "27/125/-40", "vdd": "VIN 1.08/1.2/1.32 V", "load": "0-40 mA", "ac": "loop gain at VIN 1.08, 1.2 and 1.32 V, loads 0 mA, 1 mA, 10 mA, 40 mA; PSRR at full load at the condition's own VIN (tt 1.2, slow 1.08, fast and hot 1.32 V)", "tran": "load step (VIN 1.2 V) and start-up (0->1.32 V in 10 us and 100 ns) at tt/slow/fast", "slow": "ss, wcs, 125 C, VIN 1.08 V", "fast": "ff, bcs, -40 C, VIN 1.32 V", "hot": "ff, bcs, 125 C, VIN 1.32 V", "mc": "tt, 27 C, VIN 1.2 V, full load, mismatch sections, seeds 1..8"}

179 s wall.

| row | worst | limit | pass |
|---|---|---|---|
| vout_min | 0.9843 V | >= 0.97 | yes |
| vout_max | 1.024 V | <= 1.03 | yes |
| pm_min_deg | 60.56 deg | >= 45.0 | yes |
| psrr_1m_db | -0.6088 dB | <= -30.0 | NO |
| psrr_40m_db | 2.981 dB | <= -20.0 | NO |
| vin_ok | 1  | >= 1 | yes |
| dropout_mv | 47.55 mV | <= 110.0 | yes |
| load_reg_mv | 8.578 mV | <= 10.0 | yes |
| line_reg_mv | 9.895 mV | <= 10.0 | yes |
| iq_ma | 0.8232 mA | <= 1.0 | yes |
| startup_peak_v | 1.074 V | <= 1.32 | yes |

Monte Carlo (Vout, tt 27 C, VIN 1.2 V, 45 mA): 8 samples, mean 1.0027106875 V, sigma 0.009049191127772891 V

| condition | Vout min | Vout max | load reg mV | line reg mV | dropout mV | Iq mA | PM min deg | PSRR 1M | PSRR 40M |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9973 | 1.0081 | 5.99 | 6.79 | 34.5 | 0.722 | 67.3 | -8.8 | 1.4 |
| slow | 0.9965 | 1.0118 | 8.39 | 9.89 | 47.5 | 0.631 | 70.8 | -0.6 | 0.0 |
| fast | 1.0010 | 1.0072 | 4.70 | 3.00 | 23.4 | 0.823 | 60.6 | -14.2 | 3.0 |
| hot | 0.9913 | 1.0072 | 8.58 | 8.29 | 36.7 | 0.775 | 63.3 | -9.1 | 1.8 |

Start-up and load step (tt/slow/fast):

- tt: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.008099, "final_v": 1.008099, "seconds": 21.36373519897461}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.006802, "final_v": 1.00626, "seconds": 35.284579277038574}}; load step {"vo_pre": 1.006073, "vo_min": 0.4241118, "vo_full": 1.00168, "vo_max_release": 1.197311, "undershoot_mv": 581.9612000000001, "overshoot_mv": 181.32900000000006, "seconds": 24.593335390090942}
- slow: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.011805, "final_v": 1.011803, "seconds": 23.00926947593689}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.012764, "final_v": 1.005539, "seconds": 61.788750410079956}}; load step {"vo_pre": 1.008986, "vo_min": 0.334569, "vo_full": 1.003022, "vo_max_release": 1.197613, "undershoot_mv": 674.4169999999999, "overshoot_mv": 170.11599999999993, "seconds": 29.292268991470337}
- fast: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.007202, "final_v": 1.007202, "seconds": 41.735976696014404}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.006955, "final_v": 1.006818, "seconds": 43.14328122138977}}; load step {"vo_pre": 1.006433, "vo_min": 0.4886104, "vo_full": 1.002918, "vo_max_release": 1.197029, "undershoot_mv": 517.8226, "overshoot_mv": 184.58599999999993, "seconds": 48.059983253479004}
- hot: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.007214, "final_v": 1.007214, "seconds": 26.58585238456726}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.073686, "final_v": 1.006699, "seconds": 30.295104265213013}}; load step {"vo_pre": 1.004161, "vo_min": 0.3300643, "vo_full": 0.9966119, "vo_max_release": 1.197065, "undershoot_mv": 674.0967, "overshoot_mv": 179.66700000000003, "seconds": 30.803081035614014}
