Design notes
============

Each note records a failure met while designing, its cause and the fix. Unless a note says otherwise,
its figures come from ``signoff sim`` runs and hand runs of ngspice on this machine on 2026-12-20, at
the tt corner. A note that names no commit and no run made while the change was in progress comes
from the first cut (commits up to 733d2cb).

rsil in ngspice
---------------

A one-resistor deck run by ``signoff sim`` at tt showed that rsil keeps its temperature coefficient
in ngspice (107 kohm at -40 C, 135 kohm at 27 C and 176 kohm at 125 C for a 10 mm strip, about
3100 ppm/K) and that it makes thermal noise (0.351 pA/rtHz against 0.351 from 4kT/R). Its contact
resistance and weff make a 0.5 um strip 10.03 mm long for 135 kohm, not the 9.6 mm that the sheet
resistance alone gives.

Bias start-up leaked into the core
----------------------------------

The first bias ran its core at 1.5 uA instead of 0.2 uA. The sense node of the start-up circuit sat
at 0.34 V, because the pull-down copy of the core current was too small against its pull-up, and the
start-up transistor, half on, added its current to the PMOS diode. The pull-down copy was made twice
the core device and the start-up transistor long, which brought the core to 0.22 uA at tt.

Parameter named ln
------------------

A gate subcircuit with a length parameter named ``ln`` failed to expand, because ngspice reads
``ln`` as the natural logarithm. The length parameters are named ``lenn`` and ``lenp``.

Divider size and simulation time
--------------------------------

The first divider had a clock and reset inverter in every flop, 164 MOS in all. PSP costs about
10 us of CPU an evaluation here, and every MOS is evaluated at every iteration, so the divider alone
would have set the pace of the whole-circuit run. A two-flop Johnson counter has no illegal state,
so the resets were dropped and one clock buffer a tap is shared by the flops on that tap (112 MOS).
The -40 degree leg is the inverse of the Johnson counter's second flop, which is the first flop's
output one tap-1 edge later, so its own retiming flop was dropped too (94 MOS).

d_cosim port order
------------------

ngspice's d_cosim maps the first node of a list onto the left index of the Verilog vector, so a
wrapper declared ``[6:0]`` received the clock on its top bit and counted nothing. The wrapper's
vectors are declared ascending, ``[0:6]`` and ``[0:21]``, so that node order and bit index agree.

Operating point with the counter
--------------------------------

With the co-simulated counter and its bridges in the deck, the operating point of the whole circuit
failed ('Transient op failed, timestep too small'); without them it converged after dynamic gmin
stepping. The lock run therefore powers up from zero with ``uic``, and the bridge centre comes from
a separate AC deck of the bridge and buffer alone. The supply and model runs have no co-simulated
logic and keep their operating point and ``.ic``.

Power-up through a supply resistance
------------------------------------

A 2 ohm, 100 pF supply network stopped the power-up with 'timestep too small' and 'trouble with node
vdd' near 0.45 V of the ramp, and again after enable on a 100 ns ramp. Each block powered up alone,
and the whole circuit powered up from an ideal source, so the benches drive vdd directly.

Loop sign
---------

The first cut's CH1 clocks were swapped: the open-loop detector gave -1.19 uA a unit ratio at tt, so
a fast ring pulled current out of VC1, VC2 fell and the ring sped up further (design review, fault
19). CH1's clock ch now comes from the three-stage path of ``spice/drivers.spice`` and chb from the
two-stage one, and the gate chopper follows. The same detector deck then gave +13.4 nA for a ring
1 % fast and -10.4 nA for a ring 1 % slow, +1.19 uA a unit ratio (``signoff sim`` of the detector
bench at tt, commit 05428a6, read from its waveforms because that run's operating point also printed
a singular-matrix warning). The lock bench fails when the legs are not at 50, 90 and 130 degrees
after CH1 within 10 degrees.

Devices on the fast-edge paths
------------------------------

Every PSP device is evaluated at every Newton iteration, so the whole-circuit run costs in
proportion to the device count. Four cuts cost no function. The -40 degree leg is the inverse of
the Johnson counter's second flop, so its retiming flop went. Q0 and Q1 move 1/18 of a ring period
after tap 0 falls, so latches open while tap 0 is high retime the chopper and the 0 degree leg in
place of flops, which left the divider at 80 MOS. The legs and the chopper take their edges from taps 0, 1 and 8
alone, so the six dummy inverters that evened the combiner's tap loads only evened the spacing of the
clk9 pulses and went, as did the eight dummy drains on the ring nodes (0.1 fF on a 75 fF node).
The antiphase legs and the second chopper clock share their first inverter with the in-phase path.
The whole circuit went from 485 to 441 MOS with the buffer's four new devices, and then to 427 with
the latches. A divider-and-drivers deck driven from ideal taps through 200 ohm put the legs at 50.0,
90.0 and 130.0 degrees after CH1 and the second chopper at 90.0 degrees, at tt (1.0 MHz), ss_cold
(1.8 MHz) and ff_hot (0.6 MHz) (hand runs, commit 8734e75).

Co-simulation and the time step
-------------------------------

ngspice cuts trtol to 1 once an XSPICE device is in the circuit, which tripled the time points of a
gate chain (4378 against 1069 in 1 us). The first-cut lock bench set ``xtrtol=7`` to undo that and
``chgtol=1e-12`` to save time points. Both were wrong. chgtol of 1e-12 switches off truncation-error
control on every device charge, so steps of 20 ns crossed ring edges and combiner stack nodes sat at
1.71 V on a 1.08 V supply, and every figure from those runs is void (design review, fault 20). Neither
option is set anywhere now, and every deck that switches the divider states ``.option trtol=1``.

Gate chopper and booster headroom
---------------------------------

The first-cut buffer's boosters gain only 4.6 to 6.6, not about ten, because the pair's output cannot
rise above its source less a saturation voltage, which caps the load drop at the cascode gate level.
At ss_cold with VC1 at 0.71 V the mirror and its output cascode lose 10 to 23 mV of saturation, and
at ff_hot the diode-side cascode loses 0.12 V, because the mirror's source-gate drop there is smaller
than the mirror's and the cascode's saturation voltages together. At ff_hot with VC1 at 0.40 V the
output-side NMOS cascode leaves saturation, since the bridge-side level rises to 0.34 V. These come
from ``benches/cb_dc.sp`` on the ideal 0.5 uA bias. The rework on the bias cell's current is in the
note 'Buffer headroom on the bias cell's current'.

Ring reach at ss_cold
---------------------

The first ring topped out at 1.40 MHz at ss_cold and 1.08 V, short of the 1.63 MHz that lock needs
there. The steered share came from the bias input, which does not grow with 1/R, so at ss_cold it
added only 1.4 times the base current instead of 2.9 times. The pair's tail is now fed by a second
device on the base current's rsil resistor, so that it scales with the base current
(``benches/ring_range.sp``: 1.63 MHz at VC2 = 0.601 V at ss_cold 1.08 V).

Tap buffers
-----------

Starved first stages in the tap buffers burned about 1.2 uA, because a starved stage has a gain of
about two on the slow ring edge and left the output inverters near mid-rail. The first stage is a
long-channel inverter instead.

Mirrors of the bias input over corners
--------------------------------------

Narrow short mirrors of the bias input spread 7:1 over corners (a 0.3/0.3 um copy gave 10, 30 and
70 nA), so the mid-window reference is fed from the tail bias.

Open items of the ring
----------------------

``benches/ring_range.sp`` shows 2.88 uA at tt against the 2.5 uA budget and 4.6 uA at ss_cold and
1.32 V. vmid moves from 0.415 V (ff_hot, 1.08 V) to 0.682 V (ss_cold, 1.32 V), so ff_hot locks only
5 mV inside the bottom of the VC2 window. Both remain for the corner work.

NaN iterates at divider edges
-----------------------------

