Design failures
===============

Each entry gives what failed, its cause and the fix. The run that showed it is named.

Loop start from preset voltages
-------------------------------

The behavioural design deck (``benches/loop_design.sp``) set only ``vctrl1`` and ``vctrl2`` with ``.ic``. Both
control voltages fell from 0.85 V to about 0.2 V within 0.5 us and loop 2 ran away with the mixer output at
32 MHz. The integrating capacitor CA of each filter started at 0 V and drew the control node down through R.
The preset now sets the node between R and CA as well (``xlf1.za``, ``xlf2.za``), as the pump's preset buffer
would have left it, and both loops lock in the same deck.

Loop filter sized without the detector's 1/2pi
-----------------------------------------------

The first filter values came from an open-loop gain written without the phase detector's 1/2pi (A/rad). The loops
ran 2pi slower than intended. In the behavioural design deck with the transistor reference divider, a phase error
of about half a reference period sent ``vctrl1`` to 1.5 V and it was still ringing with a period near 8 us after
10 us. The gain is now Icp Kvco Z(s) / (N s) with Kvco in Hz/V. The same bandwidths need 2pi less integrating
capacitance (CA2 34 pF instead of 193 pF, which puts loop 2 back inside its 100 pF budget), and loop 1 moved to
20 uA so that its filter capacitors stay well above the control node's wiring and gate capacitance.

Phase integration in XSPICE oscillators
---------------------------------------

The first settling run modelled the rings and dividers with XSPICE ``d_osc`` and digital dividers. In mixed mode the
oscillator's phase was integrated on the analog time step, and the locked output read about 80 ppm off its target
with the pumps and filters on transistors. Each behavioural divider is now an analog phase integrator (a current
into 1 nF from the fitted frequency table) whose sharp sine gives the edges, and the output frequency is read from
the difference of that phase over the last 2 us instead of from edges of an unloaded behavioural node.

Detector held in reset
----------------------

In the settling run at tt, the first-cut PFD stopped with DN held high at about 3.6 us, after an edge of the divider
met its own reset pulse. The detector was rebuilt with 42 devices a detector, each state node held by a keeper and
the reset overlap (269 to 500 ps over corners) set by the slow rise of a series pmos pair, and
``benches/pfd_slip.sp`` now slips the divider edge through the reference edge by 40 ps a cycle for 120 cycles. The
rebuilt detector passes it at tt, ss_hot and ff_cold, and so did the first cut, so the bench does not reproduce the
stuck state. The ``pfd_slip`` row and the correction check of the ``loop`` bench cover the detector in the loop.

TSPC retiming flop in the mixer
-------------------------------

The first mixer retimed its TSPC sample with a second TSPC flop. Neither stage has a regenerative pair, so a sample
taken tens of ps from a ring-1 edge can leave a middle level that a full ring-2 period does not resolve, and loop 2
rests exactly there. The sample is now retimed by two static master-slave flops with cross-coupled latches on ring
2's clock. The regeneration time constant of the first flop is fitted from its clock-to-q delay against the data
offset, 44.7 ps at tt and 61.3 ps at ss_hot (``mixer`` bench), and the ``mixer_mtbf`` row judges that flop alone.

Core too large for the transistor run
-------------------------------------

The first-cut core had 1218 MOSFETs and cost about 1.35 s of CPU a nanosecond at tt, so the 1.1 us transistor run of
the ``loop`` bench had not finished after 60 minutes. The dividers, reference divider and detectors were rebuilt
with fewer devices (divn1 126, divn2 63, refdiv 54, each PFD 42; the detector has 51 since its reset was
rebuilt) and the separate reset flop cell was dropped. The core
now runs at about 1.1 s a nanosecond.

First-cut ring
--------------

The first ring (starved footers only, a fixed bias share from the constant-gm core and a standard-Vt pull-up) met the
six ring rows at tt, ss_hot and ff_cold, but missed the project's vmid coverage at three of six points (tt at
-40 C reached only 401 MHz at its fastest band, ss_hot at -40 C 327 MHz, and ff_cold at 125 C ran 497 MHz at its
slowest band), its gain varied by about 2 across corners, and the band step reached 0.6 % at the large carries. Its
frequency followed the constant-gm core's current, which rises with temperature, so it ran slow when cold and fast
when hot. The ring now starves both sides with low-Vt devices and takes its current from three shares (a low-Vt
gate-source voltage across high_po, which falls with temperature, a weak-inversion difference that rises with it,
and the control voltage across high_po). In single-ring band sweeps
during design (one ring, its output inverter and outbuf as load) the ring met the six ring rows at all three
corners, with its largest band step 0.32 % at tt, 0.41 % at ss_hot and 0.23 % at ff_cold.

Band edges that meet
--------------------

The band sweep switched every bit whose code changed at exactly the same instant, and where two edges or an edge and
a time point met to rounding error, trap stopped with a time step too small. Bit b now switches 3 + 5b ps late.

Band search that crept
----------------------

The first band search interpolated 1/f between the nearest codes below and above the target, and with code 255 as the
only code above it moved one code a run, about a minute each at tt. The search now draws the line through the two
measured codes nearest the target and keeps the guess inside the bracket.

Time points lost in wrdata
--------------------------

A band sweep at ss_hot stopped with "t is not strictly increasing". ``wrdata`` prints six significant digits by
default, so time points less than about 1 ps apart near the band edges were written with the same time. Every bench
that writes data now sets ``numdgt=12``. That was not enough: in the next run at ss_hot and ff_cold, ngspice
accepted runs of up to 171 steps shorter than 1e-18 s at a band edge (ring 1 at 1.928003 us), which print as one
time. ``read_wrdata`` now keeps the last row of each repeated time and fails on a time that goes back.

Both rings in one transient
---------------------------

The first ``blocks`` bench swept both rings in one deck. Two free-running rings at unrelated frequencies put their
edges at unrelated times, so the transient needed the time points of both rings at every step of either, which made the
bench too slow for its CPU budget. Each ring is now swept in its own deck
(``benches/ring1_sweep.sp`` and ``benches/ring2_sweep.sp``) with its real loads, and the four sweeps run two at a time.

Ring 1 without an operating point at ss_hot
-------------------------------------------

At ss_hot every run of ring 1 with its real loads failed gmin and source stepping, and ngspice fell back to its
transient operating point, about 25 minutes a run, so the ``loop`` bench's band search ran past its time-out. The
TSPC stages of divn1 have dynamic nodes with no unique DC solution. Ring 2, whose loads have none, converged at once.
The ring 1 benches and the core bench now hold the dividers in reset through the operating point and release them
at 1 ns, as the sequencer does, and the same deck converges in dynamic gmin stepping (26 s for the whole run).

Sweep stopped with a time step too small
----------------------------------------

With divn1 held in reset through the operating point, ring 1's 3.3 us band sweep at ss_hot stopped at 2.058 us
(0.4 V) and 1.980 us (1.3 V) with a time step of 5e-23 s, at the edge of band bit 0. Before it stopped, it had
accepted runs of steps shorter than 1e-18 s at the bit 0 edges of every second code from 1.928 us on, and the
earlier runs had done the same at ss_hot and ff_cold without stopping. Listing every band edge as a point of a
piecewise-linear source instead of a pulse source did not help, and a 229 ns deck that switched the same codes from
its own operating point ran clean. Each sweep is now four parts of 64 codes, each from its own operating point, and
a part after the first starts three codes early and drops them, because the ring reads up to 0.2 % fast for its
first codes after start-up (ring 2, 0.4 V, tt, code 64).

Sweep windows at the slow corner
--------------------------------

A sweep window is 10 ns after 3 ns of settling, and at ss_hot ring 1's slowest band at 0.4 V (238.5 MHz) put only
two rising edges in it, where the frequency measurement asked for three. A window now needs two rising edges, one
whole period.

Band reversals at ff_cold
-------------------------

At ff_cold the measured frequency fell from one code to the next at one to four codes a sweep, by at most 0.07 %,
and the overlap measurement refused the bank. The periods inside one code step show why: divn1's input load
alternates from one ring cycle to the next by about 4 ps in 2 ns, and after a band switch the period settles by
about 5 ps over 8 ns, so a 10 ns window after 3 ns of settling reads each code to about 0.05 %. The overlap row is
defined on adjacent codes, and adjacent bands that overlap chain into one range whatever their order, so the
measurement now asks only that the bank rise from its first code to its last, and the ``blocks`` bench prints the
number of reversals a ring. The band step and the reversals stay open (``lsb``).

Correction check misread slipped cycles
---------------------------------------

In the transistor run at tt the per-comparison check counted two comparisons of loop 2 whose filter charge moved
the wrong way. One had a phase error of 37.7 ns while the mixer output still ran about 1.6 times too fast and the
detector was slipping cycles, so the nearest reference edge was not the one the detector compared. The other, at
0.34 ns just after it, moved 2.7 fC the wrong way. The check now keeps the comparisons within a quarter of the
reference period and fits the charge against the phase error. The slope is the pump's gain and its sign the
correction, and the charge at zero error gives the static phase offset. On the same run the fit gives 15.2 uA and
-0.11 ns for loop 1 and 4.49 uA and 0.02 ns for loop 2.

Transistor run not started in lock
----------------------------------

