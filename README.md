# kitwienfll

kitwienfll is a die-temperature sensor macro for a power-management chip on IHP SG13G2. A ring
oscillator is locked to four times the centre frequency of a Wien bridge of rsil resistors and
cap_cmim capacitors, so that its frequency follows the resistors' temperature coefficient, and a
20-bit counter reads the oscillator through a nine-fold edge combiner. Every block is built from
sg13_lv devices and runs from the 1.08 to 1.32 V core rail without a regulator. After a three-point
trim the specification asks for ±0.5 C from -40 to 125 C.

```
 REF_CLK, TCONV[3:0], EN                                   COUNT[19:0], DONE, OVF
          |                                                          ^
 +------+ | +-----------------+   +-------------+    +---------+ +---------+
 | bias |-->| current buffer  |-->| integrator  |--->| V-to-I, |-| counter |
 | ready|   | CH1, boosters,  |VC1| 80 pF, SC   |VC2 | 9-stage | +---------+
 +------+   | CH2 PMOS mirror |   | notch,preset|    | ring    |      ^ clk9
             +-----------------+   +-------------+    +---------+      |
                  ^  ^ bridge currents                 | taps      +----------+
             +-----------+   legs -40/0/+40 deg     +---------+    | combiner |
             | Wien      |<-------------------------| divider |    | NAND x9  |
             | bridge +/-|   chopper clocks         | drivers |    +----------+
             +-----------+                          +---------+
```

## Results

The whole sensor locks from enable at every corner, with the counter under d_cosim. Since commit
d05a19d the integrator is active: a class-AB amplifier holds VC1 at rep, the replica of the buffer's
mirror diode, with the 80 pF from VC1 to its output, and the notch samples that output.

| Corner | Lock, us after EN | Ring over 4 f0 | Code ratio | Legs after CH1, degrees | VC1, V | Supply, uW | CPU-s a simulated us |
|---|---|---|---|---|---|---|---|
| tt | 48.06 | 0.99581 | 0.99552 | 50.2, 90.1, 129.8 | 0.703 | 28.33 | 39.5 |
| ss_cold | 37.31 | 0.99562 | 0.99754 | 50.2, 90.1, 129.9 | 0.541 | 21.80 | 61.5 |
| ff_hot | 55.58 | 0.99569 | 0.99574 | 50.2, 90.0, 129.6 | 0.848 | 48.91 | 25.6 |

