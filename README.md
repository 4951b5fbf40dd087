# DIORC

DIORC is a dual-loop integer-N frequency synthesizer IP in SKY130 at 1.8 V. It makes the 400 to 448 MHz local
oscillator of a sub-GHz transceiver from a 32 MHz crystal, on a 5.333 MHz channel grid (k = 75 to 84). The primary
loop locks ring 1 to N1 x 16 MHz. A TSPC flip-flop samples ring 1 with ring 2 and so produces their difference, which
the secondary loop locks to N2 x 10.667 MHz. Ring 2 is the output, at (16/3)(3 N1 - 2 N2) MHz.

```
ref_in ──► refdiv ──► 16 MHz ─────────► PFD1 ─► CP1 ─► LF1 ── vctrl1 ──► RING 1 ──┬──► divn1 ÷N1 ──► PFD1
 32 MHz          └──► 10.667 MHz ──┐                                  432..480 MHz │
                                   ▼                                               ▼ d
                 PFD2 (swapped) ◄── divn2 ÷N2 ◄──────── f1 − f2 ────────── MIXER (TSPC sampler + static retiming)
                   │                                                               ▲ clk
                   ▼                                                               │
                  CP2 ─► LF2 ── vctrl2 ──► RING 2 ──► OUTBUF ──┬───────────────────┘
                                         400..448 MHz          └──► out
```

Every block is a hand-written SPICE subcircuit under `spice/`, with the top of the analog core in
`spice/diorc_core.sp`. The benches are plain ngspice decks under `benches/`, run by `scripts/bench.py`. The design,
its changes from the original thesis and its results are in `doc/`.

## Results

Every figure below is from the schematic netlists simulated in ngspice 45 with the SKY130 models, except those of the
loop dynamics, which come from the edge-by-edge model fed by schematic runs at the same corner. Nothing is drawn or
extracted yet. The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, high resistors and capacitors) and
ff_cold (ff, 1.89 V, -40 C, low resistors and capacitors). Every figure comes from one run, `signoff run
signoff/diorc.toml`, made by `.ci/run` on a clean clone of commit 9358d7c on 2026-12-21 with the stock ngspice 45.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Ring 1, slowest band at 0.4 V (MHz) | at most 432 | 292.0 | 238.2 | 356.0 |
| Ring 1, fastest band at 1.3 V (MHz) | at least 480 | 547.6 | 499.1 | 584.3 |
| Ring 1, least overlap of adjacent bands (%) | at least 3 | 6.22 | 4.90 | 7.11 |
| Ring 2, slowest band at 0.4 V (MHz) | at most 400 | 292.1 | 238.2 | 356.1 |
| Ring 2, fastest band at 1.3 V (MHz) | at least 448 | 547.6 | 499.1 | 584.3 |
| Ring 2, least overlap of adjacent bands (%) | at least 3 | 6.28 | 4.90 | 7.11 |
| Ring 1 at vmid, slowest band, worst of -40 and 125 C (MHz) | at most 432 | 309.5 | 244.5 | 398.5 |
| Ring 1 at vmid, fastest band, worst of -40 and 125 C (MHz) | at least 480 | 525.4 | 488.5 | 566.6 |
| Ring 2 at vmid, slowest band, worst of -40 and 125 C (MHz) | at most 400 | 309.5 | 244.5 | 398.5 |
| Ring 2 at vmid, fastest band, worst of -40 and 125 C (MHz) | at least 448 | 525.4 | 488.6 | 566.7 |
| Largest band step, ring 1 (%) | 0.3 to 0.4 | 0.414 | 0.485 | 0.303 |
| Largest band step, ring 2 (%) | 0.3 to 0.4 | 0.362 | 0.465 | 0.331 |
| divn1 miscounts at ring 1's fastest band and 1.3 V | 0 | 0 | 0 | 0 |
| Pump mismatch, worst of the four current settings (%) | at most 3 | 0.19 | 0.92 | 0.12 |
| Pump mismatch, worst of 10 mismatch samples at tt (%) | at most 3 | 1.55 | | |
| Icp R, largest departure from its design value (%) | at most 10 | 0.16 | 4.91 | 5.13 |
| Mixer retiming flop, regeneration time constant (ps) |  | 44.7 | 61.3 | 26.1 |
| Mixer retiming flop, log10 of the mean time between failures (years) | at least 1 | 7.8 | 2.5 | 21.9 |
| PFD cycles with a missing, extra or stuck pulse in a 166-cycle slip of +-10 ns | 0 | 0 | 0 | 0 |

