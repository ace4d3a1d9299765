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
