Control logic
=============

The control logic (``rtl/``) runs on the 32 MHz reference, one decision a rising edge. It powers the core, waits for
the rings' bias filters, sets each ring's coarse range and band code, closes the two loops one after the other, reports
lock and its loss, and moves a band code by one when a control voltage leaves the tracking window. The same algorithm
is transcribed in Python (``model/control.py``) cycle by cycle, so that the edge-by-edge model can run start-up,
search, lock and tracking by itself, and the logic bench checks every output of the RTL against it on every cycle.

Interface
---------

.. list-table::
   :header-rows: 1
   :widths: 18 8 60

   * - Port
     - Width
     - Function
   * - ``clk``
     - 1
     - 32 MHz reference, every flop on its rising edge except the two toggle samplers
   * - ``rst_n``
     - 1
     - asynchronous reset, low active, released on a rising edge by the system
   * - ``addr``, ``wdata``, ``we``, ``rdata``
     - 3, 16, 1, 16
     - register port, written on the rising edge with ``we`` high, read combinationally
   * - ``tog1``, ``tog2``
     - 1
     - divider toggles from the core, each toggling on every output edge of divn1 and divn2
   * - ``hi1``, ``lo1``, ``hi2``, ``lo2``
     - 1
     - the monitors' comparators, each control voltage above 1.15 V or below 0.55 V
   * - ``en_bias``, ``en_ring``, ``fast``, ``en_cp1``, ``en_cp2``, ``preset1``, ``preset2``, ``rst_div``, ``clr1``,
       ``clr2``
     - 1
     - the core's controls of the same names, each from a flop
   * - ``n1``, ``n2``
     - 4, 2
     - N1 - 16 and N2 - 2, to ``n13`` to ``n10`` and ``n21``, ``n20``
   * - ``range1``, ``range2``
     - 2
     - each ring's coarse range, 0 (slowest) to 3
   * - ``band1``, ``band2``
     - 8
     - each ring's band code, 0 (slowest) to 255
   * - ``locked``
     - 1
     - both loops locked

Each toggle is sampled on the falling edge by two flops, half a period away from the divider edges, which follow the
rising reference edges. A change between the second sampler and a third flop on the rising edge counts one divider
edge. tog2 is also sampled on the rising edge by two flops. In SEARCH2, where divn2 runs free of the reference, its
count takes the changes from the third flop to the rising sample taken between the two falling ones and from that
sample to the second sampler, up to two a cycle. The four monitor outputs pass two rising-edge flops.

Registers
---------

The register table is in the README (Control logic). BAND1, BAND2 and RANGE read back the codes on the ring ports,
and a write to them sets the codes used in override. A write of CHANNEL with a value of 10 to 255 in ``wdata[7:0]``,
or of LOCKCFG with a zero field, is refused: the old value stays and STATUS.refused is set. A write to STATUS clears
refused and lost. cal_fail, band_limit and lost are cleared by start.

Sequence
--------

.. list-table::
   :header-rows: 1
   :widths: 6 10 8 8 6 8 8 6 8 8 6 8

   * - State
     - Name
     - en_bias
     - en_ring
     - fast
     - en_cp1, en_cp2
     - preset1
     - clr1
     - preset2
     - clr2
     - rst_div
     - busy
   * - 0
     - IDLE
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
     - 0
     - 1
     - 1
     - 0
   * - 1
     - POWER
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - 2
     - RANGE1
     - 1
     - 1
     - 0
     - 1
     - 1
     - 1
     - 1
     - 1
     - 0
     - 1
   * - 3
     - BAND1
     - 1
     - 1
     - 0
     - 1
     - 1
     - 1
     - 1
     - 1
     - 0
     - 1
   * - 4
     - CLOSE1
     - 1
     - 1
     - 0
     - 1
     - 0
     - 0
     - 1
     - 1
     - 0
     - 1
   * - 5
     - SEARCH2
     - 1
     - 1
     - 0
     - 1
     - 0
     - 0
     - 1
     - 1
     - 0
     - 1
   * - 6
     - CLOSE2
     - 1
     - 1
     - 0
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
   * - 7
     - LOCKED
     - 1
     - 1
     - 0
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 8
     - FAIL
     - 1
     - 0
     - 0
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 0

