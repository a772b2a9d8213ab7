# Wenkeep

Wenkeep is a 256-bit (16 words of 16 bits) retention SRAM hard macro for IHP SG13G2. It is the always-on data buffer of a wearable biosignal chip that sleeps for seconds and wakes briefly to log samples, so its standby current, VDD plus VDDH with the clock stopped, must stay near 2 nA. Every device is a thick-oxide sg13_hv MOSFET, and no standard cell is placed inside the macro.

The bitcell is the 13-transistor dynamic-leakage-suppression (DLS) cell of "A 65nm 16kb SRAM with 131.5pW Leakage at 0.9V for Wireless IoT Sensor Nodes" (Architecture and Design). Two cross-coupled DLS inverters hold the data, two pMOS access devices write it while the write word line is at 0 V and sit in super-cutoff while it idles at VDDH = VDD + 0.3 V, and a three-device read port leaks the same into its bitline for either value.

## Block diagram

```
            A[3:0] EN WE CLK        TRIM[2:0]
                 |      |               |
          +------+--+ +-+--------+  +---+---------+
          | wk_row_ | | wk_      |  | wk_se_delay |<-- replica detector
          | decoder | | control  |--+-------------+        ^
          +----+----+ +-+--+--+--+        | SAE            |
               | sel[15:0] |  |  PCHB     v                |
          +----+------+    |  |   +-------------------+ +--+--------+
          | wk_row_   |    |  +-->| 16 x wk_precharge | | wk_       |
          | driver x16|    |      | wk_array 16 x 16  | | replica   |
          | (LS,VDDH) |----+----->| (wk_bitcell)      | | column    |
          +-----------+ WWL RWL   | 16 x wk_sense     |-+-----------+
                        RWLB      | 16 x wk_write_drv |
                                  +---------+---------+
                                     D[15:0] | Q[15:0]
```

One row holds one word, so there is no column multiplexer. A read lowers RWLB and then raises RWL of the addressed row, every cell that holds 1 discharges its read bitline, and a skewed inverter senses it. The replica column fires on every read through its own row driver, and its detector, a column sense cell with its latch left open, starts the trimmed delay that raises SAE. Each output latch captures on the rising edge of SAE, RWL closes once SAE has risen, and the precharge turns on again only after CLK has fallen and the replica RWL is low.

A write pulls the addressed WWL to 0 V while the write drivers hold WBL = D and WBLB = not D. The drivers are NAND gates enabled by wbe, so both write bitlines rest at VDD whenever no write is under way, and a held 1 never faces 0 V through its access device. wbe rises with the write strobe, before any WWL opens, and falls only once the dummy write word line of the replica row, loaded like a row, has risen past VDD - abs(VTP) with margin, so a bitline never returns to VDD under a WWL that is still open.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Access while high, precharge and idle while low |
| EN | input | Enables the access of the current high phase and gates every other input, TRIM included, at its first stage |
| WE | input | 1 writes, 0 reads |
| A[3:0] | input | Word address |
| D[15:0] | input | Write data |
| Q[15:0] | output | Read data, captured on the rising edge of SAE and held until the next read |
| TRIM[2:0] | input | Sense-enable delay code, 0 fastest, 7 slowest |
| VDD | supply | 1.08 V to 1.32 V |
| VDDH | supply | VDD + 0.3 V. It rises before VDD and falls after it |
| VSS | supply | Ground |

Inputs are not registered. EN, WE, A and D must be stable from 50 ns before CLK rises until 200 ns after it falls. EN and D need that hold, because the write drivers keep driving until the dummy write word line has closed, which happens only after the control logic, a level shifter and the row driver have switched. With EN low every other input, TRIM included, is gated at its first stage, so the host may let those pins glitch or float while it sleeps.

## Results

Every figure below comes from the clean-clone CI run of commit b8fb6f9 (`bash .ci/run` beside a copy of the shared folder, with an empty HOME, on 8 cores), at gear, reltol 2e-3 and trtol 10 (doc/simulation_options.md, Gear at reltol 2e-3), except where another run is named. That run ended SIGNOFF PASS for both configurations, and no run stopped: all ten whole-macro runs and all five extracted-array runs read every bit back. The wenkeep rows are schematic simulations in ngspice with the kit's PSP models, the listed cells and the array's extracted wiring as capacitors. The extracted-array row is a simulation of the array extracted from its layout inside the schematic periphery. The model rows compare the model with the transistors.

