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

With f0 taken from the bridge alone, the whole sensor locks from enable within 1 % of four times the
bridge's own centre at tt, ss_cold and ff_hot, with the counter under d_cosim, and at every
crossing of supply and temperature with tt, ss and ff devices (section Crossings). The current buffer's input impedance still
pulls the buffer-loaded centre 0.14 to 0.40 % below the bridge's own at the three corners
(loaded_centre, commit c7bae0e), which leaves ss_cold the least margin (0.99289). The integrator is active: a class-AB amplifier holds VC1 at rep, the
replica of the buffer's mirror diode, with the 80 pF from VC1 to its output, and the notch samples
that output, with a dummy switch on VC2 that takes back the transfer switches' charge. Its preset
holds until the second notch transfer after ready. The buffer's boosters have current-source loads
biased from a copy of their own tail, and a tail that does not follow the rail.

| Corner | Lock, us after EN (EN 2 us after the rail steps up from zero) | Ring over 4 f0 of the bridge alone | Code ratio | Legs after CH1, degrees | VC1, V | Supply, uW | CPU-s a simulated us |
|---|---|---|---|---|---|---|---|
| tt | 42.16 | 0.99645 | 0.99875 | 50.08, 90.07, 130.06 | 0.702 | 34.50 | 14.7 |
| ss_cold | 33.66 | 0.99289 | 0.99123 | 50.14, 90.11, 130.09 | 0.541 | 26.24 | 21.9 |
| ff_hot | 65.93 | 0.99927 | 1.00111 | 50.21, 90.28, 130.33 | 0.846 | 60.61 | 9.4 |

These come from the lock bench in the CI run of commit 1cf0eec on a fresh clone (runs of 100, 68 and 133 us; the ring over 4 f0 is the mean over the
counter's last full window, and the code ratio is that window's count against 36 f0 times the
window, which resolves one count in 229 to 355). f0 is the centre of the bridge alone, its legs
driven in phase into a virtual ground, from its AC run at the same corner. At ss_cold the ring is
still rising by about 0.05 % through the last window (design notes). Lock from EN raised on a
settled rail has not run on this circuit, nor has the 300 us run of `make lock`. `signoff sim
signoff/kitwienfll.toml lock --corner CORNER --samples 0` on the circuit of commit 78e90cd gave the
same figures.

