# pfd_cp: dead zone width

## Cause

The dead zone is made by passing an UP or DN pulse to the pump only where it overlaps its own copy
delayed by a chain of sg13g2_dlygate4sd3_1 cells. The first cut used three cells on the assumption of
about 0.33 ns each. The reset path of the detector also lengthens every pulse, so the dead zone came
out at about 0.47 ns on the late side.

## Fix

The chain length was set from the measured edge. Each cell adds about 0.44 ns at typ.

| attempt | cells | pump fires for fb late beyond | pump fires for fb early beyond |
|---|---|---|---|
| 1 | 3 | about 0.47 ns (extrapolated from a frequency-offset sweep) | not measured |
| 2 | 5 | 1.46 ns | 1.46 ns |
| 3 | 4 | 1.02 ns | 1.06 ns |

All figures are schematic (transistors) at typ from the pfd_cp testbench (kit inverters driving ref
and fb, fb walking through ref in 40 ps or 80 ps steps a cycle, vc held at 0.6 V). Attempt 3 is the
cell in the tree. The chain is not compensated, so the width will follow the logic delay at slow and
fast, which has not been run.
