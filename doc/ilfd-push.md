# ILFD supply pushing

The trimmed code's supply pushing from the ILFD bench run with `--push` by `make ilfd-push`
(`benches/ilfd_edges.py push`, which wrote this file): 20 MHz of ripple on the ILFD's and
cml_buf's supply with the code locked at 8.0 GHz, turned into a free-running shift by Adler's
equation with the edges that the same run found, at each corner's own temperature and at the
other end. Every line that a run printed is kept,
failures too. Source: schematic. Written 2026-12-24.

## typ at -40 C

`signoff sim benches/ilfd_edges.toml ilfd_push --corner typ -j 1 --at temp=-40`, exit 0:

```
code 0 at 8.0 GHz: locked, drift 0.11 ps, swing 0.449 V (-0.5% a window), output 3.9999 GHz
code 1 at 8.0 GHz: locked, drift 0.03 ps, swing 0.529 V (-0.1% a window), output 4.0000 GHz
code 2 at 8.0 GHz: locked, drift 0.02 ps, swing 0.563 V (-0.1% a window), output 4.0000 GHz
code 3 at 8.0 GHz: locked, drift 0.02 ps, swing 0.558 V (-0.0% a window), output 4.0000 GHz
code 4 at 8.0 GHz: locked, drift 0.02 ps, swing 0.516 V (-0.0% a window), output 4.0000 GHz
code 5 at 8.0 GHz: locked, drift 0.03 ps, swing 0.475 V (+0.0% a window), output 4.0000 GHz
code 6 at 8.0 GHz: locked, drift 0.04 ps, swing 0.428 V (+0.0% a window), output 4.0000 GHz
code 7 at 8.0 GHz: locked, drift 0.05 ps, swing 0.387 V (+0.0% a window), output 4.0000 GHz
inj 0.250 V and injd 0.247 V peak at code 3
out_swing_v = 0.513
code 3 at 7.8400 GHz (-2.00 %): locked, drift 0.04 ps, swing 0.547 V, ilfd 1.131 mA
code 3 at 7.6800 GHz (-4.00 %): locked, drift 0.08 ps, swing 0.430 V, ilfd 1.124 mA
code 3 at 7.5200 GHz (-6.00 %): locked, drift 0.10 ps, swing 0.260 V, ilfd 1.113 mA
code 3 at 7.3600 GHz (-8.00 %): drifts 1531.19 ps in a window; swing 0.007 V; swing falls 13.4% a window, drift 1531.19 ps, swing 0.007 V, ilfd 1.099 mA
code 3 at 7.4400 GHz (-7.00 %): drifts 5.64 ps in a window; swing 0.085 V, drift 5.64 ps, swing 0.086 V, ilfd 1.097 mA
code 3 at 7.4800 GHz (-6.50 %): locked, drift 0.14 ps, swing 0.181 V, ilfd 1.102 mA
code 3 at 8.1600 GHz (+2.00 %): locked, drift 0.08 ps, swing 0.466 V, ilfd 1.135 mA
code 3 at 8.3200 GHz (+4.00 %): locked, drift 0.13 ps, swing 0.344 V, ilfd 1.117 mA
code 3 at 8.4800 GHz (+6.00 %): locked, drift 0.20 ps, swing 0.219 V, ilfd 1.107 mA
code 3 at 8.6400 GHz (+8.00 %): drifts 900.46 ps in a window; swing 0.004 V, drift 900.46 ps, swing 0.004 V, ilfd 1.100 mA
code 3 at 8.5600 GHz (+7.00 %): locked, drift 0.22 ps, swing 0.140 V, ilfd 1.103 mA
code 3 at 8.6000 GHz (+7.50 %): drifts 914.13 ps in a window; swing 0.004 V, drift 914.13 ps, swing 0.004 V, ilfd 1.101 mA
ilfd current over 9 locked runs of code 3: 1.102 to 1.139 mA, against 10 %
ilfd_current_spread_pct = 3.26
gp against dp at 4.0 GHz: -164.0 degrees, amplitude ratio 0.916
pmos_uw = 234.1
pair_uw = 157.0
gp_dp_deg = -164.0
push run: 0.193 rad/V at dp and dn, 0.299 rad/V at outp and outn, ripple 10.00 mV, 0.9 CPU-minutes; 1.353 %/V against the 1.5 %/V sub-budget
ilfd typ: code 3, locked 7.4800 to 8.5600 GHz, failed at 7.4400 and 8.6000 GHz; 8.7 CPU-minutes over 14 runs
code = 3
below_pct = 6.50
above_pct = 7.00
drain_swing_v = 0.281
drain_cm_v = 0.735
ilfd_ma = 1.14
other_blocks_ma = 11.38
ilfd_push_pct_v = 1.353
cpu_s = 521
ilfd_push typ temp=-40.0: out_swing_v=0.513, ilfd_current_spread_pct=3.26, pmos_uw=234.1, pair_uw=157, gp_dp_deg=-164, code=3, below_pct=6.5, above_pct=7, drain_swing_v=0.281, drain_cm_v=0.735, ilfd_ma=1.14, other_blocks_ma=11.38, ilfd_push_pct_v=1.353, cpu_s=521
```