The bitcell's pull-down devices were lengthened from 0.45 um to 0.7 um after that run (doc/failures.md, A second set of mismatched cells lost data at 0.6 V at fast, 70 C, and Slow-die sample 4 lost its read 1 after the longer pull-down). Rows that name commit 242e3a1 come from `signoff sim` runs of the new cell at that commit, and the read-spread row from one at 23f82e2, whose bench starts its sense path from the trim bench's periphery levels (schematic); the other rows give the cell of b8fb6f9. On the new cell, single-corner runs of the macro bench at 242e3a1 (`signoff sim`, schematic) read every bit back at slow, pattern 1 (62.18 ns read access, code 2) and at fast_n_slow_p, pattern 0 (39.22 ns, code 1). The clean-clone CI run of 1f7318a, on the same cell, ended SIGNOFF PASS for both configurations, and its figures equal those of these single runs in every row that names 242e3a1 or 23f82e2; in it all ten whole-macro runs read every bit back, with read access from 19.26 ns at fast to 62.32 ns at slow.

| Row | Limit | Result | Corner | Bench |
|---|---|---|---|---|
| Function, checkerboard and inverse at 1 MHz, pattern 1 after a 10 s sleep | 0 bits | 0 bits with both patterns | typical | macro |
| Bit errors after trim | 0 bits | 0 bits in all ten runs, both patterns at every corner | each corner | macro |
| Read access, clock to Q after trim | 400 ns (stretch 150 ns) | 62.35 ns on the schematic array; 91.55 ns with the extracted array (array_pattern) | slow, 1.08 V, 0 C | macro |
| Read access, other corners | | 33.67 ns typical, 19.27 ns fast, 43.97 ns slow_n_fast_p, 39.28 ns fast_n_slow_p | | macro |
| Read-bitline margin at SAE after trim | 100 mV | 510.9 mV typical, 470.9 mV slow, 510.0 mV fast, 481.1 mV slow_n_fast_p, 400.1 mV fast_n_slow_p (242e3a1) | each corner | trim |
| Trim code found at 27 C and 1.2 V | 0 to 7 | 1 typical, 2 slow, 1 fast, 2 slow_n_fast_p, 1 fast_n_slow_p (242e3a1) | each corner | trim |
| Margin of 20 mismatch samples of the slow die, trimmed at 27 C and 1.2 V, held at 1.08 V and 0 C | 100 mV | 295.8 mV in sample 5; the 20 samples from 295.8 to 470.7 mV, codes 2 to 4, no latch error (242e3a1) | slow | trim |
| Standby current, VDD plus VDDH | 2 nA (stretch 0.5 nA) | 0.0252 nA (242e3a1) | typical | standby |
| Standby current, VDD plus VDDH | 150 nA | 3.35 nA (242e3a1) | fast, 1.32 V, 70 C | standby |
| Average power, write and read alternating at 1 MHz, one word at trim code 3, the data inverted on every write, the other inputs steady between accesses | 10 uW | 1.84 uW, no read error | typical | power |
| Worst retention voltage of 200 mismatch cells (samples 1 to 10), each level held 10 s, a cell kept when its nodes stand half of the held level apart 19 ms after the supplies return | 0.6 V | 0.30 V slow 0 C, 0.45 V slow 70 C, 0.15 V fast 0 C, 0.20 V fast 70 C (242e3a1) | slow and fast, 0 and 70 C | retention |
| Worst retention voltage of 400 mismatch cells (samples 1 to 20), the same test (project row) | 0.6 V | 0.45 V, sample 20; the other 19 samples 0.20 V or less (242e3a1) | fast, 1.32 V, 70 C | retention |
| Minimum VDDH boost keeping both values 10 s (project row) | 0.25 V | 0 V, the bottom of the sweep | fast, 1.32 V, 70 C | boost |
| Power-up with VDDH first: open WWL, disturbed bitlines, errors of the first write and read (project rows) | 0 | 0, 0 and 0 at typical and slow_n_fast_p | typical, slow_n_fast_p | powerup |
| Host sleep: cells that lost their word, word lines that opened and errors of words 0 and 15 read back after glitching and floating pins, and floating current (project rows) | 0 bits, 2 nA typical, 150 nA fast | 0, 0 and 0 at both corners, 0.0250 nA typical, 3.34 nA fast | typical, fast | host_sleep |
| Extracted array, both patterns on addresses 0, 7, 8 and 15 | 0 bits | 0 bits at all five corners; read access 39.42 ns typical, 91.55 ns slow, 19.31 ns fast, 51.39 ns slow_n_fast_p, 47.09 ns fast_n_slow_p (trim codes 3, 5, 1, 3 and 2); with the redrawn cell of 242e3a1, 0 bits and 47.1 ns at fast_n_slow_p (code 2, `signoff sim`) | each corner | array_pattern |
| Model read access against the transistors, at trim code 3 | 15 % | 3.17 % typical, 2.88 % slow, 2.31 % fast, 3.45 % slow_n_fast_p, 3.24 % fast_n_slow_p | every corner | model |
| Standby current of the model, the sum of block leakages (project row) | 2 nA | 0.02516 nA, against 0.02517 nA for the whole macro | typical | model |
| Sequencer bench against the macro model, and its reset test | 0 failures, 0 unknown outputs | 0 and 0 | no analog corner | logic |
| Sequencer through the stock flow: violations, worst setup and hold slack at the slow and fast corners with a 5 % derate | 0, 0 ns, 0 ns | 0, 76.729 ns, 0.182 ns | slow and fast Liberty | flow |
| Read margin, mean minus 3 sigma over 30 mismatched copies of one column on one die, trimmed at 27 C and 1.2 V (project rows) | 100 mV | read 1 of a settled held 1: 355.9 mV slow, 278.3 mV slow_n_fast_p, 504.6 mV fast_n_slow_p; read 0 one cycle after its write: 265.0, 447.2 and 107.6 mV (23f82e2) | slow, slow_n_fast_p, fast_n_slow_p, 1.08 V, 0 C | read_spread |

