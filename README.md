# LOURAM

LOURAM is a 256-bit single-port synchronous SRAM macro on IHP SG13G2 for the
scratchpad beside the flight processor of a low-orbit satellite. It holds 64 words of
4 bits in 16 rows by 16 columns with a 4:1 column mux, and runs from 1.08 to 1.32 V
over -40 to 125 C at 100 MHz. Every n-well and p-region sits in a guard ring of its
own majority carrier to keep single-event latch-up away, and alternate rows are
mirrored so that facing wells share one ring: a column of 16 cells has 8 n-wells and
9 p-regions, 17 rings instead of 32.

Every block is a hand-written SPICE subcircuit of sg13_lv devices in `cells/`, with
its well ties modelled through the kit's `ntap1` and `ptap1`. The cell and the
column's and bit group's periphery blocks (precharge and mux leg, write driver, sense
amplifier, output latch) are drawn at their pitch by the region modules of `layout/` from
the kit's PCells, and one column slice (the 16 cells of column 3 in a bit group with
their precharge, mux leg, write driver and sense amplifier) is assembled from them.
The extracted slice stands in column 3 of all four bit groups, so column 15, the far
end of every wordline, is drawn.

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

## Layout

![The drawn slice: the 16 tiles of column 15 on top, then its precharge and mux leg, the column-select band, the write driver and the sense amplifier across the bit group](doc/images/lou_slice.png)
![Four mirrored tiles: n-wells inside n+ rings, p-regions inside p+ rings](doc/images/lou_tiles.png)

`make layout` draws the tile, the blocks and the slice and prints their sizes;
`make pictures` renders the two images above from the GDS. The tile is 4.60 x 4.33 um,
1.88 times the 3.22 x 3.29 um that the same tile would take without its strips, and
the column of 16 tiles is 1.90 times its unringed area. Design Techniques for the
Prevention of Radiation-Induced Latch-Up in Bulk CMOS Processes (chapter IV, section D)
reports 2.05 times for its guarded cell and 1.69 times for its whole SRAM. The
precharge and mux leg fits the tile's 4.60 um column (4.60 x 6.80 um), and the write
driver, amplifier and output latch the bit group's 18.40 um (5.74, 9.90 and 5.55 um
high). The slice is 18.40 x 96.67 um with 115.9 um2 of ring strips, and its data lines
carry 8.2 and 8.6 fF extracted against the plan's 12 fF. The drawn-slice note has the
method, the extracted loads and the failures met on the way.

`signoff/lou_slice.toml` checks the slice, its three periphery blocks and the output
latch (DRC, LVS, extraction), runs a write and read of row 15 through the slice's own
amplifier at tt, ss and ff, and measures LU.b, the wide-metal spacings and the rings
with `measure/layout_rules.py`. `signoff/lou_cell.toml` checks the lone cell, whose NW
and PW stay ports of their own, and its read SNM.

## Model and self-test

`model/louram.sv` is a timed, real-number SystemVerilog model of the macro with a real
supply input and a real leakage output. Its access time, standby current and
retention voltage have no defaults. The `model` bench takes them at its corner from
block runs through signoff's netlist: the access from the timing chain (CLK to SAE,
then the later of SAE to SO and SAE to QLE, then the output latch to Q, with the real
loads), the standby current from each block's idle current times its count, and the
retention voltage from the hold butterfly. It then runs the model in Icarus and
compares it with the same read and the standby current of the whole macro. The model
note has the method, and `doc/data/model_parameters.md` the parameters at every
corner (`make model-table`).

`rtl/lou_bist.sv` is the macro's only logic, a self-test that runs March C-, then
all-zero, all-one, checkerboard and inverse checkerboard over the 64 words. Its
bench (`tests/bist/`) runs it on the model given the specification's limits and
injects eleven memory faults from the bench, its reset test counts unknown outputs
in Icarus, and `flow/` takes it through the kit's OpenROAD flow at slow and fast
corners with the macro's port timing. The datasheet (`doc/datasheet.md`) gathers the
figures.

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit d5b16f7
(2026-12-24, empty HOME), which ran `signoff run` on `signoff/louram.toml`,
`signoff/lou_slice.toml` and `signoff/lou_cell.toml`. All three ended SIGNOFF PASS.
The table is that run's `spec/table.md` for `louram` with the row names added and the
netlist named. The commits after d5b16f7 change documents and `signoff/pending`, let
the read waveform's measurement use the readback helpers (the plot redrawn from the
same run), and let the layout script read the write driver's and output latch's
widths from their netlists, with an XOR of the old and new GDS of both blocks empty.
pytest and the LVS of those blocks and the slice were run on them, `.ci/run` was not.

