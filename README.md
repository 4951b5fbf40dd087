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
extracted yet. The corners are tt (1.8 V,
27 C), ss_hot (ss, 1.71 V, 125 C, high resistors and capacitors) and ff_cold (ff, 1.89 V, -40 C, low resistors and
capacitors). Every figure comes from one run, `signoff run signoff/diorc.toml`, made by `.ci/run` on a clean clone
of commit 5d09aeb on 2026-12-21.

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
| Mixer retiming flop, regeneration time constant (ps) |  | 44.7 | 61.3 | 26.1 |
| Mixer retiming flop, log10 of the mean time between failures (years) | at least 1 | 7.8 | 2.5 | 21.9 |
| PFD cycles with a missing, extra or stuck pulse in a 166-cycle slip of +-10 ns | 0 | 0 | 0 | 0 |

The rows of the ring sweeps and the pump limits are the specification's. The vmid, divn1, mixer and PFD rows are the
project's own, tighter than the specification asks. The jitter, temperature-ramp, logic and flow rows are not
measured yet and are listed in `signoff/pending` with every other open item.

### Loop dynamics

The loop dynamics, spurs and lock time come from the edge-by-edge model in `model/`, run by the `model` bench, which
first measures at the corner what the model needs: ring 2 with its real loads on a staircase of control voltage at
codes 0 and 255 at -40 C, the corner's temperature and 125 C, and on a staircase of band codes at vmid (ring 1 is
ring 2 scaled by their ratio at one code); each pump's up, down and idle currents over 0.4 to 1.3 V and the charge
of a pulse pair as long as the detector's overlap; each filter's R, CA and CB from an AC fit; the control node's own
capacitance with the ring running and both monitors clocked; the detector's overlap; and the mixer's and dividers'
delays. Between detector events the model advances each filter in closed form, and each ring's phase integrates
its frequency at the filter's voltage. The mixer output rises two ring-2 rises after the first ring-2 rise that finds
ring 1 high, and divn2 counts those rises.

Phase margin and bandwidth come from the linearised loops with half a comparison period of delay, at every channel,
every band whose lock voltage lies in the tracking window (0.55 to 1.15 V, scaled with the supply) and -40, 125 C
and the corner's own temperature. The lock time is the time after which both detectors' errors stay within 2 % of
their periods, from the preset bands at vmid and three seeded start phases on every channel. The spurs are read from
the output phase over 3 us in lock, after 8 us to settle, with the pump mismatch raised to 3 %, the limit of the pump
row, so that every mismatch sample is covered.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Loop 1 phase margin, least (deg) | at least 50 | 61.6 | 63.2 | 59.3 |
| Loop 2 phase margin, least (deg) | at least 50 | 64.1 | 66.0 | 60.9 |
| Loop 1 closed-loop bandwidth, largest (MHz) | at most 1.6 | 1.15 | 0.95 | 1.30 |
| Loop 2 closed-loop bandwidth, largest (MHz) | at most 1.07 | 0.80 | 0.65 | 0.90 |
| Ring 1 gain at the lock points, least to largest (MHz/V) | | 26.2 to 40.2 | 24.2 to 35.6 | 26.3 to 42.3 |
| Ring 2 gain at the lock points, least to largest (MHz/V) | | 23.8 to 37.6 | 21.6 to 33.6 | 24.0 to 39.2 |
| Lock time, worst of 10 channels and 3 start phases (us) | at most 20 | 5.2 | 6.9 | 4.6 |
| Spur at 16 MHz, worst channel (dBc) | at most -35 | -66.5 | -71.5 | -57.3 |
| Spur at 10.667 MHz, worst channel (dBc) | at most -35 | -67.2 | -68.9 | -66.5 |
| Largest spur up to 50 MHz, worst channel (dBc) | stretch: at most -40 | -34.6 | -34.2 | -31.6 |
| Linearised loop 1 against the edge model, vctrl1 peak after a 0.5 ns step (%) |  | 7.2 | 4.3 | 9.1 |
| Linearised loop 2 against the edge model, vctrl2 peak after a 0.5 ns step (%) |  | 17.9 | 14.5 | 20.5 |

The largest spur up to 50 MHz lies at 1.3 to 2 MHz on channel 79 at every corner and misses the stretch row. It is
taken to be loop 2's staircase dither. In development runs of the model on channel 80, PFD2 stepped between two
values one ring-2 period apart, and a step every five to eight comparisons puts a line at 1.3 to 2.1 MHz. Channel
79's runs were not read comparison by comparison.

The filters were redesigned for the ring gain measured at every lock point and the control node's capacitance:

| Filter | R (kOhm) | CA (pF) | CB (pF) | Control node (pF) | Pump (uA) |
|---|---|---|---|---|---|
| Loop 1 | 165 | 7.11 | 0.057 | 0.19 | 20 |
| Loop 2 | 33.9 | 48.5 | 0.81 | 0.19 | 2.5 x N2 |

R, CA and CB are the model bench's AC fit at tt. The first cut had 244 kOhm, 5.2 pF and 0.25 pF for loop 1 and
48.7 kOhm, 34 pF and 2.27 pF for loop 2. With the ff_cold parameters of a `signoff sim` run of the model bench
(commit 8f6cc15) and those filters as the bench's AC fit measured them at ff_cold, the linearised loops give loop 1
44.0 degrees and 1.81 MHz and loop 2 47.2 degrees and 1.36 MHz, so all four rows failed before the redesign.

