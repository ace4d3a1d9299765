# LOURAM datasheet

LOURAM is a 256-bit single-port synchronous SRAM macro on IHP SG13G2, organised as 64 words of 4 bits in 16 rows by 16 columns with a 4:1 column mux. It runs from 1.08 to 1.32 V over -40 to 125 C at 100 MHz, and is built for a low-orbit satellite. Every n-well and p-region sits inside a guard ring of its own majority carrier (an n+ ring to VDD round each n-well, a p+ ring to VSS round each p-region) against single-event latch-up, and alternate rows are mirrored so that facing wells share one ring.

Each figure below names the run that made it and says whether it comes from the model, the schematic or an extracted layout. "CI run" means `.ci/run` on a clean clone of the commit named in the README, which runs `signoff run` on every configuration. In the full-macro figures of the CI run every drawn block is extracted (Magic, capacitance only) at each of its instances, that is every block but the array's assembly: the slice in column 3 of each bit group, the cell tile and precharge elsewhere, the output latches, the row decoder, the control, the column decoder and the input latches. Only the wires between the blocks are estimates. The model table, the setup, hold and clock-period figures, the shmoo and the curves come from earlier runs on the circuits of commit d5b16f7, when only the slice was drawn, and say so. The corners are those of the specification:

| Corner | Process | Supply (V) | Temperature (C) |
|---|---|---|---|
| tt | typical | 1.20 | 27 |
| ss | slow | 1.08 | -40 (access also at 125) |
| ff | fast | 1.32 | 125 |
| sf | slow NMOS, fast PMOS | 1.08 | -40 |
| fs | fast NMOS, slow PMOS | 1.08 | 125 |

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | rising edge starts an access; the high phase accesses, the low phase precharges |
| CEN | input | chip enable, active low, sampled at the rising edge |
| WEN | input | write enable, active low, sampled at the rising edge |
| A[5:0] | input | word address; A[5:2] selects the row, A[1:0] the column of each bit group |
| D[3:0] | input | write data |
| Q[3:0] | output | read data, held through writes and idle cycles |
| VDD, VSS | supply | 1.08 to 1.32 V |

Bit b of a word lies in columns 4b to 4b+3, so two adjacent cells of a row always belong to different words. The subcircuit is `louram CLK CEN WEN A0 .. A5 D0 .. D3 Q0 .. Q3 VDD VSS` and the timed model is `model/louram.sv`.

## Timing

```
               tS  tH
               |<->|<->|
CLK       _________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________/‾‾‾‾
CEN WEN   XXXXX| valid |XXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXX
A D       XXXXX| valid |XXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXX
                   |<-- tACC -->|
Q         == previous ===========X===== read data ========================
                   |<-------------------- tCYC -------------------->|
```

The setup and hold figures come from a bisection to 23 ps on the transistors with every address, data, WEN and CEN input moving together, and a third bisection that moves CEN alone into and out of an idle cycle (generated table `doc/data/setup_hold.md`). A negative setup means that an input may still change 16 ps after the clock edge at the pins, because the input latches close one gate after CLK rises. The hold is taken after the rising edge.

A cycle with CEN high does nothing and leaves Q as it was, and a write leaves Q unchanged. The inputs are latched at the rising edge, so they may change at any time outside the setup and hold window. At the falling edge the macro closes the output latch, ends the access and precharges, and only then reopens the input latches.

| Parameter | Symbol | Limit | Figure | Source |
|---|---|---|---|---|
| Clock period | tCYC | 10 ns (100 MHz) | 6 ns passes at 1.0 to 1.4 V at tt and at ss, 125 C; 0.8 V fails | extracted slice, circuits of d5b16f7, `make shmoo` |
| Read access, slow corner | tACC | at most 4.0 ns | 3.33 ns at ss, 125 C; 3.04 ns at ss, -40 C | extracted blocks, CI run, row `access_slow` |
| Input setup | tS | 0.5 ns | -0.016 ns at ss, -0.039 ns at ff; CEN alone -0.039 ns at both | extracted slice, circuits of d5b16f7, `make setup-hold` |
| Input hold | tH | 0.2 ns | 0.125 ns at ss, 0.078 ns at ff | extracted slice, circuits of d5b16f7, `make setup-hold` |

