# Drawn slice and cell

`layout/` draws the 6T tile, the column and group periphery blocks and the column
slice, one module a region of the floor plan (`tile_array.py`, `column_periphery.py`,
`group_periphery.py`, `slice_assembly.py`) beside the drawing primitives
(`primitives.py`), run by `layout/build.py`, from the kit's `nmos` and `pmos` PCells, with the sizes read from
`cells/*.sp`. `make layout` writes `build/gds/lou_cell.gds`, one GDS for each block and
`build/gds/lou_slice.gds`, and prints the sizes below.

## Tile

The tile is 4.60 by 4.33 um. The NMOS half holds BL, PG0, Q, PD0, VSS, PD1, QB, PG1
and BLB in one diffusion, with the wordline on Metal1 along the tile's NMOS edge. The
PMOS half holds Q, PU0, VDD, PU1 and QB. Between them lie a p+ strip and an n+ strip in
the n-well, and vertical strips at both edges close the rings when mirrored tiles are
stacked. Q and QB cross the strips on Metal2, so the strips keep a continuous Metal1
over their contacts. VDD and VSS run on Metal3 rails, and the tile has no via from a
strip to a rail, so `lou_cell` alone keeps NW and PW as its own ports.

| Figure | Value |
|---|---|
| tile with rings | 4.60 x 4.33 um, 19.92 um2 |
| same tile without rings | 3.22 x 3.29 um, 10.59 um2 |
| ring cost, one cell | 1.88 times |
| column of 16 tiles with the two end strips | 321.4 um2, against 169.5 um2 without rings, 1.90 times |

The tile without rings is the same drawing with the band between PD1's upper gate
contact and PU1's lower one closed to a poly space, and its sides half an Activ space
outside BL's pad and half a Metal2 space outside BLB. Design Techniques for the
Prevention of Radiation-Induced Latch-Up in Bulk CMOS Processes (chapter IV, section D)
reports 2.05 times for its guarded cell and 1.69 times for its whole SRAM, whose
periphery grew less than its cell. Only one column of LOURAM is drawn, so we give no
macro figure.

## Periphery blocks

The periphery is drawn in a compact style: fingers share diffusion, wide devices are
folded, and each block is one NMOS row in a p+ ring under one PMOS row in an n-well in
its own n+ ring. `lou_pre` fits the tile's 4.60 um column, and the group's blocks fit
18.40 um with their Metal3 lines across the whole width and their Metal4 straps over
the whole height (VSS 0.40, D 4.00, DL 8.90, DLB 9.90, SO 13.60, Q 15.60 and VDD
18.00 um), so copies abut side by side. Each block has its own LVS
(`signoff extract signoff/lou_slice.toml NAME`) and was checked with the kit's DRC
alone and beside its mirror or its copy.

| Block | Size | Notes |
|---|---|---|
| `lou_pre` | 4.60 x 6.80 um | precharge trio in one diffusion (XEQ at the precharge width, 0.50 um), mux leg below |
| `lou_wdrv` | 18.40 x 5.74 um | pull-down stacks round one VSS column at 9.40 um, DL and DLB halves mirrored |
| `lou_sa` | 18.40 x 9.90 um | pair and mirror ABBA on x = 9.40 um with dummies of their own, DIO on the axis and OUTB on both sides |
| `lou_dout` | 18.40 x 5.55 um | output latch and driver, Q strap to the bottom edge |

The ring ties of each block's netlist are taken from its drawn ring, with the
resistance of a 0.3 um strip from the kit's n+ and p+ sheet and contact figures.

## Slice

The slice is column 15 of bit group 3. From the bottom it stacks the amplifier and
the write driver across the group's 18.40 um, a band of eight column-select tracks,
then column 15's precharge and mux leg and its 16 tiles, mirrored in x as every odd
column is. The output latch sits beside it in the group and is not part of
`lou_slice`, so the slice keeps its 128 devices and 29 ports. Metal4 drops join what
the blocks leave on Metal3 at different heights (WE, PCHB, VSS, VDD), and Metal3
bridges take DL and DLB from the group's straps to the column's mux leg.

