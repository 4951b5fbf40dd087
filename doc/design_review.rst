Design review
=============

Each row is a failing case found against the plan, with its severity, the fix (or the reason there is none) and the
test or run that covers it. Rows 1 to 10 came from the first review of the plan, row 11 from a second reading of it,
rows 12 to 14 were found while the first-cut circuits were built, rows 15 to 26 came from a review of the first
closed loop on first-cut transistors, rows 27 to 39 from a review of the lock and the model, rows 40 and 41 were
found while the rings were redesigned, and rows 42 to 49 came from a review of the rings, the bias filters and the
jitter. A row whose check is not built yet names the pending item that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The mixer output edge can only fall on a ring-2 edge, so PFD2 reads a staircase and loop 2 rests where the
       flip-flop samples a ring-1 transition, dithering like a bang-bang loop. A metastable sample can hand divn2 a
       runt edge.
     - high
     - The TSPC sample is retimed by static flops on the next ring-2 edges (row 11). Loop 2's gain, the jitter and
       the spurs come from the edge-by-edge model on all ten channels, with the staircase in it.
     - Mixer bench over +-50 ps of data-to-clock offset (``mixer`` rows). The ``jitter`` row of the ``model`` bench
       (edge model with every source drawn as seeded noise, worst of ten channels): 24.8 ps at tt (channel 75),
       21.4 ps at ss_hot and 27.9 ps at ff_cold, of which the staircase's own dither, from a run with no noise, is
       12.3, 5.8 and 16.4 ps. The spur rows of the same bench (16 MHz and 10.667 MHz, at most -59.6 dBc). CI run of
       583e34e.
   * - 2
     - Loop 2's gain spread (Kvco 40 to 80 MHz/V, N2 from 2 to 4) breaks its bandwidth or its phase margin, and a
       constant-gm pump current moves Icp R by up to 1.5 over corners.
     - high
     - Pump 2 runs at N2 units of 2.5 uA. Both pump references are a fraction of vdd forced across an xhigh_po
       resistor, the loop filter's type. The rings' gain spread is budgeted at 1.5.
     - The ``icp_r`` row of the ``bias`` bench (iref1 20 uA, iref2 at 5, 7.5 and 10 uA): Icp R within 10 % of its
       design value at every corner (0.2, 4.9 and 5.1 % at tt, ss_hot and ff_cold, the supply's 5 % alone). The redesigned ring's gain at the bands of 400 to 448 MHz spans 23.8 to 35.5 MHz/V over tt, ss_hot and
       ff_cold (ratio 1.49, single-ring sweeps during design) and the ``loop`` bench prints it at the lock bands.
       The ``model`` bench measures the gain at every lock point over -40 to 125 C and holds both loops to their
       phase-margin and bandwidth rows there. The gain spread is larger than planned (``kvco_spread``).
   * - 3
     - Loop 2's integrating capacitor does not fit its budget, and a MOS capacitor in CA depletes inside the window.
     - high
     - Stacked cap_mim_m3_1 and cap_mim_m3_2, no MOS capacitor. With the detector gain counted correctly (row 12),
       CA2 is 34 pF.
     - ``spice/loopfilter.sp`` and the settling run (``settle`` bench).
   * - 4
     - The linear model without the PFD's sampling delay overstates phase margin by about 9 degrees.
     - medium
     - The linearised model includes half a comparison period of delay.
     - ``model`` bench (``phase_margin1``, ``phase_margin2``, ``bandwidth1``, ``bandwidth2``), whose linearised loops
       are printed beside the edge model's response to a reference step (``step_vctrl1_linear_error_pct``,
       ``step_vctrl2_linear_error_pct``).
   * - 5
     - The lock detector can neither hold nor report lock (windows not a multiple of 6, boundary splits, 32 us to
       report).
     - high
     - 96-cycle windows, tog sampled on the falling edge through two flops, a running difference, three stable
       windows to lock, loss on a move of two or two moves of one the same way.
     - The ``logic`` bench (RTL in Icarus against its transcription on the edge model): reset to lock on every
       channel at each corner's tables, ``lock_window`` on every N2, ``band_step`` on each ring at each corner and
       ``slip``, all passed in the run of 13c38f5 (model).
   * - 6
     - A ring at -95 dBc/Hz with flicker below 1 MHz misses the jitter row on the worst channel.
     - high
     - Starving and control devices are long and wide for flicker, up to 3 mW a ring. The target is -99 dBc/Hz at
       1 MHz including flicker.
     - The ``ring1_noise`` and ``ring2_noise`` rows (row 34) and the ``jitter`` row: 24.8 ps at tt on the worst
       channel (limit 35, stretch 25), with ring 1's stages 7.2 ps and ring 2's 11.3 ps through the linearised loops,
       and 27.9 ps at ff_cold, where the staircase's dither is largest (CI run of 583e34e, model fed by schematic
       runs).
   * - 7
     - divn1 sees ring 1's slow edges and may miscount at ring 1's fastest code, so a search probe reads a wrong count.
     - medium
     - Every ring node drives an identical tap inverter, and divn1 must count at ring 1's fastest band at every corner.
     - ``divn1_fastest`` row of the ``blocks`` bench (code 255 at 1.3 V, N1 = 27 and 30, every corner).
   * - 8
     - The coverage rows pass while the search and the tracker run out of band at vmid.
     - medium
     - Project rows require each ring's end targets at vmid at -40 and 125 C for every corner's process and supply.
     - ``ring1_vmid_*`` and ``ring2_vmid_*`` rows of the ``blocks`` bench.
   * - 9
     - The benches overrun their CPU budgets.
     - medium
     - The first-cut core cost about 1.35 s of CPU for each nanosecond (1218 MOSFETs, five Newton iterations a point, a
       point every 37 ps), so a 7 us closed loop would take close to three hours a corner. The timing blocks were cut
       to about 815 MOSFETs in the core (1.1 s a nanosecond at tt, 1.0 s with KLU), and the lock uses the
       specification's two runs as two benches: ``settle``, with behavioural rings and divn1 fitted at the corner
       around the transistor mixer and loops, and ``loop``, the whole core on transistors started in lock. Each
       ring is swept in its own transient, because two free-running rings in one transient need the time points of
       both. Each sweep runs in two parts of 128 codes with the loads cut to the input stages that the ring's output
       drives, each code for about one period read from all five stage nodes, at 60 steps a cycle of the part's
       fastest code, which brought ``blocks`` from 4279 to 5025 s of CPU a corner to 796 to 844 s.
     - CPU time of each bench and corner, printed by ``.ci/run``. The ``settle`` bench is still over its budget and
       the whole run longer than 45 minutes (``cpu``).
   * - 10
     - Drift steps of 0.8 % would come within a factor of two of a cycle slip at PFD2.
     - high
     - The band LSB is 0.3 to 0.4 % of frequency.
     - The ``ring1_band_step``, ``ring2_band_step`` and ``band_reversals`` rows of the ``blocks`` bench (every step
       of every code at 1.3 V, read over 1.4 periods). The redesigned ring reads 0.341 % (ring 1) and 0.331 %
       (ring 2) at tt, 0.424 and 0.426 % at ss_hot and 0.329 and 0.298 % at ff_cold, with no code slower than the one
       below (CI run of 735eda5). ss_hot misses 0.4 % at the top of the bank, where a bank linear in capacitance has its largest step
       (``lsb``).
   * - 11
     - A TSPC retiming flop cannot resolve the metastable samples at which loop 2 rests: it has no regenerative pair,
       and about 10.7 million samples a second fall near the data edge.
     - high
     - The TSPC sample is retimed by two static master-slave flops with cross-coupled latches, both on ring 2's
       clock. Their regeneration time constant is fitted from the clock-to-q delay against the data offset.
     - ``mixer_mtbf`` row of the ``mixer`` bench: the mean time between failures of the first static flop alone, with
       no credit for the second.
   * - 12
     - The first filter values omitted the phase detector's 1/2pi, so the loops ran 2pi slower than designed.
     - high
     - The open-loop gain is Icp Kvco Z(s) / (N s) with Kvco in Hz/V. Loop 1 runs at 20 uA.
     - The behavioural design deck and the settling run (``settle`` bench).
   * - 13
     - ngspice applies no temperature coefficient to sky130_fd_pr__res_xhigh_po with this kit (105.96 kohm at -40, 27
       and 125 C), so any circuit whose temperature behaviour rests on that resistor alone would look better than it
       is.
     - medium
     - The pump current and the filter resistor are both xhigh_po, so Icp R depends only on their ratio. The rings do
       not reference their frequency to xhigh_po.
     - The ``icp_r`` row of the ``bias`` bench reads Icp R as a ratio.
   * - 14
     - A ring enabled from rest kicks its filtered fixed-share mirror, and the frequency settles over about 1 us.
     - low
     - The benches start the rings enabled at their operating point. The sequencer holds the filter bypass for 448
       cycles after enable and lets 32 cycles pass after every code before it counts.
     - The ``logic`` bench's reset-to-lock cases (the sequence's timing) and the ``rings_start`` bench (the
       settling it waits for). The hold at ss_hot is pending (``logic``, ``rings_start``).
   * - 15
     - The transistor run set each ring's band and control voltage but not the phases, so loop 2's first comparison
       was about half a period from its reference and only 1 (tt) and 0 (ss_hot) of its comparisons fell within a
       quarter period. Lock on transistors was not shown at any corner.
     - high
     - The ``loop`` bench sets the start itself (the reference source's delay, the ring node held by ``.ic``, a small
       trim of a ring's start control voltage, the dividers' release), steps the reference phase at a fixed time and
       runs at least ten comparisons of loop 2 after the step.
     - ``lock_typical_count``, ``lock_typical_correction``, ``lock_corners_count`` and ``lock_corners_correction``
       (``loop`` bench), with the start errors it prints.
   * - 16
     - The reference divider had no reset, so the operating point chose the state of its divide-by-2. From one of
       the two states loop 1 went above the pump's compliance at ff_cold, and once divn1 led by 2.6 ns or more PFD1
       held UP for the whole high half of ref2 each cycle, so the filter gained charge the wrong way.
     - high
     - refdiv clears its state in reset (the dividers' reset), so the first reference edge after release raises ref2
       and ref3 together. The detector's reset holds until both flops are cleared. ``pfd_slip`` slips the
       divider edge well past +-5 ns with edges like refdiv's and divn1's at every corner. The pump's idle current
       above compliance is measured. Loop 1's recovery from a forced start at 1.7 V at ff_cold is a project row.
     - ``pfd_slip``, ``loop1_recovery`` (``settle`` bench) and ``lock_corners_correction``.
   * - 17
     - CI took 54 to 63 minutes with half of the benches, and the rest of the plan would take it past the 120 minutes
       after which nothing lands.
     - high
     - Each bench has a CPU budget a corner (blocks 15 minutes, settle 20, loop 25, each deck 3), printed against its
       measured CPU by ``.ci/run``. The whole run must stay within 45 minutes on 8 cores.
     - The CPU table of ``.ci/run``, in reference runs (row 38). The clean-clone run of 9358d7c took 70 minutes, and
       the settle bench is over its budget (``cpu``).
   * - 18
     - The lock row passed on its behavioural half alone while the transistor run failed its correction check at
       every corner.
     - medium
     - The lock holds its transistor half as rows of their own (count and correction, at tt and at every corner), and
       the README states the lock as its two runs, each figure naming its run.
     - The four transistor lock rows.
   * - 19
     - A fault on a model row would rerun the band sweeps, because the model's rows were planned on the ``blocks``
       bench.
     - medium
     - The model runs in its own bench, ``model``, which measures only what the model needs.
     - The ``model`` bench's CPU in the CPU table of ``.ci/run``. The first circuit fault
       (``tests/faults/pump2_units.patch``) is aimed at it.
   * - 20
     - The control node carries the ring's control input, two comparator inputs and wiring that the filter does not
       count, which lowers loop 1's phase margin by about 2.5 degrees at its largest gain.
     - medium
     - The model takes the control node's capacitance, measured with the ring running and both comparators clocked
       (175 to 177 fF over the corners with a ramp of four clock periods each way, three times loop 1's
       CB), and loop 1's CB is sized beside it.
     - ``phase_margin1``, ``phase_margin2`` (``model`` bench).
   * - 21
     - With the first-cut filters and the largest ring gain, loop 1 reaches 1.76 MHz (limit 1.6) and loop 2 1.14 MHz
       (limit 1.07) with 49 degrees.
     - high
     - Both filters are redesigned at both ends of the measured gain spread with the control node counted: loop 1
       165 kOhm, 7.1 pF and 0.05 pF, loop 2 34 kOhm, 49 pF and 0.81 pF, CA/CB of 29 and 49. The model confirmed
       the finding first: with the ff_cold parameters of a ``signoff sim`` run of the ``model`` bench and the
       first-cut filters as its AC fit measures them at ff_cold, loop 1 had 44.0 degrees and 1.81 MHz and loop 2
       47.2 degrees and 1.36 MHz.
     - ``bandwidth1``, ``bandwidth2``, ``phase_margin1``, ``phase_margin2`` (``model`` bench), with the settle and
       loop benches rerun on the new filters.
   * - 22
     - The worst band steps at the carries (0.43 to 0.55 % at tt) are larger than a model fitted on a coarse grid of
       codes would see, so the ramp row and the band-step case could pass falsely.
     - high
     - Every adjacent step must be at most 0.4 % at every corner, and the model takes each ring's frequency on every
       code its cases cross.
     - The band-step rows of the ``blocks`` bench (row 10), missed at ss_hot (``lsb``). The model bench measures
       every code the temperature ramp crosses and the ramp runs on them (``temperature_ramp``). The logic bench's
       band-step case on those codes, and forcing either across the worst code, are pending (``model``).
   * - 23
     - PFD2 sees ring 1's time errors f1/(f1 - f2) times larger (about 21 at k = 80), so a transistor run started
       2 % off on loop 1, or a 5 ns reference step, would slip loop 2 on a sound circuit.
     - medium
     - Loop 1 starts within about 60 ps and loop 2 within 2 % of its period, and the edge-by-edge model sizes the
       reference step so that PFD2's peak stays under a quarter period.
     - The start errors, the step and the model's PFD2 peak printed by the ``loop`` bench, which fails when the model
       puts the peak at a quarter period or more, and the four transistor lock rows.
   * - 24
     - The settling run replaced the mixer by the ideal difference frequency, so it settled a loop 2 without the
       staircase that makes it a bang-bang loop.
     - medium
     - The ``settle`` bench keeps the transistor mixer between the behavioural rings' edges and divn2.
     - ``lock_typical`` and ``lock_corners``.
   * - 25
     - The whole plan adds up to about 275 CPU minutes, 38 to 43 minutes on 8 cores as the first cut packed.
     - medium
     - The settling and transistor runs are separate benches that run side by side, the model-row fault is aimed at
       the shortest bench that moves its row, and fault reruns are listed in the CPU table.
     - The CPU table of ``.ci/run``.
   * - 26
     - A LOCKCFG window that is not a multiple of 6 reference cycles makes divn2's count alternate, so lock2 never
       holds.
     - low
     - The window field counts units of 6 reference cycles (16 at reset, 96 cycles).
     - The ``logic`` bench's ``lock_window`` cases, windows of 1 and 31 units at N2 = 2, 3 and 4, passed in the run of
       13c38f5 (model), and its ``refused`` case (a zero field).
   * - 27
     - The transistor lock run dropped every comparison at or past a quarter period, so a slip vanished and the
       printed PFD2 peak could never reach its limit. A loop failed its correction check only below three
       comparisons, a divider that stopped read no count error, and the filter charge left out the control node, so
       loop 1's 20 uA pump read 9.35 uA.
     - high
     - Edges are paired in order from the start in lock and every comparison is kept. A comparison after the step at
       or past a quarter period is a slip. A loop with fewer than 15 (loop 1) or 10 (loop 2) comparisons after the
       step is a correction error, and so is a divider period missing between the release and the end. The charge
       includes the control node as measured at the corner, and the fitted pump gain is printed.
     - ``lock_corners_slips``, ``lock_corners_count``, ``lock_corners_correction`` and their tt rows (``loop``
       bench), and the loop bench's tests of a slip, a stopped divider, a short run and both correction signs.
   * - 28
     - The settling run printed its mixer and divn2 miscounts but no row judged them, and one lost mixer cycle moves
       the output's mean frequency by about 1.2 ppm against 100.
     - medium
     - Both counts are locked rows, 0 at every corner.
     - ``lock_corners_mixer``, ``lock_corners_divn2`` (``settle`` bench).
   * - 29
     - The loop bench compared the transistors with a reduced model (straight rings, pumps at one point, no delays)
       and not with the model behind the phase-margin, bandwidth, lock-time and spur rows.
     - high
     - The loop bench measures the model's parameters with the model bench's own functions in its own run folders
       and runs that model at the transistor run's band codes, so the ring gain at the lock point is the fit's
       tangent.
     - ``model_agreement`` (``loop`` bench).
   * - 30
     - The agreement asked for the time of vctrl2's peak, which loop 2's sawtooth correction leaves flat for three to
       four reference periods, so the time was undetermined to about a period.
     - medium
     - Each loop's peak deviation and the rms difference of the two responses over reference-period means from the
       step to the end, both relative to the transistor run's peak. The peak times are printed.
     - ``model_agreement`` (``loop`` bench) and the tests of the rms difference on known responses.
   * - 31
     - The settling run's behavioural divn1 had a fixed 70 ps edge and no clock-to-output delay at every corner, and
       the behavioural rings added no load to their control nodes, whose ring share is three times loop 1's CB.
     - medium
     - divn1's delay and edges are taken from divn1 on transistors, run inside the ``settle`` bench at the corner,
       and each control node carries the ring's control-input devices on transistors.
     - ``lock_typical``, ``lock_corners``, ``lock_corners_mixer``, ``lock_corners_divn2`` (``settle`` bench), with
       the divider's bench and reproduced figures it prints.
   * - 32
     - The model held pumps, filters and the control node at the corner's temperature for its lock points at -40
       and 125 C, and dropped each ring's control lag (9 to 16 ns), worth about 2 to 4 degrees at crossover.
     - medium
     - Pump, filter and control-node decks run at -40 C, the corner's temperature and 125 C and are interpolated
       like the rings. Each ring's lag is one state of the edge model and one pole of the linearised loop.
     - ``phase_margin1``, ``phase_margin2``, ``bandwidth1``, ``bandwidth2`` (``model`` bench) and the model's tests
       of the lagged control voltage and of the margins with a lag.
   * - 33
     - A record with ring 1 300 ppm fast for the whole run read as locked, because 2 % of a comparison period held
       over 8 us bounds frequency only to about 312 ppm.
     - medium
     - Lock also needs each ring's mean frequency from the lock time to the end within 100 ppm of its target.
     - ``lock_time`` (``model`` bench) and the model's tests of records 300, 150 and 50 ppm off.
   * - 34
     - The rings' shared bias path gives about -85 dBc/Hz at 1 MHz, against -99, because its noise is common to all
       five stages.
     - high
     - The fixed and temperature shares reach their own headers and footers through a 3.4 kHz filter (2.8 Mohm of
       xhigh_po and 16.6 pF of stacked MIM on each side), and the control share has its own unfiltered 1:1 mirrors
       at 28 uA, so the tuning path gains no slow pole. The filter was first 14 kHz; once the noise decks counted the
       poly resistors' own noise, its resistors set the path above the pole and the path set the jitter, so its R
       and C were doubled (design failures). After the first filter the bias core gave 4 % and the temperature share
       1 % of the path's noise at 1 MHz, so neither was enlarged.
     - The ``ring1_noise`` and ``ring2_noise`` rows of the ``noise`` bench (L at 1 MHz with flicker, schematic):
       -101.6 and -101.8 dBc/Hz at tt, -102.3 and -102.6 at ss_hot, -100.8 and -100.7 at ff_cold, with the bias
       path at -108.2 to -115.2 dBc/Hz (-81.4 to -83.4 before), CI run of 583e34e. The stages' footers give most of
       the rest. In the ``jitter`` row's sum by source both rings' bias paths give 9.8 ps at tt and 10.5 ps at
       ss_hot.
   * - 35
     - The output buffer's edges are two to three times slower than its comment says, and the bias block's
       cascode-gate generator drives nothing.
     - medium
     - Four tapered stages with p/n ratios of 3 to 3.4 give equal edges into 100 fF, and the generator is removed.
     - The ``outbuf`` figures of the ``blocks`` bench (rise, fall, duty cycle and power at ``out``, driven by ring 2
       with its real loads): 55.9 and 55.0 ps with 50.8 % duty at tt, 69.2 and 72.5 ps with 51.5 % at ss_hot, 46.4
       and 40.9 ps with 49.9 % at ff_cold (CI run of 735eda5).
   * - 36
     - At ss, 1.71 V and -40 C the pump's bootstrap buffer trails its output by up to 132 mV at 1.4 V, and the bias
       reference follower has 54 mV of drain room.
     - low
     - The buffer's pmos mirror loads and pmos pair are pfet_01v8_lvt at l = 2 um and the pair's nmos loads four
       times wider, so at that corner the pmos pair's tail stays saturated at 0.4 V and the nmos pair up to 1.4 V.
       The follower's pmos diode and its copies are pfet_01v8_lvt at l = 8 um.
     - The ``cp_buffer_0v4``, ``cp_buffer_1v3`` and ``cp_buffer_1v4`` rows (buffer error at most 10 mV) and
       ``bias_follower_room`` (at least 250 mV) of the ``cp`` and ``bias`` benches: 5.9, 1.7 and 2.9 mV and 584 mV at
       tt, 6.9, 2.6 and 6.2 mV and 605 mV at ss_hot, 6.1, 1.8 and 2.0 mV and 610 mV at ff_cold, and
       ``cp_buffer_cold`` and ``bias_follower_room_cold`` at -40 C, where ss_hot's process and supply read 5.6 mV and
       385 mV (CI run of 583e34e, schematic, the same as the ``signoff sim`` runs of eb0b6e2). The crossings run (``doc/crossings.rst``) reads the same
       rows at ss, 1.71 V, -40 C: 5.8, 4.2 and 6.5 mV and 369 mV, where the first cut read 2.8, 50.7 and 136.8 mV and
       45.6 mV.
   * - 37
     - Nothing tested the mixer's MTBF computation or the loop bench's transistor figures and agreement, so a factor
       of 2 or a swapped sign would pass.
     - medium
     - Known-answer tests of each, and missing or garbled input, which must fail.
     - ``make test`` (tests of ``scripts/timing_post.py`` and ``scripts/loop.py``).
   * - 38
     - CPU seconds differ about six times between machines of the same kind, so budgets in seconds describe the
       machine more than the bench.
     - medium
     - ``.ci/run`` first times a frozen ring-2 transient at tt and prints every bench's CPU as a multiple of it,
       against budgets in that unit.
     - The CPU table of ``.ci/run``.
   * - 39
     - The edge model takes about 0.26 ms of CPU an event, so a 10 ms temperature ramp would take 7 to 12 minutes
       a channel each way.
     - medium
     - Plain floats between events, which made the model 1.55 times faster with the same event times. In lock no
       reference cycle is free of events, so none is stepped in closed form. The ramp still takes about 7 minutes
       of CPU a channel, and its two channels run in parallel processes.
     - ``temperature_ramp`` (``model`` bench with the ramp on, ``make ramp``; 0 losses at the three corners), kept out
       of CI for its CPU (``temperature_ramp``, ``model``).
   * - 40
     - The rings' filtered gates settle with a time constant of about 52 us since the filter was moved to 3.4 kHz
       for the jitter (17 us at 14 kHz). After enable the ring comes within 1 % of its frequency in 331 us, 0.1 %
       in 452 us and 0.01 % in 572 us (the bias section with the stages' gates as loads, tt, design run), so a band
       search started earlier reads the wrong band.
     - medium
     - A bypass switch across each filter resistor (row 42), held closed by the sequencer after enable, settles the
       gates with time constants of about 260 and 300 ns in place of the 1.02 ms wait.
     - ``rings_start_settle`` of the ``rings_start`` bench at tt (bypass opened 3.5 us after enable; both rings within
       0.01 % by 3.58 us, ``signoff sim`` of b74988d, schematic). At ss_hot the nmos bypass leaves vnf trailing with
       about 1.35 us, so the sequencer's hold is not settled yet. Pending (``logic``, ``rings_start``).
   * - 41
     - In transient benches the filtered gates are kicked by a few millivolts when the stages start from the
       operating point and walked by the simulator's charge error, so a free ring reads 1 to 2.5 % fast and drifts
       by up to 0.7 % a microsecond, and the loop bench at tt read model_error_pct 28.1 %.
     - medium
     - Withdrawn by row 42: the hold was an ideal source inside the block and hid a real offset. The filtered gates
       now start at their operating point and run free, the noise bench's kick deck runs at reltol=1e-4, and the
       drift left in the other decks stands open. Half the drift is not the solver's: a running ring's diode nodes
       sit a few millivolts from their DC values, so a deck started at the operating point reads the ring 1.5 to
       1.9 % slow for tens of microseconds (design failures, "A ring's operating point is not its running bias").
     - Pending (``ring_filter_drift``).
   * - 42
     - A leaking disable switch on the high-impedance side of the 2.8 Mohm filter put vpf 72 mV above its diode at ff,
       1.71 V, 125 C and moved one point of the fastest band by -15.3 %, and the benches' ideal hold on the filtered
       gates hid it.
     - high
     - The disable devices sit on the diode nodes vq and vm, and a bypass switch across each filter resistor (port
       ``fast``) settles the filter after enable. No deck holds a ring node with a source. Removing the hold left the
       bias path's .noise with its bypass closed and the gate injections sized for the hold, which doubled the jitter,
       and both were mended (design failures, "Ring bias path measured with its filter bypassed").
     - Every ring, lock and model row with the filters free, and the ``rings_start`` bench's rows at tt.
   * - 43
     - Switched-out band units had floating lower plates, which dipped below ground and recovered over microseconds,
       0.18 % of frequency in 1 us at ss_hot.
     - high
     - Each unit's plate has a clamp from its band bit and a sink of about 25 nA from a shared diode, so its low point
       sits at 0.15 to 0.21 V and it settles in about 30 ns. The decks no longer start the plates charged.
     - The band-step rows of the ``blocks`` bench and ``band_step_settle`` of the ``rings_start`` bench at tt (error
       200 ns after a one-unit step at both ends of each ring's bank).
   * - 44
     - The rings' range followed their passives, and transistors the other way, so the crossings of the two missed the
       range rows by up to 14 %, while the linear bank already missed its 0.4 % step at ss_hot.
     - high
     - A two-bit coarse range switches two pieces into the filtered and vctrl diodes, scaling every stage's current by
       1.17 to 1.29 a range, and the band unit is 11 % smaller. The benches choose each ring's range before its bank.
     - The range rows of ``signoff/diorc.toml`` and ``signoff/crossings.toml``, the band-step rows,
       ``ring1_range_overlap`` and ``ring2_range_overlap``, and ``make test`` (tests of ``scripts/rings.py``).
   * - 45
     - The ring's lag fit searched 4 to 30 ns with no check, returned 30 ns for no lag, and the 30 ns it reported at tt
       put loop 2's bandwidth at ff_cold near its limit.
     - high
     - Each control step inside the tracking window is fitted on its own to every stage's crossings, the fit fails at
       an end of its range or on a flat residual, and ring 1 is fitted on its own loads.
     - ``make test`` (known lags of 0, 1 and 3 ns, a flat staircase and both range ends) and the bandwidth and
       phase-margin rows.
   * - 46
     - The mixer's MTBF row counted one of its two retiming flops.
     - medium
     - The bench measures the second flop's regeneration too, and the row judges the chain to divn2.
     - ``mixer_mtbf`` at every corner and at the crossings, log10 MTBF 26.5, 15.1 and 53.5 years at tt, ss_hot and
       ff_cold, 12.4 at ss_rc_low and 2.75 at ss, 1.71 V, -40 C (``signoff sim`` runs of the mixer bench, schematic).
   * - 47
     - The jitter's stretch claim rests on one seed a channel, inside its own seed spread.
     - medium
     - A seed study in the model bench (``make jitter-seeds``): ten seeds a channel over 1 ms each, each channel's
       mean, standard deviation and largest seed, and the random jitter apart from the noiseless run's dither. Both
       jitter rows read the worst channel's mean, and the stretch is claimed only where the mean plus two standard
       deviations is under 25 ps. CI keeps one seed a channel over 300 us.
     - ``make test`` (a white time error of known rms, unequal seeds in both orders, a total below its dither) and
       ``make jitter-seeds`` on 30a12a1: channel 75 worst at 22.6 ps mean, 0.87 ps standard deviation, 24.4 ps
       upper bound and 24.7 ps largest seed at tt (model estimate).
   * - 48
     - The detectors started from an .ic on their state nodes, a state no circuit reaches, and the model's detectors
       always started clear.
     - medium
     - A clear input on each detector (an nmos on each state node and a pmos cutting its precharge). The loop deck
       holds both clear through the operating point and releases them with the dividers, and the model runs lock cases
       from UP set and from DN set on every channel.
     - The lock rows of the ``loop`` bench and ``lock_time`` of the ``model`` bench, and ``make test``.
   * - 49
     - A clean-clone CI run took 121 minutes and 725 CPU-minutes on a slower machine of the same kind, past the limit
       at which a run lands.
     - high
     - The settling run's refdiv is behavioural and fitted at the corner, outbuf and vcmon are cut to their loads, the
       model bench has one bound on its runs and runs noise and jitter at tt only, and the configurations run side by
       side. ``.ci/run`` prints the whole run's minutes and CPU-minutes.
     - The CPU table of ``.ci/run``. Pending (``cpu``).
   * - 50
     - The model held each ring in one coarse range a corner, and at ff_cold no range held ring 1's whole channel span
       at every temperature; a range chosen at the corner's temperature alone then left channel 76 with no lock point
       at 125 C, because the rings run faster hot than cold there.
     - high
     - Each channel takes the range the band search sets at vmid, planned at -40 C, the corner's temperature and
       125 C; the model fits each ring in every range of those plans, the edge runs use the corner's plan and the
       linearised loops each temperature's.
     - The margin, bandwidth, spur and lock rows of the ``model`` bench at every corner, and ``make test`` (tests of
       ``plan_ranges``, ``use_channel`` and the model's range tables).
   * - 51
     - Mismatch sets ring 2 up to 7 % from ring 1, and ring 2's walk held about 1 %.
     - high
     - A walk by 8 both ways from an eighth below target, divn2 counted on both clock edges, a range change at a
       bank's end.
     - The ``ring2_search_mismatch`` row.
