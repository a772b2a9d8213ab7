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

Every figure below comes from the recorded CI run of commit 2a1cd63 (`bash .ci/run` in a clean clone beside a copy of the shared folder, with an empty HOME, on 8 cores), and the extracted-array row from `signoff run signoff/array.toml` of the same commit in a second clean clone, since make stopped before it in the first. The wenkeep rows are schematic simulations in ngspice with the kit's PSP models, the listed cells and the array's extracted wiring as capacitors. The extracted-array row is a simulation of the array extracted from its layout. No figure comes from a model, which does not exist yet.

| Row | Limit | Result | Corner | Bench |
|---|---|---|---|---|
| Function, checkerboard and inverse at 1 MHz, pattern 1 after a 10 s sleep | 0 bits | 0 bits, both patterns | typical | macro |
| Bit errors after trim | 0 bits | 0 bits at all five corners, both patterns | each corner | macro |
| Read access, clock to Q after trim | 400 ns (stretch 150 ns) | 62.7 ns | slow, 1.08 V, 0 C | macro |
| Read access, other corners | | 28.4 ns typical, 19.5 ns fast, 44.4 ns slow_n_fast_p, 39.6 ns fast_n_slow_p | | macro |
| Read-bitline margin at SAE after trim | 100 mV | 475.5 mV typical, 362.2 mV slow, 497.9 mV fast, 416.1 mV slow_n_fast_p, 323.2 mV fast_n_slow_p | each corner | trim |
| Trim code found at 27 C and 1.2 V | 0 to 7 | 1 typical, 2 slow, 1 fast, 2 slow_n_fast_p, 1 fast_n_slow_p | each corner | trim |
| Margin of 20 mismatch samples of the slow die, trimmed at 27 C and 1.2 V, held at 1.08 V and 0 C | 100 mV | 184.2 mV worst of 19 samples (codes 2 to 4); sample 20 void, its trip outside the ramp | slow | trim |
| Standby current, VDD plus VDDH | 2 nA (stretch 0.5 nA) | 0.025 nA | typical | standby |
| Standby current, VDD plus VDDH | 150 nA | 3.35 nA | fast, 1.32 V, 70 C | standby |
| Average power, write and read alternating at 1 MHz | 10 uW | 1.84 uW, no read error | typical | power |
| Worst retention voltage of 200 mismatch cells, each level held 10 s | 0.6 V | 0.25 V slow 0 C, 0.60 V slow 70 C, 0.45 V fast 0 C, 0.60 V fast 70 C | slow and fast, 0 and 70 C | retention |
| Minimum VDDH boost keeping both values 10 s (project row) | 0.25 V | 0 V, the bottom of the sweep | fast, 1.32 V, 70 C | boost |
| Power-up with VDDH first: open WWL, disturbed bitlines, errors of the first write and read (project rows) | 0 | 0, 0 and 0 at typical and slow_n_fast_p | typical, slow_n_fast_p | powerup |
| Host sleep: errors after glitching and floating pins, and floating current (project rows) | 0 bits, 2 nA typical, 150 nA fast | 0 bits at both; 0.025 nA typical, 3.34 nA fast | typical, fast | host_sleep |
| Extracted array, both patterns on addresses 0, 7, 8 and 15 | 0 bits | 0 bits at typical, slow, fast and slow_n_fast_p (read access 73.0 ns at slow); unmet at fast_n_slow_p, where every read returned ones because the writes of 0 did not flip the extracted cell | each corner | array_pattern |
| Model read access against the transistors | 15 % | not built | every corner | model |

The trim bench also prints, per corner, the level where a held 1 settles in standby (0.848 V typical, 0.823 V slow, 1.224 V fast, 0.821 V slow_n_fast_p and 0.819 V fast_n_slow_p, each within about 7 s), the margin at the untrimmed code 3 (426.0, 350.7, 428.6, 414.8 and 214.9 mV), the sense trip (54.6 % to 62.6 % of VDD), the trim step (4.2 ns fast to 9.9 ns slow), the overlap of RWL and RWLB above 0.5 V (0 ns at every corner) and the sag of a read-0 bitline at SAE for a cell written one cycle earlier (148.3 mV at fast_n_slow_p, 90.2 mV or less elsewhere). With VDDH late, the power-up bench found all 16 WWL open and all 16 write bitlines pulled low until VDDH passed about 0.75 V, and the first write and read after power-up were still right. The macro bench checks before each run that every cell starts from the intended word, and pattern 1 reads the 16 words after 10 s with EN low and the clock stopped, starting from the state at the end of the writes.

