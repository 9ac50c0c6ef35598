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

## Ports

| Port | Direction | Function |
|---|---|---|
| EN | in | High runs the sensor. Low holds the ring and the integrator's preset, and resets all counter state at once (window timer, synchroniser, count stages and captures, DONE). |
| REF_CLK | in | Window reference, 32.768 kHz nominal, at most 1 MHz. A 32 ms conversion needs REF_CLK at or below 64 kHz. |
| TCONV[3:0] | in | TCONV[3:0] sets a window of 2^TCONV REF_CLK cycles for 0 to 11; 12 to 15 give 2048 cycles. |
| COUNT[19:0] | out | clk9 edges over the last complete window: the difference of two captures of a running count, each taken 1.5 to 2.5 clk9 periods after a window ends; the first window after EN counts from EN. Saturates at 0xFFFFF. |
| DONE | out | High for one REF_CLK cycle at each window end. |
| OVF | out | High when that difference is 2^20 or more; COUNT then reads 0xFFFFF. |

The counter's behaviour here is as rtl/counter.sv implements it; the supply is the 1.08 to 1.32 V
core rail on vdd and vss.

## Results

With f0 taken from the bridge alone, the whole sensor locks from enable at tt and ff_hot, with the
counter under d_cosim. At ss_cold it settles at 0.98726 of four times the bridge's own centre,
outside lock_ratio's 1 %, because the current buffer's input impedance pulls the lock about 0.77 %
below that centre (pending: lock_ratio, code, lock_time). The fully steered ring passes four times
the bridge's own centre both ways at every crossing of supply and temperature (section Crossings),
but the sensor fails to lock within 1 % with typical devices at -40 C and 1.32 V and with fast
devices at -40 C: the loop settles 1.1 to 1.2 % below it there, for the same reason as at ss_cold
(pending: crossings_lock). The integrator is active: a class-AB amplifier holds VC1 at rep, the replica of the buffer's mirror diode, with the
80 pF from VC1 to its output, and the notch samples that output. Its preset holds until the second
notch transfer after ready. The buffer's boosters have current-source loads and a tail that does not
follow the rail.

| Corner | Lock, us after EN (EN 2 us after the rail steps up from zero) | Ring over 4 f0 of the bridge alone | Code ratio | Legs after CH1, degrees | VC1, V | Supply, uW | CPU-s a simulated us |
|---|---|---|---|---|---|---|---|
| tt | 95.88 | 0.99243 | 0.99179 | 50.3, 90.1, 129.8 | 0.703 | 29.10 | 43.0 |
| ss_cold | none, outside the band | 0.98726 | 0.98689 | 50.3, 90.2, 129.8 | 0.540 | 22.46 | 64.3 |
| ff_hot | 63.93 | 0.99655 | 0.99548 | 50.3, 90.3, 130.1 | 0.846 | 50.66 | 28.3 |

These come from `signoff sim signoff/kitwienfll.toml lock --corner CORNER --samples 0` on the
circuit of commit 0e60772 (runs of 100, 68 and 133 us; the ring over 4 f0 is the mean over the
counter's last full window, and the code ratio is that window's count against 36 f0 times the
window). f0 is the centre of the bridge alone, its legs driven in phase into a virtual ground, from
its AC run at the same corner. At tt the loop settles towards 0.9922 of 4 f0 with a time constant
of about 10 us and stays inside the band only from 95.88 us; at ff_hot lock comes 63.93 us after EN
(pending: start_kick). Lock from EN raised on a settled rail has not run on this circuit, nor has
the 300 us run of `make lock`. The CI run of commit 4aeea96 on a fresh clone gave the same lock
figures; the CPU column is that run's.