## typ at 125 C

`signoff sim benches/ilfd_edges.toml ilfd_push --corner typ -j 1 --at temp=125`, exit 0:

```
code 0 at 8.0 GHz: locked, drift 0.08 ps, swing 0.450 V (-0.2% a window), output 4.0000 GHz
code 1 at 8.0 GHz: locked, drift 0.03 ps, swing 0.519 V (+0.0% a window), output 4.0000 GHz
code 2 at 8.0 GHz: locked, drift 0.02 ps, swing 0.549 V (+0.0% a window), output 4.0000 GHz
code 3 at 8.0 GHz: locked, drift 0.02 ps, swing 0.557 V (-0.0% a window), output 4.0000 GHz
code 4 at 8.0 GHz: locked, drift 0.02 ps, swing 0.545 V (+0.0% a window), output 4.0000 GHz
code 5 at 8.0 GHz: locked, drift 0.02 ps, swing 0.525 V (-0.0% a window), output 4.0000 GHz
code 6 at 8.0 GHz: locked, drift 0.03 ps, swing 0.487 V (-0.0% a window), output 4.0000 GHz
code 7 at 8.0 GHz: locked, drift 0.03 ps, swing 0.440 V (-0.0% a window), output 4.0001 GHz
inj 0.231 V and injd 0.231 V peak at code 3
out_swing_v = 0.477
code 3 at 7.8400 GHz (-2.00 %): locked, drift 0.03 ps, swing 0.533 V, ilfd 1.730 mA
code 3 at 7.6800 GHz (-4.00 %): locked, drift 0.06 ps, swing 0.406 V, ilfd 1.731 mA
code 3 at 7.5200 GHz (-6.00 %): drifts 1735.38 ps in a window; swing 0.005 V; swing falls 42.5% a window, drift 1735.38 ps, swing 0.005 V, ilfd 1.724 mA
code 3 at 7.6000 GHz (-5.00 %): drifts 4.93 ps in a window; swing falls 4.1% a window, drift 4.93 ps, swing 0.137 V, ilfd 1.723 mA
code 3 at 7.6400 GHz (-4.50 %): locked, drift 0.09 ps, swing 0.316 V, ilfd 1.728 mA
code 3 at 8.1600 GHz (+2.00 %): locked, drift 0.04 ps, swing 0.522 V, ilfd 1.737 mA
code 3 at 8.3200 GHz (+4.00 %): locked, drift 0.07 ps, swing 0.409 V, ilfd 1.732 mA
code 3 at 8.4800 GHz (+6.00 %): drifts 180.35 ps in a window; swing 0.015 V; swing falls 38.3% a window, drift 180.35 ps, swing 0.015 V, ilfd 1.724 mA
code 3 at 8.4000 GHz (+5.00 %): locked, drift 0.12 ps, swing 0.312 V, ilfd 1.730 mA
code 3 at 8.4400 GHz (+5.50 %): locked, drift 0.18 ps, swing 0.237 V, ilfd 1.729 mA
ilfd current over 8 locked runs of code 3: 1.728 to 1.737 mA, against 10 %
ilfd_current_spread_pct = 0.57
gp against dp at 4.0 GHz: -161.3 degrees, amplitude ratio 0.891
pmos_uw = 299.0
pair_uw = 147.8
gp_dp_deg = -161.3
push run: 0.084 rad/V at dp and dn, 0.325 rad/V at outp and outn, ripple 10.00 mV, 0.9 CPU-minutes; 0.438 %/V against the 1.5 %/V sub-budget
ilfd typ: code 3, locked 7.6400 to 8.4400 GHz, failed at 7.6000 and 8.4800 GHz; 8.5 CPU-minutes over 12 runs
code = 3
below_pct = 4.50
above_pct = 5.50
drain_swing_v = 0.280
drain_cm_v = 0.751
ilfd_ma = 1.73
other_blocks_ma = 13.53
ilfd_push_pct_v = 0.438
cpu_s = 509
ilfd_push typ temp=125.0: out_swing_v=0.477, ilfd_current_spread_pct=0.57, pmos_uw=299, pair_uw=147.8, gp_dp_deg=-161.3, code=3, below_pct=4.5, above_pct=5.5, drain_swing_v=0.28, drain_cm_v=0.751, ilfd_ma=1.73, other_blocks_ma=13.53, ilfd_push_pct_v=0.438, cpu_s=509
```

