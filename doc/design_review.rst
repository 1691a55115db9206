Second review of the plan: cases
================================

Cases raised by a second reading of the plan and the specification, in the project's
own words, with what the project did about each. The first review's findings R1 to R8 and their
guards are in the review table (``doc/review.md``).

S1. A dead zone in the 1x PFD removes loop gain at lock
--------------------------------------------------------

The plan allowed pfd_pre a 20 ps dead zone. In lock the REF-to-FB error is a few ps rms, so it
would sit inside such a zone most of the time and the pump would give no correction: the real
locked bandwidth would fall well under 1.0 MHz and the ring's noise would rise, while the
bandwidth and jitter rows, computed from the linear L(z), would still pass.

Held for the plan. The precharge PFD is built with overlapping minimum UP1 and DN1 pulses (145 ps
at tt, 108 to 193 ps over corners, pfd bench), so its net charge is linear through zero. The pfd
bench guards it with the project rows ``pfd_pre_dead_zone`` (no range around zero without
response) and ``pfd_pre_slope`` (local slope over ±50 ps within 5 % of the ±200 ps secant).
Still to build: the model computes bandwidth and jitter from the slope fitted at the lock point
(``signoff/pending``, key ``model``).

S2. No allowance for drift in a fixed band after lock, no new search after a loss
--------------------------------------------------------------------------------

A rate may lock near the top of the control range; the part may then drift over temperature and
supply (within the conditions) by more than the control range left, rail VCTRL, lose LOCK and drop
OE, and the watchdog, timed from loop closure, never restarts the search. Every row starts afresh
at one corner, so none sees it.

Held for the plan; not built yet. The rules for the parts still to build: the ring's drift in a
fixed band from -40 to 125 °C and 1.71 to 1.89 V, at the control voltage of lock, stays inside
the control range the band choice leaves (a ring-bench figure at each process corner), and the
logic restarts the band search when LOCK is not regained within 8 µs of any loss. Both are rows
of ``signoff/pending`` (keys ``ring_drift`` and ``logic_relock_search``).
