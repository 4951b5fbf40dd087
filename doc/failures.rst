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