These come from `signoff sim signoff/kitwienfll.toml lock --corner CORNER --samples 0` on the
circuit of commit d05a19d on 2026-12-21, each with five to seven other runs on the machine (runs of
100, 68 and 133 us; the code ratio is the last full window's count against 36 f0 times the window).
The bridge's own start kicks the ring 17 to 24 % fast after the preset releases, so lock now comes
37 to 56 us after EN instead of the plan's 30 (pending: start_kick). The 300 us run of `make lock`
has not run on this circuit.

The supply row is not met yet. The supply bench in CI finds the open-loop detector's zero at each
supply end and prints it (openloop_delta_c), and prints no locked frequency, because the closed loop
from that zero does not settle within a CI run (pending: supply). The detector bench at tt moves the
zero -0.40 C between 1.08 and 1.32 V, of which the buffer-loaded bridge centre is +768 ppm of the
+1220 ppm, with VC1 held by the real amplifier 4.1 to 4.2 mV below rep and a crossover of 14.6 and
17.3 kHz at 1.08 and 1.32 V (`signoff sim` of the detector bench at tt on the circuit of commit
d05a19d). The bias cell's outputs now hold within 0.42 to 0.71 % over the rail at the three corners
and the crossed ones, against 7 to 12 % before (bias_dc, helper runs on the cell of commit 483cc72).

boost_pm and resolution hold on the new bias: 88.0 to 88.4 degrees and 2.93 to 3.31 mK
(`signoff sim signoff/kitwienfll.toml boost noise --corner tt,ss_cold,ff_hot --samples 0` on the
circuit of commit d05a19d). The integrator amplifier's loop has 73.6 degrees of margin at tt
(integrator bench), held by a goal of 55 degrees.

Each CI bench's CPU, single-threaded, with eight runs sharing the machine, from the CI run at commit
f051c08 (the CI run of this circuit replaces it below once it has run):

| Bench | CPU-minutes a run | Runs in CI |
|---|---|---|
| lock | 71 to 80 | 3 |
| detector | 21 to 30 | 8 (mismatch samples at tt) |
| supply | 31 and 40 (ss_cold stopped, see signoff/pending) | 3 |
| start | past its 45-minute limit in every run | 3 |
| noise, boost | under 1 | 3 each |

<!-- results:begin -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Open because |
|---|---|---|---|---|---|---|---|---|
| code_tt | at least 0.99, at most 1.01 | 0.99901 |  | tt | 0.99901 | 0.99901 | met on the schematic |  |
| code | at least 0.99, at most 1.01 | 0.99551 |  | ff_hot | 0.99551 | 0.99901 | met on the schematic |  |
| lock_ratio | at least 0.99, at most 1.01 | 0.9942 |  | ff_hot | 0.9942 | 0.99865 | met on the schematic |  |
| lock_time | at most 250 | 63.01 | us | ff_hot | 33.44 | 63.01 | met on the schematic |  |
| supply | at least -0.25, at most 0.25 |  | C |  |  |  | not measured | the open-loop search moves the lock -0.275 C at tt and 1.36 C at ff_hot between 1.08 and 1.32 V (CI run at commit f051c08, with the undegenerated V-to-I pair in the ring; -0.38 and 2.27 C in the CI run at commit efd12b7 with the degenerated one); at ss_cold that run stopped on a NaN iterate at a falling tap 8 edge, 5.7 us into the third secant run at 1.08 V of the open-loop detector deck (VC1 at 0.570 V, taps at 1.572 MHz), the mechanism of the design review's fault 21, and the device whose iterate diverged has not been found; -0.99 C at ss_cold in a signoff sim run at commit 1970f60; the ring's frequency at a fixed steering still moves with the supply, so VC1 - dio moves tens of millivolts at tt and ff_hot, which the buffer's 155 nS of output conductance at ff_hot turns into a shift of the lock; the supply design (booster gain held at 1.08 V, the chopper path copying the legs, a lower output conductance) is not done yet |
| supply_mismatch | at least -0.25, at most 0.25 | -0.5642 | C | tt sample 4 | -0.5642 | 0.1391 | missed on the schematic | the eight samples at tt move -0.40, -0.39, -0.17, -0.56, -0.21, +0.01, -0.40 and +0.14 C between supply ends against 0.25 C (CI run at commit f051c08, with the undegenerated V-to-I pair; every sample ran); the supply design is not done yet |
| boost_pm | at least 55 | 87.818 | deg | ff_hot | 87.818 | 88.566 | met on the schematic |  |
| fll_pm | at least 60 |  | deg |  |  |  | not measured | not built: the loop bench that feeds block gains into the linearised model does not exist yet |
| model_agree | at most 0.2 |  | % |  |  |  | not measured | not built: the real-number SystemVerilog model and its bench do not exist yet |
| resolution | at most 10 | 3.2164 | mK | ss_cold temp=27 | 2.9946 | 3.2164 | met on the schematic |  |
| resolution_stretch | at most 3 | 3.2164 | mK | ss_cold temp=27 | 2.9946 | 3.2164 | missed on the schematic (stretch) |  |
| inaccuracy | at most 0.5 |  | C |  |  |  | not measured | not built: the trim bench and the model it runs do not exist yet |
| inaccuracy_stretch | at most 0.2 |  | C |  |  |  | not measured (stretch) |  |
| power | at most 40 |  | uW |  |  |  | not measured | the counter is not routed yet, so the lock bench prints the transistors' supply power (supply_uw) but no power_uw with the routed counter's share |
| start | at most 50 |  | us |  |  |  | not measured | the 1 ms ramp with enable tied high leaves the ring 12.5 to 37.5 % slow at 95 % of the rail (helper hand runs at tt, ff_hot and ss_cold of a bench variant that held the ring until 944 us): with the loop open, VC2 on its hold capacitors to vdd follows the rail while vmid rises about 0.9 V a volt (0.65 V a volt at ss_cold, where the preset switch is nearly off at the 0.91 V trip), and the bias core's current rises 15 % with the rail; in the CI run at commit f051c08, with the undegenerated V-to-I pair, all three start runs ran past the bench's 45-minute limit, and their cost with the new pair has not been measured |
| logic_bench | at most 0 |  |  |  |  |  | not measured | not built: the self-checking bench around the model does not exist yet |
| logic_reset | at most 0 |  |  |  |  |  | not measured | not built: the Icarus reset test does not exist yet |
| flow_setup | at least 0 |  | ns |  |  |  | not measured | not built: the counter has not been through the stock OpenROAD flow yet |
| flow_hold | at least 0 |  | ns |  |  |  | not measured | not built: the counter has not been through the stock OpenROAD flow yet |
| flow_violations | at most 0 |  |  |  |  |  | not measured | not built: the counter has not been through the stock OpenROAD flow yet |

Table of the `signoff run` that ended on 2026-12-21 02:49 UTC at commit f051c08, copied by scripts/results_table.py with each open row's reason from signoff/pending.
That run was part of .ci/run on a fresh clone, which took 6063 s (101 minutes) of wall time on 8 cores.
<!-- results:end -->

## Use

`make lock CORNER=ss TEMP=-40 VDD=1.08` runs the whole sensor for the specification's 300 us at one
corner (EN at 4 us, REF_CLK 250 kHz, TCONV 4) and prints the lock time, the locked ring frequency
over four times the bridge centre, the counter's code ratio over the window from 196 to 260 us and
the legs' phases after CH1. At tt it costs about 3.4 CPU-hours, so it runs outside CI, through
benches/long.toml, which lengthens every run limit four times. In CI the same bench runs from EN at
2 us until one full window after lock: 68 us at ss_cold (REF_CLK 1 MHz, TCONV 4), 100 us at tt
(1 MHz, TCONV 5) and 133 us at ff_hot (0.5 MHz, TCONV 5), each window holding at least 230 clk9
counts.

The supply bench runs the whole sensor closed loop at 1.08 and at 1.32 V, each end started from the
open-loop detector's zero (VC2 at the level that gives the ring that frequency), and takes the
locked frequency as the final value of a fit of the settling exponential over whole drive periods,
accepted when the fit's residual and the change of its final value over the last time constant are
both below 20 ppm. It prints the open-loop zero beside it. `make crossed` runs each block's
shortest bench at the crossed corners of benches/crossed.toml (ss devices with wcs passives at 125 C,
ff devices with bcs passives at -40 C, each at both supply ends) and writes the table below.
`make noise TEMP=27` prints the resolution estimate,
which is an estimate from .noise with the choppers static. `make counter` synthesises the counter
with Yosys; routing it through the stock OpenROAD flow is not built yet. `make check` builds
everything, runs the tests and then `signoff run` on each configuration in signoff/.

`signoff` is the project's sign-off command, installed on the machine. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending with its reason.

## Crossed corners

<!-- crossed:begin -->
`make crossed` has not run on this circuit yet.
<!-- crossed:end -->

## Tools

ngspice 45 with the ihp-sg13g2 kit under $PDK_ROOT (PSP models through OSDI), Icarus Verilog 13
with ngspice's ivlng co-simulation library, Yosys with read_slang, Python 3 with NumPy and pytest,
and signoff. .ci/run installs the Python and Debian packages that are not on the machine image.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top cell kitwienfll.spice |
| rtl/ | the counter and its d_cosim wrapper |
| benches/ | plain ngspice decks, and long.toml for the make targets that run past a CI run's limit |
| scripts/ | command benches and the measurement code they share |
| tests/ | pytest tests; tests/cases holds the inputs the project writes, with their generator |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
