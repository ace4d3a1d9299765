# Output latch margin

SO idles low and rises for a stored 1, and the output latch is transparent while QLE
is high. If QLE opens before SO has crossed half the supply, a read of a 1 where Q
already holds a 1 passes the idle 0 for a moment and pulls Q low. QLE is SAE delayed
by four inverters in `lou_ctrl`. The model table of the compact slice had QLE opening
0.02 ns before SO at ss, 1.08 V and 125 C, and 17 ps after it at ff and 125 C.

We kept a fixed delay rather than completion detection on SO and SOB. Detection
would bring SOB out of every amplifier and a four-input gate into the control, and
the amplifier and the slice would change their ports. The delay's last two
inverters were lengthened instead.

## Attempts

The `sense` bench's read of column 15 prints `qle_margin_ns`, QLE's rise after SO's,
and the `access` bench prints the stages of its slowest read of a 1 (CLK to SAE, SAE
to SO, SO to QLE, QLE to Q). All runs are `signoff sim signoff/louram.toml` at ss and
125 C, with the configuration of the commit named.

| Attempt | QLE margin, 30 samples | Access, no mismatch |
|---|---|---|
| third and fourth inverters at l = 0.40, slice extracted and other blocks schematic | 0.202 to 0.306 ns (first 11 samples) | 3.09 ns |
| l = 0.30, every drawn block extracted, lou_ctrl schematic | 0.091 to 0.225 ns | 3.20 ns: 1.735, 0.656, 0.264 and 0.546 ns |
| output latch's enable inverter 0.40/0.80 and input PMOS 0.80 | not rerun (the latch does not move SO or QLE) | 3.18 ns: 1.735, 0.660, 0.261 and 0.519 ns |

The extracted output latch takes QLE to Q in 0.405 ns at ss and 125 C against 0.279 ns
as a schematic (`signoff sim signoff/lou_periphery.toml output --corner ss --at
temp=125`), because X, Y and QLEB each carry about 3 to 4 fF of drawn wire. The wider
enable inverter and input PMOS bring it to 0.376 ns. A storage NMOS of 0.48 um, which
also helped in the schematic, broke the Metal1 space to the gate contacts (M1.b), so
it stays 0.40 um. A QLE driver of 1.5/4.0 in place of 1.0/2.0 gave a further 0.036 ns
(3.14 ns) in a scratch copy and was not taken, because `lou_ctrl` is drawn from its
netlist's sizes.

## With the control drawn

The drawn control first put 12 fF of wire on SD2A, between the delay's second and
third inverters, and SAE to QLE grew from 0.80 to 1.47 ns at ss and 125 C
(`signoff sim signoff/lou_periphery.toml sense_enable`, with QLE measured in a
scratch copy of the deck). XQD2 became a 0.6/1.2 driver of SD2A. With XQD3 and
XQD4 short the least margin over 30 samples was 0.008 ns at ss and 125 C; with XQD3
long, 0.067 ns there but 0.024 ns at ff and 0.023 ns at sf, where the fast PMOS
shorten the delay's rising edges. With XQD4 long too it was 0.128 ns at ff (the first
half of the samples) and 0.30 ns at sf. The control's devices were then reordered to
cut its switching wire, which took SD2A to 3.2 fF and SAE to QLE to 0.98 ns at ss and
125 C, and the access at ss and 125 C became 3.32 ns (1.72, 0.67, 0.41 and 0.52 ns).
The CI run in the README holds the margin at every corner.

The 0.264 ns between SO and QLE in the access run is larger than the sense bench's
least margin, since the access bench's bitlines have split further by SAE. The
sense bench's worst sample sets the delay, and it keeps at least 50 ps.
