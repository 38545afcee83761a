# Crossed corners

Written by `make crossed` (design/crossed.py) on 2026-12-20, from the schematics of commit 8a08217. Each block's short bench ran once at corners where process, passives, supply and temperature cross, outside sign-off. The sign-off corners are unchanged. Noise is a `.noise` estimate.

| Bench | Corner | Figures | Result |
|---|---|---|---|
| loop | ff_085C_1v62 | pulse_error_pct 0.527 | met |
| loop | ff_085C_1v98_rchigh | pulse_error_pct 1.383 | pulse_error_pct 1.383 > 1.0 |
| loop | ff_n40C_1v98_rchigh | pulse_error_pct 1.355 | pulse_error_pct 1.355 > 1.0 |
| loop | ss_085C_1v62_rclow | pulse_error_pct 1.459 | pulse_error_pct 1.459 > 1.0 |
| loop | ss_n40C_1v62_rclow | pulse_error_pct 2.018 | pulse_error_pct 2.018 > 1.0 |
| loop | ss_n40C_1v98 | pulse_error_pct 1.197 | pulse_error_pct 1.197 > 1.0 |
| noise | ff_085C_1v62 | input_nv 363.7 | input_nv 363.7 > 60 |
| noise | ff_085C_1v98_rchigh | input_nv 378.8 | input_nv 378.8 > 60 |
| noise | ff_n40C_1v98_rchigh | input_nv 430.3 | input_nv 430.3 > 60 |
| noise | ss_085C_1v62_rclow | input_nv 388.2 | input_nv 388.2 > 60 |
| noise | ss_n40C_1v62_rclow | input_nv 388.2 | input_nv 388.2 > 60 |
| noise | ss_n40C_1v98 | input_nv 427.9 | input_nv 427.9 > 60 |
| resonator1 | ff_085C_1v62 | code 29, centre_error_pct 6.985, q 18.12 | centre_error_pct 6.985 > 1.5; q 18.12 < 25 |
| resonator1 | ff_085C_1v98_rchigh | code 5, centre_error_pct 1.962, q -174.4 | centre_error_pct 1.962 > 1.5; q -174.4 < 25 |
| resonator1 | ff_n40C_1v98_rchigh | code 5, centre_error_pct 1.076, q -20.29 | q -20.29 < 25 |
| resonator1 | ss_085C_1v62_rclow | code 28, centre_error_pct 8.104, q 12.68 | centre_error_pct 8.104 > 1.5; q 12.68 < 25 |
| resonator1 | ss_n40C_1v62_rclow | code 28, centre_error_pct 4.952, q 279 | centre_error_pct 4.952 > 1.5 |
| resonator1 | ss_n40C_1v98 | code 3, centre_error_pct 2.185, q -35.99 | centre_error_pct 2.185 > 1.5; q -35.99 < 25 |
| resonator2 | ff_085C_1v62 | code 31, centre_error_pct 11.67, q 15.59 | centre_error_pct 11.67 > 1.5; q 15.59 < 25 |
| resonator2 | ff_085C_1v98_rchigh | code 7, centre_error_pct 5.458, q 140.2 | centre_error_pct 5.458 > 1.5 |
| resonator2 | ff_n40C_1v98_rchigh | code 7, centre_error_pct 5.161, q -19.55 | centre_error_pct 5.161 > 1.5; q -19.55 < 25 |
| resonator2 | ss_085C_1v62_rclow | code 26, centre_error_pct 10.62, q 14.43 | centre_error_pct 10.62 > 1.5; q 14.43 < 25 |
| resonator2 | ss_n40C_1v62_rclow | code 26, centre_error_pct 1.878, q -35.49 | centre_error_pct 1.878 > 1.5; q -35.49 < 25 |
| resonator2 | ss_n40C_1v98 | code 1, centre_error_pct 2.431, q -15.66 | centre_error_pct 2.431 > 1.5; q -15.66 < 25 |
| stability | ff_085C_1v62 | phase_margin_deg 62.29 to 89.35 | met |
| stability | ff_085C_1v98_rchigh | phase_margin_deg 68.18 to 87.64 | met |
| stability | ff_n40C_1v98_rchigh | phase_margin_deg 62.81 to 86.96 | met |
| stability | ss_085C_1v62_rclow | phase_margin_deg 59.42 to 90.9 | met |
| stability | ss_n40C_1v62_rclow | phase_margin_deg 14.42 to 87.06 | phase_margin_deg 14.42 < 45 |
| stability | ss_n40C_1v98 | phase_margin_deg -9.613 to 86.85 | phase_margin_deg -9.613 < 45 |
| startup | ff_085C_1v62 | settle_us 0.7246 to 18.92, ratio 1 | met |
| startup | ff_085C_1v98_rchigh | settle_us 0.9803 to 25.75, ratio 0.9993 to 1 | settle_us 25.75 > 20 |
| startup | ff_n40C_1v98_rchigh |  | did not run: unreadable figure 'the measure t_ibg' from startup at ff_n40C_1v98_rchigh (startup ff_n40C_1v98_rchigh: the measure t_ibg, t_va found nothing, and other figures rest on it; see build/signoff/crossed.sim.startup/spec/startup/ff_n40C_1v98_rchigh/run.log / Not a sign-off. Schematic of bias, dac; runs in build/signoff/crossed.sim.startup/spec) |
| startup | ss_085C_1v62_rclow | settle_us 1.182 to 18.54, ratio 1 | met |
| startup | ss_n40C_1v62_rclow | settle_us 1.029 to 19.28, ratio 0.9998 to 1 | met |
| startup | ss_n40C_1v98 | settle_us 0.9547 to 25.5, ratio 1 | settle_us 25.5 > 20 |
