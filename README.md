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

This is a first cut. The noise estimate and the booster loops meet their rows at every corner. The
whole-circuit transient does not yet run through: at every corner it stops with 'timestep too small'
before the loop could lock, so the conversion, lock, supply and start rows have no figure, and the
open-loop detector shows a supply sensitivity about twelve times its limit (2.92 C, detector bench at
tt, nominal sample, signoff sim at commit 733d2cb). The design notes give
the runs behind this, and signoff/pending gives every open row with its reason.

<!-- results:begin -->
| Row | Limit | Figure | Unit | Source | Where | Status |
|---|---|---|---|---|---|---|
| code_tt | at least 0.99 and at most 1.01 | none |  | | | not measured: the whole-circuit 300 us run does not complete: at tt it stops with 'timestep too small' 61 us into the run, and each run is held to 30 minutes of CPU; see 'Whole-circuit run time and convergence' in the design notes |
| code | at least 0.99 and at most 1.01 | none |  | | | not measured: the whole-circuit 300 us run does not complete: at tt it stops with 'timestep too small' 61 us into the run, and each run is held to 30 minutes of CPU |
| lock_ratio | at least 0.99 and at most 1.01 | none |  | | | not measured: the whole-circuit 300 us run does not complete: at tt it stops with 'timestep too small' 61 us into the run, and each run is held to 30 minutes of CPU |
| lock_time | at most 250 | none | us | | | not measured: the whole-circuit 300 us run does not complete: at tt it stops with 'timestep too small' 61 us into the run, and each run is held to 30 minutes of CPU |
| supply | at least -0.25 and at most 0.25 | none | C | | | not measured: the closed-loop run started near lock at 1.08 V stops with 'timestep too small' 2.1 us in at tt, and the bench then waits for the 1.32 V run until its 32-minute limit; the open-loop detector alone already moves 2.92 C between 1.08 and 1.32 V at tt |
| supply_mismatch | at least -0.25 and at most 0.25 | none | C | | | not measured: the open-loop detector moves 9068 ppm (2.92 C) between 1.08 and 1.32 V at tt without mismatch and 2.88 to 3.03 C in four mismatch samples, against 0.25 C; the other four samples stop on a singular-matrix warning at a bridge node; the buffer's supply sensitivity is not designed down yet |
| boost_pm | at least 55 | 88.2801 | deg | schematic | tt (of ff_hot, ss_cold, tt) | met |
| fll_pm | at least 60 | none | deg | | | not measured: not built: the loop bench that feeds block gains into the linearised model does not exist yet |
| model_agree | at most 0.2 | none | % | | | not measured: not built: the real-number SystemVerilog model and its bench do not exist yet |
| resolution | at most 10 | 2.1194 | mK | schematic | tt temp=27 (of ff_hot, ss_cold, tt) | met |
| resolution_stretch (stretch) | at most 3 | 2.1194 | mK | schematic | tt temp=27 (of ff_hot, ss_cold, tt) | met |
| inaccuracy | at most 0.5 | none | C | | | not measured: not built: the trim bench and the model it runs do not exist yet |
| inaccuracy_stretch (stretch) | at most 0.2 | none | C | | | not measured: no run |
| power | at most 40 | none | uW | | | not measured: the counter is not routed yet, so the lock bench prints the transistors' supply power (supply_uw) but no power_uw with the routed counter's share |
| start | at most 50 | none | us | | | not measured: the 1 ms supply ramp with enable tied high runs the ring for about 300 us and had not finished after 60 minutes at tt; each start run is held to 30 minutes of CPU |
| logic_bench | at most 0 | none |  | | | not measured: not built: the self-checking bench around the model does not exist yet |
| logic_reset | at most 0 | none |  | | | not measured: not built: the Icarus reset test does not exist yet |
| flow_setup | at least 0 | none | ns | | | not measured: not built: the counter has not been through the stock OpenROAD flow yet |
| flow_hold | at least 0 | none | ns | | | not measured: not built: the counter has not been through the stock OpenROAD flow yet |
| flow_violations | at most 0 | none |  | | | not measured: not built: the counter has not been through the stock OpenROAD flow yet |

Figures from the signoff runs left in build/signoff, collected on 2026-12-20 04:10 UTC at commit 733d2cb by scripts/results_table.py. The worst value over the corners run is shown.
They come from one run of .ci/run on a fresh clone at that commit, which took 2473 s (41 minutes) of wall time on 8 cores.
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
| benches/ | plain ngspice decks |
| scripts/ | command benches and the measurement code they share |
| tests/ | pytest tests; tests/cases holds the inputs the project writes, with their generator |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
