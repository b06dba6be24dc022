# Oscillator frequency drifts for tens of ns after start-up

## Failure

In the first trim runs of the whole top level, the oscillator's frequency rose by about 50 MHz over
the first 30 ns (8.013 to 8.065 GHz at band 8, vt = 0.6 V, typ, schematic), so no trim settled and the
harmonic of the lock runs could not hold 32 within 0.005.

## Cause

The operating point is found without oscillation. Once the tank swings, the tail mirror's diode node
(pbias) and the varactor gate bias (5 kohm from the tail node onto 0.8 pF) settle to new levels with
time constants of about 7 ns and 5 ns. The tail current fell from 2.20 to 2.01 mA and the varactor gates
from 1.00 to 0.95 V while the frequency moved. In the chip this happens once, at start-up, and the loop
takes it up, so it is a simulation cost rather than a design fault.

## Fix

The loop bench starts every short run where a long one settled. The oscillator is warmed up once at
the chosen band for 36 ns and its inner nodes start the tuning runs, and the whole top level is then
warmed up once for 30 ns with the sampling pump off. Every node of the top level that moves by less
than 5 mV over the last 6 ns of that run starts the trim and lock runs, which then drift by well under
a MHz. Speeding up the oscillator's bias (a stronger mirror leg) would shorten the warm-up too.