The trim bench at 242e3a1 also prints, per corner, the level where a held 1 settles in standby (0.855 V typical, 0.822 V slow, 1.284 V fast, 0.825 V slow_n_fast_p and 0.819 V fast_n_slow_p, each within about 7 s), the margin at the untrimmed code 3 (466.9, 460.5, 442.7, 479.9 and 293.7 mV), the DC sense trip (50.1 % of VDD at fast_n_slow_p to 54.9 % at slow_n_fast_p), the trim step (4.1 ns fast to 9.8 ns slow), the overlap of RWL and RWLB above 0.5 V (0 ns at every corner) and the sag of a read-0 bitline at SAE for a cell written one cycle earlier (138.6 mV at fast_n_slow_p, 87.0 mV or less elsewhere). At slow and slow_n_fast_p the read at code 0 failed the search because the latch took a wrong value; at typical, where that race was first seen (doc/failures.md, Search at code 0 decided by a race at the typical corner), code 0 now passes. With VDDH late, the power-up bench found all 16 WWL open and all 16 write bitlines pulled low, and the first write and read after power-up were still right. The macro bench checks before each run that every cell starts from the intended word, and pattern 1 reads the 16 words after 10 s with EN low and the clock stopped, starting from the state at the end of the writes.

The array is drawn by tools/draw_array.py: a cell of 10.66 um by 7.44 um, an array of 171.96 um by 119.88 um, so 80.5 um2 a bit, within the plan's 250 um2 for a drawn bitcell, mostly the two separate footer wells of each cell. DRC finds no error and LVS matches (`signoff run signoff/array.toml --only drc,lvs,pex` at commit 242e3a1), and the planted layout fault (the read port's gates on each other's word line) is caught by LVS. Its extracted wiring is 28.5 fF a WWL, 27.0 fF a RWL, 23.4 fF a RWLB, 18.2 fF a WBL, 17.5 fF a WBLB and 13.9 fF a RBL. doc/array_layout.png shows it.

