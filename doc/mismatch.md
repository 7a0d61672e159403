# Mismatch at the slow and fast corners

Written by scripts/mismatch_record.py (`make mismatch`): the gain bench on the extracted core with 20 fixed-seed mismatch samples at each corner, run by `signoff sim`. Every run is listed, failures too. The locked gain_sigma row is judged at typical by the sign-off run, not here.

`signoff sim` exited with 1 at slow; its log is build/mismatch/slow/sim.log.

### slow

| Run | Code | T_S, ns | Gain, V/V | Result |
|---|---|---|---|---|
| nominal | 37 | 75.3 | 3.9932 | met |
| sample 1 | 40 | 76.8 | 4.0659 | met |
| sample 2 | | | | failed: missing code, gain_vv, ts_ns |
| sample 3 | 36 | 77.5 | 4.0823 | met |
| sample 4 | 36 | 75.0 | 3.9913 | met |
| sample 5 | 37 | 76.0 | 4.0268 | met |
| sample 6 | 35 | 76.1 | 4.0334 | met |
| sample 7 | 34 | 75.5 | 3.9945 | met |
| sample 8 | 39 | 75.9 | 4.0120 | met |
| sample 9 | 36 | 75.8 | 4.0247 | met |
| sample 10 | 40 | 74.4 | 3.9901 | met |
| sample 11 | 38 | 76.1 | 4.0334 | met |
| sample 12 | 36 | 75.1 | 3.9700 | met |
| sample 13 | | | | failed: missing code, gain_vv, ts_ns |
| sample 14 | 37 | 75.8 | 4.0168 | met |
| sample 15 | 37 | 76.2 | 4.0293 | met |
| sample 16 | 34 | 73.3 | 3.9215 | met |
| sample 17 | | | | failed: missing code, gain_vv, ts_ns |
| sample 18 | 39 | 75.7 | 4.0013 | met |
| sample 19 | 40 | 76.2 | 4.0465 | met |
| sample 20 | 40 | 76.5 | 4.0542 | met |

Over 17 samples the gain's sigma/mean is 0.95% and the codes span 34 to 40.

`signoff sim` exited with 1 at fast; its log is build/mismatch/fast/sim.log.

### fast

| Run | Code | T_S, ns | Gain, V/V | Result |
|---|---|---|---|---|
| nominal | 44 | 48.7 | 3.9717 | met |
| sample 1 | 46 | 49.4 | 4.0202 | met |
| sample 2 | 44 | 49.0 | 3.9978 | met |
| sample 3 | 42 | 49.6 | 4.0214 | met |
| sample 4 | 43 | 48.5 | 3.9595 | met |
| sample 5 | 43 | 49.1 | 3.9918 | met |
| sample 6 | 42 | 48.6 | 3.9666 | met |
| sample 7 | 44 | 49.5 | 4.0361 | met |
| sample 8 | 45 | 49.3 | 4.0115 | met |
| sample 9 | 43 | 49.3 | 4.0139 | met |
| sample 10 | 46 | 47.8 | 3.9189 | met |
| sample 11 | | | | failed: missing code, gain_vv, ts_ns |
| sample 12 | 43 | 48.8 | 3.9775 | met |
| sample 13 | 44 | 49.2 | 4.0103 | met |
| sample 14 | 44 | 49.1 | 3.9995 | met |
| sample 15 | 43 | 49.1 | 3.9992 | met |
| sample 16 | 42 | 48.4 | 3.9551 | met |
| sample 17 | 43 | 48.7 | 3.9846 | met |
| sample 18 | 46 | 49.4 | 4.0051 | met |
| sample 19 | 47 | 49.4 | 4.0226 | met |
| sample 20 | 46 | 48.9 | 3.9838 | met |

Over 19 samples the gain's sigma/mean is 0.72% and the codes span 42 to 47.