The transistor run starts each ring at the control voltage that gave its target on the single-ring bench and its
filters charged to match, but not its dividers in phase. In the run at tt whose dividers started from the operating
point, the first comparisons were 9.7 ns late on loop 1 and 43 ns early on loop 2, and ring 1 ran at 445.1 MHz
instead of 448 MHz from 15 to 40 ns. Loop 1 swung ring 1 up to 460 MHz and loop 2 slipped cycles for about 600 ns of
the 1.1 us run. With the dividers released from reset at 1 ns, loop 1's first comparison is 0.78 ns late, but loop 2
still starts 43 ns (tt) and 45 ns (ss_hot) early, about half its reference period, because its divider counts mixer
edges whose phase is set by the rings' start-up, and it is still pulling in at 1.1 us. The ``loop`` bench now sets
the start itself from short probes of the whole core with both pumps off: each ring's start control voltage, the
dividers' release (which moves div1 in ring-1 periods while the mixer edges stay put) and the reference delay
(which lines ref2 up with div1). Loop 1's first comparison now lies within 13.4 ps and loop 2's within 0.78 ns at
tt, ss_hot and ff_cold, and both loops correct the right way after a reference phase step at all three.

Loop 1 charging the wrong way at ff_cold
----------------------------------------

In the transistor run at ff_cold, the reference divider's first edge came at 2.6 ns and
divn1's at 33.6 ns, so the first comparison sent vctrl1 to 1.69 V by 40 ns and ring 1 to about 478 MHz. Loop 1
pulled the phase error down from 27 ns to -0.4 ns at 565 ns, but from the next comparison on, while divn1 led the
reference by 2 to 30 ns, its filter gained 110 to 240 fC a comparison and vctrl1 rose from 1.26 V to 1.85 V. The
cause was in the detector (next entry), and the undefined start in the reference divider (below).

Detector outputs that followed a short divider pulse
----------------------------------------------------

Once divn1 led the reference by 2.6 ns or more, PFD1's UP stayed high for the whole high half of ref2 and DN lasted
only 2.2 to 2.3 ns. A deck of the detector alone at ff_cold, with ref2-like and divn1-like edges (a 2.2 ns divider
pulse, the pump's switch gates as load), showed the same at leads of 2.6, 3 and 5 ns (UP 31.3 ns, DN 2.24 ns every
cycle), and after twelve cycles of a 10 ns lag as well, while a 2 ns lead and a 50 % divider pulse at a 3 ns lead
were clean. Each output was a NAND of its state node and its input, so DN ended when the divider's short pulse fell,
and the reset, a NOR of the two outputs' complements, never saw both outputs set. rst peaked at 19 mV, ua and da
stayed above 1.82 V, and UP ended only when ref2 fell. The reset did not end early, as first suspected: it never
began. The old ``pfd_slip`` bench used a 50 % divider pulse and slipped only over +-2.4 ns, so it could not show
this. Each output is now latched by its own complement until its state node is cleared, and the reset is a
keeper-held stage that rises when both outputs are set and falls only when both state nodes and both outputs are
clear (51 devices a detector). In the same deck at ff_cold the fixed detector gave UP 0.28 ns and DN the lead plus
0.28 ns at a 3 ns lead, and at release ua and da were at most 23 mV at tt, ss_hot and ff_cold. ``pfd_slip`` now
slips a 2.1 ns divider pulse from +10 ns to -10 ns. The old detector fails it with 37 (tt), 39 (ss_hot) and 35
(ff_cold) bad cycles, and the new one passes at all three.

Detector held in reset by its own keeper
----------------------------------------

In the first sizing of the new reset, the node driving the reset inverter had an nmos keeper of w=0.42, l=1 against a
release stack of four pmos in series, and the inverter's pmos had been widened to 1.26 um, which raised its trip
point. In ``benches/pfd.sp`` at ff_cold every measurement failed. The keeper held the node at 0.29 V from the
operating point on, so rst stayed high and neither flop could set. The node floats low only between the two flops
clearing, so the nmos keeper was removed and the release stack sized to pull the node to the supply. The same bench
then gave overlaps of 291, 373 and 509 ps at ff_cold, tt and ss_hot at zero offset.

Reset overlap stretched by a long keeper gate
---------------------------------------------

The first working version of the new reset held its node low with an nmos of w=0.42, l=4 gated by rst. Its 1.7 um2
of gate loaded rst with about 14 fF and fought the four-pmos release stack. At ff_cold the overlap was 440 ps and the
reset lasted 5.1 ns, against 269 ps and 167 ps for the old detector. Removing the keeper (above) and widening the
reset driver brought the overlap to 291 ps and the reset to 323 ps at ff_cold.

Pump current read through a held output
---------------------------------------

To find the pump's idle current above compliance, its output was held at 1.59 V by a voltage source at ff_cold and
its current printed after a 30.8 ns UP pulse. The current alternated between about +4 and -3 uA from one time step to
the next, the trapezoidal method's ringing in a capacitive current into an ideal source, so single samples read
microamps either way. The charge over the idle window is the figure to use: 10 fC over the 29 ns after that pulse (a
tail of the pulse, 2 % of the 502 fC it moved), the same with gear integration, and less than 1.3 fC after the fixed
detector's pulses up to 1.7 V. The ``cp`` bench now measures the idle current by a DC sweep from 0.4 V to the supply
(``idle_na``): at most 0.068 nA at tt, 4.28 nA at ss_hot (at 1.71 V) and 0.012 nA at ff_cold, 0.27 fC a comparison at
the worst, so it is harmless and the pump is unchanged.

Reference divider without a defined start
-----------------------------------------

refdiv had no reset, so the operating point chose the state of its divide-by-2. Two runs of the same ff_cold core
deck, one with three 0 V sense sources added, started ref2's first rising edge at 2.6 ns and at 34 ns, and only the
second locked. refdiv now takes the dividers' reset: with its clock held low it clears ref2 and ref3 and sets q0,
so the first reference edge after release raises ref2 and ref3 together and both loops make their first comparison
at once. ``benches/refdiv.sp`` (reset released while the sine is low) gives ref2 and ref3 on the first rising
crossing after release with no miscounts at tt, ss_hot and ff_cold, and both stay low in reset. A first version
cleared q0 as well, so ref3 rose on the second edge. At k = 80 no release then put loop 2 in lock, whatever the
rings' start phase: div2's first edge comes between the mixer's low time (18.8 ns at tt) and a mixer period more
after the release, and ref3's came divn1's start latency (about 35 ns, 16 ring-1 edges) plus one reference period
after it, 66.3 ns at tt.

Ring start voltage from the single-ring bench
---------------------------------------------

The transistor run set each ring's start control voltage from its frequency on the single-ring bench. In core runs
at tt with both pumps off (codes 193 and 173, 200 ns, 40 ps steps), ring 1 settled at 445.73 MHz and ring 2 at
424.33 MHz, 0.5 % and 0.55 % below their targets, which puts the mixer output about 11 % off and loop 2 out of lock
from its first comparison. Two causes add up. A ring started from the operating point runs about 8 % fast and
settles with a time constant of 8 to 10 ns and a slower tail, so the bench's window from 15 to 57 ns reads about
0.3 % fast (``ring_settling``). The bench also steps at 20 ps and the core at 40 to 45 ps (50 steps a cycle), and the
coarser step alone slows a ring by about 0.3 %. The ``loop`` bench now takes only the codes and the gain from the
ring bench, with an exponential fit for the settled frequency, and sets each start voltage from probes of the whole
core with both pumps off, at the main run's step.

divn2 counting its release as a clock edge
------------------------------------------

In a core run at tt released at 31.1 ns while the mixer output was high, div2 rose 0.39 ns after the first mixer edge
that followed, not the second, and loop 2's first comparison was 46.3 ns early. Both feedback dividers gate their
clock with the reset (clock and not reset), so a release while the clock is high gives the chain a rising edge at
once. The ``loop`` bench now releases in the middle of a half period of ring 1, at least 0.6 ns from any mixer edge,
and counts the release as the first clock edge of a divider whose clock is high. The sequencer must release the
dividers with the same care.

Ring frequency that moves with the time grid
--------------------------------------------

Two probes of the whole core at tt with identical circuits and start, whose only difference was a reference delay
1 ns later (both pumps off, 44.6 ps steps), settled ring 1 at 448.117 and 448.030 MHz and ring 2 at 426.638 and
426.652 MHz. The same pair with 20 ps steps agreed within 1 ppm (ring 1) and 8 ppm (ring 2), so the spread comes
from the time grid, which follows every source breakpoint. A frequency tolerance of 150 ppm made the bench chase that
spread with a third probe, and its correction fell short because ring 2's bench reads a gain 8 to 13 % above the
core's (33.9 against 31 MHz/V at tt). The start tolerance is now 600 ppm, which a linear model of both loops puts at
about 3.5 ns of extra PFD2 error.

Conditional sections in a load deck
-----------------------------------

The first cut of the cut-load deck chose between the whole divn1 and its input stage with ``.if``. Every run then
stopped while reading the kit's models ("Undefined parameter [rrdl]", "[cp1f]" and more). A deck of one
``sky130_fd_pr__res_high_po`` inside an ``.if`` fails the same way and runs without it, so ngspice's ``.if`` and
the kit's parameter files do not mix. ``benches/ring1_loads.sp`` now holds ``.lib`` sections (ring, divn1, input,
sampler), and each bench deck names the sections it needs.

Short sweep windows at 50 steps a cycle
---------------------------------------

