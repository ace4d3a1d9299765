# Simulation time

The whole macro is about 2,300 PSP devices, two thirds of them in the array. Every
Newton iteration evaluates all of them through OSDI, so the run time follows the number
of iterations.

- A 60 ns quick deck (six cycles) took 296 s with `tran 10p`, SPARSE and
  `reltol=1e-4`. ngspice takes the step as the largest time step, so 10 ps forced
  6,100 points.
- With a 100 ps largest step, KLU stopped at 2.1 ns with "timestep too small" on the
  internal node of the clock's input buffer, both times it was tried, while SPARSE ran
  through in 94 s. KLU with a 50 ps step ran in 58 s. We then used `klu method=gear
  reltol=1e-3` and `tran 50p` for every full-macro bench.
- An earlier round found no useful gain in `trtol=20`, `reltol=2e-3`, trapezoidal
  integration or a 500 ps or 1 ns largest step. The larger steps failed or needed more
  iterations a point. The trials in the step-control section below measure each
  change on the sequence bench, with its iterations and figures.

The plan's budget is 12 minutes single-threaded for the 128-cycle checkerboard at any
corner. It is missed:

| Run | Corner | Single-thread time |
|---|---|---|
| `signoff sim signoff/louram.toml checker --corner tt -j 1` | tt | 20 min 36 s |
| `signoff sim signoff/louram.toml checker --corner ss -j 1` | ss | 21 min 57 s |
| `signoff sim signoff/louram.toml decode --corner tt -j 1` (64 cycles) | tt | 10 min 14 s |
| `signoff sim signoff/louram.toml sequence --corner tt -j 1` (22 cycles) | tt | 3 min 30 s |

The rows above are the first runs, before the sense amplifier was rebuilt. With the
present amplifier, run on 8 cores beside seven other ngspice runs (a sense sweep on
three cores, sequence and decode at tt and ss), the times were:

| Run | Corner | Single-thread time |
|---|---|---|
| `signoff sim signoff/louram.toml checker --corner tt --out build/lead/checker_tt` | tt | 28 min 46 s |
| `signoff sim signoff/louram.toml decode --corner tt,ss -j 2` | tt, ss | 15 min 29 s, 13 min 45 s |
| `signoff sim signoff/louram.toml sequence --corner tt,ss -j 2` | tt, ss | 5 min 18 s, 4 min 56 s |

The machine's cores share memory bandwidth, so a run slows by about a third when all
eight are busy. The 12-minute budget is missed either way.

In the CI run behind the README's table (`.ci/run` on a clean clone of commit
92fc6f7, all benches on 8 cores), the longest checkerboard took 1,551 s (25 min 51 s),
decode 778 s, sequence 303 s and a sense sample 124 s at most; `make test` took 2,572 s
in all.

That is about 0.95 s of CPU per simulated nanosecond on a quiet machine. The five checkerboards run in
parallel in CI, so the critical chain is one checkerboard of about 21 minutes.
The sense bench was then one deck that read from the precharged operating point and
swept the separate amplifier in the same matrix, 28 s of analysis a mismatch sample on
average at ss. It is now two decks: the read clocks at 0.1 ns and stops once SAE
crosses VDD/2, then `lou_sa` alone is swept. At ss a sample took 12 s of analysis on
average (10 s median, 24 s at most) on a loaded machine, against 36 to 48 s for the
one deck on the same samples (sense-amplifier note). Most of the rest is the operating
point's gmin stepping. The plan's 10 s a sample is met by the median only. The cell
benches take about 1 s a sample, most of it the model load.

## Where the time goes

We ran the 22-cycle sequence bench at tt with `rusage all` in place of `rusage time`
(`klu method=gear reltol=1e-3`, `tran 50p 220n`, one thread).

| Quantity | Value |
|---|---|
| Equations | 8,067 (PSP adds the internal nodes `#gp`, `#si` and `#noi` to every device) |
| Time points | 5,167 accepted, 477 rejected |
| Newton iterations | 17,782, or 3.4 for each accepted point |
| Analysis time | 295 s, of which device evaluation 269 s, factorisation 12 s and solve 3 s |
| Time per iteration | 15 ms |

Device evaluation is 91 % of the time, and OSDI devices are never bypassed. We split
the same run at four points of every cycle with `stop when time > T` and `resume`,
which added about 5 % of points:

| Part of the cycle, from the rising edge | Iterations | Accepted | Rejected | Iterations a point |
|---|---|---|---|---|
| Rising edge, -0.1 to 2.0 ns | 6,000 | 1,393 | 175 | 4.3 |
| High phase, 2.0 to 4.9 ns | 2,788 | 1,291 | 13 | 2.2 |
| Falling edge, 4.9 to 7.0 ns | 6,347 | 1,300 | 300 | 4.9 |
| Low phase, 7.0 to 9.9 ns | 3,024 | 1,434 | 0 | 2.1 |

