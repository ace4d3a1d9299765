# Supply current

The `power` bench alternates a write and a read at 100 MHz and averages the macro's
current over cycles 2 to 11. Before the periphery was redrawn it gave 245.3 uA at tt
(`signoff sim signoff/louram.toml power --corner tt`), against the specification's
250 uA and our target of 200 uA, which leaves room for the drawn macro's budget of
230 uA.

## Bitline estimates

Columns 0 to 2 of each group are schematic columns under wire estimates, and column 3
is the drawn slice. Their bitline estimates were 6 fF, a quarter of the 24.3 and
25.8 fF that the first drawn column showed. Two runs in a scratch copy of the project,
with `signoff sim signoff/louram.toml power --corner tt` and the estimates of
`lou_bit` set to 18 fF and then 25 fF, gave 248.3 and 258.5 uA. A third,
`signoff sim signoff/louram.toml access --corner ss` with the slice's data lines cut
to 12 fF, gave 3.32 ns at 125 C against 3.33 ns with the drawn 22 fF, so the access
at ss was not lost in the data lines.

The estimates now follow the rebuilt slice: 17.5 and 19.3 fF on BL and BLB, and
6.6 fF on each data line for the other three mux legs (2.2 fF each in the extracted
`lou_pre`).

## Where the current goes

We gave each block of `louram`, and each group of devices in `lou_ctrl`, a supply of
its own through a 0 V source in a copy of the tt run's deck and integrated the
current over the reads and the writes of the window. With the compact slice and the
read end below, the charge per cycle is:

| Block | Read (fC) | Write (fC) |
|---|---|---|
| control | 741 | 613 |
| one bit group (four columns, amplifier, write driver) | 318 | 267 |
| of which one schematic column | 27 | 30 |
| row decoder | 105 | 57 |
| column decoder | 82 | 0 |
| twelve input latches | 155 | 45 |
| four output latches | 112 | 0 |

In the control, the PCHB buffer takes 162 fC a cycle, WLEN 116 fC, WE 135 fC in a
write and SAE 117 fC in a read. The bitlines of every column swing fully in both
kinds of cycle. In a probe of the tt run on the first drawing, the read's bitline
was already below 0.4 V when SAE rose.

## Attempts

1. Shorter read end. K follows QLE by two long inverters instead of four, and DND,
   which orders SAE and PCHB after QLE, is two inverters after DNB instead of four.
   On the previous slice `power` at tt fell from 245.3 to 239.4 uA, access at ss and
   125 C stayed at 2.59 ns, and `sequence` passed at tt, ss, ff, sf and fs. Kept.
2. Wordline ended one inverter after SAE instead of three. `power` at tt gave
   239.7 uA, no saving, because the bitlines have already swung fully by SAE at tt.
   Not kept.
3. Pre-bias tail stopped once SAE rises, by a NOR of WE and SAE on XTW's gate in
   place of the WE inverter. On the schematics (`--schematic`) `power` at tt fell
   from 185.8 to 181.8 uA. The amplifier is drawn without it, and the change was not
   made.
4. Pre-bias tail back to 0.30/1.00 from 0.60/0.50. The stronger tail had been
   chosen for the access at ss and 125 C on the first drawing. The compact slice
   with attempt 1 gave 207.9 uA at tt and 245.2 uA at ff. With the eight-inverter
   sense delay of the sense-split fix, `power` gave
   213.1 uA at tt and 252.0 uA at ff with the strong tail, over the 250 uA of
   `supply_current_corners`, and 191.6 and 225.1 uA with the weak one. Access at ss
   stayed at 2.82 and 2.42 ns (125 and -40 C), and `sense_split` at ss over 30
   samples went from 0.39 to 0.29. Kept.

## Drawn periphery

With every drawn block extracted in the macro's decks (`lou_pre` and the cell tile
under columns 0 to 2 too, and the bitline, data-line and wordline estimates that the
extraction now holds dropped), the drawn wires of the row decoder, the input latches
and the control landed on nets that switch every cycle. Each run below is
`signoff sim signoff/louram.toml power` on the commit of its step.

| Step | tt | ff | Read, tt | Write, tt |
|---|---|---|---|---|
| slice, `lou_pre`, cell tile and `lou_dout` extracted | 189.8 uA | | 2.28 pC | 1.51 pC |
| row decoder, input latch and column decoder as first drawn | 214.4 uA | 253.5 uA | 2.63 pC | 1.66 pC |
| WLEN and the predecoded lines on Metal4 (62 to 24 fF and 28 to 52 fF to 12 to 24 fF), control extracted | 236.8 uA | 276.0 uA | 2.87 pC | 1.86 pC |
| input latch redrawn (LEB 3.9 to 1.8 fF, X 3.0 to 1.6 fF), QLE delay retuned | 227.5 uA | | | |
| control's devices reordered and its tracks spread (switching wire 196 to 101 fF) | 218.6 uA | 257.1 uA | 2.66 pC | 1.71 pC |

The control as first drawn carried about 215 fF of wire on the nets that switch every
cycle (CLK, the clock delays C1 to C3, RD, DNB, DND, SD2A, CHD and the inside of SAE),
which is most of the rise from its extraction. The three redrawings took back 18 uA
of the 47 uA that the drawn periphery added, and the macro stays 8.6 uA over the
210 uA budget at tt and 7.1 uA over 250 uA at ff. What is left is spread over the
control's buffers and the bitlines, which swing fully in every read at tt.