The rows of the ring sweeps and the pump limits are the specification's. The vmid, divn1, Icp R, mixer and PFD rows
are the project's own, tighter than the specification asks. The Icp R row holds each pump reference times the loop
filter's resistor to the plan's 10 %, because the references are a quarter of vdd across xhigh_po, so the supply
corners alone move them 5 %. The jitter, temperature-ramp, logic and flow rows are not measured yet and are listed in
`signoff/pending` with every other open item.

### Loop dynamics

The loop dynamics, spurs and lock time come from the edge-by-edge model in `model/`, run by the `model` bench, which
first measures at the corner what the model needs. Ring 2 runs with its real loads on a staircase of control voltage
at codes 0 and 255 at -40 C, the corner's temperature and 125 C, which also gives the time constant by which its
frequency follows a control step, and on a staircase of band codes at vmid (ring 1 is ring 2 scaled by their ratio at
one code). At the same three temperatures the bench measures each pump's up, down and idle currents over 0.4 to 1.3 V
and the charge of a pulse pair as long as the detector's overlap, each filter's R, CA and CB from an AC fit, and the
control node's own capacitance with the ring running and both monitors clocked. The detector's overlap and the
mixer's and dividers' delays are measured at the corner's temperature. Between detector events the model advances
each filter in closed form. Each ring's frequency follows the filter's voltage through its measured lag (one state a
ring, also in closed form), and its phase integrates that frequency. The mixer output rises two ring-2 rises after the
first ring-2 rise that finds ring 1 high, and divn2 counts those rises.

Phase margin and bandwidth come from the linearised loops with half a comparison period of delay and each ring's lag
as a pole, at every channel, every band whose lock voltage lies in the tracking window (0.55 to 1.15 V, scaled with
the supply) and -40, 125 C and the corner's own temperature, each with the pumps, filters and control node of that
temperature. The lock time is the time after which both detectors' errors stay within 2 % of their periods and each
ring's mean frequency from then to the end of the run lies within 100 ppm of its target, from the preset bands at
vmid and three seeded start phases on every channel. The spurs are read from the output phase over 3 us in lock,
after 8 us to settle, with the pump mismatch raised to 3 %, the limit of the pump row, so that every mismatch sample
is covered.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Loop 1 phase margin, least (deg) | at least 50 | 59.7 | 61.7 | 56.9 |
| Loop 2 phase margin, least (deg) | at least 50 | 62.4 | 64.5 | 59.1 |
| Loop 1 closed-loop bandwidth, largest (MHz) | at most 1.6 | 1.20 | 0.97 | 1.37 |
| Loop 2 closed-loop bandwidth, largest (MHz) | at most 1.07 | 0.83 | 0.67 | 0.94 |
| Ring 1 gain at the lock points, least to largest (MHz/V) | | 26.2 to 40.2 | 24.2 to 35.6 | 26.3 to 42.3 |
| Ring 2 gain at the lock points, least to largest (MHz/V) | | 23.8 to 37.6 | 21.6 to 33.6 | 24.0 to 39.2 |
| Lock time, worst of 10 channels and 3 start phases (us) | at most 20 | 5.9 | 7.2 | 4.2 |
| Spur at 16 MHz, worst channel (dBc) | at most -35 | -71.8 | -68.7 | -62.1 |
| Spur at 10.667 MHz, worst channel (dBc) | at most -35 | -69.9 | -67.1 | -69.3 |
| Largest spur up to 50 MHz, worst channel (dBc) | stretch: at most -40 | -35.1 | -33.2 | -33.8 |
| Offset of the largest spur (MHz) | | 1.33 | 2.67 | 1.00 |
| Linearised loop 1 against the edge model, vctrl1 peak after a 0.5 ns step (%) |  | 5.9 | 3.3 | 7.2 |
| Linearised loop 2 against the edge model, vctrl2 peak after a 0.5 ns step (%) |  | 13.9 | 6.8 | 17.1 |

