# Corner crossings

Each block's shortest bench, run once beyond the three signed-off corners by `make crossings`
(`benches/crossings.py`, which wrote this file). Every line that a run printed is kept, failures
too. Source: schematic. Each section names the revision and the day of its runs; `make crossings
BENCHES=...` runs some benches again and keeps the other sections as they were.

## coils (coil bench)

Run on da5b59a, 2026-12-23.

ss devices, 1.14 V, -40 C, `signoff sim benches/crossings.toml coil --corner slow --at temp=-40`, exit 0:

```
coil slow temp=-40.0: q_vco=9.9908, q_ilfd=9.9906
row coil_q_vco, met: 9.990752 (at most 10.05) at slow temp=-40.0
row coil_q_ilfd, met: 9.990572 (at most 10.05) at slow temp=-40.0
```

ff devices, 1.14 V, 125 C, `signoff sim benches/crossings.toml coil --corner fast --at temp=125 --at vdd=1.14`, exit 0:

```
coil fast temp=125.0 vdd=1.14: q_vco=9.9908, q_ilfd=9.9906
row coil_q_vco, met: 9.990752 (at most 10.05) at fast temp=125.0 vdd=1.14
row coil_q_ilfd, met: 9.990572 (at most 10.05) at fast temp=125.0 vdd=1.14
```

ss devices with bcs passives, 1.14 V, 125 C, `signoff sim benches/crossings.toml coil --corner slow_bcs`, exit 0:

```
coil slow_bcs: q_vco=9.9908, q_ilfd=9.9906
row coil_q_vco, met: 9.990752 (at most 10.05) at slow_bcs
row coil_q_ilfd, met: 9.990572 (at most 10.05) at slow_bcs
```

ff devices with wcs passives, 1.26 V, -40 C, `signoff sim benches/crossings.toml coil --corner fast_wcs`, exit 0:

```
coil fast_wcs: q_vco=9.9908, q_ilfd=9.9906
row coil_q_vco, met: 9.990752 (at most 10.05) at fast_wcs
row coil_q_ilfd, met: 9.990572 (at most 10.05) at fast_wcs
```

## vco (vco bench)

Run on da5b59a, 2026-12-23.

ss devices, 1.14 V, -40 C, `signoff sim benches/crossings.toml vco --corner slow --at temp=-40`, exit 0:

```
vco slow temp=-40.0: f_lo_ghz=7.1428, f_hi_ghz=8.499, overlap_codes=3.196, kv_mhz_v=609.5, kv_low_mhz_v=916.4, kv_high_mhz_v=275.1, pushing_mhz_v=-157.29, vtail_v=0.9266, amplitude_v=0.6693, i_vco_ma=1.757, i_bias_ma=0.289
row vco_low_end, met on the schematic: 7.1428 GHz (at most 7.8) at slow temp=-40.0
row vco_high_end, met on the schematic: 8.499 GHz (at least 8.2) at slow temp=-40.0
row vco_band_overlap, met on the schematic: 3.196 codes (at least 1) at slow temp=-40.0
```

ff devices, 1.14 V, 125 C, `signoff sim benches/crossings.toml vco --corner fast --at temp=125 --at vdd=1.14`, exit 0:

```
vco fast temp=125.0 vdd=1.14: f_lo_ghz=7.5626, f_hi_ghz=8.822, overlap_codes=4.326, kv_mhz_v=660.2, kv_low_mhz_v=648.4, kv_high_mhz_v=533.5, pushing_mhz_v=-297.83, vtail_v=0.8754, amplitude_v=0.7091, i_vco_ma=3.052, i_bias_ma=0.478
row vco_low_end, met on the schematic: 7.5626 GHz (at most 7.8) at fast temp=125.0 vdd=1.14
row vco_high_end, met on the schematic: 8.822 GHz (at least 8.2) at fast temp=125.0 vdd=1.14
row vco_band_overlap, met on the schematic: 4.326 codes (at least 1) at fast temp=125.0 vdd=1.14
```