The supply row is not met yet. The supply bench in CI finds the open-loop detector's zero at each
supply end and prints it (openloop_delta_c), and prints no locked frequency, because the closed loop
from that zero does not settle within a CI run (pending: supply). The open-loop zero moves -0.243,
-0.329 and -0.101 C between 1.08 and 1.32 V at tt, ss_cold and ff_hot, and the eight mismatch samples
of the detector bench at tt move -0.23 to -0.67 C (CI runs of commits cec3363 and 4aeea96, the same
figures in both), against -0.40, -0.61,
-0.17 and -0.33 to -0.86 C before the boosters' rework. The buffer-loaded bridge centre moves +332,
+628 and +214 ppm over the rail at the three corners, against +739, +1640 and +319 before
(`signoff sim signoff/kitwienfll.toml loaded_centre --corner tt,ss_cold,ff_hot --samples 0` at commit
7d3116b). The bias cell's outputs hold within 0.42 to 0.71 % over the rail at the three corners and
the crossed ones (bias_dc, helper runs on the cell of commit 483cc72).

boost_pm and resolution hold with the new boosters: 76.4 to 77.6 degrees and 3.07 to 3.53 mK (CI run
of commit 4aeea96), against 88 degrees and 2.93 to 3.31 mK before. The integrator amplifier's loop
has 73.5 to 74.4 degrees of margin at the three corners (`make integrator-margin` in the same CI run).
The start bench's short cases settle within 4.93 us at tt and 4.31 us at ss_cold; at ff_hot the ring
enters its band less than 2 us before the end of the zero-current start and the 10 us ramp, because
the ring's new base comes up slowly, so the bench prints no figure there; the 1 ms ramp runs under
`make start-ramp` (pending: start).

Each CI bench's CPU, single-threaded, with eight runs sharing the machine, from the CI run of
commit 4aeea96, which took 4590 s (76.5 minutes) of wall time and ended SIGNOFF OPEN:

| Bench | CPU-minutes a run | Runs in CI |
|---|---|---|
| lock | 71.7 at tt (43.0 a simulated us), 72.9 at ss_cold (64.3), 62.7 at ff_hot (28.3) | 3 |
| detector | 23.9 to 27.6 (samples 1 to 8) | 8 (mismatch samples at tt) |
| supply, open loop only | 23.3 to 24.4 | 3 |
| start, short cases | 11.0 at tt, 14.2 at ss_cold, 7.0 at ff_hot (ngspice's rusage, summed over the cases) | 3 |
| integrator (make integrator-margin) | about 1.5 (4.4 CPU-minutes for the three corners in a hand run of `make integrator-margin` at commit fcb96ad) | 3 |
| noise, boost | not timed; neither prints its CPU | 3 each |

<!-- results:begin -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Open because |
|---|---|---|---|---|---|---|---|---|
| code_tt | at least 0.99, at most 1.01 | 0.99179 |  | tt | 0.99179 | 0.99179 | met on the schematic |  |
| code | at least 0.99, at most 1.01 | 0.98689 |  | ss_cold | 0.98689 | 0.99548 | missed on the schematic | as lock_ratio: the code ratio over the last full window is 0.98689 at ss_cold, against 0.99179 at tt and 0.99548 at ff_hot (the same runs) |
| lock_ratio | at least 0.99, at most 1.01 | 0.98726 |  | ss_cold | 0.98726 | 0.99655 | missed on the schematic | at ss_cold the loop settles at 0.98726 of four times the bridge's own centre, against 0.99243 at tt and 0.99655 at ff_hot (signoff sim signoff/kitwienfll.toml lock at each corner on the circuit of commit 0e60772), because the buffer's input impedance pulls the loaded centre 4246, 7680 and 2218 ppm below the bridge's own at tt, ss_cold and ff_hot (pull_ppm of signoff sim signoff/kitwienfll.toml loaded_centre at each corner, commit addb29f); the buffer is not reworked yet |
| lock_time | at most 250 |  | us |  |  |  | not measured | as lock_ratio: at ss_cold the ring settles about 1.3 % below four times the bridge's own centre and never stays inside the 1 % band, so the lock bench prints no lock time there (the same run) |
| supply | at least -0.25, at most 0.25 |  | C |  |  |  | not measured | the supply bench in CI prints only the open-loop detector's zero at each supply end: openloop_delta_c -0.243 C at tt, -0.329 C at ss_cold and -0.101 C at ff_hot (the CI runs of commits cec3363 and 4aeea96 on a fresh clone, 23 to 25 CPU-minutes each; -0.40, -0.61 and -0.17 C at commit 01cc0c3, before the boosters' rework), because the closed loop from that zero does not settle within a CI run's budget: started from .ic, the bridge's own start kicked VC2 about 30 mV and the ring to +24 % at tt, and a 30 us end gave a fitted time constant of 29.6 us, longer than its record (signoff sim of the supply bench at tt, commit d05a19d); the closed loop runs under make supply-loop, 60 us an end, and has not run to the end; the buffer-loaded centre still moves +332 ppm at tt (pending: loaded_centre) and the supply terms are not measured one at a time |
| supply_mismatch | at least -0.25, at most 0.25 | -0.6658 | C | tt sample 1 | -0.6658 | -0.2268 | missed on the schematic | the eight samples at tt move -0.666, -0.235, -0.407, -0.276, -0.349, -0.227, -0.350 and -0.230 C between supply ends, three of them within 0.25 C (the CI runs of commits cec3363 and 4aeea96 on a fresh clone, 24 to 28 CPU-minutes each), against -0.33 to -0.86 C at commit 01cc0c3 before the boosters' rework; the buffer-loaded centre (pending: loaded_centre) and the supply terms are not done yet |
| boost_pm | at least 55 | 76.442 | deg | tt | 76.442 | 77.579 | met on the schematic |  |
| fll_pm | at least 60 |  | deg |  |  |  | not measured | not built: the loop bench that feeds block gains into the linearised model does not exist yet |
| model_agree | at most 0.2 |  | % |  |  |  | not measured | not built: the real-number SystemVerilog model and its bench do not exist yet |
| resolution | at most 10 | 3.5327 | mK | ss_cold temp=27 | 3.0699 | 3.5327 | met on the schematic |  |
| resolution_stretch | at most 3 | 3.5327 | mK | ss_cold temp=27 | 3.0699 | 3.5327 | missed on the schematic (stretch) |  |
| inaccuracy | at most 0.5 |  | C |  |  |  | not measured | not built: the trim bench and the model it runs do not exist yet |
| inaccuracy_stretch | at most 0.2 |  | C |  |  |  | not measured (stretch) |  |
| power | at most 40 |  | uW |  |  |  | not measured | the counter is not routed yet, so the lock bench prints the transistors' supply power (supply_uw) but no power_uw with the routed counter's share |
| start | at most 50 |  | us |  |  |  | not measured | the row's figure (settle_us) needs the 1 ms ramp, whose ring runs about 300 us from the rail trip (about 82 CPU-minutes at tt, a helper's estimate from a run stopped at 725 us), so that case has its own bench under make start-ramp, which has not run to its end; the start bench in CI runs the enable step, the zero-current start, the 10 us ramp and the 1.03 V rail and prints their worst as short_settle_us: 4.93 us at tt and 4.31 at ss_cold (the CI run of commit 4aeea96 on a fresh clone, 658 and 854 CPU-seconds), against 3.77 and 3.80 before the ring's base was reworked; at ff_hot the zero-current start and the 10 us ramp fail the bench's own check, because the ring enters its 10 % band less than 2 us before the end of those cases (10.5 and 17 us): its new base comes up slowly, so the ring runs at 0.44 of its reference 5 us into the zero-current start and at 0.95 after 6 us (same run, 422 CPU-seconds); its notch is parked, so the integrator's preset holds throughout and the bench does not show the release; its settled-supply operating point converged only by ngspice's transient fallback (signoff's note in that run); a ready that waits for the rail to stop rising is not built |
| logic_bench | at most 0 |  |  |  |  |  | not measured | not built: the self-checking bench around the model does not exist yet |
| logic_reset | at most 0 |  |  |  |  |  | not measured | not built: the Icarus reset test does not exist yet |
| flow_setup | at least 0 |  | ns |  |  |  | not measured | not built: the counter has not been through the stock OpenROAD flow yet |
| flow_hold | at least 0 |  | ns |  |  |  | not measured | not built: the counter has not been through the stock OpenROAD flow yet |
| flow_violations | at most 0 |  |  |  |  |  | not measured | not built: the counter has not been through the stock OpenROAD flow yet |

Table of the `signoff run` that ended on 2026-12-22 06:15 UTC at commit 4aeea96, copied by scripts/results_table.py with each open row's reason from signoff/pending.
That run was part of .ci/run on a fresh clone, which took 4590 s (76 minutes) of wall time on 8 cores.
<!-- results:end -->

## Use

`make lock CORNER=ss TEMP=-40 VDD=1.08` runs the whole sensor for the specification's 300 us at one
corner (EN at 4 us, REF_CLK 250 kHz, TCONV 4) and prints the lock time, the locked ring frequency
over four times the bridge centre, the counter's code ratio over the window from 196 to 260 us and
the legs' phases after CH1. At tt it costs about 3.4 CPU-hours, so it runs outside CI, through
benches/long.toml, which lengthens every run limit four times. In CI the same bench runs from EN at
2 us to 68 us at ss_cold (REF_CLK 1 MHz, TCONV 4), 100 us at tt (1 MHz, TCONV 5) and 133 us at
ff_hot (0.5 MHz, TCONV 5), and reads the code over the last full window, each holding at least 230
clk9 counts. These ends were set for a lock 38 to 57 us after EN; on this circuit tt's last
window (66 to 98 us) closes before the 95.88 us lock time the bench prints, with the ring within
0.15 % of its final level through it (pending: start_kick, cpu).

The supply bench runs the whole sensor closed loop at 1.08 and at 1.32 V, each end started from the
open-loop detector's zero (VC2 at the level that gives the ring that frequency), and takes the
locked frequency as the final value of a fit of the settling exponential over whole drive periods,
accepted when the fit's residual and the change of its final value over the last time constant are
both below 20 ppm. It prints the open-loop zero beside it. `make crossed` runs each block's
shortest bench at the crossed corners of benches/crossed.toml (ss devices with wcs passives at 125 C,
ff devices with bcs passives at -40 C, each at both supply ends) and writes the table below.
`make crossings` runs the ring's reach bench (benches/ring_reach.sp: the ring with its bias cell at
the pair's balance and fully steered either way, against four times the bridge's own centre) at
the twelve crossings of supply and temperature with tt, ss and ff devices and the passives of each
one's corner (benches/crossings.toml), prints the table of the section below and fails where the
ring steered down does not run below 0.90 of 4 f0, steered up above 1.10, or at its balance within
0.90 to 1.10. `make crossings-lock CROSSING=tt_cold_high` runs the lock bench at one crossing for
120 us.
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

