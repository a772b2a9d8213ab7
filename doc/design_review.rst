Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second review
of the plan added cases R1 and R2. Each finding below names the failing case, its severity, the fix
that is now in the design and the run that covers it. Runs marked *not yet run* belong to the
corner, layout and model phase and are held in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - O1
     - A freshly written 0 sits near 0.65 V to 0.8 V for a long time, so a read one cycle later
       finds the data device near threshold and the read-0 bitline sags.
     - Costs margin
     - The output latch captures on the rising edge of SAE and RWL closes once SAE has risen. The
       data device is 0.6 um long, where its current ratio between a gate at VDD and at 0.75 V
       peaks (9.2 at fast_n_slow_p, 0 C, short of the ratio of 10 that the plan asks for).
     - The trim bench writes each read cell through the bitlines one cycle earlier and prints
       ``read0_sag_mv``, 135 mV at fast_n_slow_p and at most 84 mV elsewhere in the CI run.
   * - O2
     - RWL and RWLB conduct together at the start of a read and drain RBL through X.
     - Costs margin
     - The row driver is a break-before-make pair, so RWLB falls before RWL rises and RWL falls
       before RWLB rises.
     - The trim bench prints ``rwl_overlap_ns`` (both lines above 0.5 V), 0 ns at all five
       corners in the CI run.
   * - O3
     - D was allowed to move exactly when WWL closed at the slow corner.
     - Costs margin
     - D is held 200 ns after CLK falls, and WWL closes from the level-shifted global write
       enable without waiting for the row's own shifter.
     - Every cycle of the macro bench moves D at its hold limit, and the write to address 8 moves
       A at its setup limit (``function_typical``), and ``bit_errors`` runs the same cycles at every
       corner.
   * - O4
     - A sense trip near 0.7 VDD cannot be reached, because VTN + abs(VTP) exceeds VDD.
     - Minor
     - The sense inverter trips between 0.50 and 0.55 VDD (50.1 % at fast_n_slow_p to 54.9 % at
       slow_n_fast_p in the CI run), and the replica detector is that same cell with the same load.
     - The trim bench prints ``sense_trip_pct``.
   * - L1
     - With VDDH at VDD a held 1 leaks into a bitline at 0 V, and a late VDDH opens every WWL at
       power-up.
     - Blocks the specification
     - VDDH rises before VDD, falls after it and stays above VDD plus a measured minimum boost.
     - Minimum-boost bench and late-VDDH power-up bench: not yet run.
   * - L2
     - Pins driven from a sleeping host are unknown at wake.
     - Blocks the specification
     - EN comes from the always-on domain and gates every other input, TRIM included, at its
       first stage (a NAND2 with EN).
     - Host-sleep bench with glitching and floating pins: not yet run.
   * - L3
     - The device model's fixed 1e-15 S across every channel is comparable to the DLS holding
       currents at 0 C.
     - Blocks the retention row
     - The footers sit in their own n-wells tied to their sources and are 2 um wide, and the
       headers are 0.5 um wide. The body-effected header still carries less than the 1e-15 S
       current, so a held 1 sags to about 0.85 V after a second of standby in simulation.
     - Low-GMIN rerun of retention and standby: not yet run.
   * - L4
     - A margin against the DC trip does not prove that the latch resolved by SAE.
     - Blocks the specification
     - A read counts only when its latch captured the right value, and a wrong latch counts as no
       margin at all.
     - The trim bench prints ``latch_errors`` beside the margin.
   * - L5
     - The mismatch trim row could not fail at the condition of the search.
     - Costs margin
     - Each of 20 samples of the slow die is trimmed at 27 C and 1.2 V and held to 100 mV at
       1.08 V and 0 C.
     - ``trim_mismatch`` in CI.
   * - B1
     - CI did not fit its time.
     - Blocks the 30-minute aim
     - The pattern is split into two runs that go side by side, and faults aim at short rows.
     - Core-minutes and CI time are recorded in the README.
   * - B2
     - The longest run could pass the bench time-out.
     - Blocks the specification
     - Half-pattern runs save only the pins and the word lines, and the bench's minutes come from
       a timed 4-cycle run.
     - The 4-cycle timing is recorded in the README.
   * - B3
     - The sense-enable delay budget contradicted itself.
     - Minor
     - Eight codes in binary-weighted stages.
     - The trim bench prints ``trim_step_ns`` and the macro bench ``read_access_ns``.
   * - B4
     - Standby was budgeted at typical only.
     - Minor
     - The budget gives both corners.
     - ``standby_typical`` and ``standby_fast_hot`` in CI.
   * - R1
     - EN had no setup or hold time, so dropping EN as CLK falls after a write gates D to 0
       while WWL is still open, and the written ones can be lost. A sense-path run at the typical
       corner showed it: with EN falling as CLK fell, a written 1 ended at 0.86 V against 0.53 V on
       its other node, a lead of 0.28 VDD, short of the 0.3 VDD that a flipped cell needs. With
       EN held to the hold limit the lead was 0.63 V.
     - Blocks the specification
     - EN has the setup and hold times of WE, A and D.
     - The macro bench drops EN at its hold limit after the write of address 15, raises it again
       at the next setup limit, and reads the word back (``function_typical``).
   * - R2
     - A checkerboard cannot see a missing or aliased row, because every even address holds one
       word and every odd address its inverse.
     - Blocks the specification
     - The macro bench counts an error for every WWL or RWL that moves in a cycle that does not
       address its row, and for the addressed line that fails to move.
     - ``row_select_errors``, added into ``bit_errors`` (``function_typical``). Unit tests feed the
       count synthetic word lines of an aliased row (address bit 3 lost) and of a second row moving.
       No circuit run with a faulty decoder has been made.