The first-cut whole-circuit runs stopped with 'timestep too small' (61.3 us at tt, 8.0 us at
ss_cold, 29.7 us at ff_hot), and the nodes named in the messages (``en``, ``xdut.ibcb``,
``xdut.xbias.ng``) were misleading. The design review (Review of the first cut, faults 21 and 30)
traced the stop to a NaN iterate. ngspice evaluates OSDI devices at the previous Newton iterate and
ignores its predictor, and PSP 103 has no voltage limiting, so once Newton diverges at a switching
edge (iterates of 10^5 to 10^12 V inside the divider's flops) the next evaluation returns NaN and
every retry at a smaller step starts from it. The node that ngspice names is only the first node in
its list. Transmission-gate, clocked-inverter and NAND flops all stopped at trtol 3 and 7, and shunt
capacitance did not help, while trtol 1 ran 80 us at ss_cold, 100 us at tt and 60 us at ff_hot
clean in the review's runs. Every deck that switches the divider therefore keeps trtol 1, the open-loop
detector deck too, and whole-circuit runs stay at reltol 1e-4, because at 1e-3 a tt run's divider
stopped dividing and the loop ran away.

Detector supply sensitivity
---------------------------

The first-cut detector moved 9068 ppm (2.92 C) between supply ends at tt with VC1 fixed at 0.55 V.
With VC1 held at the level the ring needs for 4 f0 at each supply end, the bias cell feeding the
buffer and the reworked buffer, the open-loop search moves the lock 2589 ppm (0.85 C) at tt and the
detector bench 0.87 to 1.60 C (helper runs of the supply and detector benches at tt during this
change, on the buffer before its last edits). The output-level term (VC1 - dio through the
buffer's output conductance) still dominates, and it goes with the supply design.

Singular matrix in mismatch samples
-----------------------------------

The open-loop decks' operating point printed 'singular matrix' at a bridge node (``xbr.xp`` or
``xbr.sp``), also at the nominal sample, before ngspice recovered it by gmin stepping. Plain Newton
starts from zero, where the sinks are off and the bridge's middle nodes reach DC only through
270 kohm of rsil into a node with no conductance. The measurement code still treats the warning as a
failed run. A ``.nodeset`` of the bridge outputs at 0.2 V, near the sinks' operating level, removes
it. One mismatch sample at tt (sample 1) then stopped with 'timestep too small' at a tap 0 edge, at
5.6 us with 100 ps tap edges and at 8.1 us with 1 ns edges, at trtol 1, and samples 2, 5 and 7
and the tt supply search stopped the same way in the CI run at commit 1b41415. It is the divider's
NaN iterate under ideal taps. The open-loop decks now clock the divider through copies of the ring's
own tap buffers, driven at their stage nodes by sources that slew over one stage delay, and the tt
supply search and sample 7 then ran clean (CI run at commit efd12b7). Once VC1 followed rep, the bridge's AC fixture met the same warning at xbr.xn
at ss_cold and -45 C in the CI run at commit efd12b7, which stopped that corner's supply bench, so the
AC and noise fixtures carry the same ``.nodeset``; the AC centre at ss_cold stays 392.93 kHz with it
(hand run).

Start bench run time
--------------------

The first start bench ran the ring for about 1 ms on the 1 ms ramp. With the rail trip on ready
the ring runs from the trip (0.83 V at tt) to the end of the run, about 350 us, and that case alone
still ran past 23 CPU-minutes at tt in a hand run. The five short cases cost about 19 CPU-minutes
at tt and 23 at ss_cold. The 1 ms case is what keeps the start row open.

Buffer headroom on the bias cell's current
------------------------------------------

With the bias cell feeding it (0.91 uA at ff_hot), the first-cut buffer's output NMOS cascode had
27 mV across it at ff_hot 1.32 V and VC1 = 0.47 V, 182 mV short of saturation. The bridge-side level
had risen from 0.34 to 0.45 V: the booster reference and the sink degeneration both follow the
bias current, and the resistively loaded booster pair, whose load fixes its input device's current
while its tail grows 2.2 times from ss_cold to ff_hot, added 45 to 85 mV of offset. The PMOS cascode
bias, a resistor drop, grew 2.5 times over the same span and starved both PMOS cascodes, and at
ff_hot 1.08 V dio fell to 0.437 V and crushed the diode-side cascode (-51 nA into VC1). The sink and
mirror degeneration were cut to a quarter, the booster reference made 20 um long, a copy of the
bias current placed beside each booster's load resistor (which also raised the booster gain from
about 6 to 11) and the PMOS cascodes biased from a narrow diode. The open-loop DC current into VC1 at
ff_hot 1.32 V fell from +78 to +16 nA, a lock error of -8.7 % before and -1.8 % after, and boost_pm
stays near 88 degrees (boost and cb_dc benches and an open-loop deck at tt, ss_cold and ff_hot, run
while the change was in progress; boost_pm 87.7 to 88.5 degrees again in the CI run at commit dd91e0c). The cost is a static output conductance of 18 nS at tt, against 12 nS,
and a noise estimate near 3.1 mK, against 2.1 mK.

Closed loop at ff_hot
---------------------

With CH1's clocks swapped and trtol 1, the whole circuit with the first-cut buffer settled at ff_hot
at 0.9235 of 4 f0 (f0 153.17 kHz) with VC1 at 0.477 V, and its legs at 50.2, 90.2 and 130.1
degrees after CH1 (signoff sim of the lock bench at ff_hot on the circuit of commit 05428a6 with
the lock bench of commit 40d8f63, 26.8 CPU-seconds a simulated microsecond). This repeats the
-7.6 % of the design review and shows the loop's sign and the divider's phases right at ff_hot.
With the reworked buffer the same run settled at 0.9815 of 4 f0 (f0 153.51 kHz), code ratio 0.9811,
VC1 at 0.465 V and legs at 50.3, 90.3 and 130.3 degrees (signoff sim at ff_hot, circuit of commit
d228beb, 26.9 CPU-seconds a simulated microsecond), close to the -1.8 % of the open-loop deck. The
error left comes from VC1 sitting about 0.37 V below dio at 1.32 V, which only a lock level that
tracks dio removes.

Rail trip and ready
-------------------

A trip made by comparing the rail with a threshold drop and a PTAT drop passed at 0.15 to 0.35 V of
rail, because a starved core shrinks both sides of the comparison together, so a guard holds the
trip low until the PTAT drop has built up. A trip stack biased by its own resistor could not trip at
ff_hot, because its current was limited by the resistor, so the comparator is biased from the core.
Below 0.5 V at ss_cold the start-up circuit pulled the core's PMOS gate to ground, the timer beat
its 0.3 um reset and ready pulsed at 0.43 V of rail, so the reset device is 2 um wide and the ready
inverter switches near 0.7 vdd. The trip now lies at 0.83 V at tt, 0.91 V at ss_cold, 0.93 V at
ff_hot, 0.95 V for ss at 125 C and 0.74 V for ff at -40 C (bias_dc bench and hand runs made while the
change was in progress; tt and ss_cold repeated by signoff sim at commit 1b41415).

Preset switch and preset level
------------------------------

An NMOS preset switch alone could not pull VC1 down from the rail after power-up, and a
transmission gate with a 0.6 um PMOS in the vdd well measured 98 kohm at ss_cold 1.08 V at
vmid = 0.60 V. The PMOS is now 2 um wide in its own well at vmid, which removes its body effect and
keeps its junction near zero bias: 10.7 kohm at ss_cold 1.08 V and about 4 pA of leakage each way
at ff_hot. The mid-window follower (about 100 kohm out) into 80 pF settled with a time constant of
about 10 us, so a boost of nine times its current acts while the ring is held. With it, ready was
first delayed 25 to 30 us to let VC1 settle from the rail, which pushed lock past the CI windows, so
the ready delay is 6.5 us at tt and 6.9 us at ss_cold (bias_dc bench) and the loop corrects what the
preset has not settled.

Open-loop searches
------------------