With the loads cut to the input stages, ring 1 at 1.3 V (codes 124 to 131, tt, 60 ns a code) read 0.21 % slow at a
40 ps step (63 steps a cycle) and 0.34 % slow at 50 ps (51 steps a cycle) against a 20 ps run, and at 50 ps the
periods inside one code scattered by up to 0.15 %, so a window of one or two periods could not resolve a 0.2 % band
step. The sweep now gives the fastest code of each part 60 steps a cycle and fails a part whose measured fastest code
has fewer than 55, and it reads each code from the crossings of all five stage nodes, ten a period and at most 0.113
period apart, so a window of 1.11 estimated periods holds at least one whole period. At 50 steps a cycle the
``blocks`` run at ff_cold read ring 1 with 14 reversals and ring 2 with 4. Against a reference part at 150 steps a
cycle (ring 1, 1.3 V, codes 128 to 255, ff_cold) the codes scattered by 0.075 % at 50 steps, 0.058 % at 56 and
0.042 % at 60. The scatter is the integration's own period jitter, so longer windows help little and more steps a
great deal.

Windows after the large band bits
---------------------------------

In the first ``blocks`` run at tt with one-period windows, the periods inside the windows of codes 64, 160, 192 and
224 spread by 0.10 to 0.16 %, against 0.01 % elsewhere. Bits 5 and 6 drive 32 and 64 switch gates, and after they
switch the stages take about half a period to even out. The settle before a window now adds half a period for bit 5
and above and scales down below it, and the worst spread fell to 0.04 %.

Start-up drift in the vmid window
---------------------------------

The vmid rows average ring_out from 15 to 57 ns after the operating point, and the ring is still settling then: at
tt the frequency over 45 to 57 ns is 0.11 to 0.12 % below the 15 to 57 ns average at -40 C, 0.19 to 0.29 % below at
27 C and 0.39 to 0.55 % below at 125 C. The rows therefore read fast, which is pessimistic for the slowest band and
optimistic for the fastest by up to 0.55 %. Every vmid row still holds with that much taken off (the closest,
ring1_vmid_high at ss_hot, 488.5 MHz against 480). The window is kept so that the rows compare with earlier runs, and
the drift stays open (``ring_settling``).

Loop 2's start moved by one ring-2 period
-----------------------------------------

With the rebuilt detector in the core, the ``loop`` bench at ff_cold planned loop 2's first comparison 0.51 ns late
and found it 2.84 ns late, over the 1.875 ns allowed. The difference is one ring-2 period (2.34 ns). In the probe
(pumps off) the mixer had sampled a ring-1 rise that came 1.1 ps after the ring-2 edge at 45.42 ns and still read it
high, while in the run with the pumps on the rings stood about 20 ps further apart at 40 ns, so the same rise came
17.6 ps after that edge, was read on the next one, and the mixer edge and div2 moved a whole ring-2 period later.
With the pumps off, vctrl1 sat 1 to 1.5 mV lower than with them on, and ring 1 ran about 200 ppm slower. The mixer
reads ring 1 high only once a ring-1 rise has passed its decision point, which the relative phase of the rings crosses
in steps of T2 - T1 (112 ps at k = 80) from one ring-2 edge to the next, so any sample lies at most 56 ps from a
change of edge. The probes that give the plan now run with the pumps on, as the run has them, with the dividers held
in reset and the reference quiet, so that nothing is compared. A first probe with the pumps off and the dividers
released gives only divn1's count and the dividers' and reference path's delays. The plan then agreed with the run
within 2 to 8 ps on loop 2 and 10 ps on loop 1 at tt, ss_hot and ff_cold, and it prefers a mixer edge whose samples
lie at least 20 ps from the decision point.

A behavioural divider output wider than divn1's
-----------------------------------------------

The first cut of the ``settle`` bench made divn1's output high for half its period, while divn1's own output is high
for one ring-1 cycle (about 2.2 ns). The short pulse is what kept the old detector from ever starting its reset
(the detector's reset that never began, above), so a settling run with the wide pulse could not show that fault.
The behavioural output is now a window one ring-1 cycle wide, with edges of about 70 ps.

Settling run planned for the old reference divider
--------------------------------------------------

After refdiv gained its reset, the first reference edge raises ref2 and ref3 together, and divn2 answers on its
second mixer edge after the release. The ``settle`` bench still planned div2 on the first mixer edge and ref3 on the
second reference edge, and its start run at every corner found no div2 edge in 60 ns. The plan now places the first
mixer edge a quarter mixer period after the release, so that the mixer output is low at the release, and the second
START_ERROR2 from ref3. The reference then starts 43 to 73 ns after time 0, by N2, and the behavioural divn1 would
have given a pulse one divider period before its first planned edge, which PFD1 would have held as a DN pulse until
ref2 began. Its window is now shut until half a count before that edge, as divn1 held in reset gives no edge. The
start runs then placed the first comparisons 0.18 and 0.60 ns (tt) and -0.10 and 0.56 ns (ss_hot) from plan.

Loop 2 walking the mixer staircase
----------------------------------

From a phase error of about -4.5 ns, loop 2 in the settling run corrects in steps of one ring-2 period (2.34 ns),
because the mixer output moves only between ring-2 edges, and each step takes 0.25 to 0.75 us. At ss_hot with 60 ps
steps PFD2 read -8.6 ns at 1.5 us (loop 1's start pulled it out first) and reached its last stair, where it dithers
between -2.2 and +0.2 ns, only at about 2.5 us. A 3 us run leaves no settled 2 us window, so the run is 5 us long.
In its last stair PFD2 reads a constant error while the rings' difference phase drifts inside the stair, and the
output's frequency over 0.25 us windows swings by up to 150 ppm either way. The mean over the last 2 us read 20.2
(tt), 66.9 (ss_hot) and 11.4 ppm (ff_cold), the dither of a bang-bang loop and not a miscount: divn2 and the mixer
counted no cycle wrong.

Mixer miscounts with 120 ps steps
---------------------------------

To bring the settle bench nearer its CPU budget, its settling run was tried with steps held to 120 ps and fits
from windows after 25 ns. At tt divn2 and the mixer counted the same as with 60 ps, the end error read 30.9 against
20.2 ppm and the run's CPU fell from about 2340 to 1680 s, and ss_hot read 74.8 ppm. At ff_cold the sampler read
three mixer cycles wrong, PFD2 jumped to -36 ns at 3 us and -45 ns at 5 us, and the output read 2630 ppm. Between
the two step limits the edges of the same circuit at tt had moved by up to 50 ps in 400 ns, and the sampler decides
between ring-2 edges only 112 ps apart in ring 1's phase, so the miscounts are taken to come from that error of the
time grid and not from the circuit. The run is back
to 60 ps steps and the first fits, with which all three corners counted every cycle, and the bench stays over its
budget (``cpu``).

Loop 1's slow tail from a high control voltage
----------------------------------------------

The ``loop1_recovery`` run starts vctrl1 and its filter at 1.7/1.89 of the supply. Loop 1 brings vctrl1 back to its
lock voltage within about 0.5 us, but ring 1 has by then gained some 10 ns on the reference, and that phase error
decays with the filter zero's time constant, R CA = 1.27 us at tt and longer at ss_hot. In a 7 us run at ss_hot the
phase was still drifting 160 ppm in the last 0.5 us (79 ppm over the last 1 us, against 100), and at tt the run read
112 ppm after a drift at 6.5 us of the kind in the next entry. The recovery run is now 10 us long.

Extra detector pulses from a coarse time grid
---------------------------------------------

The recovery run held its steps to 1 ns, since nothing in it switches with the ring. At ff_cold (7 us) PFD1 gave a DN
pulse at 4637 ns with no divider edge, 2.1 ns after a normal comparison, and from then on paired each divider edge
with the next reference edge, so vctrl1 fell to 18 mV before the loop slipped back; the 10 us runs gave such pulses
at 6.89 us (tt) and at 6.58 and 8.21 us (ff_cold). The listing at 6576 ns shows one step of 400 ps across the whole
fall of the behavioural divider's output, which has no charge of its own to hold the step down. The detector arms
its DN flop as its input falls, and a fall that the solver skips in one step let the arming race the input's
nmos. The same runs with steps held to 200 ps gave no such pulse in 10 us and recovered to 1.3 ppm (tt) and 1.1 ppm
(ff_cold). The settling run's ring taps keep its steps short at every divider edge. The detector's ``pfd_slip``
bench, on divn1-like pulses with fine steps, gave no extra pulse in 166 cycles at any corner. The tail is the loop's, and the model's loop redesign may shorten it.

Loop filters sized without the control node
-------------------------------------------

The first redesign of both filters for the measured ring-gain spread took the control node's own capacitance as
60 fF. The model bench's node run (ring oscillating, both vcmon comparators clocked, idle pump and wiring, a ramp of
0.2 V up and down over two reference periods) measured 186 fF at tt, 194 fF at ss_hot and 189 fF at ff_cold, three
times loop 1's CB of the time. Loop 1's CB is now 0.05 pF beside the node's 0.19 pF. A second choice with CA1 of
9.3 pF met the margins, but the model put loop 1's recovery from 1.7/1.89 of the supply at 40 ppm at ss_hot against
10 ppm for the first cut, because R CA had grown from 1.27 to 1.57 us, so CA1 is 7.1 pF and R CA 1.17 us.

Pump pulse deck driven the wrong way
------------------------------------

The first run of ``benches/model_pump_pulse.sp`` (scratch run at tt) fed ``up`` and ``upb`` from the wrong source
pulses, so both switches were on between the pulses and off during them. The half-swing crossings of ``upb`` showed
it. The driver now takes the active-high pulse for ``up`` and ``dn`` and its complement for ``upb`` and ``dnb``,
each through two inverters, and the reader takes the pulse width from ``up`` and ``dn``.

Pulse charge depends on the pulse width
---------------------------------------

With 200 ps pulses (scratch run at tt) the charge of a pulse pair beyond the held currents was -0.29 fC for pump 1
and -0.10 to -0.18 fC for pump 2. With pulses as long as the measured detector overlap (380 ps at tt) it was
-0.034 fC for pump 1 and -0.031 to -0.033 fC for pump 2, because a 200 ps pulse is mostly the switches' turn-on
transient. The pump fit now runs the pulse pair at the measured overlap, which is 280 to 520 ps over the corners.

Reference crossing read at time zero
------------------------------------

The reference delay first counted a crystal rise at 2.6e-23 s in the tt run of ``benches/model_refdiv.sp``. The
sine starts exactly at mid-supply and the level from the mean of ``v(vdd)`` was 0.9000000000000001 V, so the first
sample read as below it. Rises before the divider leaves reset are now dropped. At ff_cold the squarer trips 286 ps
before the sine's mid-supply crossing, and the model's timing table first refused the negative delay. It now
accepts a reference delay of either sign.

Operating-point deck lost its first results
-------------------------------------------

The first ``benches/model_pump_point.sp`` printed the up and down currents after its second operating point, when
the first point's vectors were no longer the current plot, and ngspice reported them missing (scratch run at tt).
Each set is now printed after its own operating point.

Pump sweep as a transient stair
-------------------------------

A transient deck that held each pump's output on a stair of ten levels in each switch state from one operating
point was tried in place of the pump deck's from-scratch sweep points (scratch run at tt). It took 76 s of CPU
against 43 s for ``benches/cp.sp``, from long solves at each step, and was dropped.

Ring frequency read at a coarse time step
-----------------------------------------

The first control-voltage staircases of ring 2 ran at 50 time steps a cycle of the fastest band at any corner. At
tt every level read 0.15 to 0.38 % below single runs at 20 ps that had settled for 100 ns (scratch runs). The
frequency read with trap at a fixed step falls roughly as the square of the step, so the staircases now run at
25 ps (code 0) and 20 ps (code 255).

Control steps settle slowly
---------------------------

A staircase of ring 2's control voltage read from the moment of each step lagged by 0.4 % (scratch run at tt with
30 ns levels). After a step of 0.15 V the frequency moves by about a sixth of the step at once and the rest with a
time constant of 9 to 14 ns, longest at ss_hot. Each 10 ns window now starts 10 ns after its step, and the steps'
exponential tails are fitted over the whole staircase with one time constant held between 8 and 14 ns. A fixed
10 ns tail read 0.10 to 0.15 % low at ss_hot, and a free one chose 16 ns at ss_hot and code 255 and read 0.13 %
high (scratch runs at all three corners).