The first cut was reviewed at the schematic level, with short runs of single cells and of the
sense path, and the review of the revised plan at limits and mode changes added M1 to M5.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - C1
     - A held 1 facing a write bitline at 0 V fell to 0.39 V within 20 s at slow, 1.08 V, 0 C and
       read back as 0, and no bench read held data.
     - Blocks the specification
     - Both write bitlines rest at VDD whenever no write is under way (write drivers as NAND gates
       on wbe). Pattern 1 of the macro bench sleeps 10 s between its writes and its reads, and the
       trim bench reads a held 1 where it settles.
     - ``bit_errors`` pattern 1 at every corner, the trim bench's ``held1_settled_v``, and the
       retention deck, whose cells sit at the same bias.
   * - C2
     - The replica runs ahead of a held 1, because its data device has its gate at VDD.
     - Blocks the specification
     - Not fixed. The trim search reads the settled held 1, so the code it picks waits for it at
       the search condition, but the replica does not track the held level over corners.
     - Trim bench, ``read1_margin_mv`` at every corner; a tracking replica is pending.
   * - C3
     - The trim never trims: the fastest code passes at every corner.
     - Costs margin
     - Not fixed. With the settled held 1 as the worst read and each sense trip from a DC sweep,
       the first passing code is still 0 or 1 at every corner (1 to 3 over the slow die's 20
       mismatch samples), and at the typical corner the read at code 0 is a race between the sense
       output and SAE.
     - Trim bench, ``search_margin_code*_mv``; pending.
   * - C4
     - Retention failed at fast, 70 C with a held 1 facing WBL at 0 V.
     - Blocks the retention row
     - Both bitlines at VDD in standby, each level held 10 s.
     - ``retention_voltage`` at slow and fast, 0 and 70 C.
   * - C5
     - CI took 97 minutes and runs stopped with a timestep too small near the SAE edge.
     - Blocks the second phase
     - The stops are removed at their cause (chgtol, abstol and the maximum step; see
       doc/simulation_options.md). No run has a shunt or a repeat. Mismatch samples of the trim
       bench run only the search and the trimmed reads. A cheaper charge tolerance (3e-16 C)
       stopped the reads after sleep. 1e-15 C ran them with 30 % fewer iterations but stopped two
       whole-macro runs in each of two CI runs, with and without 2 fF of wire on each sense
       output, so the whole-macro cycles stay at 50 s to 55 s of one core and CI is over its
       budget after three recorded attempts.
     - Every CI run at one set of options; the README records the run time.
   * - C6
     - Without the model's fixed 1e-15 S channel conductance a held 1 is lost at 0 C.
     - Blocks the specification on silicon
     - Three recorded cell attempts (doc/failures.md). The third holds a 1 through 10 s at every
       corner with both builds but is not yet in the macro.
     - ``make lowgmin`` in CI, outside signoff, with a pending row that starts with 'tool:'.
   * - C7
     - Samples 11 to 20 lost a cell at 0.6 V at fast, 70 C, and both-low cells passed.
     - Blocks the retention row
     - Pull-down devices 0.3/0.7 um. A kept cell's nodes stand half the held level apart.
     - ``retention_fast_hot``, 400 cells.
   * - M1
     - Write bitlines back at VDD while the written row's WWL is still open recharge the fresh 0.
     - Blocks the specification
     - wbe, which enables the write drivers, is released only once the dummy write word line of
       the replica row, loaded with sixteen access gates and the extracted row wiring, has risen
       past VDD - abs(VTP) with margin. EN's hold of 200 ns covers that release.
     - The macro bench drops EN at its hold limit after the write of address 15 in both patterns
       and checks every bit of that row (``bit_errors``).
   * - M2
     - A freshly written 0 reads as 1 once SAE waits for a held 1, with mismatch of the read
       devices.
     - Blocks the specification on silicon
     - Not fixed. The third cell attempt budgets the gap at 104 mV against 4 sigma of 77 mV of
       the data and RWL devices together.
     - The read-spread bench reads 30 mismatched copies of one column on one die, trimmed at
       27 C and 1.2 V, at slow, slow_n_fast_p and fast_n_slow_p, 1.08 V, 0 C. Row
       ``read0_spread`` holds the mean minus three sigma of the fresh-0 margin to 100 mV, and
       ``make read-spread`` records 200 copies a corner outside CI. In that record the worst
       fresh 0 of 200 at fast_n_slow_p read with 7.8 mV of margin, 5.4 sigma below the mean.
   * - M3
     - The weakest held 1 of 256 reads as 0 after sleep at 0 C.
     - Blocks the specification
     - Not fixed, as M2.
     - The read-spread bench of M2, whose row ``read1_spread`` reads a held 1 started where it
       settles in standby at each of those corners.
   * - M4
     - A replica level made by leakage has no power-up state.
     - Blocks the specification if built so
     - No such replica is built.
     - None needed while the replica's data gate is at VDD.
   * - M5
     - The command benches' shunt conductance drained held ones in the sleep and settled-level runs.
     - False fail in CI
     - No run has a shunt. The sleep and the settled-level run use gear, reltol 1e-3,
       abstol 1e-14 and vntol 1e-3 with steps of up to 200 ms and 1 s.
     - Every bench in CI.