A start (CTRL.start written with enable set, or written together with it) goes to POWER from any state. POWER holds
the filter bypass closed for 448 cycles (14 us), the longest settling that the rings' start bench needs, at ss_hot.
A clear of enable goes to IDLE from any state. An accepted CHANNEL write in RANGE1 to LOCKED goes to RANGE1 with the
new N1 and N2, because the bias and the filters need no new wait. In POWER it changes N1 and N2 only, and the wait
goes on. n1 and n2 follow the channel register at all times.
With CTRL.override set when start is written, POWER goes to CLOSE1 with the ranges and codes of the override
registers and no search.

Every count below is a measurement of the same form: a new range or code is put on the ring ports, 32 cycles pass for
the ring and the filters to follow it, and the divider edges of the next W cycles are counted. A measurement ends on
its last counting cycle, and the next code appears on the following edge.

RANGE1
  Ring 1 is counted (W = 384, target T1 = 192, the divn1 edges of a ring on frequency) at codes 0 and 255 of ranges 0
  to 3, in that order (c0 and c255 of each range). The range kept is the one whose bank holds the target farthest
  inside, the largest min(T1 / c0, c255 / T1), compared exactly as products of counts, the lowest range on a tie. Where
  the largest is not above 1, no range holds the channel and the search fails. Ring 2 cannot be counted alone, and it
  is the same cell, so its range comes from the same counts by the same rule at its own target in ring 1's units,
  T1 f2 / f1 = 64 (3 N1 - 2 N2) / N1, with products of whole numbers. Where no range holds it, the search fails once
  loop 1 has locked.

BAND1
  Two successive approximations on ring 1, each from code 0: for each bit from 7 to 0 the code with that bit added is
  counted, and kept where its count is at most the target. The first runs in ring 1's kept range against T1 and gives
  ring 1's code. The count of its last code kept (c0 where none is) must lie within 2 of T1, or the search fails. The
  second gives p2, the code where ring 2's walk starts: it runs in ring 2's range against 7/8 of ring 2's target in
  ring 1's units, a count c being kept where c N1 is at most 56 (3 N1 - 2 N2). Ring 1 takes its own code again when
  loop 1 closes.

CLOSE1
  Loop 1 closes and its lock detector starts. Without lock1 in 64 windows the search fails.

SEARCH2
  Ring 2's bank is walked from p2 in its kept range, with divn2 counted at each code (W = 96, target T2 = 32) on both
  clock edges. Loop 1 holds ring 1 on its target, so a count above T2 puts ring 2 below its own target and a count at
  most T2 puts it at or above it, as long as ring 2 runs below ring 1 plus the target difference and above the point
  where divn2's count aliases. Counted on both edges, divn2 can run at up to 64 million edges a second, a difference
  of 128 MHz at N2 = 2, before its count falls again. The two rings are the same cell, but mismatch moves one
  against the other by several percent, so p2 is taken an eighth below the target, where ring 2 runs below its
  target even when it is an eighth faster than ring 1.

  The walk steps up by 8 codes while the count is above T2 and down by 8 while it is at most T2 (never past code 0
  or 255), then goes up by one from the last code counted above T2 and keeps the first code at most T2, whose count
  must lie within 4 of T2. Ring 2 therefore ends at most one code above its target and never passes ring 1. A walk
  that counts above T2 at code 255 moves ring 2 to the next range up, and one that counts at most T2 at code 0 to
  the next range down, each from code 0 with a new walk. A move past range 3 or range 0, or back the way an earlier
  move came, fails the search. In the transcription on the model's plant the walk locks every channel at every
  sign-off corner for ring 2 from 0.85 to 1.25 times ring 1.

CLOSE2
  Loop 2 closes and its lock detector starts. Without lock2 in 64 windows the search fails.

LOCKED
  The tracker runs when CTRL.drift_en is set and override is not.

FAIL
  cal_fail is set and the rings are parked: stopped, with their control nodes preset and both detectors clear, the
  codes left on the ports for reading. The logic waits for a start.

Lock detection
--------------

Each loop's detector runs from the edge its loop closes until the sequence leaves CLOSE1 to LOCKED. It counts the
divider's edges over windows of W = 6 LOCKCFG.window cycles, which hold a whole number of ref2 and ref3 periods, and
takes the difference from the expected count, W / 2 for divn1 and W / 3 for divn2, which is the move of the running
difference between the two. After LOCKCFG.count windows in a row with no move, the loop is locked. A locked loop is
lost on a move of two or more, or on moves of one in the same direction in two windows in a row. A band step in lock
can carry a divider edge across the sampling point and back, which reads as one move each way and is not a slip. On a
loss, lost is set and the detector goes on, so that the loop can lock again. A LOCKCFG write takes effect from the next window.