Windows too short for the slowest band
--------------------------------------

At ss_hot and -40 C, ring 2 at code 0 and 0.4 V runs at 217 MHz. A 10 ns window split in halves held no whole
period of any stage node in its first half, and the ring fit stopped (scratch run at ss_hot). The value and slope
of a window now come from a straight line through every whole period it holds.

Band code 255 depends on how it was reached
-------------------------------------------

In a code staircase of ring 2 at 0.85 V and tt, code 255 reached by a step from code 224 ran at 529.93 MHz,
against 531.24 MHz in a run started at code 255 from the operating point (both ``benches/ring2_sweep.sp`` at 20 ps,
scratch runs). Code 0 agrees to 0.01 %. The cause was not found. The ring fit takes its end bands from runs started
at their own code and only the period share from the code staircase, whose ends come from the same run.

Start in lock beyond the first mixer rise
-----------------------------------------

The model's start in lock first set divn2's count one short of N2, so the first mixer rise always completed it. With
the reference at 40 ns a divn2 edge wanted later than that rise was missed by 3.9 ns (channel 75) and 10.1 ns
(channel 76) with no error (model tests). The count now starts so that the mixer rise nearest the target completes
it, and a start that misses by over half a ring-2 period fails.

Control voltage outside the supply during acquisition
-----------------------------------------------------

The model's filter first had no rails and each pump table was held flat past its ends. From a seeded start on
channel 75, divn1 came 20 ns after ref2 and vctrl1 rose to 2.4 V, above the supply (model tests). Past the measured
range the up current now falls straight to zero at the supply and the down current to zero at ground, and each
ring's frequency goes on straight with its end gain.

Garbled parameter tables that escaped the checks
------------------------------------------------

A word among a table's numbers raised NumPy's error instead of the model's, and a timing entry given as a list was
kept with no error (model tests). Both now fail as a bad parameter table.

Loop 2 slower after its redesign
--------------------------------

With the redesigned filters the ``settle`` bench at ss_hot (``signoff sim``, 5 us run) read 130 ppm against 100.
Loop 2's error walked up to -10.8 ns while vctrl2 moved from vmid to its lock voltage and came back in steps of one
ring-2 period (2.2 ns at PFD2), the last of them at 3.45 us, and each such step inside the 2 us window counts about
60 ppm of output frequency. The gain spread leaves loop 2 about 0.45 MHz at its least gain where the first cut had
0.68 MHz, which broke the bandwidth row at the largest gain. The settling run now lasts 6 us, so the window starts
after the last step. The recovery run at ss_hot read 3.5 ppm.

Slipped comparisons dropped
---------------------------

The ``loop`` bench paired each divider edge with the nearest reference edge and dropped errors of a quarter period
or more, so a slipped PFD2 cycle vanished from its figures and the printed PFD2 peak could never reach its limit
(loop bench tests on made-up edges). Both loops start in lock, so the k-th divider edge is now paired with the k-th
reference edge, a slip reads as an error of a period or more, and every comparison after the step at or past a
quarter period counts in ``slipped_comparisons``.

Pump gain read at half its current
----------------------------------

The transistor run's filter charge was CA v(za) + CB vctrl, which leaves out the control node's own capacitance.
That node holds most of a pulse's charge for R (CB + node), about 41 ns in loop 1, so the 20 uA pump was fitted
at 9.35 uA (``loop`` bench, tt). The charge now adds the node as the model measures it at the corner, and the fit
reads 18.9 uA.

Stopped divider not counted
---------------------------

The transistor run's count covered only the periods between divider edges found, so a divider that stopped after
four periods of a thousand clock edges read no error (loop bench tests). Divider and clock edges due between the
release and the end of the run are now counted, and a missing one is an error.

Control node read 7 % high
--------------------------

The control-node deck ramped the node up and down over one vcmon clock period each way. At ss and -40 C ring 2
made only 9 periods in one half-ramp, against the 10 that the reading needs, and the ``model`` bench failed at
ss_hot. Longer ramps showed that a charge which the two halves leave uncancelled adds about 16 fF divided by the
number of clock periods (186, 178, 176 and 174 fF for one to four periods at tt). The ramp now runs four clock
periods each way.

Ring lag clipped at 14 ns
-------------------------

The ring fit's staircase took its settling time constant from a range of 8 to 14 ns, which keeps the frequency
readings steady. At 125 C the best fit lies at 14.75 ns (tt, ff_cold) and 16 ns (ss_hot), so the lag that the
model now carries would have been cut at the hot end (``model`` bench). The lag is the best time constant over 4
to 30 ns, and the frequencies keep the narrower range.

Mixer post passed a NaN
-----------------------

A fit point of the mixer bench that read ``nan`` or ``inf`` went through the regeneration fit and printed
``log10_mtbf_years = nan`` with exit 0 (tests of ``scripts/timing_post.py``). A fit point that is not finite now
fails the post.

Icp R 5 % off at the supply corners
-----------------------------------

The ``bias`` bench reads Icp R 4.9 % low at ss_hot and 5.1 % high at ff_cold against its design value, where the
review's row on the loop gain spread had claimed 5 % of tt's figure. Each pump reference is a quarter of vdd across
xhigh_po, so Icp R follows the supply, and the 1.71 and 1.89 V corners alone take it 5 % off before any mirror or
offset error. The project row holds it to the plan's 10 %. A reference that does not follow vdd would remove the
term.

Control-node ramp out of step between two decks
-----------------------------------------------

After the model's control-node deck moved to a ramp of four clock periods each way, the ``settle`` bench still
asked that deck for one period while reading it over four, so the reading found the ramp past the end of the trace
and the bench failed at every corner (clean-clone ``.ci/run``, ``settle`` bench: "the ring made 0 periods in half
the ramp"). Both node decks now take their ramp from the model's own constants, and a test holds them to it.

Reference run and the ngspice build
-----------------------------------

The budgets in reference runs were set from the reference run's 16.0 s with the ngspice build of the design
sessions, where the settle bench at tt took 924 s alone and 1499 s under load. The clean-clone ``.ci/run`` with the
stock ngspice 45 ran the reference in 20.3 s but the settle bench in 3424 s, so the settle bench reads 169 reference
runs against 75. The ring transient of the reference slows less between the two builds than the settling deck,
for a cause not looked into yet. The budgets stand, and the settle bench's miss is held in ``cpu``.

Output buffer's duty cycle from its input stage
-----------------------------------------------

The first tapered buffer (input stage 1.2/0.6 um, then a p/n ratio of 3) had equal edges into 100 fF but widened the
high time of ring 2's tap (``blocks`` bench at tt, worst of ring 2's end bands at vmid: 52.5 % at ``out`` from a
tap at 51.1 %). Its input threshold sat below mid-supply, where the tap's slow rise (about 170 ps) reached it early. The
input stage now has the same ratio of 3 at the same gate width (1.35/0.45 um), and the same bench reads 51.0 %.

