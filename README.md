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

### Core ports

The analog core (`diorc_core`) is driven by the control logic through these ports. Logic levels are 0 V and vdd.

| Port | Direction | Function |
|---|---|---|
| `ref_in` | in | 32 MHz crystal clock |
| `clk` | in | monitor clock of both vcmon comparators |
| `en_bias`, `en_ring` | in | bias block and both rings enabled when high |
| `fast` | in | both rings' bias-filter bypass closed when high, held by the sequencer after enable until the filtered gates have settled |
| `range1_1`, `range1_0`, `range2_1`, `range2_0` | in | each ring's coarse range, 0 (slowest) to 3, set by the band search before the bank |
| `band1_7` to `band1_0`, `band2_7` to `band2_0` | in | each ring's band code, 0 (slowest) to 255 |
| `en_cp1`, `en_cp2`, `preset1`, `preset2` | in | each pump enabled, and its control node preset to vmid |
| `clr1`, `clr2` | in | each detector held clear (UP and DN low) while high, until its loop closes |
| `rst_div` | in | refdiv, divn1 and divn2 held in reset while high |
| `n13` to `n10`, `n21`, `n20` | in | N1 - 16 and N2 - 2 |
| `out` | out | ring 2 through the output buffer |
| `tog1`, `tog2` | out | divider toggles for the counters of the control logic |
| `hi1`, `lo1`, `hi2`, `lo2` | out | each control voltage above or below its tracking window |

Each ring's coarse range switches two pieces into its filtered and vctrl diodes, so every stage's current steps by
1.17 to 1.29 a range while the bank's step in capacitance is unchanged. A switched-out band unit's plate is held by a
clamp from its band bit and a sink of about 25 nA. The benches set each channel's range as the band search does: at
vmid, the range whose bank holds the channel's target farthest inside (`plan_ranges` in `scripts/rings.py`), and then
search the bank in it. A bench at one channel runs each ring in that channel's range (`use_channel`).

### Control logic

The control logic in `rtl/` (SystemVerilog, top `diorc_ctrl`) runs on the 32 MHz reference and drives every control
port above. Its algorithm, port list and cycle timing are described in the control logic reference in `doc/`, and the
edge-by-edge model carries the same algorithm in Python (`model/control.py`).

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | [0] enable, [1] start (reads 0), [2] drift_en, [3] override | 0 |
| 1 | CHANNEL | [3:0] k - 75, from 0 to 9; 10 to 255 refused | 5 |
| 2 | BAND1 | [7:0] ring 1's band code (written for override) | 128 |
| 3 | BAND2 | [7:0] ring 2's band code (written for override) | 128 |
| 4 | STATUS | [0] lock1, [1] lock2, [2] locked, [3] cal_fail, [4] band_limit, [5] busy, [6] refused, [7] lost, [11:8] state | 0 |
| 5 | LOCKCFG | [4:0] lock window in units of 6 reference cycles (1 to 31), [7:5] windows for lock (1 to 7) | 16, 3 |
| 6 | RANGE | [1:0] ring 1's coarse range, [3:2] ring 2's (written for override) | 2, 2 |

A start runs this sequence:

1. POWER: bias, rings and pumps are enabled with both control nodes preset to vmid, the detectors clear and the
   dividers in reset, and the rings' filter bypass is held closed for 448 cycles (14 us), the settling that the
   rings' start needs at ss_hot.
2. RANGE1: ring 1 is counted over 384 cycles at codes 0 and 255 of each coarse range, and the range that holds
   the target farthest inside its ends is kept.
3. BAND1: a successive approximation over the bank of that range, against 192 divn1 edges in 384 cycles, then a
   second one on ring 1 in ring 2's range, against 7/8 of ring 2's target in ring 1's units, which gives the code
   where ring 2's walk starts.
4. CLOSE1: loop 1 closes, and the lock detector waits for three windows of 96 cycles with no move.
5. SEARCH2: ring 2's bank is walked from that code, up by 8 codes while divn2 counts more than 32 edges in 96
   cycles and down by 8 while it counts at most 32, then up by one to the first code with at most 32, so that ring 2
   never passes ring 1. divn2 is counted on both clock edges there, so a ring 2 far below its target cannot alias to
   a match. A bank that ends short of the target moves ring 2 to the next coarse range, from code 0.
6. CLOSE2 and LOCKED: loop 2 closes and locks, and the drift tracker moves a band by one code when a monitor reports
   its control voltage outside 0.55 to 1.15 V for 256 cycles.

A search with no code within its tolerance sets cal_fail, stops the rings and presets both control nodes. A tracker
at code 0 or 255 sets band_limit. A locked loop is lost on a move of two in one window, or of one the same way in two
windows in a row.

## Results

Every figure below is from the schematic netlists simulated in ngspice 45 with the SKY130 models, except those of the
loop dynamics and the jitter, which come from the edge-by-edge model fed by schematic runs at the same corner.
Nothing is drawn or extracted yet. The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, high resistors and capacitors) and
ff_cold (ff, 1.89 V, -40 C, low resistors and capacitors). Every figure comes from one run, `signoff run
signoff/diorc.toml`, made by `.ci/run` on a clean clone of commit 583e34e with the stock ngspice 45, except the
crossings below, which name their own runs, and the ring rows above. Those come from the blocks bench of the
clean-clone `.ci/run` of 4014db3, which has the coarse range and the biased band plates, and the noise rows from
`signoff sim` runs of the noise bench of 8fee74a, because that `.ci/run` stopped the noise bench (design failures,
"Noise bench on the ranged ring"). The same run stopped the model bench at tt and ff_cold; the loop dynamics and the
jitter at tt below come from `signoff sim` runs of the model bench on 8aa9e49, which plans each channel's range, and
the rings' start and band steps from a `signoff sim` run of the `rings_start` bench on b74988d at tt.

| Figure | Limit | tt |
|---|---|---|
| Ring 1 and ring 2 within 0.01 % after enable, bypass opened at 3.5 us (us) | at most 4 | 3.58 and 3.55 |
| Ring 1 and ring 2 within 0.01 % with the bypass still closed (us) | | 3.38 and 3.18 |
| Step in frequency at the bypass opening, ring 1 and ring 2 (%) | | 0.0053 and 0.0034 |
| Largest error 200 ns after a one-unit band step, ring 1 and ring 2 (%) | at most 0.02 | 0.0089 and 0.0094 |

