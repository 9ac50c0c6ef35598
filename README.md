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

<!-- results:begin -->
| Row | Limit | Figure | Unit | Source | Where | Status |
|---|---|---|---|---|---|---|
| code_tt | at least 0.99 and at most 1.01 | none |  | | | not measured: no run |
| code | at least 0.99 and at most 1.01 | none |  | | | not measured: no run |
| lock_ratio | at least 0.99 and at most 1.01 | none |  | | | not measured: no run |
| lock_time | at most 250 | none | us | | | not measured: no run |
| supply | at least -0.25 and at most 0.25 | none | C | | | not measured: no run |
| supply_mismatch | at least -0.25 and at most 0.25 | none | C | | | not measured: no run |
| boost_pm | at least 55 | 86.8885 | deg | schematic | ss_cold (of ss_cold) | met |
| fll_pm | at least 60 | none | deg | | | not measured: not built: the loop bench that feeds block gains into the linearised model does not exist yet |
| model_agree | at most 0.2 | none | % | | | not measured: not built: the real-number SystemVerilog model and its bench do not exist yet |
| resolution | at most 10 | 2.2069 | mK | schematic | ss_cold temp=27 (of ff_hot, ss_cold) | met |
| resolution_stretch (stretch) | at most 3 | 2.2069 | mK | schematic | ss_cold temp=27 (of ff_hot, ss_cold) | met |
| inaccuracy | at most 0.5 | none | C | | | not measured: not built: the trim bench and the model it runs do not exist yet |
| inaccuracy_stretch (stretch) | at most 0.2 | none | C | | | not measured: no run |
| power | at most 40 | none | uW | | | not measured: the counter is not routed yet, so the lock bench prints the transistors' supply power (supply_uw) but no power_uw with the routed counter's share |
| start | at most 50 | none | us | | | not measured: no run |
| logic_bench | at most 0 | none |  | | | not measured: not built: the self-checking bench around the model does not exist yet |
| logic_reset | at most 0 | none |  | | | not measured: not built: the Icarus reset test does not exist yet |
| flow_setup | at least 0 | none | ns | | | not measured: not built: the counter has not been through the stock OpenROAD flow yet |
| flow_hold | at least 0 | none | ns | | | not measured: not built: the counter has not been through the stock OpenROAD flow yet |
| flow_violations | at most 0 | none |  | | | not measured: not built: the counter has not been through the stock OpenROAD flow yet |

Figures from the signoff runs left in build/signoff, collected on 2026-12-20 03:17 UTC at commit aab33a2 by scripts/results_table.py. The worst value over the corners run is shown.
<!-- results:end -->

## Use

`make lock CORNER=ss TEMP=-40 VDD=1.08` runs the whole sensor for 300 us at one corner and prints
the lock time, the locked ring frequency over four times the bridge centre and the counter's code
ratio. `make noise TEMP=27` prints the resolution estimate, which is an estimate from .noise with the
choppers static. `make counter` synthesises the counter with Yosys; routing it through the stock
OpenROAD flow is not built yet. `make check` builds everything, runs the tests and then
`signoff run` on each configuration in signoff/.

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
