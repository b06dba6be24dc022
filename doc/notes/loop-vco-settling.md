# Oscillator frequency drifts for tens of ns after start-up

## Failure

In the first trim runs of the whole top level, the oscillator's frequency rose by about 50 MHz over
the first 30 ns (8.013 to 8.065 GHz at band 8, vt = 0.6 V, typ, schematic), so no trim settled and the
harmonic of the lock runs could not hold 32 within 0.005. Once that was mended, vt still jumped by
about 13 mV as each run started and relaxed back through R over tens of ns, and trim runs that each
started from the state of the one before disagreed by several MHz at the same vt.

## Cause

The operating point is found without oscillation. Once the tank swings, the tail mirror's diode node
(pbias) and the varactor gate bias (5 kohm from the tail node onto 0.8 pF) settle to new levels with
time constants of about 7 ns and 5 ns. The tail current fell from 2.20 to 2.01 mA and the varactor gates
from 1.00 to 0.95 V while the frequency moved. As the swing builds up, the varactors also take charge
from vt. In the chip this happens once, at start-up, and the loop takes it up, so it is a simulation
cost rather than a design fault.

## Fix

The loop bench starts every short run where a long one settled.

1. The oscillator alone is run for 36 ns at the chosen band, and its inner nodes start the tuning runs.
2. The whole top level is run once for 24 ns with the sampling pump off. Every inner node that moves by
   less than 5 mV over its last 4 ns, and every node of the blocks on the carrier at its mean, starts
   the trim runs and both lock runs. Only vt differs between them.
3. Each of those runs holds the filter's nodes at vt through a bench switch for the first 3 ns, while
   the tank's swing builds up, and then lets go.

With these, vt stays within about 0.2 mV over a run and the frequency within about 1 MHz from one
nanosecond to the next (loop bench, typ, schematic). Speeding up the oscillator's bias with a stronger
mirror leg would shorten the first runs.
