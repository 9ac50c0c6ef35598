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

The whole sensor locks from enable at every corner, with the counter under d_cosim:

| Corner | Lock, us after EN | Ring over 4 f0 | Code ratio | Legs after CH1, degrees | VC1, V | CPU-s a simulated us |
|---|---|---|---|---|---|---|
| tt | 33.4 | 0.9987 | 0.9990 | 50.1, 90.0, 130.0 | 0.697 | 47.3 |
| ss_cold | 33.6 | 0.9981 | 0.9986 | 50.1, 90.0, 130.0 | 0.576 | 70.9 |
| ff_hot | 63.0 | 0.9942 | 0.9955 | 50.1, 90.1, 129.9 | 0.813 | 31.9 |

These come from the lock bench in .ci/run on a fresh clone of commit f051c08 on 2026-12-21, with the
ring's new V-to-I pair (runs of 68, 100 and 133 us; the code ratio is the last full window's count
against 36 f0 times the window). `signoff sim` runs of the same bench during the change gave the
same figures with two to six other runs on the machine. The loop locks VC1 near the buffer's mirror diode node: the buffer
carries a replica of that node, and the ring's mid-window level follows it. ff_hot's ring sits 0.6 %
below 4 f0, close enough to the edge of the 1 % band that a dip to 0.986 at 54 us sets its lock time.
The 300 us run of `make lock` has not finished with this circuit.

The supply row is not met yet. With the ring's new V-to-I pair the open-loop search moves the lock
-0.275 C at tt and 1.36 C at ff_hot between 1.08 and 1.32 V (CI run at commit f051c08). At ss_cold
the same run stopped on a NaN iterate at a divider edge of the open-loop detector deck, which is
listed in signoff/pending. The eight mismatch samples at tt move -0.56 to +0.14 C. The detector bench's gain into VC1 is
positive at every corner and supply end, 0.72 uA a unit ratio (ff_hot, 1.08 V) to 1.91 uA (ss_cold,
1.32 V), and it prints the loop's crossover from that gain, the ring's gain about its lock level and
the integrator's capacitance at the corner: 14.3 and 14.5 kHz at tt, 15.3 and 21.2 kHz at ss_cold and
13.2 and 13.8 kHz at ff_hot at 1.08 and 1.32 V (`signoff sim` of the detector bench at each corner
on the circuit of commit f051c08, 2026-12-21), so ss_cold at 1.32 V is still above the 13 to 20 kHz band. In the mismatch
samples of the CI run it falls as low as 4.7 kHz, where the pair runs out of steering range.

Each CI bench's CPU, single-threaded, with eight runs sharing the machine in the same CI run:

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