In the full-macro rows column 3 of every bit group is the extracted slice (Magic,
capacitance only), and the rest of the macro is schematic under its wire loads, which
are taken from the extracted slice. The cell rows simulate the extracted cell. The
model rows come from the model bench, whose block runs hold the extracted slice, and
the self-test rows from the RTL, the model and the routed netlist. "All corners" is
the least and greatest figure over the corners (and temperatures) the row names; a
row with samples gives mean minus or plus 3 sigma of 30 samples at each corner.

| Row | Limit | Worst figure | Where | All corners | Netlist | Status |
|---|---|---|---|---|---|---|
| `function_tt`: checkerboard, typical corner | at least 256 bits | 256 bits | tt | 256 | extracted slice | met |
| `function`: checkerboard, every corner | at least 256 bits | 256 bits | every corner | 256 | extracted slice | met |
| `access_slow`: read access, ss, 1.08 V, -40 and 125 C | at most 4 ns | 2.8137 ns | ss, 125 C | 2.4158 to 2.8137 | extracted slice | met |
| `read_snm`: read SNM, mean minus 3 sigma | at least 80 mV | 137.70 mV | ff | 137.70 to 298.57 | extracted cell | met |
| `write_margin`: write margin, mean minus 3 sigma | at least 150 mV | 255.04 mV | ss | 255.04 to 674.52 | extracted cell | met |
| `sense_split`: offset over split at SAE, mean plus and minus 3 sigma | within 0.5 | 0.28664 | ss | -0.092447 to 0.28664 | extracted slice | met |
| `supply_current`: 100 MHz, alternating write and read, tt | at most 250 uA | 191.63 uA | tt | 191.63 | extracted slice | met |
| `standby_leakage`: ff, 1.32 V, 125 C | at most 20 uA | 4.378 uA | ff | 4.378 | extracted slice | met |
| `retention`: data retention voltage, mean plus 3 sigma | at most 700 mV | 191.54 mV | fs | 51.041 to 191.54 | extracted cell | met (stretch) |
| `access_slow_3ns`: read access at most 3 ns, ss | at most 3 ns | 2.8137 ns | ss, 125 C | 2.4158 to 2.8137 | extracted slice | met (stretch) |
| `model_access`: model against macro, same read | at most 10 % | 0.452 % | tt | 0.452 | model, extracted slice | met |
| `bist_bench`: wrong verdicts of the self-test's bench | at most 0 cases | 0 | - | 0 | model | met |
| `bist_reset`: unknown outputs after reset | at most 0 outputs | 0 | - | 0 | RTL | met |
| `bist_route`: routing and antenna violations | at most 0 | 0 | - | 0 | routed | met |
| `bist_setup`: worst of slow and fast, 5 % derate | at least 0 ns | 4.998 ns | slow | 4.998 | routed | met |
| `bist_hold`: worst of slow and fast, 5 % derate | at least 0 ns | 0.154 ns | fast | 0.154 | routed | met |
| `sequence_bits` | at least 40 bits | 40 bits | every corner | 40 | extracted slice | met |
| `sequence_hold` | at most 0 bits | 0 bits | every corner | 0 | extracted slice | met |
| `sequence_glitch`: largest unselected wordline | within 100 mV | 16.305 mV | ff | 11.559 to 16.305 | extracted slice | met |
| `decode_bits` | at least 64 bits | 64 bits | tt, ss | 64 | extracted slice | met |
| `decode_select` | at most 0 cycles | 0 cycles | tt, ss | 0 | extracted slice | met |
| `supply_current_corners` (project row): 100 MHz, every corner | at most 250 uA | 225.09 uA | ff | 167.28 to 225.09 | extracted slice | met |
| `model_typical_access` (project row): model access at tt | at most 2.5 ns | 1.784 ns | tt | 1.784 | model, extracted slice | met |

signoff labels the full-macro rows "met on the schematic" because the blocks outside
the slice have no layout. The supply current per corner was 191.6 uA at tt, 167.3 uA
at ss, 225.1 uA at ff, 169.2 uA at sf and 172.7 uA at fs, so the tt figure is inside
the 200 uA target that leaves room for the drawn macro's 230 uA budget.

The slice's own rows in the same run (`signoff/lou_slice.toml`, extracted slice and
blocks):

