# Supply dips

The reference watches its supply through the start-up circuit's supply sense, so a dip of VDDA that takes the amplifier's headroom engages the start-up until the supply returns. This record drops VDDA from the corner's supply to each depth for 20 us with 1 us edges, and once to 2.25 V with 1 V/ms edges, after a 10 us ramp and 40 us of settling, on the extracted core. Run it with `make dips` (build/dips holds each run's deck and log); CI's own dip rows run five depths in one deck.

Each dip is judged as CI judges its dips: the peak after the return at most 1.26 V, and back within 0.1% of the output before the dip within 50 us. A dip whose run failed stands as failed.

Run of commit b8ca045, 2026-12-25.

| corner | depth (V) | edges | lowest vref in the dip (V) | peak after return (V) | back within 0.1% (us) | start-up engaged | verdict |
|---|---|---|---|---|---|---|---|
| tt | 0.0 | 1 us | -0.0125 | 1.2078 | 14.4 | yes | met |
| tt | 0.2 | 1 us | -0.0027 | 1.2071 | 14.5 | yes | met |
| tt | 0.4 | 1 us | 0.0093 | 1.2075 | 15.0 | yes | met |
| tt | 0.6 | 1 us | 0.1038 | 1.2283 | 31.9 | yes | met |
| tt | 0.8 | 1 us | 0.6673 | 1.2301 | 34.4 | yes | met |
| tt | 1.0 | 1 us | 0.7238 | 1.2282 | 33.3 | yes | met |
| tt | 1.2 | 1 us | 0.7850 | 1.2281 | 33.5 | yes | met |
| tt | 1.4 | 1 us | 0.8720 | 1.2257 | 25.0 | yes | met |
| tt | 1.6 | 1 us | 0.8699 | 1.2235 | 13.8 | yes | met |
| tt | 1.8 | 1 us | 0.4907 | 1.2245 | 12.8 | yes | met |
| tt | 2.0 | 1 us | 1.0515 | 1.2135 | 7.0 | no | met |
| tt | 2.2 | 1 us | 1.1070 | 1.2136 | 6.9 | no | met |
| tt | 2.4 | 1 us | 1.1421 | 1.2132 | 6.6 | no | met |
| tt | 2.25 | 1 V/ms | 1.2009 | 1.2009 | 0.0 | no | met |
| slow_cold | 0.0 | 1 us | -0.0140 | 1.2102 | 29.4 | yes | met |
| slow_cold | 0.2 | 1 us | failed | failed | failed | failed | failed to simulate |
| slow_cold | 0.4 | 1 us | failed | failed | failed | failed | failed to simulate |
| slow_cold | 0.6 | 1 us | failed | failed | failed | failed | failed to simulate |
| slow_cold | 0.8 | 1 us | 0.2857 | 1.2233 | 47.2 | yes | met |
| slow_cold | 1.0 | 1 us | failed | failed | failed | failed | failed to simulate |
| slow_cold | 1.2 | 1 us | failed | failed | failed | failed | failed to simulate |
| slow_cold | 1.4 | 1 us | 1.0932 | 1.3488 | 38.1 | yes | missed |
| slow_cold | 1.6 | 1 us | 1.1269 | 1.2224 | 25.7 | yes | met |
| slow_cold | 1.8 | 1 us | 1.1359 | 1.2197 | 13.0 | yes | met |
| slow_cold | 2.0 | 1 us | failed | failed | failed | failed | failed to simulate |
| slow_cold | 2.2 | 1 us | 1.1932 | 1.2118 | 3.1 | no | met |
| slow_cold | 2.4 | 1 us | 1.2019 | 1.2077 | 2.2 | no | met |
| slow_cold | 2.25 | 1 V/ms | 1.2050 | 1.2050 | 0.0 | no | met |
| fast_hot | 0.0 | 1 us | -0.0113 | 1.1998 | 18.6 | yes | met |
| fast_hot | 0.2 | 1 us | 0.0076 | 1.1976 | 16.2 | yes | met |
| fast_hot | 0.4 | 1 us | 0.0700 | 1.2096 | 17.5 | yes | met |
| fast_hot | 0.6 | 1 us | 0.4110 | 1.2210 | 23.4 | yes | met |
| fast_hot | 0.8 | 1 us | 0.6345 | 1.2224 | 23.2 | yes | met |
| fast_hot | 1.0 | 1 us | 0.7511 | 1.2289 | 25.0 | yes | met |
| fast_hot | 1.2 | 1 us | 0.3382 | 1.2294 | 19.8 | yes | met |
| fast_hot | 1.4 | 1 us | 0.2200 | 1.2264 | 12.4 | yes | met |
| fast_hot | 1.6 | 1 us | 0.3328 | 1.2220 | 13.5 | yes | met |
| fast_hot | 1.8 | 1 us | 1.0215 | 1.2325 | 10.5 | no | met |
| fast_hot | 2.0 | 1 us | 1.0587 | 1.2126 | 10.0 | no | met |
| fast_hot | 2.2 | 1 us | 1.0931 | 1.2097 | 7.2 | no | met |
| fast_hot | 2.4 | 1 us | 1.1215 | 1.2096 | 7.1 | no | met |
| fast_hot | 2.25 | 1 V/ms | 1.1960 | 1.1960 | 0.0 | no | met |