Access time at every corner, one read of address 63 from the precharged idle state, CLK at 50 % to the last Q at 50 %, Q loaded by a buf_4 input and 20 fF. The model's figure is the sum of the timing chain's stages from block runs, the macro's is the same read on the whole macro (`make model-table`, generated table `doc/data/model_parameters.md`). The table is of the circuits of commit d5b16f7, with only the slice drawn and before the QLE delay grew; it was not rerun on the current circuits. The current macro reads in 3.33 ns at ss and 125 C (CI run, row `access_slow`, extracted blocks), and the CI run's model bench gives 2.045 ns at tt (row `model_typical_access`, model on the extracted blocks):

| Corner | Temperature (C) | Model (ns) | Macro (ns) | CLK to SAE (ns) | SAE to SO (ns) | SAE to QLE (ns) | Latch to Q (ns) |
|---|---|---|---|---|---|---|---|
| tt | 27 | 1.784 | 1.776 | 1.111 | 0.369 | 0.446 | 0.227 |
| ss | -40 | 2.410 | 2.406 | 1.388 | 0.538 | 0.642 | 0.379 |
| ss | 125 | 2.824 | 2.822 | 1.729 | 0.725 | 0.705 | 0.370 |
| ff | -40 | 1.207 | 1.208 | 0.767 | 0.209 | 0.291 | 0.149 |
| ff | 125 | 1.562 | 1.565 | 1.028 | 0.347 | 0.364 | 0.170 |
| sf | -40 | 2.029 | 2.027 | 1.200 | 0.425 | 0.530 | 0.298 |
| fs | 125 | 2.374 | 2.371 | 1.501 | 0.531 | 0.583 | 0.290 |

A chip-level user should take that 3.33 ns as the worst-case access, not the table's ss row. Its slowest read splits into CLK to SAE 1.73 ns, SAE to SO 0.68 ns, SO to QLE 0.40 ns and QLE to Q 0.52 ns (the `access` bench's stage figures), against the plan's 2.9 ns aim.

In the current macro QLE opens after SO at every corner, at ss at both -40 and 125 C, and in each of 30 mismatch samples, and Q holds within 1 mV in reads of the word it already holds (CI rows `qle_margin` and `sequence_held_q`, extracted blocks), so the access is CLK to SAE, then SAE through SO to QLE, then QLE to Q. The checkerboard's worst read in the CI run, over all 64 words, was 2.05 ns at tt, 3.05 ns at ss (-40 C), 1.64 ns at ff, 2.46 ns at sf and 2.71 ns at fs (bench `checker`, figure `t_access_max_ns`, extracted blocks).

![Access time against temperature and supply](images/access_pvt.png)

The access bench (four alternating reads of opposite words in column 15, the slowest Q, extracted slice) over temperature and supply at tt and ss, on the circuits of commit d5b16f7 (`make curves`, generated table `doc/data/curves.md`):

| Corner | Supply | -40 C | 27 C | 125 C |
|---|---|---|---|---|
| tt | 1.08 V | 2.030 ns | 2.161 ns | 2.378 ns |
| tt | 1.20 V | 1.629 ns | 1.780 ns | 2.028 ns |
| tt | 1.32 V | 1.363 ns | 1.517 ns | 1.769 ns |
| ss | 1.08 V | 2.416 ns | 2.595 ns | 2.814 ns |
| ss | 1.20 V | 1.902 ns | 2.077 ns | 2.345 ns |
| ss | 1.32 V | 1.578 ns | 1.753 ns | 2.025 ns |

The access grows with temperature at every supply, so the hot end of the range is the slow one, and 1.08 V at 125 C on the ss corner gives the table's worst figure, 2.81 ns on the circuits of d5b16f7. On those circuits the model bench's single read from the idle state agreed with the access bench's reads within 0.01 ns there (2.82 against 2.81 ns). The current macro's worst is 3.33 ns at the same corner (CI run, `access_slow`, extracted blocks).

![The slowest read at ss and 125 C: CLK, wordlines, data lines, SAE and QLE, and Q](images/read_ss.png)