ss devices with bcs passives, 1.14 V, 125 C, `signoff sim benches/crossings.toml vco --corner slow_bcs`, exit 0:

```
vco slow_bcs temp=-40: f_lo_ghz=7.6577, f_hi_ghz=8.9689, overlap_codes=4.265, kv_mhz_v=615.3, kv_low_mhz_v=778.7, kv_high_mhz_v=391, pushing_mhz_v=-235.05, vtail_v=0.9732, amplitude_v=0.7742, i_vco_ma=2.073, i_bias_ma=0.34
vco slow_bcs temp=125: f_lo_ghz=7.6428, f_hi_ghz=8.9529, overlap_codes=4.478, kv_mhz_v=729.9, kv_low_mhz_v=645.1, kv_high_mhz_v=562, pushing_mhz_v=-419, vtail_v=0.9607, amplitude_v=0.6805, i_vco_ma=2.37, i_bias_ma=0.393
row vco_low_end, met on the schematic: 7.6577 GHz (at most 7.8) at slow_bcs temp=-40; 2 values from 7.6428 to 7.6577
row vco_high_end, met on the schematic: 8.9529 GHz (at least 8.2) at slow_bcs temp=125; 2 values from 8.9529 to 8.9689
row vco_band_overlap, met on the schematic: 4.265 codes (at least 1) at slow_bcs temp=-40; 2 values from 4.265 to 4.478
```

ff devices with wcs passives, 1.26 V, -40 C, `signoff sim benches/crossings.toml vco --corner fast_wcs`, exit 0:

```
vco fast_wcs temp=-40: f_lo_ghz=7.1053, f_hi_ghz=8.3918, overlap_codes=2.7, kv_mhz_v=299.2, kv_low_mhz_v=756.7, kv_high_mhz_v=89.6, pushing_mhz_v=-72.74, vtail_v=0.8043, amplitude_v=0.6564, i_vco_ma=1.939, i_bias_ma=0.408
vco fast_wcs temp=125: f_lo_ghz=7.068, f_hi_ghz=8.3864, overlap_codes=3.443, kv_mhz_v=526.5, kv_low_mhz_v=727.8, kv_high_mhz_v=280.2, pushing_mhz_v=-139.7, vtail_v=0.8384, amplitude_v=0.6797, i_vco_ma=2.766, i_bias_ma=0.462
row vco_low_end, met on the schematic: 7.1053 GHz (at most 7.8) at fast_wcs temp=-40; 2 values from 7.068 to 7.1053
row vco_high_end, met on the schematic: 8.3864 GHz (at least 8.2) at fast_wcs temp=125; 2 values from 8.3864 to 8.3918
row vco_band_overlap, met on the schematic: 2.7 codes (at least 1) at fast_wcs temp=-40; 2 values from 2.7 to 3.443
```

## ilfd (ilfd bench)

Run on efaa79c, 2026-12-23.

ss devices, 1.14 V, -40 C, `signoff sim benches/crossings.toml ilfd --corner slow --at temp=-40`, exit 1:

```
ilfd slow temp=-40.0: code=1, below_pct=1, above_pct=2.5, drain_swing_v=0.113, drain_cm_v=0.595, tap_v=0.11, ilfd_ma=2.17, other_blocks_ma=6.87, cpu_s=738
row ilfd_lock_below, missed on the schematic: 1 % (at least 2) at slow temp=-40.0
row ilfd_lock_above, met on the schematic: 2.5 % (at least 2) at slow temp=-40.0
```

ff devices, 1.14 V, 125 C, `signoff sim benches/crossings.toml ilfd --corner fast --at temp=125 --at vdd=1.14`, exit 1:

```
ilfd fast temp=125.0 vdd=1.14: code=3, below_pct=0.5, above_pct=2, drain_swing_v=0.14, drain_cm_v=0.45, tap_v=0.144, ilfd_ma=3.56, other_blocks_ma=12.7, cpu_s=698
row ilfd_lock_below, missed on the schematic: 0.5 % (at least 2) at fast temp=125.0 vdd=1.14
row ilfd_lock_above, met on the schematic: 2 % (at least 2) at fast temp=125.0 vdd=1.14
```

ss devices with bcs passives, 1.14 V, 125 C, `signoff sim benches/crossings.toml ilfd --corner slow_bcs`, exit 1:

```
ilfd slow_bcs: the command of bench ilfd exited with 1: ilfd bench failed: no code divides 8.0 GHz by two; see build/crossings/ilfd_2/spec/ilfd/slow_bcs/command.log
row ilfd_lock_below, not measured: 1 of 1 runs gave no value: at slow_bcs, the command of bench ilfd exited with 1: ilfd bench failed: no code divides 8.0 GHz by two; see build/crossings/ilfd_2/spec/ilfd/slow_bcs/command.log
row ilfd_lock_above, not measured: 1 of 1 runs gave no value: at slow_bcs, the command of bench ilfd exited with 1: ilfd bench failed: no code divides 8.0 GHz by two; see build/crossings/ilfd_2/spec/ilfd/slow_bcs/command.log
```

ff devices with wcs passives, 1.26 V, -40 C, `signoff sim benches/crossings.toml ilfd --corner fast_wcs`, exit 0:

```
ilfd fast_wcs: code=5, below_pct=3.5, above_pct=4.5, drain_swing_v=0.183, drain_cm_v=0.519, tap_v=0.241, ilfd_ma=3.96, other_blocks_ma=11.46, cpu_s=751
row ilfd_lock_below, met on the schematic: 3.5 % (at least 2) at fast_wcs
row ilfd_lock_above, met on the schematic: 4.5 % (at least 2) at fast_wcs
```

## sspd (detector bench)

Run on 540bebd, 2026-12-23.

ss devices, 1.14 V, -40 C, `signoff sim benches/crossings.toml detector --corner slow --at temp=-40`, exit 0:

```
detector slow temp=-40.0: kpd_ua_rad_low=0.2553, kpd_ua_rad_high=0.2622, offset_na_low=20.03, offset_na_high=-13.44, null_ps=-35.47
```

ff devices, 1.14 V, 125 C, `signoff sim benches/crossings.toml detector --corner fast --at temp=125 --at vdd=1.14`, exit 0:

```
detector fast temp=125.0 vdd=1.14: kpd_ua_rad_low=0.6525, kpd_ua_rad_high=0.6705, offset_na_low=113.94, offset_na_high=11.92, null_ps=-23.87
```

ss devices with bcs passives, 1.14 V, 125 C, `signoff sim benches/crossings.toml detector --corner slow_bcs`, exit 0:

```
detector slow_bcs: kpd_ua_rad_low=0.4526, kpd_ua_rad_high=0.4567, offset_na_low=41.97, offset_na_high=-5.97, null_ps=-37.26
```

ff devices with wcs passives, 1.26 V, -40 C, `signoff sim benches/crossings.toml detector --corner fast_wcs`, exit 0:

```
detector fast_wcs: kpd_ua_rad_low=0.4105, kpd_ua_rad_high=0.4269, offset_na_low=52.53, offset_na_high=-3.12, null_ps=-15.77
```

## pfd_cp (pfd bench)

Run on da5b59a, 2026-12-23.

ss devices, 1.14 V, -40 C, `signoff sim benches/crossings.toml pfd --corner slow --at temp=-40`, exit 1:

```
pfd slow temp=-40.0: the command of bench pfd exited with 1: pfd bench failed: fewer than three offsets beyond 2.147e-09; see build/crossings/pfd_0/spec/pfd/slow_temp_-40.0/command.log
```

ff devices, 1.14 V, 125 C, `signoff sim benches/crossings.toml pfd --corner fast --at temp=125 --at vdd=1.14`, exit 1:

