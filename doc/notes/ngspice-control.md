# ngspice control-language traps

- A vector made with `let` belongs to the current plot. A `dc` or `tran` that follows
  opens a new plot, and the vector can no longer be found. The cell benches carry sweep
  limits, and the sense bench carries the split into its offset sweep, in `set`
  variables instead.
- A deck's own `.param vdd={vdd}` is circular when the deck is run outside signoff,
  so the decks rely on the `.param vdd` that signoff writes.
- `meas` prints its result as `name = value`, which signoff reads as a figure. The write
  bench sends its intermediate measures to a log file of its own, and the offset sweep
  starts its result at an out-of-range value, since a failed `meas` keeps the old one.
- A `save` list restricts what `meas` can see: the sense bench failed at its first run
  because `v(vdd)` was not saved. It is now in the list.