The waveform is the slowest of the access bench's four reads at ss, 1.08 V and 125 C (extracted slice, circuits of d5b16f7, `make curves`), from 1 ns before the rising edge to 5 ns after it. The wordline opens after CLK and one data line falls while the other stays near VDD. The first dashed line marks SAE with the split between DL and DLB at that moment, and the second marks Q3 at 50 %, the access time.

## Shmoo

![Pass and fail of the sequence bench over clock period and supply, tt](images/shmoo_tt.png)
![Pass and fail of the sequence bench over clock period and supply, ss at 125 C](images/shmoo_ss_temp_125.png)

The `sequence` bench (reads after writes to the same word, the same row and the next row, and a blocked write in an idle cycle, with every input moving 0.2 ns after each rising edge) was run from 2 to 10 ns and from 0.8 to 1.4 V at tt and at ss with 125 C (`make shmoo`, generated table `doc/data/shmoo.md`, extracted slice). The shortest passing period, with every longer one passing too:

| Supply | tt | ss, 125 C |
|---|---|---|
| 1.4 V | 3 ns | 4 ns |
| 1.2 V | 4 ns | 6 ns |
| 1.0 V | 6 ns | 6 ns |
| 0.8 V | none | none |

At short periods the high phase is shorter than the access and the reads fail. At 0.8 V every period fails, 10 ns included, with wrong reads and Q moving in writes. The 10 ns clock passes from 1.0 V at both corners, and the specification's 1.08 V is inside that.

## Supply current and energy

| Corner | 100 MHz, alternating write and read (uA) | Read cycle (pC) | Write cycle (pC) | Energy a read (pJ) | Energy a write (pJ) |
|---|---|---|---|---|---|
| tt, 1.20 V | 219.0 | 2.662 | 1.719 | 3.19 | 2.06 |
| ss, 1.08 V | 198.8 | 2.445 | 1.531 | 2.64 | 1.65 |
| ff, 1.32 V | 257.4 | 3.077 | 2.070 | 4.06 | 2.73 |
| sf, 1.08 V | 198.5 | 2.432 | 1.539 | 2.63 | 1.66 |
| fs, 1.08 V | 199.4 | 2.391 | 1.597 | 2.58 | 1.72 |

The current and the charges are the `power` bench of the CI run (extracted blocks, rows `supply_current` and `supply_current_corners`) on that bench's own sequence: six pairs of cycles at 10 ns, each a write to one word read back in the next cycle, to words 0, 21, 42, 63, 16 and 37 in turn with 0101 and 1010 alternating from pair to pair, every input changing 0.2 ns after the rising edge. The current is the macro's mean over the last ten cycles, and each charge the average over the five read cycles or the five write cycles among them. Energy is that charge times the corner's supply. These are figures of that sequence, not a bound for others: no other sequence of writes and reads was run for the supply current. The kit's smallest single-port SRAM macro gives 10.2 pJ a read and 13.5 pJ a write at typical in its Liberty, so LOURAM takes about a third of that a read and a sixth a write; the kit macro holds more bits, so this compares a cycle, not a bit. The specification binds 250 uA at typical, which is met. At ff the current is 257.4 uA, 7 uA over the project row `supply_current_corners`, which holds 250 uA at every corner; it stands in `signoff/pending`.

Standby current, CLK stopped (uA), from the model bench (`make model-table`, circuits of d5b16f7): 0.0240 at tt, 0.0011 at ss, 4.378 at ff, 0.0040 at sf and 1.137 at fs. The CI run's `standby` bench gave 4.59 uA at ff with the extracted blocks, against the specification's 20 uA.

## Margins over mismatch

Each figure is the mean minus (or plus) 3 sigma of 30 fixed-seed samples at each corner, or the least sample where it says so, from the CI run, on the extracted cell or blocks.

| Margin | Limit | Worst | Corner | Netlist |
|---|---|---|---|---|
| Read SNM | at least 80 mV | 137.7 mV | ff | extracted cell |
| Write margin | at least 150 mV | 255.0 mV | ss | extracted cell |
| Data retention voltage (mean plus 3 sigma) | at most 700 mV | 191.5 mV | fs | extracted cell |
| Amplifier offset over the split at SAE | within 0.5 | 0.336 | ss | extracted blocks |
| QLE after SO, least of 30 samples | at least 0.05 ns | 0.101 ns | ff | extracted blocks |