## Crossings

The ring's reach at the twelve crossings of supply (1.08 and 1.32 V) and temperature (-40 and
125 C) with tt, ss and ff devices, each with the passives of its own corner (typical for tt, bcs
for ss, wcs for ff): the ring's frequency over four times the bridge's own centre at the pair's
balance and with VC2 0.3 V below and above vmid.

<!-- crossings: copied from the output of make crossings -->
| Crossing | 4 f0, kHz | Balance | Steered down | Steered up | Miss |
|---|---|---|---|---|---|
| tt_cold_low | 1257.5 | 1.110 | 0.695 | 1.534 | balance 1.110, outside 0.9 to 1.1 |
| tt_cold_high | 1257.5 | 1.094 | 0.677 | 1.538 | none |
| tt_hot_low | 763.4 | 1.024 | 0.548 | 1.556 | none |
| tt_hot_high | 763.4 | 0.980 | 0.532 | 1.483 | none |
| ss_cold_low | 1597.3 | 1.064 | 0.733 | 1.393 | none |
| ss_cold_high | 1597.3 | 1.157 | 0.772 | 1.548 | balance 1.157, outside 0.9 to 1.1 |
| ss_hot_low | 969.7 | 1.107 | 0.656 | 1.601 | balance 1.107, outside 0.9 to 1.1 |
| ss_hot_high | 969.7 | 1.061 | 0.627 | 1.544 | none |
| ff_cold_low | 1017.0 | 1.060 | 0.592 | 1.560 | none |
| ff_cold_high | 1017.0 | 1.018 | 0.569 | 1.502 | none |
| ff_hot_low | 617.4 | 0.918 | 0.407 | 1.495 | none |
| ff_hot_high | 617.4 | 0.899 | 0.416 | 1.436 | balance 0.899, outside 0.9 to 1.1 |

