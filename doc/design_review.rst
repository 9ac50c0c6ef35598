Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and who
read only the specification and the plan. They worked concrete cases through it (headroom, range,
stability and start-up at the worst corner, the counter's sequences and the CPU time of the longest
run) and reported only faults they could show. A second reading of the plan and specification
added cases R1 and R2. The first cut was then reviewed by reading its netlists and by open-loop and
block runs at the three corners, with the whole-circuit runs repeated one change at a time (cases 19
to 32), and the revised plan was read once more against its changed sections (cases 33 to 37). The
second cut was reviewed by reading its netlists, benches and tests, by block runs at both supply
ends and at crossed corners, and by running its tests on copies of the code with one mistake
planted in each (cases 38 to 48), and its revised plan was read once more (cases 49 to 53). The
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
     - Cs drawn 0.46 pF smaller and Cp 0.92 pF smaller. The lock bench takes f0 from the bridge
       alone, its legs driven in phase into a virtual ground; the supply and detector benches take
       the buffer-loaded centre at each supply end, whose shift they judge.
     - ``scripts/bridgeac.py``, whose centre the lock, supply and detector benches print (f0_khz);
       the loaded_centre bench prints the buffer's pull from the bridge's own centre (pull_ppm).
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
     - In ``make lock`` EN rises at 4 us and the code rows judge the window from 196 to 260 us; the
       CI runs judge one window after lock at each corner (case 37).
     - ``scripts/lock_bench.py``, which notes a judged window that starts before the last entry
       into the 1 % band.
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
     - The supply row comes from an open-loop search for the detector's zero at each supply end
       (case 32). The closed-loop runs start near lock and fail on a drift above 60 ppm.
     - ``scripts/supply_bench.py``; the closed loop under ``make supply-loop``, not run yet.
   * - 15
     - A resistively loaded booster gains about ten, and CH1's resistance, the cascodes' current
       swing and CH1's turn-off each move the lock by 150 to 780 ppm between supply ends.
     - supply at ss_cold
     - 5.6 uA branches, CH1 below 0.5 kohm with sharp edges, f0 from the buffer-loaded AC run.
     - ``scripts/detector_bench.py`` at both supply ends; the supply row.
   * - 16
     - One beta-multiplier current cannot bring ff_hot down to 0.61 MHz inside the VC2 window.
     - ff_hot lock, ss_cold margin
     - rsil-referenced base current and an undegenerated V-to-I pair, balanced at a replica level,
       on a tail copied from the ring's bias.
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
   * - 19
     - CH1's clocks are swapped, so the detector gives -1.19 uA a unit ratio at tt and the loop
       runs to a rail.
     - every lock row
     - ch now comes from the three-stage path of ``spice/drivers.spice``; the gate chopper follows.
     - ``scripts/detector_bench.py`` fails when the gain at either supply end is not positive;
       ``scripts/lock_bench.py`` fails when the legs are not at 50, 90 and 130 degrees after CH1
       within 10 degrees (``tests/test_measure.py`` checks both directions).
   * - 20
     - ``chgtol=1e-12`` switches off truncation-error control, so steps cross edges and stack nodes
       sit above the supply.
     - every whole-circuit figure void
     - No bench sets chgtol or xtrtol.
     - Every whole-circuit bench at signoff's options (reltol 1e-4, gear) with trtol 1.
   * - 21
     - Whole-circuit runs stop with 'timestep too small' on NaN iterates at divider edges.
     - every whole-circuit row
     - trtol 1 in every deck that switches the divider; the cause is recorded in the design notes.
     - The lock bench completes at tt, ss_cold and ff_hot in CI. A detector mismatch sample still
       stops this way and is on the pending list.
   * - 22
     - Buffer benches run on an ideal 0.5 uA bias, while the bias cell gives 0.42 to 0.91 uA.
     - met rows may be false
     - Every buffer bench takes the bias cell.
     - ``benches/boost.sp``, ``benches/cb_dc.sp``, ``scripts/bridgeac.py``,
       ``scripts/detector_bench.py``, ``scripts/noise_bench.py``; boost_pm and resolution retaken
       in CI.
   * - 23
     - The last leg stage is about 300 ohm at ss_cold 1.08 V, and the legs lag CH1 by a delay that
       moves with the supply.
     - supply
     - Not done yet: a wider last stage, and a chopper path that copies the legs.
     - Detector bench at both supply ends; open with the supply row.
   * - 24
     - dio follows vdd while VC1 stays where the ring needs it, so the buffer's output conductance
       gives 7915 ppm between supply ends.
     - supply, and the ff_hot lock
     - The buffer carries a replica of dio (two sink fingers under cascode copies feeding two mirror
       fingers), and the ring's follower copies it to vmid, so VC1 locks near dio. The replica
       stays within 0.9 mV of dio between supply ends; the lock offset still moves about 20 mV,
       because the ring's frequency at a fixed steering moves with the supply.
     - The lock bench at ff_hot (VC1 at 0.817 V, CI run at commit efd12b7); the supply and detector
       benches, with the supply row still on the pending list.
   * - 25
     - The buffer's input impedance moves with the supply and moves the centre 758 ppm.
     - supply
     - Not done yet: a booster gain that holds at 1.08 V (the reworked booster gains about 11).
     - Bridge centre at both supply ends in the supply bench; open.
   * - 26
     - Off switches at ff and 125 C leak about 58 pA each, and the output cascode about 2 nA.
     - supply at ff_hot, inaccuracy
     - Partly done: the single preset switch is an NMOS beside a PMOS in its own well at vmid,
       about 4 pA each way. The cascode's twin and the notch switches are not balanced yet.
     - A DC leakage run of the integrator and buffer output at ff_hot is not built yet.
   * - 27
     - With EN low the preset level is not driven, and the preset switch is 166 to 589 kohm at
       ss_cold, so the loop can start far from its preset.
     - start row, lock time
     - The bias core and an eighth of the ring's bias run while EN is low, so vmid stays driven;
       one preset switch of 10.7 kohm at ss_cold 1.08 V; the start bench takes its reference from
       a separate run with VC2 forced to vmid.
     - ``benches/bias_dc.sp`` (preset_kohm, standby_ua); ``benches/start.sp``.
   * - 28
     - The 1 ms ramp runs the ring for about 1 ms, past any run limit.
     - start row unmeasurable
     - ready waits for a rail trip of 0.74 to 0.95 V over corners and temperature ends.
     - ``benches/bias_dc.sp`` (trip_v); the start bench's 1 ms case still runs past its limit and
       is on the pending list.
   * - 29
     - A 300 us lock run costs far more than the plan's 10 CPU-minutes.
     - CI time
     - CI runs end one window after lock; devices were cut on the fast-edge paths (485 to 409
       MOS); run limits from measured CPU.
     - Each bench's CPU and CI's wall time in the README.
   * - 30
     - At reltol 1e-3 a tt run's divider stopped dividing and the loop ran away.
     - false failure or false pass
     - Whole-circuit runs stay at reltol 1e-4.
     - signoff's options; the lock bench fails on legs away from 50, 90 and 130 degrees.
   * - 31
     - At ff_hot the loop settles 7.6 % low, with the output NMOS cascode out of saturation on the
       bias cell's 10 uA branches.
     - lock_ratio and code at ff_hot
     - The buffer's degeneration, booster reference and booster loads were reworked, which brings
       the open-loop error to about -1.8 %. The rest came from VC1 sitting below dio, which the
       replica lock level of fault 24 removes.
     - ``benches/cb_dc.sp`` at ff_hot; the lock bench at ff_hot (0.9957 of 4 f0, lock 48.1 us
       after EN, CI run at commit efd12b7).
   * - 32
     - A 300 us run at three corners and six near-lock supply runs do not fit in CI.
     - CI time
     - CI lock runs of 68, 100 and 133 us; the supply row from an open-loop secant search;
       ``make lock`` and ``make supply-loop`` outside CI with trtol 1.
     - CI wall time and each bench's CPU in the README.
   * - 33
     - An amplifier forcing dio to VC1 would carry the chopped bridge current and cannot be fast
       enough.
     - function
     - No such amplifier; the lock level is to track dio through vmid (fault 24).
     - Detector and supply benches at every corner.
   * - 34
     - At 65 CPU-seconds a microsecond a 100 us ss_cold run costs 108 CPU-minutes.
     - CI time
     - Windows per corner and devices cut on the fast-edge paths. reltol stays 1e-4, because
       1e-3 was never shown equal.
     - Each lock run's CPU in the README; the plan's 50, 36 and 27 CPU-seconds a microsecond are
       on the pending list where missed.
   * - 35
     - A ready trip near 1.0 V moves higher at ss_cold and with temperature, so ready may never
       rise on a 1.08 V rail.
     - start at a corner
     - Trip from a threshold drop plus a PTAT drop on rhigh, with a guard against a starved core:
       0.74 to 0.95 V at tt, ss_cold, ff_hot and ss and ff at the other temperature end.
     - ``benches/bias_dc.sp``; the start bench's case with the rail held at 1.03 V, which fails
       when ready does not rise.
   * - 36
     - A crossover of 18 kHz at ff_hot 1.32 V leaves 58 degrees of margin.
     - fll_pm
     - An undegenerated NMOS V-to-I pair on a tail copied from the ring's bias, whose current rises
       from ss_cold to ff_hot faster than the ring's lock current, so that the ring's gain rises as
       the bridge slows: 13.2 to 15.3 kHz at 1.08 V and 13.8 to 21.2 kHz at 1.32 V over the three
       corners, against 7 to 23 kHz before. ss_cold at 1.32 V is still 6 % above the band, and
       the mismatch samples at tt reach down to 4.7 kHz, where the pair runs out of steering range.
     - ``scripts/detector_bench.py`` prints crossover_low_khz and crossover_high_khz; the loop
       bench for the margin is not built yet (pending: crossover, fll_pm).
   * - 37
     - A 32 us window at ff_hot holds only 176 counts.
     - code at ff_hot
     - 64 us windows at ff_hot (REF_CLK 0.5 MHz, TCONV 5), 32 us at tt and 16 us at ss_cold.
     - ``tests/test_measure.py`` checks that every corner's window holds 230 counts or more.
   * - 38
     - The supply row's figure came from an open-loop detector deck with VC1 held by an ideal source
       at a level from a ring run, with no integrator, notch or preset.
     - supply row could pass without a locked run
     - The supply bench closes the loop at each supply end, started from the open-loop zero found in
       the same command, and takes the locked frequency as the final value of a fit of the settling
       exponential; it prints the open-loop zero beside it.
     - ``scripts/supply_bench.py`` at every corner; ``tests/test_supply_bench.py`` and
       ``tests/test_settling.py`` on records of known answer.
   * - 39
     - The buffer-loaded bridge centre moves +1408, +3369 and +502 ppm between supply ends at tt,
       ss_cold and ff_hot, because the bias current rises 7 to 12 % with the rail and the booster's
       gain with it.
     - supply at tt and ss_cold
     - Bias core and outputs cascoded, every output within 0.71 % over the rail at the three corners
       and the crossed ones. The booster's loop gain at f_drv is not raised yet (pending:
       loaded_centre).
     - ``benches/bias_dc.sp`` prints each output's change over the rail (ibcb_supply_pct and the
       others); a bench of the loaded centre at both supply ends is not built yet.
   * - 40
     - At ff_hot the output PMOS cascode sits in triode at the lock level, so the output conductance
       is 121 to 154 nS, and cb_dc never swept VC1 up to the lock level.
     - supply at ff_hot
     - VC1 held at rep by the active integrator; cb_dc sweeps VC1 over rep +- 50 mV. The cascode bias
       that tracks the mirror is not done yet (pending: cb_headroom).
     - ``benches/cb_dc.sp`` at every corner.
   * - 41
     - About -1900 ppm at tt and +4600 ppm at ff_hot of the measured supply shift is explained by no
       isolated term.
     - supply
     - Each term of the supply table to be measured with one cause isolated; not done yet (pending:
       supply_terms).
     - not built yet
   * - 42
     - With ff devices, bcs passives and -40 C the fully steered ring reaches only 0.90 of 4 f0.
     - no reading at an allowed corner
     - Base from a ninth of the supply on rsil, with the pair's tail a share of it (case 54).
     - ``make crossed`` (benches/crossed.toml), ring_range at the crossed corners.
   * - 43
     - With ss devices, wcs passives and 125 C the lock sits 98 mV past vmid and the crossover falls
       near 6 kHz.
     - lock time and supply at a crossed corner
     - As case 42.
     - ``make crossed``.
   * - 44
     - With ff devices, bcs passives, 125 C and 1.32 V the PMOS cascodes are 112 and 133 mV short of
       saturation and the output conductance is about 400 nS.
     - lock at a crossed corner
     - VC1 held at rep; the tracking cascode bias is not done yet (pending: cb_headroom).
     - cb_dc in ``make crossed``.
   * - 45
     - Only 55 mV lies across the ring's base resistor, so a millivolt of base-device offset moves the
       base current 1.8 % and one detector sample's crossover falls to 4.7 kHz.
     - lock time and margin over mismatch
     - As case 42 (pending: crossover).
     - detector bench over the mismatch set.
   * - 46
     - The tests passed on copies of the code with code_ratio's 36 changed to 18, 4 f0 changed to
       2 f0, the count taken at the window's start, settle_time taking the first entry into the band,
       the noise gain doubled and supply_c's sign flipped; the bench mains had no known-answer test.
     - a wrong figure could pass CI
     - Known-answer tests of the lock analysis, the noise estimate, the detector's run and main, the
       supply bench's main and the settling fit. Each of those copies now fails a test.
       ``measure.worst`` was used by no bench and is removed.
     - ``tests/test_lock_bench.py``, ``tests/test_noise_bench.py``, ``tests/test_openloop.py``,
       ``tests/test_supply_bench.py``, ``tests/test_settling.py``.
   * - 47
     - The start bench ran past its limit at every corner, judged two of the bias cell's currents,
       never showed the zero-current start and held the buffer's output with an ideal source.
     - start row unmeasured
     - The buffer's output now drives the integrator as in the circuit; ready follows the rail trip
       by about 2 us. Every bias output is judged, the zero-current case must show every output
       below a tenth of its reference, and the short cases take 683 CPU-seconds at tt. The 1 ms ramp
       still runs the ring about 300 us from the trip, so it runs under ``make start-ramp`` and the
       row has no figure in CI (pending: start).
     - ``benches/start.sp``, ``benches/start_ramp.sp``, ``tests/test_start_post.py``.
   * - 48
     - CI took 101 minutes, and the combiner took 42 % of a whole-circuit run's device evaluations.
     - the next landings fail CI
     - The combiner is one complex gate a tap edge (36 MOS against 62), which cut a 16 us tt run
       from 449 to 297 CPU-seconds (hand runs of the same deck at commit 0ec9d9a).
     - each bench's CPU and CI's wall time in the README.
   * - 49
     - The buffer's output current reverses by up to 4.5 uA at each CH1 edge onto VC1, which an
       amplifier of this power cannot follow.
     - lock_ratio and supply
     - 10 pF of cap_cmim from VC1 to vss beside the 80 pF.
     - ``benches/integrator.sp`` prints VC1's excursion under a square current; the detector bench
       prints it with the real buffer (vc1_peak_low_mv, vc1_peak_high_mv).
   * - 50
     - At ff_hot each millivolt of VC1 - dio is worth 208 ppm, and rep sat 4 to 6 mV above dio.
     - supply at ff_hot
     - An active integrator holds VC1 at rep (0.5 to 1.8 mV at the three corners).
     - ``benches/integrator.sp`` (vc1_rep_mv); the detector bench (vc1_rep_low_mv, vc1_rep_high_mv).
   * - 51
     - The notch delayed the loop by a full drive period, which costs fll_pm about 8 degrees at
       ff_hot.
     - fll_pm at ff_hot
     - VC2's hold is about a twentieth of the sharing capacitors, so the notch delays the loop by
       0.72 to 0.78 of a drive period.
     - ``benches/notch_step.sp`` (notch_delay_periods); the loop bench is not built yet.
   * - 52
     - ready rose 6.5 to 6.9 us after EN, and lock then came 31 to 35 us after EN.
     - CI windows
     - ready about 2 us after the rail trip (1.7 to 2.0 us at the three corners), and the preset
       held until the second notch transfer after ready. Lock still comes 38 to 57 us after EN,
       because the ring at the preset sits 5 to 15 % from 4 f0 and the loop slews past it by about
       as much again (pending: start_kick).
     - ``benches/bias_dc.sp`` (ready_us); the lock bench at every corner (lock_us).
   * - 53
     - The CI budget reached about 850 CPU-minutes, 106 minutes on 8 cores.
     - CI time
     - The combiner cut, and the closed loop of the supply bench only under ``make supply-loop``
       until it settles within a CI run; the lock runs still cost 26 to 62 CPU-seconds a simulated
       microsecond (pending: cpu).
     - each bench's CPU and CI's wall time in the README.
   * - 54
     - At -40 C the fully steered ring stayed below 4 f0 with tt devices at 1.32 V and with ff
       devices.
     - lock at allowed corners
     - Base a ninth of the supply on rsil; pair tail half of it.
     - ``make crossings``; ``make crossings-lock`` at the twelve crossings.
   * - 55
     - At -40 C the lock settled 1.1 % below 4 f0: buffer input impedance, and VC2's transfer
       step.
     - lock at allowed corners
     - Boosters with triple tails, tracking loads; dummy switch on VC2.
     - ``make crossings-lock``.