![Read butterfly at tt and ff](images/butterfly.png)

The butterflies are the snm bench on the extracted cell without mismatch (`make curves`). The read SNM is 252.8 mV at tt and 167.9 mV at ff.

With 300 samples outside CI, the read SNM at ff was 131.7 mV and the write margin at ss 246.5 mV (cell-sizing note).

## Guard rings

The tile (one cell with its share of the rings) is 4.60 x 4.33 um, 1.88 times the 3.22 x 3.29 um the same cell would take without its strips. A column of 16 tiles takes 321.4 um2 against 169.5 um2, 1.90 times. Design Techniques for the Prevention of Radiation-Induced Latch-Up in Bulk CMOS Processes (chapter IV, section D) reports 2.05 times for its guarded cell. The precharge and mux leg is drawn at the tile's 4.60 um pitch and the write driver, amplifier and output latch at the bit group's 18.40 um, each inside rings of its own carrier. The drawn slice is 18.40 x 96.67 um with 115.9 um2 of ring strips (`make layout`). In the slice the farthest N+ lies 1.33 um from a substrate tie, against the 20 um of rule LU.b.

![The drawn slice](images/lou_slice.png)

## Self-test

`rtl/lou_bist.sv` runs March C- (640 cycles), then all-zero, all-one, checkerboard and inverse checkerboard (128 cycles each), 1,156 cycles from start to done. Its bench on the model, given the specification's 4.0 ns access, catches stuck-at, transition and coupling faults, an address short and a stuck D bit (bench `bist`). Through the kit's OpenROAD flow (`make flow`, bench `flow`) it synthesises to 36 flip-flops and 229 cells, routes with no violation, and keeps 5.00 ns of setup slack and 0.154 ns of hold slack at the worse of the slow and fast corners with a 5 % derate. The SDC carries the macro's timing: outputs valid 0.5 ns before the rising edge and held 0.2 ns after it, and Q arriving 4.0 ns after it.

## Status against the specification

The CI run on a clean clone of commit 37abb60 ended SIGNOFF PASS for `signoff/lou_cell.toml`, `signoff/lou_periphery.toml` and `signoff/lou_slice.toml`, and SIGNOFF OPEN for `signoff/louram.toml`, whose one failing row is on the pending list, with the four planted faults caught. The rows of the specification:

| Row | Limit | Figure | Netlist | Status |
|---|---|---|---|---|
| `function_tt`, checkerboard at tt | at least 256 bits | 256 bits | extracted blocks | met |
| `function`, checkerboard at every corner | at least 256 bits | 256 bits | extracted blocks | met |
| `access_slow`, ss, 1.08 V, -40 and 125 C | at most 4 ns | 3.33 ns (125 C) | extracted blocks | met |
| `read_snm`, mean minus 3 sigma | at least 80 mV | 137.7 mV (ff) | extracted cell | met |
| `write_margin`, mean minus 3 sigma | at least 150 mV | 255.0 mV (ss) | extracted cell | met |
| `sense_split`, offset over split | within 0.5 | 0.336 (ss) | extracted blocks | met |
| `supply_current`, 100 MHz, tt | at most 250 uA | 219.0 uA | extracted blocks | met |
| `standby_leakage`, ff, 1.32 V, 125 C | at most 20 uA | 4.59 uA | extracted blocks | met |
| `retention`, mean plus 3 sigma (stretch) | at most 700 mV | 191.5 mV (fs) | extracted cell | met |
| `access_slow_3ns` (stretch) | at most 3 ns | 3.33 ns | extracted blocks | missed |
| `model_access`, model against macro, tt | at most 10 % | 0.12 % | model, extracted blocks | met |
| `bist_bench`, wrong verdicts | 0 cases | 0 | model | met |
| `bist_reset`, unknown outputs | 0 | 0 | RTL | met |
| `bist_route`, routing and antenna violations | 0 | 0 | routed self-test | met |
| `bist_setup`, worst of slow and fast | at least 0 ns | 5.00 ns | routed self-test | met |
| `bist_hold`, worst of slow and fast | at least 0 ns | 0.154 ns | routed self-test | met |

The project row `supply_current_corners`, which holds the specification's 250 uA at every corner, is the one failing row (at ff, under Supply current and energy).
