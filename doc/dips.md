# Supply dips

The reference watches its supply through the start-up circuit's supply sense, so a dip of VDDA that takes the amplifier's headroom engages the start-up until the supply returns. This record drops VDDA from the corner's supply to each depth for 20 us with 1 us edges, and once to 2.25 V with 1 V/ms edges, after a 10 us ramp and 40 us of settling, on the extracted core. Run it with `make dips` (build/dips holds each run's deck and log); CI's own dip rows run six depths (1.6, 0.4, 2.2, 1.2, 0.8 and 2.0 V) in one deck.

Each dip is judged as CI judges its dips: the peak after the return at most 1.26 V, and back within 0.1% of the output before the dip within 50 us. A dip whose run failed stands as failed.

Run of commit feec8bb, 2026-12-25.

| corner | depth (V) | edges | lowest vref in the dip (V) | peak after return (V) | back within 0.1% (us) | start-up engaged | verdict |
|---|---|---|---|---|---|---|---|
| tt | 0.0 | 1 us | -0.0126 | 1.2154 | 18.3 | yes | met |
| tt | 0.2 | 1 us | -0.0024 | 1.2088 | 14.5 | yes | met |
| tt | 0.4 | 1 us | 0.0050 | 1.2199 | 15.5 | yes | met |
| tt | 0.6 | 1 us | 0.0001 | 1.2266 | 31.9 | yes | met |
| tt | 0.8 | 1 us | 0.1127 | 1.2266 | 34.4 | yes | met |
| tt | 1.0 | 1 us | 0.0569 | 1.2252 | 33.4 | yes | met |
| tt | 1.2 | 1 us | 0.0649 | 1.2248 | 33.7 | yes | met |
| tt | 1.4 | 1 us | 0.1908 | 1.2282 | 25.0 | yes | met |
| tt | 1.6 | 1 us | 0.6287 | 1.2278 | 13.1 | no | met |
| tt | 1.8 | 1 us | 0.8611 | 1.2137 | 10.2 | no | met |
| tt | 2.0 | 1 us | 1.0542 | 1.2128 | 7.1 | no | met |
| tt | 2.2 | 1 us | 1.1085 | 1.2132 | 6.9 | no | met |
| tt | 2.4 | 1 us | 1.1430 | 1.2127 | 6.6 | no | met |
| tt | 2.25 | 1 V/ms | 1.2009 | 1.2009 | 0.0 | no | met |
| slow_cold | 0.0 | 1 us | -0.0141 | 1.2342 | 29.3 | yes | met |
| slow_cold | 0.2 | 1 us | -0.0026 | 1.3243 | 38.0 | yes | missed |
| slow_cold | 0.4 | 1 us | -0.0014 | 1.2870 | 58.8 | yes | missed |
| slow_cold | 0.6 | 1 us | 0.0059 | 1.2249 | 44.0 | yes | met |
| slow_cold | 0.8 | 1 us | 0.0026 | 1.2215 | 45.4 | yes | met |
| slow_cold | 1.0 | 1 us | 0.0350 | 1.2206 | 41.3 | yes | met |
| slow_cold | 1.2 | 1 us | 0.0462 | 1.2214 | 39.5 | yes | met |
| slow_cold | 1.4 | 1 us | 0.0994 | 1.2227 | 38.2 | yes | met |
| slow_cold | 1.6 | 1 us | 0.1725 | 1.2218 | 25.4 | yes | met |
| slow_cold | 1.8 | 1 us | 0.2156 | 1.2213 | 13.7 | yes | met |
| slow_cold | 2.0 | 1 us | 1.1072 | 1.2121 | 7.7 | no | met |
| slow_cold | 2.2 | 1 us | 1.1935 | 1.2117 | 3.3 | no | met |
| slow_cold | 2.4 | 1 us | 1.2020 | 1.2077 | 2.4 | no | met |
| slow_cold | 2.25 | 1 V/ms | 1.2050 | 1.2050 | 0.0 | no | met |
| fast_hot | 0.0 | 1 us | -0.0111 | 1.1982 | 21.8 | yes | met |
| fast_hot | 0.2 | 1 us | 0.0046 | 1.2012 | 19.9 | yes | met |
| fast_hot | 0.4 | 1 us | 0.0003 | 1.2136 | 17.3 | yes | met |
| fast_hot | 0.6 | 1 us | 0.0936 | 1.2216 | 22.9 | yes | met |
| fast_hot | 0.8 | 1 us | 0.1265 | 1.2247 | 22.7 | yes | met |
| fast_hot | 1.0 | 1 us | 0.1035 | 1.2320 | 24.6 | yes | met |
| fast_hot | 1.2 | 1 us | 0.1347 | 1.2307 | 19.2 | yes | met |
| fast_hot | 1.4 | 1 us | 0.6644 | 1.2388 | 14.8 | no | met |
| fast_hot | 1.6 | 1 us | 0.8287 | 1.2368 | 11.6 | no | met |
| fast_hot | 1.8 | 1 us | 1.0037 | 1.2357 | 10.9 | no | met |
| fast_hot | 2.0 | 1 us | 1.0469 | 1.2141 | 11.1 | no | met |
| fast_hot | 2.2 | 1 us | 1.0877 | 1.2079 | 10.5 | no | met |
| fast_hot | 2.4 | 1 us | 1.1199 | 1.2088 | 9.7 | no | met |
| fast_hot | 2.25 | 1 V/ms | 1.1962 | 1.1964 | 0.0 | no | met |
