Second review of the plan
=========================

Three cases found by reading the plan and the specification (nothing was simulated in
that review). Each is entered here in the project's own words, with the run that answers
it and where it stands. The first review's cases, R1 to R10, are in docs/review.md; the
figures named below are from the schematic, in the run that README.md's table names.

1. Stage A resettling by y every clock
--------------------------------------

Case
   If stage B's feedback left the summing nodes while stage B tracks (phi1), stage A's
   readers would fall to the input alone while their hold nodes keep x + y. When the
   switch closed again, each hold node would have to resettle by about y/2, and
   incomplete settling would then lose a fixed share of y every clock: a leak of the
   order of the 0.4 uA the specification allows over 50 clocks, which the budget did not
   count.

Answer
   The circuit has carried the suggested remedy since its first cut: quota_nout and
   quota_pout hold a third equal copy (XE) on stage B's hold node, which feeds the
   summing nodes in phi1 while the memory itself tracks, and goes to vcm otherwise. Stage
   A's readers therefore carry x + y in both phases and step by x each clock.

Run
   The leak bench is this case: 8 clocks of +1 uA (y = 8 uA), then 50 clocks of x = 0,
   less a zero-input run. Met at all five corners, 0.14 to 0.37 uA against 0.4 uA.

Status
   Already handled; guarded by the leak row.

2. The finished sum lasts for one phi2 only
-------------------------------------------

Case
   After the last clock of a frame the sum is valid for one phi2 (under 0.5 us at a 1 MHz
   clock). The next clock either dumps it (if a frame follows) or adds the live input to it
   (if the clocks run on without a dump), so a converter started on done that needs longer
   than that phase reads a wrong value, while every row and the sequencer's bench can still
   pass.

Rule
   The sequencer (quota_seq.sv) holds the sum: the phi2 in which done is given is
   stretched until a "converted" input arrives, and the datasheet states the longest hold
   time with the droop measured over it.

Status
   Not built yet: the sequencer and the datasheet are on signoff/pending, and the
   sequencer's row there carries this rule.

3. A start-up figure that passes a cell settled in a wrong state
----------------------------------------------------------------

Case
   A settling time taken as "the supply and core currents stay within 5 %" names no
   correct value: a cell latched with its summing nodes near a rail and the servo
   saturated has steady currents too, and the other benches start from a solved operating
   point, so such a cell could meet every row.

Answer
   The startup bench runs the cell twice at the same corner: once on a supply ramp and
   once started from its operating point. Settling is measured against the currents of
   the second run, clock by clock. The project's own row startup_state also requires,
   after the ramp and one dump, a +1 uA increment within 5 % and summing nodes within
   50 mV of vcm.

Run
   startup_state caught a real miss (docs/design-notes.md, note 10): after a change to
   the servo the summing nodes settled 55 to 69 mV above vcm at every corner, while the
   increment was right. The servo's sense pair was restored; startup_state is now 1 at
   all five corners and settling takes about 6 us against 20 us.

Status
   Fixed; guarded by the startup bench and the startup_state row.
