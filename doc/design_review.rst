Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and who
read only the specification and the plan. They worked concrete cases through it (headroom, range,
stability and start-up at the worst corner, the counter's sequences and the CPU time of the longest
run) and reported only faults they could show. A second reading of the plan and specification
added cases R1 and R2. The first cut was then reviewed by reading its netlists and by open-loop and
block runs at the three corners, with the whole-circuit runs repeated one change at a time (cases 19
to 32), and the revised plan was read once more against its changed sections (cases 33 to 37). The
table gives each case, its severity, the fix and the test or run that covers it. A run named here
that has not been made yet is marked so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A square drive demodulated by a square quadrature chopper locks at 1.067 f0, because the
       bridge's odd harmonics reach the detector.
     - every lock row
     - Cs split 7:4:7 over legs at -40, 0 and +40 degrees (``spice/bridge.spice``,
       ``spice/divider.spice``).
     - ``scripts/lock_bench.py`` prints the locked ratio at every corner. The harmonic-sum check of
       the bridge's AC response belongs to the trim and loop benches, which are not built yet.
   * - 2
     - rsil lumps 0.46 pF at each end of each resistor, so a bridge drawn at 4.7 pF centres at
       219 kHz.
     - margin
     - Cs drawn 0.46 pF smaller and Cp 0.92 pF smaller, and f0 always taken from the buffer-loaded
       AC run.
     - ``scripts/bridgeac.py``, whose centre the lock, supply and detector benches print (f0_khz).
   * - 3
     - With the divider clocked by tap 0 the -40 degree leg lands at -130 or +50 degrees.
     - every lock row
     - Divider on tap 1 and the retiming of the plan's drive-phase table, each leg on the next
       rising edge of its own tap.
     - ``scripts/lock_bench.py`` prints each leg's phase after the chopper (leg_m40_deg, leg_0_deg,
       leg_p40_deg; 50, 90 and 130 degrees when right).
   * - 4
     - A PMOS V-to-I referred to vdd cannot reach 1.63 MHz at ss_cold and 1.08 V.
     - lock, code, supply and agreement rows at ss_cold
     - Ring base current from an rsil resistor plus a bounded V-to-I share (``spice/ring.spice``).
     - ``benches/ring_range.sp`` over VC2 at every corner and supply end; the lock rows at
       ss_cold.
   * - 5
     - Booster offsets after CH1 reach the bridge as a square wave, 910 ppm between supply ends.
     - lock and supply rows on silicon
     - Boosters sense the bridge-side nodes and a gate chopper hands their outputs over with CH1
       (``spice/cb.spice``).
     - ``scripts/detector_bench.py`` over the fixed-seed mismatch set (row supply_mismatch).
   * - 6
     - 1 nA of leakage at VC1 costs 0.14 % at ff_hot and grows 2x every 10 K.
     - supply at ff_hot, inaccuracy
     - Stacked switches with the middle node held, below 0.2 nA at ff and 125 C. The first-cut
       integrator still has plain transmission gates.
     - Supply row at ff_hot. The trim bench, which takes the error current at -40, 27, 85 and
       125 C, is not built yet.
   * - 7
     - With EN tied high and a slow supply ramp the integrator rises with the supply, the V-to-I
       stays off and the loop never locks.
     - lock in a normal power-up
     - Bias ready output; preset while EN or ready is low; start-up pulse on ready.
     - ``benches/start.sp`` with 10 us and 1 ms ramps and EN tied high.
   * - 8
     - On a 1 ms ramp the bias settle time is 740 us from the ramp start, so a healthy bias fails.
     - start row
     - The figure counts from the supply reaching 95 % or EN rising, and is zero when settled.
     - ``scripts/start_post.py``.
   * - 9
     - adc_bridge reports an unknown state between its thresholds and Verilog counts each edge twice.
     - code rows
     - in_low equal to in_high at vdd/2 on every adc_bridge and every delay set.
     - ``tests/test_cosim.py`` counts a 9 MHz and a 14.7 MHz clock exactly; the lock bench checks
       the window against the reference edges.
   * - 10
     - With EN at 0 the last full window starts before the loop can have locked.
     - code rows
     - EN at 4 us; the code rows judge the window from 196 to 260 us.
     - ``scripts/lock_bench.py``.
   * - 11
     - The power row needs the routed counter's power, which no bench has.
     - power row
     - The counter is routed in the build and the lock bench adds its power.
     - Not built yet: the counter is not routed, so power_uw is on the pending list.
   * - 12
     - The NMOS cascode keeps 0.04 V at ss_cold with the bridge's peak current.
     - booster gain at ss_cold
     - Bridge-side node at 0.24 V at most, VC1 window from 0.40 V.
     - ``benches/cb_dc.sp`` at ss_cold 1.08 V at both peaks of the bridge current.
   * - 13
     - About 330 MOS, and a supply deck of two 300 us locks exceeds the run limit.
     - CI time
     - Supply and model runs start near lock; faults aim at block benches; per-run CPU budgets.
     - CI wall time recorded in the README.
   * - 14
     - From one typical preset the supply runs at ff_hot are still 1000 ppm from lock at 200 us.
     - supply at ff_hot
     - Runs start near lock from an open-loop ring search and fail on a drift above 60 ppm.
     - ``scripts/nearlock.py`` in ``scripts/supply_bench.py``.
   * - 15
     - A resistively loaded booster gains about ten, and CH1's resistance, the cascodes' current
       swing and CH1's turn-off each move the lock by 150 to 780 ppm between supply ends.
     - supply at ss_cold
     - 5.6 uA branches, CH1 below 0.5 kohm with sharp edges, f0 from the buffer-loaded AC run.
     - ``scripts/detector_bench.py`` at both supply ends; the supply row.
   * - 16
     - One beta-multiplier current cannot bring ff_hot down to 0.61 MHz inside the VC2 window.
     - ff_hot lock, ss_cold margin
     - rsil-referenced base current and a degenerated V-to-I pair against a replica level.
     - ``benches/ring_range.sp``.
   * - 17
     - With CH2 switched with CH1, sink mismatch times mirror mismatch reaches VC1 as DC.
     - DC error budget
     - CH2 in quadrature with CH1.
     - ``scripts/detector_bench.py`` over the mismatch set.
   * - 18
     - The gate chopper must pass 0.55 to 0.80 V at ss_cold, where short switches are off.
     - cascode drive at ss_cold
     - Transmission gates of long-channel devices.
     - ``benches/boost.sp`` at ss_cold; the lock rows at ss_cold.
   * - R1
     - The notch samples every half drive period, so the ripple of a chopped sink offset at the
       drive frequency reaches VC2 and leaves about 0.4 nA of DC error at ff_hot.
     - supply and inaccuracy on silicon
     - The notch takes two VC1 samples half a drive period apart on two capacitors and shares them
       onto VC2 once a period, which cancels the odd harmonics of the drive frequency
       (``spice/integrator.spice``).
     - A closed-loop run with sink and mirror mismatch is not built yet and is on the pending list.
   * - R2
     - A start figure taken against each run's own final value passes a ring with three edges or a
       bias stuck at a low current.
     - start row
     - Bands centre on an operating point of an enabled bias on a steady supply, which must be
       conducting, and on the ring frequency of the enable-step run once it shows a single edge
       (ring period over the tap 0 to tap 1 delay). Every run must end with ready high and a single
       edge.
     - ``scripts/start_post.py``.
