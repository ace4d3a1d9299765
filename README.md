# LOURAM

LOURAM is a 256-bit single-port synchronous SRAM macro on IHP SG13G2 for the
scratchpad beside the flight processor of a low-orbit satellite. It holds 64 words of
4 bits in 16 rows by 16 columns with a 4:1 column mux, and runs from 1.08 to 1.32 V
over -40 to 125 C at 100 MHz. Every n-well and p-region sits in a guard ring of its
own majority carrier to keep single-event latch-up away, and alternate rows are
mirrored so that facing wells share one ring: a column of 16 cells has 8 n-wells and
9 p-regions, 17 rings instead of 32.

Every block is a hand-written SPICE subcircuit of sg13_lv devices in `cells/`, with
its well ties modelled through the kit's `ntap1` and `ptap1`.

```
             CLK  CEN WEN  A[5:0]  D[3:0]
              |    |   |     |       |
          +---v----v---v-----v-------v---+
          |  lou_latch x12 (LE)          |<-- LE --------+
          +--+-----+-------+------+------+               |
             |     |A[5:2] |A[1:0]|D[3:0]          +-----+----+
             |  +--v-----+ |      |                 | lou_ctrl |<- CLK
   CENL WENL |  |lou_    | |      |                 +--+-------+
             |  |rowdec  | |      |      PCHB WLEN WE SAE QLE
             |  +--+-----+ |      |
             |     |WL0..15|      |
             |  +--v-------v------v--------------------------+
             |  | lou_bit x4: 3 lou_col + lou_slice (col 3)  |
             |  | lou_coldec -> CS0..3 / CSB0..3             |
             |  +---------------------+----------------------+
             |                        | SO0..3
             |                  lou_dout x4 (QLE)
             |                        |
             +------------------->  Q[3:0]
```

| Port | Direction | Function |
|---|---|---|
| CLK | input | rising edge starts an access; the high phase accesses, the low phase precharges |
| CEN | input | chip enable, active low, sampled at the rising edge |
| WEN | input | write enable, active low, sampled at the rising edge |
| A[5:0] | input | word address: A[5:2] selects the row, A[1:0] the column of each bit group |
| D[3:0] | input | write data |
| Q[3:0] | output | read data, held through writes and idle cycles |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit 92fc6f7
(2026-12-23, empty HOME), which ran `signoff run signoff/louram.toml` and ended with
SIGNOFF OPEN: what failed is only what `signoff/pending` lists as not built yet. The
table is signoff's `spec/table.md` of that run with the row names added.

All figures are of the schematic. No block is drawn or extracted yet, so the rows that
name an extracted column or cell ran on the schematic netlist, and there is no model
yet. "All corners" is the least and greatest figure over the corners (and
temperatures) the row names; a row with samples gives mean minus or plus 3 sigma of
30 samples at each corner. The single-thread times of each bench are in the
simulation-time note; the plan's 12-minute budget for one checkerboard is missed
(about 26 minutes in that run).

