# Wenkeep 256-bit retention SRAM, IHP SG13G2

Wenkeep is a 16-word by 16-bit SRAM hard macro for the always-on domain of a low-power chip. It keeps its data through sleeps of seconds on a standby current of tens of picoamperes at the typical corner, and it runs at 1 MHz from VDD of 1.08 V to 1.32 V between 0 C and 70 C. Every device is a thick-oxide sg13_hv MOSFET, and no standard cell is placed inside the macro.

The bitcell is the 13-transistor dynamic-leakage-suppression (DLS) cell of "A 65nm 16kb SRAM with 131.5pW Leakage at 0.9V for Wireless IoT Sensor Nodes". Two cross-coupled DLS inverters hold the data, two pMOS access devices write it while the write word line is at 0 V and sit in super-cutoff while it idles at VDDH, and a three-device read port leaks the same into its bitline for either value. The sense-enable delay follows a replica column and has a 3-bit trim, set by the host once after power-up.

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
| VDDH | supply | VDD + 0.3 V, up before VDD and down after it |
| VSS | supply | Ground |

Inputs are not registered. Every input pin was simulated with 20 fF of wire and a 1 kOhm driver, and every Q pin with a 20 fF load.

## Operation

**Write.** With EN and WE high, CLK high pulls the addressed write word line to 0 V. The write drivers hold WBL = D and WBLB = not D from before the word line opens until the dummy word line of the replica row has closed again, and leave both write bitlines at VDD at every other time.

**Read.** With EN high and WE low, CLK high turns the read-bitline precharge off, lowers RWLB and then raises RWL of the addressed row. Every cell that holds 1 discharges its read bitline, which a skewed inverter senses. The replica column fires on every read, and its detector starts the trimmed delay that raises SAE. Each output latch captures on the rising edge of SAE, and Q holds the word until the next read.

**Sleep.** With EN low every input but EN is gated at its first stage, so the host may stop CLK and let the other pins glitch or float. Both write bitlines rest at VDD and every write word line at VDDH, so a held 1 never faces 0 V through its access device. A held 1 sags from VDD to the level where the leakage of its header and of its node balance, within seconds (Data retention). A read after the sleep needs no wake-up time beyond the setup of EN.

**Trim.** The delay code is found once, at 27 C and 1.2 V, by stepping TRIM from 0 upward. A code passes when a held 1 that has settled in standby and a 0 written one cycle earlier both read right with at least 100 mV between the read bitline and the sense inverter's trip at SAE. The code to use is the first passing code plus one guard step.

**Supplies.** VDDH must rise before VDD and fall after it. With VDDH first every write word line stays closed and every write bitline at VDD while VDD rises. With VDDH late, the power-up bench found all 16 write word lines open and all 16 write bitlines pulled low until VDDH passed about 0.75 V, so the data is undefined after such a power-up, although the first write and read after it were still right (CI run of a55c32a, schematic).

## Timing

| Parameter | Min | Max | Unit | Note |
|---|---|---|---|---|
| Clock period | 1,000 | | ns | tested at 1 MHz |
| CLK high | 500 | | ns | tested |
| Setup of EN, WE, A, D to CLK rising | 50 | | ns | |
| Hold of EN, WE, A, D after CLK falling | 200 | | ns | the write drivers drive until the dummy word line has closed |
| Read access, CLK rising to Q | | 400 | ns | slow, 1.08 V, 0 C, after trim |
| Sleep entry, EN falling after CLK falling | 200 | | ns | the hold above |
| Sleep exit, EN rising before CLK rising | 50 | | ns | the setup above |

The sense path of the trim bench at slow, 1.08 V, 0 C shows a read: CLK rises, RWL follows after the control, the decoder and the row driver, the read bitline of a settled held 1 falls through the sense trip, and SAE, timed by the replica row and the trimmed delay, closes the latch. The plot is drawn by tools/plot_datasheet.py from a run of the trim bench that it makes (schematic, trim code 2).

![Reads of the sense path at slow](datasheet_read_slow.png)

## Electrical characteristics