The largest spur up to 50 MHz lies at 1.0 to 2.7 MHz (channel 81 at tt and ff_cold, 76 at ss_hot) and misses
the stretch row at every corner. It is taken to be loop 2's staircase dither. In development runs of the model on
channel 80, PFD2 stepped between two values one ring-2 period apart, and a step every five to eight comparisons puts
a line at 1.3 to 2.1 MHz. The worst channels' runs were not read comparison by comparison.

The filters were redesigned for the ring gain measured at every lock point and the control node's capacitance:

| Filter | R (kOhm) | CA (pF) | CB (pF) | Control node (pF) | Pump (uA) |
|---|---|---|---|---|---|
| Loop 1 | 165 | 7.11 | 0.057 | 0.175 | 20 |
| Loop 2 | 33.9 | 48.5 | 0.81 | 0.175 | 2.5 x N2 |

R, CA, CB and the node are the model bench's fits at tt and 27 C. The first cut had 244 kOhm, 5.2 pF and 0.25 pF
for loop 1 and 48.7 kOhm, 34 pF and 2.27 pF for loop 2. With the ff_cold parameters of a `signoff sim` run of the
model bench (commit 8f6cc15) and those filters as the bench's AC fit measured them at ff_cold, the linearised loops
gave loop 1 44.0 degrees and 1.81 MHz and loop 2 47.2 degrees and 1.36 MHz, so all four rows failed before the
redesign. Each ring's lag (9.75 to 16 ns over the corners and temperatures) cost loop 1 2.7 degrees and loop 2 1.65
degrees at tt in development runs of the model bench with the lag set to zero beside it.

### Lock

The specification accepts two runs in place of one closed loop on transistors, and both must hold.

The settling run (`settle` bench) has behavioural rings and divn1 and every other block on transistors: the mixer,
divn2, refdiv, both detectors, pumps and filters, the bias and both monitors. Each behavioural ring is fitted at the
corner to runs of the ring with its real loads, its node is made from its integrated phase, and its control node
carries the ring's own control-input devices on transistors, so that the node has the whole core's capacitance.
The behavioural divn1 takes its delay from the completing ring-1 rise, its pulse width and its edges from divn1 on
transistors, run inside the bench at the corner with its real loads. The run starts from the preset bands at vmid
with first phase errors of about 0.1 ns (loop 1) and -4.5 ns (loop 2), runs 6 us at channel 80 in steps of at most
60 ps, and reads the output's mean frequency over the last 2 us. Every mixer output cycle is checked against the
rings' integrated phases, and every divn2 period against N2. A second run starts loop 1 alone with vctrl1 and its
filter at 1.7/1.89 of the supply and reads ring 1's frequency over the last 1 us of 10 us.

