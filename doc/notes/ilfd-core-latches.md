# ILFD core latches instead of oscillating

## Design

The ILFD follows "A Wide Locking Range Differential Colpitts Injection Locked Frequency Divider"
(Sections II and III, Fig. 2). Each side has a pMOS with its source at vdd, its gate on the coil node
(gp, gn) and its drain on dp or dn. An nMOS pair at the drains couples the two sides and carries their
current. Gate-drain varactors (sg13_lv_nmos, rfmode=1), drain-gate injection MOSFETs driven from inj,
and a 3-bit cap_cmim bank on the coil nodes complete the cell. Each coil is the pi model of the coil
file from its gate node to vss, now 3.8 nH with Q = 10 at 4.0 GHz.

In the first cut the pair was cross-coupled drain to gate as in the reference circuit. The cell now
differs in one place. Each pair gate is tied to its own drain through a 10 kohm rppd and driven from
the opposite coil node through a 600 fF cap_cmim. At DC each nMOS is a diode, so the pMOS at full V_SG
sets the current (3.16 mA for the cell at typ) and nothing can latch. At 4 GHz the pair is
cross-coupled from the coil nodes, which carry the largest swing.

We take the pair's drive from the coil nodes and not from the drains because the coil shorts them at
low frequency. A pair driven from the drains through the same cap and resistor has a gain of +gm below
1/RC and -gm above it, while the drains see only capacitance there, so the core relaxes (attempt 6).

## Failure

At typ the first-cut cell never oscillates. With a kick on one drain it either settles back to the
balanced point or latches with one drain near vdd and the other near vss. In the chain testbench with the
netlisted cells and 0.33 V peak of 8 GHz injection, it latches with dp at 1.03 V and dn at 0.08 V, and
the output buffer sees no 4 GHz signal.

## Cause

The coil holds the gate node at 0 V at DC, so the cross pair is damped at DC only by the pMOS output
conductance and by whatever DC current the injection switch conducts from drain to gate. At 4 GHz the
gate node swings in phase with the drain (k = v(gp)/v(dp) between 0.5 and 0.75 in the AC runs), so the
pMOS loads its own drain by about k times its gm, on top of the coil loss. The cross pair must beat
that RF loss and still stay below the DC damping to avoid latching. The only element that counts at DC
and less at RF is the injection path, and with the drains near 0.5 V its conductance costs about
2 mA a side for each 4 mS, so the window stays closed at a 3 mA budget.

## Attempts

Every figure below is from a schematic run at typ. The AC runs of attempts 1 to 4 bias the ILFD alone
(coils, 9.5 fF gate wire, 70 fF on each drain, inj held at a DC level) and drive the drains
differentially. From attempt 7 on, the AC runs carry the real cml_buf and cml_div2 loads with their
wires and drive the coil nodes differentially. G is the real part of the per-side admittance where
its imaginary part crosses zero, negative where the core adds energy. The transient runs use the chain
testbench (vco_buf from a 0.8 V differential tank stand-in, cml_buf into the ADC load, monitor
cml_div2), trap with a 2.5 ps step.

| attempt | change (pMOS, pair, injection, varactor) | result |
|---|---|---|
| 1 | 24u, 8u, 8u, 8u/0.5u, inj at 0.83 V | decays to the balanced point, drains at 0.92 V, 5.8 mA |
| 2 | 10u, 20u, 8u, 8u/0.5u | latches, dp 0.94 V, dn 0.09 V, 3.2 mA |
| 3 | 110 AC points, 4u to 96u, 4u to 40u, 4u to 32u, 40u to 160u | no point with G above 0 at DC and below 0 at a 3 to 6 GHz resonance |
| 4 | 10u, 20u, 8u, 60u/0.5u, 300 fF on each gate node | G between -0.3 and -3 mS everywhere, no drain resonance, -4.7 mS at DC |
| 5 | netlisted cell of attempt 4, chain testbench | latches, 2.8 mA |
| 6 | pair gates from the opposite drains (120 fF, 10 kohm), 12u, 12u, 8u, 8u/0.5u | relaxes at 0.70 GHz, 0.43 V on the drains, 10 mV on the coil nodes, 3.2 mA |
| 7 | pair gates from the opposite coil nodes, same sizes | no oscillation, drain resonance near 7.2 GHz, G +3 to +5 mS |
| 8 | 9u, 160u (1 pF), 2u, 120u/0.5u, 2.5 nH | G -1.98 mS at 4.22 GHz, runs at 4.31 GHz with 0.15 V a drain, 3.24 mA |
| 8b | attempt 8 with 90 fF fixed on each coil node | runs at 4.00 GHz, no lock anywhere from 7.96 to 8.02 GHz |
| 9 | 9u, 240u (1.5 pF), 4u, 120u/0.5u, 2.5 nH | G -1.07 mS at 3.56 GHz, runs at 3.60 GHz, no lock at 7.40 GHz |
| 10 | 9u, 96u (600 fF), 4u, 120u/0.5u, 5 nH, code 0 | runs at 3.58 GHz, locks at 7.10 and 7.16 GHz, not at 7.22 GHz |
| 10b | attempt 10 with an 8u injection switch and a 128u pair | G +0.78 mS, no oscillation |
| 11 | attempt 10 with 4 nH, code 0 | runs at 4.00 GHz, no lock at 7.92 or 8.08 GHz |
| 12 | 9u, 96u (600 fF), 4u, 90u/0.5u, 15 fF unit, 3.8 nH | divides by two, see below |

## Fix

Attempt 12 is the cell as drawn. It oscillates at every code and divides 8.0 GHz by two at typ.

| code | free-running at typ, GHz |
|---|---|
| 0 | 4.208 |
| 1 | 4.147 |
| 2 | 4.078 |
| 3 | 4.022 |
| 4 | 3.948 |
| 5 | 3.898 |
| 6 | 3.840 |
| 7 | 3.794 |

These come from the chain testbench with inj held at the DC level of vco_buf (0.73 V), over the last
15 ns of a 40 ns run. The drains sit at 0.53 V with 0.12 V of swing each, and the cell draws 3.16 mA.

Code 3 is the centred code at typ. Its lock edges, from fixed-frequency injection runs of 80 ns where
lock means an output period of exactly 2/f_inj and under 2 ps of phase drift over the last 110 output
cycles, are 7.98 GHz and 8.10 GHz (-0.25 % and +1.25 % about 8.0 GHz). The window is about 1.5 % wide
and centred on twice the free-running frequency.

## Open

The lock range missed the 2.75 % either side by a factor of about four, because the injection switch
conducted at DC and loaded the tank. Its gate is now AC-coupled and biased near threshold inside the
cell, and the ILFD lock range note covers that change, its attempts (13 on) and the figures at the
corners. The free-running table above is for the cell of attempt 12.
