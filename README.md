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

Every figure is from a schematic simulation in ngspice with the kit's PSP models, the listed cells and estimated wire loads, run by `signoff sim` or `signoff run` on signoff/wenkeep.toml. None comes from an extracted layout or from the model, neither of which exists yet. Rows of the specification that are not met or not built stand in signoff/pending, which CI prints.

The figures below come from one `signoff run` of the CI command in a clean clone (the run recorded under Run time), on the schematic. Each row names its bench.

| Row | Limit | Result | Corner | Bench |
|---|---|---|---|---|
| Function, checkerboard and inverse at 1 MHz | 0 bits | 0 bits, both patterns | typical | macro |
| Bit errors after trim, every corner | 0 bits | 0 bits at typical, slow, fast and slow_n_fast_p, both patterns; at slow_n_fast_p pattern 1 and fast_n_slow_p the runs stopped with a timestep too small and were void, although their repeats at a tighter tolerance gave 0 bits | each corner | macro |
| Read access, clock to Q after trim | 400 ns (stretch 150 ns) | 53.6 ns | slow, 1.08 V, 0 C | macro |
| Read access, other corners | | 28.4 ns typical, 19.5 ns fast, 37.2 ns slow_n_fast_p, 39.5 ns fast_n_slow_p (the last from the void repeats) | | macro |
| Read-bitline margin at SAE after trim | 100 mV | 509 mV typical, 471 mV slow, 513 mV fast, 482 mV slow_n_fast_p, 404 mV fast_n_slow_p | each corner | trim |
| Margin at the untrimmed code 3 | | 462, 443, 448, 480 and 300 mV, in the same order | each corner | trim |
| Trim code found at 27 C and 1.2 V | 0 to 7 | 1 at every corner | each corner | trim |
| Margin of 20 mismatch samples, trimmed at 27 C and 1.2 V, held at 1.08 V and 0 C | 100 mV | 421 mV worst of 17 samples; 3 gave no value (two trip sweeps lost their operating point, and one run was repeated at a tighter tolerance and voided) | slow | trim |
| Standby current, VDD plus VDDH | 2 nA (stretch 0.5 nA) | 0.026 nA | typical | standby |
| Standby current, VDD plus VDDH | 150 nA | 3.46 nA | fast, 1.32 V, 70 C | standby |
| Average power, write and read alternating at 1 MHz | 10 uW | void in this run (the deck stopped at 5.3 us); 1.57 uW in an earlier run of the deck, on the cells before the change noted in doc/failures.md | typical | power |
| Worst retention voltage of 200 mismatch cells | 0.6 V | 0.40 V slow 0 C, 0.60 V slow 70 C, 0.50 V fast 0 C; fast 70 C failed at every level from 0.6 V down | slow and fast, 0 and 70 C | retention |
| Model read access against the transistors | 15 % | not built | every corner | model |

The trim bench also prints the sense trip (50.1 % of VDD at fast_n_slow_p to 54.9 % at slow_n_fast_p), the trim step (9.9 ns at slow, 5.6 ns at typical, 4.2 ns at fast), the overlap of RWL and RWLB above 0.5 V (0 ns at every corner) and the sag of a read-0 bitline at SAE for a cell written one cycle earlier (135 mV at fast_n_slow_p, 41 mV at slow). The sense trip is taken from a DC sweep of each read column's own sense inverter, in the same netlist as the transient. The retention bench steps VDD and VDDH down from 0.6 V in 50 mV steps to 0.15 V and holds each step for 1 s, so its figure is the lowest step that every cell survived, and 1.32 V means that no step passed. Area per bit is reported once the array is drawn.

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

A 4-cycle run of the whole macro (two writes and two reads at the typical corner) took 231 s of elapsed time for parsing, the operating point and the transient, with two other simulations on the machine. Its trim search took 94 s more and the operating point of the periphery 9 s. The macro bench is therefore allowed 100 minutes.

The recorded CI run, `bash .ci/run` in a clean clone with an empty HOME on 8 cores, took 97 minutes (19:53 to 21:30), well over the 30-minute aim and the 45 minutes of the plan. Three macro runs and one trim run stopped with a timestep too small and were repeated at a tighter tolerance, which took up to 40 minutes each and which the sign-off then voided. The elapsed time of each run, added up per bench (runs went side by side, so these are upper bounds of core-minutes):

| Bench | Runs | Minutes, added up | Longest run |
|---|---|---|---|
| macro | 10 | 459 | 70 min |
| trim | 25 | 154 | 12 min |
| standby | 2 | 3 | 2 min |
| power | 1 | 5 | 5 min |
| retention | 40 | 6 | 0.4 min |

That run ended SIGNOFF FAIL, because four rows that missed (bit_errors, trim_mismatch, retention_voltage and active_power) were not yet on the pending list. They are listed now with their reasons. No other file that the run reads has changed since, so a repeat of the run is expected to end SIGNOFF OPEN, but that repeat has not been made. The fault check passed: the planted slip in the row-driver level shifter raised the standby current past its limit.
