# lo8_ldo short (CI) characterisation

Conditions: {"corner": "tt/slow/fast/hot", "temp": "27/125/-40", "vdd": "VIN 1.08/1.2/1.32 V", "load": "0-40 mA", "ac": "loop gain at VIN 1.08, 1.2 and 1.32 V, loads 0 mA, 1 mA, 10 mA, 40 mA; PSRR at full load at the condition's own VIN (tt 1.2, slow 1.08, fast and hot 1.32 V)", "tran": "load step (VIN 1.2 V) and start-up (0->1.32 V in 10 us and 100 ns) at tt/slow/fast", "slow": "ss, wcs, 125 C, VIN 1.08 V", "fast": "ff, bcs, -40 C, VIN 1.32 V", "hot": "ff, bcs, 125 C, VIN 1.32 V", "mc": "tt, 27 C, VIN 1.2 V, full load, mismatch sections, seeds 1..8"}

161 s wall.

| row | worst | limit | pass |
|---|---|---|---|
| vout_min | 0.9868 V | >= 0.97 | yes |
| vout_max | 1.014 V | <= 1.03 | yes |
| pm_min_deg | 60.63 deg | >= 45.0 | yes |
| psrr_1m_db | -0.6521 dB | <= -30.0 | NO |
| psrr_40m_db | 2.97 dB | <= -20.0 | NO |
| vin_ok | 1  | >= 1 | yes |
| dropout_mv | 48.01 mV | <= 110.0 | yes |
| load_reg_mv | 8.521 mV | <= 10.0 | yes |
| line_reg_mv | 9.421 mV | <= 10.0 | yes |
| iq_ma | 0.8191 mA | <= 1.0 | yes |
| startup_peak_v | 1.076 V | <= 1.32 | yes |

Monte Carlo (Vout, tt 27 C, VIN 1.2 V, 45 mA): 8 samples, mean 1.000910775 V, sigma 0.006175607340115298 V

| condition | Vout min | Vout max | load reg mV | line reg mV | dropout mV | Iq mA | PM min deg | PSRR 1M | PSRR 40M |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9950 | 1.0054 | 5.92 | 6.41 | 34.3 | 0.718 | 67.3 | -8.8 | 1.4 |
| slow | 0.9946 | 1.0094 | 8.30 | 9.42 | 48.0 | 0.628 | 70.8 | -0.7 | 0.0 |
| fast | 0.9987 | 1.0046 | 4.64 | 2.77 | 22.5 | 0.819 | 60.6 | -14.1 | 3.0 |
| hot | 0.9892 | 1.0047 | 8.52 | 7.95 | 37.2 | 0.771 | 63.3 | -9.1 | 1.8 |

Start-up and load step (tt/slow/fast):

- tt: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.005383, "final_v": 1.005383, "seconds": 12.40820598602295}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.003989, "final_v": 1.003415, "seconds": 23.42505192756653}}; load step {"vo_pre": 1.003475, "vo_min": 0.4242959, "vo_full": 0.9990883, "vo_max_release": 1.197446, "undershoot_mv": 579.1791, "overshoot_mv": 183.94899999999993, "seconds": 14.755868911743164}
- slow: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.009417, "final_v": 1.009415, "seconds": 14.559031963348389}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.013955, "final_v": 1.002786, "seconds": 27.08467698097229}}; load step {"vo_pre": 1.00673, "vo_min": 0.3319275, "vo_full": 1.000775, "vo_max_release": 1.19774, "undershoot_mv": 674.8025, "overshoot_mv": 172.34900000000007, "seconds": 17.533620595932007}
- fast: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.004617, "final_v": 1.004617, "seconds": 13.793081998825073}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.004344, "final_v": 1.004195, "seconds": 23.183112382888794}}; load step {"vo_pre": 1.003882, "vo_min": 0.4834042, "vo_full": 1.000371, "vo_max_release": 1.197213, "undershoot_mv": 520.4777999999999, "overshoot_mv": 187.23100000000014, "seconds": 16.5999014377594}
- hot: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.0047, "final_v": 1.0047, "seconds": 12.105551719665527}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.075528, "final_v": 1.004134, "seconds": 33.38809394836426}}; load step {"vo_pre": 1.001741, "vo_min": 0.3297251, "vo_full": 0.9942082, "vo_max_release": 1.197204, "undershoot_mv": 672.0159, "overshoot_mv": 182.09999999999994, "seconds": 14.559890747070312}