- The idle phases run wholly at the 50 ps limit, at two Newton iterations a point,
  which is the least ngspice takes. They are 58 % of the simulated time and a third
  of the iterations.
- The 2.1 ns after each clock edge take two thirds of the iterations. Every PWL corner
  is a breakpoint, after which ngspice restarts at first order with a tenth of the gap
  to the next one. Most rejected steps there are truncation-error rejections. Only
  five steps in the run follow a cut by eight, the sign of a failed Newton solve.
- `vntol=1e-4` saved 2 % of the iterations and `reltol=2e-3` another 2 %, so the
  convergence test is not what holds the edges at four iterations a point.
  `.option newtrunc` changes nothing in this ngspice, which has no predictor, so every
  Newton solve starts from the last accepted point.

## Large steps

- At the operating point every cell rests at its metastable point (Q = QB = 0.49 V at
  tt), because the full-macro decks set no initial state. The cells fall to random
  states during the first cycle. With a 200 ps limit a Newton step diverged while they
  fell, and the run stopped at 7.4 ns with "timestep too small". The voltages at the
  last accepted point were all finite, and the step was cut down to 2.5e-22 s without
  recovering. In ngspice's transient loop a retry starts from the last iterate of the
  failed solve, so one diverged solve can spoil every retry. The node named in the
  message, the clock buffer's `net1`, sat at 1.2 V throughout.
- With `chgtol=1e-13` and a 200 ps limit the same stop came at 215.8 ns, in an
  ordinary cycle. SPARSE ran the 200 ps case through, with 616 rejected steps and
  80 s of factorisation.
- A limit above 50 ps lengthens the access time. QLE comes four long-channel
  inverters after SAE, and gear integration over long steps adds delay to their slow
  ramps. In the access bench at ss and -40 C, QLE came 13 to 24 ps later and Q 23 to
  32 ps later with a 100 ps limit than with 50 ps.
- The old setting is not converged either. At ss and -40 C the access bench gives
  1.979 ns with it, 1.962 ns with `trtol=3` and a 100 ps limit, 1.938 ns with
  `chgtol=1e-15` and a 100 ps limit, and 1.936 ns with trapezoidal integration at 50 ps.
  The last two agree, so gear's damping makes the access times about 2 % long.

## Step-control trials

Every row is `signoff sim CONFIG BENCH --corner CORNER -j 1` on copies of
signoff/louram.toml and the bench's deck as they were at commit 3004c24, with only the
`[spice] options` line and the `tran` line changed. The options are added to
`klu method=gear reltol=1e-3`, and a 70 ps largest step means `tran 50p 220n 0 70p`.
The machine was shared with four to eight other runs, so an iteration took 15 to 23 ms
and the iteration count is the figure to compare. The slowest read is the longest
clock-to-Q time among the sequence bench's reads, taken from its `pins.txt` with the
readback's own read check, since that bench prints no access time.

Sequence bench at tt:

| Options added | Largest step | Iterations | Points accepted, rejected | Analysis (s) | bits_ok, hold_errors, wordline_glitch_mv | Slowest read (ns) |
|---|---|---|---|---|---|---|
| none | 50 ps | 17,782 | 5,167, 477 | 295 | 40, 0, 9.65 | 1.447 |
| `vntol=1e-4` | 50 ps | 17,362 | 5,167, 476 | 296 | 40, 0, 9.65 | 1.447 |
| `trtol=20` | 50 ps | 14,514 | 4,798, 18 | 293 | 40, 0, 9.01 | 1.452 |
| `trtol=50` | 50 ps | 14,496 | 4,780, 0 | 333 | 40, 0, 9.07 | 1.460 |
| `reltol=2e-3 trtol=20` | 50 ps | 14,178 | 4,780, 0 | 313 | 40, 0, 9.07 | 1.460 |
| `chgtol=1e-13` | 50 ps | 14,496 | 4,780, 0 | 295 | 40, 0, 9.07 | 1.460 |
| `method=trap` | 50 ps | 15,290 | 4,829, 44 | 315 | 40, 0, 10.41 | 1.429 |
| `trtol=20` | 60 ps | 13,401 | 4,113, 48 | 284 | 40, 0, 8.81 | 1.466 |
| `trtol=20` | 70 ps | 12,327 | 3,588, 76 | 252 | 40, 0, 8.39 | 1.468 |
| `chgtol=1e-13` | 70 ps | 11,922 | 3,506, 0 | 217 | 40, 0, 7.86 | 1.480 |
| none | 100 ps | 15,399 | 3,558, 605 | 263 | 40, 0, 9.68 | 1.446 |
| `trtol=12` | 100 ps | 13,087 | 3,130, 400 | 237 | 40, 0, 9.02 | 1.450 |
| `trtol=15` | 100 ps | 12,446 | 2,973, 355 | 219 | 40, 0, 8.19 | 1.452 |
| `maxord=3 trtol=15` | 100 ps | 12,446 | 2,973, 355 | 235 | 40, 0, 8.19 | 1.452 |
| `trtol=20` | 100 ps | 11,523 | 2,825, 246 | 198 | 40, 0, 8.41 | 1.438 |
| `method=trap` | 100 ps | 12,674 | 2,934, 274 | 227 | 40, 0, 10.27 | 1.481 |
| `chgtol=1e-13` | 100 ps | 9,980 | 2,628, 1 | 175 | 40, 0, 7.28 | 1.482 |
| SPARSE in place of KLU | 200 ps | 14,404 | 2,846, 616 | 355 | 40, 0, 9.68 | 1.446 |
| none | 200 ps | stopped at 7.4 ns | | | | |
| `itl4=25` | 200 ps | stopped at 7.4 ns | | | | |
| `chgtol=1e-13` | 200 ps | stopped at 215.8 ns | | | | |

