Design review
=============

Each case below was found by reading the plan or the built cell, before or after the first
landing, and each names the row, test or run that answers it. R1 to R10 come from the review
of the plan, S1 to S3 from a second reading of it, R11 to R15 from the review of the first
landing, R16 from reading the offset records of the mismatch samples clock by clock, and H1
to H4 from a fresh reading of the stage-A role swap before it was built, D1 to D3 from
the first runs of the whole cell on the drawn blocks, and R17 to R27 from a review of the
landed cell, sequencer and model read together, with runs of the reviewers' own, R28 from
runs at a crossing of the supply and temperature ranges, and R29 from reading the datasheet
against the benches.
Figures are from the extracted cell unless marked schematic. A case's figures are those of the
run that found it (the review's own runs, or the design note it names); a figure in the last
column is from the run or sweep named there, and the rows' figures in README.md are from the
clean-clone run of 4a0967d.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - R1
     - A conductance G on the summing nodes diverts G r_in of the fed-back sum every clock:
       1.25e-3 a clock with 10 Mohm sources, beyond the leak limit
     - high
     - Core pairs at gm/I of 20/V (r_in under 10 kohm); servo and floating pairs' sources
       cascoded (doc/design-notes.md 19 shows why the latter keep their cascodes); bench
       sources of 1 Gohm with 100 fF; the datasheet's least source resistance, 10 Mohm a side
     - leak row; own row input_resistance; make leak-10meg: with 10 Mohm sources 0.134 (tt)
       to 0.365 uA (ff_hot) against 0.4 uA, cells of 4a0967d (doc/sweeps/leak_10meg.txt)
   * - R2
     - Two mismatched mirror levels in the loop: offset and settling cannot both hold
     - high
     - Stage B self-matching; stage A's mismatch alternates (R11)
     - offset row, 30 samples; gain and function rows at ff_hot
   * - R3
     - Headroom at +-10 uA on the cold corners
     - high
     - High-swing readers; stage A's NMOS memory back to L 10. The floating pairs' P cascode
       and the NMOS memories stay short of 50 mV beyond Vdsat after three attempts
       (doc/design-notes.md 19)
     - own row headroom (open, pending)
   * - R4
     - Reader and copy at different drain voltages
     - medium
     - High-swing readers, so reader and copy take their drain voltages from one cascode bias
     - leak and gain rows at every corner
   * - R5
     - Mirror mismatch sets the integrator's pole on real parts
     - high
     - Stage A's roles swap every clock (R11)
     - own row leak_mismatch (six samples); make mismatch30
   * - R6
     - Dump released on stage A's sampling edge keeps part of the sum
     - medium
     - d = dump and not phi1
     - own row dump_residue, on the gain bench's second dump (R13); under mismatch (make
       mismatch30) up to 102 nA, stage A's dump-clock offset: open, pending
   * - R7
     - The servo loses its actuator while dumping
     - medium
     - The servo acts on the summing nodes; vcm decoupled
     - own row cm_excursion
   * - R8
     - Operating points with floating hold nodes read low noise
     - medium
     - Each memory biased as it tracks, fed by a current equal to the held value
     - own row hold_op
   * - R9
     - A start-up figure that cannot settle on clock spikes
     - low
     - Per-clock means of I(vdd) and a core current at a fixed instant; one dump after the
       ramp
     - startup row
   * - R10
     - A truncated record passes the measurement
     - high
     - quota/measure.py checks schedule, stop time, phases and dumps
     - tests/test_measure.py (truncated, swapped phases, missing dump, garbled file)
   * - S1
     - Stage A resettles by y every clock when the feedback leaves in phi1: a leak
     - medium
     - The spare stage-B copy XE feeds the summing nodes in phi1
     - leak row
   * - S2
     - The finished sum lasts one phi2: a slow converter reads a wrong value
     - medium
     - The sequencer gives done in the phi2 of the next frame's dump clock, where the whole
       sum is on the output, and stretches that phi2 until a converted input arrives
       (doc/design-notes.md 30)
     - own rows logic_bench and routed_logic (early, prompt and late conversions); make hold
       (the droop of a 100 us hold)
   * - S3
     - A start-up figure passes a cell settled in a wrong state
     - medium
     - The startup bench compares with the running cell and checks an increment and the
       summing nodes' common mode
     - own row startup_state
   * - R11
     - Stage A's reader-copy mismatch is a loop-gain error: 0.27 to 1.58 uA on six samples
     - high
     - A and B memories swap roles every clock (doc/design-notes.md 16)
     - own row leak_mismatch; make mismatch30
   * - R12
     - About 10 s of CPU a simulated microsecond; 78 minutes for the whole run on 8 cores
     - high
     - The next cell's input stage as the load, its stage A cut to the readers; a largest
       time step of 20 ns; records at the length their rows define (doc/cpu.md,
       doc/design-notes.md 20 and 22)
     - make test prints the wall time and the summed CPU: 25.9 minutes, 197.2 CPU-minutes
       against 150 (open, pending); make load-check
   * - R13
     - Leak read over 49 clocks; dump_residue reads a dump of the start state
     - medium
     - Y(59); the gain bench's second dump
     - tests: leak_last_step, gain_asym and gain2m_asym cases
   * - R14
     - The leak rests on dummy sizes tuned to 0.02 um; drawn wiring can use the margin
     - medium
     - Dummies re-centred on the drift bench at all five corners (doc/design-notes.md 18)
     - make hold-spread (each hold node +-10 % at every corner): at most 0.260 uA
       (doc/sweeps/hold_spread.md)
   * - R15
     - Benches probe device names and unlabelled nets that extraction removes
     - medium
     - Hold-node capacitance from an AC admittance in the noise bench; the core's branch
       current on a 0 V source in quota_cell; the probed inner nets labelled in each layout
       (design note 27); a drawn device's headroom from a replica of its size on sources of
       its own, set after the transient to the drawn device's terminal voltages (design
       note 29)
     - every bench of signoff/quota.toml on the extracted blocks at every corner (README.md's
       run)
   * - R16
     - The per-cycle offset, a fit over the last four samples, weighs three increments that
       alternate with stage A's roles (up to +-62 nA about their mean under mismatch) and
       takes a fifth of the alternation
     - medium
     - The mean over one pair of clocks after the dump's own step; the alternation printed
       beside it (doc/design-notes.md 23)
     - tests: offset_pos and offset_neg cases; offset row over 30 samples
   * - H1
     - The swap cancels mismatch but not the injection, which has one sign in both roles;
       the new hold node moves the balance
     - high
     - Dummies retuned at all corners (doc/design-notes.md 18)
     - leak row; leak_mismatch; make hold-spread
   * - H2
     - One complementary role pair: at each swap one switch type shorts a core branch to o
       and the other leaves it open
     - medium
     - Two pairs per switch type: core-branch switches make before they break, switches to o
       break before they make
     - own row cm_excursion; the order check of quota_clk's drives
   * - H3
     - The core-branch switch's drop and the NMOS memory's drain voltage cost headroom at
       5 uA
     - medium
     - Core-branch switches at W4 (N) and W8 (P); the memory's drain voltage stays
       (doc/design-notes.md 19)
     - own row headroom (open)
   * - H4
     - An even frame cancels the pole and the offset, not the gain: gain 1 - e/2 on each
       part, and an odd frame keeps one clock of stage A's offset
     - low
     - Within the gain row's 3 %: e is about 0.5 % a pair; stated in the error budget
     - make mismatch30 (gain over 30 samples)
   * - D1
     - Drawn as fingers, the floating pairs' sources took a width effect the bias's wide units
       do not have: the core's N half carried 0.25 uA more than its P half, which the servo
       had to hold in a dump's phi2 (90 mV common mode at ff_hot, schematic with the drawn
       fingers)
     - high
     - The bias's units and the servo's tail and sinks drawn from the same fingers as the
       core's sources (doc/design-notes.md 29)
     - own row cm_excursion at every corner
   * - D2
     - About 0.1 fF of clock wiring on each of quota_nmem's hold nodes, which no schematic
       holds, raised the loop gain: leak under mismatch 0.24 to 0.45 uA on the extracted cell
     - high
     - quota_nmem's hold-node dummies re-centred on the extracted cell, W 0.30 to 0.28
       (doc/design-notes.md 29); the schematic's leak figures are pre-layout ones
     - leak row and own row leak_mismatch on the extracted cell; make schematic
   * - D3
     - Magic writes each unit finger and shorted dummy as a device: 450 devices against 318
       cost a run twice the CPU, and its netlist gives a dummy whose drain and source are one
       net the net's whole Metal1 area as a junction
     - medium
     - layout/reduce.py merges parallel fingers, leaves out dummies whose four terminals are
       one net, and gives such a dummy's source its drain's junction (doc/design-notes.md 29)
     - step bench at tt on both netlists, figures side by side in note 29; LVS of the reduced
       netlist in every run of signoff/quota.toml
   * - R17
     - The sequencer's dump, high only while phi1 is high, never clears the cell, which forms
       d = dump and not p1: 8.01 uA held after a dump where 0 was due; the model latched a
       dump on phi1 and dump, so the self-checking bench passed
     - high
     - One dump rule at quota_accu's pins (rises in phi1 of a frame's first clock, falls in
       phi1 of the next), followed by quota_seq, the model (dump read as phi1 falls), every
       bench and the datasheet (doc/design-notes.md 33)
     - planted fault seq_dump_phi1 (the old shape) caught by the self-checking bench; own
       rows frame_error and powerup_frames: quota_seq's RTL through d_cosim with the cell
   * - R18
     - No level shifter between the 1.2 V sequencer and the 3.3 V cell: the two cannot be
       joined on a chip
     - high
     - quota_lvl, three channels inside quota_accu, second supply pin vddl; the locked
       corners carry vddl (doc/design-notes.md 34)
     - own rows lvl_delay, lvl_skew, lvl_gap, lvl_gap_drives at every corner, frame_gap;
       make lvl-crossings (vddl 1.08 V under vdd 3.6 V at 85 C and -40 C,
       doc/sweeps/lvl_*.md)
   * - R21, R26
     - Frame-start rows judged at nominal only, and as planned they measure the per-clock
       offset: a zero-input frame of N clocks holds N o plus, for odd N, one term of stage
       A's alternating offset (4 to 102 nA over 30 samples)
     - medium
     - The dump residue is the difference of two held sums of the same length and parity,
       after the dump of a running 8 uA and after the dump of a sum near zero; the odd-frame
       term printed beside it (doc/design-notes.md 35)
     - own rows dump_residue and cm_excursion on six samples in CI; make frame-start30
       (doc/sweeps/frame_start30.md)
   * - R25
     - A rate change at a frame boundary moves the finished frame's result: the next frame's
       dump clock already runs at the new rate while the last increment settles (59 nA at
       ff_hot, 1 to 2 MHz)
     - medium
     - A new rate takes effect from the second clock of a frame; the clock after a frame
       runs at the finished frame's rate (quota_seq, the model, the datasheet)
     - the self-checking bench checks the clock in which a rate change takes effect; the
       transistor pair of frames waits for the 2 MHz rate (signoff/pending, frame-2mhz)
   * - R27
     - With vdd up and vddl not, a level shifter's output is whatever the ramp left; both
       phases high make quota_clk a ring of three inversions (1.34 ns, 564 uA at tt)
     - high
     - quota_lvl holds its output low while vddl is below about 0.5 to 0.8 V; power-up order
       vdd, vddl, then reset, in the datasheet (doc/design-notes.md 34, 37)
     - own rows lvl_off_out, lvl_off_idd; the startup bench in that order at every corner:
       own rows powerup_idd (400 uA), powerup_edges (none), powerup_frames and the locked
       startup row
   * - R28
     - Leak 0.48 uA at ff, 3.6 V, -40 C, which no locked corner holds: stage B lost more with
       vdd and cold
     - high
     - Stage-B dummies sized to their switches' charge; quota_pmem's 0.22; quota_seq's
       phases, 5 ns steps (doc/design-notes.md 40)
     - leak_3v6_cold; make leak-crossings
   * - R29
     - The datasheet gave no source resistance, and its frame figures read as for any input
       within full scale
     - medium
     - Pin table: 1 Gohm sources, least 10 Mohm; frame inputs' range stated
     - make leak-10meg
   * - R19, R20, R22, R23, R24
     - The model's parameters are not the cell's; the leak hangs on a femtofarad of clock
       wiring; a long frame is offset-bound; the planned rows did not fit a 2-core run; at
       2 MHz the cell leaks about 1 % a clock
     - medium
     - R23: the run's cost is counted in Newton iterations against one cap, which make test
       gates. The others are open
     - signoff/pending: model-parameters, leak-sensitivity, offset-mode, gain-2mhz-stretch,
       frame-2mhz