```
pfd fast temp=125.0 vdd=1.14: the command of bench pfd exited with 1: pfd bench failed: the pump acts at every offset down to 6.298e-10; see build/crossings/pfd_1/spec/pfd/fast_temp_125.0_vdd_1.14/command.log
```

ss devices with bcs passives, 1.14 V, 125 C, `signoff sim benches/crossings.toml pfd --corner slow_bcs`, exit 1:

```
pfd slow_bcs: the command of bench pfd exited with 1: pfd bench failed: the pump acts at every offset down to 1.138e-09; see build/crossings/pfd_2/spec/pfd/slow_bcs/command.log
```

ff devices with wcs passives, 1.26 V, -40 C, `signoff sim benches/crossings.toml pfd --corner fast_wcs`, exit 1:

```
pfd fast_wcs: the command of bench pfd exited with 1: pfd bench failed: fewer than three offsets beyond 1.687e-09; see build/crossings/pfd_3/spec/pfd/fast_wcs/command.log
```

## cml_div2 (divider bench)

Run on a80ec07, 2026-12-23.

ss devices, 1.14 V, -40 C, `signoff sim benches/crossings.toml divider --corner slow --at temp=-40`, exit 0:

```
divider slow temp=-40.0: f_max_ghz=10.5, f_min_ghz=3, current_ma=2.394
```

ff devices, 1.14 V, 125 C, `signoff sim benches/crossings.toml divider --corner fast --at temp=125 --at vdd=1.14`, exit 0:

```
divider fast temp=125.0 vdd=1.14: f_max_ghz=12, f_min_ghz=6, current_ma=4.538
```

ss devices with bcs passives, 1.14 V, 125 C, `signoff sim benches/crossings.toml divider --corner slow_bcs`, exit 0:

```
divider slow_bcs: f_max_ghz=10, f_min_ghz=3, current_ma=3.188
```

ff devices with wcs passives, 1.26 V, -40 C, `signoff sim benches/crossings.toml divider --corner fast_wcs`, exit 0:

```
divider fast_wcs: f_max_ghz=12, f_min_ghz=3, current_ma=3.694
```

## refbuf (refbuf bench)

Run on da5b59a, 2026-12-23.

ss devices, 1.14 V, -40 C, `signoff sim benches/crossings.toml refbuf --corner slow --at temp=-40`, exit 0:

```
refbuf slow temp=-40.0: delay_ps=119.85, pushing_ps_v=-211.7, pushing_static_ps_v=-211.7, pushing_ripple_ps_v=-152.7, settle_ns=12.45, skew_ps=-2.17, current_ma=0.103
```

ff devices, 1.14 V, 125 C, `signoff sim benches/crossings.toml refbuf --corner fast --at temp=125 --at vdd=1.14`, exit 0:

```
refbuf fast temp=125.0 vdd=1.14: delay_ps=78.16, pushing_ps_v=-111.4, pushing_static_ps_v=-111.4, pushing_ripple_ps_v=-79.1, settle_ns=7.78, skew_ps=-4.12, current_ma=0.178
```

ss devices with bcs passives, 1.14 V, 125 C, `signoff sim benches/crossings.toml refbuf --corner slow_bcs`, exit 0:

```
refbuf slow_bcs: delay_ps=119.1, pushing_ps_v=-182.4, pushing_static_ps_v=-182.4, pushing_ripple_ps_v=-143.9, settle_ns=7.98, skew_ps=-4.94, current_ma=0.109
```

ff devices with wcs passives, 1.26 V, -40 C, `signoff sim benches/crossings.toml refbuf --corner fast_wcs`, exit 0:

```
refbuf fast_wcs: delay_ps=68.11, pushing_ps_v=-99.6, pushing_static_ps_v=-99.6, pushing_ripple_ps_v=-54.1, settle_ns=11.64, skew_ps=-1.46, current_ma=0.149
```
