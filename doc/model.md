# Behavioural loop model

The model is the whole PLL in the phase domain, so that ngspice steps at the reference rate rather
than at the 8 GHz carrier. The oscillator, the filter, the sampled detector and the ILFD are Verilog-A
(`model/*.va`, compiled by `make models`), the helper PFD, the dividers and the reference are XSPICE
digital models, and the logic runs in Icarus through d_cosim. `model/phase_domain.py` writes the deck from a
parameter set, runs it in one ngspice process and reads the results. The model bench, the loopgain
bench and the loop bench's comparison with the transistors all run it.

## Oscillator

The tank's frequency follows an inverse-square law in the band bits and vt, with f in GHz:

    1/f^2 = c0 + cb0 b0 + cb1 b1 + cb2 b2 + cb3 b3 + sum over g of a_g tanh((vt - v_g) / w_g)
            + p1 vt + p2 vt^2 + p3 vt^3

Each tanh is one varactor group's C-V step, centred at v_g and w_g wide. The model bench fits three
groups of one common width to the oscillator's measured points (six band codes at vdd/2 and sixteen
values of vt rising over 0 to vdd at the band nearest 8.0 GHz), with every a_g of one sign, and leaves
the polynomial at zero. The polynomial stays for laws that are not fitted to the varactor, such as the
loop bench's one-band law from its quadratic f(vt) and the logic bench's plan law.

In the model bench's runs by hand on this host at commit 65daac1 (model fitted to the schematic), the
law met the tune points within 2.41 MHz at typ and 3.94 MHz at slow. The band codes' reading of the
tuned band at vdd/2 sits 6 to 8 MHz above the sweep's, because the tank has not settled in full after
each step of vt, so the worst error over every point is 6.42 and 6.13 MHz. K_v at the lock point was
546.6 MHz/V (band 8, 0.624 V) against the measured curve's 530.1 at typ, and 915.7 (band 4, 0.539 V)
against 864.5 at slow. The cubic it replaces missed the same kind of points by 24 to 50 MHz and K_v by
up to three times (`doc/notes/model-tank-law.md`).

Each band bit is its level against vdd/2 through a tanh 5 % of vdd wide, and vt is clipped to 0 to vdd,
where the fit holds. The state is the excess phase x, in cycles, against 32 f_ref:

    dx/dt = f(code, vt) + shift - 32 f_ref

x sits on a node that the deck starts with `.ic`, since OpenVAF's `idt` drops its initial condition.
The tank's phase at the k-th sampling instant is x there plus a whole number of cycles, and x = 0
puts the tank's falling crossing on ck's falling edge, so x is the tank's lead at the sampler (as
the detector fit measures it). x is not wrapped. Two loops started 4096 and 65536 cycles apart
agreed to 3e-11 and 4e-10 cycle over 20 reference cycles, because the phase stays exact in double
precision and every term that uses it is periodic in it (runs by hand at this commit).

| parameter | meaning | unit |
|---|---|---|
| `c0`, `cb[0..3]` | constant and band weights of 1/f^2 | 1/GHz^2 |
| `groups` | up to three [a_g, v_g, w_g], optional | 1/GHz^2, V, V |
| `p[0..2]` | p1, p2, p3, optional (zero when absent) | 1/GHz^2 per V, V^2, V^3 |
| `amp` | tank amplitude, carried for the noise budget (the detector fit already holds it) | V |

A law needs `groups`, `p` or both. With no group, the law is the polynomial alone.

## Filter

`model/lpf.va` is the lpf cell: R and C1 in series from vc, C2 from vc, and the ripple pole R3 to vt
with C3. While pre is high, 500 ohm switches tie vc and vt to vmid. Beyond either rail vc meets a
softly switched 1 kohm, which stands for the pump's output stage leaving saturation, so a loop that
cannot lock rails at vdd or 0 V instead of running away.

| parameter | plan value |
|---|---|
| `r` | 20 kohm |
| `c1` | 21 pF |
| `c2` | 0.45 pF |
| `r3` | 2 kohm |
| `c3` | 0.4 pF |

## Sampled detector

At each falling edge of ck the sampler takes the tank's lead x_k. While sen is high, the pump then
drives vc for `hold` seconds with a constant current whose mean over the reference period is

    I_k = offset + swing sin(2 pi (x_k - null))

that is, `(T_ref / hold) I_k` during the pulse. The slope at the stable null, `swing cos(...)`, is
K_pd in A/rad, and 2 pi times it in A per cycle. The stable null is the zero of I_k at which the
current pulls against an error, which for a positive K_v is where it falls as x grows
(`loop.stable_null`).

No node holds the sample. The sampler integrates the excess gained since the instant on a node of its
own while the pulse lasts and ties that node to zero between pulses, and the pump uses x minus that
gain. A repeating PWL source puts a breakpoint at every instant and every pulse end, where ngspice
takes a backward Euler step, so the trapezoidal steps between carry exactly `hold x current` and the
sample is the phase at the instant. In a run by hand at this commit, the response to a 4 ps step at
the plan's values (K_pd 0.375 uA/rad, K_v 400 MHz/V, band 8) stayed within 0.23 % of the step of
the linear discrete-time response over 30 cycles.

| parameter | meaning | unit |
|---|---|---|
| `swing` | amplitude of the mean current, signed as fitted | A |
| `offset` | mean current's offset | A |
| `null` | phase of the sine's rising zero | cycles |
| `hold` | pulse length after the edge, below T_ref | s |

