# LOURAM

LOURAM is a 256-bit single-port synchronous SRAM macro on IHP SG13G2 for the
scratchpad beside the flight processor of a low-orbit satellite. It holds 64 words of
4 bits in 16 rows by 16 columns with a 4:1 column mux, and runs from 1.08 to 1.32 V
over -40 to 125 C at 100 MHz. Every n-well and p-region sits in a guard ring of its
own majority carrier to keep single-event latch-up away, and alternate rows are
mirrored so that facing wells share one ring: a column of 16 cells has 8 n-wells and
9 p-regions, 17 rings instead of 32.

Every block is a hand-written SPICE subcircuit of sg13_lv devices in `cells/`, with
its well ties modelled through the kit's `ntap1` and `ptap1`. Every block but the
array is drawn at its pitch by the region modules of `layout/` from the kit's PCells:
the cell tile, the column's precharge and mux leg, the bit group's write driver,
sense amplifier and output latch, the row decoder, the control, the column decoder
and the input latch. One column slice (the 16 cells of column 3 in a bit group with
their precharge, mux leg, write driver and sense amplifier) is assembled from them.
In every full-macro bench each instance of a drawn block simulates that block as
extracted (Magic, capacitance only), and the extracted slice stands in column 3 of all
four bit groups, so column 15, the far end of every wordline, is drawn whole. The
array and the macro's assembly, with the wires between the blocks, are not drawn
yet; those wires are still estimated in `cells/louram.sp` and `cells/lou_bit.sp`.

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
reports 2.05 times for its guarded cell and 1.69 times for its whole SRAM. The slice
is 18.40 x 96.67 um with 115.9 um2 of ring strips, and its data lines carry 8.2 and
8.6 fF extracted against the plan's 12 fF. The drawn-slice note has the method, the
extracted loads and the failures met on the way.

| Block | Region module | Size (um) | Placed |
|---|---|---|---|
| `lou_cell` | `tile_array.py` | 4.60 x 4.33 | 16 x 16 in the array |
| `lou_pre` | `column_periphery.py` | 4.60 x 6.80 | under every column |
| `lou_wdrv`, `lou_sa`, `lou_dout` | `group_periphery.py` | 18.40 x 5.74, 9.90, 5.55 | under every bit group |
| `lou_rowdec` | `row_decoder.py` | 11.44 x 105.12 | left of the array, rows at 4.33 um mirrored in pairs, predecoders below row 0 |
| `lou_ctrl` | `control_region.py` | 32.72 x 16.11 | lower left |
| `lou_coldec` | `control_region.py` | 14.40 x 7.66 | lower left |
| `lou_latch` | `control_region.py` | 4.60 x 9.02 | twelve in a row, LE across them |

Every block sits in rings of its own carriers. `signoff/lou_periphery.toml` checks
each periphery block alone (DRC, LVS, extraction) and runs one short row on each at
tt, ss and ff with the next stage as its load: a precharge, a write of the data lines,
an amplifier's resolution from a 100 mV split, QLE to Q, a wordline's rise from WLEN,
CLK to SAE, a column select and a latch's capture. The kit's DRC was also run by hand
on each block beside its mirror or copy, and on the row decoder beside a column of
four tiles (0.56 um apart at least without an n-well fill between them), all clean.
The row-decoder note has the failures met in its drawing.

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

Every figure below comes from one run: `.ci/run` on a clean clone of commit 37abb60
(2026-12-25, empty HOME), which ran `signoff run` on `signoff/louram.toml`,
`signoff/lou_cell.toml`, `signoff/lou_periphery.toml` and `signoff/lou_slice.toml`.
`louram` ended SIGNOFF OPEN, its one failing row (`supply_current_corners` at ff)
being on the pending list, and the other three ended SIGNOFF PASS. The commits after
37abb60 change documents only.

In the full-macro rows every drawn block is extracted (Magic, capacitance only) at
each instance: the slice in column 3 of every bit group, the cell tile and `lou_pre`
in columns 0 to 2, the output latches, the row decoder, the control, the column
decoder and the twelve input latches. The wires between the blocks are estimates
(`cells/louram.sp`), so signoff labels these rows "on the schematic". The cell rows
simulate the extracted cell, and the model rows come from the model bench, whose
block runs hold the same extracted blocks. "All corners" is the least and greatest
figure over the corners (and temperatures) the row names; a row with samples gives
mean minus or plus 3 sigma of 30 samples at each corner, or the least sample where it
says so.

