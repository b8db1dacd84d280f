# lo8_ldo short (CI) characterisation

Conditions: {"corner": "tt/slow/fast/hot", "temp": "27/125/-40", "vdd": "VIN 1.08/1.2/1.32 V", "load": "0-45 mA", "ac": "loop gain at VIN 1.08 and 1.32 V, loads 0 mA, 1 mA, 10 mA, 45 mA; PSRR at full load", "tran": "load step (VIN 1.2 V) and start-up (0->1.32 V in 10 us and 100 ns) at tt/slow/fast", "slow": "ss, wcs, 125 C", "fast": "ff, bcs, -40 C", "hot": "ff, bcs, 125 C", "mc": "tt, 27 C, VIN 1.2 V, full load, mismatch sections, seeds 1..8"}

42 s wall.

| row | worst | limit | pass |
|---|---|---|---|
| vout_min | 0.9572 V | >= 0.97 | NO |
| vout_max | 1.105 V | <= 1.03 | NO |
| pm_min_deg | -91.5 deg | >= 45.0 | NO |
| psrr_1m_db | -4.991 dB | <= -30.0 | NO |
| psrr_40m_db | 0.5483 dB | <= -20.0 | NO |
| vin_ok | 1  | >= 1 | yes |
| dropout_mv | 105.9 mV | <= 110.0 | yes |
| load_reg_mv | 125.5 mV | <= 10.0 | NO |
| line_reg_mv | 10.03 mV | <= 10.0 | NO |
| iq_ma | 0.5027 mA | <= 1.0 | yes |
| startup_peak_v | 1.105 V | <= 1.32 | yes |

Monte Carlo (Vout, tt 27 C, VIN 1.2 V, 45 mA): 8 samples, mean 0.9777923500000001 V, sigma 0.016170299336835357 V

| condition | Vout min | Vout max | load reg mV | line reg mV | dropout mV | Iq mA | PM min deg | PSRR 1M | PSRR 40M |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9853 | 1.0020 | 15.86 | 4.24 | 29.5 | 0.431 | 50.1 | -7.5 | 0.5 |
| slow | 0.9712 | 1.0042 | 24.85 | 10.03 | 96.0 | 0.381 | 56.5 | -5.0 | 0.5 |
| fast | 0.9980 | 1.0133 | 12.13 | 3.14 | 17.4 | 0.489 | 48.0 | -9.1 | 0.5 |
| hot | 0.9703 | 1.1047 | 125.49 | 8.86 | 105.9 | 0.503 | -91.5 | -6.7 | 0.5 |

Start-up and load step (tt/slow/fast):

- tt: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.002031, "final_v": 1.002031, "seconds": 5.084578275680542}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.000864, "final_v": 1.000369, "seconds": 8.518678426742554}}; load step {"vo_pre": 1.001561, "vo_min": 0.5412591, "vo_full": 0.9877117, "vo_max_release": 1.197322, "undershoot_mv": 460.30189999999993, "overshoot_mv": 186.82700000000008, "seconds": 6.21739935874939}
- slow: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.004163, "final_v": 1.004162, "seconds": 4.88266396522522}, "1e-07": {"ramp_s": 1e-07, "peak_v": 0.9998825, "final_v": 0.9984811, "seconds": 7.701837062835693}}; load step {"vo_pre": 1.000577, "vo_min": 0.4443972, "vo_full": 0.9771778, "vo_max_release": 1.197818, "undershoot_mv": 556.1798, "overshoot_mv": 181.68800000000007, "seconds": 6.181671142578125}
- fast: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.007162, "final_v": 1.007162, "seconds": 4.8413755893707275}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.006945, "final_v": 1.006823, "seconds": 7.608135223388672}}; load step {"vo_pre": 1.009249, "vo_min": 0.6106446, "vo_full": 0.9989395, "vo_max_release": 1.196906, "undershoot_mv": 398.60440000000006, "overshoot_mv": 181.76100000000005, "seconds": 5.526229381561279}
- hot: start-up {"1e-05": {"ramp_s": 1e-05, "peak_v": 1.104672, "final_v": 1.104672, "seconds": 4.624640941619873}, "1e-07": {"ramp_s": 1e-07, "peak_v": 1.104406, "final_v": 1.104262, "seconds": 7.767772436141968}}; load step {"vo_pre": 1.084276, "vo_min": 0.5094529, "vo_full": 0.9750505, "vo_max_release": 1.197527, "undershoot_mv": 574.8231000000001, "overshoot_mv": 103.22999999999993, "seconds": 5.428830623626709}