## Helper

The helper is a PFD of two XSPICE flip-flops on the rising edges of ck and fb, reset by their AND
and held in reset while hen is low. The pump current `pump` flows only while a pulse lies outside the
dead zone, a window of `zone` either side of ck's rising edge, or `zone_wide` while wide is high. A
pulse therefore charges vc with `pump (|dt| - zone)` when fb is dt from ck beyond the zone and not
at all inside it. The reset overlap, in which both pulses are on, cancels. Any pulse that passes the
window sets the slip flag, and clr clears it. The cell's own flag misses the narrowest of these
pulses. Every gate, flip-flop and bridge has a 10 ps delay.
Note that a PFD that sees ck first takes an early fb for one late by T_ref minus the offset.

| parameter | plan value |
|---|---|
| `pump` | 40 uA |
| `zone` | T_ref/4 |
| `zone_wide` | 3 T_ref/8 |

## Dividers and reference

ck and the two windows are digital events read from a file that `phase_domain.py` writes, with ck rising at
T_ref/4 and falling (the first sampling instant) at 3 T_ref/4. clk62 divides ck by four. fb is a d_osc
that integrates f/32 from the tank's frequency, started so that it rises with ck at zero excess, and
tap_h divides it by four. tap_o is a d_osc on the ILFD's output frequency divided by 64. The digital
edges fall between the solver's steps, at the times these integrals give. In the stand-in logic's
cold start of a run by hand at this commit, fb stayed within 0.003 of its cycle (12 ps) of x/32. A stopped reference (`reference_cycles`) stops ck, clk62, the windows
and the sampler with ck low.

## ILFD

The ILFD is Adler's equation on the phase psi of its output against the tank's phase over `ratio`:

    dpsi/dt = (f_code - f_tank / ratio) - f_lock sin(2 pi psi)

It locks where the detuning is inside `f_lock`, at sin(2 pi psi) = detuning / f_lock, and beats at
sqrt(detuning^2 - f_lock^2) outside. The code's free-running frequency is interpolated between the
eight entries by the three bit levels, and the step is bounded so that psi moves at most 0.05 cycle
a step while it beats. An ILFD stuck at divide-by-three takes `ratio` 3 with its free-running
frequencies near a third of the tank, and one that never locks takes `lock` 0.

| parameter | meaning | unit |
|---|---|---|
| `free[0..7]` | free-running frequency of each code, code 0 highest | Hz |
| `lock` | lock half-range at the output | Hz |
| `ratio` | division | |

## Logic

The logic is `rtl/kerfclk_logic_cosim.sv` compiled by `iverilog -g2012` with the other files beside
it, its ports as follows (bit 0 last, as d_cosim takes them most significant first).

| vector | bits, most significant first |
|---|---|
| in[18:0] | we, wdata[7:0], addr[3:0], slip, tap_o, tap_h, fb, rst_n, clk62 |
| out[20:0] | rdata[7:0], clr, wide, en, pre, sen, hen, k[2:0], b[3:0] |

rst_n rises at 20 ns and addr rests at 1 (status), so rdata bit 0 is lock. The logic's outputs come
1 ns after their clock edge. That delay must exceed the solver's longest step, because d_cosim cuts a
step back to an earlier output and Icarus cannot follow a step that is cut back again. Without the
logic, every control is a level or a PWL from the bench.

## Solver

The deck runs trap at reltol 1e-3 with a longest step of T_ref/8. Besides the breakpoints at each
instant and pulse end, only the helper's pump pulses and the logic's outputs force steps. A 40 us cold start at the plan's values with
the logic at commit c596205 locked at 36.18 us and took 11.7 CPU-s on the development host
(3.4 simulated us per CPU-s, run by hand). Every run prints its simulated microseconds per CPU-second.

## Running it

| function | does |
|---|---|
| `run(params, folder, stop, controls, logic, case, waves, copies, record)` | one deck, returns waves, events, CPU |
| `cold_start(params, folder, stop, case, logic, record)` | the logic from reset, returns the lock time and the sequences of b, k, hen, sen, pre, wide, clr, en, slip and status |
| `step_response(params, folder, start_vt, band, step, cycles)` | the errors in seconds (tank late positive) at the first instant and after each of `cycles` cycles, half the difference of a late and an early loop |
| `frequency`, `lock_vt`, `gain`, `stable_null`, `kpd` | the tank law and the detector's null and gain |

A case changes what the parameters do not: `shift` (Hz on the tank, for a tank that cannot reach
8 GHz), `reference_cycles`, `writes` ([(time, addr, data)], for a forced band or manual mode),
`excess`, `psi`, `vc`, `vt`, `fb_state`, `tap_h_state`, `tap_o_state`, `reset_release` and `step`.
Faults that start in lock take a time: `force` ((time, Hz), the tank held at that frequency from then
on, whatever vt and the bands), `stuck` ((time, ratio), the ILFD's output the tank over that ratio from
then on, whatever its code) and `fb_drift` ([(time, cycles)], fb's lead on the tank in tank cycles,
zero up to the first time and linear between them). `reads` ([(time, addr)]) sets addr for two clk62
cycles at each time, so a bench can read registers besides the status.
A missing parameter, osdi file or logic source, a failed iverilog or ngspice run and a garbled result
raise.
