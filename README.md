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

The whole sensor locks from enable at every corner, with the counter under d_cosim. The integrator is
active: a class-AB amplifier holds VC1 at rep, the replica of the buffer's mirror diode, with the
80 pF from VC1 to its output, and the notch samples that output. Its preset holds until the second
notch transfer after ready. The buffer's boosters have current-source loads and a tail that does not
follow the rail.

| Corner | Lock, us after EN | Ring over 4 f0 | Code ratio | Legs after CH1, degrees | VC1, V | Supply, uW | CPU-s a simulated us |
|---|---|---|---|---|---|---|---|
| tt | 50.84 | 0.99702 | 0.99602 | 50.2, 90.1, 129.8 | 0.703 | 29.07 | 42.6 |
| ss_cold | 37.87 | 0.99691 | 0.99453 | 50.3, 90.1, 129.9 | 0.541 | 22.43 | 67.3 |
| ff_hot | 56.74 | 0.99616 | 0.99488 | 50.2, 90.0, 129.6 | 0.847 | 50.57 | 28.2 |

These come from the lock bench in the CI run of commit cec3363 on a fresh clone (.ci/run, started
14:04 UTC on 2026-12-21), the same figures as `signoff sim signoff/kitwienfll.toml lock --corner
CORNER --samples 0` at commit 3ec0ffa, which has the same circuit (runs of 100, 68 and 133 us; the
code ratio is the last full window's count against 36 f0 times the window). Lock still comes 38 to
57 us after EN instead of the plan's 30: the ring at the preset sits 5 to 15 % from 4 f0 and the loop
slews past it by about as much again (pending: start_kick). The 300 us run of `make lock` has not
run on this circuit.

The supply row is not met yet. The supply bench in CI finds the open-loop detector's zero at each
supply end and prints it (openloop_delta_c), and prints no locked frequency, because the closed loop
from that zero does not settle within a CI run (pending: supply). The open-loop zero moves -0.243,
-0.329 and -0.101 C between 1.08 and 1.32 V at tt, ss_cold and ff_hot, and the eight mismatch samples
of the detector bench at tt move -0.23 to -0.67 C (CI run of commit cec3363), against -0.40, -0.61,
-0.17 and -0.33 to -0.86 C before the boosters' rework. The buffer-loaded bridge centre moves +332,
+628 and +214 ppm over the rail at the three corners, against +739, +1640 and +319 before
(`signoff sim signoff/kitwienfll.toml loaded_centre --corner tt,ss_cold,ff_hot --samples 0` at commit
7d3116b). The bias cell's outputs hold within 0.42 to 0.71 % over the rail at the three corners and
the crossed ones (bias_dc, helper runs on the cell of commit 483cc72).

boost_pm and resolution hold with the new boosters: 76.4 to 77.6 degrees and 3.07 to 3.53 mK (CI run
of commit cec3363), against 88 degrees and 2.93 to 3.31 mK before. The integrator amplifier's loop
has 73.5 to 74.4 degrees of margin at the three corners (`make integrator-margin` in the same CI run).
The start bench's short cases settle within 3.77, 3.80 and 3.88 us at tt, ss_cold and ff_hot; the
1 ms ramp runs under `make start-ramp` (pending: start).

Each CI bench's CPU, single-threaded, with eight runs sharing the machine, from the CI run of
commit cec3363, which took 4806 s (80 minutes) of wall time and ended SIGNOFF OPEN:

| Bench | CPU-minutes a run | Runs in CI |
|---|---|---|
| lock | 71.0 at tt (42.6 a simulated us), 76.3 at ss_cold (67.3), 62.6 at ff_hot (28.2) | 3 |
| detector | 25.2 to 27.4 (samples 1 to 8) | 8 (mismatch samples at tt) |
| supply, open loop only | 24.1 to 24.9 | 3 |
| start, short cases | 10.1 at tt, 14.6 at ss_cold, 7.1 at ff_hot | 3 |
| integrator (make integrator-margin) | about 1.5 (4.4 CPU-minutes for the three corners in a hand run of `make integrator-margin` at commit fcb96ad) | 3 |
| noise, boost | not timed; neither prints its CPU | 3 each |

<!-- results:begin -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Open because |
|---|---|---|---|---|---|---|---|---|
| code_tt | at least 0.99, at most 1.01 | 0.99602 |  | tt | 0.99602 | 0.99602 | met on the schematic |  |
| code | at least 0.99, at most 1.01 | 0.99453 |  | ss_cold | 0.99453 | 0.99602 | met on the schematic |  |
| lock_ratio | at least 0.99, at most 1.01 | 0.99616 |  | ff_hot | 0.99616 | 0.99702 | met on the schematic |  |
| lock_time | at most 250 | 56.74 | us | ff_hot | 37.87 | 56.74 | met on the schematic |  |
| supply | at least -0.25, at most 0.25 |  | C |  |  |  | not measured | the supply bench in CI prints only the open-loop detector's zero at each supply end: openloop_delta_c -0.243 C at tt, -0.329 C at ss_cold and -0.101 C at ff_hot (the CI run of commit cec3363 on a fresh clone, 24 to 25 CPU-minutes each; -0.40, -0.61 and -0.17 C at commit 01cc0c3, before the boosters' rework), because the closed loop from that zero does not settle within a CI run's budget: started from .ic, the bridge's own start kicked VC2 about 30 mV and the ring to +24 % at tt, and a 30 us end gave a fitted time constant of 29.6 us, longer than its record (signoff sim of the supply bench at tt, commit d05a19d); the closed loop runs under make supply-loop, 60 us an end, and has not run to the end; the buffer-loaded centre still moves +332 ppm at tt (pending: loaded_centre) and the supply terms are not measured one at a time |
| supply_mismatch | at least -0.25, at most 0.25 | -0.6658 | C | tt sample 1 | -0.6658 | -0.2268 | missed on the schematic | the eight samples at tt move -0.666, -0.235, -0.407, -0.276, -0.349, -0.227, -0.350 and -0.230 C between supply ends, three of them within 0.25 C (the CI run of commit cec3363 on a fresh clone, 25 to 27 CPU-minutes each), against -0.33 to -0.86 C at commit 01cc0c3 before the boosters' rework; the buffer-loaded centre (pending: loaded_centre) and the supply terms are not done yet |
| boost_pm | at least 55 | 76.442 | deg | tt | 76.442 | 77.579 | met on the schematic |  |
| fll_pm | at least 60 |  | deg |  |  |  | not measured | not built: the loop bench that feeds block gains into the linearised model does not exist yet |
| model_agree | at most 0.2 |  | % |  |  |  | not measured | not built: the real-number SystemVerilog model and its bench do not exist yet |
| resolution | at most 10 | 3.5327 | mK | ss_cold temp=27 | 3.0699 | 3.5327 | met on the schematic |  |
| resolution_stretch | at most 3 | 3.5327 | mK | ss_cold temp=27 | 3.0699 | 3.5327 | missed on the schematic (stretch) |  |
| inaccuracy | at most 0.5 |  | C |  |  |  | not measured | not built: the trim bench and the model it runs do not exist yet |
| inaccuracy_stretch | at most 0.2 |  | C |  |  |  | not measured (stretch) |  |
| power | at most 40 |  | uW |  |  |  | not measured | the counter is not routed yet, so the lock bench prints the transistors' supply power (supply_uw) but no power_uw with the routed counter's share |
| start | at most 50 |  | us |  |  |  | not measured | the row's figure (settle_us) needs the 1 ms ramp, whose ring runs about 300 us from the rail trip (about 82 CPU-minutes at tt, a helper's estimate from a run stopped at 725 us), so that case has its own bench under make start-ramp, which has not run to its end; the start bench in CI runs the enable step, the zero-current start, the 10 us ramp and the 1.03 V rail and prints their worst as short_settle_us: 3.77 us at tt, 3.80 at ss_cold and 3.88 at ff_hot (the CI run of commit cec3363 on a fresh clone, 606, 875 and 428 CPU-seconds); its notch is parked, so the integrator's preset holds throughout and the bench does not show the release; its settled-supply operating point converged only by ngspice's transient fallback (signoff's note in that run); a ready that waits for the rail to stop rising is not built |
| logic_bench | at most 0 |  |  |  |  |  | not measured | not built: the self-checking bench around the model does not exist yet |
| logic_reset | at most 0 |  |  |  |  |  | not measured | not built: the Icarus reset test does not exist yet |
| flow_setup | at least 0 |  | ns |  |  |  | not measured | not built: the counter has not been through the stock OpenROAD flow yet |
| flow_hold | at least 0 |  | ns |  |  |  | not measured | not built: the counter has not been through the stock OpenROAD flow yet |
| flow_violations | at most 0 |  |  |  |  |  | not measured | not built: the counter has not been through the stock OpenROAD flow yet |

Table of the `signoff run` that ended on 2026-12-21 15:23 UTC at commit cec3363, copied by scripts/results_table.py with each open row's reason from signoff/pending.
That run was part of .ci/run on a fresh clone, which took 4806 s (80 minutes) of wall time on 8 cores.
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
with Yosys; routing it through the stock OpenROAD flow is not built yet. `make start-ramp` runs the
start row's 1 ms supply ramp, whose ring runs about 300 us from the rail trip, outside CI.
`make integrator-margin` runs the integrator bench at tt, ss_cold and ff_hot and fails below 55
degrees of margin; it stands in for the margin's goal, which `signoff run` cannot measure because it
runs only the benches that a specification row uses (signoff/pending). `make check` builds
everything, runs the tests, the integrator margin and then `signoff run` on each configuration in
signoff/.

`signoff` is the project's sign-off command, installed on the machine. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending with its reason.

## Crossed corners

At the crossed corners the ring cannot reach four times the bridge centre: its balance frequency is
1.022 and 0.852 MHz at ss_hot (1.08 and 1.32 V) against 0.614 MHz, and 1.056 and 0.881 MHz at ff_cold
against about 1.58 MHz, with the pair steering only +-26 % and +-38 % (pending: ring_range_crossed).
The buffer's PMOS cascodes sit 15 to 49 mV short of saturation at ss_hot and its mirror 13 to 28 mV
at ff_cold (pending: cb_headroom). The bias cell holds its outputs within 0.70 % over the rail there,
and the booster and integrator loops keep 87 and 70 degrees of margin or more.

<!-- crossed:begin -->
| Bench | Corner | Figures |
|---|---|---|
| boost | ss_hot_low | ugf_p=2.5917e+06, ph_p=-89.828, a0_db_p=19.222, ugf_n=2.651e+06, ph_n=-88.941, a0_db_n=18.181, ib_ua=0.7425, a0_p=9.1427, pm_p=90.172, a0_n=8.1109, pm_n=91.059, pm_deg=90.172 |
| boost | ss_hot_high | ugf_p=2.8176e+06, ph_p=-90.745, a0_db_p=20.498, ugf_n=2.8771e+06, ph_n=-89.869, a0_db_n=19.671, ib_ua=0.74768, a0_p=10.59, pm_p=89.255, a0_n=9.6286, pm_n=90.131, pm_deg=89.255 |
| boost | ff_cold_low | ugf_p=3.6337e+06, ph_p=-92.158, a0_db_p=21.368, ugf_n=3.7385e+06, ph_n=-91.21, a0_db_n=20.907, ib_ua=0.46408, a0_p=11.706, pm_p=87.842, a0_n=11.1, pm_n=88.79, pm_deg=87.842 |
| boost | ff_cold_high | ugf_p=3.9435e+06, ph_p=-92.689, a0_db_p=22.017, ugf_n=4.0456e+06, ph_n=-91.756, a0_db_n=21.673, ib_ua=0.46645, a0_p=12.613, pm_p=87.311, a0_n=12.124, pm_n=88.244, pm_deg=87.311 |
| bias_dc | ss_hot_low | standby_ua=3.9339, vmid_v=0.57464, preset_kohm=5044.1, icb=7.425e-07, iring=7.4596e-07, iint=2.9439e-07, ibcb_ua=0.7425, ibring_ua=0.74596, ibint_ua=0.29439, icb_low=7.425e-07, icb_high=7.4768e-07, iring_low=7.4596e-07, iring_high=7.5116e-07, iint_low=2.9439e-07, iint_high=2.9647e-07, core_low=0.059278, core_high=0.059663, ibcb_low_ua=0.7425, ibcb_high_ua=0.74768, ibcb_supply_pct=0.69791, ibring_low_ua=0.74596, ibring_high_ua=0.75116, ibring_supply_pct=0.69729, ibint_low_ua=0.29439, ibint_high_ua=0.29647, ibint_supply_pct=0.70402, core_supply_pct=0.64965, ready_low=8.9719e-07, ready_t=3.1676e-05, ready_us=1.5758 and 5 more |
| bias_dc | ss_hot_high | standby_ua=5.1592, vmid_v=0.78733, preset_kohm=280.61, icb=7.4768e-07, iring=7.5116e-07, iint=2.9647e-07, ibcb_ua=0.74768, ibring_ua=0.75116, ibint_ua=0.29647, icb_low=7.425e-07, icb_high=7.4768e-07, iring_low=7.4596e-07, iring_high=7.5116e-07, iint_low=2.9439e-07, iint_high=2.9647e-07, core_low=0.059278, core_high=0.059663, ibcb_low_ua=0.7425, ibcb_high_ua=0.74768, ibcb_supply_pct=0.69791, ibring_low_ua=0.74596, ibring_high_ua=0.75116, ibring_supply_pct=0.69729, ibint_low_ua=0.29439, ibint_high_ua=0.29647, ibint_supply_pct=0.70402, core_supply_pct=0.64965, ready_low=7.8039e-07, ready_t=3.2098e-05, ready_us=1.9983 and 5 more |
| bias_dc | ff_cold_low | standby_ua=3.0723, vmid_v=0.64593, preset_kohm=5883.7, icb=4.6408e-07, iring=4.8616e-07, iint=1.8064e-07, ibcb_ua=0.46408, ibring_ua=0.48616, ibint_ua=0.18064, icb_low=4.6408e-07, icb_high=4.6645e-07, iring_low=4.8616e-07, iring_high=4.8859e-07, iint_low=1.8064e-07, iint_high=1.8156e-07, core_low=0.032979, core_high=0.033131, ibcb_low_ua=0.46408, ibcb_high_ua=0.46645, ibcb_supply_pct=0.5095, ibring_low_ua=0.48616, ibring_high_ua=0.48859, ibring_supply_pct=0.49958, ibint_low_ua=0.18064, ibint_high_ua=0.18156, ibint_supply_pct=0.50592, core_supply_pct=0.462, ready_low=3.9357e-08, ready_t=3.1607e-05, ready_us=1.5071 and 5 more |
| bias_dc | ff_cold_high | standby_ua=3.5949, vmid_v=0.86977, preset_kohm=6001.2, icb=4.6645e-07, iring=4.8859e-07, iint=1.8156e-07, ibcb_ua=0.46645, ibring_ua=0.48859, ibint_ua=0.18156, icb_low=4.6408e-07, icb_high=4.6645e-07, iring_low=4.8616e-07, iring_high=4.8859e-07, iint_low=1.8064e-07, iint_high=1.8156e-07, core_low=0.032979, core_high=0.033131, ibcb_low_ua=0.46408, ibcb_high_ua=0.46645, ibcb_supply_pct=0.5095, ibring_low_ua=0.48616, ibring_high_ua=0.48859, ibring_supply_pct=0.49958, ibint_low_ua=0.18064, ibint_high_ua=0.18156, ibint_supply_pct=0.50592, core_supply_pct=0.462, ready_low=5.1342e-08, ready_t=3.2024e-05, ready_us=1.9244 and 5 more |
| cb_dc | ss_hot_low | vbridge_max=0.26935, vbridge_min=0.26635, vdio_min=0.4871, sat_sink_p=0.066713, sat_sink_n=0.066684, sat_casc_a=0.059053, sat_casc_b=0.052851, sat_mir_1=0.03417, sat_mir_2=0.03202, sat_pcas_x=-0.01545, sat_pcas_o=-0.028889, sat_boost_p=0.011815, sat_boost_n=0.011495, idd_ua=20.323, ib_ua=0.7425, vdio=0.52564, vrep=0.53146, ron_ch1=492.48, vc1_low=0.48146, vc1_high=0.58146 |
| cb_dc | ss_hot_high | vbridge_max=0.27889, vbridge_min=0.2764, vdio_min=0.72647, sat_sink_p=0.07625, sat_sink_n=0.076228, sat_casc_a=0.29309, sat_casc_b=0.28587, sat_mir_1=0.070897, sat_mir_2=0.067597, sat_pcas_x=-0.035593, sat_pcas_o=-0.04859, sat_boost_p=0.05515, sat_boost_n=0.054862, idd_ua=20.793, ib_ua=0.74768, vdio=0.76444, vrep=0.76976, ron_ch1=270.41, vc1_low=0.71976, vc1_high=0.81976 |
| cb_dc | ff_cold_low | vbridge_max=0.13126, vbridge_min=0.1291, vdio_min=0.59451, sat_sink_p=0.013353, sat_sink_n=0.013343, sat_casc_a=0.37169, sat_casc_b=0.36634, sat_mir_1=-0.027074, sat_mir_2=-0.028048, sat_pcas_x=0.13319, sat_pcas_o=0.11931, sat_boost_p=0.11332, sat_boost_n=0.11319, idd_ua=11.986, ib_ua=0.46408, vdio=0.63286, vrep=0.63977, ron_ch1=213.39, vc1_low=0.58977, vc1_high=0.68977 |
| cb_dc | ff_cold_high | vbridge_max=0.1379, vbridge_min=0.13596, vdio_min=0.83557, sat_sink_p=0.020002, sat_sink_n=0.019993, sat_casc_a=0.60715, sat_casc_b=0.59965, sat_mir_1=-0.012566, sat_mir_2=-0.013605, sat_pcas_x=0.1222, sat_pcas_o=0.10893, sat_boost_p=0.146, sat_boost_n=0.14586, idd_ua=12.28, ib_ua=0.46645, vdio=0.87252, vrep=0.87856, ron_ch1=148.16, vc1_low=0.82856, vc1_high=0.92856 |
| ring_range | ss_hot_low | t1=3.2031e-06..4.0232e-06, t2=5.5331e-06..7.9893e-06, t3=3.6158e-06, idd=-2.4026e-06, vm=0.53856, vp=0.53059, f_bal=1.022e+06, f_m50mv=7.564e+05, f_m25mv=8.793e+05, f_p25mv=1.1644e+06, f_p50mv=1.2875e+06, steer_m50_pct=-25.985, steer_p50_pct=25.985, gain_per_v=5.5795, sign=1, idd_ua=2.4026, vmid_rep_mv=7.9719, edges=0.99803, supply_pct=-16.661 |
| ring_range | ss_hot_high | t1=3.432e-06..4.4115e-06, t2=6.2166e-06..9.161e-06, t3=3.9301e-06, idd=-2.9959e-06, vm=0.77069, vp=0.76736, f_bal=8.5169e+05, f_m50mv=6.3165e+05, f_m25mv=7.3279e+05, f_p25mv=9.7221e+05, f_p50mv=1.0774e+06, steer_m50_pct=-25.835, steer_p50_pct=26.496, gain_per_v=5.6222, sign=1, idd_ua=2.9959, vmid_rep_mv=3.3325, edges=0.9965, supply_pct=-16.661 |
| ring_range | ff_cold_low | t1=3.0483e-06..4.3051e-06, t2=5.0807e-06..8.8473e-06, t3=3.5572e-06, idd=-2.8566e-06, vm=0.63934, vp=0.63847, f_bal=1.0563e+06, f_m50mv=6.6047e+05, f_m25mv=8.1628e+05, f_p25mv=1.3048e+06, f_p50mv=1.476e+06, steer_m50_pct=-37.474, steer_p50_pct=39.734, gain_per_v=9.2488, sign=1, idd_ua=2.8565, vmid_rep_mv=0.8732, edges=0.99251, supply_pct=-16.568 |
| ring_range | ff_cold_high | t1=3.2601e-06..4.6956e-06, t2=5.7174e-06..1.0024e-05, t3=3.8553e-06, idd=-3.768e-06, vm=0.8727, vp=0.87491, f_bal=8.813e+05, f_m50mv=5.63e+05, f_m25mv=6.8745e+05, f_p25mv=1.0821e+06, f_p50mv=1.2208e+06, steer_m50_pct=-36.118, steer_p50_pct=38.528, gain_per_v=8.9557, sign=1, idd_ua=3.768, vmid_rep_mv=-2.2048, edges=0.99294, supply_pct=-16.568 |
| integrator | ss_hot_low | idd_ua=1.2076, icb_ua=0.00022853, vc1_op=0.53235, rep_v=0.53059, vmid_v=0.5413, tail_v=0.34262, x_v=0.70572, d1_v=0.67508, ib_v=0.22454, y_ib_mv=-8.3166e-05, ugf_hz=7.599e+05, ph_ugf=-103.32, a_1k_db=55.738, a_fdrv_db=10.117, pm_deg=76.675, vc1_max=0.058344, vc1_min=-0.090367, vc1_avg=-0.010802, vc1_rest=0.0017248, vo_max=0.6863, vo_min=0.45456, vc1_exc_mv=79.565, vc1_rep_mv=1.7248, vc1_rep_sq_mv=-10.802, half_max=0.035474, half_min=-0.044649, half_avg=-0.0025011, vc1_exc_half_mv=42.148, leak_vc1_pa=30.804, leak_vc2_pa=-26.094 and 1 more |
| integrator | ss_hot_high | idd_ua=1.402, icb_ua=0.00014802, vc1_op=0.76936, rep_v=0.76736, vmid_v=0.77386, tail_v=0.54957, x_v=0.9365, d1_v=0.90342, ib_v=0.22491, y_ib_mv=-7.0618e-06, ugf_hz=9.2865e+05, ph_ugf=-104.32, a_1k_db=56.189, a_fdrv_db=11.913, pm_deg=75.675, vc1_max=0.051648, vc1_min=-0.073459, vc1_avg=-0.0073188, vc1_rest=0.0019463, vo_max=0.91724, vo_min=0.70522, vc1_exc_mv=66.14, vc1_rep_mv=1.9463, vc1_rep_sq_mv=-7.3188, half_max=0.031073, half_min=-0.036919, half_avg=-0.0013249, vc1_exc_half_mv=35.594, leak_vc1_pa=30.886, leak_vc2_pa=-28.79 and 1 more |
| integrator | ff_cold_low | idd_ua=0.7466, icb_ua=0.0001949, vc1_op=0.63903, rep_v=0.63847, vmid_v=0.64185, tail_v=0.40104, x_v=0.72163, d1_v=0.71124, ib_v=0.23665, y_ib_mv=-0.00012794, ugf_hz=1.0717e+06, ph_ugf=-107.29, a_1k_db=69.935, a_fdrv_db=13.562, pm_deg=72.705, vc1_max=0.055259, vc1_min=-0.11835, vc1_avg=-0.021229, vc1_rest=0.00039908, vo_max=0.81745, vo_min=0.54218, vc1_exc_mv=97.124, vc1_rep_mv=0.39908, vc1_rep_sq_mv=-21.229, half_max=0.030713, half_min=-0.044348, half_avg=-0.0047831, vc1_exc_half_mv=39.564, leak_vc1_pa=-0.057621, leak_vc2_pa=-4.7824 and 1 more |
| integrator | ff_cold_high | idd_ua=0.87895, icb_ua=9.1933e-05, vc1_op=0.87563, rep_v=0.87491, vmid_v=0.87542, tail_v=0.61288, x_v=0.95611, d1_v=0.94374, ib_v=0.2368, y_ib_mv=0.00026944, ugf_hz=1.3571e+06, ph_ugf=-109.39, a_1k_db=65.836, a_fdrv_db=15.736, pm_deg=70.612, vc1_max=0.0475, vc1_min=-0.07952, vc1_avg=-0.011352, vc1_rest=0.00049214, vo_max=1.0466, vo_min=0.80854, vc1_exc_mv=68.168, vc1_rep_mv=0.49214, vc1_rep_sq_mv=-11.352, half_max=0.026498, half_min=-0.035019, half_avg=-0.0033144, vc1_exc_half_mv=31.704, leak_vc1_pa=-0.24714, leak_vc2_pa=-15.286 and 1 more |

From `make crossed` at commit 59bd070 on 2026-12-21, one `signoff sim` run of each bench at each crossed corner, copied by scripts/crossed_table.py.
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
