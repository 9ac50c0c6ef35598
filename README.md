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

The whole sensor locks from enable at tt and ss_cold in the CI run, with the counter under d_cosim:

| Corner | Lock, us after EN | Ring over 4 f0 | Code ratio | Legs after CH1, degrees | CPU-s a simulated us |
|---|---|---|---|---|---|
| tt | 58.5 | 0.9957 | 0.9955 | 50.1, 90.1, 130.1 | 36.3 |
| ss_cold | 48.9 | 1.0016 | 1.0028 | 50.2, 90.1, 130.1 | 49.9 |
| ff_hot | not locked | 0.9774 | 0.9786 | 50.1, 90.1, 130.1 | 27.0 |

These come from the lock bench in .ci/run on a fresh clone of commit 1b41415 on 2026-12-20 (runs of
68, 100 and 133 us; the code ratio is the last full window's count against 36 f0 times the window).
ff_hot locks about 2.3 % low, because the buffer's output conductance acts on VC1 sitting 0.37 V
below the mirror's diode node there; the lock level does not track that node yet. The 300 us run of
`make lock` has not been made with this circuit: at tt it costs about 3 CPU-hours.

The open-loop detector's gain into VC1 is positive at every corner: 1.075 and 1.316 uA a unit ratio
at 1.08 and 1.32 V at tt (CI run, mismatch sample 1), 1.563 and 1.908 uA at ss_cold and 0.727 and
0.889 uA at ff_hot (`signoff sim` of the detector bench at commit 1b41415). The supply row is met
only at ss_cold (0.02 C), and the buffer's supply design is the next work.

Each CI bench's CPU, single-threaded, from the same CI run:

| Bench | CPU-minutes a run | Runs in CI |
|---|---|---|
| lock | 57 to 61 | 3 |
| detector | 13 to 16 | 8 (mismatch samples at tt) |
| supply | 19 to 23 | 3 |
| start | 45, its limit, reached in the 1 ms ramp case (CI run at dd91e0c) | 3 |
| noise, boost | under 1 | 3 each |

<!-- results:begin -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Open because |
|---|---|---|---|---|---|---|---|---|
| code_tt | at least 0.99, at most 1.01 | 0.99548 |  | tt | 0.99548 | 0.99548 | met on the schematic |  |
| code | at least 0.99, at most 1.01 | 0.9786 |  | ff_hot | 0.9786 | 1.0028 | missed on the schematic | ff_hot locks low: code ratio 0.9786 at ff_hot against 0.9955 at tt and 1.0028 at ss_cold (CI run at commit 1b41415); the buffer's output conductance times VC1 - dio (0.47 against 0.84 V at 1.32 V) puts about +16 nA into VC1, and the lock level does not yet track dio; the first-cut buffer had settled at 0.9235 |
| lock_ratio | at least 0.99, at most 1.01 | 0.97738 |  | ff_hot | 0.97738 | 1.0016 | missed on the schematic | ff_hot locks at 0.9774 of 4 f0 (CI run at commit 1b41415), for the reason given under code |
| lock_time | at most 250 |  | us |  |  |  | not measured | ff_hot never enters the 1 % band, for the reason given under code, so its lock bench prints no lock time (tt 58.5 us and ss_cold 48.9 us after enable in the CI run at commit 1b41415) |
| supply | at least -0.25, at most 0.25 |  | C |  |  |  | not measured | the open-loop search moves the lock 0.02 C at ss_cold and 2.47 C at ff_hot between 1.08 and 1.32 V, and at tt one of its detector runs stops with 'timestep too small' at a tap 0 edge of the divider driven from ideal taps (CI run at commit 1b41415); the supply design (lock level tracking dio, booster gain held at 1.08 V, the chopper path copying the legs) is not done yet |
| supply_mismatch | at least -0.25, at most 0.25 |  | C |  |  |  | not measured | five of the eight samples at tt move 0.75 to 1.69 C between supply ends against 0.25 C, and samples 2, 5 and 7 stop with 'timestep too small' at a tap 0 edge of the divider driven from ideal taps, a NaN iterate not yet removed (CI run at commit 1b41415); the supply design is not done yet |
| boost_pm | at least 55 | 87.66 | deg | ff_hot | 87.66 | 88.463 | met on the schematic |  |
| fll_pm | at least 60 |  | deg |  |  |  | not measured | not built: the loop bench that feeds block gains into the linearised model does not exist yet |
| model_agree | at most 0.2 |  | % |  |  |  | not measured | not built: the real-number SystemVerilog model and its bench do not exist yet |
| resolution | at most 10 | 3.2197 | mK | ss_cold temp=27 | 2.9962 | 3.2197 | met on the schematic |  |
| resolution_stretch | at most 3 | 3.2197 | mK | ss_cold temp=27 | 2.9962 | 3.2197 | missed on the schematic (stretch) |  |
| inaccuracy | at most 0.5 |  | C |  |  |  | not measured | not built: the trim bench and the model it runs do not exist yet |
| inaccuracy_stretch | at most 0.2 |  | C |  |  |  | not measured (stretch) |  |
| power | at most 40 |  | uW |  |  |  | not measured | the counter is not routed yet, so the lock bench prints the transistors' supply power (supply_uw) but no power_uw with the routed counter's share |
| start | at most 50 |  | us |  |  |  | not measured | the start bench's 1 ms ramp with enable tied high runs the ring for about 350 us after the rail trip and had not finished after 23 CPU-minutes at tt in a hand run, so the bench is expected to meet its 45-minute limit; the five short cases settled in 21 to 28 us at tt and ss_cold with the 25 us ready delay tried first, and have not been run by hand with the 6.5 us delay now in the bias cell |
| logic_bench | at most 0 |  |  |  |  |  | not measured | not built: the self-checking bench around the model does not exist yet |
| logic_reset | at most 0 |  |  |  |  |  | not measured | not built: the Icarus reset test does not exist yet |
| flow_setup | at least 0 |  | ns |  |  |  | not measured | not built: the counter has not been through the stock OpenROAD flow yet |
| flow_hold | at least 0 |  | ns |  |  |  | not measured | not built: the counter has not been through the stock OpenROAD flow yet |
| flow_violations | at most 0 |  |  |  |  |  | not measured | not built: the counter has not been through the stock OpenROAD flow yet |

Table of the `signoff run` that ended on 2026-12-20 15:08 UTC at commit dd91e0c, copied by scripts/results_table.py with each open row's reason from signoff/pending.
That run was part of .ci/run on a fresh clone, which took 4716 s (79 minutes) of wall time on 8 cores.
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

`make supply-loop` runs the supply bench with the closed loop started near lock at both supply ends,
against the open-loop search that CI runs. `make noise TEMP=27` prints the resolution estimate,
which is an estimate from .noise with the choppers static. `make counter` synthesises the counter
with Yosys; routing it through the stock OpenROAD flow is not built yet. `make check` builds
everything, runs the tests and then `signoff run` on each configuration in signoff/.

`signoff` is the project's sign-off command, installed on the machine. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending with its reason.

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