Bench parameter named after a cell
----------------------------------

The first ``blocks`` run with the buffer's waveforms stopped in every ring-2 sweep ("Undefined parameter [outbuf]"),
because the deck's switch parameter had the name of the ``outbuf`` subcircuit. A deck with the parameter renamed runs,
and the switch is now called ``buffer``.

One-period windows in the band step
-----------------------------------

Against a reference part (ring 1, 1.3 V, codes 224 to 255, 15 ps steps, eight periods a code after 3 ns, schematic),
the ``blocks`` sweep with windows of 1.11 periods read the steps of codes 226 to 255 at tt with an error of 0.049 %
rms and up to 0.136 %, and its largest step (0.414 % at tt) sat on codes whose true step is 0.28 to 0.31 %. Single
periods scatter by about 0.03 % with the beat between the 30 ps time step and the period. Windows of two periods
halved the error (0.023 % rms, 0.073 % at most) but took the part from 26.5 to 47.2 s of CPU, about a quarter more of
the bench. Windows of 1.5 periods gave 0.021 % rms and 0.048 % at most for 31.4 s with the repeats. The 1.3 V sweep
now reads each code over 1.4 periods to stay within the bench's CPU, and the 0.4 V sweep keeps one-period windows
for the overlap.

Repeated codes after a large switch
-----------------------------------

The first repeats of the step sweep went from code 255 straight to the code and read code 160 0.38 % slower than the
sweep had (tt, ring 1, 1.3 V). Reached from the code below, after a switch of 96 units from 255 to 159, it still read
0.28 % slower, code 192 (64 units) 0.06 % and code 224 (32 units) 0.01 %. The ring settles for tens of ns after a
large change of its bank, much longer than the sweep's settle of up to half a period. The repeats are kept as they
are, so ``ringN_step_resolution_pct`` bounds the step's resolution from above and also shows that settling.

Band step at the top of the bank at ss_hot
------------------------------------------

The reference part above at ss_hot reads 0.402 % from code 254 to 255, 0.400 % from 253 to 254 and 0.399 % from 250
to 251, so the bank misses 0.4 % at its top by itself and not through its carries, which move a step by less than
0.02 %. The largest step of a bank that is linear in capacitance is (R - 1)/255, where R is the ratio of its slowest
to its fastest code, and R is 2.0 at ss_hot against 1.76 at tt. A smaller unit would lower R at every corner, but
ring 2's slowest band at vmid has 0.4 % of margin at ff_cold (398.5 MHz against 400), and a fixed capacitance would
slow the fastest band at ss_hot (488.5 MHz against 480). A thermometer-coded upper part keeps the law and so the
top step. The top needs a smaller step than the bottom, a law that is not linear in the code, which has not been
designed yet.

Shared bias path of the rings
-----------------------------

In the first cut every header and footer mirrored one diode that carried the fixed, temperature and control shares
together, so the noise of the bias core, the shares and the mirror diodes reached all five stages at once. The
``noise`` bench (schematic, at 38a335d) put this path at -82.1 dBc/Hz at 1 MHz for ring 1 and -82.5 for ring 2 at
tt, against -101 for the stages' own devices. Three designs were run with a design deck (ring 2 with its real loads
at code 200 and 0.85 V, tt, .noise of the header and footer gates weighted by the ring's gain to each, as the bench's
bias step does):

- The fixed and temperature shares through a 1.4 Mohm and 8.3 pF filter (14 kHz) to their own headers and footers,
  and the control share on a 4.1:1 mirror from a 2 um diode, gave -107.9 dBc/Hz. The control path's small nmos
  diode gave 72 % of it, mostly flicker.
- The control share on 1:1 mirrors at 25 uA (13 kohm) gave -113.8 dBc/Hz at tt, -113.9 at ss_hot and -112.0 at
  ff_cold, but its gain fell from 34 to 30 MHz/V. With 11.4 kohm the gain is 33.5 MHz/V at vmid and the path
  -112.4 dBc/Hz. This is the design kept.
- The control path's diodes and mirrors four times larger gave -114.4 dBc/Hz, 0.6 dB for four times the gate area
  on the control path's nodes, and were not kept.

After the filter, the bias core gives 4 % and the temperature share's diode 1 % of the path's noise at 1 MHz, so
larger core devices and a larger voltage across the temperature share were not tried. In the CI run of 735eda5 the
``noise`` bench reads ring 1's bias path at -114.4 dBc/Hz at tt and both rings at -100.3 to -102.8 dBc/Hz in all over
the corners, the footers' flicker being 68 to 85 % of the stages' share.

Filtered bias gates in transient runs
-------------------------------------

With the filter in place the first ring runs read 1 to 2.5 % fast. The stages' start from the operating point moves
the headers' and footers' drains and kicks the filtered gates by -2.5 mV (vpf) and +3.7 mV (vnf) through the gate
capacitance, and with a time constant of about 17 us (the filter with the headers' gates) nothing settles within a
bench. Runs with the filter resistors cut a hundredfold, which leaves the settled state alone, read 455.9 MHz at tt
(ring 2, code 200, 0.85 V) where the 70 ns run read 467.2 MHz. Holding the gates at their diodes through an ideal
switch until 12 ns left an offset of up to 0.9 mV, set by the ripple's phase at the release, and a 200 ohm hold
released at 12 ns still let the simulator's charge error walk the gates by 0.1 to 0.9 mV a microsecond, depending
on the time step and reltol (0.15 % of frequency a microsecond at the loop bench's 45 ps). In the loop bench at tt
that left vctrl1 17 mV low after 500 ns and put model_error_pct at 28.1 %. A run at 10 ps and reltol=1e-5 shows the
free filter adding only 1.2 % to a 0.1 V control step, so every transient bench now holds the gates at their diodes
through 200 ohm for the whole run (``benches/ring_hold.sp``), and the loop bench at tt reads 11.1 %. The noise
bench's .noise of the bias path runs without the hold.

Band units behind nodes that start high
---------------------------------------

With the filtered gates held, ring 2 at ss_hot and code 250 still ran 0.18 % faster after 1 us than at its start
(477.5 against 476.7 MHz), at tt and code 174 0.05 %, and at code 0 not at all. The operating point holds n0 low, so
n1 and n3 sit high, and the floating plates of the switched-out units behind them sit near 0 V. In oscillation
their mean falls by about 0.8 of the node's, so they dip to -0.6 V and climb back through the off switches over
microseconds, while the plates behind n0, n2 and n4 settle at once with their lowest point at 0 V. The ring decks
now start those plates at 0.8 of the supply, and the same runs stay within 0.005 % over 1 us. Started this way the
ring reads 0.23 % faster at tt and 0.4 % faster at ss_hot in its first 50 ns than before, which was the short runs'
error. The first cut's loop bench drift (960 ppm over 1.2 us at ss_hot) came from the same plates. Ring 2 with its
loads, the hold and these plates reads 395.56 MHz (ff_cold, code 0, 125 C) and 489.43 MHz (ss_hot, code 255, 125 C)
from 15 ns to 1 us within 0.003 %, so the vmid rows' window now reads the settled ring.

Band step with a smaller unit and a fixed capacitance
-----------------------------------------------------

With the redesigned bias the ``blocks`` bench reads the top step at 0.418 % (ring 1) and 0.415 % (ring 2) at ss_hot,
ring 1's fastest band at vmid 487.0 MHz there and ring 2's slowest 395.1 MHz at ff_cold. A unit 5.3 % smaller
(1.051 um square) with 2.3 fF of fixed MIM on each node read 0.393 and 0.403 % at ss_hot, 478.7 MHz for ring 1's
fastest band (at least 480) and 401.4 MHz for ring 2's slowest band at ff_cold (at most 400), so it misses three rows
to meet one. With a linear bank the top step, the fast end at ss_hot and the slow end at ff_cold leave no room
together, and the design was not kept.

Control gain spread of the redesigned ring
------------------------------------------

The ``model`` bench of the run of 735eda5 reads the rings' gain at their lock points from 18.2 to 44.1 MHz/V (ring
1) and 16.4 to 41.0 MHz/V (ring 2), a spread within a corner of 1.71 to 2.02, against 1.47 to 1.63 for the first cut.
The least gains sit at ss_hot. The control share now has its own 1:1 mirrors and no longer rides on the fixed shares'
current, which is taken to be the cause; no run has separated it yet. Every margin and bandwidth row is still met
(55.4 degrees and 1.40 MHz at worst for loop 1), and the spread stays open as ``kvco_spread``.

Ring 2's short runs in the loop bench
-------------------------------------

The first ``loop`` run at ss_hot on the redesigned ring stopped after 6 s: ring 2's own run at code 96, 38.6 ns long,
gave eight rising edges after 10 ns where the settled-frequency fit needs nine, because the ring at that code runs
about 2 % slower than the first cut. The runs now hold nine cycles (``BENCH_CYCLES``).

Reservoir capacitors on the stages' supply nodes
------------------------------------------------

To keep the headers' drains still, and so the filtered gates quiet, a design deck put about 1 pF of MIM from each
stage's header and footer source node to its rail. Ring 2 then ran at 1.15 to 1.88 GHz over its codes with twice
the supply current, out of its range entirely, and the idea was dropped for the bench fixture above.

Poly resistors without noise in .noise
--------------------------------------

The kit's poly resistors (xhigh_po, high_po) are subcircuits whose body is a resistor with a voltage-dependent
value, and ngspice gives such a resistor no thermal noise. A test deck read 0.32 pA/rtHz for a plain 165 kohm
resistor and none for the same resistor written with a value that depends on its voltage, and the first deck of the
loop filters' noise read 9.8 fA/rtHz at 1 MHz for loop 1's 165 kohm, the noise of its two heads alone. The noise
decks now put a plain resistor of the measured value across each poly resistor with a noiseless negative one beside
it, so each adds 4kT/R and the circuit keeps its conductance. In the rings' bias path this raised the path at 1 MHz
from -114.4 to -108.0 dBc/Hz (ring 1, tt), almost all of it from the two 1.4 Mohm filter resistors, whose noise
above the filter's pole falls only as 4kT/(R w^2 C^2). Ring 1's L(1 MHz) moved from -101.7 to -101.0 dBc/Hz at tt
and ring 2's to -99.6 dBc/Hz at ff_cold (``noise`` bench, session runs).

Jitter with the 14 kHz bias filter
----------------------------------

The first `model` run with seeded noise (tt, session run, schematic parameters) read 36.1 ps at channel 75
against 35, with the rings' bias paths at 25.1 ps through the linearised loops, ahead of ring 2's stages (9.7 ps),
ring 1's (7.2 ps) and the staircase dither of the noiseless edge model (12.0 ps). The bias path's noise is largest
from 10 to 150 kHz, below the loops' bandwidths but above the 14 kHz filter's pole, where the filter resistors' own
noise and the diodes' pass. Each filter now has twice the resistor (2.8 Mohm) and twice the capacitance (a MIM on
the second layer stacked over the first, no extra area), a pole at 3.4 kHz. The bias path fell by 6.6 dB at
10 kHz and 4.8 dB at 1 MHz (ring 1, tt), and the same model parameters with the new rings' noise read 24.5 ps at
channel 75. The filter now settles in about 52 us a time constant, so the sequencer's wait after enable grows to
1.02 ms (design review row 40).

