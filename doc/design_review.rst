Design review
=============

Each row is a failing case found against the plan, with its severity, the fix (or the reason there is none) and the
test or run that covers it. Rows 1 to 10 came from the first review of the plan, row 11 from a second reading of it,
and rows 12 to 14 were found while the first-cut circuits were built. A row whose check is not built yet names the
pending item that holds it open.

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
       the spurs are to come from the edge-by-edge model on all ten channels.
     - Mixer bench over +-50 ps of data-to-clock offset (``mixer`` rows). Jitter and spur rows are pending until the
       model exists.
   * - 2
     - Loop 2's gain spread (Kvco 40 to 80 MHz/V, N2 from 2 to 4) breaks its bandwidth or its phase margin, and a
       constant-gm pump current moves Icp R by up to 1.5 over corners.
     - high
     - Pump 2 runs at N2 units of 2.5 uA. Both pump references are a fraction of vdd forced across an xhigh_po
       resistor, the loop filter's type. The rings' gain spread is budgeted at 1.5.
     - ``benches/bias.sp`` (iref1 20 uA, iref2 at 5, 7.5 and 10 uA, Icp R within 5 % of its tt value at ss_hot and
       ff_cold). The redesigned ring's gain at the bands of 400 to 448 MHz spans 23.8 to 35.5 MHz/V over tt, ss_hot and
       ff_cold (ratio 1.49, single-ring sweeps during design) and the ``loop`` bench prints it at the lock bands.
       Phase-margin and bandwidth rows, and the gain over -40 to 125 C, are pending until the model exists.
   * - 3
     - Loop 2's integrating capacitor does not fit its budget, and a MOS capacitor in CA depletes inside the window.
     - high
     - Stacked cap_mim_m3_1 and cap_mim_m3_2, no MOS capacitor. With the detector gain counted correctly (row 12),
       CA2 is 34 pF.
     - ``spice/loopfilter.sp`` and the settling run of the ``loop`` bench.
   * - 4
     - The linear model without the PFD's sampling delay overstates phase margin by about 9 degrees.
     - medium
     - The linearised model must include half a comparison period of delay.
     - Pending with the model (``model``).
   * - 5
     - The lock detector can neither hold nor report lock (windows not a multiple of 6, boundary splits, 32 us to
       report).
     - high
     - 96-cycle windows, tog sampled on the falling edge through two flops, a running difference, three stable
       windows to lock.
     - Pending with the logic (``logic``).
   * - 6
     - A ring at -95 dBc/Hz with flicker below 1 MHz misses the jitter row on the worst channel.
     - high
     - Starving and control devices are long and wide for flicker, up to 3 mW a ring. The target is -99 dBc/Hz at
       1 MHz including flicker.
     - Pending with the noise benches and the model (``jitter`` rows).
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
       to about 815 MOSFETs in the core (1.1 s a nanosecond at tt), and the ``loop`` bench uses the specification's two
       runs: a settling run with behavioural rings, dividers and mixer fitted at the corner, and about ten reference
       cycles of the whole core on transistors from the lock's bands and control voltages, run side by side. Each
       ring is swept in its own transient, because two free-running rings in one transient need the time points of
       both, and each sweep runs in four parts, four at a time.
     - CPU time of each bench and corner, printed by ``.ci/run``. The whole run is still longer than the 30 minutes
       that CI aims at (``cpu``), and the transistor run does not yet start in lock (``loop_correction``).
   * - 10
     - Drift steps of 0.8 % would come within a factor of two of a cycle slip at PFD2.
     - high
     - The band LSB is 0.3 to 0.4 % of frequency.
     - ``ring1_lsb_max_pct``, ``ring2_lsb_max_pct`` and the reversal counts of the ``blocks`` bench. The first cut
       reads 0.43 % (ring 1) and 0.55 % (ring 2) at tt, 0.41 and 0.44 % at ss_hot and 0.45 and 0.50 % at ff_cold,
       with six (ring 1) and three (ring 2) codes reading slower than the code below at ff_cold, so the step is not
       yet resolved from divn1's alternating load and the band switch's settling in a 10 ns window (``lsb``). The
       temperature-ramp row is pending until the model exists.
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
     - The behavioural design deck and the settling run of the ``loop`` bench.
   * - 13
     - ngspice applies no temperature coefficient to sky130_fd_pr__res_xhigh_po with this kit (105.96 kohm at -40, 27
       and 125 C), so any circuit whose temperature behaviour rests on that resistor alone would look better than it
       is.
     - medium
     - The pump current and the filter resistor are both xhigh_po, so Icp R depends only on their ratio. The rings do
       not reference their frequency to xhigh_po.
     - ``benches/bias.sp`` reads Icp R as a ratio.
   * - 14
     - A ring enabled from rest kicks its filtered fixed-share mirror, and the frequency settles over about 1 us.
     - low
     - The benches start the rings enabled at their operating point. The sequencer must wait after enabling the
       rings before its first count.
     - Pending with the logic (``logic``).