Figures are schematic simulations in ngspice with the kit's PSP models, the array's extracted wiring as capacitors and 20 fF on every pin, except the extracted-array row, which runs the array extracted from its layout inside the schematic periphery. They come from the CI run of commit b8fb6f9, at gear, reltol 2e-3 and trtol 10, which ended SIGNOFF PASS for both configurations, except where another run is named. The bitcell's pull-down devices were lengthened from 0.45 um to 0.7 um after that run. Rows that name 242e3a1 or 23f82e2 come from `signoff sim` runs of the new cell at that commit, and the other rows give the cell of b8fb6f9. The clean-clone CI run of 1f7318a, on the same cell, ended SIGNOFF PASS and gave the same figures for the rows that name 242e3a1 or 23f82e2. No figure in this table comes from the model.

| Parameter | Condition | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| VDD | | 1.08 | 1.2 | 1.32 | V | |
| VDDH - VDD | | | 0.3 | | V | |
| Temperature | | 0 | | 70 | C | |
| Standby current, VDD + VDDH, clock stopped | typical, 1.2 V, 27 C | | 0.025 | 2 (limit) | nA | standby, 242e3a1 |
| Standby current, VDD + VDDH, clock stopped | fast, 1.32 V, 70 C | | 3.35 | 150 (limit) | nA | standby, 242e3a1 |
| Supply current with every pin but EN floating | typical, 1.2 V, 27 C | | 0.025 | 2 (limit) | nA | host_sleep, b8fb6f9 |
| Supply current with every pin but EN floating | fast, 1.32 V, 70 C | | 3.34 | 150 (limit) | nA | host_sleep, b8fb6f9 |
| Average power, a write and a read alternating at 1 MHz | typical, 1.2 V, 27 C, trim code 3, one word, the data inverted on every write, the other inputs steady between accesses | | 1.84 | 10 (limit) | uW | power, b8fb6f9 |
| Read access, CLK rising to Q, after trim | slow, 1.08 V, 0 C | | 62.2 | 400 (limit) | ns | macro, pattern 1, 242e3a1 |
| Read access with the extracted array | slow, 1.08 V, 0 C | | 91.6 | 400 (limit) | ns | array_pattern, b8fb6f9 |
| Read access, after trim | typical, 1.2 V, 27 C | | 33.7 | | ns | macro, b8fb6f9 |
| Read access, after trim | fast, 1.32 V, 70 C | | 19.3 | | ns | macro, b8fb6f9 |
| Read-bitline margin at SAE, worst data, after trim | every corner | 400.1 (limit 100), fast_n_slow_p | | | mV | trim, 242e3a1 |
| Read margin, mean - 3 sigma of 30 column copies, read 1 of a settled held 1 | slow_n_fast_p, 1.08 V, 0 C, the worst of three corners | 278.3 (limit 100) | | | mV | read_spread, 23f82e2 |
| Read margin, mean - 3 sigma of 30 column copies, read 0 written one cycle earlier | fast_n_slow_p, 1.08 V, 0 C, the worst of three corners | 107.6 (limit 100) | | | mV | read_spread, 23f82e2 |
| Worst retention voltage of 200 mismatched cells | slow and fast, 0 and 70 C | | | 0.45 (limit 0.6), slow, 70 C | V | retention, 242e3a1 |
| Worst retention voltage of 400 mismatched cells | fast, 1.32 V, 70 C | | | 0.45 (limit 0.6) | V | retention, 242e3a1 |
| Minimum VDDH - VDD keeping both values 10 s | fast, 1.32 V, 70 C | | 0, the bottom of the sweep | 0.25 (limit) | V | boost, b8fb6f9 |

At fast_n_slow_p, 0 C, the worst of 200 column copies read a fresh 0 with 7.8 mV of margin, 5.4 sigma below the mean (the 200-copy record of commit eb09b1e, doc/read_spread.md), so a whole die at that corner is near a read error. The 30 copies of the bench hold that copy, which read with 14.1 mV of margin there at 23f82e2. The row was missed in the CI runs of 4c035f8 and faab2b5 (91.7 and 99.8 mV) and met in those of 13af496 and b8fb6f9 (111.8 mV) and at 23f82e2 (107.6 mV): options and changes off its path move it by about 10 mV.

## Trim codes

The search at 27 C and 1.2 V returned these codes in the trim bench (`signoff sim` at 242e3a1, schematic). The margin is the worst read-bitline margin at SAE at the corner's own supply and temperature with the code found.