Each ring runs on its own in the `rings_start` bench (the other held disabled), in channel 80's coarse range, ring 1
from code 255 and ring 2 from code 1. The rows are judged at tt alone; at ss_hot the bypass settles far slower
(`rings_start` and `logic` in `signoff/pending`).

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Ring 1, slowest band at 0.4 V, slowest range (MHz) | at most 432 | 240.9 | 201.1 | 287.9 |
| Ring 1, fastest band at 1.3 V, fastest range (MHz) | at least 480 | 656.2 | 561.3 | 746.8 |
| Ring 1, least overlap of adjacent bands (%) | at least 3 | 5.57 | 4.38 | 6.66 |
| Ring 2, slowest band at 0.4 V, slowest range (MHz) | at most 400 | 241.0 | 201.2 | 288.0 |
| Ring 2, fastest band at 1.3 V, fastest range (MHz) | at least 448 | 656.6 | 561.5 | 746.9 |
| Ring 2, least overlap of adjacent bands (%) | at least 3 | 5.61 | 4.37 | 6.67 |
| Ring 1 at vmid, slowest band, worst of -40 and 125 C (MHz) | at most 432 | 252.5 | 205.8 | 318.0 |
| Ring 1 at vmid, fastest band, worst of -40 and 125 C (MHz) | at least 480 | 626.8 | 547.3 | 720.6 |
| Ring 2 at vmid, slowest band, worst of -40 and 125 C (MHz) | at most 400 | 252.5 | 205.8 | 318.0 |
| Ring 2 at vmid, fastest band, worst of -40 and 125 C (MHz) | at least 448 | 626.8 | 547.7 | 722.4 |
| Largest band step at 1.3 V, any range, ring 1 (%) | at most 0.4 | 0.312 | 0.287 | 0.194 |
| Largest band step at 1.3 V, any range, ring 2 (%) | at most 0.4 | 0.226 | 0.272 | 0.198 |
| Least overlap of adjacent ranges at vmid, ring 1 and ring 2 (%) | at least 3 | 17.1 and 17.1 | 32.5 and 32.5 | 3.08 and 3.08 |
| Codes slower than the code below at 1.3 V, both rings | 0 | 0 | 0 | 0 |
| Codes slower than the code below at 0.4 V (spot codes), ring 1 and ring 2 |  | 1 and 1 | 0 and 0 | 10 and 12 |
| Largest change of a code read twice, ring 1 and ring 2 (%) |  | 0.123 and 0.148 | 0.131 and 0.124 | 0.150 and 0.135 |
| divn1 miscounts at ring 1's fastest band and 1.3 V | 0 | 0 | 0 | 0 |
| Ring 1 L(1 MHz) with flicker, at 480 MHz (dBc/Hz) | at most -99 | -102.5 | -102.5 | -101.3 |
| Ring 2 L(1 MHz) with flicker, at 448 MHz (dBc/Hz) | at most -99 | -101.5 | -105.1 | -100.0 |
| Supply pushing at the lock point, ring 1 and ring 2 (MHz/V) |  | -213 and -194 | -111 and -105 | -267 and -240 |
| Output buffer rise and fall into 100 fF, 10 to 90 % (ps) |  | 56.0 and 55.1 | 69.2 and 72.5 | 46.4 and 40.9 |
| Output buffer duty cycle (%) |  | 50.8 | 51.5 | 49.9 |
| Output buffer power at 448 MHz, load included (mW) |  | 0.308 | 0.283 | 0.336 |
| Pump mismatch, worst of the four current settings (%) | at most 3 | 0.07 | 0.26 | 0.07 |
| Pump mismatch, worst of 10 mismatch samples at tt (%) | at most 3 | 1.02 | | |
| Icp R, largest departure from its design value (%) | at most 10 | 0.59 | 4.59 | 5.65 |
| Pump buffer error at 0.4, 1.3 and 1.4 V, worst pump (mV) | at most 10 each | 5.9, 1.7 and 2.9 | 6.9, 2.6 and 6.2 | 6.1, 1.8 and 2.0 |
| Bias reference follower, drain room (mV) | at least 250 | 584 | 605 | 610 |
| Mixer retiming flops, regeneration time constants, first and second (ps) |  | 44.7 and 47.4 | 61.3 and 66.5 | 26.1 and 28.9 |
| Mixer, log10 of the mean time between failures of both retiming flops to divn2 (years) | at least 1 | 26.5 | 15.1 | 53.5 |
| PFD cycles with a missing, extra or stuck pulse in a 166-cycle slip of +-10 ns | 0 | 0 | 0 | 0 |

The rows of the ring sweeps, the pump limits and the rings' L(1 MHz) are the specification's. The vmid, band-step,
divn1, Icp R, pump buffer, reference follower, mixer and PFD rows are the project's own, tighter than the
specification asks. The band step misses
0.4 % at ss_hot at the top of the bank, where a bank linear in capacitance has its largest step (``lsb`` in
`signoff/pending`). The output buffer's and the supply pushing figures have no limit. The Icp R row holds each pump reference times the loop
filter's resistor to the plan's 10 %, because the references are a quarter of vdd across xhigh_po, so the supply
corners alone move them 5 %. The logic and flow rows are not measured yet and are listed in
`signoff/pending` with every other open item.

### Loop dynamics

The loop dynamics, spurs and lock time come from the edge-by-edge model in `model/`, run by the `model` bench, which
first measures at the corner what the model needs. It plans each channel's coarse range at vmid at -40 C, the
corner's temperature and 125 C, as a band search at each temperature would set it. Each ring runs on its own loads,
in every range of those plans, on a staircase of control voltage at codes 0 and 255 at the three temperatures, and on
a staircase of band codes at vmid. The edge runs use the plan at the corner's temperature, the linearised loops each
temperature's own. Each control step inside the tracking window gives a lag, the
first-order lag that best fits every stage's crossings on either side of the step with one frequency ramp shared by
them, and the longest is kept. The fit fails at an end of its search or on a flat residual. At the same three temperatures the bench measures each pump's up, down and idle currents over 0.4 to 1.3 V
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
vmid and three seeded start phases on every channel with both detectors clear, and the first seed's phases with both
detectors' UP outputs set and with both DN outputs set, as a start without the clear can leave them. The model takes
each pump's current again every nanosecond while a detector output is high. The spurs are read from the output phase over 3 us in lock,
after 8 us to settle, with the pump mismatch raised to 3 %, the limit of the pump row, so that every mismatch sample
is covered.