Pump buffer at the slow and cold crossing
-----------------------------------------

At ss, 1.71 V and -40 C the bootstrap buffer's dummy node trailed the pump output by 50.7 mV (pump 1 at 20 uA) and
23.5 mV (pump 2 at 5 uA) at 1.3 V, and by 136.8 and 100.3 mV at 1.4 V (``cp`` bench at that corner, schematic). The
pmos mirror load of the nmos pair needed 1.2 V of gate drive there at 15 uA, which left the nmos input device 18 mV
between drain and source at 1.3 V, and the pmos pair's tail had 51 mV across it at 0.4 V, so it carried half its
current in triode. The mirror loads and the pmos pair are now pfet_01v8_lvt at l = 2 um, and the pmos pair's nmos
loads four times wider, so at that corner the pmos pair and its tail stay saturated at 0.4 V and the nmos pair and
its loads up to 1.4 V. The error there is now 5.8, 4.2 and 6.5 mV at 0.4, 1.3 and 1.4 V. A low-Vt pair at l = 1 um
left up to 12 mV of error at 0.4 V, and a 40 um pair at l = 2 um added 88 fF to the control node at tt, where the
10 um pair adds 11 fF.

Bias reference follower at the slow and cold crossing
-----------------------------------------------------

The follower that forces the pump reference across its xhigh_po resistor had 45.6 mV between drain and source at ss,
1.71 V and -40 C (``bias`` bench), under its saturation voltage of about 0.16 V, because the pmos diode above it
needed 1.24 V of gate drive at 10 uA. The diode and its two copies are now pfet_01v8_lvt at l = 8 um, which leaves
369 mV there and more at every other corner and crossing. A standard pmos four times wider left 118 mV. At l = 2 um
the low-Vt copies moved Icp R by 4 % at tt through their drain voltage, and at l = 8 um they move it by 0.4 %.

Rings against their passives
----------------------------

In the crossings run the rings missed both ends of their range where the transistors and the passives cross. At ff
transistors with high resistors and capacitors (1.8 V, 27 C) ring 1's fastest band read 411.7 MHz at 1.3 V and 392.0
MHz at vmid, and ring 2's 411.8 and 392.1 MHz. At ss with low passives, in a design run with the band edges 1 ps later,
ring 2's slowest band read 426.5 MHz at 0.4 V and 442.6 MHz at vmid. The stages' current is set by voltages across
high_po and the bands are MIM, so the frequency follows 1/RC, which the sign-off corners offset with the transistors
(slow transistors with high passives, fast with low). No fix is designed yet (``crossings_rings_passives``).

Mixer regeneration when slow and cold
-------------------------------------

The mixer's first retiming flop regenerates with 85.6 ps at ss, 1.71 V and -40 C and with 71.3 ps at ss with low
passives at 1.8 V (61.3 ps at ss_hot), so the log10 of its mean time between failures reads -3.15 and 0.84 years
against the row's 1. The row counted that flop alone, with one period less an assumed 150 ps to resolve, although a
second static flop stands between it and divn2. The mixer bench now also fits the second flop's regeneration, with
the first flop left to resolve late and the clock edge that samples it moved, and the row judges both flops. At ss
with low passives the chain reads 12.5 (second flop 74.4 ps, setup 247 ps), met.

At ss, 1.71 V and -40 C the chain cannot be read. The second flop's clock-to-q stops growing at half a period (1.256
ns at q for every offset under 1e-14 s), because the master reopens at the falling edge and its settled input
overwrites the undecided state, so only one point lies on its line and the post-processor fails the run. The first
flop's curve bends the same way: its delay rises by 191 ps a neper at 1e-15 s and by 24 ps at 1e-17 s, ending at
1.105 ns, so the 85.6 ps fitted there (residual 71 ps) is no time constant. Where both latches regenerate that slowly
the failure is set by the slave closing on a master caught midway at the falling edge, which no bench measures yet
(``crossings_mixer_mtbf``).

Band sweep stopped at ss with low passives
------------------------------------------

In the crossings run the ``blocks`` bench stopped at ss, 1.8 V and 27 C with low passives: ring 1's 0.4 V sweep of
codes 0 to 127 failed with a time step of 4e-23 s at 363 ns, where band bit 0's ramp ends, so no ring, outbuf or divn1
figure was read there. The band edges are staggered against each other, not against the ring's own edges. With
every band edge 1 ps later the same run finished (design run, not recorded). The bench is unchanged
(``crossings_blocks_ss_rc_low``).

Detectors left set by the operating point
-----------------------------------------

The clean-clone run of 3e97811 failed the loop bench at tt alone: PFD2's peak read 119 ns, vctrl1 moved by 467 mV
and ten comparisons slipped (model_error_pct 89.8 %). Its second probe of the core, run with the pumps on and the
dividers held in reset, started both detectors at 0.75 V on every output, the operating point's balance between
their two states, and within 17 ns both DN outputs were high. With the reference quiet and the dividers held nothing
cleared them, so pump 1 pulled vctrl1 to 0.03 V, the probe read ring 1 slow and the run started at 1.29 V. The deck
had never set the detectors' state, and which change moved the balance (the pump buffer's new devices or the rings'
new bias filter) was not run apart. The loop deck now starts both detectors clear and armed with ``.ic`` on their state
and output nodes, as between comparisons.

The detector has since been given a clear input, which holds both state nodes low and cuts their precharge, so the
loop deck holds both detectors clear through the operating point and releases them with the dividers, and the
``.ic`` on their nodes is gone.

Edge model's pump current through a long pulse
----------------------------------------------

The edge model took each pump's current once a segment, at the control voltage where the segment began. A detector
started with DN set (design-review row 32) gives a first pulse of up to a reference period, and with the test
parameters of ``tests/test_model.py`` loop 1's 20 uA pulled ``vctrl1`` past ground within one segment, ring 1
slowed below ring 2, and the run stopped with ring 2 overtaking ring 1 after 74 ns at channel 80. The pump's current
is now taken again every nanosecond while either output of a detector is high, so a long pulse follows the control
voltage as the pump leaves saturation. With the model's parameters at tt from a ``loop`` bench run, the slowest of
the 30 lock runs from clear detectors fell from 5.54 to 4.98 us, and 4 of them moved, by up to 1.12 us. From both
detectors set the slowest lock takes 4.80 us (UP set) and 8.54 us (DN set).

Ring lag read at the end of its range
-------------------------------------

The model bench read ring 2's control lag as the time constant that best fitted the tails of its control staircase,
searched from 4 to 30 ns. At tt it reported 30 ns at 27 C, 16 ns at -40 C and 4 ns at 125 C, each at or near an end of
the search, and known synthetic rings at 0, 1 and 3 ns read 30, 4 and 4 ns. The windows' means cannot hold a lag of
about 1 ns, and the ring's slow frequency drift, about 3 kHz a nanosecond with the bias filters running free, was
fitted as part of the tail. Ring 1 was never stepped, and took ring 2's lag. Each step of the staircase inside the
tracking window (0.55 to 1.15 V) is now fitted on its own, to every stage's crossings in the windows either side of
it, with the earlier steps' tails and a shared frequency ramp, the longest is kept, and the fit fails at an end of its
range or on a flat residual. At tt ring 1 reads 1.63, 1.70 and 1.91 ns and ring 2 1.61, 1.73 and 1.97 ns at -40, 27
and 125 C (model bench of a803399, schematic), each the step from 0.55 to 0.7 V, against about 1 ns about vmid. Below
the window the step from 0.4 to 0.55 V reads 3.4 to 4.5 ns at 27 and 125 C and beyond 8 ns at -40 C (ring 2, the
staircases of c9fdce2 refitted), so the lag grows steeply at the bottom of the control range. At ff_cold the old
fit's 30 ns put loop 2's bandwidth at 1.071 MHz, over its 1.07, and the new lags (1.4 to 1.8 ns) give 0.944 MHz
(model bench of c9fdce2 and a803399, schematic).