The transistor run (`loop` bench) is the whole core at channel 80, started in lock by the bench alone (the
reference's delay, the ring nodes held by `.ic`, the rings' start control voltages and the dividers' release). At a
fixed time the reference steps its phase by about 1.2 ns, and the run goes on for at least 15 comparisons of loop 1
and 10 of loop 2. Divider edges are paired with reference edges in order from the start, so a slip reads as an
error of a period or more, and every comparison after the step at or past a quarter period counts as a slip. Every
divider period from the release to the end of the run is counted, missing ones included. Each loop's filter charge,
the control node included, must move against its error. The bench then measures the model's parameters with the
`model` bench's own functions in its own run folders, and the model sizes the step from a trial step so that PFD2's
peak comes to 60 % of a quarter period. The bench fails if the model puts it at a quarter period or more. The model
runs at the transistor run's band codes from its own first comparisons through the same step. The agreement is
each control voltage's peak deviation and the rms difference of the two responses over reference-period means from
the step to the end, each relative to the transistor run's peak deviation. The peak times are printed only, because
loop 2's staircase leaves a broad, uneven top.

| Figure | Run | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Output frequency error over the last 2 us (ppm) | settle | at most 100 | 10.7 | 45.7 | 0.8 |
| Mixer cycles read wrong against the rings' phases | settle | 0 | 0 | 0 | 0 |
| divn2 periods whose count differs from N2 | settle | 0 | 0 | 0 | 0 |
| Ring 1 error over the last 1 us of the recovery from 1.7/1.89 vdd (ppm) | settle | at most 100 | 0.9 | 3.6 | 1.4 |
| divn1 delay, its bench on transistors and the behavioural divider (ps) | settle | | 252 and 256 | 326 and 329 | 200 and 205 |
| Control node, whole core and settling run (pF) | settle | | 0.175 and 0.175 | 0.175 and 0.176 | 0.177 and 0.177 |
| Divider periods miscounted or missing from the release to the end | loop | 0 | 0 | 0 | 0 |
| Comparisons after the step at or past a quarter period | loop | 0 | 0 | 0 | 0 |
| Loops not corrected the right way, or with too few comparisons | loop | 0 | 0 | 0 | 0 |
| Comparisons after the step, loop 1 and loop 2 | loop | at least 15 and 10 | 17 and 11 | 16 and 11 | 17 and 11 |
| Pump gain fitted from the filter charge, loop 1 and loop 2 (uA) | loop | | 18.3 and 4.95 | 14.8 and 3.92 | 23.8 and 5.98 |
| Loop 1's first comparison from its reference (ps) | loop | about 60 | 5.3 | 1.1 | -9.4 |
| Loop 2's first comparison from its reference (ns) | loop | 1.875 (2 %) | 0.63 | 0.86 | 0.59 |
| Reference phase step (ns) | loop | | 1.19 | 1.18 | 1.20 |
| PFD2 peak after the step (ns) | loop | under 23.4 | 13.9 | 16.3 | 16.0 |
| vctrl1 peak deviation (mV) | loop | | -52.6 | -49.3 | -55.0 |
| vctrl1 peak, time after the step (ns) | loop | | 121 | 161 | 72 |
| vctrl2 peak deviation (mV) | loop | | -28.5 | -29.6 | -31.7 |
| vctrl2 peak, time after the step (ns) | loop | | 483 | 734 | 306 |
| Model's PFD2 peak for the chosen step (ns) | loop (model) | under 23.4 | 14.0 | 14.1 | 13.9 |
| Model's vctrl1 peak deviation (mV) | loop (model) | | -54.2 | -51.8 | -58.4 |
| Model's vctrl1 peak, time after the step (ns) | loop (model) | | 120 | 144 | 72 |
| Model's vctrl2 peak deviation (mV) | loop (model) | | -28.8 | -26.8 | -30.0 |
| Model's vctrl2 peak, time after the step (ns) | loop (model) | | 480 | 567 | 419 |
| vctrl1 peak, model against transistors (%) | loop | | 2.9 | 5.2 | 6.2 |
| vctrl1 rms difference over period means, against the transistor peak (%) | loop | | 11.0 | 15.8 | 5.6 |
| vctrl2 peak, model against transistors (%) | loop | | 0.9 | 9.5 | 5.2 |
| vctrl2 rms difference over period means, against the transistor peak (%) | loop | | 12.5 | 15.1 | 4.3 |
| Model against transistors, worst of the four above (%) | loop | at most 20 | 12.5 | 15.8 | 6.2 |
| Supply power (mW) | loop | at most 20 at tt | 5.41 | 4.60 | 6.66 |

Loop 2 corrects in steps of one ring-2 period, because the mixer output moves only between ring-2 edges, and in
its last step it dithers like a bang-bang loop. That dither, and not a miscount, sets the settling run's frequency
error.

The model's largest difference from the transistors is the rms of loop 1 at ss_hot. In a development run of the
core at ss_hot with the pumps on, nothing compared and the control voltages left where they started, ring 1 sped
up by about 960 ppm and ring 2 by about 740 ppm over the 1.2 us after the operating point. The transistor loops
follow that drift by lowering their control voltages, and the model, which starts from settled rings, does not.
Its source is not found yet (the bias loop's dominant-pole capacitor is one candidate).

### Ring phase noise

ngspice has no periodic noise analysis, so the `noise` bench estimates each ring's phase noise on the schematic from
impulse sensitivities and .noise. Each ring runs with its real loads at the top of its range (ring 1 at 480 MHz, ring
2 at 448 MHz), where the bank adds the least capacitance and a given noise charge moves the phase furthest. Its band
comes from the band search at vmid, and its control voltage from a secant search corrected once on a ring settled for
40 ns.

One transient a ring, from the operating point at 200 steps a cycle, kicks stage 0's output node (n0), header source
(h0) and footer source (s0) with 15 ps charge pulses of 0.5 % of the stage's charge swing at 11 phases each. Two of
those phases are kicked again at 1 %, which gives the linearity figure, and the node behind the largest band unit that
the code switches in is kicked at 4 phases. Each phase shift is the step in the crossing times of n2 at the kick,
fitted together with the ring's slow drift. The same transient gives every terminal voltage of the stage's devices at
24 phases of one cycle, and .noise of a copy of each device held at those voltages gives its drain current noise,
split into white and 1/f parts. A device's sensitivity is that of its drain node less that of its source node. The
five stages are identical, so stage 0 is counted five times. Gate noise and the tap inverters' own noise are left out,
and a switch behind a unit that is switched out takes the output node's sensitivity, an upper bound for a device that
carries no current.

The bias path (bias core, the ring's mirror diodes and its current shares) is common to all five stages and moves the
frequency directly. It is measured apart, as .noise at the operating point of the sum of the gate nodes' voltages
(the control path's vp and vn and the filtered vpf and vnf), each weighted by the ring's frequency gain to that node
with the other gates held. A current into each gate node in turn gives those gains (1 uA into vp and vn, 20 uA into
vpf and vnf, which the transient decks hold at their diodes through 200 ohm). vn follows vp through its copy device,
so the gains are solved from all the injected runs together. The .noise runs keep the 14 kHz filter in place. Each corner's run folder holds `ringN_noise_curve.txt`,
L(f) by source, for the plot.

The figures below are from `signoff sim signoff/diorc.toml noise` at each corner, run alone on this kind of machine
(schematic). The frequency is read 32 to 40 ns after the start, where the ring still runs up to 0.3 % fast. The
reference run took 11.6 s of CPU beside them, which puts the bench at 16.0 to 17.8 reference runs.

| Figure | Ring | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Band code | 1 | 218 | 249 | 171 |
| Band code | 2 | 192 | 230 | 130 |
| Control voltage (V) | 1 | 0.925 | 0.975 | 0.875 |
| Control voltage (V) | 2 | 0.915 | 0.997 | 0.886 |
| Frequency after the lead-in (MHz) | 1 | 480.7 | 481.3 | 480.6 |
| Frequency after the lead-in (MHz) | 2 | 448.5 | 448.8 | 448.5 |
| L(10 kHz), total (dBc/Hz) | 1 | -27.2 | -29.0 | -25.8 |
| L(10 kHz), total (dBc/Hz) | 2 | -27.7 | -29.4 | -26.5 |
| L(100 kHz), total (dBc/Hz) | 1 | -55.3 | -57.0 | -54.1 |
| L(100 kHz), total (dBc/Hz) | 2 | -55.8 | -57.3 | -54.8 |
| L(1 MHz), total (dBc/Hz) | 1 | -82.0 | -83.1 | -81.4 |
| L(1 MHz), total (dBc/Hz) | 2 | -82.5 | -83.4 | -81.9 |
| L(1 MHz), stages (dBc/Hz) | 1 | -100.7 | -102.1 | -101.5 |
| L(1 MHz), stages (dBc/Hz) | 2 | -102.2 | -102.4 | -100.6 |
| L(1 MHz), bias path (dBc/Hz) | 1 | -82.1 | -83.2 | -81.4 |
| L(1 MHz), bias path (dBc/Hz) | 2 | -82.5 | -83.4 | -82.0 |
| L(10 MHz), total (dBc/Hz) | 1 | -109.1 | -110.2 | -108.5 |
| L(10 MHz), total (dBc/Hz) | 2 | -109.6 | -110.5 | -108.9 |
| Stages' flicker corner (kHz) | 1 | 281 | 151 | 329 |
| Stages' flicker corner (kHz) | 2 | 188 | 171 | 390 |
| Footers' share of the stages at 1 MHz (%) | 1 | 84 | 80 | 82 |
| Footers' share of the stages at 1 MHz (%) | 2 | 71 | 77 | 79 |
| Headers' share (%) | 1 | 8 | 11 | 6 |
| Headers' share (%) | 2 | 8 | 11 | 4 |
| Band switches' share (%) | 1 | 2.9 | 0.0 | 7.4 |
| Band switches' share (%) | 2 | 14.4 | 4.2 | 13.5 |
| Kick linearity, worst departure (%) | 1 | 14.9 | 16.0 | 8.3 |
| Kick linearity, worst departure (%) | 2 | 11.5 | 14.5 | 9.0 |
| Gain to vp, vn held (MHz/V) | 1 | -1663 | -1136 | -1707 |
| Gain to vp, vn held (MHz/V) | 2 | -1637 | -1178 | -1942 |
| Gain to vn, vp held (MHz/V) | 1 | 2460 | 1962 | 3199 |
| Gain to vn, vp held (MHz/V) | 2 | 2290 | 1854 | 2821 |
| Supply pushing (MHz/V) | 1 | -203 | -97 | -268 |
| Supply pushing (MHz/V) | 2 | -186 | -91 | -235 |
| Bench CPU (s) | both | 196 | 186 | 207 |

The specification's -99 dBc/Hz at 1 MHz (rows ring1_noise and ring2_noise) is missed at every corner by 15.6 to 17.6 dB,
and the bias path alone accounts for it. The stages alone meet it by 1.6 to 3.4 dB, and most of their noise is the
footers' flicker.

### CPU

`.ci/run` first makes the reference run, a short transient of a frozen copy of ring 2 and its bias at tt on one
ngspice thread, and then prints the CPU time of every bench and corner in seconds and as a multiple of that run (a
deck bench gives its one ngspice thread's elapsed time). The copy is frozen so that the unit does not move when the
ring is redesigned. Each budget is the seconds of the plan's budget table divided by 16.0 s, the reference run's CPU
on this kind of machine with the ngspice build of the design sessions. In the run above the reference took 20.3 s
with the stock ngspice 45, and the figures are in reference runs:

| Bench | Budget | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| blocks | 56.2 | 54.0 (1095 s) | 47.2 (956 s) | 50.3 (1020 s) |
| model | 37.5 | 46.4 (940 s) | 36.3 (736 s) | 36.6 (742 s) |
| settle | 75.0 | 168.9 (3424 s) | 157.0 (3183 s) | 180.9 (3666 s) |
| loop | 93.7 | 75.4 (1528 s) | 73.3 (1485 s) | 86.7 (1757 s) |
| cp | 11.2 | 3.9 (79 s) | 3.7 (75 s) | 6.1 (123 s) |
| cp, worst of 10 mismatch samples at tt | 11.2 | 7.4 (149 s) |  |  |
| mixer | 11.2 | 3.9 (80 s) | 3.9 (78 s) | 4.3 (87 s) |
| pfd_slip | 11.2 | 10.3 (210 s) | 9.3 (188 s) | 7.1 (144 s) |
| bias | 11.2 | 4.0 (81 s) | 4.9 (99 s) | 7.3 (147 s) |
| noise | 18.7 | not in that run | | |
| model, rerun by the pump2_units fault | 37.5 | 41.5 (841 s) | 32.0 (648 s) | 33.6 (680 s) |

The whole `.ci/run` took 70 minutes and 404 minutes of CPU on 8 cores, with nothing else on the machine. Its longest
chain is the settle bench, whose 6 us settling runs took about 45 minutes each, and the bench is over its budget at
every corner (`cpu` in `signoff/pending`). The `model` bench is just over its budget at tt, and the pump-units fault
reruns it at every corner after the benches (296 s of the run's wall time). The reference run does not scale like
the settling deck between ngspice builds: the design sessions' build ran the settle bench at tt in 924 s alone and
1499 s beside other benches, where the reference takes 11 to 16 s.

Each lever was measured on this kind of machine with ngspice run as signoff runs it, in HSPICE compatibility as the
kit asks:

| Lever | Bench | Measured | Kept |
|---|---|---|---|
| Ring loads cut to the input stages they drive, each code read for about one period from all five stage nodes, steps sized from each part's fastest code | blocks | 4279 to 5025 s a corner in the first cut, 796 to 844 s run alone | yes |
| KLU | settle | 6 to 14 % of the settling run (300 ns at tt) | yes |
| KLU | loop | 1.1 to 1.0 s of CPU a nanosecond of the core at tt | yes |
| KLU and straight gmin stepping at each sweep point | cp | 73 to 51 s at tt, every current the same to 1e-11 | yes |
| Both end bands of each band search side by side, each later guess with its neighbours, the fits on six workers | settle | no CPU; with the pump deck's lever, the settling runs start 11 to 12 minutes into the sign-off run instead of 18 to 21 | yes |
| 120 ps steps in the settling run | settle | 2340 to 1680 s at tt | no: three mixer cycles read wrong at ff_cold |
| 80 ps steps in the settling run | settle | 11 % fewer iterations (200 ns at tt) | no: mixer and divn2 edges move up to 43 ps from a 40 ps run, twice as far as with 60 ps |
| ngspice device bypass | settle | 17 % (200 ns at tt) | no: in the transistor core it moved ring 1 by a whole cycle in 200 ns |
| 300 ps steps in the recovery run | settle | 23 % fewer points (10 us) | no: a DN pulse at ff_cold with no divider edge before it |
| 500 ps steps in the recovery run | settle | about 42 % fewer points | no: loop 1 did not recover at tt (12600 ppm) |
| 500 ps steps | pfd_slip | 118 to 48 s at ff_cold | no: 60 of 166 cycles failed at tt |
| Gear integration | settle | 34 % more iterations | no |
| Rings for the model from one staircase of control voltage a band and temperature and one of band codes, in place of single runs | model | 278 s at tt for 7 levels at codes 0 and 255 at three temperatures and 9 codes, where a single run costs 14 to 19 s a point | yes |
| The loop bench's model parameters measured at the corner's own temperature alone, the only one its comparison runs at | loop | 425 to 185 s of the bench's start at tt (session build), every figure the same | yes |


![Ring band sweeps at tt](doc/plots/tuning_tt.png)

![Control voltages in the settling run at tt](doc/plots/lock_tt.png)

## Running it

The project needs ngspice 45, Python 3 with the venv module, and `signoff`, the sign-off command installed on the
design machines (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, `signoff/pending`.

On a fresh machine:

    make test     # the tests of the measurements and the model
    make lock     # both lock runs at the typical corner: settle, then loop
    make model    # the model bench at the typical corner
    make check    # the tests, then signoff run on every configuration in signoff/

Every target first builds `build/venv` from `requirements.txt` (NumPy, pytest, Matplotlib) and puts it first on the
path of the benches. `.ci/run` builds the same venv, times the reference run, runs `make check`, prints the CPU
time of each bench and corner in seconds and in reference runs, and prints `signoff/pending`.