## slow at 125 C

`signoff sim benches/ilfd_edges.toml ilfd_push --corner slow -j 1 --at temp=125`, exit 1:

```
code 0 at 8.0 GHz: locked, drift 0.02 ps, swing 0.470 V (-0.7% a window), output 4.0000 GHz
code 1 at 8.0 GHz: locked, drift 0.03 ps, swing 0.445 V (+0.0% a window), output 4.0000 GHz
code 2 at 8.0 GHz: locked, drift 0.04 ps, swing 0.370 V (+0.0% a window), output 4.0000 GHz
code 3 at 8.0 GHz: locked, drift 0.05 ps, swing 0.255 V (+0.1% a window), output 4.0001 GHz
code 4 at 8.0 GHz: drifts 109.01 ps in a window; swing 0.010 V; swing falls 45.1% a window, drift 109.01 ps, swing 0.010 V (-45.1% a window), output 4.0345 GHz
code 5 at 8.0 GHz: drifts 1174.27 ps in a window; swing 0.003 V, drift 1174.27 ps, swing 0.003 V (-0.7% a window), output 5.6623 GHz
code 6 at 8.0 GHz: drifts 1174.57 ps in a window; swing 0.003 V, drift 1174.57 ps, swing 0.003 V (-0.0% a window), output 5.6629 GHz
code 7 at 8.0 GHz: drifts 1170.86 ps in a window; swing 0.003 V, drift 1170.86 ps, swing 0.003 V (+0.1% a window), output 5.6531 GHz
inj 0.184 V and injd 0.181 V peak at code 1
out_swing_v = 0.345
code 1 at 7.8400 GHz (-2.00 %): locked, drift 0.02 ps, swing 0.457 V, ilfd 1.319 mA
code 1 at 7.6800 GHz (-4.00 %): locked, drift 0.07 ps, swing 0.223 V, ilfd 1.305 mA
code 1 at 7.5200 GHz (-6.00 %): drifts 404.50 ps in a window; swing 0.006 V; swing falls 36.5% a window, drift 404.50 ps, swing 0.006 V, ilfd 1.300 mA
code 1 at 7.6000 GHz (-5.00 %): drifts 48.05 ps in a window; swing 0.014 V; swing falls 4.3% a window, drift 48.05 ps, swing 0.014 V, ilfd 1.298 mA
code 1 at 7.6400 GHz (-4.50 %): drifts 7.82 ps in a window; swing 0.037 V, drift 7.82 ps, swing 0.061 V, ilfd 1.300 mA
code 1 at 8.1600 GHz (+2.00 %): locked, drift 0.08 ps, swing 0.291 V, ilfd 1.314 mA
code 1 at 8.3200 GHz (+4.00 %): drifts 107.07 ps in a window; swing 0.027 V; swing falls 22.4% a window, drift 107.07 ps, swing 0.027 V, ilfd 1.299 mA
code 1 at 8.2400 GHz (+3.00 %): drifts 76.69 ps in a window; swing 0.028 V, drift 76.69 ps, swing 0.028 V, ilfd 1.299 mA
code 1 at 8.2000 GHz (+2.50 %): locked, drift 0.11 ps, swing 0.219 V, ilfd 1.307 mA
ilfd current over 5 locked runs of code 1: 1.305 to 1.322 mA, against 10 %
ilfd_current_spread_pct = 1.35
gp against dp at 4.0 GHz: -162.8 degrees, amplitude ratio 0.992
pmos_uw = 190.9
pair_uw = 90.5
gp_dp_deg = -162.8
ilfd bench: 6.5 CPU-minutes over 11 runs
ilfd bench failed: code 1 loses lock under the supply ripple: drifts 0.55 ps over the cycle
ilfd_push slow temp=125.0: the command of bench ilfd_push exited with 1: ilfd bench failed: code 1 loses lock under the supply ripple: drifts 0.55 ps over the cycle; see build/ilfd-push/slow_125c/spec/ilfd_push/slow_temp_125.0/command.log
```

