# Drawn control

The first CI run with every periphery block extracted (commit 99014a1) failed the
checkerboard, `sequence`, `decode` and `access` at ss and -40 C, and only there. Half
of the checkerboard's reads were wrong, and in `access` the writes behaved as reads:
SAE rose and WE did not. A copy of the access deck that saved the control's nodes
(`signoff sim` at ss) showed the WEN latch taking the next cycle's WEN. The inputs
change 0.2 ns after the rising edge, and LE, which closes the latches, fell 0.3 ns
after it. The drawn LE line and the twelve latches' gates come to about 50 fF, and
LE's pull-down on CLK was 1.2 um wide. At 2.4 um LE falls 0.1 ns sooner, and WENL
holds its 0 through the edge with a 20 mV bump.

The same run's sense-delay fault failed to build: two builds of the layout at once
(the fault's copy beside another) remove each other's preprocessed PCell modules,
which the kit's PCell library writes under one fixed name in the temporary folder.
`make layout` now gives each tree its own temporary folder.

The control's own wire also moved its delays. The sense delay's chain of long
inverters grew from 1.31 to 2.00 ns from CLK to SAE at ss (-40 C), 12 fF of it on
CHD, so its last four stages are now short. The output latch's delay is in the
output-latch note.