The temperature ramp runs channels 75 and 84, the ends of both rings' ranges, on the core's plant (the logic bench's)
driven by the control logic's transcription one reference cycle at a time, with drift tracking on. Each channel starts
from reset at -40 C, and once both loops have locked the temperature rises straight to 125 C over 10 ms and falls back
over 10 ms. The rings, pumps, filters and lags are taken again every 32 reference cycles (1 us) at the profile's
temperature in the middle of that microsecond, each node voltage and phase kept. Every fall of either lock bit counts
as a loss, and each detector's largest error within 5 us after a band step is kept. The run fails if the model raises,
if the loops have not locked 40000 cycles after the start, if a ring runs a code its range's table does not hold, or
if a monitor output stays high or low for more than 264 cycles without a band step. For the ramp the bench measures
each ring's frequency at vmid on every code from three below its lock code at one end of the temperature range to
three above it at the other, in the range the control logic's search sets at -40 C (run on the model first), at -40 C,
the corner's temperature and 125 C. Each range and temperature is one transient stepped code by code as the blocks
bench's spot runs are, with the code staircase's 20 ps time step. The model runs each of those codes at its measured
frequency, straight between the temperatures, and scales the fit in control voltage to it. The search takes ring 2's
range from ring 1's counts, so it can differ from the bench's plan, which reads ring 2's own bank. At ff_cold it sets
range 1 for ring 2 on channel 84 at -40 C, where the plan has range 2.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Loop 1 phase margin, least (deg) | at least 50 | 60.1 | 62.5 | 58.3 |
| Loop 2 phase margin, least (deg) | at least 50 | 62.3 | 63.3 | 60.2 |
| Loop 1 closed-loop bandwidth, largest (MHz) | at most 1.6 | 1.32 | 0.97 | 1.53 |
| Loop 2 closed-loop bandwidth, largest (MHz) | at most 1.07 | 0.91 | 0.67 | 1.06 |
| Ring 1 gain at the lock points, least to largest (MHz/V) | | 21.9 to 42.9 | 15.7 to 36.0 | 25.0 to 47.0 |
| Ring 2 gain at the lock points, least to largest (MHz/V) | | 19.2 to 41.4 | 15.4 to 34.0 | 22.6 to 44.2 |
| Coarse ranges in use over -40 to 125 C, ring 1 and ring 2 | | 2 to 3 and 2 | 3 and 3 | 1 to 2 and 1 to 2 |
| Lock time, worst of 10 channels and 3 start phases, and UP and DN set (us) | at most 20 | 8.17 | 12.1 | 6.67 |
| Spur at 16 MHz, worst channel (dBc) | at most -35 | -62.1 | -59.1 | -57.2 |
| Spur at 10.667 MHz, worst channel (dBc) | at most -35 | -73.1 | -69.6 | -68.1 |
| Largest spur up to 50 MHz, worst channel (dBc) | stretch: at most -40 | -34.0 | -37.7 | -32.8 |
| Offset of the largest spur (MHz) |  | 2.00 | 1.00 | 1.67 |
| Linearised loop 1 against the edge model, vctrl1 peak after a 0.5 ns step (%) |  | 7.2 | 3.5 | 9.6 |
| Linearised loop 2 against the edge model, vctrl2 peak after a 0.5 ns step (%) |  | 17.4 | 15.4 | 13.2 |
| Ring 1 lag at -40 C, the corner's temperature and 125 C, longest of its ranges (ns) | | 1.92, 2.12, 2.19 | 2.09, 2.32 | 1.77, 1.92 |
| Ring 2 lag at -40 C, the corner's temperature and 125 C, longest of its ranges (ns) | | 1.81, 1.90, 2.09 | 2.17, 2.33 | 1.55, 1.95 |
| Temperature ramp, losses of lock on channels 75 and 84 | 0 | 0 | 0 | 0 |
| Ramp band steps up and down, ring 1 and ring 2, channel 75 | | 0/1, 0/7 | 2/11, 7/18 | 0/13, 0/25 |
| Ramp band steps up and down, ring 1 and ring 2, channel 84 | | 0/6, 0/0 | 0/4, 0/8 | 13/42, 0/7 |
| Largest PFD1 and PFD2 error within 5 us of a ramp band step, worse channel (periods) | | 0.0065, 0.091 | 0.013, 0.169 | 0.0042, 0.067 |
| Largest step between consecutive codes the ramp crosses, ring 1 and ring 2 (%) | | 0.181, 0.179 | 0.265, 0.241 | 0.155, 0.150 |
| Largest departure of those codes from the fit at vmid, ring 1 and ring 2 (%) | | 0.18, 0.26 | 0.10, 0.21 | 0.54, 0.93 |
| Ramp CPU, channels 75 and 84 side by side (s) | | 444, 460 | 563, 519 | 478, 496 |
| Code tables' ngspice CPU (s) | | 448 | 324 | 803 |

These figures come from `signoff sim signoff/diorc.toml model` at each corner on 8aa9e49 (schematic), the first
model with each channel's own coarse range; the clean-clone CI run of that commit's successor repeats them.
The ramp rows come from `signoff sim signoff/diorc.toml model` with MODEL_WORKERS=2 on baef192 at tt and ss_hot and on
9ce7382 at ff_cold (schematic), on a machine shared with other runs. At tt and ss_hot the search set the planned
ranges, so the later commit, which measures the codes in the searched ranges, measures the same codes there. Channel
75 alone in one process took 423 CPU-s at tt. CI runs the model bench with the ramp off (its `ramp` variable), because
the ramp, its code tables and the pump2_units fault's reruns of them would add about 140 CPU-minutes to CI, so the
row stays on the pending list there; `make ramp` runs it at the three corners.

The largest spur up to 50 MHz lies at 1.0 to 2.0 MHz (channel 79 at every corner) and misses
the stretch row at every corner. It is taken to be loop 2's staircase dither. In development runs of the model on
channel 80, PFD2 stepped between two values one ring-2 period apart, and a step every five to eight comparisons puts
a line at 1.3 to 2.1 MHz. The worst channels' runs were not read comparison by comparison.

The filters were redesigned for the ring gain measured at every lock point and the control node's capacitance:

| Filter | R (kOhm) | CA (pF) | CB (pF) | Control node (pF) | Pump (uA) |
|---|---|---|---|---|---|
| Loop 1 | 165 | 7.11 | 0.057 | 0.19 | 20 |
| Loop 2 | 33.9 | 48.5 | 0.81 | 0.19 | 2.5 x N2 |

R, CA, CB and the node are the model bench's fits at tt and 27 C. The first cut had 244 kOhm, 5.2 pF and 0.25 pF
for loop 1 and 48.7 kOhm, 34 pF and 2.27 pF for loop 2. With the ff_cold parameters of a `signoff sim` run of the
model bench (commit 8f6cc15) and those filters as the bench's AC fit measured them at ff_cold, the linearised loops
gave loop 1 44.0 degrees and 1.81 MHz and loop 2 47.2 degrees and 1.36 MHz, so all four rows failed before the
redesign. The earlier staircase fit of the lag could not resolve a step that settles in a few nanoseconds and read 4 to
30 ns. With 30 ns loop 2's bandwidth read 1.071 MHz at ff_cold (model bench of c9fdce2, schematic), and with the
measured lags, 1.4 to 2.0 ns inside the tracking window, 0.944 MHz (model bench of a803399). Below the window the
step from 0.4 to 0.55 V reads 3.4 to 4.5 ns at 27 and 125 C and beyond 8 ns at -40 C at tt, which the model does
not carry.

### Lock

The specification accepts two runs in place of one closed loop on transistors, and both must hold.

The settling run (`settle` bench) has behavioural rings, divn1 and refdiv and every other block on transistors: the
mixer, divn2, both detectors, pumps and filters, the bias and both monitors' comparators. refdiv's inverted outputs
are pulses whose delay, width and edges come from refdiv on transistors with both detectors as loads, run in the
bench at the corner; they drive refdiv's own output inverters and keepers. outbuf keeps its first three stages and
its last stage's gates, and each vcmon its ladder, clocks, comparators and the inverters on their latches, because
nothing in the run reads their outputs. Each behavioural ring is fitted at the
corner to runs of the ring with its real loads, its node is made from its integrated phase, and its control node
carries the ring's own control-input devices on transistors, so that the node has the whole core's capacitance.
The behavioural divn1 takes its delay from the completing ring-1 rise, its pulse width and its edges from divn1 on
transistors, run inside the bench at the corner with its real loads. The run starts from the preset bands at vmid
with first phase errors of about 0.1 ns (loop 1) and -4.5 ns (loop 2), runs 6 us at channel 80 in steps of at most
60 ps, and reads the output's mean frequency over the last 2 us. Every mixer output cycle is checked against the
rings' integrated phases, and every divn2 period against N2. A second run starts loop 1 alone with vctrl1 and its
filter at 1.7/1.89 of the supply and reads ring 1's frequency over the last 1 us of 10 us.

The transistor run (`loop` bench) is the whole core at channel 80, started in lock by the bench alone (the
reference's delay, one node of each ring kicked by `.ic`, the rings' start control voltages, and the dividers'
release, before which both detectors are held clear through their `clr` inputs). At a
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
| Output frequency error over the last 2 us (ppm) | settle | at most 100 | 58.6 | 4.4 | 9.8 |
| Mixer cycles read wrong against the rings' phases | settle | 0 | 0 | 0 | 0 |
| divn2 periods whose count differs from N2 | settle | 0 | 0 | 0 | 0 |
| Ring 1 error over the last 1 us of the recovery from 1.7/1.89 vdd (ppm) | settle | at most 100 | 0.8 | 8.4 | 1.8 |
| divn1 delay, its bench on transistors and the behavioural divider (ps) | settle |  | 252 and 256 | 326 and 329 | 200 and 205 |
| Control node, whole core and settling run (pF) | settle |  | 0.192 and 0.191 | 0.195 and 0.195 | 0.186 and 0.187 |
| Divider periods miscounted or missing from the release to the end | loop | 0 | 0 | 0 | 0 |
| Comparisons after the step at or past a quarter period | loop | 0 | 0 | 0 | 0 |
| Loops not corrected the right way, or with too few comparisons | loop | 0 | 0 | 0 | 0 |
| Comparisons after the step, loop 1 and loop 2 | loop | at least 15 and 10 | 17 and 11 | 16 and 11 | 17 and 11 |
| Pump gain fitted from the filter charge, loop 1 and loop 2 (uA) | loop |  | 18.78 and 5.10 | 14.87 and 3.95 | 23.98 and 6.36 |
| Loop 1's first comparison from its reference (ps) | loop | about 60 | -21.2 | -6.9 | -11.5 |
| Loop 2's first comparison from its reference (ns) | loop | 1.875 (2 %) | 0.58 | 0.84 | 0.59 |
| Reference phase step (ns) | loop |  | 1.01 | 1.17 | 1.02 |
| PFD2 peak after the step (ns) | loop | under 23.4 | 11.8 | 14.0 | 11.7 |
| vctrl1 peak deviation (mV) | loop |  | -43.0 | -47.9 | -44.8 |
| vctrl1 peak, time after the step (ns) | loop |  | 118 | 160 | 72 |
| vctrl2 peak deviation (mV) | loop |  | -24.6 | -24.7 | -25.2 |
| vctrl2 peak, time after the step (ns) | loop |  | 464 | 494 | 397 |
| Model's PFD2 peak for the chosen step (ns) | loop (model) | under 23.4 | 14.1 | 14.1 | 13.8 |
| Model's vctrl1 peak deviation (mV) | loop (model) |  | -48.2 | -52.4 | -49.1 |
| Model's vctrl1 peak, time after the step (ns) | loop (model) |  | 132 | 167 | 72 |
| Model's vctrl2 peak deviation (mV) | loop (model) |  | -28.6 | -27.9 | -27.0 |
| Model's vctrl2 peak, time after the step (ns) | loop (model) |  | 494 | 642 | 306 |
| vctrl1 peak, model against transistors (%) | loop |  | 12.2 | 9.3 | 9.6 |
| vctrl1 rms difference over period means, against the transistor peak (%) | loop |  | 6.2 | 5.4 | 5.2 |
| vctrl2 peak, model against transistors (%) | loop |  | 15.9 | 13.1 | 7.2 |
| vctrl2 rms difference over period means, against the transistor peak (%) | loop |  | 12.9 | 11.1 | 10.8 |
| Model against transistors, worst of the four above (%) | loop | at most 20 | 15.9 | 13.1 | 10.8 |
| Supply power (mW) | loop | at most 20 at tt | 5.69 | 4.84 | 7.03 |

Loop 2 corrects in steps of one ring-2 period, because the mixer output moves only between ring-2 edges, and in
its last step it dithers like a bang-bang loop. That dither, and not a miscount, sets the settling run's frequency
error.

Every transistor deck with a ring starts it from its operating point with one stage node kicked by an .ic, and its
filtered bias gates (vpf, vnf) start at their operating point and run free. The bypass is closed until 1 ns, as
the sequencer closes it at enable, and no source holds a node inside a ring. The switched-out band units' plates are
biased, so the decks no longer start them charged. At ngspice's default reltol the free filters integrate the
solver's charge error and a ring moves by about 0.25 % a microsecond; reltol=1e-4 cuts that about eight times at
about 1.1 times the CPU, and the noise bench's kick deck runs at it. The other decks still run at the default
(`ring_filter_drift` in `signoff/pending`).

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
with the other gates held. A current into each gate node in turn gives those gains (1 uA into vp and vn, 0.3 uA
into vpf and vnf, with the filter's bypass held closed through those runs so that the injected gates settle in a few
nanoseconds). vn follows vp through its copy device, so the gains are solved from all the injected runs together. The
.noise runs open the bypass, as in lock, so the 3.4 kHz filter is in place, and every poly resistor of the ring and
the bias block gets its thermal noise as the jitter section below describes. Each corner's run folder holds `ringN_noise_curve.txt`,
L(f) by source, for the plot.

The figures below are from the run above (schematic, stock ngspice 45). The gate gains to vp and vn are small and
noisy, because the control path carries only 28 uA of about 730 uA in the headers.

| Figure | Ring | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Band code | 1 | 220 | 250 | 173 |
| Band code | 2 | 194 | 232 | 132 |
| Control voltage (V) | 1 | 0.821 | 0.825 | 0.798 |
| Control voltage (V) | 2 | 0.813 | 0.822 | 0.833 |
| Frequency after the lead-in (MHz) | 1 | 480.9 | 480.3 | 480.1 |
| Frequency after the lead-in (MHz) | 2 | 448.1 | 448.2 | 448.5 |
| L(10 kHz), total (dBc/Hz) | 1 | -34.5 | -37.7 | -31.9 |
| L(10 kHz), total (dBc/Hz) | 2 | -35.1 | -38.2 | -32.7 |
| L(100 kHz), total (dBc/Hz) | 1 | -73.7 | -76.1 | -71.7 |
| L(100 kHz), total (dBc/Hz) | 2 | -74.3 | -76.4 | -72.1 |
| L(1 MHz), total (dBc/Hz) | 1 | -101.6 | -102.3 | -100.8 |
| L(1 MHz), total (dBc/Hz) | 2 | -101.8 | -102.6 | -100.7 |
| L(1 MHz), stages (dBc/Hz) | 1 | -101.9 | -102.5 | -101.3 |
| L(1 MHz), stages (dBc/Hz) | 2 | -102.0 | -102.9 | -101.5 |
| L(1 MHz), bias path (dBc/Hz) | 1 | -112.8 | -115.2 | -110.8 |
| L(1 MHz), bias path (dBc/Hz) | 2 | -114.4 | -114.3 | -108.2 |
| L(10 MHz), total (dBc/Hz) | 1 | -122.8 | -123.0 | -122.5 |
| L(10 MHz), total (dBc/Hz) | 2 | -122.7 | -123.3 | -122.4 |
| Stages' flicker corner (kHz) | 1 | 290 | 156 | 414 |
| Stages' flicker corner (kHz) | 2 | 233 | 147 | 338 |
| Footers' share of the stages at 1 MHz (%) | 1 | 84 | 74 | 85 |
| Footers' share of the stages at 1 MHz (%) | 2 | 71 | 70 | 75 |
| Headers' share (%) | 1 | 7 | 12 | 6 |
| Headers' share (%) | 2 | 8 | 14 | 7 |
| Band switches' share (%) | 1 | 2.0 | 2.7 | 5.1 |
| Band switches' share (%) | 2 | 13.9 | 5.3 | 14.1 |
| Kick linearity, worst departure (%) | 1 | 2.9 | 6.0 | 2.3 |
| Kick linearity, worst departure (%) | 2 | 2.8 | 2.4 | 23.6 |
| Gain to vp, the other gates held (MHz/V) | 1 | -65 | -57 | -51 |
| Gain to vp, the other gates held (MHz/V) | 2 | -61 | -34 | -58 |
| Gain to vpf (MHz/V) | 1 | -1620 | -1322 | -1806 |
| Gain to vpf (MHz/V) | 2 | -1572 | -1258 | -1756 |
| Gain to vn (MHz/V) | 1 | 51 | 30 | 77 |
| Gain to vn (MHz/V) | 2 | 35 | 46 | 122 |
| Gain to vnf (MHz/V) | 1 | 2522 | 1845 | 3181 |
| Gain to vnf (MHz/V) | 2 | 2346 | 1722 | 2856 |
| Supply pushing (MHz/V) | 1 | -213 | -111 | -267 |
| Supply pushing (MHz/V) | 2 | -194 | -105 | -240 |

Both rings meet -99 dBc/Hz at 1 MHz at every corner, by 1.7 to 3.6 dB. The first cut missed it by 15.6 to 17.6 dB,
all through the bias path (-81.4 to -83.4 dBc/Hz). With the filtered shares, and with the poly resistors' own noise
counted, that path gives -108.2 to -115.2 dBc/Hz, and the stages' footers, mostly their flicker, set the rest. Below
100 to 200 kHz the bias path dominates again (L(10 kHz) -31.9 to -38.2 dBc/Hz), inside both loops' bandwidths.

### Jitter

ngspice's devices are silent in transient, so the output jitter is an estimate. The `model` bench measures every
source at the corner, draws it as a seeded sequence with the measured density, and runs the edge-by-edge model in
lock on each of the ten channels for 310 us (10 us to settle, then 300 us of ring 2's phase sampled at 32 MHz). The
rms of ring 2's time error from 10 kHz to 8 MHz, from a Welch estimate over 200 us segments, is `jitter_ps` at the
worst channel. Channel k draws from seed 1000 + k. The sources are:

- each ring's own noise, measured as in the `noise` bench (stages and bias path) at the top of its range and taken
  unchanged on every channel;
- each pump's current noise with both switches on, from .noise at vmid, counted for the detector's overlap in each
  comparison (white noise by the duty, flicker by its square);
- each loop filter's resistor noise, from .noise with the control node held;
- the reference, as the phase noise that the CC3120 data sheet (Texas Instruments, SWAS034, external TCXO
  requirements) asks of a 40 MHz TCXO, -125, -138.5 and -143 dBc/Hz at 1, 10 and 100 kHz, moved to 32 MHz by
  20 log10(32/40) and held at its 100 kHz value above;
- the dividers and detectors, not simulated for noise, as 0.2 ps rms of white jitter on every detector input edge.
  This is an estimate of about 25 gates between a clean edge and the detector, each near 40 fs from kT/C of a 10 fF
  node over a 20 V/ns edge.

The pump and filter noise reaches the ring as a control voltage through the filter's impedance, the ring's gain at
its lock point and its lag. Beside the edge model, each source is also carried through the linearised loops (the
transfer functions of both loops, without the detectors' sampling and the mixer's staircase), and the mixer's
staircase dither is the edge model's own jitter in a run with no noise, which is deterministic. These figures are
printed for the worst channel.

The kit's poly resistors have a voltage-dependent body, which ngspice treats as noiseless in .noise. Every noise
deck therefore puts a plain resistor of the measured value across each poly resistor, with a noiseless negative one
beside it that takes its conductance back, so each resistor adds 4kT/R and the circuit is unchanged. In the rings'
bias path this found the filter resistors' own noise, which set the bias path above the filter's pole, and the
filter was moved from 14 kHz to 3.4 kHz (design failures, "Jitter with the 14 kHz bias filter").

The jitter row is judged at tt, so the model bench runs the rings' noise and the jitter there alone; the noise bench
still measures both rings' noise at every corner. The tt column is from the `signoff sim` run of the model bench on
8aa9e49, the model fed by schematic runs at tt; the ss_hot and ff_cold columns are from the CI run of 583e34e, before
the coarse range, when the bench still ran the jitter at every corner. The row's one seed a channel lies inside the
seed spread, which the seed study below gives. At the worst channel the edge model reads 3.4 to 5.0 ps above the
linear sum with the dither; the sums leave out the detectors' sampling and how the staircase acts on a noisy phase.

| Figure | Run | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Output jitter, 10 kHz to 8 MHz, worst channel (ps) | edge model, every source | at most 35 at tt (stretch 25) | 23.0 | 21.4 | 27.9 |
| Worst channel | edge model |  | 75 | 77 | 75 |
| Best channel (ps) | edge model | | 12.8 | 13.5 | 14.8 |
| Staircase dither at the worst channel, no noise (ps) | edge model |  | 13.1 | 5.8 | 16.4 |
| Ring 1 stages (ps) | linearised loops |  | 5.8 | 7.2 | 6.8 |
| Ring 2 stages (ps) | linearised loops |  | 10.7 | 11.3 | 10.4 |
| Ring bias paths, both rings (ps) | linearised loops |  | 8.9 | 10.5 | 10.0 |
| Pumps and filters (ps) | linearised loops |  | 1.4 | 1.6 | 1.2 |
| Reference, stated profile (ps) | linearised loops |  | 0.37 | 0.33 | 0.42 |
| Dividers and detectors, stated estimate (ps) | linearised loops |  | 0.095 | 0.08 | 0.11 |
| Root sum of squares of the six sources (ps) | linearised loops |  | 15.2 | 17.1 | 16.0 |
| The same with the dither (ps) | both |  | 20.0 | 18.0 | 22.9 |

The estimate leaves some things out. Each ring's noise is measured once, at the top of its range, and used on every
channel. The pumps' noise is taken at vmid and not at each channel's lock voltage, and their reference resistors get
no noise in that deck, which matters little because up and down share the reference while both conduct. The mixer
adds no jitter of its own, because its output edges are ring 2's edges retimed. In CI each channel has one seed over
300 us, so the row's figure is the worst of ten single draws.

#### Seed study

`make jitter-seeds` runs the model bench at tt with ten seeds a channel, each over a record of 1 ms, through the same
code as CI. The signoff variables `jitter_seeds`, `jitter_record_us` and `jitter_channels` set the study, and CI
leaves them at 1, 300 and all. Draw n of channel k takes seed 1000 + 100 n + k, so draw 0 is the seed that CI runs.
The Welch segments are half the record (500 us), so 10 kHz lies five bins up. With more than one seed, `jitter_ps`
is the worst channel's mean, so both jitter rows are judged on the mean. The upper bound of a channel's spread is its
mean plus two sample standard deviations. Each channel also runs once without noise over the same record, and the
random jitter of each seed is sqrt(total^2 - dither^2). This holds while noise and dither are independent, and a total
below its dither fails the bench. A run with the staircase removed would not separate them, because the staircase
sets loop 2's gain. The table is kept in `build/jitter-seeds.txt`, and each seed's figures in `jitter_seed_runs.txt`
of the run folder.

The figures are the model's estimate, the edge-by-edge model fed by schematic runs at tt, from `MODEL_WORKERS=3 make
jitter-seeds` on 30a12a1. It ran all ten channels. One seeded run of 1 ms of channel 75 takes 28 to 29 s of CPU
outside the bench, and the whole bench took 104 CPU-minutes and 37 minutes, of which the 110 runs of 1 ms took about
77 CPU-minutes.

| Channel | Mean (ps) | Standard deviation (ps) | Largest seed (ps) | Mean + 2 SD (ps) | Dither, no noise (ps) | Random, mean (ps) | Random, SD (ps) |
|---|---|---|---|---|---|---|---|
| 75 | 22.62 | 0.87 | 24.71 | 24.36 | 13.16 | 18.39 | 1.06 |
| 76 | 17.34 | 0.14 | 17.51 | 17.63 | 13.25 | 11.19 | 0.22 |
| 77 | 20.45 | 0.53 | 21.38 | 21.51 | 9.32 | 18.20 | 0.60 |
| 78 | 14.70 | 0.15 | 14.97 | 15.00 | 9.87 | 10.89 | 0.20 |
| 79 | 20.72 | 0.19 | 21.08 | 21.09 | 16.20 | 12.91 | 0.30 |
| 80 | 12.83 | 0.17 | 13.13 | 13.17 | 6.79 | 10.88 | 0.20 |
| 81 | 20.61 | 0.53 | 21.32 | 21.68 | 12.43 | 16.44 | 0.67 |
| 82 | 16.32 | 0.13 | 16.48 | 16.58 | 12.23 | 10.80 | 0.20 |
| 83 | 18.16 | 0.46 | 19.34 | 19.09 | 8.64 | 15.98 | 0.52 |
| 84 | 13.85 | 0.14 | 13.99 | 14.13 | 9.29 | 10.27 | 0.19 |

Channel 75 is the worst, at 22.6 ps mean and an upper bound of 24.4 ps, and it also has the widest spread, with one
seed at 24.7 ps. Every channel's upper bound and largest seed lie under 25 ps, so the stretch row is met at tt in
the model's estimate, by 0.6 ps on the upper bound. CI's seed of channel 75 reads 24.8 ps over 300 us and 23.2 ps
over 1 ms (a `signoff sim` run of the model bench on ef5d01f, and this study). The random jitter alone reaches
18.4 ps (channel 75), and the dither is largest at channel 79 (16.2 ps). The study is made at tt alone, like the row.

![Output phase noise by source at tt](doc/plots/phase_noise_tt.png)

### Control logic

The logic bench (`make logic`, the `logic` bench of `signoff/diorc.toml`) runs the RTL in Icarus under cocotb against
the edge-by-edge model as its plant, with the model's parameters of each sign-off corner (`tests/cases/tables_*.json`,
from the model bench on 1e29813), and compares every output of the RTL with the Python transcription on every cycle.
The run of fc03393 passed all 61 cases with no cycle where the two differ, in 165 CPU-s. The figures are the
model's.

| Case | Result |
|---|---|
| Reset to lock, channels 75 to 84 at tt, ss_hot and ff_cold (30 cases) | all locked, 12 677 to 14 437 cycles (396 to 451 us) from start |
| Band step of the tracker in lock, each ring at each corner, across the largest step of the corner's tables | no loss; ring 1's step of 0.12 to 0.20 % gives PFD2 a peak of 1.5 to 3.9 ns, ring 2's 4.9 to 11.3 ns (at most 12 % of its period) |
| LOCKCFG windows of 1 and 31 units at N2 = 2, 3 and 4 | locked, no loss |
| Slip: ring 1's control node pulled to 0.4 V for 128 cycles | lost reported 96 cycles after the upset, locked again 576 cycles after it |
| Ring 2 7 % slower and 7 % faster than ring 1, channels 77, 80 and 83, at each corner (6 cases) | all locked on target, after 8 to 38 codes of ring 2's walk |
| Ring 2 17 % faster than ring 1 at channel 80 | the walk steps down by 8 from its start, then up by one, and locks |
| Ring 2's target 2 % past the top, or the bottom, of its range's bank at channel 80 | ring 2 moves up, or down, a range from code 0 and locks |
| Search that cannot succeed, each ring 5 % slow at the top of its fastest range | cal_fail in RANGE1 (ring 1) and SEARCH2 (ring 2), rings parked, a new start clears it |
| Channel change in lock, in a search and in POWER; reset in a search; range kept away from the reset range; band_limit; CHANNEL 10, 84 and 255 refused | as the control reference describes |

The reset test (`scripts/logic_reset.py`) runs the RTL in Icarus for 30 000 cycles after reset with every input
driven from a fixed seed and counts the cycles with an unknown output: none. The tables' largest band steps come from
the model's nine-code staircase, not from every code, so the band-step case does not yet cross a carry's larger step
(design review, row 22). The RTL synthesises in Yosys to 3623 generic cells with no latch.

### Ring 2 against ring 1

Ring 2's walk needs ring 2 within about an eighth of ring 1 at the same range and code, and each ring sets its stage
current through its own small mirror devices, so mismatch moves one against the other. The `rings_match` bench runs
both rings in one deck with their real loads (divn1, the mixer, outbuf into 100 fF), from the operating point with
the bypass closed, at code 128 and vmid in each coarse range, and takes each ring's frequency from 30 to 80 ns. It
does so in three fixed-seed mismatch samples at each sign-off corner (seeds 1 to 3, the same draws at every corner),
and then runs the control logic's transcription from reset on every channel, on the plant of the logic bench's tables
with ring 2 scaled by the sample's ratio in each range. A channel counts as failed unless lock then holds for 288
cycles with both rings within 0.1 % of their targets. The ratios are from the schematic, the searches from the
model. `make rings-match` runs 20 samples a corner.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Ring 2 against ring 1 in ranges 0 to 3, sample 1 (%) | | +5.90, +2.45, +4.70, +0.85 | +4.94, +2.09, +3.77, +0.72 | +6.72, +2.81, +5.58, +0.99 |
| The same, sample 2 (%) | | +3.93, +3.26, +2.89, +2.11 | +3.14, +2.57, +2.22, +1.60 | +4.62, +3.88, +3.49, +2.59 |
| The same, sample 3 (%) | | -4.03, -2.02, -2.43, -0.21 | -3.35, -1.69, -1.91, -0.18 | -4.54, -2.34, -2.89, -0.24 |
| Channels not locked on target, worst sample | 0 | 0 | 0 | 0 |
| Largest departure of ring 2 from ring 1, worst sample (%) | at most 15 | 5.90 | 4.94 | 6.72 |
| Longest search from reset, worst sample (cycles) | | 14 274 | 13 442 | 14 338 |
| Ring 2 against ring 1 over 20 samples, least and largest of the four ranges (%) | | -6.25 and +6.82 | -4.90 and +5.39 | -7.51 and +8.30 |
| Standard deviation over 20 samples, largest of the four ranges (%) | | 3.70 | 2.99 | 4.37 |
| Channels not locked on target over 20 samples | | 0 | 0 | 0 |

The rows of three samples are from `signoff sim signoff/diorc.toml rings_match` on fc03393, those of 20 from `make
rings-match` on the same tree. Each sample takes 98 to 154 CPU-s, about a tenth of it in the searches. The same
bench on the walk it replaced (5a11e98) failed 64 of its 90 searches. In the transcription on the logic bench's tables
the walk locks every channel at every sign-off corner for ring 2 from 0.85 to 1.25 times ring 1, the bound of the
spread row. Ring 2's range still comes from ring 1's counts, and its walk moves it to the next range where its bank
ends short of the target.

### CPU

`.ci/run` first makes the reference run, a short transient of a frozen copy of ring 2 and its bias at tt on one
ngspice thread, and then prints the CPU time of every bench and corner in seconds and as a multiple of that run (a
deck bench gives its one ngspice thread's elapsed time). The copy is frozen so that the unit does not move when the
ring is redesigned. Each budget is the seconds of the plan's budget table divided by 16.0 s, the reference run's CPU
on this kind of machine with the ngspice build of the design sessions; the model bench has the table's 15 minutes
with the noise work. In the run above the reference took 12.4 s with the stock ngspice 45, and the figures are in
reference runs:

| Bench | Budget | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| blocks | 56.2 | 42.5 (528 s) | 38.5 (478 s) | 40.0 (496 s) |
| model | 56.2 | 69.3 (860 s) | 58.7 (728 s) | 63.0 (782 s) |
| noise | 18.7 | 19.6 (243 s) | 18.3 (227 s) | 19.6 (243 s) |
| settle | 75.0 | 126.0 (1563 s) | 119.2 (1479 s) | 136.1 (1689 s) |
| loop | 93.7 | 66.5 (825 s) | 57.3 (711 s) | 72.1 (895 s) |
| cp | 11.2 | 3.1 (39 s) | 2.0 (25 s) | 4.1 (51 s) |
| cp, worst of 10 mismatch samples at tt | 11.2 | 7.9 (98 s) |  |  |
| cp at -40 C | 11.2 | 3.5 (43 s) | 2.8 (35 s) | 2.5 (31 s) |
| mixer | 11.2 | 2.8 (35 s) | 2.6 (32 s) | 2.7 (34 s) |
| pfd_slip | 11.2 | 6.7 (84 s) | 6.8 (85 s) | 4.7 (58 s) |
| bias | 11.2 | 1.9 (24 s) | 1.6 (20 s) | 4.4 (54 s) |
| bias at -40 C | 11.2 | 3.1 (38 s) | 3.3 (41 s) | 2.9 (36 s) |
| model, rerun by the pump2_units fault | 56.2 | 64.8 (804 s) | 55.1 (684 s) | 59.5 (738 s) |
| pfd_slip, rerun by the pfd_unlatched fault | 11.2 | 10.6 (131 s) | 10.6 (132 s) | 11.1 (138 s) |

The whole `.ci/run` took 41 minutes and 249 minutes of CPU on 8 cores, with light work beside it. Its longest chain
is the settle bench, which took 25 to 28 minutes of CPU a corner and is over its budget at every corner. The model
bench, which now measures the rings' noise and runs the jitter, and the noise bench read over their budgets in this
run's unit, although in seconds the model bench stays within the plan's 15 minutes (`cpu` in `signoff/pending`).
The previous run of this table, of commit 735eda5, had a reference run of 16.6 s, in which the noise bench read 15.2
to 17.6; the reference run does not scale like the benches between runs or ngspice builds. The two faults rerun
their rows at every corner after the benches (343 s of the run's wall time). The patched detector (schematic) fails
32 of the 166 cycles at each corner, every one with the divider leading by 2.27 ns or more, where UP stays high for
31.3 to 31.5 ns.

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


### Crossings

The sign-off corners pair slow transistors with heat, the low supply and slow passives, and fast ones with cold, the
high supply and fast passives. The crossings that they leave out are judged in CI by `signoff/crossings.toml`, which
includes the locked `signoff/crossings.limits.toml` with its two corners and the six range rows, and adds the slow
and cold corner for the project's kept cases: the mixer's MTBF at ss_cold and ss_rc_low, and the pump buffer's error
and the reference follower's drain room at ss_cold. Its benches are the short ones, blocks, mixer, cp and bias, equal
to those of `signoff/diorc.toml`.

| Corner | Transistors | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_rc_low | ss | 1.8 | 27 | low |
| ff_rc_high | ff | 1.8 | 27 | high |
| ss_cold | ss | 1.71 | -40 | typical |

In the clean-clone `.ci/run` of 4014db3 `signoff run signoff/crossings.toml` ended SIGNOFF OPEN, with 11 of its 12
rows met (schematic). The mixer then gave no figure at ss_cold; with the second flop's fit taken from 0.1 to 0.32 ps
past its switching point, `signoff sim` runs of the mixer bench read its row met at every corner (design failures,
"The second flop at slow and cold").

| Figure | Limit | ss_rc_low | ff_rc_high | ss_cold |
|---|---|---|---|---|
| Ring 1, slowest band at 0.4 V, slowest range (MHz) | at most 432 | 375.4 | 156.5 | 258.7 |
| Ring 1, fastest band at 1.3 V, fastest range (MHz) | at least 480 | 812.0 | 506.2 | 660.2 |
| Ring 1, least overlap of adjacent bands (%) | at least 3 | 3.79 | 7.13 | 4.55 |
| Ring 2, slowest band at 0.4 V, slowest range (MHz) | at most 400 | 375.5 | 156.5 | 258.7 |
| Ring 2, fastest band at 1.3 V, fastest range (MHz) | at least 448 | 811.9 | 506.9 | 660.3 |
| Ring 2, least overlap of adjacent bands (%) | at least 3 | 3.80 | 7.12 | 4.55 |
| Largest band step at 1.3 V, any range, ring 1 and ring 2 (%) |  | 0.199 and 0.179 | 0.322 and 0.298 | 0.244 and 0.253 |
| Least overlap of adjacent ranges at vmid, ring 1 (%) |  | 10.7 | 23.7 | 25.4 |
| Pump buffer error at 0.4 V (mV) | at most 10 at ss_cold |  |  | 5.76 |
| Reference follower's drain room (mV) | at least 250 at ss_cold |  |  | 369 |
| Mixer, log10 of the mean time between failures of both flops (years), `signoff sim` | at least 1 | 12.4 | | 2.75 |

Before the ring repairs, a run outside CI of commit eb0b6e2 (schematic) read 88 rows at four crossings, of which 21
failed:

| Figure | Limit | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| Ring 1, fastest band at 1.3 V (MHz) | at least 480 | 585.7 | 514.2 | not run | 411.7 |
| Ring 2, fastest band at 1.3 V (MHz) | at least 448 | 585.8 | 514.1 | not run | 411.8 |
| Ring 1 at vmid, fastest band (MHz) | at least 480 | 569.8 | 498.8 | not run | 392.0 |
| Ring 2 at vmid, slowest band (MHz) | at most 400 | 325.5 | 300.0 | not run | 212.1 |
| Largest band step at 1.3 V, ring 1 and ring 2 (%) | at most 0.4 | 0.3999 and 0.394 | 0.272 and 0.280 | not run | 0.410 and 0.397 |
| divn1 miscounts at ring 1's fastest band | 0 | 0 | 0 | not run | 0 |
| Pump mismatch, worst setting (%) | at most 3 | 0.38 | 1.06 | 0.35 | 0.15 |
| Pump buffer error at 0.4, 1.3 and 1.4 V (mV) | at most 10 each | 5.8, 4.2, 6.5 | 8.8, 2.3, 5.8 | 6.2, 2.4, 4.1 | 5.9, 2.3, 2.2 |
| Icp R, largest departure (%) | at most 10 | 4.9 | 4.5 | 0.5 | 0.7 |
| Reference follower's drain room (mV) | at least 250 | 369 | 721 | 490 | 674 |
| Mixer, log10 of the mean time between failures (years) | at least 1 | -3.15 | 15.9 | 0.84 | 17.3 |
| PFD cycles failed in the slip | 0 | 0 | 0 | 0 | 0 |

The rings then followed their passives, because their current is a voltage across high_po and their bands are MIM,
so at ff_rc_high they fell short of both ends' targets. The coarse range now covers that. The mixer row counted one
flop, and its fit at ss_cold was taken across the bend at half a period. The pump's idle
current at the supply reaches 75.5 nA at ff_hot, sunk into the pump, so it pulls a control voltage above the window
back down, and inside 0.4 to 1.3 V it stays under 0.05 nA.

At ss_cold the first cut of the pump's bootstrap buffer trailed its output by 50.7 mV at 1.3 V and 136.8 mV at 1.4
V, and the bias block's reference follower had 45.6 mV of drain room. The buffer's mirror loads and pmos pair are now
low-Vt and its pair's nmos loads wider, and the follower's pmos diode and copies low-Vt (`doc/failures.rst`). Six
project rows keep those figures: the buffer's error at 0.4, 1.3 and 1.4 V and the follower's drain room at every
corner, and the buffer's largest error over 0.4 to 1.3 V and the follower's drain room at -40 C with each corner's
process, supply and passives, which at ss_hot is the slow and cold crossing with slow passives. Their figures on the
mended circuit, from `signoff sim` runs of commit eb0b6e2 (schematic):

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Buffer error at 0.4 V, largest of the four settings (mV) | at most 10 | 5.86 | 6.89 | 6.07 |
| Buffer error at 1.3 V (mV) | at most 10 | 1.74 | 2.61 | 1.76 |
| Buffer error at 1.4 V (mV) | at most 10 | 2.89 | 6.20 | 1.96 |
| Reference follower's drain room (mV) | at least 250 | 584 | 605 | 610 |
| Buffer error over 0.4 to 1.3 V, at -40 C (mV) | at most 10 | 5.75 | 5.57 | 6.07 |
| Reference follower's drain room, at -40 C (mV) | at least 250 | 502 | 385 | 610 |

Before the mend the buffer read 3.8, 6.1 and 16.7 mV at tt and the follower 220 mV. In the ten mismatch samples at
tt the buffer's error at 0.4 V spreads from 4.9 to 11.7 mV, which no row judges. The pump currents rose 0.4 % with
the low-Vt reference mirror (20.09 uA for pump 1 at tt), and Icp R reads 0.59, 4.59 and 5.65 % at tt, ss_hot and
ff_cold (0.16, 4.91 and 5.13 % before). The low-Vt pmos pair conducts around vmid, which adds 11 fF to the control
node (191.9 fF at tt) and about 0.07 mW to the two pumps at tt with pump 2 at 10 uA. The model bench at tt (`signoff
sim`, eb0b6e2) moved loop 1's phase margin from 55.4 to 55.0 degrees and its bandwidth from 1.20 to 1.22 MHz, loop
2's from 59.9 to 59.8 degrees and 0.83 to 0.84 MHz, the lock time from 5.0 to 5.4 us, and the spurs at 16 and 10.667
MHz from -66.8 and -67.4 to -70.0 and -73.5 dBc.

![Ring band sweeps at tt](doc/plots/tuning_tt.png)

![Control voltages in the settling run at tt](doc/plots/lock_tt.png)

![Ring phase noise by source at tt](doc/plots/noise_tt.png)

## Running it

The project needs ngspice 45, Icarus Verilog 13, Python 3 with the venv module, and `signoff`, the sign-off command installed on the
design machines (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, `signoff/pending`.

On a fresh machine:

    make test     # the tests of the measurements and the model
    make lock     # both lock runs at the typical corner: settle, then loop
    make model    # the model bench at the typical corner
    make logic    # the logic bench: the RTL against the model in Icarus (cocotb), and the reset test
    make jitter-seeds   # the jitter's seed study at the typical corner, ten seeds a channel over 1 ms
    make rings-match    # ring 2 against ring 1 in 20 mismatch samples at each sign-off corner
    make check    # the tests, then signoff run on every configuration in signoff/

Every target first builds `build/venv` from `requirements.txt` (NumPy, pytest, Matplotlib, cocotb) and puts it first on the
path of the benches. `.ci/run` builds the same venv, times the reference run, runs `make check`, prints the CPU
time of each bench and corner in seconds and in reference runs, and prints `signoff/pending`.