Reference divider fit stopped with 10 ps steps
----------------------------------------------

The first cut of the settle bench's refdiv deck (``benches/settle_refdiv.sp``, tt, KLU, 10 ps steps) stopped with a
time step of 1.25e-23 s at 105.85 ns, the second rising edge of the crystal source, and without KLU it stopped at the
same point. With 20 ps steps, the step of the start run that had carried the same source and refdiv, it finished
(design run, not recorded). The deck takes 20 ps steps.

Bias filter bypass slower than planned
--------------------------------------

With the bypass closed from enable, the rings' filtered gates settle through the bypass switches and not through the
diodes. At tt the gap between vpf and its diode vq fell by a factor of 0.68 every 100 ns (a time constant of about
260 ns, about 16 kohm into 16.6 pF and the headers' gates) and that of vnf with a time constant of about 300 ns,
after about 0.5 us in which the bias shares slew the filter capacitors from the rails (design run of the
``rings_start`` deck at default tolerances, schematic). A bypass opened at 1.5 us left 1.7 mV on vpf and 4.9 mV on
vnf, which the free filter then carries with its own 46 us, so the ring still moved by 0.13 % in the next 0.9 us. The
gates must be within about 10 uV before the bypass opens (the ring moves by about 0.5 % a millivolt on the two gates
together), so the bypass must stay closed for several microseconds. The ``rings_start`` bench therefore checks that
each ring has settled before its bypass opens and that the opening itself moves it by no more than 0.01 %. With the
bypass closed for 3 us at tt, ring 1 at code 255 came within 0.01 % of its closed value 2.88 us after enable and the
opening moved it by -0.009 %, and ring 2 at code 1 had not settled when the bypass opened (design run at
``reltol=1e-4``, schematic), so the bench now holds the bypass for 8 us.

A large band change with the bypass open kicks the free filters as well: ring 1's change from code 255 to 1 left
+0.18 mV on vpf and -0.17 mV on vnf against their diodes (ring 2's change from 1 to 255 about -0.2 and +0.15 mV), which
decay with the filter's 46 us (same run).

Free filters walked by the solver's charge error
------------------------------------------------

With the bypass open, the filtered gates integrate ngspice's charge error. In ring 1's bench setup at tt (code 128,
vmid) vpf walked down by about 0.35 mV a microsecond and vnf up by 0.25 mV, against the resistors' currents, and the
ring ran 0.25 % a microsecond faster. ``method=gear`` and ``chgtol=1e-17`` left this unchanged, ``reltol=1e-4`` cut it to
about 0.03 % a microsecond and ``reltol=1e-5`` to under 0.005 %, at 2.6 times the CPU of the default (design runs,
schematic). The ``rings_start`` deck runs at ``reltol=1e-5``.

Band plates held by a clamp alone
---------------------------------

The first bias for the switched-out band plates was one nmos clamp a plate net, from the band bit with its gate on
vm. A plate that starts below the clamp's level is pulled up at once, but the last part of the way the clamp's
current falls exponentially, so the plate's lowest point crept up by about 80 mV a decade of time (0.07 V at 50 ns,
0.22 V at 400 ns behind n1) and ring 2 at code 255 kept rising: 583.7 to 588.0 MHz over 550 ns at ss_hot (design
run, schematic). Each unit now also has a sink of about 6 nA, so the clamp settles where it supplies that current
and the plates stop within about 30 ns.

Plate sinks as long devices
---------------------------

The first sinks were nmos devices of 0.42 by 16 um, one a unit, with their gates on vm. Their gate capacitance sat
on the plates, which then swung at 0.33 of the node instead of 0.7, and ring 2's fastest band at ss_hot fell from
584 to 389 MHz (design run, schematic). The sinks are now minimum devices biased from a wide diode at 1/200 of
their count, so each carries about 6 nA.

One clamp a plate net
---------------------

With one minimum clamp a plate net, the nets of 25 and 26 units settled with their lowest point at 0.05 to 0.07 V
and the single units at 0.19 to 0.25 V, because each net's clamp supplies its units' whole sink current. The clamps
now come one a unit like the switches, and every plate sits at the same level (0.21 V at tt, design run).

Plate devices slow the fastest band
-----------------------------------

The clamp and sink on each unit add about 0.5 fF of junction to its plate, so a switched-out unit keeps more of its
capacitance. Ring 1's fastest range at ff with high passives fell from 501 to 456 MHz at code 255 and 1.3 V, under
480 (design run, schematic). The fastest range's diode was narrowed from 10 to 8.8 um, which gives 508 MHz there,
and the range pieces were widened to keep the slowest range at ss with low passives under 400 MHz (388.4).

Filter drift in the ring decks
------------------------------

With the bias filters free, the ring decks drift slowly after the start: ring 2 at code 255 at tt rose 0.27 % in
200 ns and vnf 0.5 mV in 260 ns, about twice the drift of the ring before the plate clamps (0.13 mV). The same run
with reltol=1e-4 and chgtol=1e-16 drifts 0.04 % in 180 ns and vnf 0.06 mV, so most of it is the solver's charge
error on the 16.6 pF filter nodes and not the clamps' ripple on vm (21 mV at code 255). The ring decks still run at
the default tolerances. A band step of one unit at code 127 to 128 on a running ring (ss_hot, range 3, 1.3 V,
tight tolerances) settles within 0.03 % in about 100 ns.

Band code 128 read slower than 127
----------------------------------

The first blocks run with the plate clamps failed band_reversals at ss_hot (one a ring): code 128 read 0.08 % (ring 1)
and 0.11 % (ring 2) slower than code 127 at 1.3 V in the fastest range, and the spot runs read the step into 128 at
0.03 to 0.08 % and the next at 0.2 to 0.25 %. The switch from 127 to 128 cuts 128 plates loose at vss, and the ring
reads about 0.1 % slow for 20 ns while they climb to their clamps, where the sweep's window opened within 3 ns (blocks
bench at ss_hot, schematic). The sinks were raised from 6 to 25 nA a unit, and the sweep now waits 40 ns for each
128 units switched, from bit 5 up, before its window.

Slowest range at vmid at ss with low passives
---------------------------------------------

The crossings run at ss, 1.8 V, 27 C with low passives read ring 2's slowest band at vmid at 400.38 MHz at 125 C
(395.97 at 27 C), where the project's row asks at most 400, and the 400 MHz channel sat 1 % inside the slowest range
(blocks bench on benches/crossings.toml at 1e5f3ac, schematic). The range1 piece of the filtered diode was widened
from 4.8 to 5.6 um (and the vctrl diode's from 2.4 to 2.8 um), which puts that band at 387.9 MHz at 125 C and leaves
ranges 1 and 2 at ff_cold 6.9 % of overlap at vmid (design runs, schematic).

Ring bias path measured with its filter bypassed
------------------------------------------------

Once the ideal hold left the ring decks (c9fdce2), the model bench's jitter at tt rose from 24.8 ps (CI run of
583e34e) to 42.0 ps, and every part of the rise was in the rings' bias path, 36.0 ps through the linearised loops
against 9.8 ps (model bench of aa6a2f3, schematic). The pumps, reference and dither barely moved. The bias path's
.noise deck takes its ring from the load files, whose bypass control is high at time zero so that a transient starts
with the filter's bypass closed. .noise works at the operating point, so it ran with the bypass closed, which puts a
few kilohms across the 2.8 Mohm filter resistor and moves the 3.4 kHz pole to about 2 MHz. Ring 1's bias path read
-97.5 dBc/Hz at 1 MHz, against -113.0 with the bypass open and the same gains. The gate gains were wrong as well.
Their runs put 20 uA into vpf and vnf, a current sized for the old 200 ohm hold, and through the operating point's
closed bypass and then the free filter the gates sat 0.22 V and 3 V from their diodes and ramped by about 1.2 mV a
nanosecond. Ring 1 read -1008 MHz/V to vpf and 151 MHz/V to vnf, where the small-signal gains are -1580 and 2510
MHz/V.

The .noise deck now opens the bypass before its operating point, as the ring runs in lock, and prints the bypass
control, which the bench checks. The gain runs hold the bypass closed through the whole run, which leaves the
operating point as it is because the bypass carries no current there, and inject 0.3 uA into vpf and vnf, which moves
either gate by 4 to 5 mV. An injected run that moves any gate by more than 20 mV fails the measurement. With the
filter in place the free filter adds no noise of its own. Ring 1's bias path reads -111.1 dBc/Hz at 1 MHz and ring 2's
-112.5, and the gains -1582 and 2506 MHz/V (ring 1) and -1469 and 2346 MHz/V (ring 2).

The kick runs drifted too. At the default reltol the free filter's nodes walked by about -0.45 and +0.3 mV a
microsecond and ring 2 by about 0.3 % a microsecond, so each large kick met the ring up to 0.013 of a cycle away from
its small partner, and ring 2's kick linearity read 27 % (2.8 % in the CI run of 583e34e). The kick deck now runs at
reltol=1e-4, which gives 3.9 and 5.0 % and moves the stages' L(1 MHz) from -102.9 and -103.2 to -102.4 dBc/Hz for
both rings. A run at 1e-5 gives the same -102.4 dBc/Hz (3.2 and 4.6 %) for 76 s more of noise bench CPU, while 1e-4
cost no measurable CPU, because the kick run's steps are held by its maximum step. Holding the bypass closed through
the kick run instead was tried and dropped, because a kick's share on the filter then decays over about 100 ns inside
the fit's windows and the linearity read 90 %. With both fixes the model bench at tt reads 24.6 ps at channel 75,
where the CI run of 583e34e read 24.8 ps, with the ring unchanged (model bench of bb91593, schematic).