## slow at -40 C

`signoff sim benches/ilfd_edges.toml ilfd_push --corner slow -j 1 --at temp=-40`, exit 1:

```
code 0 at 8.0 GHz: locked, drift 0.04 ps, swing 0.436 V (-2.1% a window), output 4.0000 GHz
code 1 at 8.0 GHz: locked, drift 0.04 ps, swing 0.375 V (+0.2% a window), output 4.0000 GHz
code 2 at 8.0 GHz: locked, drift 0.03 ps, swing 0.305 V (+0.3% a window), output 4.0000 GHz
code 3 at 8.0 GHz: locked, drift 0.05 ps, swing 0.246 V (+0.3% a window), output 4.0000 GHz
code 4 at 8.0 GHz: locked, drift 0.25 ps, swing 0.157 V (+1.0% a window), output 3.9999 GHz
code 5 at 8.0 GHz: drifts 905.92 ps in a window; swing 0.003 V, drift 905.92 ps, swing 0.003 V (+1.3% a window), output 5.2681 GHz
code 6 at 8.0 GHz: drifts 910.00 ps in a window; swing 0.003 V, drift 910.00 ps, swing 0.003 V (+0.8% a window), output 5.2915 GHz
code 7 at 8.0 GHz: drifts 920.64 ps in a window; swing 0.003 V, drift 920.64 ps, swing 0.003 V (+3.0% a window), output 5.3016 GHz
inj 0.186 V and injd 0.184 V peak at code 2
out_swing_v = 0.253
code 2 at 7.8400 GHz (-2.00 %): locked, drift 0.02 ps, swing 0.426 V, ilfd 0.895 mA
code 2 at 7.6800 GHz (-4.00 %): locked, drift 0.08 ps, swing 0.399 V, ilfd 0.897 mA
code 2 at 7.5200 GHz (-6.00 %): locked, drift 0.10 ps, swing 0.244 V, ilfd 0.872 mA
code 2 at 7.3600 GHz (-8.00 %): drifts 1250.90 ps in a window; swing 0.003 V; swing falls 12.4% a window, drift 1250.90 ps, swing 0.003 V, ilfd 0.844 mA
code 2 at 7.4400 GHz (-7.00 %): drifts 4.17 ps in a window; swing 0.062 V, drift 4.17 ps, swing 0.062 V, ilfd 0.844 mA
code 2 at 7.4800 GHz (-6.50 %): locked, drift 0.11 ps, swing 0.182 V, ilfd 0.859 mA
code 2 at 8.1600 GHz (+2.00 %): locked, drift 0.16 ps, swing 0.176 V, ilfd 0.860 mA
code 2 at 8.3200 GHz (+4.00 %): drifts 756.64 ps in a window; swing 0.003 V, drift 756.64 ps, swing 0.003 V, ilfd 0.845 mA
code 2 at 8.2400 GHz (+3.00 %): drifts 782.43 ps in a window; swing 0.003 V, drift 782.43 ps, swing 0.003 V, ilfd 0.845 mA
code 2 at 8.2000 GHz (+2.50 %): locked, drift 0.18 ps, swing 0.134 V, ilfd 0.855 mA
ilfd current over 7 locked runs of code 2: 0.855 to 0.897 mA, against 10 %
ilfd_current_spread_pct = 4.80
gp against dp at 4.0 GHz: -162.4 degrees, amplitude ratio 0.943
pmos_uw = 86.8
pair_uw = 47.0
gp_dp_deg = -162.4
ilfd bench: 7.1 CPU-minutes over 12 runs
ilfd bench failed: code 2 loses lock under the supply ripple: drifts 0.67 ps over the cycle
ilfd_push slow temp=-40.0: the command of bench ilfd_push exited with 1: ilfd bench failed: code 2 loses lock under the supply ripple: drifts 0.67 ps over the cycle; see build/ilfd-push/slow_-40c/spec/ilfd_push/slow_temp_-40.0/command.log
```

## fast at -40 C

`signoff sim benches/ilfd_edges.toml ilfd_push --corner fast -j 1 --at temp=-40`, exit 0:

```
code 0 at 8.0 GHz: locked, drift 0.05 ps, swing 0.350 V (-0.1% a window), output 4.0001 GHz
code 1 at 8.0 GHz: locked, drift 0.06 ps, swing 0.445 V (-0.1% a window), output 4.0001 GHz
code 2 at 8.0 GHz: locked, drift 0.04 ps, swing 0.532 V (-0.1% a window), output 4.0001 GHz
code 3 at 8.0 GHz: locked, drift 0.03 ps, swing 0.585 V (-0.0% a window), output 4.0000 GHz
code 4 at 8.0 GHz: locked, drift 0.03 ps, swing 0.613 V (-0.0% a window), output 4.0000 GHz
code 5 at 8.0 GHz: locked, drift 0.02 ps, swing 0.625 V (-0.0% a window), output 4.0000 GHz
code 6 at 8.0 GHz: locked, drift 0.02 ps, swing 0.626 V (-0.0% a window), output 4.0000 GHz
code 7 at 8.0 GHz: locked, drift 0.02 ps, swing 0.622 V (-0.0% a window), output 4.0000 GHz
inj 0.266 V and injd 0.272 V peak at code 3
out_swing_v = 0.583
code 3 at 7.8400 GHz (-2.00 %): locked, drift 0.06 ps, swing 0.475 V, ilfd 1.388 mA
code 3 at 7.6800 GHz (-4.00 %): locked, drift 0.10 ps, swing 0.310 V, ilfd 1.378 mA
code 3 at 7.5200 GHz (-6.00 %): drifts 10.84 ps in a window; swing 0.049 V, drift 10.84 ps, swing 0.064 V, ilfd 1.371 mA
code 3 at 7.6000 GHz (-5.00 %): locked, drift 0.13 ps, swing 0.105 V, ilfd 1.367 mA
code 3 at 7.5600 GHz (-5.50 %): drifts 5.31 ps in a window, drift 5.31 ps, swing 0.105 V, ilfd 1.370 mA
code 3 at 8.1600 GHz (+2.00 %): locked, drift 0.03 ps, swing 0.624 V, ilfd 1.399 mA
code 3 at 8.3200 GHz (+4.00 %): locked, drift 0.03 ps, swing 0.614 V, ilfd 1.400 mA
code 3 at 8.4800 GHz (+6.00 %): locked, drift 0.04 ps, swing 0.547 V, ilfd 1.397 mA
code 3 at 8.6400 GHz (+8.00 %): locked, drift 0.10 ps, swing 0.438 V, ilfd 1.387 mA
code 3 at 8.8000 GHz (+10.00 %): locked, drift 0.16 ps, swing 0.328 V, ilfd 1.377 mA
code 3 at 8.9600 GHz (+12.00 %): locked, drift 0.23 ps, swing 0.205 V, ilfd 1.373 mA
code 3 at 9.1200 GHz (+14.00 %): drifts 947.29 ps in a window; swing 0.006 V, drift 947.29 ps, swing 0.006 V, ilfd 1.371 mA
code 3 at 9.0400 GHz (+13.00 %): drifts 1045.57 ps in a window; swing 0.006 V, drift 1045.57 ps, swing 0.006 V, ilfd 1.368 mA
code 3 at 9.0000 GHz (+12.50 %): locked, drift 0.23 ps, swing 0.168 V, ilfd 1.373 mA
ilfd current over 11 locked runs of code 3: 1.367 to 1.400 mA, against 10 %
ilfd_current_spread_pct = 2.38
gp against dp at 4.0 GHz: -160.8 degrees, amplitude ratio 0.917
pmos_uw = 287.1
pair_uw = 189.6
gp_dp_deg = -160.8
push run: 1.170 rad/V at dp and dn, 1.466 rad/V at outp and outn, ripple 10.00 mV, 0.8 CPU-minutes; 9.246 %/V against the 1.5 %/V sub-budget
ilfd fast: code 3, locked 7.6000 to 9.0000 GHz, failed at 7.5600 and 9.0400 GHz; 8.1 CPU-minutes over 16 runs
code = 3
below_pct = 5.00
above_pct = 12.50
drain_swing_v = 0.294
drain_cm_v = 0.837
ilfd_ma = 1.40
other_blocks_ma = 14.88
ilfd_push_pct_v = 9.246
cpu_s = 487
ilfd_push fast temp=-40.0: out_swing_v=0.583, ilfd_current_spread_pct=2.38, pmos_uw=287.1, pair_uw=189.6, gp_dp_deg=-160.8, code=3, below_pct=5, above_pct=12.5, drain_swing_v=0.294, drain_cm_v=0.837, ilfd_ma=1.4, other_blocks_ma=14.88, ilfd_push_pct_v=9.246, cpu_s=487
```

## fast at 125 C