- `trtol` and `chgtol` remove nearly every rejected step. Past `trtol=20` nothing more is
  gained at 50 ps, because the idle phases and most of the edges then sit at the limit.
- `maxord=3` changed nothing, because ngspice's gear never goes past second order.
- The glitch is the largest sampled point of a pulse about 150 ps wide, so it reads
  lower as the steps across it grow. `chgtol=1e-13` loosens the tolerance of every
  small node and lost a quarter of it at 100 ps, so it was dropped.

Sequence bench at ss:

| Options added | Largest step | Iterations | Points accepted, rejected | Analysis (s) | bits_ok, hold_errors, wordline_glitch_mv | Slowest read (ns) |
|---|---|---|---|---|---|---|
| none | 50 ps | 16,185 | 4,890, 133 | 274 | 40, 0, 7.33 | 1.985 |
| `trtol=20` | 70 ps | 12,669 | 3,546, 20 | 239 | 40, 0, 6.77 | 2.019 |
| `trtol=20` | 100 ps | 11,005 | 2,701, 90 | 193 | 40, 0, 6.63 | 2.062 |

Access bench at ss, both temperatures of the row:

| Options added | Largest step | Iterations | Analysis (s) | t_access_ns, -40 C | t_access_ns, 125 C |
|---|---|---|---|---|---|
| none | 50 ps | 9,812 | 169 | 1.9787 | 2.2795 |
| `trtol=20` | 50 ps | 9,417 | 161 | 1.9766 | 2.2799 |
| `method=trap` | 50 ps | 9,689 | 221 | 1.9361 | 2.2503 |
| `trtol=20` | 60 ps | 8,398 | 177 | 2.0004 | 2.2966 |
| `trtol=20` | 70 ps | 7,657 | 128 | 1.9997 | 2.3037 |
| `trtol=20` | 80 ps | 7,120 | 121 | 2.0061 | 2.3235 |
| none | 100 ps | 8,565 | 143 | 2.0091 | 2.3022 |
| `trtol=3` | 100 ps | 10,799 | 217 | 1.9623 | 2.2726 |
| `chgtol=1e-15` | 100 ps | 14,408 | 327 | 1.9381 | 2.2562 |
| `method=trap` | 100 ps | 7,023 | 158 | 2.0126 | 2.3132 |
| `trtol=20` | 100 ps | 6,501 | 109 | 2.0382 | 2.3200 |

Checkerboard, `signoff sim CONFIG checker --corner CORNER -j 1` in the same way:

| Options added | Largest step | Corner | Iterations | Points accepted, rejected | Analysis (s) | bits_ok | t_access_max_ns | split_mv |
|---|---|---|---|---|---|---|---|---|
| none | 50 ps | tt | 105,274 | 30,443, 3,061 | 1,746 | 256 | 1.4440 | not written then |
| none | 50 ps | ss | 95,628 | 28,710, 882 | 1,787 | 256 | 1.9806 | 218.40 |
| `trtol=20` | 50 ps | ss | 90,188 | 28,106, 0 | 1,622 | 256 | 1.9781 | 217.59 |
| `trtol=20` | 70 ps | tt | 72,529 | 21,149, 435 | 1,346 | 256 | 1.4633 | 469.48 |
| `trtol=20` | 70 ps | ss | 74,651 | 20,865, 111 | 1,371 | 256 | 2.0138 | 214.24 |
| `trtol=20` | 100 ps | tt | 68,474 | 16,675, 1,519 | 1,292 | 256 | 1.4406 | 474.40 |
| `trtol=20` | 100 ps | ss | 63,827 | 15,717, 534 | 1,073 | 256 | 2.0564 | 218.12 |