reach: missed at tt_cold_low, ss_cold_high, ss_hot_low, ff_hot_high

From `make crossings` on the circuit of commit 0e60772 (a worktree of commit 7cf3386 with that
commit's spice/ring.spice), which fails on the four balance misses (pending: ring_range_crossed).
The steered ring passes 4 f0 with margin both ways at every crossing. In the lock bench the loop
settles at about 0.988 of 4 f0 at tt_cold_high and ff_cold_high (`make crossings-lock`), and in a
hand run of the ff_cold_low deck without the counter at 0.989, because the lock bench at ff_cold_low
stopped at 5.05 us with 'timestep too small' (design notes); the other nine crossings have not run
closed loop (pending: crossings_lock).

## Crossed corners

At the crossed corners the ring's balance sits at 1.112 and 1.066 of four times the bridge's own
centre at ss_hot (1.08 and 1.32 V, 617.4 kHz) and at 1.051 and 1.009 at ff_cold (1597.3 kHz), and
fully steered it runs at 0.56 to 0.66 and 1.49 to 1.62 of it (`signoff sim benches/crossed.toml
ring_reach --corner ss_hot_low,ss_hot_high,ff_cold_low,ff_cold_high --samples 0` on the circuit of
commit 0e60772). The buffer's PMOS cascodes sit 16 to 49 mV short of saturation at ss_hot and its
mirror 13 to 29 mV at ff_cold (pending: cb_headroom). The bias cell holds its outputs within 0.70 %
over the rail there, and the booster and integrator loops keep 76 and 70 degrees of margin or more.

<!-- crossed:begin -->
| Bench | Corner | Figures |
|---|---|---|
| boost | ss_hot_low | ugf_p=8.1105e+06, ph_p=-100.99, a0_db_p=18.801, pole_p=1.0137e+06, ugf_n=8.6806e+06, ph_n=-96.826, a0_db_n=17.535, pole_n=1.3461e+06, ib_ua=0.7425, a0_p=8.7106, pm_p=79.005, a0_n=7.529, pm_n=83.174, pm_deg=79.005 |
| boost | ss_hot_high | ugf_p=8.817e+06, ph_p=-102.34, a0_db_p=19.706, pole_p=1.0045e+06, ugf_n=9.4379e+06, ph_n=-98.083, a0_db_n=18.741, pole_n=1.2545e+06, ib_ua=0.74768, a0_p=9.6671, pm_p=77.659, a0_n=8.6505, pm_n=81.917, pm_deg=77.659 |
| boost | ff_cold_low | ugf_p=9.3361e+06, ph_p=-103.18, a0_db_p=21.333, pole_p=9.0008e+05, ugf_n=1.0207e+07, ph_n=-99.474, a0_db_n=20.817, pole_n=1.0398e+06, ib_ua=0.46408, a0_p=11.658, pm_p=76.823, a0_n=10.986, pm_n=80.526, pm_deg=76.823 |
| boost | ff_cold_high | ugf_p=9.7692e+06, ph_p=-103.6, a0_db_p=21.552, pole_p=9.2168e+05, ugf_n=1.0648e+07, ph_n=-99.899, a0_db_n=21.167, pole_n=1.0317e+06, ib_ua=0.46645, a0_p=11.956, pm_p=76.405, a0_n=11.438, pm_n=80.101, pm_deg=76.405 |
| bias_dc | ss_hot_low | standby_ua=3.861, vmid_v=0.5754, preset_kohm=5043.4, icb=7.425e-07, iring=7.4596e-07, iint=2.9439e-07, ibcb_ua=0.7425, ibring_ua=0.74596, ibint_ua=0.29439, icb_low=7.425e-07, icb_high=7.4768e-07, iring_low=7.4596e-07, iring_high=7.5116e-07, iint_low=2.9439e-07, iint_high=2.9647e-07, core_low=0.059278, core_high=0.059663, ibcb_low_ua=0.7425, ibcb_high_ua=0.74768, ibcb_supply_pct=0.69791, ibring_low_ua=0.74596, ibring_high_ua=0.75116, ibring_supply_pct=0.69729, ibint_low_ua=0.29439, ibint_high_ua=0.29647, ibint_supply_pct=0.70402, core_supply_pct=0.64965, ready_low=8.9719e-07, ready_t=3.1676e-05, ready_us=1.5758 and 5 more |
| bias_dc | ss_hot_high | standby_ua=4.4925, vmid_v=0.79132, preset_kohm=5057, icb=7.4768e-07, iring=7.5116e-07, iint=2.9647e-07, ibcb_ua=0.74768, ibring_ua=0.75116, ibint_ua=0.29647, icb_low=7.425e-07, icb_high=7.4768e-07, iring_low=7.4596e-07, iring_high=7.5116e-07, iint_low=2.9439e-07, iint_high=2.9647e-07, core_low=0.059278, core_high=0.059663, ibcb_low_ua=0.7425, ibcb_high_ua=0.74768, ibcb_supply_pct=0.69791, ibring_low_ua=0.74596, ibring_high_ua=0.75116, ibring_supply_pct=0.69729, ibint_low_ua=0.29439, ibint_high_ua=0.29647, ibint_supply_pct=0.70402, core_supply_pct=0.64965, ready_low=7.8039e-07, ready_t=3.2098e-05, ready_us=1.9983 and 5 more |
| bias_dc | ff_cold_low | standby_ua=4.3591, vmid_v=0.64695, preset_kohm=5876.2, icb=4.6408e-07, iring=4.8616e-07, iint=1.8064e-07, ibcb_ua=0.46408, ibring_ua=0.48616, ibint_ua=0.18064, icb_low=4.6408e-07, icb_high=4.6645e-07, iring_low=4.8616e-07, iring_high=4.8859e-07, iint_low=1.8064e-07, iint_high=1.8156e-07, core_low=0.032979, core_high=0.033131, ibcb_low_ua=0.46408, ibcb_high_ua=0.46645, ibcb_supply_pct=0.5095, ibring_low_ua=0.48616, ibring_high_ua=0.48859, ibring_supply_pct=0.49958, ibint_low_ua=0.18064, ibint_high_ua=0.18156, ibint_supply_pct=0.50592, core_supply_pct=0.462, ready_low=3.9357e-08, ready_t=3.1607e-05, ready_us=1.5071 and 5 more |
| bias_dc | ff_cold_high | standby_ua=5.3902, vmid_v=0.87093, preset_kohm=5992.7, icb=4.6645e-07, iring=4.8859e-07, iint=1.8156e-07, ibcb_ua=0.46645, ibring_ua=0.48859, ibint_ua=0.18156, icb_low=4.6408e-07, icb_high=4.6645e-07, iring_low=4.8616e-07, iring_high=4.8859e-07, iint_low=1.8064e-07, iint_high=1.8156e-07, core_low=0.032979, core_high=0.033131, ibcb_low_ua=0.46408, ibcb_high_ua=0.46645, ibcb_supply_pct=0.5095, ibring_low_ua=0.48616, ibring_high_ua=0.48859, ibring_supply_pct=0.49958, ibint_low_ua=0.18064, ibint_high_ua=0.18156, ibint_supply_pct=0.50592, core_supply_pct=0.462, ready_low=5.1342e-08, ready_t=3.2024e-05, ready_us=1.9244 and 5 more |
| cb_dc | ss_hot_low | vbridge_max=0.26812, vbridge_min=0.2652, vdio_min=0.48718, sat_sink_p=0.065582, sat_sink_n=0.065543, sat_casc_a=0.067707, sat_casc_b=0.061549, sat_mir_1=0.034256, sat_mir_2=0.032102, sat_pcas_x=-0.015579, sat_pcas_o=-0.028947, sat_boost_p=0.0052261, sat_boost_n=0.0048185, idd_ua=21.376, ib_ua=0.7425, vdio=0.52573, vrep=0.53152, ron_ch1=490.11, vc1_low=0.48152, vc1_high=0.58152 |
| cb_dc | ss_hot_high | vbridge_max=0.27441, vbridge_min=0.27193, vdio_min=0.72677, sat_sink_p=0.071846, sat_sink_n=0.071816, sat_casc_a=0.30464, sat_casc_b=0.2975, sat_mir_1=0.07121, sat_mir_2=0.067886, sat_pcas_x=-0.036043, sat_pcas_o=-0.048948, sat_boost_p=0.020461, sat_boost_n=0.020112, idd_ua=21.683, ib_ua=0.74768, vdio=0.76477, vrep=0.77009, ron_ch1=267.87, vc1_low=0.72009, vc1_high=0.82009 |
| cb_dc | ff_cold_low | vbridge_max=0.14524, vbridge_min=0.14316, vdio_min=0.59364, sat_sink_p=0.02728, sat_sink_n=0.027267, sat_casc_a=0.3574, sat_casc_b=0.35161, sat_mir_1=-0.027919, sat_mir_2=-0.028884, sat_pcas_x=0.13469, sat_pcas_o=0.1217, sat_boost_p=0.046637, sat_boost_n=0.04646, idd_ua=12.549, ib_ua=0.46408, vdio=0.63197, vrep=0.63825, ron_ch1=221.27, vc1_low=0.58825, vc1_high=0.68825 |
| cb_dc | ff_cold_high | vbridge_max=0.14835, vbridge_min=0.14641, vdio_min=0.83498, sat_sink_p=0.030352, sat_sink_n=0.03034, sat_casc_a=0.59655, sat_casc_b=0.58879, sat_mir_1=-0.013149, sat_mir_2=-0.014183, sat_pcas_x=0.12329, sat_pcas_o=0.11049, sat_boost_p=0.053071, sat_boost_n=0.052899, idd_ua=12.701, ib_ua=0.46645, vdio=0.87188, vrep=0.87758, ron_ch1=150.31, vc1_low=0.82758, vc1_high=0.92758 |
| ring_range | ss_hot_low | t1=3.8242e-06..4.8691e-06, t2=7.3718e-06..1.0491e-05, t3=4.3982e-06, idd=-1.9252e-06, vm=0.5386, vp=0.53064, f_bal=6.8677e+05, f_m50mv=5.3366e+05, f_m25mv=6.0338e+05, f_p25mv=7.7176e+05, f_p50mv=8.4564e+05, steer_m50_pct=-22.295, steer_p50_pct=23.133, gain_per_v=4.9036, sign=1, idd_ua=1.9252, vmid_rep_mv=7.965, edges=0.9967, supply_pct=-4.1467 |
| ring_range | ss_hot_high | t1=3.893e-06..4.9858e-06, t2=7.586e-06..1.0858e-05, t3=4.4929e-06, idd=-2.6272e-06, vm=0.77056, vp=0.76731, f_bal=6.5829e+05, f_m50mv=5.1084e+05, f_m25mv=5.7783e+05, f_p25mv=7.4061e+05, f_p50mv=8.1236e+05, steer_m50_pct=-22.399, steer_p50_pct=23.404, gain_per_v=4.9455, sign=1, idd_ua=2.6272, vmid_rep_mv=3.2452, edges=0.9966, supply_pct=-4.1467 |
| ring_range | ff_cold_low | t1=2.6881e-06..3.3706e-06, t2=4.016e-06..6.0589e-06, t3=2.9888e-06, idd=-3.8062e-06, vm=0.63764, vp=0.63672, f_bal=1.6792e+06, f_m50mv=1.1159e+06, f_m25mv=1.3384e+06, f_p25mv=2.0251e+06, f_p50mv=2.2592e+06, steer_m50_pct=-33.543, steer_p50_pct=34.541, gain_per_v=8.1788, sign=1, idd_ua=3.8062, vmid_rep_mv=0.9139, edges=0.99497, supply_pct=-3.9979 |
| ring_range | ff_cold_high | t1=2.7124e-06..3.4265e-06, t2=4.0906e-06..6.2346e-06, t3=3.0266e-06, idd=-5.3459e-06, vm=0.87058, vp=0.87288, f_bal=1.6121e+06, f_m50mv=1.0684e+06, f_m25mv=1.2833e+06, f_p25mv=1.9477e+06, f_p50mv=2.1767e+06, steer_m50_pct=-33.727, steer_p50_pct=35.026, gain_per_v=8.2434, sign=1, idd_ua=5.3459, vmid_rep_mv=-2.2961, edges=0.99303, supply_pct=-3.9979 |
| integrator | ss_hot_low | idd_ua=1.2076, icb_ua=0.00025775, vc1_op=0.53239, rep_v=0.53062, vmid_v=0.54151, tail_v=0.34265, x_v=0.70571, d1_v=0.67507, ib_v=0.22454, y_ib_mv=-8.3159e-05, ugf_hz=7.6077e+05, ph_ugf=-103.39, a_1k_db=57.699, a_fdrv_db=10.128, pm_deg=76.612, vc1_max=0.058381, vc1_min=-0.090404, vc1_avg=-0.010803, vc1_rest=0.0017246, vo_max=0.68641, vo_min=0.45448, vc1_exc_mv=79.601, vc1_rep_mv=1.7246, vc1_rep_sq_mv=-10.803, half_max=0.035496, half_min=-0.044664, half_avg=-0.0025013, vc1_exc_half_mv=42.163, leak_vc1_pa=30.802, leak_vc2_pa=-26.085 and 1 more |
| integrator | ss_hot_high | idd_ua=1.402, icb_ua=0.00014924, vc1_op=0.76931, rep_v=0.76731, vmid_v=0.77392, tail_v=0.54953, x_v=0.9365, d1_v=0.90342, ib_v=0.22491, y_ib_mv=-7.0825e-06, ugf_hz=9.2938e+05, ph_ugf=-104.38, a_1k_db=57.383, a_fdrv_db=11.922, pm_deg=75.618, vc1_max=0.051672, vc1_min=-0.073488, vc1_avg=-0.0073198, vc1_rest=0.0019462, vo_max=0.91725, vo_min=0.70509, vc1_exc_mv=66.168, vc1_rep_mv=1.9462, vc1_rep_sq_mv=-7.3198, half_max=0.031091, half_min=-0.036932, half_avg=-0.0013253, vc1_exc_half_mv=35.607, leak_vc1_pa=30.889, leak_vc2_pa=-28.781 and 1 more |
| integrator | ff_cold_low | idd_ua=0.74562, icb_ua=0.00017915, vc1_op=0.63729, rep_v=0.63672, vmid_v=0.64014, tail_v=0.39954, x_v=0.72168, d1_v=0.7113, ib_v=0.23665, y_ib_mv=-0.00012966, ugf_hz=1.0709e+06, ph_ugf=-107.32, a_1k_db=65.996, a_fdrv_db=13.561, pm_deg=72.677, vc1_max=0.055325, vc1_min=-0.11883, vc1_avg=-0.021367, vc1_rest=0.00039793, vo_max=0.81582, vo_min=0.54006, vc1_exc_mv=97.466, vc1_rep_mv=0.39793, vc1_rep_sq_mv=-21.367, half_max=0.030754, half_min=-0.044444, half_avg=-0.0047965, vc1_exc_half_mv=39.648, leak_vc1_pa=-0.046074, leak_vc2_pa=-4.7162 and 1 more |
| integrator | ff_cold_high | idd_ua=0.8779, icb_ua=6.3844e-05, vc1_op=0.8736, rep_v=0.87288, vmid_v=0.87329, tail_v=0.61111, x_v=0.95617, d1_v=0.9438, ib_v=0.2368, y_ib_mv=0.00026411, ugf_hz=1.356e+06, ph_ugf=-109.42, a_1k_db=64.512, a_fdrv_db=15.733, pm_deg=70.584, vc1_max=0.04752, vc1_min=-0.079723, vc1_avg=-0.011391, vc1_rest=0.00049068, vo_max=1.0447, vo_min=0.80635, vc1_exc_mv=68.332, vc1_rep_mv=0.49068, vc1_rep_sq_mv=-11.391, half_max=0.026518, half_min=-0.035074, half_avg=-0.0033203, vc1_exc_half_mv=31.754, leak_vc1_pa=-0.22082, leak_vc2_pa=-15.151 and 1 more |

From `make crossed` at commit 0e60772 on 2026-12-22, one `signoff sim` run of each bench at each crossed corner, copied by scripts/crossed_table.py.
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