The array is drawn by tools/draw_array.py: a cell of 10.16 um by 7.44 um, an array of 163.96 um by 119.88 um, so 76.8 um2 a bit (2.5 times the plan's 30 um2, mostly the two separate footer wells of each cell). DRC finds no error, LVS matches, and the planted layout fault (the read port's gates on each other's word line) is caught by LVS. Its extracted wiring is 27.9 fF a WWL, 20.0 fF a RWL, 24.6 fF a RWLB, 17.6 fF a WBL, 16.7 fF a WBLB and 14.2 fF a RBL. doc/array_layout.png shows it.

The shortest benches were also run once, outside CI, where the specification's ranges cross (slow at 0 C and fast at 70 C, each at 1.08 V and 1.32 V) by `make crossings`. Every row that applies there held, and doc/crossings.md records the figures.

Rows of the specification that are not met or not built stand in signoff/pending, which CI prints.

## Low-GMIN cross-check

The kit's PSP puts a fixed 1e-15 S across every channel, which props a held 1 up at 0 C. `make lowgmin` rebuilds the kit's PSP Verilog-A with that conductance at 1e-21 S (tools/low_gmin_psp.sh, openvaf) and runs one cell's held levels, the retention deck and the standby deck with that build loaded alone in plain ngspice (wenkeep/lowgmin.py). It runs outside signoff, because signoff loads the kit's build first and ngspice keeps the first module of a name, so its row in signoff/pending starts with 'tool:'. A one-device check first confirms that the low-GMIN build is the one loaded (1.2e-6 fA through an off device, where the kit's build gives 1.2 fA).

Figures of the recorded CI run, schematic, first-cut cell, both write bitlines at VDD. A held level is where the cell first moves by less than 1 mV in a second, or its level after 100 s.

| Corner | Held 1 at 0 C | Held 1 at 70 C | Held 0, worst |
|---|---|---|---|
| typical | lost (0.00 V after 52 s) | 0.940 V | 0.6 mV |
| slow | lost (0.01 V after 71 s) | 0.863 V | 4.2 mV |
| fast | 0.547 V | 1.218 V | 0.5 mV |
| slow_n_fast_p | lost (0.00 V after 48 s) | 0.960 V | 2.9 mV |
| fast_n_slow_p | 0.399 V | 0.773 V | 0.5 mV |

With the low-GMIN build the retention deck gives 0.45 V at slow, 0 C, 0.50 V at slow, 70 C, 0.30 V at fast, 0 C and 0.45 V at fast, 70 C (no mismatch), and the standby current is 0.024 nA at typical and 3.35 nA at fast, 1.32 V, 70 C. The held 1 of the first-cut cell is therefore lost within about a minute at 0 C at three corners without the model's conductance, and at the other two it settles below the 0.6 V to 0.7 V of a freshly written 0. The third cell attempt of doc/failures.md holds a 1 above 1.02 V through 10 s at every corner with both builds, and is the cell that the macro has to move to.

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

The project needs the `signoff` command on the PATH. It is the project's sign-off tool, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The project also needs ngspice, openvaf, KLayout's Python module under $PYTHON_EXE and the IHP SG13G2 PDK under $PDK_ROOT, and .ci/run installs the Python packages of requirements.txt.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One subcircuit a block. wk_array.spice and wk_array_load.spice are generated by tools/gen_array.py |
| benches/ | Plain ngspice decks (standby, power, retention, boost). Their starting states are made at build time by tools/gen_state.py |
| wenkeep/ | Measurements (measure.py), deck assembly (spice.py, stimulus.py), the trim procedure (trim.py), the macro pattern bench (macro.py), the extracted-array pattern (array_pattern.py), the power-up and host-sleep benches and the low-GMIN cross-check (lowgmin.py) |
| tools/ | The array's drawing script (draw_array.py), netlist and state generators, and the low-GMIN model build |
| signoff/ | The configurations, the copies of the locked limits and the pending list |
| tests/ | Measurement tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | The design review table, the notes on design failures, the simulation options and the array's layout plot |

## Run time

The recorded CI run of commit 2a1cd63 (`bash .ci/run` in a clean clone, empty HOME, 8 cores) took 100.5 minutes up to the end of `signoff run signoff/wenkeep.toml`, which ended SIGNOFF FAIL, because the void mismatch sample was not yet on the pending list, so make stopped before the array's configuration. The array's configuration of the same commit was run on its own in a second clean clone, side by side with the end of the first. Core-minutes are the elapsed times of the runs added up (every run is one ngspice thread); the first 30 minutes of the run shared the machine with two other simulations, so the figures are upper bounds.

| Bench | Runs | Core-minutes | Longest run (minutes) |
|---|---|---|---|
| macro | 10 | 408.9 | 46.3 |
| trim | 25 | 124.0 | 9.1 |
| host_sleep | 2 | 57.9 | 29.8 |
| powerup | 2 | 19.9 | 11.1 |
| retention | 40 | 17.9 | 1.3 |
| power | 1 | 11.5 | 11.5 |
| standby | 2 | 1.8 | 0.9 |
| boost | 1 | 0.1 | 0.1 |
| array_pattern | 5 | 120.3 | 28.5 |
| low-GMIN cross-check | 18 | about 4 | under 1 |

The sum, about 766 core-minutes, is more than three times the budget of 220 core-minutes, and every macro and host-sleep run is longer than the 20 minutes allowed to one run. The whole macro costs about 75 s of one core for each 1 us cycle at the options of doc/simulation_options.md, so the 10 pattern runs of 32 cycles alone need about 400 core-minutes. Since this run, make check starts both configurations together, the array's niced so that it fills the cores that the other leaves idle, which is expected to bring the wall time near 100 minutes on 8 cores. A machine with 2 cores cannot run this CI within its 120 minutes. The row ci_budget in signoff/pending stays open until the macro runs are cheaper.
