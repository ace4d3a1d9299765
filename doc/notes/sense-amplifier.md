# Sense amplifier

The amplifier is the plan's current-mirror stage with an NMOS pair on DL and DLB, a
PMOS mirror and an NMOS tail on SAE. Three versions failed before the present one.
Delays below are SAE at 50 % to SO at 50 % with a 120 mV split and the real data-line
load, from scratch decks that drive `lou_sa` alone.

## First cut: wrong reads of a 0

The output stage was a PMOS on OUTB against an NMOS copy of the tail. With DLB at
VDD the pair's common source sat near 0.6 V, so OUTB could not fall below it, and the
NMOS sink beat the PMOS. SO stayed high for a stored 0 in the first whole-macro run at
tt. The stage was replaced.

## Second cut: slow, and a glitch on the opposite read

A replica output stage (a twice-scaled copy of the diode half) with 12 uA tails gave
no built-in offset, but:

- SAE to SO took 1.40 ns at ss, 1.13 ns at sf and 1.91 ns at fs. After SAE, DIO and
  OUTB had to slew about 0.45 V on 12 uA into about 25 fF.
- For a stored 0, SO rose to 0.55 V at ss and 0.85 V at sf before settling low. The
  replica tail pulls SOB down as soon as SAE rises, while OUTB is still high.
- The offset at fs (1.08 V, 125 C) was 15.3 mV mean and 10.8 mV sigma over 30
  samples, 47.5 mV for the absolute mean plus 3 sigma against the 40 mV target. The
  pair is in triode there, with 44 mV across it.

Stronger tails made it fast (0.17 ns with a 1/0.3 tail) but drew 75 to 170 uA and lost
the DC crossing. A second stage biased from the diode node (two PMOS on DIO and OUTB
into an NMOS mirror) trips exactly at OUTB = DIO, with 0.4 to 4.5 mV of offset without
mismatch at every corner, but took 1.70 ns at ss.

## Present design: pre-biased first stage

A weak tail (0.30/1.0) on PCHB runs from the end of precharge, while the equaliser on
SAE holds OUTB at DIO. When SAE turns on the 0.50/1.0 tail, both nodes already sit at
the mirror's operating point and nothing slews. The diode-biased second stage keeps
the trip point at the balance.

| Corner | Delay, stored 1 | Highest SO, stored 0 | Offset without mismatch |
|---|---|---|---|
| tt | not run | not run | 2.7 mV |
| ss | 0.44 ns | 0.5 mV | 12.1 mV |
| sf | 0.34 ns | 0.4 mV | 4.1 mV |
| fs | 0.68 ns | 0.7 mV | 0.5 mV |
| ff | not run | not run | -6.3 mV |

Over 30 mismatch samples at each corner (`signoff sim signoff/louram.toml sense
--corner ss --samples 30 -j 8` and the same with `--corner tt,ff,sf,fs`, after the
operating-point fix in the sense-bench note):

| Corner | Offset mean | Offset sigma | Absolute mean plus 3 sigma | Least split at SAE | Offset over split, mean -3 / +3 sigma |
|---|---|---|---|---|---|
| tt | -1.1 mV | 18.1 mV | 55.4 mV | 487 mV | -0.097 / 0.094 |
| ss | 8.6 mV | 16.4 mV | 57.8 mV | 209 mV | -0.169 / 0.244 |
| ff | -9.6 mV | 14.7 mV | 53.6 mV | 874 mV | -0.057 / 0.037 |
| sf | 1.7 mV | 11.0 mV | 34.6 mV | 270 mV | -0.101 / 0.113 |
| fs | -3.8 mV | 20.8 mV | 66.1 mV | 561 mV | -0.103 / 0.092 |

