# LOURAM

LOURAM is a 256-bit single-port synchronous SRAM macro on IHP SG13G2 for the
scratchpad beside the flight processor of a low-orbit satellite. It holds 64 words of
4 bits in 16 rows by 16 columns with a 4:1 column mux, and runs from 1.08 to 1.32 V
over -40 to 125 C at 100 MHz. Every n-well and p-region sits in a guard ring of its
own majority carrier to keep single-event latch-up away, and alternate rows are
mirrored so that facing wells share one ring: a column of 16 cells has 8 n-wells and
9 p-regions, 17 rings instead of 32.

Every block is a hand-written SPICE subcircuit of sg13_lv devices in `cells/`, with
its well ties modelled through the kit's `ntap1` and `ptap1`.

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

## Results

RESULTS_TABLE

## Running it

We need the machine's `signoff` command, ngspice, the IHP SG13G2 kit under
`$PDK_ROOT`, and Python 3 with pytest. `signoff` is the sign-off: only a run
whose last line is `SIGNOFF PASS` is signed off.

- `make` runs the checkerboard on the whole macro at the typical corner through
  `signoff sim` and prints the bits read and the access time.
- `make test` runs the project's own tests, then `signoff run` on every configuration
  in `signoff/`, and prints `signoff/pending`, the list of what is not met or not built
  yet.

`make stim` regenerates the bench stimuli in `benches/stim/` from `measure/stimulus.py`.
