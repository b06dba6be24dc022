# Operating point of the whole top level

## Failure

Decks that held a cml_div2 (and the whole top level) spent minutes in ngspice's transient operating
point, and some failed with "timestep too small" at node refin. Gmin and source stepping both failed
first.

## Cause

The master-slave CML latches have a balanced DC solution between their two stable states, and Newton
iterations from the default start do not converge there. A deck without the divider solved at once.

## Fix

The loop bench runs every deck with `itl1=1000 gminsteps=50 rshunt=1e10`. The 10 Gohm shunt on every
node lets source stepping converge in seconds. Its leakage moves the loop filter's 21 pF by about
3 uV in 1 us, which no figure sees. A 1 Tohm shunt was enough for the oscillator deck but not for the
whole top level.