| Row | Limit | Figure |
|---|---|---|
| `slice_bits`: row 15 written 1 and 0 and read back, tt, ss, ff | at least 2 bits | 2 bits at every corner |
| `slice_split`: least split at SAE, 1.2 ns after the wordline | at least 120 mV | 651.8 mV (ss) to 1258.6 mV |
| `rule_lub`: farthest N+ from a substrate tie | at most 20 um | 1.325 um |
| `rule_wide_metal`: wide-metal spacing violations | at most 0 | 0 |
| `open_rings`: wells and p-regions without a closed ring | at most 0 | 0 |
| `ring_wells`, `ring_regions` | exactly 11 and 12 | 11 and 12 |

The same configuration ran DRC on the cell, the slice and its four blocks
(`lou_pre`, `lou_wdrv`, `lou_sa`, `lou_dout`), LVS and extraction, all passed. In
`signoff/lou_cell.toml` the lone extracted cell's read SNM without mismatch
(`cell_read_snm`, at least 80 mV) was 167.9 mV at ff and 283.2 mV at best.

The four planted faults were caught in that run. The pass gates drawn at the
pull-downs' width (`tests/faults/pass_gate_width.patch`, rebuilt with `make layout`)
failed `read_snm`; the sense delay's fourth PMOS drawn 4.00 um long
(`tests/faults/sense_delay_length.patch`) moved the model's access past
`model_typical_access`; the self-test's up-counting elements stopping at word 62
(`tests/faults/bist_last_word.patch`) failed `bist_bench`; and the bottom strip of
every block ring cut 0.5 um short (`tests/faults/open_ring.patch`) failed
`open_rings` while DRC and LVS stayed clean.

Outside CI, for the datasheet, we ran the model bench at every corner and at ss,
125 C and ff, -40 C (`make model-table`), the shmoo at tt and at ss, 125 C, the setup
and hold search with CEN alone as well, and the curves (`make shmoo`,
`make setup-hold`, `make curves`), on the circuits of d5b16f7. The setup and hold
search started before the amplifier's pre-bias tail went back to 0.30/1.00 and took
its later probes after it. The shmoo ran beside the CI run. Earlier runs outside CI
(corner crossings, 300-sample margins) are in the crossings and cell-sizing notes and
were not repeated on the compact slice.

## CI time

`make test` took 2,858 s in that run, against the 30-minute aim. For all of it the
shmoo (four runs), and for most of it the setup and hold search (two runs), shared
the machine. The
per-bench analysis times it printed, single-threaded:

| Runs | This run | Core-seconds |
|---|---|---|
| checker at 5 corners | 1,697 s at most | 8,188 |
| sense, 150 samples | 142 s at most | 3,881 |
| snm, write, retention, 453 runs | 3.7 s at most | 407 |
| decode (tt, ss), sequence (5), access (2), power (5), standby | 719, 299, 127, 167, 89 s at most | 3,906 |
| model at tt | 136 s | 136 |
| slice bench at 3 corners | 9.6 s at most | 28 |

The self-test bench and reset test, the flow, the layout build, DRC, LVS, rules and
the planted faults are not timed by ngspice. The checkerboards start first and set the
run's length. The 30-minute aim stays missed, by about 18 minutes in this run.

## Running it

We need the machine's `signoff` command, ngspice, KLayout, Icarus Verilog,
OpenROAD-flow-scripts with Yosys and OpenROAD, the IHP SG13G2 kit under `$PDK_ROOT`,
and Python 3 with pytest and the klayout module. `signoff` is the sign-off: only a
run whose last line is `SIGNOFF PASS` is signed off.

- `make` runs the checkerboard on the whole macro at the typical corner through
  `signoff sim` and prints the bits read and the access time.
- `make test` runs the project's own tests, draws the layout, then runs `signoff run`
  on every configuration in `signoff/`, the macro's first, and prints
  `signoff/pending`, the list of what is not met or not built yet.
- `make layout` writes the GDS of the cell, the precharge and mux leg, the write
  driver, the amplifier, the output latch and the slice into `build/gds`;
  `make pictures` renders `doc/images/` from it.
- `make flow` takes the self-test through the OpenROAD flow into `build/flow`.

Outside CI:

- `make crossings` runs the blocks' shortest benches at the corner crossings
  (crossings note).
- `make model-table` runs the model bench at every corner, and at ss with 125 C and ff
  with -40 C, and writes `doc/data/model_parameters.md`.
- `make shmoo`, `make setup-hold` and `make curves` make the datasheet's shmoo, setup
  and hold search, and plots. The plots need matplotlib, which the targets install
  from PyPI into a virtual environment under `build/`.

`make stim` regenerates the bench stimuli in `benches/stim/` from `measure/stimulus.py`.