| Row | Limit | Worst figure | Where | All corners | Netlist | Status |
|---|---|---|---|---|---|---|
| `function_tt`: checkerboard, typical corner | at least 256 bits | 256 bits | tt | 256 | extracted blocks | met |
| `function`: checkerboard, every corner | at least 256 bits | 256 bits | every corner | 256 | extracted blocks | met |
| `access_slow`: read access, ss, 1.08 V, -40 and 125 C | at most 4 ns | 3.329 ns | ss, 125 C | 3.044 to 3.329 | extracted blocks | met |
| `read_snm`: read SNM, mean minus 3 sigma | at least 80 mV | 137.70 mV | ff | 137.70 to 298.57 | extracted cell | met |
| `write_margin`: write margin, mean minus 3 sigma | at least 150 mV | 255.04 mV | ss | 255.04 to 674.52 | extracted cell | met |
| `sense_split`: offset over split at SAE, mean plus and minus 3 sigma | within 0.5 | 0.336 | ss | -0.223 to 0.336 | extracted blocks | met |
| `supply_current`: 100 MHz, alternating write and read, tt | at most 250 uA | 219.03 uA | tt | 219.03 | extracted blocks | met |
| `standby_leakage`: ff, 1.32 V, 125 C | at most 20 uA | 4.590 uA | ff | 4.590 | extracted blocks | met |
| `retention`: data retention voltage, mean plus 3 sigma | at most 700 mV | 191.54 mV | fs | 51.04 to 191.54 | extracted cell | met (stretch) |
| `access_slow_3ns`: read access at most 3 ns, ss | at most 3 ns | 3.329 ns | ss, 125 C | 3.044 to 3.329 | extracted blocks | missed (stretch) |
| `model_access`: model against macro, same read | at most 10 % | 0.122 % | tt | 0.122 | model, extracted blocks | met |
| `bist_bench`: wrong verdicts of the self-test's bench | at most 0 cases | 0 | - | 0 | model | met |
| `bist_reset`: unknown outputs after reset | at most 0 outputs | 0 | - | 0 | RTL | met |
| `bist_route`: routing and antenna violations | at most 0 | 0 | - | 0 | routed | met |
| `bist_setup`: worst of slow and fast, 5 % derate | at least 0 ns | 4.998 ns | slow | 4.998 | routed | met |
| `bist_hold`: worst of slow and fast, 5 % derate | at least 0 ns | 0.154 ns | fast | 0.154 | routed | met |
| `sequence_bits`, `sequence_bits_ss` | at least 72 bits | 72 bits | every corner, ss at -40 and 125 C | 72 | extracted blocks | met |
| `sequence_held_q`, `sequence_held_q_ss`: Q's move in reads of the held word | at most 50 mV | 0.850 mV | tt | 0.595 to 0.850 | extracted blocks | met |
| `sequence_hold` | at most 0 bits | 0 bits | every corner | 0 | extracted blocks | met |
| `sequence_glitch`: largest unselected wordline | within 100 mV | 14.02 mV | ff | 11.77 to 14.02 | extracted blocks | met |
| `qle_margin`, `qle_margin_ss`: QLE after SO, least of 30 samples | at least 0.05 ns | 0.101 ns | ff | 0.101 to 0.509 | extracted blocks | met |
| `decode_bits` | at least 64 bits | 64 bits | tt, ss | 64 | extracted blocks | met |
| `decode_select` | at most 0 cycles | 0 cycles | tt, ss | 0 | extracted blocks | met |
| `supply_current_corners` (project row): 100 MHz, every corner | at most 250 uA | 257.38 uA | ff | 198.51 to 257.38 | extracted blocks | missed, pending |
| `model_typical_access` (project row): model access at tt | at most 2.5 ns | 2.045 ns | tt | 2.045 | model, extracted blocks | met |

