# Loop division at slow

In the clean-clone sign-off run of commit 7c03252 the lock runs at slow read division 2.00092 (late)
and 2.00075 (early) against 1.9995 to 2.0005, so the ILFD slips against the oscillator there. The
corners work's clean-clone run read 1.99995 and 1.99991 at slow with the same preset code (2). In the
7c03252 run the loop's own ILFD fit gave code 2 a ratio of 2.00019 at 8.0 GHz and code 3 1.99992, and
the preset took code 2, whose free-running frequency (4.0290 GHz) is nearer 4.0 GHz. typ and fast
still divide by 1.99990 to 1.99991.

## Cause

Not isolated yet. Three things bear on it, and none has been run alone:

- The ILFD is weak at slow. Under the ILFD bench's strict lock decision no code holds 8.0 GHz there
  (code 2 wobbles about 1.2 ps a window against 0.5 ps), so the preset code sits at the edge of its
  lock range.
- cml_div2's loads went from 2.4 um to 3.0 um (`div-crossing-passives.md`). Its monitor instance
  (xmdiv) is coupled to the ILFD's drains, so its input load may have moved the ILFD's free-running
  frequency.
- The lock runs now start every coil node at the tank's common mode with its swing
  (`loop-lock-drift.md`), which changes how the ILFD enters the window.

## Attempts

None yet. The first steps are the slow loop bench with the first cut's cml_div2 loads, then with the
old coil start, and the loop's preset taking the ILFD bench's trim rule (the middle of the codes that
hold 8.0 GHz) instead of the code whose free-running frequency is nearest 4.0 GHz.

## Now

With the repaired ILFD core (`ilfd-slow-collapse.md`) and the lock runs going on from one instant of
the trimmed run (`loop-lock-drift.md`), the slow lock runs read division 1.99999 (early) and 2.00000
(late), with code 1 preset (the bench's trim and lock runs by hand at cca5fd2, schematic). The two
changes came together, so which of them mended the slip was not separated.