Noise bench on the ranged ring
------------------------------

The clean-clone CI run of 4014db3 stopped the noise bench at every corner and the model bench's jitter at tt. The
band plates' clamps take their gates from the band bits, so stage 0's device list reached the ring's logic inputs,
which had no impulse sensitivity (tt). At ss_hot the fastest range's narrow filtered diodes let 0.3 uA move vnf by
21.3 mV, past the small-signal check. At ff_cold ring 2 searched its 448 MHz target in range 1, the range planned
for its whole channel span, and its control voltage did not converge in five rounds. A logic input of the ring now has
no sensitivity, the filtered gates take 0.1 uA, and the noise bench searches each ring's target in the range that
holds it farthest inside its bank, as the band search does. The noise rows are met at all three corners in
``signoff sim`` runs of 8fee74a (schematic).

One range a ring at ff_cold
---------------------------

The loop benches choose one coarse range a ring at their corner, the one that holds the ring's channel span farthest
inside its bank at vmid. At ff_cold ring 1's 432 MHz lies 0.3 % below range 2's slowest code there, and 480 MHz lies
above range 1's fastest, so range 2 was taken and channel 75 relies on the control voltage. At 125 C with ff_cold's
process and supply no band of range 2 locks it inside the tracking window, and the model bench stopped (clean-clone
CI run of 4014db3). The model needs a ring fit in each range its channels use.

The first fix planned each channel's range at the corner's temperature and held it over -40 to 125 C. At ff_cold the
rings run faster hot than cold (ring 1's slowest band of range 2 at the window's low end reads 422.3 MHz at -40 C and
455.2 MHz at 125 C), and 448 MHz sits 3.42 % inside range 2 and 3.3 % inside range 1 at vmid and -40 C, so channel 76
took range 2 and had no lock point at 125 C (``signoff sim`` of the model bench at ff_cold, schematic). The
linearised loops now take each temperature's lock points in the ranges that a band search at that temperature sets,
which are measured at vmid at -40, the corner's and 125 C, and the model fits each ring in every range of those plans;
the edge runs at the corner's temperature keep its own plan. A range chosen at one temperature and held through a drift
to another is the temperature ramp's case. The model bench then meets every row it held before at ff_cold (phase
margins 58.3 and 60.2 deg, bandwidths 1.532 and 1.057 MHz, lock 6.67 us), at tt (ring 1 in ranges 2 and 3, jitter
23.0 ps) and at ss_hot (both rings in range 3), ``signoff sim`` runs of 8aa9e49 (schematic).

A ring's operating point is not its running bias
------------------------------------------------

The rings_start bench was first one deck of both rings with a 3 us hold at reltol=1e-5, which passed 60 minutes at
tt. One-ring decks of 1 us at tt and code 128, started at their operating point with the bypass open, drifted by 0.10 %
a microsecond at reltol=1e-4, the same with trtol=1 at twice the CPU, 0.047 % at 1e-5 and 0.71 % at the default reltol
with trtol=1, and cost 150 to 407 CPU-s (schematic). The 0.047 % is not the solver's: once the ring runs, the means of
its diode nodes sit about 2.8 mV (vq) and -1.7 mV (vm) from their DC values, and the free filters follow them with
their 46 us, which with the gates' gains of -1580 and 2510 MHz/V gives 0.047 % a microsecond. The product's hold with
the bypass closed removes it. The bench now runs each ring on its own, with the other held disabled: from enable with
the bypass closed at 1e-4, because the closed bypass bleeds the solver's error off the filters, and the band steps
from the operating point with the bypass open at 1e-5, where that drift moves a step's reading by about 0.003 %.

The bypass at ss_hot
--------------------

The bypass was sized at tt, where each ring comes within 0.01 % 3.2 to 3.4 us after enable with it closed
(``rings_start`` at tt, ``signoff sim`` of b74988d, schematic). Runs of the bench's start deck at ss_hot, range 3,
with the bypass held 6 us read ring 2 within 0.01 % only at 5.99 us and ring 1 still 0.016 % off. vpf follows vq
within 0.03 mV by 3 us, but vnf trails vm by 13.6, 6.2, 2.9 and 1.6 mV at 3, 4, 5 and 5.9 us, a time constant of
about 1.35 us: the nmos bypass, its gate at 1.71 V, passes vm at 0.81 V with its body at ground and little overdrive.
Not fixed yet: either the sequencer holds the bypass about 14 us, or a wider or low-threshold nmos bypass, whose
channel charge at the opening must then be checked against the 0.01 % settling, shortens it.

The second flop at slow and cold
--------------------------------

The mixer row's fit of the second retiming flop took its clock-to-q at 1, 0.1, 0.01 ps and less past its switching
point, and only the points within 0.11 ps and under half a ring-2 period, where its master decides before the clock
falls. At ss, 1.71 V, -40 C the master takes 1.10 ns at 0.1 ps and 1.14 ns, past half the period, at 0.056 ps (a
run with finer points below 0.1 ps), so one point qualified and the crossings run gave no figure (clean-clone CI run of 4014db3). The sweep now adds 0.32, 0.18
and 0.032 ps and the fit reaches to 0.32 ps: three points, a time constant of 121 ps with a residual of 7.5 ps, and a log10
MTBF of 2.75 years against the row's 1. At the other corners the row moved by under 0.3 (``signoff sim`` runs of the
mixer bench at tt, ss_hot, ff_cold, ss_rc_low and ss_cold, schematic). Past the clock's fall the master follows its
settled input, so the output resolves 1.14 to 1.25 ns after the edge down to 1e-16 s, and the figure, which gives the
second flop the whole period at its high-phase time constant, is the slower reading.

Ring 2's walk from code 0
-------------------------

The first SEARCH2 walked ring 2's bank upward from code 0 in steps of eight. At code 0 ring 2 runs 109 to 119 MHz
below ring 1, so at N2 = 2 divn2 makes 54 to 59 million edges a second, faster than the 32 MHz toggle samplers can
count, and its count aliased to 14 to 29 edges in 96 cycles against 32 at the target. Channel 83's search failed
there at tt, ss_hot and ff_cold in the logic bench of 678a391 (RTL and transcription alike). Ring 2's code is now
predicted by a second approximation on ring 1 in ring 2's range, since the two rings are the same cell, and the walk
starts eight codes below that prediction, where divn2 runs at most a few megahertz above its target.

The same change let a ring 2 far above ring 1 end its walk on a false match: divn2 counts |f1 - f2|, which falls
again as ring 2 rises past ring 1, and the logic bench's failing-search case (ring 2 scaled by 1.31) closed loop 2 at
640 MHz against ring 1's 480. The walk now fails past eight codes above the prediction, and the case reports
cal_fail (run of 13c38f5).

A loss read from a band step
----------------------------

The first lock detector declared a loss on moves of one in two windows in a row, whatever their signs. A band step in
lock moves PFD2's edges by up to a quarter of a period for a few microseconds (design review, row 22), which can
carry a divider edge across the falling-edge sampling point and back, so one window reads a move of one and the
next a move of one the other way. A loss now needs two moves of one the same way, and the smoke test's wobble of one
edge each way in turn (``make logic-smoke``) keeps lock, where the first rule lost it.

Ring 2's walk against a mismatched ring 1
-----------------------------------------

Ring 2's code was predicted by a second approximation on ring 1 in ring 2's range, because the two rings are the same
cell, and ring 2 was walked one code at a time from eight codes below the prediction to eight above, about 1 to 1.6 %
of frequency. Mismatch does not keep the rings that close. With both rings in one deck and their real loads (the
``rings_match`` bench, three fixed-seed samples at each sign-off corner, schematic), ring 2 ran -6.2 to +8.4 % from
ring 1 at code 128 and vmid over the four coarse ranges, and the control logic's transcription on the model's plant,
with ring 2 set from ring 1 by each sample's ratios, failed 64 of the 90 searches from reset, with failures in seven
of the nine runs (``signoff sim`` of the bench on the tree of 5a11e98 with the bench's files and the plant's scales by
range added).

Each ring sets its stage current through its own small mirror devices. Transient runs of both rings at tt, range 2 and
code 160, with one device of ring 2 at a time moved by its own sigma (a source in series with its gate, or its
resistor lengthened), put 60 % of the variance in the filtered headers' diode (xmqd), 19 % in its copy into the nmos
diode (xmqc), 12 % in the range piece switched in at range 2 (xmqr0) and 7 % in the nmos diode (xmnm), 3.5 % of
frequency for one ring and 4.9 % for the ratio. The netlists also gave a device of m parallel copies the mismatch of
a single copy, because the kit's models divide it by mult, which was left at 1. Every such device of the ring and the
bias block now carries mult equal to m, as the kit's own symbols write it, which changes no nominal figure.

Ring 2's walk now starts an eighth below its target, steps by 8 codes up while divn2 counts above its target and
down while it counts at most it, then goes up by one, and changes coarse range at either end of the bank. divn2 is
counted on both clock edges, so a ring 2 far below its target cannot alias to a match. In the transcription on the
logic bench's tables the walk locked every channel at every sign-off corner for ring 2 from 0.85 to 1.25 times ring 1.