`make layout` gave a slice of 18.40 x 96.67 um with 115.9 um2 of ring strips.
`signoff extract signoff/lou_slice.toml lou_slice` matches 160 devices, the kit's DRC
finds no violation, and `python3 -m measure.layout_rules` gives 1.33 um for LU.b, no
wide-metal violation and no open ring, with 11 n-wells and 12 p-regions.

## Extracted loads

Capacitance of the slice's nets from `signoff extract signoff/lou_slice.toml
lou_slice`, summed over every capacitor on the net:

| Net | Compact slice | First drawing |
|---|---|---|
| BL, BLB | 17.5, 19.3 fF | 24.3, 25.8 fF |
| DL, DLB | 8.2, 8.6 fF | 21.6, 22.7 fF |
| PCHB | 9.8 fF | 21.5 fF |
| SAE, SO | 6.9, 2.2 fF | 4.7, 3.6 fF |
| DIO, OUTB (inside the amplifier) | 3.3, 5.2 fF | 12.5, 9.9 fF |
| DIO to OUTB | 0.45 fF | 3.9 fF |

The data lines are inside the plan's 12 fF. In the whole macro each line also runs
past the other three mux legs of its group, 2.2 fF each in the extracted `lou_pre`,
which `lou_bit` adds as 6.6 fF.

## Failures of the first drawing

The first slice gave every source, drain and gate a column of its own, 37.94 um wide.

- Access at ss, 1.08 V, 125 C rose from 2.28 ns on the schematic to 3.77 ns. PCHB's
  track lay beside DLB's, so the end of precharge kicked DLB 50 mV above DL, and the
  data lines ran 43 fF from a bus left of the rows. Fix: a free track between the two
  lines of a pair and PCHB beside both for the same length (22 fF, 3.19 ns).
- DIO and OUTB coupled by 6.4 fF. A free track and 0.80 um columns brought it to
  3.5 fF. The compact amplifier, with DIO on the axis and OUTB on both sides, has
  0.45 fF.
- The supply current rose to 255 to 259 uA from a 0.30/1.0 pre-bias tail drawing
  55 uA an amplifier in every phase. Fix: a weaker tail, then a tail gated by WE (see
  the supply-current note).

## Sense split and access

The compact slice's shorter data lines gave a smaller split at SAE. At ss, over 30
samples, `signoff sim signoff/louram.toml sense --corner ss --samples 30` gave a
split of 107 to 161 mV against an amplifier offset of 2 to 70 mV (sigma 18 mV), so
`sense_split` rose to 0.71 against its 0.5. The offset was much the same with the
output mirror at 0.60/0.60 or the pre-bias tail at 0.30/1.00 (13 to 17 mV sigma on the
schematics), so we lengthened the sense delay from six inverters to eight. The split
became 224 to 270 mV and `sense_split` 0.39, and with the pre-bias tail back at
0.30/1.00 (supply-current note) 244 to 297 mV and 0.29.

`signoff sim signoff/louram.toml access --corner ss` then gave 2.42 ns at -40 C and
2.81 ns at 125 C, so the stretch row of 3 ns is met. Before the longer delay the
compact slice gave 2.46 ns, with 1.36 ns from CLK to SAE, 0.42 ns from SAE to SO and
0.37 ns from QLE to Q in a probe of the 125 C run. The first drawing gave 3.32 ns.

## The kit's deck and our rule measurement

Two cases on test GDS files showed where the kit's KLayout deck (`run_drc.py`, the
deck that signoff's DRC runs) is looser than its rules, and `measure/layout_rules.py`
is not:

- Two Metal1 lines, both 0.5 um wide and 3 um long, 0.21 um apart: no M1.e
  violation, where a 0.5 um line beside a 0.2 um line at the same space gave one.
- An N+ strip whose far end lies 26 um from its only substrate tie: no LU.b
  violation. Our measurement gives 26 um.

The slice has no line wide enough for M1.e and its N+ lies within 1.33 um of a tie,
so neither case touches it. Both stand in `signoff/pending` as tool rows, with our
rows as the check in their place.
