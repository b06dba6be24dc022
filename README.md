# kerfclk

kerfclk is an 8.0 GHz sub-sampling PLL in IHP SG13G2 (1.2 V thin-oxide devices) that clocks a
high-speed ADC. A 250 MHz reference is buffered and samples the oscillator's tank directly, so the
loop needs no divider in its signal path. The 4.0 GHz differential ADC clock comes from a differential
Colpitts injection-locked divide-by-two (ILFD). A sampling loop locks on whichever harmonic it finds
and an ILFD can slip to another ratio, so a frequency monitor counts both ends of the chain against the
reference.

```
 refin(50R) -> refbuf --ck/ckb--> sspd (sampler, antiphase dummy, gated gm pump) --+ vc
                  |                 ^ samples the tank tp/tn                         v
                  +--ck--> tspc_div4 -> clk62 (logic)                   lpf (rppd, cap_cmim) --vt--> vco
                  +--ck--> pfd_cp (helper, dead zone T_ref/4, slip) ------^                       | tp/tn
                             ^ fb 250 MHz                                      coil pi (outside) --+
 tap_h <- tspc_div4 <- tspc_div8 <- cml_div2 <- cml_div2 <- vco_buf (helper) <-------------------+
                          fb                                                                       |
 tap_o <- tspc_div32 <- cml_div2 <- ilfd (Colpitts, 3-bit bank) <- inj <- vco_buf (injection) <---+
                                      +-> cml_buf -> ADC clock (outp, outn)
 bias: one constant-gm cell gives vbn, vbp, vcm and vmid to every block
```

Every block is one xschem schematic under `cells/`, drawn on the kit's devices. The levels above are
hand-written SPICE in `spice/`: the top level `kerfclk.sp`, the coil pi models `coil.sp` (Q = 10 at
8 GHz and at 4 GHz) and the estimated wire loads `wires.sp`. The behavioural model and the loop bench
are in `model/`, and the other benches in `benches/`.

## Results

Each figure names the run that made it and whether it comes from the model, the schematic or an
extracted layout. Nothing is drawn yet, so no figure comes from a layout. Rows that are not met or not
built are listed in `signoff/pending` with their reasons, and every CI run prints that list.

Figures of the clean-clone sign-off run given under CPU time, at the corners (typ: tt, 1.2 V, 27 C;
slow: ss, 1.14 V, 125 C, with the oscillator also at -40 C; fast: ff, 1.26 V, -40 C, with the
oscillator also at 125 C).

| row | limit | typ | slow | fast | run, source |
|---|---|---|---|---|---|
| coil_q_vco | at most 10.05 | 9.991 | 9.991 | 9.991 | coil deck, schematic (pi model) |
| coil_q_ilfd | at most 10.05 | 9.991 | 9.991 | 9.991 | coil deck, schematic (pi model) |
| vco_low_end (GHz) | at most 7.8 | 7.388 / 7.377 | pending: no start at -40 C / 7.239 | 7.509 / 7.490 | vco bench at -40 C / 125 C, schematic |
| vco_high_end (GHz) | at least 8.2 | 8.653 / 8.632 | pending: no start at -40 C / 8.635 | 8.641 / 8.630 | vco bench at -40 C / 125 C, schematic |
| vco_band_overlap (codes) | at least 1.0 | 2.93 / 2.94 | pending: no start at -40 C / 2.93 | 2.95 / 3.23 | vco bench at -40 C / 125 C, schematic |
| lock_typ_settled (%) | at most 5 | 0.274 | | | loop bench, settle run: bias, refbuf, sspd and lpf as schematic around the model oscillator |
| lock_typ_harmonic | 31.995 to 32.005 | 32.00061 / 31.99946 | | | loop bench, lock_late / lock_early runs, schematic |
| lock_typ_division | 1.9995 to 2.0005 | 1.99964 / 1.99964 | | | loop bench, lock_late / lock_early runs, schematic |
| lock_typ_correction | at least 1 | 1 | | | loop bench, lock runs' half-difference response, schematic |
| power (mW) | at most 36 | 31.546 | | | loop bench, lock_late run, schematic |
| lock_settled (%) | at most 5 | 0.274 | pending: no ILFD code divides by two | 0.259 | as lock_typ_settled |
| lock_harmonic | 31.995 to 32.005 | as typ | pending: no ILFD code divides by two | 31.99607 / 31.99638 | as lock_typ_harmonic |
| lock_division | 1.9995 to 2.0005 | as typ | pending: no ILFD code divides by two | 1.99999 / 1.99999 | as lock_typ_division |
| lock_correction | at least 1 | as typ | pending: no ILFD code divides by two | pending: -1 | as lock_typ_correction |

Every other row (ILFD lock range, bandwidth, peaking, cold start, jitter, supply sideband, reference
spur, model agreement, the logic's bench and flow) is pending, because its bench or its part is not
built yet. At slow no ILFD code divides the model oscillator's 8.0 GHz by two (code 2 gives 1.99857
and code 3 1.11960), so the loop bench stops there, and the oscillator does not start at -40 C. At
fast the lock runs count the right harmonic, but their half-difference response grows from 3.98 to
4.18 ps over the ten cycles, so correction reads -1 (see `doc/notes/loop-fast-correction.md`).

Block figures from the loop bench at typ (schematic): band 8 is nearest 8.0 GHz, K_v is 569 MHz/V and
the tank swings 0.75 V differential at the lock point, the detector gain is 0.128 uA/rad against the
plan's 0.375 uA/rad with a pump offset of -95 nA, and ILFD code 3 divides 8.0 GHz by two. In the lock
runs the half-difference response falls from 3.93 to 3.21 ps over the ten cycles.

