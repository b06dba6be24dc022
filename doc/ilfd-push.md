# ILFD supply pushing

The trimmed code's supply pushing from the ILFD bench run with `--push` by `make ilfd-push`
(`benches/ilfd_edges.py push`, which wrote this file): 20 MHz of ripple on the ILFD's and
cml_buf's supply with the code locked at 8.0 GHz, turned into a free-running shift by Adler's
equation with the edges that the same run found. Every line that a run printed is kept,
failures too. Source: schematic. Written 2026-12-24.

## typ

`signoff sim benches/ilfd_edges.toml ilfd_push --corner typ -j 1`, exit 0:

```
code 0 at 8.0 GHz: locked, drift 0.22 ps, swing 0.370 V (-0.8% a window), output 3.9999 GHz
code 1 at 8.0 GHz: locked, drift 0.06 ps, swing 0.371 V (-0.1% a window), output 4.0000 GHz
code 2 at 8.0 GHz: locked, drift 0.04 ps, swing 0.370 V (-0.0% a window), output 4.0000 GHz
code 3 at 8.0 GHz: locked, drift 0.04 ps, swing 0.368 V (+0.0% a window), output 4.0001 GHz
code 4 at 8.0 GHz: drifts 77.66 ps in a window, drift 77.66 ps, swing 0.401 V (+5.5% a window), output 3.9318 GHz
code 5 at 8.0 GHz: drifts 125.86 ps in a window, drift 125.86 ps, swing 0.398 V (+0.1% a window), output 3.8249 GHz
code 6 at 8.0 GHz: drifts 180.20 ps in a window, drift 180.20 ps, swing 0.394 V (+0.1% a window), output 3.7806 GHz
code 7 at 8.0 GHz: drifts 211.75 ps in a window, drift 211.75 ps, swing 0.391 V (-0.6% a window), output 3.6877 GHz
inj 0.246 V and injd 0.255 V peak at code 1
out_swing_v = 0.351
code 1 at 7.8400 GHz (-2.00 %): locked, drift 0.13 ps, swing 0.364 V
code 1 at 7.6800 GHz (-4.00 %): drifts 112.74 ps in a window, drift 112.74 ps, swing 0.395 V
code 1 at 7.7600 GHz (-3.00 %): drifts 93.66 ps in a window, drift 93.66 ps, swing 0.414 V
code 1 at 7.8000 GHz (-2.50 %): drifts 52.51 ps in a window, drift 52.51 ps, swing 0.400 V
code 1 at 8.1600 GHz (+2.00 %): locked, drift 0.05 ps, swing 0.375 V
code 1 at 8.3200 GHz (+4.00 %): drifts 84.68 ps in a window, drift 84.68 ps, swing 0.418 V
code 1 at 8.2400 GHz (+3.00 %): locked, drift 0.04 ps, swing 0.373 V
code 1 at 8.2800 GHz (+3.50 %): locked, drift 0.05 ps, swing 0.369 V
push run: 1.007 rad/V at dp and dn, 1.074 rad/V at outp and outn, ripple 10.00 mV, 1.3 CPU-minutes; 2.947 %/V against the 1.5 %/V sub-budget
ilfd typ: code 1, locked 7.8400 to 8.2800 GHz, failed at 7.8000 and 8.3200 GHz; 8.8 CPU-minutes over 10 runs
code = 1
below_pct = 2.00
above_pct = 3.50
drain_swing_v = 0.186
drain_cm_v = 0.454
tap_v = 0.288
ilfd_ma = 2.22
other_blocks_ma = 10.88
ilfd_push_pct_v = 2.947
cpu_s = 530
ilfd_push typ: out_swing_v=0.351, code=1, below_pct=2, above_pct=3.5, drain_swing_v=0.186, drain_cm_v=0.454, tap_v=0.288, ilfd_ma=2.22, other_blocks_ma=10.88, ilfd_push_pct_v=2.947, cpu_s=530
```

## slow

`signoff sim benches/ilfd_edges.toml ilfd_push --corner slow -j 1`, exit 0:

```
code 0 at 8.0 GHz: locked, drift 0.11 ps, swing 0.327 V (-0.8% a window), output 3.9999 GHz
code 1 at 8.0 GHz: locked, drift 0.03 ps, swing 0.324 V (-0.1% a window), output 4.0000 GHz
code 2 at 8.0 GHz: locked, drift 0.23 ps, swing 0.309 V (-0.1% a window), output 3.9998 GHz
code 3 at 8.0 GHz: drifts 98.96 ps in a window, drift 98.96 ps, swing 0.343 V (-2.1% a window), output 3.8611 GHz
code 4 at 8.0 GHz: drifts 146.30 ps in a window, drift 146.30 ps, swing 0.338 V (+0.4% a window), output 3.7984 GHz
code 5 at 8.0 GHz: drifts 196.68 ps in a window, drift 196.68 ps, swing 0.333 V (-0.4% a window), output 3.7330 GHz
code 6 at 8.0 GHz: drifts 215.28 ps in a window, drift 215.28 ps, swing 0.327 V (+0.1% a window), output 3.6829 GHz
code 7 at 8.0 GHz: drifts 246.30 ps in a window, drift 246.30 ps, swing 0.323 V (+0.2% a window), output 3.6413 GHz
inj 0.176 V and injd 0.186 V peak at code 1
out_swing_v = 0.253
code 1 at 7.8400 GHz (-2.00 %): locked, drift 0.10 ps, swing 0.317 V
code 1 at 7.6800 GHz (-4.00 %): drifts 92.02 ps in a window, drift 92.02 ps, swing 0.342 V
code 1 at 7.7600 GHz (-3.00 %): drifts 85.01 ps in a window, drift 85.01 ps, swing 0.359 V
code 1 at 7.8000 GHz (-2.50 %): drifts 1.55 ps in a window, drift 1.55 ps, swing 0.317 V
code 1 at 8.1600 GHz (+2.00 %): drifts 15.36 ps in a window; swing falls 15.9% a window, drift 15.36 ps, swing 0.302 V
code 1 at 8.0800 GHz (+1.00 %): locked, drift 0.03 ps, swing 0.323 V
code 1 at 8.1200 GHz (+1.50 %): locked, drift 0.06 ps, swing 0.320 V
push run: 1.190 rad/V at dp and dn, 1.236 rad/V at outp and outn, ripple 10.00 mV, 1.0 CPU-minutes; 2.442 %/V against the 1.5 %/V sub-budget
ilfd slow: code 1, locked 7.8400 to 8.1200 GHz, failed at 7.8000 and 8.1600 GHz; 8.5 CPU-minutes over 9 runs
code = 1
below_pct = 2.00
above_pct = 1.50
drain_swing_v = 0.164
drain_cm_v = 0.451
tap_v = 0.222
ilfd_ma = 1.66
other_blocks_ma = 8.46
ilfd_push_pct_v = 2.442
cpu_s = 507
ilfd_push slow: out_swing_v=0.253, code=1, below_pct=2, above_pct=1.5, drain_swing_v=0.164, drain_cm_v=0.451, tap_v=0.222, ilfd_ma=1.66, other_blocks_ma=8.46, ilfd_push_pct_v=2.442, cpu_s=507
```

## fast

`signoff sim benches/ilfd_edges.toml ilfd_push --corner fast -j 1`, exit 0:

```
code 0 at 8.0 GHz: locked, drift 0.23 ps, swing 0.410 V (-0.4% a window), output 4.0001 GHz
code 1 at 8.0 GHz: locked, drift 0.05 ps, swing 0.413 V (-0.1% a window), output 4.0000 GHz
code 2 at 8.0 GHz: locked, drift 0.02 ps, swing 0.416 V (-0.0% a window), output 4.0000 GHz
code 3 at 8.0 GHz: locked, drift 0.02 ps, swing 0.418 V (+0.0% a window), output 4.0000 GHz
code 4 at 8.0 GHz: locked, drift 0.05 ps, swing 0.404 V (+0.0% a window), output 4.0000 GHz
code 5 at 8.0 GHz: drifts 106.57 ps in a window, drift 106.57 ps, swing 0.447 V (+0.0% a window), output 3.8508 GHz
code 6 at 8.0 GHz: drifts 130.91 ps in a window, drift 130.91 ps, swing 0.443 V (+0.1% a window), output 3.8138 GHz
code 7 at 8.0 GHz: drifts 188.18 ps in a window, drift 188.18 ps, swing 0.443 V (-0.1% a window), output 3.7817 GHz
inj 0.267 V and injd 0.282 V peak at code 2
out_swing_v = 0.426
code 2 at 7.8400 GHz (-2.00 %): locked, drift 0.05 ps, swing 0.409 V
code 2 at 7.6800 GHz (-4.00 %): drifts 95.41 ps in a window; swing falls 12.5% a window, drift 95.41 ps, swing 0.398 V
code 2 at 7.7600 GHz (-3.00 %): locked, drift 0.29 ps, swing 0.412 V
code 2 at 7.7200 GHz (-3.50 %): drifts 12.39 ps in a window, drift 12.39 ps, swing 0.405 V
code 2 at 8.1600 GHz (+2.00 %): locked, drift 0.03 ps, swing 0.418 V
code 2 at 8.3200 GHz (+4.00 %): drifts 101.00 ps in a window, drift 101.00 ps, swing 0.441 V
code 2 at 8.2400 GHz (+3.00 %): locked, drift 0.36 ps, swing 0.407 V
code 2 at 8.2800 GHz (+3.50 %): drifts 76.85 ps in a window, drift 76.85 ps, swing 0.456 V
push run: 0.595 rad/V at dp and dn, 0.659 rad/V at outp and outn, ripple 10.00 mV, 1.4 CPU-minutes; 1.955 %/V against the 1.5 %/V sub-budget
ilfd fast: code 2, locked 7.7600 to 8.2400 GHz, failed at 7.7200 and 8.2800 GHz; 9.1 CPU-minutes over 10 runs
code = 2
below_pct = 3.00
above_pct = 3.00
drain_swing_v = 0.209
drain_cm_v = 0.453
tap_v = 0.365
ilfd_ma = 2.99
other_blocks_ma = 13.47
ilfd_push_pct_v = 1.955
cpu_s = 547
ilfd_push fast: out_swing_v=0.426, code=2, below_pct=3, above_pct=3, drain_swing_v=0.209, drain_cm_v=0.453, tap_v=0.365, ilfd_ma=2.99, other_blocks_ma=13.47, ilfd_push_pct_v=1.955, cpu_s=547
```
