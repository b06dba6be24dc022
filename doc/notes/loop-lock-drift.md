# Lock runs drift together

## Failure

With the repaired blocks, both ten-cycle lock runs drift the same way, so the half-difference
response is clean (correction passes) while the harmonic of the early run falls below 31.995. The
common part of the two error sequences moves by 4 to 7 ps over the ten cycles, and vt rises by 4 to
6 mV in both runs although they start 4 ps either side of the detector's null.

| run | corner | harmonic, late / early | common error, first / last cycle | notes |
|---|---|---|---|---|
| typ2 | typ | 31.99824 / 31.99525 | -31.99 / -27.93 ps | first-cut sspd and ILFD, K_pd 0.163 uA/rad |
| typ3 | typ | 31.99694 / 31.99181 | | repaired sspd (K_pd 0.356 uA/rad), first-cut ILFD: division 2.00089 |
| fast4 | fast | 31.99700 / 31.99224 | -18.14 / -11.43 ps | repaired blocks; trim ended at 8.000160 GHz |

All from the loop bench on schematics; the sign-off run's figures are in the README.

## What is known

- The trim measures the oscillator over the last 4 ns of a 12 ns run with the pump off, and the lock
  runs start from the same state. In fast4 the lock runs read 8.0066 GHz over 1 to 4 ns, before the
  pump is enabled, against the trim's 8.00016 GHz, and the filter's clamp leaves vt 2 mV below its level.
- The vvar filter's slow recovery after start-up moved the oscillator by about 1 MHz over a ten-cycle
  window before the bias repair (see the note on the varactor bias); the fast4 run already has the
  repair.
- The detector's null is measured around the Verilog-A oscillator with vc held; the whole top level
  may lock a few ps away from it, which a common pump current in both runs would also show.

## Next

Measure the frequency over the lock window with the pump off (a third run from the same state) to
split the drift of the state from the loop's own action, and take the null from the whole top level
if the two disagree. Not done yet.