`signoff sim benches/ilfd_edges.toml ilfd_push --corner fast -j 1 --at temp=125`, exit 0:

```
code 0 at 8.0 GHz: drifts 106.96 ps in a window; swing 0.099 V; swing falls 5.2% a window, drift 106.96 ps, swing 0.099 V (-5.2% a window), output 4.1380 GHz
code 1 at 8.0 GHz: locked, drift 0.09 ps, swing 0.304 V (+0.3% a window), output 3.9999 GHz
code 2 at 8.0 GHz: locked, drift 0.03 ps, swing 0.477 V (-0.0% a window), output 4.0000 GHz
code 3 at 8.0 GHz: locked, drift 0.02 ps, swing 0.528 V (+0.0% a window), output 4.0000 GHz
code 4 at 8.0 GHz: locked, drift 0.01 ps, swing 0.557 V (+0.0% a window), output 4.0000 GHz
code 5 at 8.0 GHz: locked, drift 0.01 ps, swing 0.573 V (-0.0% a window), output 4.0000 GHz
code 6 at 8.0 GHz: locked, drift 0.01 ps, swing 0.582 V (-0.0% a window), output 4.0000 GHz
code 7 at 8.0 GHz: locked, drift 0.01 ps, swing 0.585 V (-0.0% a window), output 4.0000 GHz
inj 0.235 V and injd 0.239 V peak at code 4
out_swing_v = 0.504
code 4 at 7.8400 GHz (-2.00 %): locked, drift 0.04 ps, swing 0.484 V, ilfd 2.178 mA
code 4 at 7.6800 GHz (-4.00 %): drifts 16.74 ps in a window; swing 0.060 V; swing falls 37.1% a window, drift 16.74 ps, swing 0.060 V, ilfd 2.173 mA
code 4 at 7.7600 GHz (-3.00 %): locked, drift 0.07 ps, swing 0.359 V, ilfd 2.177 mA
code 4 at 7.7200 GHz (-3.50 %): drifts 4.68 ps in a window, drift 4.68 ps, swing 0.179 V, ilfd 2.174 mA
code 4 at 8.1600 GHz (+2.00 %): locked, drift 0.02 ps, swing 0.580 V, ilfd 2.170 mA
code 4 at 8.3200 GHz (+4.00 %): locked, drift 0.02 ps, swing 0.573 V, ilfd 2.174 mA
code 4 at 8.4800 GHz (+6.00 %): locked, drift 0.03 ps, swing 0.532 V, ilfd 2.180 mA
code 4 at 8.6400 GHz (+8.00 %): locked, drift 0.06 ps, swing 0.428 V, ilfd 2.179 mA
code 4 at 8.8000 GHz (+10.00 %): drifts 109.17 ps in a window, drift 109.17 ps, swing 0.154 V, ilfd 2.174 mA
code 4 at 8.7200 GHz (+9.00 %): locked, drift 0.10 ps, swing 0.326 V, ilfd 2.179 mA
code 4 at 8.7600 GHz (+9.50 %): locked, drift 0.26 ps, swing 0.215 V, ilfd 2.176 mA
ilfd current over 9 locked runs of code 4: 2.170 to 2.180 mA, against 10 %
ilfd_current_spread_pct = 0.45
gp against dp at 4.0 GHz: -157.5 degrees, amplitude ratio 0.834
pmos_uw = 333.0
pair_uw = 157.3
gp_dp_deg = -157.5
push run: 0.731 rad/V at dp and dn, 0.974 rad/V at outp and outn, ripple 10.00 mV, 0.9 CPU-minutes; 4.000 %/V against the 1.5 %/V sub-budget
ilfd fast: code 4, locked 7.7600 to 8.7600 GHz, failed at 7.7200 and 8.8000 GHz; 6.9 CPU-minutes over 13 runs
code = 4
below_pct = 3.00
above_pct = 9.50
drain_swing_v = 0.280
drain_cm_v = 0.839
ilfd_ma = 2.18
other_blocks_ma = 17.47
ilfd_push_pct_v = 4.000
cpu_s = 416
ilfd_push fast temp=125.0: out_swing_v=0.504, ilfd_current_spread_pct=0.45, pmos_uw=333, pair_uw=157.3, gp_dp_deg=-157.5, code=4, below_pct=3, above_pct=9.5, drain_swing_v=0.28, drain_cm_v=0.839, ilfd_ma=2.18, other_blocks_ma=17.47, ilfd_push_pct_v=4, cpu_s=416
```