| Corner | First passing code | Code to use | Margin after trim (mV) | Margin at code 3 (mV) |
|---|---|---|---|---|
| typical | 0 | 1 | 510.9 | 466.9 |
| slow | 1 | 2 | 470.9 | 460.5 |
| fast | 0 | 1 | 510.0 | 442.7 |
| slow_n_fast_p | 1 | 2 | 481.1 | 479.9 |
| fast_n_slow_p | 0 | 1 | 400.1 | 293.7 |

Over the 20 fixed-seed mismatch samples of the slow die, trimmed at 27 C and 1.2 V and read at 1.08 V and 0 C, every sample kept 295.8 mV to 470.7 mV after trim, with codes 2 to 4 and no latch error (`signoff sim` at 242e3a1, schematic); in sample 4 the sense output of a held 1 crosses VDD/2 only 8.0 ns before SAE (Limitations). The extracted array needs one to three codes more than the schematic (codes 3, 5, 1, 3 and 2 at the five corners in the same order, array_pattern, b8fb6f9), because its read bitlines carry the drawn wiring.

The plots of margin, retention voltage and standby are drawn by tools/plot_datasheet.py from the values of `signoff sim` runs at 242e3a1 of the trim bench (five corners without mismatch samples, and the 20 samples of the slow die), the standby bench and the retention bench (the 40 runs of the specification's row), schematic.

![Margin after trim against the trim code, per corner](datasheet_margin.png)

## Data retention

With the kit's PSP build a held 1 falls from VDD to the level where the leakage of its header and of its node balance, within about 7 s, and then stays there: 0.855 V at typical, 27 C, 0.822 V at slow, 0.825 V at slow_n_fast_p and 0.819 V at fast_n_slow_p, 0 C, and 1.284 V at fast, 70 C (trim bench, 242e3a1). The trim search reads exactly such a settled 1, and the macro bench reads all 16 words after 10 s with EN low and the clock stopped, so with that build a held 1 reads after a sleep of any length.

The kit's PSP build puts a fixed 1e-15 S across every channel, which props a held 1 up. With the same PSP rebuilt at 1e-21 S and loaded alone (the low-GMIN cross-check, `make lowgmin` at 23f82e2), a held 1 of one cell with both write bitlines at VDD behaves as follows:

| Corner | Held 1 at 0 C | Held 1 at 70 C | Held 0, worst |
|---|---|---|---|
| typical | 0.312 V after 50 s | 1.040 V | 0.3 mV |
| slow | lost, 0.056 V after 100 s | 0.926 V | 6.6 mV |
| fast | 0.569 V | 1.278 V | 0.5 mV |
| slow_n_fast_p | lost, 0.059 V after 100 s | 1.020 V | 9.1 mV |
| fast_n_slow_p | 0.405 V | 0.876 V | 0.5 mV |

A level that settles below a freshly written 0 (0.6 V to 0.8 V) does not read as 1, so with the low-GMIN build a held 1 is not readable after a sleep of about a minute at 0 C at any corner. The model of the held level (make model-record, the decay fitted to one-cell standby runs at 2, 6 and 10 s, outside CI) puts the end of a readable 1, the sense trip plus 100 mV, at these times:

| Corner | Kit's PSP, 0 C | Low-GMIN PSP, 0 C |
|---|---|---|
| typical | any sleep (settles at 0.906 V) | 17.3 s |
| slow | any sleep (0.817 V) | 17.3 s |
| fast | any sleep (1.003 V) | 34.9 s |
| slow_n_fast_p | any sleep (0.819 V) | 20.0 s |
| fast_n_slow_p | any sleep (0.810 V) | 20.3 s |

The one-cell low-GMIN runs themselves crossed the same level at 16 s to 21 s. At 70 C every one-cell run stayed above the trip plus 100 mV through its 100 s with both builds; the model's straight-line extrapolation of the last few millivolts of drift there gives finite times of 7,870 s and 15,700 s in two runs at two corners, which are lower bounds and are not promised. These figures come from the model and its one-cell block simulations.

The retention deck steps VDD and VDDH down together from 0.6 V in 50 mV steps, holds each level 10 s with both write bitlines at VDD, and counts a cell as kept only when, 19 ms after the supplies return, its high node stands at least half of the held level above its low node, so that a cell in the state with both nodes low counts as lost. The worst retention voltage of 200 fixed-seed mismatched cells (samples 1 to 10) is 0.30 V at slow, 0 C, 0.45 V at slow, 70 C, 0.15 V at fast, 0 C and 0.20 V at fast, 70 C, and that of 400 cells (samples 1 to 20) at fast, 1.32 V, 70 C is 0.45 V, in sample 20 alone (retention, `signoff sim` at 242e3a1, schematic). 0.15 V is the lowest step. With the low-GMIN build and no mismatch the same deck gives 0.55, 0.15, 0.15 and 0.15 V (`make lowgmin` at 23f82e2).

![Worst retention voltage of each sample of 20 cells](datasheet_retention.png)

## Standby current against temperature

The standby current is 0.025 nA at typical, 1.2 V, 27 C and 3.35 nA at fast, 1.32 V, 70 C (standby, schematic, `signoff sim` of the standby bench at 242e3a1), 0.0016 nA at slow, 1.08 V, 0 C (doc/crossings.md, outside CI). The model sums the leakage of every block, each simulated alone at its standby bias, and at typical, 27 C it gives 0.02516 nA against 0.02517 nA for the whole macro (model bench, cc6d7fa). Against temperature at typical, 1.2 V (model, make model-record):

| Temperature (C) | 0 | 10 | 20 | 30 | 40 | 50 | 60 | 70 |
|---|---|---|---|---|---|---|---|---|
| Standby (nA, model) | 0.0036 | 0.0074 | 0.0152 | 0.0313 | 0.0647 | 0.134 | 0.277 | 0.574 |

![Standby current at the standby rows' corners](datasheet_standby.png)

## Read errors of a die

The model takes the error rate of one read as the normal tail of its margin below 0 mV and that of a 256-bit die as 1 - (1 - P)^256. With the mean and sigma of the 200-copy read-spread record (eb09b1e, schematic, 1.08 V, 0 C) it gives, for the read of a settled 1 and of a fresh 0:

| Corner | Read 1, die | Read 0, die |
|---|---|---|
| slow | 9.6e-12 | 1.6e-27 |
| slow_n_fast_p | 7.9e-8 | below 1e-300 |
| fast_n_slow_p | below 1e-300 | 3.6e-6 |

The read of a fresh 0 at fast_n_slow_p sets the die's error rate, 3.6e-6 (model).

## Area and layout

The bitcell is 10.66 um by 7.44 um and the drawn array 171.96 um by 119.88 um, 80.5 um2 a bit. The array is drawn by tools/draw_array.py with the kit's PCells. It is clean in the kit's DRC deck and matches its schematic in LVS (242e3a1).

![Array layout](array_layout.png)

## Limitations

- The macro has been simulated on its schematic with the array's extracted wiring as capacitors; only the extracted-array pattern runs the array extracted from its layout, and read access on the extracted array comes from that bench.
- With the kit's PSP build a held 1 settles near 0.82 V at 0 C and reads after any sleep. Without the build's fixed 1e-15 S across every channel the same cell loses a held 1 at 0 C within 100 s at slow and slow_n_fast_p, and at the other corners it settles below a fresh 0 (Data retention). A cell that keeps a held 1 at least 163 mV above a fresh 0 through a 10,000 s sleep with both builds at the cold corners has been designed (the design-failure notes, fifth cell attempt, schematic) but is not in the macro.
- The trim search returns code 1 or 2 at the corners, so the codes above serve the slow die's mismatch, and the replica does not track a settled held 1.
- SAE does not follow a weak reader over temperature and supply. In sample 4 of the slow die, trimmed at 27 C and 1.2 V, the sense output of column 0 reading a settled held 1 crosses VDD/2 31.8 ns after RWL at 27 C and 1.2 V and 50.6 ns after it at 0 C and 1.08 V, 8.0 ns before SAE there (`signoff sim` at 242e3a1, the sample's decks rerun with the sense nodes saved). The replica's data device runs with its gate at VDD, not at a held 1, so that margin rests on the one guard step of the trim search.
- Standby against temperature, how long a held 1 stays readable and the die's read-error rate come from the model, whose read access agrees with the transistors within 3.5 % at the corners run (doc/model.md).
- The sequencer has not driven the transistor macro; it is checked against the behavioural model.
- A CI run of the whole sign-off took 70.3 minutes on 8 cores and 528.5 core-minutes of CPU time (clean-clone run of 1f7318a), against a budget of 70 minutes and 500 core-minutes, and each whole-macro run takes over 20 minutes (30.4 to 43.7 minutes in the same run).

Every open item stands in signoff/pending with its reason.
