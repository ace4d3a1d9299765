# Drawn slice and cell

`layout/lou_slice.py` draws the 6T tile and the column slice from the kit's `nmos` and
`pmos` PCells, with the sizes read from `cells/*.sp`. `make layout` writes
`build/gds/lou_cell.gds` and `build/gds/lou_slice.gds` and prints the areas below.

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

## Slice

From the bottom, the slice stacks the sense amplifier, the write driver, the
precharge and mux leg, and the 16 tiles. Each periphery block is an NMOS row in a p+
ring and a PMOS row in an n-well inside an n+ ring, with a channel of Metal3 tracks
between them. Every source, drain and gate has its own column, NMOS columns rise on
Metal2 and PMOS columns fall on Metal4, so the two rows never cross. Nets that join
blocks (VDD, VSS, BL, BLB, DL, DLB, PCHB) run on Metal4 buses left of the rows. The
amplifier's input pair and mirror are interdigitated ABBA with a dummy at each end.

`make layout` gave a slice of 37.94 x 102.79 um with 145.9 um2 of ring strips.
`signoff run signoff/lou_slice.toml` finds no DRC violation and matches 128 devices
and 29 ports in LVS, and the own rule measurement gives 1.15 um for LU.b, no wide-metal
violation and no open ring, with 11 n-wells and 12 p-regions (8 and 9 in the column,
one of each in every periphery block).

## Extracted loads

Capacitance of the slice's nets from `signoff extract signoff/lou_slice.toml
lou_slice`, summed over every capacitor on the net, against the schematic's estimates
that the slice replaces:

| Net | Extracted | Estimate removed |
|---|---|---|
| BL, BLB | 24.3, 25.8 fF | 6 fF each (CBL3, CBLB3) |
| DL, DLB | 21.6, 22.7 fF | 4 fF each (20 of the 30 um of CDL, CDLB) |
| PCHB | 21.5 fF | none (the 60 um along the periphery stays) |
| SAE, SO | 4.7, 3.6 fF | none |
| DIO, OUTB (inside the amplifier) | 12.5, 9.9 fF | none |

The bitlines are long because the tile is tall: 16 tiles make a 69 um column, against
the 30 um of the estimate.

## Failures on the first extraction

- Access at ss, 1.08 V, 125 C rose from 2.28 ns on the schematic to 3.77 ns
  (`signoff sim signoff/louram.toml access --corner ss`). A probe of that run showed a
  split at SAE of 103 mV in reads of a 1 against 218 mV in reads of a 0. PCHB's track
  lay beside DLB's, so the end of precharge kicked DLB 50 mV higher than DL, and the
  data-line tracks ran from a bus 6 um left of the rows (43 fF a line). SO carried
  16 fF of track. Fix: the buses are kept for nets that join blocks, the two lines of a
  pair lie a free track apart, PCHB and SAE sit next to the PMOS row so their stubs
  run beside both lines for the same length, and the precharge trios are drawn so that
  each line of a pair lies beside a PCHB column as often as the other. The data lines
  fell to 22 fF, SO to 4 fF, and access to 3.19 ns.
- Inside the amplifier DIO and OUTB coupled by 6.4 fF. A free track between them and
  0.80 um columns in the amplifier brought it to 3.5 fF, and SAE to SO at ss, 125 C
  from 1.23 ns to 1.08 ns in the slice bench. Columns of 1.04 um gained nothing more.
- The supply current at tt rose from 219.5 uA to 255 to 259 uA, over the 250 uA limit
  (`signoff sim signoff/louram.toml power --corner tt`). A DC run of `lou_sa` alone
  showed 55 uA an amplifier with PCHB high and SAE low, in every access phase, writes
  too, from the 0.30/1.0 pre-bias tail and the second stage it biases. Fix: the
  pre-bias tail is 0.30/3.0, 22.5 uA an amplifier. The supply current fell to 229.7 uA,
  and access at ss, 125 C rose to 3.32 ns.
- Closing the wordline once QLE rises (a copy of `lou_ctrl` under a scratch
  configuration) left the supply current at 261.5 uA. At tt the bitlines are fully
  discharged before QLE, so the change was not kept.

## Access against the stretch row

The stretch row asks for 3 ns at ss. The three attempts above (track order and
buses, amplifier columns, pre-bias tail) give 3.32 ns at 125 C and 2.51 ns at -40 C
(`signoff sim signoff/louram.toml access --corner ss`), so the row stays in
`signoff/pending` with that figure. The binding 4 ns row is met.

## The kit's deck and our rule measurement

Two cases on test GDS files showed where the kit's KLayout deck (`run_drc.py`, the
deck that signoff's DRC runs) is looser than its rules, and `measure/layout_rules.py`
is not:

- Two Metal1 lines, both 0.5 um wide and 3 um long, 0.21 um apart: no M1.e
  violation, where a 0.5 um line beside a 0.2 um line at the same space gave one.
- An N+ strip whose far end lies 26 um from its only substrate tie: no LU.b
  violation. Our measurement gives 26 um.

The slice has no line wide enough for M1.e and its N+ lies within 1.15 um of a tie,
so neither case touches it. Both stand in `signoff/pending` as tool rows, with our
rows as the check in their place.
