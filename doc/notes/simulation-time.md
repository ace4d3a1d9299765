# Simulation time

The whole macro is about 2,300 PSP devices, two thirds of them in the array. Every
time point evaluates all of them through OSDI, so the run time follows the number of
time points.

- A 60 ns quick deck (six cycles) took 296 s with `tran 10p`, SPARSE and
  `reltol=1e-4`. ngspice takes the step as the largest time step, so 10 ps forced
  6,100 points.
- With a 100 ps largest step, KLU stopped at 2.1 ns with "timestep too small" on the
  internal node of the clock's input buffer, both times it was tried, while SPARSE ran
  through in 94 s. KLU with a 50 ps step ran in 58 s. We use `klu method=gear
  reltol=1e-3` and `tran 50p` for every full-macro bench.
- `trtol=20`, `reltol=2e-3`, trapezoidal integration and a 500 ps or 1 ns largest step
  gave no useful gain; the larger steps failed or needed more iterations a point.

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
The sense bench starts its read from the precharged operating point 1 ns into the run
and stops at 5 ns, then sweeps the separate amplifier in 1 mV steps; a mismatch
sample took 28 s of analysis on average and 35 s at most at ss
(`signoff sim signoff/louram.toml sense --corner ss --samples 30 -j 8`), after the fix
in the sense-bench note. The cell benches take about 1 s a sample,
most of it the model load.
