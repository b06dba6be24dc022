# Divider benches that never started

Two bench effects hid a working cml_div2 during the first runs.

A pulse source starts at its low level, so the operating point charged the input coupling caps
to 0.65 V on one side and 1.25 V on the other. With 20 kohm from vcm and about 0.6 pF per gate
the clock gates then took more than 10 ns to come back to vcm, and one clock phase stayed
nearly off for the whole run. The benches now use a tanh-shaped sine that starts at its common
mode.

A master-slave divider that is exactly symmetric has a balanced operating point, and a
simulator without noise keeps it there for ever. The benches inject a 10 aC charge step into
the master output of each cml_div2 at t = 0, which is about the kT/C charge of 50 fF. The
divider must grow from that kick on its own, so a start-up figure still shows whether the
latch loop has gain. At slow the second helper stage takes about 3.4 ns to start this way.