### Lock

The specification accepts two runs in place of one closed loop on transistors, and both must hold.

The settling run (`settle` bench) has behavioural rings and divn1, fitted at the corner to runs of the rings with
their real loads, each ring's node made from its integrated phase. The mixer, divn2, refdiv, both detectors, pumps
and filters, the bias and both monitors are transistors. It starts from the preset bands at vmid with first phase
errors of about 0.1 ns (loop 1) and -4.5 ns (loop 2), runs 6 us at channel 80 in steps of at most 60 ps, and reads
the output's mean frequency over the last 2 us. A second run starts loop 1 alone with vctrl1 and its filter at
1.7/1.89 of the supply and reads ring 1's frequency over the last 1 us of 10 us.

The transistor run (`loop` bench) is the whole core at channel 80, started in lock by the bench alone (the
reference's delay, the ring nodes held by `.ic`, the rings' start control voltages and the dividers' release). At a
fixed time the reference steps its phase by about 1 ns, and the run goes on for at least ten comparisons of loop 2.
The edge-by-edge model sizes the step from a trial step so that PFD2's peak comes to 60 % of a quarter period, and
the bench fails if the model puts it at a quarter period or more. The model then runs from the transistor run's own
first comparisons through the same step, with the pump currents, filters, control node and detector overlap
measured at the corner and each ring's gain at its band, and each control voltage's peak deviation and its time are
compared. The peak's time is the vertex of a parabola through the reference-period means within 80 % of the peak,
because loop 2's staircase leaves a broad, uneven top.

| Figure | Run | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Output frequency error over the last 2 us (ppm) | settle | at most 100 | 34.4 | 42.0 | 12.0 |
| Mixer cycles and divn2 counts read wrong | settle | 0 | 0 | 0 | 0 |
| Ring 1 error over the last 1 us of the recovery from 1.7/1.89 vdd (ppm) | settle | at most 100 | 0.4 | 3.5 | 27.2 |
| Miscounts | loop | 0 | 0 | 0 | 0 |
| Comparisons after the step not corrected the right way | loop | 0 | 0 | 0 | 0 |
| Loop 1's first comparison from its reference (ps) | loop | about 60 | 5.3 | 1.1 | -9.4 |
| Loop 2's first comparison from its reference (ns) | loop | 1.875 (2 %) | 0.63 | 0.86 | 0.59 |
| Reference phase step (ns) | loop | | 1.24 | 1.23 | 1.23 |
| PFD2 peak after the step (ns) | loop | under 23.4 | 16.0 | 16.3 | 16.0 |
| vctrl1 peak deviation (mV) | loop | | -54.9 | -51.2 | -56.3 |
| vctrl1 peak, time after the step (ns) | loop | | 120 | 163 | 72 |
| vctrl2 peak deviation (mV) | loop | | -30.6 | -31.7 | -31.6 |
| vctrl2 peak, time after the step (ns) | loop | | 400 | 666 | 307 |
| Model's PFD2 peak for the chosen step (ns) | loop (model) | under 23.4 | 13.7 | 13.6 | 13.6 |
| Model's vctrl1 peak deviation (mV) | loop (model) | | -54.7 | -52.0 | -58.8 |
| Model's vctrl1 peak, time after the step (ns) | loop (model) | | 117 | 144 | 72 |
| Model's vctrl2 peak deviation (mV) | loop (model) | | -28.4 | -26.3 | -29.8 |
| Model's vctrl2 peak, time after the step (ns) | loop (model) | | 483 | 612 | 416 |
| Model against transistors, worst of both peaks and their times (%) | loop | at most 20 | 20.7 | 16.9 | 35.8 |
| Supply power (mW) | loop | at most 20 at tt | 5.41 | 4.60 | 6.66 |

Loop 2 corrects in steps of one ring-2 period, because the mixer output moves only between ring-2 edges, and in
its last step it dithers like a bang-bang loop. That dither, and not a miscount, sets the settling run's frequency
error.

### CPU

`.ci/run` prints the CPU time of every bench and corner against its budget (a deck bench gives its one ngspice
thread's elapsed time). In the run above:

| Bench | Budget (s) | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| blocks | 900 | 1131 | 1023 | 1082 |
| model | 600 | 683 | 539 | 629 |
| settle | 1200 | 3624 | 3357 | 3866 |
| loop | 1500 | 1357 | 1338 | 1630 |
| cp, worst of the corner and its samples | 180 | 192 | 89 | 167 |
| mixer | 180 | 119 | 113 | 114 |
| pfd_slip | 180 | 200 | 195 | 190 |
| model, rerun by the pump2_units fault | 600 | 634 | 517 | 597 |

The whole `.ci/run` took 79 minutes and 389 minutes of CPU, against the 45 minutes it must keep to (`cpu` in
`signoff/pending`). For its first 27 minutes three development runs shared the machine, and the host took about a
third of the CPU as steal time. Its longest chain is still the settle bench at ff_cold, whose settling run now lasts
6 us and took about 50 minutes. The `model` bench takes 9 to 11 minutes of CPU a corner, and the pump-units fault
reruns it at every corner after the benches (284 s of the run's wall time).

Each lever was measured on this machine with ngspice run as signoff runs it, in HSPICE compatibility as the kit asks:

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
