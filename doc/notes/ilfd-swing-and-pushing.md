# ILFD output swing and supply pushing

The ILFD bench prints the differential swing at outp and outn into the ADC clock input
(`out_swing_v`, row adc_clock_swing, at least 0.12 V) and the ILFD's supply pushing at 20 MHz
(`ilfd_push_pct_v`, against the ILFD's 1.5 %/V of the sideband budget). The README's ILFD bench
section describes how both are read.

With the repaired core (ilfd slow collapse note) the swing is met at every corner and the pushing
misses at every corner. The clean-clone run of 6b875f6 (ilfd bench, schematic) gave:

| figure | typ | slow | fast |
|---|---|---|---|
| out_swing_v, V | 0.351 | 0.253 | 0.426 |
| ilfd_push_pct_v, %/V | 2.947 | 2.442 | 1.955 |

A run by hand of the ilfd bench at typ at 631ae0a, where the injection dummy became its own cell,
gave the same typ figures (0.351 V, 2.947 %/V, 1.007 rad/V at dp and dn) in 7.9 CPU-minutes on the
development host.

## The row's level

The ADC's clock receiver is not part of this IP, so we take it to be a CML stage like cml_buf. A
deck of nine cml_buf copies, each driven at 4 GHz by a differential sine from ideal sources and loaded
as outp and outn are (47 fF of wire and 100 fF of cap_cmim a side), gave its large-signal gain
(schematic, a few CPU-seconds a corner, run by hand while the row was chosen):

| input, V differential peak | 0.04 | 0.10 | 0.15 | 0.20 | 0.30 | 0.40 |
|---|---|---|---|---|---|---|
| output at typ, V | 0.040 | 0.100 | 0.150 | 0.199 | 0.293 | 0.382 |
| output at slow, V | 0.033 | 0.082 | 0.122 | 0.162 | 0.239 | 0.312 |

The stage stays linear up to about 0.3 V, so it never limits at the swings we have, and at slow it
passes 0.82 of its input. For the receiver to hand on the 0.1 V at which our CML stages switch cleanly,
its input needs 0.1 / 0.82 = 0.12 V, which is the row's minimum. At that swing the kT/C noise of the
100 fF load at 125 C, 0.33 mV rms differential, moves the crossing of a 4 GHz sine by 0.11 ps.

## The swing at slow (failure, mended)

Before the core's repair the swing missed at slow, because the core collapsed under injection at
every code. In the trim run the drains swung 0.16 V differential 2 ns after the start and 0.007 V by
20 ns, and the bench read 0.005 V at the code that drifts least. The former dummy gave the same
collapse, so the dummy did not cause it. The cause was too little excess gain, with the core pMOS
near full V_SG and a heavily loaded tank. The ilfd slow collapse note traces it to the switches' loss
under injection against a wide gate-drain varactor and gives the repair, which reads 0.253 V at slow.

The first loop-bench run with the copied dummy stopped at its first sampling run, because the
sampling runs had no role for the dummy's devices. The dummy is now a cell of its own, which the
sampling runs leave out with vco_buf, and a test checks that every top-level cell has a role.

## Pushing (failure, pending)

At typ the phase at dp and dn moves 1.007 rad/V in phase with the ripple, so a rising supply advances
the output. Adler's conversion with the trimmed code's edges gives 2.95 %/V (the README's worked
example), about twice the ILFD's 1.5 %/V. The tap is held to vss by the bias cell's Ctap, so the core
pMOS see nearly the whole ripple as V_SG. Holding the tap stiff to vdd, however, lowers the phase
response only to 0.899 rad/V (about 2.63 %/V), and cml_buf and the bank inverters each move it by
under 5 %, so the tap is not the main path. At ss, 1.14 V, -40 C the push run reads 3.46 %/V. These
two figures come from the design review's single-core runs (R29), which CI does not make. The
pushing is left to the ILFD's rewiring as the reference's Colpitts, after which the push run goes to
both temperature ends of each corner.