The read-spread bench trims one die at 27 C and 1.2 V, runs its sense path once at the corner, and drives 30 copies of one column from the recorded word lines, write bitlines, SAE and precharge. Each copy is written as its own instances, so that it draws its own mismatch, and every margin is taken against the copy's own DC sense trip. signoff allows no row with fewer than two samples, and a second die would repeat the trim search, so the bench loads the kit's mismatch sections itself, at seed 1 for the die's sense path and seed 1000 for the copies, prints the mean minus three sigma of the copies, and its rows carry no samples. The 200-copy record of `make read-spread` (doc/read_spread.md, commit eb09b1e) gave a read-1 margin of 311.8, 259.6 and 499.2 mV and a read-0 margin of 332.9, 455.5 and 179.4 mV (mean minus three sigma, slow, slow_n_fast_p and fast_n_slow_p) and no latch error. Its worst fresh 0 at fast_n_slow_p read with 7.8 mV of margin, 5.4 sigma below the mean of 389.9 mV, so a 256-bit die at that corner and 0 C is near a read error. The 30 copies of the CI run hold that copy (its worst fresh 0 read with 19.7 mV of margin there). Their read-0 row was missed in the CI runs of 4c035f8 and faab2b5 (91.7 and 99.8 mV) and met in those of 13af496 and b8fb6f9 (111.8 mV both), and the same deck gave 102.1 mV at the reference options and 100.4 mV to 106.7 mV after changes off the path that it reads, so the row carries about 10 mV of numerical spread and sits near its limit (doc/failures.md, Read-0 spread at fast_n_slow_p at its limit).

The shortest benches were also run once, outside CI, where the specification's ranges cross (slow at 0 C and fast at 70 C, each at 1.08 V and 1.32 V) by `make crossings`, at 23f82e2, on the cell of 242e3a1. Every row that applies there held, and doc/crossings.md records the figures.

Rows of the specification that are not met or not built stand in signoff/pending, which CI prints.

## Low-GMIN cross-check

The kit's PSP puts a fixed 1e-15 S across every channel, which props a held 1 up at 0 C. `make lowgmin` rebuilds the kit's PSP Verilog-A with that conductance at 1e-21 S (tools/low_gmin_psp.sh, openvaf) and runs one cell's held levels, the retention deck and the standby deck with that build loaded alone in plain ngspice (wenkeep/lowgmin.py). It runs outside signoff, because signoff loads the kit's build first and ngspice keeps the first module of a name, so its row in signoff/pending starts with 'tool:'. A one-device check first confirms that the low-GMIN build is the one loaded (1.2e-6 fA through an off device, where the kit's build gives 1.2 fA).

Figures of `make lowgmin` at commit 23f82e2, schematic, the macro's cell with its 0.7 um pull-down devices, both write bitlines at VDD. A held level is where the cell first moves by less than 1 mV in a second, or its level after 100 s.

| Corner | Held 1 at 0 C | Held 1 at 70 C | Held 0, worst |
|---|---|---|---|
| typical | 0.312 V after 50 s (0.302 V after 10,000 s, make cell-hold) | 1.040 V | 0.3 mV |
| slow | lost (0.056 V after 100 s) | 0.926 V | 6.6 mV |
| fast | 0.569 V | 1.278 V | 0.5 mV |
| slow_n_fast_p | lost (0.059 V after 100 s) | 1.020 V | 9.1 mV |
| fast_n_slow_p | 0.405 V | 0.876 V | 0.5 mV |

With the low-GMIN build the retention deck gives 0.55 V at slow, 0 C and 0.15 V, the lowest step, at slow, 70 C and at fast, 0 C and 70 C (no mismatch), and the standby current is 0.024 nA at typical and 3.35 nA at fast, 1.32 V, 70 C. Without the model's conductance the held 1 of the macro's cell is therefore lost at 0 C within 100 s at slow and slow_n_fast_p, and at the other three corners it settles below the 0.6 V to 0.7 V of a freshly written 0. `make cell-hold`, outside CI, holds each value of one cell for 10,000 s with both builds at the five corners at 0 C and 70 C, and records the held levels, a fresh 0, their gap in sigma of the data device, the read-port currents at both levels and the held level with the held node's p+ junctions halved (doc/cell_hold/, one record a cell). The fifth cell attempt of doc/failures.md keeps a held 1 at least 223 mV above a fresh 0 after that sleep at slow, slow_n_fast_p and fast_n_slow_p, 0 C, with the low-GMIN build (163 mV with the kit's build), 96 sigma of its data device or more, and is the cell that the macro has to move to (schematic, records at commit 94fae14).