| Row | Limit | Worst figure | Where | All corners | Status |
|---|---|---|---|---|---|
| `function_tt`: Checkerboard written to all 64 words and read back: bits read correctly, typical corner (transistors) | at least 256 bits | 256 bits | tt | 256 to 256 | met on the schematic |
| `function`: Checkerboard written to all 64 words and read back: bits read correctly, every corner (transistors, extracted critical column) | at least 256 bits | 256 bits | tt | 256 to 256 | met on the schematic |
| `access_slow`: Read access time, clock edge to valid output, slow corner, 1.08 V, -40 and 125 C (extracted column) | at most 4 ns | 2.2795 ns | ss temp=125 | 1.9787 to 2.2795 | met on the schematic |
| `read_snm`: Read static noise margin, mean minus 3 sigma over mismatch, at every corner so at the worst (extracted cell) | at least 80 mV | 132.74 mV | ff, 3sigma of 30 samples | 132.74 to 297.09 | met on the schematic |
| `write_margin`: Write margin, mean minus 3 sigma over mismatch, at every corner so at the worst (transistors) | at least 150 mV | 247.82 mV | ss, 3sigma of 30 samples | 247.82 to 676.18 | met on the schematic |
| `sense_split`: Sense amplifier offset over the bitline split at sense enable, mean plus and minus 3 sigma: the split is at least twice the 3-sigma offset, untrimmed, every corner (transistors) | at least -0.5, at most 0.5 | 0.2442 | ss, 3sigma of 30 samples | -0.16921 to 0.2442 | met on the schematic |
| `supply_current`: Supply current at 100 MHz, alternating write and read, typical, 1.2 V, 27 C (transistors) | at most 250 uA | 219.46 uA | tt | 219.46 to 219.46 | met on the schematic |
| `standby_leakage`: Standby leakage of the whole macro, wordlines low and precharge on, fast corner, 1.32 V, 125 C (transistors) | at most 20 uA | 4.3127 uA | ff | 4.3127 to 4.3127 | met on the schematic |
| `retention`: Data retention voltage, mean plus 3 sigma over mismatch, every corner (transistors) | at most 700 mV | 191.33 mV | fs, 3sigma of 30 samples | 51.697 to 191.33 | met on the schematic (stretch) |
| `access_slow_3ns`: Read access time at most 3 ns, slow corner, 1.08 V, -40 and 125 C (extracted column) | at most 3 ns | 2.2795 ns | ss temp=125 | 1.9787 to 2.2795 | met on the schematic (stretch) |
| `model_access`: Model access time against the transistors' at the same corner, magnitude of the difference, typical | at most 10 % | none | - | - | not measured |
| `bist_bench`: Self-checking bench of the self-test on the model: cases whose pass or fail verdict is wrong | at most 0 cases | none | - | - | not measured |
| `bist_reset`: Reset test in Icarus: outputs unknown after reset | at most 0 outputs | none | - | - | not measured |
| `bist_route`: Self-test through the kit's OpenROAD flow: routing and antenna violations | at most 0 violations | none | - | - | not measured |
| `bist_setup`: Self-test setup slack, worst of slow and fast corners, 5% derate | at least 0 ns | none | - | - | not measured |
| `bist_hold`: Self-test hold slack, worst of slow and fast corners, 5% derate | at least 0 ns | none | - | - | not measured |
| `sequence_bits`: Reads after a write to the same word, another column and the next row, across rows and after an idle cycle: bits read correctly (transistors) | at least 40 bits | 40 bits | tt | 40 to 40 | met on the schematic |
| `sequence_hold`: Q bits that move during a write or an idle cycle (transistors) | at most 0 bits | 0 bits | tt | 0 to 0 | met on the schematic |
| `sequence_glitch`: Largest voltage on a wordline that is not selected, inputs changing at the hold limit (transistors) | at least -100, at most 100 mV | 14.059 mV | ff | 7.3257 to 14.059 | met on the schematic |
| `decode_bits`: Distinct words in all 16 rows and every column, read back: bits read correctly (transistors) | at least 64 bits | 64 bits | tt | 64 to 64 | met on the schematic |
| `decode_select`: Cycles in which the addressed wordline or column select stays low, or another one rises (transistors) | at most 0 cycles | 0 cycles | tt | 0 to 0 | met on the schematic |

## Running it

We need the machine's `signoff` command, ngspice, the IHP SG13G2 kit under
`$PDK_ROOT`, and Python 3 with pytest. `signoff` is the sign-off: only a run
whose last line is `SIGNOFF PASS` is signed off.

- `make` runs the checkerboard on the whole macro at the typical corner through
  `signoff sim` and prints the bits read and the access time.
- `make test` runs the project's own tests, then `signoff run` on every configuration
  in `signoff/`, and prints `signoff/pending`, the list of what is not met or not built
  yet.

`make stim` regenerates the bench stimuli in `benches/stim/` from `measure/stimulus.py`.
