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

Every figure below is from the schematic netlists simulated in ngspice 45 with the SKY130 models. Nothing is drawn
or extracted yet, and nothing comes from the model, which is not written yet. The corners are tt (1.8 V, 27 C),
ss_hot (ss, 1.71 V, 125 C, high resistors and capacitors) and ff_cold (ff, 1.89 V, -40 C, low resistors and
capacitors). Every figure comes from one run: `signoff run signoff/diorc.toml`, made by `.ci/run` on a clean
clone of commit 0629d83 on 2026-12-20.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Ring 1, slowest band at 0.4 V (MHz) | at most 432 | 292.2 | 238.5 | 356.0 |
| Ring 1, fastest band at 1.3 V (MHz) | at least 480 | 547.2 | 499.5 | 582.9 |
| Ring 1, least overlap of adjacent bands (%) | at least 3 | 6.14 | 4.96 | 6.80 |
| Ring 2, slowest band at 0.4 V (MHz) | at most 400 | 292.2 | 238.5 | 356.2 |
| Ring 2, fastest band at 1.3 V (MHz) | at least 448 | 546.7 | 499.8 | 583.0 |
| Ring 2, least overlap of adjacent bands (%) | at least 3 | 6.19 | 4.97 | 6.96 |
| Ring 1 at vmid, slowest band, worst of -40 and 125 C (MHz) | at most 432 | 309.5 | 244.5 | 398.5 |
| Ring 1 at vmid, fastest band, worst of -40 and 125 C (MHz) | at least 480 | 525.4 | 488.5 | 566.6 |
| Ring 2 at vmid, slowest band, worst of -40 and 125 C (MHz) | at most 400 | 309.5 | 244.5 | 398.5 |
| Ring 2 at vmid, fastest band, worst of -40 and 125 C (MHz) | at least 448 | 525.4 | 488.5 | 566.7 |
| divn1 miscounts at ring 1's fastest band and 1.3 V | 0 | 0 | 0 | 0 |
| Pump mismatch, worst of the four current settings (%) | at most 3 | 0.19 | 0.92 | 0.12 |
| Pump mismatch, worst of 10 mismatch samples at tt (%) | at most 3 | 1.55 | | |
| Mixer retiming flop, regeneration time constant (ps) | | 44.7 | 61.3 | 26.1 |
| Mixer retiming flop, log10 of the mean time between failures (years) | at least 1 | 7.8 | 2.5 | 21.9 |
| PFD cycles with a missing or stuck pulse in a 120-cycle slip | 0 | 0 | 0 | 0 |
| Output frequency error at the end of the settling run (ppm) | at most 100 | 15.2 | 38.6 | 16.4 |
| Miscounts in the transistor run | 0 | 0 | 0 | 0 |
| Loops not shown correcting the right way in the transistor run | 0 | 1 | 1 | 1 |
| Supply power in the transistor run (mW) | at most 20 | 5.42 | | |

The rows of the ring sweeps and the pump limits are the specification's. The vmid, divn1, mixer, PFD, count and
correction rows are the project's own, tighter than the specification asks. The loop dynamics, spurs, jitter, lock
time, model agreement, logic and flow rows are not measured yet and are listed in `signoff/pending` with every
other open item.

The closed loop on transistors is slower than the 30 minutes a corner that the sign-off allows (a 1.1 us run
of the whole core at tt, finished by hand from a deck the bench wrote, took about 20 minutes of CPU, so 7 us of
settling would take over two hours), so the `loop`
bench makes the two runs that the specification accepts in its place. The settling run starts from the preset
bands at vmid with behavioural rings, dividers and mixer, fitted at that corner to the ring benches, and with every
other block on transistors. The transistor run is the whole core for 1.1 us (about ten reference cycles of loop 2),
from which the miscounts, the correction of each loop and the power are read. Loop 2 does not start in lock in that
run yet, so at tt and ss_hot it has too few comparisons near lock to show its correction. At ff_cold loop 2
corrects the right way, but loop 1 keeps charging its filter after its divider has moved ahead of the reference,
which is an open design failure. That row stays open.

![Ring band sweeps at tt](doc/plots/tuning_tt.png)

![Control voltages in the settling run at tt](doc/plots/lock_tt.png)

## Running it

The project needs ngspice 45, Python 3 with NumPy, and `signoff`, the sign-off command installed on the design
machines (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list, `signoff/pending`.

On a fresh machine:

    make lock     # the closed loop at the typical corner: lock and power figures
    make check    # the tests, then signoff run on every configuration in signoff/

`.ci/run` installs the Python packages into `build/venv`, runs `make check`, prints the CPU time of each bench and
corner, and prints `signoff/pending`.