## Test sequencer

rtl/wk_sequencer.sv is host-side logic that tests the macro with the checkerboard: it writes the checkerboard to all 16 words and reads them back, writes the inverse, drops EN for a sleep with the macro clock stopped, and reads the inverse back. Every bit read wrong adds one to its error count. It runs from a 10 MHz system clock, and one macro cycle takes 10 ticks, so the macro runs at 1 MHz.

| Tick of the macro cycle | Pins |
|---|---|
| 0 | EN, WE, A and D change |
| 2 | CLK rises, 200 ns after the inputs (setup 50 ns) |
| 7 | CLK falls |
| 9 | Q is sampled, 700 ns after CLK rose (read access at most 400 ns) |
| 10, the next tick 0 | inputs change again, 300 ns after CLK fell (hold 200 ns) |

| Port | Direction | Function |
|---|---|---|
| clk | input | System clock, 10 MHz |
| rst_n | input | Asynchronous reset, active low |
| start | input | Starts the test while idle or finished |
| q[15:0] | input | The macro's Q |
| macro_clk, en, we, a[3:0], d[15:0] | output | The macro's CLK, EN, WE, A and D |
| busy, done | output | Test running, test finished |
| errors[9:0] | output | Bits read wrong, up to 512 |

The sleep lasts SLEEP_TICKS system clocks (100,000,000 by default, 10 s). EN falls 300 ns after CLK falls on the last write, at the same edge as the other inputs change, and rises again 200 ns before the first read after the sleep.

rtl/wk_macro_model.sv is a behavioural model of the macro for logic simulation, with a timescale of 1 ns. It stores a word on a write, drives Q 400 ns after CLK rises on a read (ACCESS_NS), and counts every misuse of its pins: EN, WE, A or D (D on writes) changing within 50 ns before CLK rises or before 200 ns after it falls, EN changing while CLK is high, an unknown input while EN is high, and a read of a word that was never written, whose Q is then unknown.

The logic bench (`python3 -m wenkeep.logic`, Icarus) runs two sequencers side by side at a sleep of 40 ticks, one on a good macro model and one whose Q bit 3 is held at 0 on its way back. It checks that both finish, that 32 writes and 32 reads reach the pins, that the words stored after each half are the checkerboard and its inverse, that EN stays low with no clock edge through the sleep, that the good pair counts 0 errors and the stuck pair exactly 16, and that neither model saw a misuse, and prints the number of failed checks as logic.failures. The reset test holds Q unknown, as it is before the macro's first read, and counts every unknown output bit in reset, after its release and through the first ten writes (logic.unknown_outputs). The planted sequencer fault (tests/faults/sequencer_late_clock_fall.patch) lets the macro clock fall at tick 9, so the inputs change 100 ns after it, which the model reports as hold misuses.