Each ring search run started with ``uic`` and waited for ready, several microseconds longer once
ready waited for the rail trip, so the ring runs start from the operating point with one edge set by
``.ic`` and last 6 us. The secant search for the ring level did not converge on the flat end of the
ring's curve, where about 50 ppm of run-to-run jitter hides a 0.3 mV step, so it also stops within
100 ppm of frequency. Its coarse levels run from 0.42 to 0.82 V, since the lock level follows the
replica of dio. With the buffer in the ring's deck for its replica level, the operating point at tt
and 1.32 V with VC2 at 0.62 V met a NaN iterate that neither gmin nor source stepping recovered (the
buffer's inputs float at DC behind their booster loops), so each search takes rep from one operating
point of the bias cell and the buffer, with its inputs set near 0.2 V, and holds it in the ring runs. The first start deck stopped with 'timestep
too small' at ss_cold at the ready release, and runs clean with trtol 1.

Lock level on a replica of dio
------------------------------

The buffer now carries a replica of its mirror diode (``rep``), and the ring's mid-window follower
copies it to vmid, so VC1 locks within the V-to-I pair's steering offset of dio. A one-finger
replica fed from the bias core sat 125 to 220 mV below dio and drifted 34 mV between supply ends at
tt: the core's current rises 25 % from 1.08 to 1.32 V while the degenerated sinks rise 10 %. A copy
of a sink finger on the buffer's own bias diode, but with its drain at the replica's 0.5 to 0.8 V,
still drew 23 % more than a sink finger and rose 16 %, because the sinks' drains sit near 0.18 V.
The replica is therefore two sink fingers under one-finger copies of the boosted cascodes (one on
each booster output, so both keep equal loads) feeding two mirror fingers, with the resistor lengths
set for the same resistance a finger including the contact ends. Operating points of the bias cell
and the buffer at the three corners on 2026-12-20, choppers static, on the circuit of commit efd12b7,
put it 4 to 6 mV above dio and moving less than 0.9 mV between supply
ends. While EN is low the bias cell's keep-alive sink holds it within 11 mV of its running level,
which adds about 0.5 uA of standby (3.23 uA at tt, bias_dc bench by signoff sim at tt).

The first follower took equal currents in both level-shift branches but kept the old 1 um PMOS
diode against the 8 um output device, so vmid sat 38 mV below rep at ff_hot. The PMOS diode is now
1.5 times smaller than the output device, as the NMOS pair is, and vmid stays within 8 mV of rep.
With the ring at a fixed offset from vmid its frequency still moves -10 % at tt, +2.4 % at ss_cold
and -12 % at ff_hot from 1.08 to 1.32 V, so the lock offset, and with it VC1 - dio, moves about
20 mV between supply ends (ring, bias cell and buffer in one hand deck at each corner, circuit of
commit efd12b7). That term
belongs to the supply design.

Start-up with the replica level
-------------------------------

The notes below come from hand runs of the start bench and variants of it by a helper during this
change, with six to eight other runs on the machine. ngspice prints nothing on its first
``rusage cputime`` call, so each time in the earlier start logs belonged to the case before it, and
the deck now calls it once before the first case.

The zero-current start at ff_hot failed in the CI run at commit dd91e0c with the ring 15 % slow at
the end of the run. VC1 follows a 0.1 us supply step through its 80 pF to vdd and had to come down
0.85 V to the old vmid (0.475 V), and 21 mV was left at ready. With vmid on the replica (0.827 V at
1.32 V) VC1 is within 1 mV of vmid at ready and the ring ends 2.6 % slow.

On the 1 ms ramp the preset releases a few microseconds after the rail trip, and VC2, held on its
capacitors to vdd with the loop open, then rises 1 V a volt of rail while vmid rises about 0.9 V a
volt. At 95 % of the rail VC2 sits 35 mV above vmid at tt and 32 mV at ff_hot, and the ring runs
18.9 and 12.5 % slow. About 20 mV of it is the bias core's current rising 15 % from 0.86 to 1.2 V at
tt, because the drain of xmn2 sits on pg. At ss_cold the preset switch is nearly off at the 0.91 V
trip, VC2 is 38 mV above vmid at ready and 77 mV above it at 95 % of the rail, and the ring runs
37.5 % slow. Neither a longer bias core (its supply rise cut from 10.7 to 3.9 % in DC sweeps at
ff_hot) nor ideal bias currents (11 mV left at ff_hot) closes this alone, so the start row stays
open. These figures come from a variant of the bench that held the ring on a separate enable until
944 us to save time, which the committed bench does not do.

At 0.54 V and -40 C the ring's hold device cannot keep its first node against the last stage, so on
the 1 ms ramp the ring oscillates slowly between about 0.43 and 0.65 V of rail, which costs about
26 000 of that run's 65 000 time points at ss_cold. Ready still releases exactly one edge once the
rail is up. At the EN edge the keep-alive sink turns off at once while the buffer's boosters take
about 1 us to start, so rep jumps by about 150 mV for that microsecond, and the level held with the
ring's vmid boost on sits 3 to 4.5 mV above the running level.

V-to-I gain over corners
------------------------

The loop's crossover follows the detector gain, which falls with f0 from ss_cold to ff_hot, so the
ring's relative gain must rise about two times over the same span. The plan's idea, a pair whose
steering is set by a low-temperature-coefficient degeneration against a tail referenced to rsil,
does not reach it. A pair degenerated well above 1/gm holds the gain near 2 a volt, while ff_hot
needs about 10, close to the 1/(2 n U_T) of an undegenerated pair at 125 C. The ring's lock current
also does not follow rsil: the ring gives 1.7 times more frequency a unit of current at ss_cold than
at ff_hot, so the lock current goes 1.30 : 1 : 0.87 (ss_cold, tt, ff_hot) against 0.68 : 1 : 1.49 for
rsil. A tail in proportion to the ring's bias current came out 12 % flatter than needed, and an
uncascoded short copy at the pair's common source rose 25 to 50 % with the supply through DIBL.

The V-to-I now in the circuit is a helper's cut: an undegenerated NMOS pair
whose tail is a cascoded short-channel copy of the ring's bias diode, with the pair balanced at vmid
so that the base current alone sets the ring near 4 f0, and a's current returned to the bias line
through a 1:1 PMOS copy. In hand runs with the bias cell and the buffer it put the crossover at 13.7
to 19.1 kHz at every corner and supply end (ring gains from +-5 mV steps about the lock level,
detector gains from before the replica level), against 12 kHz at tt, 16 to 23 kHz at ss_cold and 7 to
8 kHz at ff_hot for the ring it replaced. Its ss_cold margin is 5 %, the pair saturates to a gain of
0.3 a volt 0.1 V from the lock level at ss_cold, and the lock offset moves 24 mV between supply ends at
tt against 19 mV. Four tries on the way failed:

- An uncascoded tail copy rose 25 to 50 % with the supply; a 4/0.3 um cascode left the copy's drain at
  25 to 35 mV at ss_cold, still 20 % with the supply. The cascode is 8/1 um, which holds the drain at
  0.10 to 0.13 V.
- One 4.84 um base finger carried 2.6 to 2.9 times the 2.2 um follower-bias finger on the same
  resistor instead of 2.2 times, because the threshold moves with finger width. The base is two 2.2
  um fingers.
- A 1 um or 0.5 um base device cut the base's rise with the supply only from 7.6 to 9 or 12 % and moved
  its ss_cold share by 10 to 20 %, so the base stays at 2 um.
- Splitting each pair device to halve the output made the ring's gain change sign at ss_cold above
  +0.13 V, because the halves that drained to vdd took a share that grew by DIBL; with a matched dump
  diode the wider starvers moved the ss_cold lock current 5 %, so the cut was dropped.

A quadratic fit of ln f over +-20 mV read the ring's gain 4 to 5 % low at ss_cold, where 2 n U_T is
only 52 mV, so the figures above use +-5 mV steps.

In the circuit the detector bench, which now prints the crossover from its own detector gain, a ring
gain over +-5 mV about the lock level and the integrator's capacitance at the corner, gives 14.3 and
14.5 kHz at tt, 15.3 and 21.2 kHz at ss_cold and 13.2 and 13.8 kHz at ff_hot at 1.08 and 1.32 V
(``signoff sim`` at each corner on the circuit of commit f051c08, 2026-12-21). The cut had been sized with 80 pF at every
corner, but cap_cmim gives the integrator 72 pF at ss_cold and 88 pF at ff_hot, which spreads the
crossover 22 % further. ss_cold at 1.32 V is 6 % above the band, because its lock level moves 5 mV
toward the pair's balance as the supply rises, where tt's moves 24 mV away from it. The lock runs
(``signoff sim`` of the lock bench) settle without ringing: ss_cold locks 33.6 us after EN at 0.9981
of 4 f0 with a code ratio of 0.9986, and ff_hot 63.0 us after EN at 0.9942, code ratio 0.9955.

The undegenerated pair steers over about +-50 mV, and mismatch moves the lock level further than
that. In the CI run at commit f051c08 the eight detector samples at tt put the crossover at 10.0 to
16.0 kHz at 1.08 V and 4.7 to 16.4 kHz at 1.32 V. In sample 5 the lock level at 1.32 V sits 55 mV
below the nominal one and the ring's gain falls to 1.8 a volt. The pair needs a wider linear range,
or the ring, the base and the follower a smaller offset, before the crossover holds over mismatch.

Ring search from the previous level
-----------------------------------

With the new pair the detector bench stopped at ss_cold and 1.32 V on the operating point of its
third coarse ring level ('trouble with node xbias.ng'). The same deck with that level alone
converged. ngspice starts each analysis of a control block from the end of the previous one, here
a running ring at another level, and Newton met the NaN iterate of the design review's fault 21.
Each level of a ring search is now a run of its own.

Combiner cost
-------------

The second-cut combiner (nine NAND2 pulses, three NAND3, a NOR3 and an inverter, 62 MOS) put four
gate levels behind every tap edge. Two replacements were tried in a lock deck of the whole circuit
at tt run for 16 us from power-up (EN at 2.05 us), on the circuit of commit 0ec9d9a with only the
combiner swapped: three AOI222 gates into a NAND3 (42 MOS, two levels) took 370 CPU-seconds and
13058 time points, and one complex gate (the nine pulse pairs as parallel NMOS branches, the pull-up
as nine parallel PMOS pairs in series, 36 MOS, one level) took 297 CPU-seconds and 12277 points,
against 449 and 15206 for the second cut. The ring ran at the same 0.96242 MHz in all three, and
clk9 counted 8.989 edges a ring period over the last 40 % of the run. The one-level gate is in the
circuit. At ss_cold the same deck gave 9.016 clk9 edges a ring period over its last 40 % (14 us
run), so the nine-deep pull-up keeps up at 14 MHz.

Both new combiners stopped with 'timestep too small' in a different deck, the whole circuit started
near lock from ``.ic`` at 0.697 V on VC1 and VC2 (1.93 us into the run with the one-level gate, 4.80
us with the AOI222 gates), while the second-cut combiner ran that deck for 8 us. The stops are the
NaN iterate of the design review's fault 21; the device behind them was not found. The lock deck,
which is the CI run, powers up from zero with ``uic`` and ran clean with each of them.

Bias current over the rail
--------------------------

The second-cut bias cell's outputs rose 9.0, 11.6 and 7.2 % from 1.08 to 1.32 V at tt, ss_cold and
ff_hot (a helper's DC sweep of the supply), because the PMOS mirror and the 4:1 pair had their
drains near the rail and gained about 20 % from channel-length modulation. The core, the pair and
every output now have cascodes: the pair's NMOS cascode takes its gate from a weak diode stacked on
the core diode, and the PMOS cascodes take theirs (pc) from a weak PMOS diode on a quarter-branch
sink with its own cascode. ``benches/bias_dc.sp`` gives 0.42 to 0.71 % at tt, ss_cold, ff_hot and
the crossed corners (helper runs of ``signoff sim`` on the cell of commit 483cc72). Failures met on the way:

- Cascodes gated from pg itself held the mirror drains only 44 to 65 mV below the rail; the mirrors
  left saturation and the change over the rail rose to 26 %.
- An uncascoded sink for pc moved pc by 16 to 43 mV over the rail, 1.5 % on the outputs at ss_cold.
- The start-up pull-up with its gate on vss outgrew its pull-down at ss_cold 1.32 V, so the start
  devices leaked a current into pg that grew with the rail. It is gated from the stacked diode now.
- The old start device (0.3/1 um from pg to vss) leaked about 5 % of the output current at ff_hot.
  At 0.15/20 um with its source at the resistor node it leaks 0.15 % and still starts the core in
  0.5 us at ss_cold.
- Cascoding cut the core current by 26 %, and the flat core raised the rail trip from 0.83 to 0.93 V
  at tt. The core resistor went from 84 to 62 um and the trip resistor from 735 to 610 um.

The ready timer's capacitor is a quarter of its old area, so ready follows the rail trip by 1.7 to
2.0 us. Note that the absolute currents at ss_cold and ff_hot moved, because the rail no longer
moves them: ibcb is 0.439 uA at ss_cold (0.415 before) and 0.843 uA at ff_hot (0.913 before).

Active integrator
-----------------

The integrator's amplifier is an NMOS pair with VC1 on the diode side, a PMOS mirror, a lead network
(0.67 Mohm of rhigh with 1.94 pF on the first stage's output) and a class-AB output whose NMOS gate
is coupled to the first stage through 1.94 pF and rests at the bias diode through 2 Mohm. The 80 pF
sits from VC1 to the output, 10 pF from VC1 to vss, and the notch samples the output. Its loop,
broken in AC with the buffer's output as the source, has 73.6 to 74.0 degrees of margin at the three
corners, and it holds VC1 0.5 to 1.8 mV from rep (``benches/integrator.sp``, helper runs on the cell
now in the circuit). Failures met on the way:

- Breaking the loop with a series source left Newton without a DC solution, and the run fell back
  to a transient operating point with the output at a rail. The bench now breaks the loop with
  1 Gohm and 1 F, gives the floating notch nodes 1 Gohm, and prints the output gate's offset from its
  resistor's end to show a true DC solution.
- The output NMOS copies the bias diode at a much higher drain voltage and drew twice its ratio. It
  is 1.2 um wide.
- The notch switches' PMOS wells at vdd leaked 305 pA into VC2 at ff_hot. With the wells at vmid it
  is 68 pA.
- A wider output PMOS did not reduce VC1's excursion under a square current. The limit is the first
  stage's swing through the lead network.

With VC2's hold (38 fF) and the sharing capacitors (0.6 pF) referred to vmid, the whole circuit at
tt settled at 0.969 of 4 f0 and ff_hot locked at 0.967 with the legs at 52.1, 90.5 and 127.1 degrees
(lock bench at ff_hot and a 60 us lock deck at tt, on the cell as the helper handed it back). The
sampling steps moved vmid, which only a follower drives, and the switches' charge moved VC2 41 mV
peak to peak, so the ring's period varied 8 % within each drive period (976 against 1033 to 1046 ns
at tt). With the capacitors on vss and sized 2 pF and 0.5 pF the ripple is 3.4 mV peak to peak and
the notch's delay 0.816 of a drive period (notch_step at tt), and the ring's period settles without a
pattern a drive period (a 40 us lock deck at tt, hand run). VC1 still moves up to 39 mV from rep
within a drive period with the real buffer, against the 10 mV planned (detector bench at tt).

Start of the bridge
-------------------

Whether the loop is released from the preset or started near lock from ``.ic``, the bridge starts
from its operating point, and the current it takes while its capacitors reach their periodic state
reaches the integrator. VC2 rises about 30 mV in the first few microseconds, which puts the ring
17 % fast after the preset and 24 % fast in the supply bench's closed loop at tt, and the loop then
takes two to three time constants of 12 to 15 us to come back. In the supply bench a 30 us end was
shorter than the fitted time constant (29.6 us), so the fit was refused, and the closed loop now runs
only under ``make supply-loop`` with 60 us an end. Holding the integrator's preset for a few drive
periods after the ring starts would let the bridge settle before the loop closes.

Ring base from rsil
-------------------

A helper's first attempt put the ring's base current through 1.74 Mohm of rsil (124 mm in eight
pieces) across the supply less a PMOS diode's drop. It held the balance within 0.5 % of 4 f0 at tt,
but the ring's effective swing hardly depends on the threshold that the diode removes: at ss_cold
the balance sat 13.5 % below 4 f0 and moved 22 % from 1.08 to 1.32 V, and the ring drew 3.2 uA at tt
(``ring_range`` helper runs at tt, ss_cold, ff_hot and the crossed corners). The ring keeps its
second-cut base, with the pair's gates swapped so that it speeds up as VC2 rises, as the inverting
integrator needs. A replica near mid-supply (the trip point of a long-channel inverter with its
input on its output, 0.53 to 0.64 V from 1.08 to 1.32 V at tt in the helper's scratch runs) copied
onto a smaller rsil is the next attempt.

Buffer's PMOS stack at ff_hot
-----------------------------

At ff_hot with no bridge current and VC1 at rep the mirror has 0.314 V across it against a saturation
voltage of 0.225 V, and the diode-side cascode 0.109 V against 0.169 V. The cascode's threshold is
0.356 V against the mirror's 0.244 V, from body effect. The room left for both saturation voltages
is only 28 mV at that corner, so no cascode bias alone can hold both in saturation at the bridge's
peaks. Putting the cascodes' wells on their sources and resizing the bias diode moved the split
between the two but did not widen the room, and 60 um cascodes moved the operating point elsewhere
(hand runs of an operating-point deck at tt, ss_cold and ff_hot, on copies of the cell of commit
1b056be). This stays on the pending list as cb_headroom.

Preset held for two drive periods
---------------------------------

The integrator's preset now releases on the second notch transfer after ready, so that the bridge's
start (see Start of the bridge) passes while the amplifier still follows rep with the 80 pF
shorted. A charge pump in the integrator cell counts the drive periods: a 58 fF cap_cmim charges to
the rail while Q1 is low and shares onto 98 fF while Q1 is high and Q0 low, and the preset gate's
own input threshold ends the count. The shared level is 0.30 to 0.39 of the supply after the first
transfer and 0.56 to 0.63 after the second at tt, ss_cold and ff_hot, and the preset releases on the
second transfer, 1.6 drive periods after ready with Johnson phases at 250 kHz, and again after a
second ready (``signoff sim signoff/kitwienfll.toml release --corner tt,ss_cold,ff_hot --samples 0``).
The transfer uses two PMOS in series, because an NMOS would stop
near the supply less its threshold, about half the supply at ss_cold and 1.08 V. The pump adds ten
MOS to the whole circuit. Benches that drive the integrator's core directly see no change.

The hold did not shorten lock. With it and the new boosters the whole circuit locked 50.84, 37.87
and 56.74 us after EN at tt, ss_cold and ff_hot, against 48.06, 37.31 and 55.58 before (``signoff sim
signoff/kitwienfll.toml lock --corner CORNER --samples 0`` at commit 3ec0ffa, with five to eight other
runs on the machine). The ring at the preset sits 5.4 % slow at tt, 9 to 15 % fast at ss_cold and
11 % slow at ff_hot, and once released the loop slews past 4 f0 by about as much again (+5.5 % at tt
6 us after the release, +29 % at ss_cold and +11 % at ff_hot) before it settles with a time constant
of 12 to 15 us. The slew runs on through the loop's delay of about one drive period, the notch's and
the detector's together. At ss_cold VC2 also rises 52 mV in the first drive period after the release,
against the ring's error, which the bridge's start cannot explain at that point. A preset within a
few percent of 4 f0 (the ring's base) is what lock time rests on.

The open-loop detector deck, whose taps run from its start, now releases 1.5 drive periods after its
own release at 0.5 us. Its current into VC1 at tt, 1 % fast, was 80.6, 19.2, 13.56, 13.04, 12.98,
12.965, 12.958, 12.957 and 12.9565 nA over the drive periods from 3 us on (the detector deck of
scripts/openloop.py with SETTLE_PERIODS at 8, run once at tt and 1.08 V on the cells of this change), so the period that the bench averages (the fifth after 0.5 us) is within
0.1 nA of the end, about 75 ppm of lock. The remaining tail is the bridge's coupling capacitors
settling through the buffer's input, not the preset, and it is why the detector's settling was not
shortened.

Booster loop gain at the drive frequency
----------------------------------------

The buffer-loaded centre moved +739, +1640 and +319 ppm from 1.08 to 1.32 V at tt, ss_cold and ff_hot
(``benches/loaded_centre.sp``, which interpolates the phase zero because ``meas`` keeps seven digits).
A helper's cut of the boosters moves it +332, +628 and +214 ppm (``signoff sim
signoff/kitwienfll.toml loaded_centre --corner tt,ss_cold,ff_hot --samples 0`` at commit 7d3116b),
with the booster pole at ss_cold raised from 286 to 783 kHz and the loop gain at f_drv from about
6.5 to 10.9 there (boost bench with its pole printed, helper runs). The changes:

- The 1600 um rhigh load is gone: by the kit model it put about 75 fF on the booster output and
  held the pole near 290 kHz at ss_cold. The load is a copy of the bias current at about half the
  tail.
- The tail bias finger has a wide device stacked on it, so that its drain no longer follows the rail.
  The tails' current rose 10 % from 1.08 to 1.32 V and now rises 2 %.
- Each pair sits in a well of its own on its common source. With the wells on vdd the pair's drop rose
  33 mV over the rail at ss_cold.
- The boosted cascodes are 0.5 um long, for less gate capacitance on the booster outputs.
- The pair's reference-side device is half width, so that its offset keeps the bridge-side level
  that the old unbalanced pair gave.

The phase margin falls from 88 to 76.4 to 77.6 degrees and the noise estimate rises 5 to 7 % (3.07
to 3.53 mK), both in the CI run of commit cec3363; the buffer draws 0.6 uA more at tt (14.81 uA,
cb_dc in a helper run). The boosters' own saturation margin halves,
to 21.6 mV at ff_hot. What is left at ss_cold is mostly not the booster: the input impedance still
falls about 9 % over the rail, of which about 4 % is the booster, 2.5 % the cascodes' own
transconductance as their drains on dio rise 0.24 V, 1.8 % CH1's on-resistance (its gate on the
rail) and about 1 % the cascodes' output conductance. A CH1 gate drive and a cascode drain level that
do not follow the rail come next, or about four times more loop gain.

Tried and dropped: a 2 um pair (gain fell from 11.4 to 8.9, 865 ppm at tt), twice the pair current
with the resistor load kept (1497 ppm at ss_cold, the tail still rising 10 %), a 4/4 um tail finger
(689 ppm but 2.1 uA a tail), a pair of equal widths (the bridge side fell 26 to 47 mV and the sinks
kept 2 mV of margin at ff_hot), 2 um current-source loads (gain 5.7 at ss_cold), half-width gate
chopper switches (587 ppm at ss_cold, margin 72 degrees, switching not checked).

Integrator margin outside signoff run
-------------------------------------

The integrator amplifier's margin was held by a [[goal]] on the integrator bench's pm_deg, but
``signoff run`` runs only the benches that a specification row uses, so the goal found no figure and
failed the CI run of commit ebd2df4. ``make integrator-margin`` now runs that bench at the three
corners inside ``make check`` and fails below 55 degrees, and the goal stays open on the pending list
with a reason that starts with 'tool:'.

Start benches within the budget
-------------------------------

Nearly all of the start bench's time is the ring running: 1 to 4 CPU-seconds a simulated
microsecond before ready and 9 to 17 after it at tt, about twice that at ss_cold where the ring runs
at 1.70 MHz. The enable steps now start from the operating point with the supply up and EN low, and
every case ends a few microseconds after the last thing judged, so the short cases (enable step,
zero-current start, 10 us ramp, 1.03 V rail) take 683 CPU-seconds at tt (``signoff sim
signoff/kitwienfll.toml start --corner tt --samples 0`` at commit 3ec0ffa). The deck used to set its
own ``.param vdd=1.2`` after signoff's, so its earlier runs at ss_cold and ff_hot ran at 1.2 V.

The 1 ms ramp runs its ring from the rail trip, about 700 us into the ramp at tt, to the end, about
300 us at 15 CPU-seconds a microsecond, or about 82 CPU-minutes (a run stopped at 725 us, helper
estimate). It has a bench of its own under ``make start-ramp``. A ready that also waits for the rail
to stop rising would let it run its ring about 20 us. Until then the start row has no figure in CI,
and the start bench prints its short cases' worst as short_settle_us.

On the cells of commit ebd2df4 the zero-current start and the 10 us ramp failed at tt and ss_cold:
the preset released about 2 us after the rail trip, while vmid was still 20 mV high after the supply
step or the rail was still rising, and VC2 kept that level, so the ring ended 13 to 38 % off. A
larger ready delay (xct at 22 um) fixed both at the three corners in a helper's variant. The
integrator's preset now holds until the second notch transfer after ready instead, and in the start
bench, whose notch is parked, it holds throughout, so VC2 follows vmid.

Ring base from a fraction of the supply
---------------------------------------

A helper's second cut of the ring's base forces a fixed fraction of the supply (a rhigh divider, about
0.12 V at tt) onto 22.9 mm of rsil through a PMOS-input error amplifier, and feeds the bias line and
the follower bias from three followers on the amplifier's output. Every bias-line device sits on
0.5 um fingers, because the threshold moves with finger width: with whole 2 um starvers and 0.3 um
vbn devices the NMOS starvers ran at 3.7 to 7.5 times the line current over corners and the PMOS ones
at 3.2 to 3.8 times, against 4. With matched starvers the ring's nodes swing rail to rail, so its
period at a fixed current follows the supply, as the base does. In ``ring_range`` the balance came
within 10 % of 4 f0 at both supply ends at tt, ss_cold, ff_hot, ss_hot and ff_cold (+3.0/-0.6 % at
tt, -4.1/+5.7 % at ss_cold, -6.6/-9.3 % at ff_hot, +3.6/-0.2 % at ss_hot, +4.2/+0.3 % at ff_cold),
with 0.8 % of base current a millivolt of offset against 1.8 %. The steering at ss_cold is only
-19.0/+18.7 % against 25 %, and the ring draws 3.14 uA at tt against 2.5 uA (helper runs of
``signoff sim benches/crossed.toml ring_range`` at each of those corners).

It was not taken. In the start bench at ss_cold the ring never started within 9.5 us of enable,
although ready rose at 2.47 us, and in the whole circuit at ss_cold the counter saw 41 clk9 edges in
the first 16 us window against 228 at lock (``signoff sim signoff/kitwienfll.toml start`` and
``lock`` at ss_cold on a copy of commit 3ec0ffa with that ring, the lock run stopped at 35 us). The
error amplifier's tail is a narrow copy of the bias input, which carries an eighth of its current
while EN is low, and its output carries 0.49 pF, so the base comes up slowly, and the cause of the
ring standing still has not been found. Two earlier attempts failed for other reasons: a trip-point
replica of a starved stage sat at 0.52 to 0.57 V at every corner, while the rsil-scaled current that
the old ring needed spread 1.41 times between ss and ff devices (the mismatched starver ratios
above), and a base of the supply less an NMOS diode's drop copied through matched-density followers
drifted with the ratio of rhigh to rsil (about 5400 ppm/K), so the ring ran 13 to 19 % fast at ff_hot
and 6 to 20 % slow at ss_cold.

Preset short at ss_cold
-----------------------

With the preset on, the 80 pF is shorted by a 0.3 um NMOS and a 0.6 um PMOS, whose gates see only
about 0.53 V of drive at ss_cold 1.08 V with VC1 near 0.55 V. Meanwhile the notch's sampling switches
run during the preset and tie the amplifier's output (vo) to vmid through the transfer switches, and
at ss_cold vmid sits 30 to 60 mV above rep until about 7 us after EN. So vo settled 50 to 60 mV above
VC1 during the preset, the 80 pF carried that difference into the release, and VC2 rose 40 to 60 mV
above vmid in the first drive period after it, which put the ring 24 to 29 % fast (a 14 us copy of the
lock deck at ss_cold that saves vo, vmid and rep, on the cells of commit 3ec0ffa). With 4 um
two-finger preset switches vo follows VC1 within a few millivolts through the preset, and after the
release VC2 sits 8 to 13 mV above vmid and the ring 11 to 14 % fast, against the 8 % of its balance
(the same deck with that change). What is left there is VC2 standing 15 to 20 mV above the mean of vo
once the notch runs, which the transfer switches' charge at ss_cold would explain, and at tt the loop's
own slew past 4 f0 (+5 % at 20 us). The wider switches are not in the circuit yet: a lock run with
them at ss_cold counted 223 and 237 clk9 edges in the first two 16 us windows against 245 and 256
without them (228 at 4 f0), and at tt 271 and 289 against 271 and 290 (``signoff sim
signoff/kitwienfll.toml lock`` at each corner on a copy of commit 3ec0ffa with that change; the runs
had not finished when this was written, so no lock time or ratio is known).

Ring reach at every crossing
----------------------------

At -40 C with tt devices at 1.32 V and with ff devices and the ff corner's wcs passives at either
supply, the fully steered ring stayed below four times the bridge's own centre: 0.983, 0.881 and
0.730 of 4 f0 at tt_cold_high, ff_cold_low and ff_cold_high, and at ff_hot the ring stopped when
steered down (``make crossings`` at commit f30841c, which runs ``benches/ring_reach.sp`` at the
twelve crossings of benches/crossings.toml). The bridge is fastest at -40 C, while the base current
(a short-channel diode against a long device across about 55 mV of rsil) fell with fast devices and
at cold, at a fixed current the starved ring slowed as the rail rose, and the pair, whose tail was
a copy of the bias input, steered only 34 to 49 % above the balance there.

Three attempts:

- A base from rsil across a replica of the ring's own switching swing. In a helper's runs, whose
  decks and logs were not kept, trip-point and Vgsn + Vsgp replicas spread much more over the
  crossings than the base the ring needs, which follows the supply once the starvers sit on matched
  0.5 um fingers; a ring starved on its pull-up side only, with a switch stack as the replica,
  tracked closely but needed several tenths of a volt on a long rsil, more than ss_cold at 1.08 V
  leaves, and its amplifier was unstable. Not taken.
- A ninth of the supply forced onto rsil by an error amplifier, with the starvers and bias diodes on
  0.5 um fingers (a helper's cut, whose runs were not kept). Its balance came near 4 f0, but the
  pair's tail was still a copy of the bias input, which does not follow the base over the
  crossings, so at ff_hot the ring stopped when steered down and at -40 C it steered too little.
  Not taken as it was.
- In the circuit: the same base, with the pair's tail a fixed share of it. A second follower beside
  the bias line's on the same rsil takes a third of its current, and a 2:1 PMOS mirror and a 1:2
  NMOS copy make the tail half the line's base, so the pair steers the ring about half its base
  either way at every corner and cannot stop it.

On the circuit of commit 0e60772 the fully steered ring passes 4 f0 at all twelve crossings with
margin both ways: steered down it runs at 0.41 to 0.77 of 4 f0, steered up at 1.39 to 1.60. Its
balance lies at 0.899 to 1.157 of 4 f0, outside 0.90 to 1.10 at tt_cold_low (1.110), ss_cold_high
(1.157), ss_hot_low (1.107) and ff_hot_high (0.899): against the bridge the ring runs fast with ss
devices (1.06 to 1.16) and slow with ff devices at 125 C (0.90 and 0.92). ``make crossings`` prints the
table and fails on those four. At tt the ring draws 3.04 uA at its balance, 1.072 MHz, with 6.27 a
volt of gain about it, and moves -3.9 % over the rail at a fixed steering, against 16.7 % before
(``signoff sim signoff/kitwienfll.toml ring_range --corner tt --samples 0``); at ss_cold the start
bench's short cases settle within 4.31 us (``start --corner ss_cold``), so this base starts there.

The base loop's sign was checked open: with the amplifier's rt input taken from a source at vref
+5 mV instead of from the follower's source, its output fell from 0.195 to 0.082 V and the follower's
source from 39 to 4 mV, and at vref -50 mV both rose (0.525 and 0.266 V), so a rise at rt drives rt
down (hand operating points at tt, 1.2 V, of the ring of commit 0e60772 with the bias cell, ring
port en low).

The rhigh divider is slow to settle: its 21 Mohm and the strips' own capacitance make a distributed
line, and in the lock deck at ff_cold_low its tap stood at 0.101 V when ready rose, 3 us after EN,
and at 0.116 V 6 us after EN, against 0.120 V (the lock.sp that ``make crossings-lock
CROSSING=ff_cold_low`` writes on commit 0e60772, run by hand with ``.save all`` and the abridge,
acount and adone lines removed). In the lock bench at tt the ring runs 17 % slow in the first 4 us
after ready (``signoff sim signoff/kitwienfll.toml lock --corner tt --samples 0``, same commit),
probably for the same reason; the divider was not saved in that run. At ff_hot the
start bench's zero-current start and 10 us ramp now fail the bench's own check: the ring enters its
10 % band less than 2 us before those cases end (10.5 and 17 us), running at 0.44 of its reference
5 us into the zero-current start (the CI run of commit 4aeea96). Not fixed yet: a divider that
settles faster, or a ready that waits for the base, would cure it (pending: start, start_kick).

The lock run at ff_cold_low (``make crossings-lock CROSSING=ff_cold_low``) stopped at 5.05 us with
'timestep too small' and no node named, as ready began to rise. The same deck run by hand stopped
at the same time; with the co-simulated counter removed, or with a 10 ns step limit in place of
20 ns, it ran past that instant, and so did the same deck with the ring before this change (runs
to 5.3 us). Without the counter it ran to 120 us. No
node or device has been found; it fits the NaN iterate of the note 'NaN iterates at divider edges',
which depends on the step history at an edge.

With the ring reaching 4 f0, the loop at -40 C still settles below the band, as at ss_cold, where the
buffer's input impedance pulls the lock below the bridge's own centre: at tt_cold_high at about
0.988 of 4 f0 with a wobble of about 0.08 % over 16 us, at ff_cold_high at 0.988 and still falling
slowly at 120 us, and at ff_cold_low, in the hand run without the counter, at 0.989 (``make
crossings-lock`` at each crossing on the circuit of commit 0e60772). The other nine crossings had
not run closed loop then.

At tt_cold_high the lock bench printed a lock time of 117.27 us, although the loop settles near 0.988
of 4 f0: the last 2.7 us of the 120 us run lay inside the band, and the lock time takes the last
entry into the band however soon the run ended after it. The bench now asks for 16 us in the band
before the run ends (note 'Lock at every crossing').

Lock below the band at -40 C: buffer pull and the notch's transfer step
-----------------------------------------------------------------------

With f0 taken from the bridge alone, the lock at ss_cold settled at 0.98726 of 4 f0 and at tt, -40 C,
1.2 V (tt_cold_nom) at 0.98853, with the counter's code at 0.98579 there (``signoff sim
signoff/kitwienfll.toml lock --corner ss_cold --samples 0`` and ``make crossings-lock
CROSSING=tt_cold_nom``, both on the circuit of commit add5584). Two causes add up.

The buffer's input impedance pulled the buffer-loaded centre 7680 ppm below the bridge's own at
ss_cold and 7144 ppm at tt_cold_nom (``signoff sim signoff/kitwienfll.toml loaded_centre``, and the
same bench under ``benches/crossings.toml``). It is about (1/gm + R_CH1)/(1 + A) of the boosted
cascode, with 1/gm near 6.8 kohm at ss_cold (4.1 uA in weak inversion, so a wider cascode gains
nothing) and the booster's gain A of 11 to 12 with its pole at 0.8 to 1.2 MHz, so the impedance at
the drive frequency is about 500 ohm with an inductive part of 100 to 360 ohm. Ideal elements in
place of the buffer put the slope at tt near 4.8 ppm an ohm of series resistance and 7.4 ppm an ohm
of inductive reactance (hand runs of the loaded-centre deck). Attempts, each a variant of cb.spice
on commit add5584 run with ``signoff sim signoff/kitwienfll.toml loaded_centre boost --corner
tt,ss_cold,ff_hot --samples 0``:

1. Tails of four fingers, pairs and loads doubled: pull -3484, -5783 and -1975 ppm, margin 65 to 66
   degrees. Two-micron pairs on top gained little gain and left 58 degrees; loads of 4 um from ib,
   more degenerated, collapsed the pairs' balance at ss_cold, because an NMOS copy of ib drifts
   against the PMOS tails over corners.
2. Loads copied from a diode fed by one tail finger, so that loads follow tails, degenerated by
   36 um of rhigh a finger: pull -2900, -4989 and -1653 ppm, gain 15 to 16 at ss_cold; 60 um a
   finger gave -2605, -4603 and -1507 ppm.
3. As 2 with tails of six fingers, three-finger pairs and three-finger loads, 60 um a finger: pull
   -2340, -3956 and -1422 ppm (-3569 ppm at tt_cold_nom), loop gain 7 to 24 at 1 kHz, unity gain 14.5 to
   30.6 MHz and 58.1 degrees or more of margin over all twelve crossings and tt_cold_nom. 90 um a finger took the
   loads out of saturation at ff_hot (gain 11 there). This is the circuit of commit c7bae0e; it draws 19.15 uA at tt
   against 14.81 before and the plan's 13 (cb_dc), and the boosters keep 20 mV of saturation margin at ff_hot and 3.5 mV at
   ss_hot_low (cb_dc at those corners). The margins over the crossings come from the boost bench
   under ``benches/crossings.toml``.

The rest of the error was not the buffer: the open-loop detector's zero sat within 0.05 % of the
loaded centre at tt and ss_cold and 0.13 % above it at ff_hot (the supply bench in the CI run of
commit 4aeea96), but the closed loop settled 0.46 % below it at ss_cold. In the closed-loop run at
ss_cold the ring's four periods within each drive period were -6909, +3126, +2337 and +1446 ppm
from their mean (the period from the tap 0 rise one ring period after CH1 rises first), and VC2 sat
2.0 mV higher during the notch's transfer quarter than in the other three. The ring's gain of about
6.3 a volt makes that about 1 % faster in one quarter; a quarter of unequal length between the 0
degree leg's edge and CH1's next edge delays the drive against CH1, and the bridge's phase slope of
0.383 degrees a percent turns the legs' measured 0.148 degree lag (weighted phasor of the three legs
against CH1's fundamental: -90.214 degrees closed loop, -90.066 open loop at the same frequency)
into about 0.39 % of lock. The quarters alone predict 0.139 degrees. The phasors and ring periods
were read from the runs' lock.raw and the open-loop deck's raw file by scratch scripts that are not
kept in the project; the runs themselves repeat with the commands named here. At tt_cold_nom the same
figures are -8353 ppm and a 0.195 degree lag. The step is the transfer switches' channel and overlap
charge left on VC2's 0.5 pF as they open: 1.84, 2.00, 1.71 and 1.84 mV at tt, ss_cold, ff_hot and
tt_cold_nom in the open-loop detector deck (scripts/openloop.py's deck with VC2 and the legs saved,
hand runs on the cells of commit add5584). A dummy transmission gate of one switch's width on VC2,
its drain and source tied and its gates on the opposite phase, leaves 0.05, 0.04, 0.00 and 0.06 mV
net, with a glitch of about 0.75 mV lasting about 5 degrees of the drive period (the same decks).

With both changes the loop locks within the band at every -40 C condition that has run and at the
three corners (``signoff sim signoff/kitwienfll.toml lock --corner CORNER --samples 0`` and ``make
crossings-lock CROSSING=NAME``, on the circuit of commit c7bae0e; ratio of the ring over the counter's
last full window to 4 f0 of the bridge alone, and lock time after EN):

- ss_cold 0.99294 (code 0.99558, 32.33 us), against 0.98726 and no lock before;
- tt 0.9965 (code 0.99527, 44.23 us), against 0.99243 and 95.88 us;
- ff_hot 0.99922 (code 0.99829, 68.53 us), against 0.99655 and 63.93 us;
- tt_cold_nom 0.99454 (35.35 us), tt_cold_high 0.99434 (32.73 us), ff_cold_low 0.9981 (51.6 us) and
  ff_cold_high 0.99641 (48.88 us), against 0.98853, about 0.988, 0.989 and 0.988 before;
- tt_cold_low 0.99436 (40.76 us), not run closed loop before.

The ff_cold_low run went through with the counter this time. At ss_cold_high the lock run stopped
at 13.34 us with 'timestep too small' and no cause recorded, as ff_cold_low did before (note 'NaN
iterates at divider edges'). The same deck run by hand without the co-simulated counter (the
adc_bridge, d_cosim and dac_bridge lines removed, lock.sp of ``make crossings-lock
CROSSING=ss_cold_high`` on commit c7bae0e) ran to 120 us: the ring settles at 0.99397 of 4 f0 over
88 to 120 us (0.99394 to 0.99407 over 8 us windows from 70 us on), and every ring period from
25.05 us on lies within 1 % of 4 f0.
With the counter kept and a 10 ns step limit in place of 20 ns (the same lock.sp, its tran line
alone changed) it also ran to 120 us: 0.99398 over 88 to 120 us, the counter's 457 counts from 67
to 99 us against 460.0 expected (0.99345), and every period within 1 % from 25.05 us on. Where Newton
diverges at 13.34 us with the 20 ns limit is in the note 'Newton's divergence behind the NaN stops'.

ss_cold keeps the least margin. Its ring, counted over 4 us windows of tap 0's rising edges in that
run's lock.raw, rose from 0.99269 at 52 to 56 us to 0.99323 at 64 to 68 us, so the CI window (50 to 66 us) reads it about 0.03 % low while it settles.
VC2 is flat there within 0.02 mV, and what is left of the closed loop's own error is a ring period
pattern of -644, +742, -770 and +672 ppm within each drive period (a two-per-period pattern, not the
notch's), which the quarter model puts at a 0.043 degree lag, about 0.11 % of lock (weighted legs
-90.113 degrees against CH1 in the closed loop); its source has not been found. The buffer's pull,
-3956 ppm, is the larger term. The boosters cost 4.35 uA more at tt, and the transistors' supply in
the lock bench at tt is now 34.45 uW against 29.10, with the routed counter's share still to come
(pending: power).

Detector deck operating point at one mismatch sample
----------------------------------------------------

In the CI run of commit f6cabba the detector bench failed at tt sample 3: the open-loop deck's
operating point failed dynamic and true gmin stepping, and source stepping printed a singular matrix
at the bridge's series node xbr.sn before it completed, which spicerun treats as a failed run. The
bridge's series and middle nodes reach dc only through rsil to the buffer input, and only the bridge
outputs had a nodeset. With all six bridge nodes set to the input level, dynamic gmin stepping
converged on that sample's det_low_fast.sp (hand run), and the detector current over the last
drive period moved by 0.03 nA against the source-stepped point. In the CI run of commit b70bf2f all
eight samples ran.

Integrator bench at the crossed corners
---------------------------------------

At ss devices, wcs passives, 125 C and 1.08 V the integrator bench's operating point failed dynamic
gmin stepping and source stepping, and ngspice's transient operating point left the amplifier's
tail at 9 mV and VC1 344 mV above rep, with y 27 mV from ib, so the loop gain of ``make crossed`` at
that corner was taken about a point that is not the circuit's (``make crossed`` at commit c7bae0e).
The fixed nodeset of VC1 at 0.7 V lay 169 mV above rep there. Over the corners rep sits 0.44 to
0.55 V below the rail, the amplifier's tail 0.63 to 0.84 V and its first stage's outputs 0.29 to
0.42 V, so the nodesets now sit 0.5, 0.73 and 0.37 V below the rail, and dynamic gmin stepping converges at every corner of ``make crossed`` and at the
three corners (y within 0.004 mV of ib). The margin there was 76.58 degrees either way. The bench
now prints no margin when y sits more than 1 mV from ib, so that ``make integrator-margin`` fails on
a transient operating point.

Newton's divergence behind the NaN stops
----------------------------------------

``make nanwatch`` builds an eval wrapper for the kit's OSDI libraries. Preloaded into a hand run of
ngspice (``LD_PRELOAD=build/nanwatch.so``), it prints from NANWATCH_AFTER seconds on the Newton
iterations of each time point and every instance evaluated at a node voltage beyond NANWATCH_LIMIT
volts or at a non-finite one.

In the lock.sp of ``make crossings-lock CROSSING=ss_cold_high`` on commit c7bae0e (a 1.36 V limit
from 13.32 us on), nothing left the rails until the time point at 13.34097 us. At its sixth
iteration the slave latch of the +40 degree leg's flop (``xdiv.xlegp``) put its storage node at
-3.9 V while its clock pair stood at 1.64 and 0.37 V, the drivers followed at the twelfth
iteration, and the iterates reached 10^8 V and then NaN. The same deck with the divider's wire loads
of commit 78e90cd stopped at 4.55 us instead. There a step of 13.6 ns past the last accepted point
(4.5508 us) crossed the release logic's edge, Newton put the stack nodes of its hold gate and of the
ring's start latch (``xint.xrel.xhold``, ``xring.xlan1`` and ``xlan2``) at -3.6 and -2.2 V at its
fourth iteration while their shared gate stood at 0.70 V, and PSP and the rhigh and rsil resistors
(r3_cmc) returned NaN from the 56th. ngspice then retried with steps cut eightfold each time, down
to about 1e-18 s, and every retry began from the NaN iterate (NaN at 432 PSP instances in the first
iteration of the first retry) and ran its 100 iterations, so the run stopped with 'timestep too
small'. The
stop follows from one diverged Newton solve at a logic edge, which ngspice cannot back out of with
OSDI devices, and where it happens depends on the step history, not on a fault of the circuit.

With a 10 ns step limit a step like that one is not taken. ``LOCK_MAXSTEP=1e-8 make crossings-lock
CROSSING=ss_cold_high`` on the circuit of commit 78e90cd ran to 120 us and locked at 0.99399 of 4 f0,
24.48 us after EN, at 26.4 CPU-seconds a simulated microsecond, against 24.9 for ss_cold_low at
20 ns in a run beside it. The lock bench keeps its 20 ns limit in CI, where no run has stopped at
the three corners since the notes above, and LOCK_MAXSTEP takes a tighter one for a run by hand.

The same stop reached CI once the divider had its wire loads: in the CI run of commit 8b7836a the
detector bench's open-loop deck at tt sample 6 stopped at 8.9 us. ``make nanwatch`` on that
det_low_fast.sp shows Newton diverging at the seventh iteration of a 6.2 ns step in which tap 8 fell
and the +40 degree leg's flop switched, at the same flop as at 13.34 us above. With a 10 ns step
limit the deck ran to its end in 111 CPU-seconds, and a deck of the supply bench at ff_hot took 114
against 111 at 20 ns (hand runs of the decks of that CI run), so the open-loop decks now use 10 ns
(commit f093b59), and the CI run of commit 1cf0eec ran all eight samples.

Lock at every crossing
----------------------

With the divider's wire loads (commit aafe22a) the lock bench, 120 us at each of the twelve
crossings (``make crossings-lock CROSSING=NAME``), locks within 1 % of four times the bridge's own
centre at all of them: 0.99317 to 0.99433 at -40 C with tt and ss devices, 0.99637 and 0.99804 with
ff devices at -40 C, 0.99657 to 0.99764 at 125 C with tt and ss devices and 1.0014 and 1.0033 with
ff devices at 125 C, from 24.48 to 69.80 us after EN (the table in the README, ss_cold_high with the
10 ns limit above), and at typical devices, -40 C and 1.2 V (tt_cold_nom) at 0.99451, 33.69 us
after EN. With ff devices at 125 C the ring locks above the bridge's own 4 f0, and everywhere else
below it. The six 125 C crossings had locked in the same way on the circuit of commit c7bae0e, without the divider's
wire loads: 0.99662 to 1.0033, 36.4 to 68.53 us after EN. A last entry into the band now counts as
lock only when the run goes on 16 us or more after it.