We ran the old and the chosen setting at tt once more side by side, so that both saw
the same load. The old one was stopped by signoff's 30-minute limit, and the chosen
one finished in 1,256 s.

## Setting in use

We use `[spice] options = "klu method=gear reltol=1e-3 trtol=20"` and a 70 ps largest
step (`tran 50p STOP 0 70p`) in the checker, access, sequence, decode and power decks.
The standby deck keeps `tran 100p 100n`.

- `trtol=20` removes nearly every truncation-error rejection and leaves the access
  time where it was. It helps tt far more than ss, where few steps were rejected.
- The 70 ps limit shortens the idle phases. Of the two limits tried on the
  checkerboard, it is the one that keeps `t_access_max_ns` within 2 % of the old value
  at tt (+1.3 %) and ss (+1.7 %). The 100 ps limit cost +3.8 % at ss.
- The checkerboard takes 31 % fewer iterations at tt and 22 % fewer at ss. Scaled by
  these ratios from the quiet-machine times in the first table, which predate the
  present amplifier, one checkerboard takes about 14 minutes at tt and 17 minutes at
  ss. The 15-minute aim is met at tt and missed at ss. No quiet machine was available
  to time it directly.
- `trtol` is global, so the sense bench sees it too. Over the 30 mismatch samples at tt
  (`signoff sim CONFIG sense --corner tt -j 1` on the working tree, old and new
  options) the split at SAE rose by 7.5 mV on average (2.4 %, 4.3 to 10.1 mV) and the
  bitline split by 1.8 %. The offset is a DC sweep and did not move. The sense row's
  three-sigma figure went from -0.143 and 0.141 to -0.140 and 0.138. The cell benches
  are DC sweeps.

The other full-macro benches at tt, in the same way as the trials:

| Bench | Setting | Iterations | Analysis (s) | Figures |
|---|---|---|---|---|
| decode | old | 52,034 | 939 | bits_ok 64, select_errors 0, wordline_glitch_mv 9.72 |
| decode | new | 36,046 | 634 | bits_ok 64, select_errors 0, wordline_glitch_mv 8.40 |
| power | old | 10,510 | 210 | i_supply_ua 219.46 |
| power | new | 7,237 | 153 | i_supply_ua 219.96 |
| standby | old | 2,044 | 41 | i_standby_ua 0.023549 |
| standby | new (options only) | 2,044 | 42 | i_standby_ua 0.023549 |

On the working tree with the drawn slice, `signoff sim signoff/louram.toml access
sequence --corner ss -j 2` gave, before and after the change (the old setting run from
copies of the two decks):

| Bench | Setting | Analysis (s) | Figures |
|---|---|---|---|
| access, -40 C | old | 111.5 | t_access_ns 2.5114 |
| access, -40 C | new | 88.8 | t_access_ns 2.5273 |
| access, 125 C | old | 109.0 | t_access_ns 3.3170 |
| access, 125 C | new | 85.5 | t_access_ns 3.3298 |
| sequence | old | 367.3 | bits_ok 40, hold_errors 0, wordline_glitch_mv 12.80 |
| sequence | new | 286.5 | bits_ok 40, hold_errors 0, wordline_glitch_mv 11.75 |

The ff, sf and fs corners were not run with the new setting here.

## In CI with the drawn slice

`.ci/run` on a clean clone of commit ce96e7a, with the setting above and the
extracted slice, printed these analysis times, each run on one thread beside seven
others:

| Bench | Runs | Total | Longest |
|---|---|---|---|
| checker | 5 | 7,257 s | 1,485 s (ss) |
| sense | 150 | 2,533 s | 103 s |
| decode | 2 | 1,243 s | 635 s |
| sequence | 5 | 1,057 s | 219 s |
| access | 2 | 181 s | 93 s |
| power | 1 | 130 s | 130 s |
| standby | 1 | 50 s | 50 s |
| snm, write, retention | 453 | 290 s | 2.0 s |
| slice (`signoff/lou_slice.toml`) | 3 | 23 s | 8 s |

`make test` took 2,212 s. The checkerboards started first and ended after about
24 minutes; the two decode runs started as cores came free and ended 11 minutes later.

## Model, self-test and flow

These were timed alone while other work shared the machine, before they joined CI:

| Bench | Runs | Time |
|---|---|---|
| model (chain, leakage, retention, Icarus, macro read and standby) | 1 at tt | 72 to 77 s |
| bist (bench and reset test in Icarus) | 1 | about 2 s |
| flow (OpenROAD-flow-scripts, `NUM_CORES=3`) | 1 | 65 to 85 s of wall time |

The flow stays far inside its 10-minute allowance. `make model-table` runs the model bench at all five corners on three cores in about 3 minutes.