The absolute mean plus 3 sigma misses the plan's 40 mV target at every corner but sf.
The mismatch of the second stage is only divided by the first stage's gain, which is
low with the pair near triode. A larger second stage (4/0.4 PMOS, 1/1 NMOS) brought an
earlier 30-sample run at fs to 46.8 mV but slowed fs to 0.97 ns. We kept the faster
version and moved SAE so that the split at SAE is at least 209 mV at every corner,
which keeps the binding row `sense_split` (offset over split within plus and minus
0.5) met with its worst at 0.244, at ss.

A DC run of one amplifier at tt with the data lines at 1.15 V drew 55 uA with PCHB
high and SAE low, and 133 uA with SAE high, both tails and the second stage together.
The pre-bias flows in every access phase, writes too, and with the drawn slice's
loads the supply current rose over its limit. The pre-bias tail is now 0.30/3.0,
which draws 22.5 uA with SAE low and 109 uA with SAE high (drawn-slice note).

## The sense bench as two decks

`measure/sense.py` runs the read (`benches/sense_read.sp`) and the offset sweep of
`lou_sa` alone (`benches/sense_offset.sp`) as two decks. On the schematic slice
(commit ac5a506) the figures without mismatch are those of the single deck to the
last digit at tt and ss, and 30 mismatch samples at ss
(`signoff sim signoff/louram.toml sense --corner ss --samples 30 -j 3`) agree within
noise; the offset samples differ because the separate amplifier now draws its
mismatch first in its own deck:

| ss, 30 samples | Offset mean | Offset sigma | Least split at SAE | Offset over split, mean -3 / +3 sigma |
|---|---|---|---|---|
| one deck | 8.6 mV | 16.4 mV | 209 mV | -0.169 / 0.244 |
| two decks, schematic slice | 12.8 mV | 14.7 mV | 211 mV | -0.134 / 0.243 |
| two decks, drawn slice (df3bf92, trtol=20) | 8.2 mV | 13.8 mV | 101 mV | -0.252 / 0.382 |

## Split at SAE against the checkerboard (review R4)

`measure/readback.py checker` prints `split_mv`, the least |DL - DLB| of bit group 3
at the rise of SAE through VDD/2 over the 16 reads of column 15 (A1:A0 = 3). The
sense bench reads a stored 1 in row 15 from the precharged operating point. Without
mismatch:

| Slice | Corner | sense | checker, least | Difference | checker, reads of 1 / of 0 |
|---|---|---|---|---|---|
| schematic (ac5a506) | tt | 550.7 mV | 482.0 mV | +14.2 % | 531.3 / 482.0 mV |
| schematic (ac5a506) | sf | 298.5 mV | 268.7 mV | +11.1 % | 296.5 / 268.7 mV |
| drawn (df3bf92) | tt | 271.7 mV | 263.9 mV | +3.0 % | 263.9 / 297.7 mV |
| drawn (df3bf92) | sf | 157.3 mV | 154.5 mV | +1.8 % | 154.5 / 180.7 mV |

With the schematic slice a read of 0 (DL falling) is the weaker by 9 %, and the bench,
which reads a 1, misses the 5 %; the same read agrees (+3.6 % and +0.7 % for a 1; a
scratch copy of the read deck with a stored 0 gave 493.5 and 267.5 mV, +2.4 % and
-0.4 %). With the drawn slice a read of 1 is the weaker, and the bench is within 5 %
at both corners once the other 15 cells of column 15 hold a value: left at their
balance point by the operating point, they pushed both bitlines up during the read
and the split came out 322 mV at tt, 22 % above the checkerboard's.

    signoff sim signoff/louram.toml checker --corner tt,sf -j 2 --out build/sense/checker
    signoff sim signoff/louram.toml sense --corner tt,ss,sf --samples 0 --out build/sense/nom -j 3

The checkerboard ran with `tran 50p 1290n`. At tt it took 33 minutes on the shared
machine, past signoff's 30, so it was run again with `minutes = 60` on the checker
bench in a copy of the configuration. Both benches used the `[spice]` options of
df3bf92; with `trtol=20` added, the sense bench's split at tt is 276 mV.
