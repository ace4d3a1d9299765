# Row decoder layout

The row decoder is drawn as rows at the tile's 4.33 um pitch, mirrored in pairs, with
the NMOS of facing rows on either side of a shared edge. In the first drawing the NMOS
diffusion started 0.105 um above the row edge, half an Activ space. The PCell's gate
end cap reaches 0.18 um past the diffusion, so the gates of facing rows overlapped by
0.15 um and joined across the edge. LVS reported the predecoder inputs shorted in
pairs (A2 with A2B, A3 with A3B and so on). The kit DRC did not flag it, because the
merged poly is one shape. The NMOS now start 0.27 um above the edge, so facing end
caps are a poly space apart.

The extra height left no room for full-width strips between the NMOS and PMOS gate
contacts once each contact kept its Metal1 end cap toward the diffusion. The p+ and
n+ strips therefore narrow to 0.15 um Activ under the gate columns and carry their
contacts only left of the devices and on the vertical strips. The narrow p+ part has
its own pSD, widened away from the NMOS gates to the pSD minimum width.

## Wire load of the shared lines

In the first drawing the inputs, the predecoded lines P0 to P7 and WLEN rose on one
Metal2 bus at a 0.42 um pitch left of the rows. Neighbouring columns ran side by
side for most of the block's height, so coupling set their load. The extracted
block (`signoff extract signoff/lou_periphery.toml lou_rowdec`, wire capacitance
summed per net from the extracted netlist) gave WLEN 62 fF, of which 25 fF was to
P7 alone, and the P lines 28 to 52 fF. WLEN toggles every cycle, and with every
block extracted the macro's supply current rose above its budget.

Only the inputs stay on the Metal2 bus, now at a 0.44 um pitch. WLEN runs on a Metal4
column straight over its own gates and drops to each NAND3 through a via stack, and
the P lines run on Metal4 columns 0.8 to 2.1 um apart, each from its predecoder to
its highest row. The P lines that reach the second gate column come in from the
left, so no track passes beside WLEN's via. The VDD and VSS straps moved over the
input bus. The same extraction now gives these loads:

| Net | Before (fF) | After (fF) |
|---|---|---|
| WLEN | 62.1 | 24.5 |
| P0..P7 | 27.7 to 52.1 | 12.1 to 23.7 |
| A2..A5B | 8.2 to 20.1 | 7.5 to 18.0 |
| G0..G15 | 3.3 | 3.0 |
| WL0..WL15 | 1.6 to 1.8 | 1.6 to 1.8 |

Each wordline gains 0.03 to 0.05 fF where the P2 and P3 columns cross it. About half
of what is left on WLEN is inside the rows, beside the neighbouring gate columns and
the driver's input, and a Metal4 column cannot remove it. In the block's own wordline
row at ss (`signoff sim signoff/lou_periphery.toml wordline --corner ss`) the
wordline now rises in 0.260 ns, against 0.284 ns before.
