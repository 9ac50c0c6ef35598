Design notes
============

Each note records a failure met while designing, its cause and the fix. Unless a note says otherwise,
its figures come from ``signoff sim`` runs and hand runs of ngspice on this machine on 2026-12-20, at
commits up to 733d2cb, at the tt corner. Figures from the CI run name commit 733d2cb.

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
from ``benches/cb_dc.sp``; they are open and go with the corner work.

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

The open-loop detector (``scripts/detector_bench.py``, nominal sample at tt) gives -3.8 nA at
1.08 V and +7.0 nA at 1.32 V against a gain of 1.19 uA a unit ratio, 9068 ppm or 2.92 C between
supply ends, twelve times the limit. The plan's supply budget (buffer input impedance, CH1
resistance and turn-off, charge injection, driver resistance) has not yet been worked through the
first-cut buffer, whose boosters gain only 4.6 to 6.6. Open, with the corner work.

Singular matrix in mismatch samples
-----------------------------------

In the CI run at 733d2cb four of the eight mismatch samples of the detector stopped on ngspice's
'singular matrix' warning at a bridge node (``xbr.xn``, ``xbr.sp`` or inside Rp). The measurement
code treats that warning as a failed run rather than trust a result that ngspice patched with gmin.
The bridge's middle nodes reach DC only through 270 kohm of rsil, which is the likely cause. Open.

Start bench run time
--------------------

The 1 ms supply ramp with enable tied high runs the ring for about 300 us once ready rises, and at
tt it had not finished after 60 minutes by hand; in the CI run every corner met the 30-minute limit.
The ramp runs need the whole-circuit speed-up before the start row can be measured.