The landed design with its drawn array was reviewed again with short runs of the whole macro
(T1 to T5), and a reading of the revised plan added P1 to P5. The bitcell, the model and the
datasheet that answer most of them belong to later work, so their rows name the part of the plan
that brings them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - T1
     - CI cannot hold the 400 whole-macro cycles of the rows on 2 cores, and the run that added
       the sequencer and the flow passed CI's 120 minutes on 8.
     - Blocks landing
     - CI is planned for 8 cores, within 75 minutes and 540 core-minutes with no run over 30
       minutes. The active benches run at the cheapest option set that held against the reference
       (doc/simulation_options.md), and the macro's configuration runs one simulation a core
       beside three of the array's.
     - Not met. The clean-clone CI run of commit 13af496, at the gear options that no longer
       stop a run, took 88.7 minutes and 671.4 core-minutes, and every whole-macro run took over
       30 (README, Run time); row ci_budget is pending.
   * - T2
     - A fresh 0 sits at 0.62 V after its write, above the 0.535 V where a held 1 of the same cell
       settles at typical with the low-GMIN build.
     - Blocks the specification on silicon
     - Not fixed. A cell whose held 1 stays 4 sigma of the data device above a fresh 0 after the
       longest promised sleep belongs to the bitcell phase of the plan.
     - Not run yet. The low-GMIN cross-check with a one-column read comes with that cell; until
       then ``make lowgmin`` prints the held levels and the rows low_gmin and cell_low_gmin stay
       pending.
   * - T3
     - The extracted cell was not read as 0 at fast_n_slow_p, so every read returned ones.
     - Blocks the specification
     - The cell had flipped, and wiring coupled the word lines into the fresh 0. The drawing moves
       the access-gate contact and the RWL track away from q (doc/failures.md).
     - ``extracted_pattern`` at every corner, 0 bits in the CI run of commit 13af496. The macro
       rows on the extracted array come with the bitcell phase (row array_in_macro).
   * - T4
     - Reading all 16 words after the host sleep cost about 58 core-minutes for what a check of
       every cell's two nodes shows directly.
     - Costs CI time
     - The host-sleep bench compares both storage nodes of every cell with the stored word,
       counts every word line that opened, and reads back words 0 and 15.
     - ``host_sleep_bit_errors`` at typical and fast, 0 disturbed cells, 0 opened word lines and
       0 bit errors at both in the CI run of commit 13af496 (schematic), 6.1 minutes the longer
       run.
   * - T5
     - A drive of the transistor macro by the sequencer through d_cosim adds cost and no check.
     - Costs CI time
     - Dropped. The transistor benches drive the pins from sources, and the sequencer is checked
       against the behavioural model in Icarus.
     - ``logic_bench`` and ``logic_reset``, 0 and 0 in the CI run of commit 13af496.
   * - P1
     - The held-1 checks stop at 10 s while a larger cell keeps sagging for hours.
     - Blocks the specification on silicon
     - Not fixed. The held 1 is to be judged after the longest promised sleep and read through a
       one-column sense path in the low-GMIN check.
     - Not run yet; bitcell phase.
   * - P2
     - The held level follows junction areas that the drawing changes.
     - Blocks the specification on silicon
     - Not fixed. Drawn junction areas in the schematic, the low-GMIN check on the extracted
       bitcell and a sensitivity with the held node's p+ halved.
     - Not run yet; bitcell phase.
   * - P3
     - The model's read access left out the replica, the trimmed delay and the latch, which set
       clock to Q.
     - Blocks the model row
     - The model bench (wenkeep/model.py) takes access along the replica RWL, the replica
       column's discharge, the delay at the searched code and the latch.
     - ``model_access``, 2.31 % to 3.24 % at four corners in the CI run of commit 13af496; its
       run at slow_n_fast_p failed on a measure just outside its sweep, and the fixed bench gave
       3.45 % there (``signoff sim``, schematic).
   * - P4
     - A CI budget of 480 core-minutes does not close once the model and the read spread are in.
     - Blocks landing
     - The budget is 540 core-minutes, split by bench from the recorded all-in costs, with one
       trim per corner in the read spread.
     - Not met (T1). The model bench took 4.1 and the read spread 11.1 elapsed minutes of the CI
       run of commit 13af496, within their shares.
   * - P5
     - The model's low-GMIN held-1 figure had no source, because signoff loads only the kit's
       build.
     - Costs the datasheet a figure
     - Not fixed. The low-GMIN cross-check is to run the model on its own one-cell runs; model
       and datasheet phase.
     - Not run yet. ``make model-record`` gives the figure outside CI today.