## Using it

Two commands do all the set-up, from the project's root:

| command | what it does |
|---|---|
| `make loop` | netlists the cells, compiles the Verilog-A and runs the loop bench at the typical corner |
| `make test` | the same build, then the measurement and model tests (pytest) |

`make signoff` runs every bench at every corner, as CI does (about 25 minutes on 8 cores).

The project needs these tools on the path: ngspice, xschem, OpenVAF, Python 3 with numpy and pytest,
the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off command that judges the
design against the locked limits in `signoff/kerfclk.limits.toml`. Its last line is the verdict. Only
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
which is the state of the project today.

## Top-level ports

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.2 V +-5 % |
| refin | in | 250 MHz reference through 50 ohm |
| outp, outn | out | 4.0 GHz differential ADC clock |
| b3..b0 | in | oscillator band, code 0 is the highest band |
| k2..k0 | in | ILFD tank code, code 0 is the highest frequency |
| hen | in | helper pump enable |
| sen | in | sampling pump enable |
| pre | in | ties vc and vt to vmid |
| en | in | bias enable |
| wide | in | widens the helper's dead zone from T_ref/4 to 3 T_ref/8 once acquisition is done |
| clr | in | clears slip |
| slip | out | set by any helper pump pulse |
| fb | out | 250 MHz helper feedback |
| tap_h, tap_o | out | 62.5 MHz monitor taps of the helper chain and of the ILFD chain |
| clk62 | out | reference divided by four, the logic clock |

## The loop bench

The whole loop on transistors would take far longer than 30 minutes a corner at 50 steps a cycle, so
the loop bench (`benches/loop.py`) uses the two-run form. Its decks are built from the top level in
`spice/kerfclk.sp`, so a block that changes its ports needs no change in the bench. The fits and runs
live in `model/` (`reference.py`, `oscillator.py`, `ilfd.py`, `sampling.py`, `lock.py`), and each run
is named in the bench's output.

1. `reference` runs the blocks on ck for 160 ns and checks that the ck period over the last ten cycles
   is the source's within 0.1 ps. Every later run holds refbuf's coupling node at the level that this
   run has at the same phase of the source, and lets it go before the first edge, because refbuf
   started from its operating point walks ck by about 100 ps over the first 100 ns.
2. `fit-vco` finds the band nearest 8.0 GHz and fits f(vt) from transient runs of the oscillator with
   everything that loads its tank, at the corner.
3. `fit-ilfd` runs the ILFD free and then injected at 8.0 GHz through its buffer from a Verilog-A
   oscillator (`model/vco_carrier.va`) fitted in step 2, and presets the code that divides by exactly
   two with its free-running frequency nearest 4.0 GHz.
4. `detector` measures the pump current at four phases of that oscillator with vc held at the lock
   point, at the 2.5 ps step, and fits the null, K_pd and the offset.
5. `settle` is the top level with the oscillator, its coil and the dividers behavioural: bias, refbuf,
   sspd, lpf and pfd_cp (disabled) run as transistors with their wire loads. It starts a quarter cycle
   from the detector's null, runs 0.45 us, and gives `settled_pct`, the worst error over the last ten
   reference cycles as a share of the start, both measured from that null. A run that ends a whole
   cycle away has slipped and gives no figure. It runs the full carrier at the 2.5 ps step, since a
   stand-in tank with longer steps between the sampling edges moved the settled phase
   (`doc/notes/loop-settling-run.md`).
6. `trim` runs the whole top level with the sampling pump off and trims vt until the oscillator is
   within 0.5 MHz of 8.0 GHz.
7. `lock_late` and `lock_early` start the whole top level from the trimmed state with the reference
   delayed so that the oscillator is 4 ps late or early of the null, and run ten reference cycles with
   the pump on. Each checks that the ck period over its window is the source's within 0.1 ps, then
   gives `harmonic`, `division` and `power_mw`, with the power of every instance. Half the difference
   of their phase errors is the phase-step response with any residual frequency error cancelled.
   `correction` is +1 when that response's first step moves toward zero, its last value is under 0.9
   of the start and no value exceeds 1.2 of it.

The helper loop stays disabled in the lock runs, because its dividers start in an arbitrary state and
the runs are too short for it to acquire.

Every deck runs trap at reltol 1e-3 with a 2.5 ps maximum step, which keeps the step pinned at 2.5 ps
so the tank sees the same numerical frequency shift in the fits, the trim and the lock runs
(`doc/notes/loop-step-size.md`). A bench runs its ngspice decks one at a time, since signoff already
runs benches and corners side by side on one core each. `KERFCLK_JOBS` raises that for a single bench
run by hand. Every ngspice log ends with the run's CPU time.

## CPU time

A clean clone's `.ci/run` of this revision, with a copy of the shared lock beside it as in CI, took
23 min 17 s on 8 cores and 67.3 CPU-minutes (user plus system, `/usr/bin/time -v`). The sign-off run
inside it ends SIGNOFF OPEN with the seven typical-corner rows met. CPU times move by about 10 % from
run to run with the machine's load, and the figures do not move.

| bench | CPU a run | figures from that run |
|---|---|---|
| coil | under 2 seconds, signoff's own start-up included | coil deck at typ, run by hand with `signoff sim` |
| vco | 3.8 to 4.0 minutes, 3.0 where it stops at slow and -40 C | 17 decks of the oscillator alone at each corner and temperature end |
| loop | 20.1 minutes at typ and at fast | at typ: reference 1.7, fits 2.6, detector 0.6, settle 1.5, trim 6.5, lock 7.3 minutes |

At slow the loop bench stops after its fits, because no ILFD code divides by two.
