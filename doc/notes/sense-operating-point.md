# Sense bench: operating point lost under mismatch

The first full `signoff run signoff/louram.toml` (run folder `build/lead/full`) ran
the sense bench on 30 mismatch samples at each of the five corners. 12 of the 150
gave no figure: 8 at ss, 3 at sf and 1 at fs. In each, ngspice's gmin and source
stepping failed on the first operating point, the transient fallback stopped with
"timestep too small", and every node of the kit's clock buffer went to NaN. A sense
row with samples missing is not judged, so the row failed as a check that could not
run.

## Cause

The sense deck holds two circuits: the whole macro for the split at SAE, and a
separate `lou_sa` with its data-line load for the DC offset sweep. The separate
amplifier was powered during the transient with its inputs at zero split, SAE and
PCHB high. There both of its high-gain stages sit at their trip point, and with a
mismatch sample that puts the trip point close to zero split, Newton's steps on SOB
and SO did not settle inside the 2,300-device matrix. Copies of the failing samples
showed it:

| Copy of the failing deck | Operating point |
|---|---|
| the macro alone, the separate amplifier removed | converged in 5 to 18 s (samples ss 6, ss 27, ss 28) |
| unselected mux legs of the separate load tied to VDD | still failed |
| `.option rshunt=1e12` | converged at ss 27 and ss 28, failed at ss 6 |
| `.option sparse` in place of KLU | converged at ss 6, failed at ss 27 |
| separate amplifier held at -150 mV split | 11 of the 12 converged |

## Fix

The separate amplifier rests unpowered while the macro runs: `Vdd_off` is 0 V in the
netlist, every other source of that circuit follows it, and the control section
raises it to the corner's supply after the transient, with the macro and its drivers
switched off. The sweep's first point then solves the amplifier alone.

`signoff sim signoff/louram.toml sense --corner ss --samples 30 -j 8` then gave a
figure for all 30 samples, each operating point by plain gmin stepping, in 28 s of
analysis a sample on average (35 s at most), where a passing sample took about 94 s
before.

The sense bench is now a command (`measure/sense.py`) that runs the read
(`benches/sense_read.sp`) and the sweep (`benches/sense_offset.sp`) as two decks, so
the separate amplifier no longer shares the macro's matrix and `Vdd_off` is gone; the
figures are unchanged (tt and ss without mismatch to the last digit, and the 30 ss
samples within noise, in the sense-amplifier note).