The supply current per corner was 219.0 uA at tt, 198.8 uA at ss, 257.4 uA at ff,
198.5 uA at sf and 199.4 uA at fs. The plan's budget of 210 uA at tt, which would keep
ff inside 250 uA, is missed by 9 uA, and `supply_current_corners` at ff by 7 uA; both
stand in `signoff/pending` with the attempts of the supply-current note. The access
at ss and 125 C splits into CLK to SAE 1.729 ns, SAE to SO 0.676 ns, SO to QLE
0.399 ns and QLE to Q 0.525 ns (the `access` bench's stage figures), against the
plan's 2.9 ns aim and the stretch row's 3.0 ns; the output-latch note has the
attempts.

The periphery blocks' own rows in the same run (`signoff/lou_periphery.toml`, each
block extracted alone with its next stage as load, at tt, ss at -40 C and ff at 125 C):

| Row | Limit | Least to greatest |
|---|---|---|
| `precharge_restore`: PCHB to BL at 90 % from 0 V | at most 1 ns | 0.140 to 0.291 ns |
| `write_data_line`: WE to DL at 10 % | at most 0.5 ns | 0.180 to 0.324 ns |
| `amplifier_resolve`: SAE to SO from a 100 mV split | at most 0.73 ns | 0.593 to 0.648 ns |
| `output_qle_to_q`: QLE to Q | at most 0.47 ns | 0.160 to 0.385 ns |
| `wordline_rise`: WLEN to wordline 15 | at most 0.35 ns | 0.107 to 0.260 ns |
| `clock_to_sae`: CLK to SAE in a read | at most 1.75 ns | 0.872 to 1.475 ns |
| `column_select`: A0 to CS1 | at most 0.5 ns | 0.098 to 0.223 ns |
| `latch_capture`, `latch_hold` | at most 0.5 ns, held | 0.192 to 0.434 ns, held |

The same configuration ran the kit's DRC, LVS and extraction on all eight periphery
blocks and the cell tile, all passed. The slice's own rows (`signoff/lou_slice.toml`,
extracted slice and blocks): `slice_bits` 2 bits at every corner, `slice_split`
651.8 mV (ss) to 1258.5 mV, `rule_lub` 1.325 um, `rule_wide_metal` 0, `open_rings` 0,
`ring_wells` 11 and `ring_regions` 12. In `signoff/lou_cell.toml` the lone extracted
cell passed its rows as well.

The four planted faults were caught in that run. The pass gates drawn at the
pull-downs' width (`tests/faults/pass_gate_width.patch`, rebuilt with `make layout`)
failed `read_snm`; both devices of the sense delay's fourth inverter drawn 4.00 um
long (`tests/faults/sense_delay_length.patch`, rebuilt with `make layout`, so the
drawn control carries them) moved the model's access past `model_typical_access`;
the self-test's up-counting elements stopping at word 62
(`tests/faults/bist_last_word.patch`) failed `bist_bench`; and the bottom strip of
every block ring cut 0.5 um short (`tests/faults/open_ring.patch`) failed
`open_rings` while DRC and LVS stayed clean.

The datasheet's model table, setup and hold, shmoo and curves come from the runs
outside CI named there (`make model-table`, `make shmoo`, `make setup-hold`,
`make curves`) on the circuits of commit d5b16f7, before the periphery was drawn; they
were not repeated on the extracted blocks. Its access time, margins, supply current
and energy are the CI run's.

## CI time

`make test` took 3,982 s in that run on 8 cores, within the plan's 75 minutes and
over the 30-minute aim by about 36 minutes. The CI run of 6e79e38, with the same
circuits and benches, took 3,187 s; this time each group of runs below took 4 to
31 % more analysis time (the checker 19 %), so the machine's own speed moves the
figure by that much. The per-bench analysis times it printed, single-threaded:

| Runs | Longest run | Total, core-seconds |
|---|---|---|
| checker at 5 corners | 1,866 s | 8,964 |
| sense, 210 samples | 144 s | 6,596 |
| sequence (7), decode (tt, ss), power (5), access (2), standby | 617, 894, 198, 97, 90 s | 6,917 |
| snm, write, retention, 453 runs | 2.5 s | 337 |
| model at tt | 147 s | 147 |
| periphery rows (8 benches at 3 corners) and slice bench | 10.4 s | 72 |

The self-test bench and reset test, the flow, the layout build, DRC, LVS, rules and
the planted faults are not timed by ngspice. The checkerboards start first and set the
run's length.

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