Drift tracking
--------------

In LOCKED, each ring's monitor output held for 256 cycles in a row moves its band by one, up for hi and down for lo,
and the count starts again. A move beyond code 0 or 255 is not made and sets band_limit. The range is never changed
in lock, because its step of about 20 % would lose lock.

Cycle timing
------------

Cycle n is the reference period that starts on rising edge n. Every register takes its new value on a rising edge,
from the values held during the cycle before it, and every output other than ``rdata`` comes from a register, so a
state and its outputs change on the same edge. A register write acts on the edge on which ``we`` is high. A clear of
enable, a start and an accepted CHANNEL write change the state on that edge, ahead of the sequence's own decision on
the same edge, and no drift step is made on such an edge. An accepted CHANNEL write in POWER changes N1
and N2 only, so the wait goes on and RANGE1 then counts with the new channel.

The divider edge of cycle n is the exclusive OR of the second falling-edge sampler and the rising-edge flop during
cycle n. A toggle that follows rising edge m is therefore the divider edge of cycle m + 1.

A code that is put on the ports on edge E settles during cycles E to E + 31, and the divider edges of cycles E + 32
to E + 31 + W are counted. The decision includes the last of them and is made on edge E + 32 + W, which puts the next
code, or the next state with its codes, on the ports. A code is thus held for 416 cycles in RANGE1 and BAND1 and for
128 cycles in SEARCH2. A start on edge S leads, without a CHANNEL write, to these edges:

.. list-table::
   :header-rows: 1
   :widths: 14 50

   * - Edge
     - Event
   * - S
     - POWER
   * - S + 448
     - RANGE1, range 0 and code 0 on ring 1's ports and rst_div low
   * - S + 448 + 416 i
     - decision i of RANGE1 (i = 1 to 7), the range picks of both rings updated on the even ones
   * - S + 3776
     - last decision of RANGE1, then BAND1 with the kept range and code 128, or FAIL
   * - S + 3776 + 416 i
     - decision i of BAND1 (i = 1 to 7 and 9 to 15), the next trial code on the ports
   * - S + 7104
     - decision 8 of BAND1, the end of ring 1's approximation, then ring 2's range and code 128 on ring 1's ports,
       or FAIL
   * - S + 10432
     - last decision of BAND1, then CLOSE1 with ring 1's kept range and code

SEARCH2 starts with ring 2's kept range and code p2 on its ports, and each decision puts the walk's next code, or
the next range with code 0, on them. The decision on the first count at most T2 after a step up, or the first count
above T2 after a step down, starts the walk by one. The first count at most T2 in the walk by one ends SEARCH2, with
CLOSE2 where it lies within 4 of T2 and FAIL otherwise. Every code counted takes 128 cycles, so SEARCH2 entered on
edge Y ends on edge Y + 128 n after n codes, those of every range included.

A failed search leaves on the ports the codes that its last edge set: range 3 and code 255 after RANGE1, ring 1's
kept range and the result of its approximation after BAND1, and the last range and code counted after SEARCH2.

Each detector's first window starts on the edge its loop closes (edge X), so its first counting cycle is cycle X and
its first window ends on edge X + W. A window's count includes its last cycle. Its result sets lock1 or lock2 and lost
on the edge that ends it, and the next window starts with that edge and the LOCKCFG value held before it. CLOSE1 and
CLOSE2 leave on the edge that ends the window in which their loop locks, and go to FAIL on the edge that ends the 64th
window without lock. On the edge on which CLOSE1 sees lock1, ring 2's range and code p2 are put on its
ports and SEARCH2 starts, or FAIL follows where no range holds ring 2's target. ``locked`` changes on the same edge as
the second of lock1 and lock2. A detector is cleared, with its lock bit, on the edge whose next state does not run it.

A monitor output that changes after edge m reaches the tracker in cycle m + 2. A cycle counts towards a step when
the state is LOCKED, drift_en is set and override clear, and hi or lo is set alone. The band moves on the edge that
ends the 256th such cycle in a row, and the next cycle starts a new count. Any other cycle clears the count, and a
change from hi to lo, or back, starts it again at one.

CTRL.override is taken from the start write. With it set, the edge that leaves POWER puts the override registers
on both rings' ports and enters CLOSE1, and the edge on which CLOSE1 sees lock1 enters CLOSE2. A write to BAND1, BAND2
or RANGE reaches the ports only on such an edge. An accepted CHANNEL write after POWER runs the whole search even with
override set. A STATUS write on the edge that sets lost leaves it set.
