# Crossing corners

The crossing corners are the points inside the specification's ranges that CI's tt,
slow_cold and fast_hot do not reach: slow and cold, fast and hot at the low supply, slow MOS
against fast passives and the reverse, and the skewed MOS corners at both ends of supply and
temperature. review/crossings.toml adds them to the sign-off configuration, with the reason
for each corner's supply, temperature, vddc and passives beside it; it lies outside signoff/,
so CI does not run it. `make crossings` runs each block's shortest bench there, three runs at
a time, each as

```
signoff sim review/crossings.toml BENCH --corner CROSSING --out build/crossings/BENCH_CROSSING -j 1
```

(the divider's bench with `--samples 0`), and writes this page from what signoff printed.

## Results

Every value is from the extracted core (beryl_ota, beryl_bias) in the loop and slew runs and
from the schematic elsewhere, run by `make crossings` on 2026-12-25 (74 runs, 152 s). A row's
verdict is the one signoff printed for it at that crossing. The divider's row is held at tt
with mismatch, so here its bench runs without samples and its residual stands as a note. Where
a row runs at two loads, the value gives both in the order of the figure column.

| block | bench | crossing | figure | value | limit | verdict |
|---|---|---|---|---|---|---|
| beryl_dec | dec | ss_3v0_0c | dec_truth: dec_errors | 0 | at most 0 | met |
| beryl_dec | dec | ff_3v0_105c | dec_truth: dec_errors | 0 | at most 0 | met |
| beryl_dec | dec | ss_bcs_3v0_105c | dec_truth: dec_errors | 0 | at most 0 | met |
| beryl_dec | dec | ff_wcs_3v6_105c | dec_truth: dec_errors | 0 | at most 0 | met |
| beryl_dec | dec | sf_bcs_3v0_0c | dec_truth: dec_errors | 0 | at most 0 | met |
| beryl_dec | dec | sf_bcs_3v0_105c | dec_truth: dec_errors | 0 | at most 0 | met |
| beryl_dec | dec | sf_bcs_3v6_0c | dec_truth: dec_errors | 0 | at most 0 | met |
| beryl_dec | dec | sf_bcs_3v6_105c | dec_truth: dec_errors | 0 | at most 0 | met |
| beryl_dec | dec | fs_bcs_3v0_0c | dec_truth: dec_errors | 0 | at most 0 | met |
| beryl_dec | dec | fs_bcs_3v0_105c | dec_truth: dec_errors | 0 | at most 0 | met |
| beryl_dec | dec | fs_bcs_3v6_0c | dec_truth: dec_errors | 0 | at most 0 | met |
| beryl_dec | dec | fs_bcs_3v6_105c | dec_truth: dec_errors | 0 | at most 0 | met |
| beryl_sw | sw | ss_3v0_0c | sw_ron: ron_max_kohm | 1.53 | at most 3 kohm | met |
| beryl_sw | sw | ss_3v0_0c | sw_off: t_off_ns | 1.29 | at most 20 ns | met |
| beryl_sw | sw | ss_3v0_0c | sw_bbm: bbm_gap_ns | 58.9 | at least 10 ns | met |
| beryl_sw | sw | ss_3v0_0c | shunt_before_make: shunt_lead_ns | 59.4 | at least 5 ns | met |
| beryl_sw | sw | ss_3v0_0c | shunt_after_break: shunt_lag_ns | 14.6 | at least 3 ns | met |
| beryl_sw | sw | ff_3v0_105c | sw_ron: ron_max_kohm | 1.34 | at most 3 kohm | met |
| beryl_sw | sw | ff_3v0_105c | sw_off: t_off_ns | 1.32 | at most 20 ns | met |
| beryl_sw | sw | ff_3v0_105c | sw_bbm: bbm_gap_ns | 43 | at least 10 ns | met |
| beryl_sw | sw | ff_3v0_105c | shunt_before_make: shunt_lead_ns | 43.4 | at least 5 ns | met |
| beryl_sw | sw | ff_3v0_105c | shunt_after_break: shunt_lag_ns | 16.8 | at least 3 ns | met |
| beryl_sw | sw | ss_bcs_3v0_105c | sw_ron: ron_max_kohm | 1.95 | at most 3 kohm | met |
| beryl_sw | sw | ss_bcs_3v0_105c | sw_off: t_off_ns | 1.54 | at most 20 ns | met |
| beryl_sw | sw | ss_bcs_3v0_105c | sw_bbm: bbm_gap_ns | 43.8 | at least 10 ns | met |
| beryl_sw | sw | ss_bcs_3v0_105c | shunt_before_make: shunt_lead_ns | 44.3 | at least 5 ns | met |
| beryl_sw | sw | ss_bcs_3v0_105c | shunt_after_break: shunt_lag_ns | 18.7 | at least 3 ns | met |
| beryl_sw | sw | ff_wcs_3v6_105c | sw_ron: ron_max_kohm | 0.8 | at most 3 kohm | met |
| beryl_sw | sw | ff_wcs_3v6_105c | sw_off: t_off_ns | 1.17 | at most 20 ns | met |
| beryl_sw | sw | ff_wcs_3v6_105c | sw_bbm: bbm_gap_ns | 62.1 | at least 10 ns | met |
| beryl_sw | sw | ff_wcs_3v6_105c | shunt_before_make: shunt_lead_ns | 62.5 | at least 5 ns | met |
| beryl_sw | sw | ff_wcs_3v6_105c | shunt_after_break: shunt_lag_ns | 13.6 | at least 3 ns | met |
| beryl_sw | sw | sf_bcs_3v0_0c | sw_ron: ron_max_kohm | 1.3 | at most 3 kohm | met |
| beryl_sw | sw | sf_bcs_3v0_0c | sw_off: t_off_ns | 1.17 | at most 20 ns | met |
| beryl_sw | sw | sf_bcs_3v0_0c | sw_bbm: bbm_gap_ns | 41.4 | at least 10 ns | met |
| beryl_sw | sw | sf_bcs_3v0_0c | shunt_before_make: shunt_lead_ns | 41.8 | at least 5 ns | met |
| beryl_sw | sw | sf_bcs_3v0_0c | shunt_after_break: shunt_lag_ns | 13.4 | at least 3 ns | met |
| beryl_sw | sw | sf_bcs_3v0_105c | sw_ron: ron_max_kohm | 1.67 | at most 3 kohm | met |
| beryl_sw | sw | sf_bcs_3v0_105c | sw_off: t_off_ns | 1.4 | at most 20 ns | met |
| beryl_sw | sw | sf_bcs_3v0_105c | sw_bbm: bbm_gap_ns | 45 | at least 10 ns | met |
| beryl_sw | sw | sf_bcs_3v0_105c | shunt_before_make: shunt_lead_ns | 45.4 | at least 5 ns | met |
| beryl_sw | sw | sf_bcs_3v0_105c | shunt_after_break: shunt_lag_ns | 17.5 | at least 3 ns | met |
| beryl_sw | sw | sf_bcs_3v6_0c | sw_ron: ron_max_kohm | 0.645 | at most 3 kohm | met |
| beryl_sw | sw | sf_bcs_3v6_0c | sw_off: t_off_ns | 1.04 | at most 20 ns | met |
| beryl_sw | sw | sf_bcs_3v6_0c | sw_bbm: bbm_gap_ns | 40.9 | at least 10 ns | met |
| beryl_sw | sw | sf_bcs_3v6_0c | shunt_before_make: shunt_lead_ns | 41.2 | at least 5 ns | met |
| beryl_sw | sw | sf_bcs_3v6_0c | shunt_after_break: shunt_lag_ns | 10.5 | at least 3 ns | met |
| beryl_sw | sw | sf_bcs_3v6_105c | sw_ron: ron_max_kohm | 0.938 | at most 3 kohm | met |
| beryl_sw | sw | sf_bcs_3v6_105c | sw_off: t_off_ns | 1.24 | at most 20 ns | met |
| beryl_sw | sw | sf_bcs_3v6_105c | sw_bbm: bbm_gap_ns | 44.1 | at least 10 ns | met |
| beryl_sw | sw | sf_bcs_3v6_105c | shunt_before_make: shunt_lead_ns | 44.5 | at least 5 ns | met |
| beryl_sw | sw | sf_bcs_3v6_105c | shunt_after_break: shunt_lag_ns | 13.9 | at least 3 ns | met |
| beryl_sw | sw | fs_bcs_3v0_0c | sw_ron: ron_max_kohm | 1.16 | at most 3 kohm | met |
| beryl_sw | sw | fs_bcs_3v0_0c | sw_off: t_off_ns | 1.22 | at most 20 ns | met |
| beryl_sw | sw | fs_bcs_3v0_0c | sw_bbm: bbm_gap_ns | 38.2 | at least 10 ns | met |
| beryl_sw | sw | fs_bcs_3v0_0c | shunt_before_make: shunt_lead_ns | 38.7 | at least 5 ns | met |
| beryl_sw | sw | fs_bcs_3v0_0c | shunt_after_break: shunt_lag_ns | 13.7 | at least 3 ns | met |
| beryl_sw | sw | fs_bcs_3v0_105c | sw_ron: ron_max_kohm | 1.54 | at most 3 kohm | met |
| beryl_sw | sw | fs_bcs_3v0_105c | sw_off: t_off_ns | 1.44 | at most 20 ns | met |
| beryl_sw | sw | fs_bcs_3v0_105c | sw_bbm: bbm_gap_ns | 41.7 | at least 10 ns | met |
| beryl_sw | sw | fs_bcs_3v0_105c | shunt_before_make: shunt_lead_ns | 42.2 | at least 5 ns | met |
| beryl_sw | sw | fs_bcs_3v0_105c | shunt_after_break: shunt_lag_ns | 17.9 | at least 3 ns | met |
| beryl_sw | sw | fs_bcs_3v6_0c | sw_ron: ron_max_kohm | 0.594 | at most 3 kohm | met |
| beryl_sw | sw | fs_bcs_3v6_0c | sw_off: t_off_ns | 1.09 | at most 20 ns | met |
| beryl_sw | sw | fs_bcs_3v6_0c | sw_bbm: bbm_gap_ns | 37.7 | at least 10 ns | met |
| beryl_sw | sw | fs_bcs_3v6_0c | shunt_before_make: shunt_lead_ns | 38.1 | at least 5 ns | met |
| beryl_sw | sw | fs_bcs_3v6_0c | shunt_after_break: shunt_lag_ns | 10.8 | at least 3 ns | met |
| beryl_sw | sw | fs_bcs_3v6_105c | sw_ron: ron_max_kohm | 0.873 | at most 3 kohm | met |
| beryl_sw | sw | fs_bcs_3v6_105c | sw_off: t_off_ns | 1.28 | at most 20 ns | met |
| beryl_sw | sw | fs_bcs_3v6_105c | sw_bbm: bbm_gap_ns | 40.9 | at least 10 ns | met |
| beryl_sw | sw | fs_bcs_3v6_105c | shunt_before_make: shunt_lead_ns | 41.4 | at least 5 ns | met |
| beryl_sw | sw | fs_bcs_3v6_105c | shunt_after_break: shunt_lag_ns | 14.2 | at least 3 ns | met |
| beryl_ls | ls | ss_3v0_0c | ls_rise: t_rise_ns | 1.57 | at most 50 ns | met |
| beryl_ls | ls | ss_3v0_0c | ls_fall: t_fall_ns | 4.89 | at most 50 ns | met |
| beryl_ls | ls | ff_3v0_105c | ls_rise: t_rise_ns | 1.25 | at most 50 ns | met |
| beryl_ls | ls | ff_3v0_105c | ls_fall: t_fall_ns | 4.62 | at most 50 ns | met |
| beryl_ls | ls | ss_bcs_3v0_105c | ls_rise: t_rise_ns | 1.78 | at most 50 ns | met |
| beryl_ls | ls | ss_bcs_3v0_105c | ls_fall: t_fall_ns | 5.93 | at most 50 ns | met |
| beryl_ls | ls | ff_wcs_3v6_105c | ls_rise: t_rise_ns | 1.36 | at most 50 ns | met |
| beryl_ls | ls | ff_wcs_3v6_105c | ls_fall: t_fall_ns | 4.24 | at most 50 ns | met |
| beryl_ls | ls | sf_bcs_3v0_0c | ls_rise: t_rise_ns | 1.39 | at most 50 ns | met |
| beryl_ls | ls | sf_bcs_3v0_0c | ls_fall: t_fall_ns | 4.14 | at most 50 ns | met |
| beryl_ls | ls | sf_bcs_3v0_105c | ls_rise: t_rise_ns | 1.59 | at most 50 ns | met |
| beryl_ls | ls | sf_bcs_3v0_105c | ls_fall: t_fall_ns | 5.24 | at most 50 ns | met |
| beryl_ls | ls | sf_bcs_3v6_0c | ls_rise: t_rise_ns | 1.57 | at most 50 ns | met |
| beryl_ls | ls | sf_bcs_3v6_0c | ls_fall: t_fall_ns | 4.04 | at most 50 ns | met |
| beryl_ls | ls | sf_bcs_3v6_105c | ls_rise: t_rise_ns | 1.8 | at most 50 ns | met |
| beryl_ls | ls | sf_bcs_3v6_105c | ls_fall: t_fall_ns | 4.99 | at most 50 ns | met |
| beryl_ls | ls | fs_bcs_3v0_0c | ls_rise: t_rise_ns | 1.18 | at most 50 ns | met |
| beryl_ls | ls | fs_bcs_3v0_0c | ls_fall: t_fall_ns | 4.16 | at most 50 ns | met |
| beryl_ls | ls | fs_bcs_3v0_105c | ls_rise: t_rise_ns | 1.38 | at most 50 ns | met |
| beryl_ls | ls | fs_bcs_3v0_105c | ls_fall: t_fall_ns | 5.19 | at most 50 ns | met |
| beryl_ls | ls | fs_bcs_3v6_0c | ls_rise: t_rise_ns | 1.28 | at most 50 ns | met |
| beryl_ls | ls | fs_bcs_3v6_0c | ls_fall: t_fall_ns | 3.89 | at most 50 ns | met |
| beryl_ls | ls | fs_bcs_3v6_105c | ls_rise: t_rise_ns | 1.51 | at most 50 ns | met |
| beryl_ls | ls | fs_bcs_3v6_105c | ls_fall: t_fall_ns | 4.76 | at most 50 ns | met |
| beryl_ota, beryl_bias | loop | ss_3v0_0c | pm: pm_deg (10p / 30p) | 86.3 / 72.5 | at least 55 deg | met |
| beryl_ota, beryl_bias | loop | ss_3v0_0c | gain_low: gain_lo_db (30p) | 80.7 | at least 60 dB | met |
| beryl_ota, beryl_bias | loop | ff_3v0_105c | pm: pm_deg (10p / 30p) | 76 / 60.7 | at least 55 deg | met |
| beryl_ota, beryl_bias | loop | ff_3v0_105c | gain_low: gain_lo_db (30p) | 75.1 | at least 60 dB | met |
| beryl_ota, beryl_bias | loop | ss_bcs_3v0_105c | pm: pm_deg (10p / 30p) | 76.2 / 61 | at least 55 deg | met |
| beryl_ota, beryl_bias | loop | ss_bcs_3v0_105c | gain_low: gain_lo_db (30p) | 75.7 | at least 60 dB | met |
| beryl_ota, beryl_bias | loop | ff_wcs_3v6_105c | pm: pm_deg (10p / 30p) | 83.1 / 69.2 | at least 55 deg | met |
| beryl_ota, beryl_bias | loop | ff_wcs_3v6_105c | gain_low: gain_lo_db (30p) | 74.8 | at least 60 dB | met |
| beryl_ota, beryl_bias | loop | sf_bcs_3v0_0c | pm: pm_deg (10p / 30p) | 78.4 / 62.9 | at least 55 deg | met |
| beryl_ota, beryl_bias | loop | sf_bcs_3v0_0c | gain_low: gain_lo_db (30p) | 80.6 | at least 60 dB | met |
| beryl_ota, beryl_bias | loop | sf_bcs_3v0_105c | pm: pm_deg (10p / 30p) | 76 / 60.6 | at least 55 deg | met |
| beryl_ota, beryl_bias | loop | sf_bcs_3v0_105c | gain_low: gain_lo_db (30p) | 75.5 | at least 60 dB | met |
| beryl_ota, beryl_bias | loop | sf_bcs_3v6_0c | pm: pm_deg (10p / 30p) | 78.5 / 63 | at least 55 deg | met |
| beryl_ota, beryl_bias | loop | sf_bcs_3v6_0c | gain_low: gain_lo_db (30p) | 80.1 | at least 60 dB | met |
| beryl_ota, beryl_bias | loop | sf_bcs_3v6_105c | pm: pm_deg (10p / 30p) | 75.9 / 60.5 | at least 55 deg | met |
| beryl_ota, beryl_bias | loop | sf_bcs_3v6_105c | gain_low: gain_lo_db (30p) | 75.2 | at least 60 dB | met |
| beryl_ota, beryl_bias | loop | fs_bcs_3v0_0c | pm: pm_deg (10p / 30p) | 78.7 / 63.5 | at least 55 deg | met |
| beryl_ota, beryl_bias | loop | fs_bcs_3v0_0c | gain_low: gain_lo_db (30p) | 80.5 | at least 60 dB | met |
| beryl_ota, beryl_bias | loop | fs_bcs_3v0_105c | pm: pm_deg (10p / 30p) | 76.3 / 61.1 | at least 55 deg | met |
| beryl_ota, beryl_bias | loop | fs_bcs_3v0_105c | gain_low: gain_lo_db (30p) | 75.4 | at least 60 dB | met |
| beryl_ota, beryl_bias | loop | fs_bcs_3v6_0c | pm: pm_deg (10p / 30p) | 78.8 / 63.5 | at least 55 deg | met |
| beryl_ota, beryl_bias | loop | fs_bcs_3v6_0c | gain_low: gain_lo_db (30p) | 80 | at least 60 dB | met |
| beryl_ota, beryl_bias | loop | fs_bcs_3v6_105c | pm: pm_deg (10p / 30p) | 76.2 / 61 | at least 55 deg | met |
| beryl_ota, beryl_bias | loop | fs_bcs_3v6_105c | gain_low: gain_lo_db (30p) | 75 | at least 60 dB | met |
| beryl_ota, beryl_bias | slew | ss_3v0_0c | slew_up: sr_up_vus | 2.93 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | ss_3v0_0c | slew_down: sr_dn_vus | 2.98 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | ff_3v0_105c | slew_up: sr_up_vus | 3.57 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | ff_3v0_105c | slew_down: sr_dn_vus | 3.62 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | ss_bcs_3v0_105c | slew_up: sr_up_vus | 3.56 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | ss_bcs_3v0_105c | slew_down: sr_dn_vus | 3.6 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | ff_wcs_3v6_105c | slew_up: sr_up_vus | 2.96 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | ff_wcs_3v6_105c | slew_down: sr_dn_vus | 3 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | sf_bcs_3v0_0c | slew_up: sr_up_vus | 3.57 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | sf_bcs_3v0_0c | slew_down: sr_dn_vus | 3.63 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | sf_bcs_3v0_105c | slew_up: sr_up_vus | 3.57 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | sf_bcs_3v0_105c | slew_down: sr_dn_vus | 3.61 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | sf_bcs_3v6_0c | slew_up: sr_up_vus | 3.59 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | sf_bcs_3v6_0c | slew_down: sr_dn_vus | 3.65 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | sf_bcs_3v6_105c | slew_up: sr_up_vus | 3.59 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | sf_bcs_3v6_105c | slew_down: sr_dn_vus | 3.63 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | fs_bcs_3v0_0c | slew_up: sr_up_vus | 3.56 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | fs_bcs_3v0_0c | slew_down: sr_dn_vus | 3.62 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | fs_bcs_3v0_105c | slew_up: sr_up_vus | 3.56 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | fs_bcs_3v0_105c | slew_down: sr_dn_vus | 3.61 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | fs_bcs_3v6_0c | slew_up: sr_up_vus | 3.58 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | fs_bcs_3v6_0c | slew_down: sr_dn_vus | 3.64 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | fs_bcs_3v6_105c | slew_up: sr_up_vus | 3.58 | at least 2 V/us | met |
| beryl_ota, beryl_bias | slew | fs_bcs_3v6_105c | slew_down: sr_dn_vus | 3.63 | at least 2 V/us | met |
| beryl_pdls | pdls_loss | ss_3v0_0c | pdls_failsafe: t_failsafe_us | 0.351 | at most 10 us | met |
| beryl_pdls | pdls_loss | ff_3v0_105c | pdls_failsafe: t_failsafe_us | 0.523 | at most 10 us | met |
| beryl_pdls | pdls_loss | ss_bcs_3v0_105c | pdls_failsafe: t_failsafe_us | 0.433 | at most 10 us | met |
| beryl_pdls | pdls_loss | ff_wcs_3v6_105c | pdls_failsafe: t_failsafe_us | 0.497 | at most 10 us | met |
| beryl_pdls | pdls_loss | sf_bcs_3v0_0c | pdls_failsafe: t_failsafe_us | 0.366 | at most 10 us | met |
| beryl_pdls | pdls_loss | sf_bcs_3v0_105c | pdls_failsafe: t_failsafe_us | 0.448 | at most 10 us | met |
| beryl_pdls | pdls_loss | sf_bcs_3v6_0c | pdls_failsafe: t_failsafe_us | 0.346 | at most 10 us | met |
| beryl_pdls | pdls_loss | sf_bcs_3v6_105c | pdls_failsafe: t_failsafe_us | 0.422 | at most 10 us | met |
| beryl_pdls | pdls_loss | fs_bcs_3v0_0c | pdls_failsafe: t_failsafe_us | 0.432 | at most 10 us | met |
| beryl_pdls | pdls_loss | fs_bcs_3v0_105c | pdls_failsafe: t_failsafe_us | 0.508 | at most 10 us | met |
| beryl_pdls | pdls_loss | fs_bcs_3v6_0c | pdls_failsafe: t_failsafe_us | 0.41 | at most 10 us | met |
| beryl_pdls | pdls_loss | fs_bcs_3v6_105c | pdls_failsafe: t_failsafe_us | 0.481 | at most 10 us | met |
| beryl_div | div | ss_bcs_3v0_105c | resid_mv (tap residual, no mismatch) | 0.000613 mV | none here; div_match is held at tt with mismatch | note |
| beryl_div | div | ff_wcs_3v6_105c | resid_mv (tap residual, no mismatch) | 0.000667 mV | none here; div_match is held at tt with mismatch | note |

## Misses

None: every run completed, and every row is met at every crossing run.