The flow bench (`python3 -m wenkeep.flow`) takes the sequencer through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2, configuration in flow/wk_sequencer/) on one core (NUM_CORES=1 in the bench's command), since it shares the machine with the sign-off's simulations. Synthesis reads the SystemVerilog with yosys's slang front end, the floorplan is a 180 um square die, and the flow repairs timing at the slow and fast corners together (CORNERS = slow fast, hold margin 0.1 ns). The clock is 100 ns on clk, inputs and outputs get 20 % of the period as external delay, and the derate is 5 % (early 0.95, late 1.05). The bench prints flow.violations, the sum of routing DRC errors, antenna violations, the placement check after fill and the slew, capacitance, fanout, setup and hold violation counts of the flow's final report, and the worst setup and hold slack of the routed design with parasitics, timed by OpenROAD once with the slow Liberty alone and once with the fast Liberty alone.

## Usage

The whole macro writing and reading both patterns at the typical corner:

```
make macro-typical
```

One bench at one corner while designing:

```
make sim BENCH=trim CORNER=slow
```

The tests of CI, which .ci/run calls: the measurement tests, the low-GMIN cross-check, then `signoff run` on signoff/wenkeep.toml and signoff/array.toml:

```
make check
```

The held levels of the macro's cell and of each recorded cell attempt in cells/attempts/ through a 10,000 s sleep with both PSP builds, outside CI, recorded in doc/cell_hold/ (about a minute on 8 cores):

```
make cell-hold
```

The read-spread bench with 200 column copies at each of its three corners, outside CI, to be recorded in the document Read spread of one column:

```
make read-spread
```

Each run trims the die once and drives the copies in groups of 30 from the recorded sense path. The record of commit eb09b1e took 16 to 20 minutes a corner on one core.

The figures of the model that CI does not simulate (how long a held 1 stays readable with both PSP builds, the die's read-error rate and standby from 0 C to 70 C), outside CI, recorded in the document Model, and the datasheet's plots from the values of the last sign-off run:

```
make model-record
make datasheet-plots
```

The project needs the `signoff` command on the PATH. It is the project's sign-off tool, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The project also needs ngspice, openvaf, KLayout's Python module under $PYTHON_EXE and the IHP SG13G2 PDK under $PDK_ROOT, and .ci/run installs the Python packages of requirements.txt.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One subcircuit a block. wk_array.spice and wk_array_load.spice are generated by tools/gen_array.py. cells/attempts/ holds the recorded bitcell attempts that the macro does not use |
| benches/ | Plain ngspice decks (standby, power, retention, boost). Their starting states are made at build time by tools/gen_state.py |
| benches/logic/ | The sequencer's testbench and reset test |
| rtl/ | The test sequencer and the behavioural model of the macro |
| flow/ | The sequencer's configuration and constraints for the stock flow |
| wenkeep/ | The model (model.py) and its bench (model_bench.py), measurements (measure.py), deck assembly (spice.py, stimulus.py), the trim procedure (trim.py), the macro pattern bench (macro.py), the extracted-array pattern (array_pattern.py), the power-up and host-sleep benches, the read-spread bench (read_spread.py), the low-GMIN cross-check (lowgmin.py), the held-level record of one bitcell (cell_hold.py), the runner of the logic benches (logic.py) and the stock-flow bench (flow.py) |
| tools/ | The array's drawing script (draw_array.py), netlist and state generators, the low-GMIN model build and the runners of the runs outside CI (crossings.py, read_spread.py, model_record.py, the options comparison compare_options.py), the datasheet's plots (plot_datasheet.py) and the run-time table of a finished sign-off (run_times.py) |
| signoff/ | The configurations, the copies of the locked limits and the pending list |
| tests/ | Measurement tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | The datasheet and its plots, the model, the design review table, the notes on design failures, the simulation options and the array's layout plot |

## Run time

CI needs 8 cores. Its budget is 70 minutes (60 aimed at) and 500 core-minutes in a clean clone, with no run over 20 minutes, split by bench as macro 260, extracted array 20, trim 45, model 20, read spread 20, retention 20, host sleep 12, power-up 12, power 8, standby and boost 3, and 20 for pytest, the low-GMIN cross-check, logic, flow, DRC, LVS and extraction, with 40 held back. CI meets none of the three at present (row ci_budget in signoff/pending). The clean-clone run of b8fb6f9 below took 76.4 minutes and 568.8 core-minutes, with every whole-macro run over 30 minutes. The clean-clone run of 88edc13, with the same decks, took 105.8 minutes and 786 core-minutes, with whole-macro runs up to 70.6 minutes, on a day when the same decks ran about 38 % slower, and that commit took 112 minutes to land, close to CI's stop at 120 minutes. The clean-clone run of 7bacc6d, on the cell with 1 um pull-down devices, took 94.2 minutes and 703 core-minutes (42,056 s of user and 133 s of system time). The clean-clone run of 33bf546, with the same circuits, took 83.8 minutes and 617.4 core-minutes (36,928 s of user and 117 s of system time), with whole-macro runs of 35.0 to 51.2 minutes; no run in it stopped or was repeated. The landing run of 1c3e7f9, whose circuits are those of 33bf546, took 74.3 minutes (4,459 s). The clean-clone run of 1f7318a, on the cell with 0.7 um pull-down devices, took 70.3 minutes (4,215 s) and 528.5 core-minutes (31,611 s of user and 99 s of system time), with whole-macro runs of 30.4 to 43.7 minutes; no run in it stopped or was repeated.

`make signoff` starts both configurations together at one priority, the macro's with one run a core and the array's with three more, so that the five extracted-array runs end in two rounds while the ten whole-macro runs, the first rows of the macro's configuration, hold the cores. signoff starts the runs of a configuration in the order of its rows. The flow bench runs the stock flow on one core.

The clean-clone run of commit b8fb6f9 (gear, reltol 2e-3, trtol 10) took 76.4 minutes (4,586 s) from `bash .ci/run` to its end, 74.1 of them from the first simulation to the last, and 568.8 core-minutes of CPU time (34,022 s of user and 105 s of system time of the whole command, measured by /usr/bin/time outside the repository). The elapsed times of its runs, added up by tools/run_times.py from the run folders:

| Bench | Runs | Elapsed minutes, summed | Longest run (minutes) | Budget (core-minutes) |
|---|---|---|---|---|
| macro | 10 | 409.8 | 46.9 | 260 |
| array_pattern (extracted array) | 5 | 137.6 | 31.5 | 20 |
| trim | 25 | 84.2 | 5.6 | 45 |
| powerup | 2 | 16.6 | 8.4 | 12 |
| retention | 40 | 15.4 | 1.0 | 20 |
| host_sleep | 2 | 10.7 | 5.7 | 12 |
| read_spread | 3 | 10.6 | 4.2 | 20 |
| power | 1 | 9.5 | 9.5 | 8 |
| model | 5 | 3.9 | 1.2 | 20 |
| standby and boost | 3 | 1.6 | 0.9 | 3 |
| flow, logic, DRC, LVS, extraction and the four planted faults | 14 | 6.4 | 1.9 | 20 with pytest and the low-GMIN check |
| sum | 110 | 706.3 | | 460, and 40 held back |

Up to eleven runs shared the 8 cores while the whole-macro and extracted-array runs were under way, so a run's elapsed time is more than its core time, and the sum of 706.3 minutes is more than the 568.8 core-minutes of CPU time. The whole-macro runs took 36.2 to 46.9 minutes and the extracted-array runs 23.5 to 31.5. The two whole-macro runs at fast_n_slow_p started only when the two at fast ended, 36 and 37 minutes in, and ended 70 and 73 minutes in, so they set the length of the whole run. The run of 13af496 at the same options took 88.7 minutes and 671.4 core-minutes, with whole-macro runs up to 55.4 minutes. The whole-macro decks are the same in both commits, so runs of the same decks on this machine spread by more than a tenth from one CI run to the next. The run before, of commit faab2b5 at trtol 10 with xmu 0.45, took 72.7 minutes and 536.9 core-minutes, with one whole-macro run stopped (doc/failures.md, A read stopped at a delay-line edge under the damped trapezoidal rule).

A whole-macro cycle costs about 35 s of one core for a write and 65 s for a read after the sleep at typical on this machine (the reads-after-sleep deck of the CI run of 4c035f8, rerun with xmu 0.45 beside other runs: 34,083 Newton iterations and 1,057 s for 16 reads; at gear, reltol 2e-3 and trtol 10, with seven other simulations on the 8 cores: 36,986 iterations and 1,273 s). Nine tenths of it is the kit's PSP evaluation of about 3,900 devices, every one of which ngspice evaluates at every iteration, and a read costs about twice a write, because the read path, the trimmed delay line and its reset switch one after the other. The operating point of each whole-macro deck, about a minute, is set by the cost of its initial conditions (doc/simulation_options.md, Fixed cost of a whole-macro deck).