The supply row is not met yet. The supply bench in CI finds the open-loop detector's zero at each
supply end and prints it (openloop_delta_c), and prints no locked frequency, because the closed loop
from that zero does not settle within a CI run (pending: supply). The open-loop zero moves -0.182,
-0.298 and -0.093 C between 1.08 and 1.32 V at tt, ss_cold and ff_hot, and the eight mismatch samples
of the detector bench at tt move -0.042 to -0.429 C, two of them beyond 0.25 C (CI run of commit
1cf0eec, with the divider's wire loads and a 10 ns step limit in the open-loop decks), against
-0.177, -0.255, -0.090 and -0.039 to -0.435 C before them (CI run of commit b70bf2f) and -0.243, -0.329, -0.101 and -0.23 to -0.67 C on the boosters before (CI run of
commit 4aeea96). The buffer-loaded bridge centre moves +190,
+322 and +165 ppm over the rail at the three corners (`signoff sim signoff/kitwienfll.toml
loaded_centre --corner tt,ss_cold,ff_hot --samples 0` on the circuit of commit c7bae0e), against +332,
+628 and +214 ppm on the boosters before and +739, +1640 and +319 before their first rework. The bias cell's outputs hold within 0.42 to 0.71 % over the rail at the three corners and
the crossed ones (bias_dc, helper runs on the cell of commit 483cc72).

boost_pm and resolution hold with the boosters of commit c7bae0e: 58.7, 58.9 and 60.4 degrees at tt,
ss_cold and ff_hot and 2.85, 3.07 and 2.69 mK (CI runs of commits b70bf2f and 1cf0eec), and 58.1 degrees or more at
the twelve crossings and tt_cold_nom (`signoff sim` of the boost bench under benches/crossings.toml),
against 76.4 to 77.6 degrees and 3.07 to 3.53 mK on the boosters before (CI run of commit 4aeea96).
The integrator amplifier's loop has 73.5 to 74.4 degrees of margin at the three corners (`make
integrator-margin` in the CI run of commit 1cf0eec). The start bench's short cases settle within 4.93 us at tt and 4.31 us at ss_cold (same run); at ff_hot the ring
enters its band less than 2 us before the end of the zero-current start and the 10 us ramp, because
the ring's new base comes up slowly, so the bench prints no figure there; the 1 ms ramp runs under
`make start-ramp` (pending: start).

Each CI bench's CPU, single-threaded, with eight runs sharing the machine, from the CI run of
commit 1cf0eec, which took 1575 s (26.3 minutes) of wall time and ended SIGNOFF OPEN:

| Bench | CPU-minutes a run | Runs in CI |
|---|---|---|
| lock | 24.5 at tt (14.7 a simulated us), 24.9 at ss_cold (21.9), 20.7 at ff_hot (9.4) | 3 |
| detector | 8.6 to 9.1 (samples 1 to 8) | 8 (mismatch samples at tt) |
| supply, open loop only | 7.7 to 8.0 | 3 |
| start, short cases | 4.4 at tt, 5.8 at ss_cold, 3.0 at ff_hot (ngspice's rusage, summed over the cases) | 3 |
| integrator (make integrator-margin) | about 1.5 (4.4 CPU-minutes for the three corners in a hand run of `make integrator-margin` at commit fcb96ad) | 3 |
| noise, boost | not timed; neither prints its CPU | 3 each |

The CI run of commit 3beb929 (documents and bench minutes only) gave the same lock figures in
1938 s (32.3 minutes) of wall time, with lock runs of 31.4, 31.3 and 27.1 CPU-minutes at tt, ss_cold
and ff_hot (18.8, 27.6 and 12.2 a simulated us), detector samples of 9.9 to 11.4 and supply runs of
8.9 to 9.3, 22 to 31 % more CPU than the run of commit 1cf0eec on the same host, and within the new
limits. The CI run of commit 8b7836a took 1620 s with lock runs of 25.6, 26.1 and 22.2
CPU-minutes; its detector deck at tt sample 6 stopped with 'timestep too small' at the 20 ns step
limit that the open-loop decks then had (design notes). On the boosters of commit c7bae0e the CI run
of commit b70bf2f took 1808 s with lock runs of 28.6, 29.0 and 24.9 CPU-minutes, and the CI run of
commit f4b7b0c, which changed documents alone, gave the same figures in 1660 s
(27.7 minutes) of wall time, with lock runs of 26.5, 26.7 and 21.9 CPU-minutes at tt, ss_cold and
ff_hot, detector samples of 8.6 to 9.4 and supply runs of 8.2 to 8.6. The CI run of commit a1fe5e6 (notes and a comment only) gave the same figures in 1775 s (29.6
minutes), with lock runs of 27.2, 28.5 and 24.0 CPU-minutes. The CI run of commit 4aeea96, on another host, took 62.7 to 72.9 CPU-minutes for lock runs of the
same length and 4590 s of wall time; on a host that slow the lock runs pass their 38-minute limit
(pending: cpu).

<!-- results:begin -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Open because |
|---|---|---|---|---|---|---|---|---|
| code_tt | at least 0.99, at most 1.01 | 0.99875 |  | tt | 0.99875 | 0.99875 | met on the schematic |  |
| code | at least 0.99, at most 1.01 | 0.99123 |  | ss_cold | 0.99123 | 1.0011 | met on the schematic |  |
| lock_ratio | at least 0.99, at most 1.01 | 0.99289 |  | ss_cold | 0.99289 | 0.99927 | met on the schematic |  |
| lock_time | at most 250 | 65.93 | us | ff_hot | 33.66 | 65.93 | met on the schematic |  |
| supply | at least -0.25, at most 0.25 |  | C |  |  |  | not measured | the supply bench in CI prints only the open-loop detector's zero at each supply end: openloop_delta_c -0.182 C at tt, -0.298 C at ss_cold and -0.093 C at ff_hot (the CI run of commit 1cf0eec on a fresh clone, 7.7 to 8.0 CPU-minutes each; -0.177, -0.255 and -0.090 C at commit b70bf2f before the divider's wire loads and the open-loop decks' 10 ns step limit, -0.243, -0.329 and -0.101 C at commit 4aeea96 before the boosters' triple tails, -0.40, -0.61 and -0.17 C at commit 01cc0c3), because the closed loop from that zero does not settle within a CI run's budget: started from .ic, the bridge's own start kicked VC2 about 30 mV and the ring to +24 % at tt, and a 30 us end gave a fitted time constant of 29.6 us, longer than its record (signoff sim of the supply bench at tt, commit d05a19d); the closed loop runs under make supply-loop, 60 us an end, and has not run to the end; the buffer-loaded centre still moves +190 ppm at tt (pending: loaded_centre) and the supply terms are not measured one at a time |
| supply_mismatch | at least -0.25, at most 0.25 | -0.429 | C | tt sample 4 | -0.429 | -0.0418 | missed on the schematic | the eight samples at tt move -0.238, -0.124, -0.315, -0.429, -0.189, -0.194, -0.206 and -0.042 C between supply ends, two of them beyond 0.25 C (the CI run of commit 1cf0eec on a fresh clone, 8.6 to 9.1 CPU-minutes each), against -0.039 to -0.435 C at commit b70bf2f and -0.23 to -0.67 C at commit 4aeea96 before the boosters' triple tails; these are the open-loop detector's zeros, the buffer-loaded centre still moves (pending: loaded_centre) and the supply terms are not done yet |
| boost_pm | at least 55 | 58.741 | deg | tt | 58.741 | 60.447 | met on the schematic |  |
| fll_pm | at least 60 |  | deg |  |  |  | not measured | not built: the loop bench that feeds block gains into the linearised model does not exist yet |
| model_agree | at most 0.2 |  | % |  |  |  | not measured | not built: the real-number SystemVerilog model and its bench do not exist yet |
| resolution | at most 10 | 3.0676 | mK | ss_cold temp=27 | 2.6926 | 3.0676 | met on the schematic |  |
| resolution_stretch | at most 3 | 3.0676 | mK | ss_cold temp=27 | 2.6926 | 3.0676 | missed on the schematic (stretch) |  |
| inaccuracy | at most 0.5 |  | C |  |  |  | not measured | not built: the trim bench and the model it runs do not exist yet |
| inaccuracy_stretch | at most 0.2 |  | C |  |  |  | not measured (stretch) |  |
| power | at most 40 |  | uW |  |  |  | not measured | the counter is not routed yet, so the lock bench prints the transistors' supply power (supply_uw) but no power_uw with the routed counter's share; supply_uw is 34.50 uW at tt, 5.50 uW below the row's 40 uW for the counter (the CI run of commit 1cf0eec; 29.10 uW before the boosters of commit c7bae0e) |
| start | at most 50 |  | us |  |  |  | not measured | the row's figure (settle_us) needs the 1 ms ramp, whose ring runs about 300 us from the rail trip (about 82 CPU-minutes at tt, a helper's estimate from a run stopped at 725 us), so that case has its own bench under make start-ramp, which has not run to its end; the start bench in CI runs the enable step, the zero-current start, the 10 us ramp and the 1.03 V rail and prints their worst as short_settle_us: 4.93 us at tt and 4.31 at ss_cold (the CI run of commit 4aeea96 on a fresh clone, 658 and 854 CPU-seconds), against 3.77 and 3.80 before the ring's base was reworked; at ff_hot the zero-current start and the 10 us ramp fail the bench's own check, because the ring enters its 10 % band less than 2 us before the end of those cases (10.5 and 17 us): its new base comes up slowly, so the ring runs at 0.44 of its reference 5 us into the zero-current start and at 0.95 after 6 us (same run, 422 CPU-seconds); its notch is parked, so the integrator's preset holds throughout and the bench does not show the release; its settled-supply operating point converged only by ngspice's transient fallback (signoff's note in that run); a ready that waits for the rail to stop rising is not built |
| logic_bench | at most 0 |  |  |  |  |  | not measured | not built: the self-checking bench around the model does not exist yet |
| logic_reset | at most 0 |  |  |  |  |  | not measured | not built: the Icarus reset test does not exist yet |
| flow_setup | at least 0 |  | ns |  |  |  | not measured | not built: the counter has not been through the stock OpenROAD flow yet |
| flow_hold | at least 0 |  | ns |  |  |  | not measured | not built: the counter has not been through the stock OpenROAD flow yet |
| flow_violations | at most 0 |  |  |  |  |  | not measured | not built: the counter has not been through the stock OpenROAD flow yet |

Table of the `signoff run` that ended on 2026-12-23 02:23 UTC at commit 1cf0eec, copied by scripts/results_table.py with each open row's reason from signoff/pending.
That run was part of .ci/run on a fresh clone, which took 1575 s (26 minutes) of wall time on 8 cores.
<!-- results:end -->

## Use

`make lock CORNER=ss TEMP=-40 VDD=1.08` runs the whole sensor for the specification's 300 us at one
corner (EN at 4 us, REF_CLK 250 kHz, TCONV 4) and prints the lock time, the locked ring frequency
over four times the bridge centre, the counter's code ratio over the window from 196 to 260 us and
the legs' phases after CH1. At tt it costs about 3.4 CPU-hours, so it runs outside CI, through
benches/long.toml, which lengthens every run limit four times. In CI the same bench runs from EN at
2 us to 68 us at ss_cold (REF_CLK 1 MHz, TCONV 4), 100 us at tt (1 MHz, TCONV 5) and 133 us at
ff_hot (0.5 MHz, TCONV 5), and reads the code over the last full window, each holding at least 230
clk9 counts. These ends were set for a lock 38 to 57 us after EN; on the circuit of commit c7bae0e
lock comes 32.33 us after EN at ss_cold and 44.23 us at tt, before their last windows, and 68.53 us
at ff_hot, 2.5 us into its last window (66 to 130 us) (pending: start_kick, cpu).

The supply bench runs the whole sensor closed loop at 1.08 and at 1.32 V, each end started from the
open-loop detector's zero (VC2 at the level that gives the ring that frequency), and takes the
locked frequency as the final value of a fit of the settling exponential over whole drive periods,
accepted when the fit's residual and the change of its final value over the last time constant are
both below 20 ppm. It prints the open-loop zero beside it. `make crossed` runs each block's
shortest bench at the crossed corners of benches/crossed.toml (ss devices with wcs passives at 125 C,
ff devices with bcs passives at -40 C, each at both supply ends, and ff devices with their own wcs
passives at 125 C and 1.08 V) and writes the table below.
`make crossings` runs the ring's reach bench (benches/ring_reach.sp: the ring with its bias cell at
the pair's balance and fully steered either way, against four times the bridge's own centre) at
the twelve crossings of supply and temperature with tt, ss and ff devices and the passives of each
one's corner (benches/crossings.toml), prints the table of the section below and fails where the
ring steered down does not run below 0.90 of 4 f0, steered up above 1.10, or at its balance within
0.90 to 1.10. `make crossings-lock CROSSING=tt_cold_high` runs the lock bench at one crossing for
120 us, and LOCK_MAXSTEP=1e-8 in its environment lowers the bench's 20 ns step limit to 10 ns;
benches/crossings.toml also holds tt_cold_nom, typical devices at -40 C and 1.2 V, for it. `make
nanwatch` builds build/nanwatch.so, which, preloaded into a hand run of ngspice, prints where Newton's
iterates leave the rails before a NaN stop (design notes).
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
The steered ring passes 4 f0 with margin both ways at every crossing.

Closed loop, the lock bench runs 120 us at each crossing (`make crossings-lock CROSSING=NAME`, EN
at 2 us, REF_CLK 1 MHz, TCONV 5, the code read over 66 to 98 us), and the loop locks within 1 % of
four times the bridge's own centre at all twelve:

| Crossing | f0, kHz | Lock, us after EN | Ring over 4 f0 | Code ratio | Supply, uW |
|---|---|---|---|---|---|
| tt_cold_low | 314.36 | 39.38 | 0.99433 | 0.99407 | 21.61 |
| tt_cold_high | 314.36 | 34.22 | 0.99432 | 0.99407 | 29.83 |
| tt_hot_low | 190.84 | 54.42 | 0.99764 | 0.99615 | 50.99 |
| tt_hot_high | 190.84 | 51.22 | 0.99724 | 0.99615 | 65.56 |
| ss_cold_low | 399.33 | 33.66 | 0.99317 | 0.99341 | 26.16 |
| ss_cold_high | 399.33 | 24.48 | 0.99399 | 0.99341 | 35.46 |
| ss_hot_low | 242.42 | 42.21 | 0.99657 | 0.99545 | 64.06 |
| ss_hot_high | 242.42 | 38.38 | 0.99724 | 0.99903 | 82.20 |
| ff_cold_low | 254.25 | 53.51 | 0.99804 | 1.0004 | 19.07 |
| ff_cold_high | 254.25 | 50.83 | 0.99637 | 0.99696 | 26.83 |
| ff_hot_low | 154.34 | 69.80 | 1.0033 | 1.0011 | 46.90 |
| ff_hot_high | 154.34 | 65.93 | 1.0014 | 1.0011 | 60.62 |

These come from `make crossings-lock CROSSING=NAME` on commit aafe22a, one run at each crossing,
except ss_cold_high, whose run with the bench's 20 ns step limit stops at 4.55 us with 'timestep
too small' (a diverged Newton solve at a logic edge, design notes); its row comes from
`LOCK_MAXSTEP=1e-8 make crossings-lock CROSSING=ss_cold_high` on the circuit of commit 78e90cd, the
same circuit. At ff_hot_low and ff_hot_high the code window opens 5.85 and 1.98 us before the last
entry into the band. The supply column is the transistors' alone, without the routed counter.

## Crossed corners

At the crossed corners the ring's balance sits at 1.112 and 1.066 of four times the bridge's own
centre at ss_hot (1.08 and 1.32 V, 617.4 kHz) and at 1.051 and 1.009 at ff_cold (1597.3 kHz), and
fully steered it runs at 0.56 to 0.66 and 1.49 to 1.62 of it (`signoff sim benches/crossed.toml
ring_reach --corner ss_hot_low,ss_hot_high,ff_cold_low,ff_cold_high --samples 0` on the circuit of
commit 0e60772). In `make crossed` on commit aabc41e (table below) the buffer's PMOS cascodes sit 15
to 49 mV short of saturation at ss_hot and 82 and 96 mV short at ff devices, 125 C and 1.08 V
(ff_hot_low), and its mirror 14 to 29 mV short at ff_cold (pending: cb_headroom). The boosters keep
3.0 mV of saturation margin or more, and the booster and integrator loops keep 58.8 and 70.5
degrees of margin or more. The integrator bench's operating point at ss_hot_low had been
ngspice's transient fallback, with VC1 344 mV above rep, before its nodesets followed the rail
(design notes).

<!-- crossed:begin -->
| Bench | Corner | Figures |
|---|---|---|
| boost | ss_hot_low | ugf_p=1.8389e+07, ph_p=-119.04, a0_db_p=21.95, pole_p=1.8413e+06, ugf_n=2.1035e+07, ph_n=-115.34, a0_db_n=20.693, pole_n=2.4004e+06, ib_ua=0.7425, a0_p=12.517, pm_p=60.964, a0_n=10.83, pm_n=64.658, pm_deg=60.964 |
| boost | ss_hot_high | ugf_p=1.9867e+07, ph_p=-120.09, a0_db_p=23.158, pole_p=1.7697e+06, ugf_n=2.2725e+07, ph_n=-116.56, a0_db_n=22.197, pole_n=2.1709e+06, ib_ua=0.74768, a0_p=14.384, pm_p=59.912, a0_n=12.878, pm_n=63.444, pm_deg=59.912 |
| boost | ff_cold_low | ugf_p=2.0925e+07, ph_p=-120.67, a0_db_p=25.72, pole_p=1.4542e+06, ugf_n=2.4258e+07, ph_n=-118.37, a0_db_n=25.209, pole_n=1.6581e+06, ib_ua=0.46408, a0_p=19.319, pm_p=59.332, a0_n=18.215, pm_n=61.631, pm_deg=59.332 |
| boost | ff_cold_high | ugf_p=2.1885e+07, ph_p=-121.19, a0_db_p=25.99, pole_p=1.4832e+06, ugf_n=2.5244e+07, ph_n=-118.85, a0_db_n=25.608, pole_n=1.6425e+06, ib_ua=0.46645, a0_p=19.929, pm_p=58.814, a0_n=19.073, pm_n=61.155, pm_deg=58.814 |
| boost | ff_hot_low | ugf_p=2.0858e+07, ph_p=-118.51, a0_db_p=22.108, pole_p=2.0481e+06, ugf_n=2.3847e+07, ph_n=-115.17, a0_db_n=21.023, pole_n=2.5704e+06, ib_ua=0.83898, a0_p=12.747, pm_p=61.491, a0_n=11.25, pm_n=64.829, pm_deg=61.491 |
| bias_dc | ss_hot_low | standby_ua=3.8777, vmid_v=0.57548, preset_kohm=5043.4, icb=7.425e-07, iring=7.4596e-07, iint=2.9439e-07, ibcb_ua=0.7425, ibring_ua=0.74596, ibint_ua=0.29439, icb_low=7.425e-07, icb_high=7.4768e-07, iring_low=7.4596e-07, iring_high=7.5116e-07, iint_low=2.9439e-07, iint_high=2.9647e-07, core_low=0.059278, core_high=0.059663, ibcb_low_ua=0.7425, ibcb_high_ua=0.74768, ibcb_supply_pct=0.69791, ibring_low_ua=0.74596, ibring_high_ua=0.75116, ibring_supply_pct=0.69729, ibint_low_ua=0.29439, ibint_high_ua=0.29647, ibint_supply_pct=0.70402, core_supply_pct=0.64965, ready_low=8.9719e-07, ready_t=3.1676e-05, ready_us=1.5758 and 5 more |
| bias_dc | ss_hot_high | standby_ua=4.5099, vmid_v=0.79139, preset_kohm=5057, icb=7.4768e-07, iring=7.5116e-07, iint=2.9647e-07, ibcb_ua=0.74768, ibring_ua=0.75116, ibint_ua=0.29647, icb_low=7.425e-07, icb_high=7.4768e-07, iring_low=7.4596e-07, iring_high=7.5116e-07, iint_low=2.9439e-07, iint_high=2.9647e-07, core_low=0.059278, core_high=0.059663, ibcb_low_ua=0.7425, ibcb_high_ua=0.74768, ibcb_supply_pct=0.69791, ibring_low_ua=0.74596, ibring_high_ua=0.75116, ibring_supply_pct=0.69729, ibint_low_ua=0.29439, ibint_high_ua=0.29647, ibint_supply_pct=0.70402, core_supply_pct=0.64965, ready_low=7.8039e-07, ready_t=3.2098e-05, ready_us=1.9983 and 5 more |
| bias_dc | ff_cold_low | standby_ua=4.3598, vmid_v=0.64695, preset_kohm=5876.2, icb=4.6408e-07, iring=4.8616e-07, iint=1.8064e-07, ibcb_ua=0.46408, ibring_ua=0.48616, ibint_ua=0.18064, icb_low=4.6408e-07, icb_high=4.6645e-07, iring_low=4.8616e-07, iring_high=4.8859e-07, iint_low=1.8064e-07, iint_high=1.8156e-07, core_low=0.032979, core_high=0.033131, ibcb_low_ua=0.46408, ibcb_high_ua=0.46645, ibcb_supply_pct=0.50952, ibring_low_ua=0.48616, ibring_high_ua=0.48859, ibring_supply_pct=0.49958, ibint_low_ua=0.18064, ibint_high_ua=0.18156, ibint_supply_pct=0.50592, core_supply_pct=0.462, ready_low=3.9357e-08, ready_t=3.1607e-05, ready_us=1.5071 and 5 more |
| bias_dc | ff_cold_high | standby_ua=5.3915, vmid_v=0.87094, preset_kohm=5992.7, icb=4.6645e-07, iring=4.8859e-07, iint=1.8156e-07, ibcb_ua=0.46645, ibring_ua=0.48859, ibint_ua=0.18156, icb_low=4.6408e-07, icb_high=4.6645e-07, iring_low=4.8616e-07, iring_high=4.8859e-07, iint_low=1.8064e-07, iint_high=1.8156e-07, core_low=0.032979, core_high=0.033131, ibcb_low_ua=0.46408, ibcb_high_ua=0.46645, ibcb_supply_pct=0.5095, ibring_low_ua=0.48616, ibring_high_ua=0.48859, ibring_supply_pct=0.49958, ibint_low_ua=0.18064, ibint_high_ua=0.18156, ibint_supply_pct=0.50592, core_supply_pct=0.462, ready_low=5.1342e-08, ready_t=3.2024e-05, ready_us=1.9244 and 5 more |
| bias_dc | ff_hot_low | standby_ua=6.5954, vmid_v=0.61219, preset_kohm=3718.8, icb=8.3898e-07, iring=8.6387e-07, iint=3.2917e-07, ibcb_ua=0.83898, ibring_ua=0.86387, ibint_ua=0.32917, icb_low=8.3898e-07, icb_high=8.429e-07, iring_low=8.6387e-07, iring_high=8.678e-07, iint_low=3.2917e-07, iint_high=3.3074e-07, core_low=0.065552, core_high=0.065829, ibcb_low_ua=0.83898, ibcb_high_ua=0.8429, ibcb_supply_pct=0.4665, ibring_low_ua=0.86387, ibring_high_ua=0.8678, ibring_supply_pct=0.45514, ibint_low_ua=0.32917, ibint_high_ua=0.33074, ibint_supply_pct=0.47513, core_supply_pct=0.42267, ready_low=2.7333e-05, ready_t=3.1451e-05, ready_us=1.3505 and 5 more |
| cb_dc | ss_hot_low | vbridge_max=0.27102, vbridge_min=0.26892, vdio_min=0.48692, sat_sink_p=0.069254, sat_sink_n=0.069224, sat_casc_a=0.063596, sat_casc_b=0.057401, sat_mir_1=0.033979, sat_mir_2=0.031833, sat_pcas_x=-0.015275, sat_pcas_o=-0.028629, sat_boost_p=0.003465, sat_boost_n=0.0030475, idd_ua=27.637, ib_ua=0.7425, vdio=0.52548, vrep=0.53124, ron_ch1=496.99, vc1_low=0.48124, vc1_high=0.58124 |
| cb_dc | ss_hot_high | vbridge_max=0.27572, vbridge_min=0.274, vdio_min=0.72663, sat_sink_p=0.073881, sat_sink_n=0.07386, sat_casc_a=0.30241, sat_casc_b=0.29525, sat_mir_1=0.071065, sat_mir_2=0.06775, sat_pcas_x=-0.035911, sat_pcas_o=-0.048806, sat_boost_p=0.019639, sat_boost_n=0.019284, idd_ua=28.056, ib_ua=0.74768, vdio=0.76464, vrep=0.76995, ron_ch1=268.85, vc1_low=0.71995, vc1_high=0.81995 |
| cb_dc | ff_cold_low | vbridge_max=0.1522, vbridge_min=0.15091, vdio_min=0.59318, sat_sink_p=0.034958, sat_sink_n=0.03495, sat_casc_a=0.34912, sat_casc_b=0.34322, sat_mir_1=-0.028366, sat_mir_2=-0.029329, sat_pcas_x=0.13541, sat_pcas_o=0.1226, sat_boost_p=0.043324, sat_boost_n=0.04314, idd_ua=16.343, ib_ua=0.46408, vdio=0.63151, vrep=0.63765, ron_ch1=225.71, vc1_low=0.58765, vc1_high=0.68765 |
| cb_dc | ff_cold_high | vbridge_max=0.15437, vbridge_min=0.15318, vdio_min=0.8346, sat_sink_p=0.037054, sat_sink_n=0.037047, sat_casc_a=0.58938, sat_casc_b=0.58151, sat_mir_1=-0.013517, sat_mir_2=-0.014548, sat_pcas_x=0.12391, sat_pcas_o=0.11122, sat_boost_p=0.050269, sat_boost_n=0.050091, idd_ua=16.55, ib_ua=0.46645, vdio=0.87149, vrep=0.87708, ron_ch1=151.69, vc1_low=0.82708, vc1_high=0.92708 |
| cb_dc | ff_hot_low | vbridge_max=0.25936, vbridge_min=0.25756, vdio_min=0.57529, sat_sink_p=0.048412, sat_sink_n=0.048373, sat_casc_a=0.16197, sat_casc_b=0.15178, sat_mir_1=0.026524, sat_mir_2=0.017222, sat_pcas_x=-0.08243, sat_pcas_o=-0.09589, sat_boost_p=0.0071855, sat_boost_n=0.0066206, idd_ua=32.417, ib_ua=0.83898, vdio=0.61113, vrep=0.61557, ron_ch1=351.36, vc1_low=0.56557, vc1_high=0.66557 |
| ring_range | ss_hot_low | t1=3.8241e-06..4.8691e-06, t2=7.3717e-06..1.0491e-05, t3=4.3982e-06, idd=-1.9252e-06, vm=0.53834, vp=0.53036, f_bal=6.8678e+05, f_m50mv=5.3364e+05, f_m25mv=6.0337e+05, f_p25mv=7.7176e+05, f_p50mv=8.4565e+05, steer_m50_pct=-22.297, steer_p50_pct=23.133, gain_per_v=4.9036, sign=1, idd_ua=1.9252, vmid_rep_mv=7.978, edges=0.99666, supply_pct=-4.147 |
| ring_range | ss_hot_high | t1=3.893e-06..4.9846e-06, t2=7.5859e-06..1.0857e-05, t3=4.4928e-06, idd=-2.6273e-06, vm=0.77043, vp=0.76718, f_bal=6.583e+05, f_m50mv=5.1086e+05, f_m25mv=5.7782e+05, f_p25mv=7.406e+05, f_p50mv=8.1237e+05, steer_m50_pct=-22.397, steer_p50_pct=23.405, gain_per_v=4.9454, sign=1, idd_ua=2.6273, vmid_rep_mv=3.251, edges=0.99601, supply_pct=-4.147 |
| ring_range | ff_cold_low | t1=2.688e-06..3.3706e-06, t2=4.016e-06..6.0589e-06, t3=2.9888e-06, idd=-3.8065e-06, vm=0.63708, vp=0.63614, f_bal=1.6794e+06, f_m50mv=1.1159e+06, f_m25mv=1.3385e+06, f_p25mv=2.0249e+06, f_p50mv=2.259e+06, steer_m50_pct=-33.552, steer_p50_pct=34.515, gain_per_v=8.1749, sign=1, idd_ua=3.8065, vmid_rep_mv=0.9344, edges=0.99521, supply_pct=-4.0147 |
| ring_range | ff_cold_high | t1=2.7124e-06..3.4264e-06, t2=4.0908e-06..6.2342e-06, t3=3.0266e-06, idd=-5.3461e-06, vm=0.87012, vp=0.8724, f_bal=1.612e+06, f_m50mv=1.0684e+06, f_m25mv=1.2833e+06, f_p25mv=1.9476e+06, f_p50mv=2.1765e+06, steer_m50_pct=-33.718, steer_p50_pct=35.022, gain_per_v=8.2424, sign=1, idd_ua=5.3461, vmid_rep_mv=-2.2808, edges=0.99379, supply_pct=-4.0147 |
| ring_range | ff_hot_low | t1=4.0505e-06..5.8532e-06, t2=8.0669e-06..1.3437e-05, t3=4.8904e-06, idd=-2.9695e-06, vm=0.60617, vp=0.60915, f_bal=5.6679e+05, f_m50mv=3.9557e+05, f_m25mv=4.7341e+05, f_p25mv=6.627e+05, f_p50mv=7.4694e+05, steer_m50_pct=-30.21, steer_p50_pct=31.784, gain_per_v=6.6792, sign=1, idd_ua=2.9695, vmid_rep_mv=-2.9739, edges=0.99819, supply_pct=-2.0505 |
| integrator | ss_hot_low | idd_ua=1.2074, icb_ua=0.00021849, vc1_op=0.53211, rep_v=0.53035, vmid_v=0.54125, tail_v=0.34242, x_v=0.70573, d1_v=0.67509, ib_v=0.22454, y_ib_mv=-8.321e-05, ugf_hz=7.615e+05, ph_ugf=-103.42, a_1k_db=58.226, a_fdrv_db=10.136, pm_deg=76.585, vc1_max=0.058436, vc1_min=-0.090464, vc1_avg=-0.010812, vc1_rest=0.0017242, vo_max=0.68624, vo_min=0.45415, vc1_exc_mv=79.652, vc1_rep_mv=1.7242, vc1_rep_sq_mv=-10.812, half_max=0.035519, half_min=-0.044689, half_avg=-0.0025044, vc1_exc_half_mv=42.185, leak_vc1_pa=30.817, leak_vc2_pa=-30.856 and 1 more |
| integrator | ss_hot_high | idd_ua=1.4018, icb_ua=0.0001293, vc1_op=0.76918, rep_v=0.76717, vmid_v=0.77379, tail_v=0.54942, x_v=0.93651, d1_v=0.90343, ib_v=0.22491, y_ib_mv=-7.1689e-06, ugf_hz=9.3031e+05, ph_ugf=-104.41, a_1k_db=57.804, a_fdrv_db=11.931, pm_deg=75.59, vc1_max=0.051714, vc1_min=-0.073518, vc1_avg=-0.0073232, vc1_rest=0.0019459, vo_max=0.91719, vo_min=0.70492, vc1_exc_mv=66.195, vc1_rep_mv=1.9459, vc1_rep_sq_mv=-7.3232, half_max=0.031109, half_min=-0.036946, half_avg=-0.0013266, vc1_exc_half_mv=35.62, leak_vc1_pa=30.896, leak_vc2_pa=-34.012 and 1 more |
| integrator | ff_cold_low | idd_ua=0.74528, icb_ua=0.00016504, vc1_op=0.6367, rep_v=0.63614, vmid_v=0.63958, tail_v=0.39904, x_v=0.7217, d1_v=0.71132, ib_v=0.23665, y_ib_mv=-0.00013023, ugf_hz=1.0716e+06, ph_ugf=-107.35, a_1k_db=64.612, a_fdrv_db=13.569, pm_deg=72.654, vc1_max=0.055406, vc1_min=-0.11907, vc1_avg=-0.021428, vc1_rest=0.00039758, vo_max=0.81535, vo_min=0.53928, vc1_exc_mv=97.64, vc1_rep_mv=0.39758, vc1_rep_sq_mv=-21.428, half_max=0.030795, half_min=-0.044491, half_avg=-0.004802, vc1_exc_half_mv=39.689, leak_vc1_pa=-0.054401, leak_vc2_pa=-4.9379 and 1 more |
| integrator | ff_cold_high | idd_ua=0.87766, icb_ua=5.9438e-05, vc1_op=0.87312, rep_v=0.8724, vmid_v=0.87283, tail_v=0.6107, x_v=0.95618, d1_v=0.94381, ib_v=0.2368, y_ib_mv=0.00026288, ugf_hz=1.3572e+06, ph_ugf=-109.45, a_1k_db=63.889, a_fdrv_db=15.743, pm_deg=70.549, vc1_max=0.04757, vc1_min=-0.079807, vc1_avg=-0.011404, vc1_rest=0.00049033, vo_max=1.0443, vo_min=0.80579, vc1_exc_mv=68.403, vc1_rep_mv=0.49033, vc1_rep_sq_mv=-11.403, half_max=0.026547, half_min=-0.035099, half_avg=-0.0033223, vc1_exc_half_mv=31.777, leak_vc1_pa=-0.21272, leak_vc2_pa=-16.346 and 1 more |
| integrator | ff_hot_low | idd_ua=1.4877, icb_ua=4.8639e-05, vc1_op=0.61114, rep_v=0.60915, vmid_v=0.60717, tail_v=0.48349, x_v=0.79407, d1_v=0.76699, ib_v=0.13481, y_ib_mv=0.00050698, ugf_hz=9.6637e+05, ph_ugf=-104.61, a_1k_db=54.178, a_fdrv_db=12.271, pm_deg=75.386, vc1_max=0.050308, vc1_min=-0.068796, vc1_avg=-0.0048727, vc1_rest=0.001652, vo_max=0.75801, vo_min=0.55138, vc1_exc_mv=63.923, vc1_rep_mv=1.652, vc1_rep_sq_mv=-4.8727, half_max=0.030035, half_min=-0.035204, half_avg=-0.00091298, vc1_exc_half_mv=34.291, leak_vc1_pa=31.363, leak_vc2_pa=-49.661 and 1 more |

From `make crossed` at commit aabc41e on 2026-12-22, one `signoff sim` run of each bench at each crossed corner, copied by scripts/crossed_table.py.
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
