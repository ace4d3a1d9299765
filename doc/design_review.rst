Design review
=============

The plan was broken by hand calculation before any circuit existed, and again by a
second reading of the plan and the specification. Each case below is one that held,
with the fix taken into the design and the bench and row that now cover it. The
figures quoted are from the runs named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Input latches transparent while CLK is low open before WLEN, WE and QLE fall,
       so the next word's data or address reaches an open wordline, moves CS during
       a write, or pulses QLE.
     - serious
     - ``lou_ctrl`` drives LE as NOR of CLK and a clock delayed by three inverter
       pairs. It opens only after QLE (on CLK), SAE, WLEN and WE (on the first pair)
       and PCHB (on the second pair) have fallen, and closes one gate after the
       rising edge.
     - ``sequence`` bench, rows ``sequence_bits``, ``sequence_hold`` and
       ``sequence_glitch`` at every corner; ``checker`` with inputs moving 0.2 ns
       after each rising edge.
   * - R2
     - An output inverter at VDD/2 behind a mirror that balances one PMOS gate-source
       voltage below VDD gives a built-in offset that moves with corner.
     - serious
     - The second stage is a PMOS copy of the diode and a PMOS on OUTB into an NMOS
       mirror, so it trips exactly where OUTB equals DIO. The offset is the input
       difference at which SO crosses VDD/2.
     - ``sense`` bench (``offset_mv`` without mismatch at every corner),
       row ``sense_split`` with 30 samples.
   * - R3
     - With DL and DLB at VDD the input pair sits at the edge of saturation, so the
       mirror's mismatch reaches the input multiplied by gm of the mirror over gm of
       the pair.
     - minor
     - The mirror is 4.0/0.3 for headroom. Its share of the sigma (3.8 mV at ss,
       6.2 mV at fs) was taken on an earlier version with the NMOS mismatch switched
       off; the present version's sigma of 11 to 21 mV is dominated by the second
       stage, and the split at SAE was raised instead, to at least 209 mV over 30
       samples at every corner.
     - ``sense`` offset with 30 samples at every corner, row ``sense_split``;
       design note on the amplifier.
   * - R4
     - A sense bench built from one ``lou_bit`` loads the wordline with 8 pass gates
       instead of 32 and reads a split about 160 mV too large.
     - serious
     - The ``sense`` bench reads column 15 on the whole ``louram``. Only the offset
       uses a separate ``lou_sa``, loaded by four mux legs, the write driver and
       ``lou_dout``.
     - Row ``sense_split``. Without mismatch, the sense bench's split against the
       checkerboard's least split at SAE (``split_mv``) on the drawn slice: 271.7
       against 263.9 mV at tt (+3.0 %) and 157.3 against 154.5 mV at sf (+1.8 %).
       On the schematic slice the bench read 14 % and 11 % high, because a read of
       0 was the weaker there and the bench reads a 1 (sense-amplifier note).
   * - R5
     - CI time: five full checkerboards, 600 mismatch samples and the layout checks
       do not fit 30 minutes on 8 cores.
     - serious
     - Cell benches are DC only, the offset is a DC sweep, the sense read starts from
       the precharged operating point and stops 4 ns after the edge, and only pins
       and probes are saved. Each ngspice run reports its analysis time and CI
       prints them per bench.
     - First ``checker`` times in the design notes; the bench times printed at the
       end of every CI run.
   * - R6
     - A 30-sample estimate of mean minus 3 sigma has a standard error of 0.43 sigma,
       so a cell exactly on target fails the fixed seed too often.
     - serious
     - Targets carry two standard errors: read SNM sigma at most 15 mV with a mean of
       at least 150 mV, write margin sigma at most 30 mV with a mean of at least
       300 mV.
     - Rows ``read_snm`` and ``write_margin``. One run of 300 samples each
       (``read_snm`` at ff, ``write_margin`` at ss, the worst corners of CI) outside
       CI, recorded in the cell-sizing note: 131.7 mV and 246.5 mV.
   * - R7
     - A slice on column 0 of each group misses three cells of wordline delay, since
       column 15 is the far end.
     - minor
     - ``lou_slice`` is column 3 of every group, and the ``access`` and ``sense``
       benches read column 15.
     - ``access`` at ss, -40 and 125 C. The wordline is still a lumped load, so
       arrival at columns 12 and 15 is the same until the drawn slice brings its
       resistance.
   * - R8
     - ngspice reports the supply current as negative, so a sign slip meets a lone
       maximum.
     - minor
     - The ``power`` and ``standby`` benches print the magnitude of the current of
       VDDM alone, and no value when it is not positive.
     - ``tests/test_supply.py``: 12 kohm across 1.2 V reads 100 uA within 1 %, the
       reversed source reads nothing.
   * - R9
     - A retention voltage from a supply ramp under-reports it, because a lost state
       flips only on leakage over microseconds.
     - minor
     - DC hold butterflies of both states at each lowered supply; the retention
       voltage is the lowest supply at which both lobes stay open.
     - ``retention`` bench; ``tests/test_cell_benches.py`` checks that a pull-down
       with a 50 mV higher threshold raises it, whichever state is written.
   * - R10
     - The data line lags the bitline behind the mux's PMOS, so the split at the
       amplifier arrives later than the bitline split.
     - minor
     - SAE is timed against DL and DLB, and ``split_mv`` is measured there.
     - ``sense`` prints ``split_mv`` and ``bl_split_mv`` at every corner.
   * - R11
     - The standby shares added to more than the 20 uA limit.
     - minor
     - Shares of 2 uA array, 4 uA periphery and 1 uA wells. The cell's pull-up is
       0.40 um long and its pass gate 0.20 um wide, which brings it to 7 nA at ff.
     - Row ``standby_leakage`` at ff.
   * - R12
     - A cell tile that ties its own strips to the rails makes NW one net with VDD
       and PW one with VSS, so the lone cell fails LVS and no extracted cell
       reaches ``read_snm``.
     - serious
     - The tile has no via from a strip to a rail. The slice adds those vias at
       the edge strips, where the rails cross them.
     - ``signoff/lou_cell.toml``: DRC, LVS (6 devices, 7 ports) and the row
       ``cell_read_snm`` on the lone extracted cell; ``snm`` in
       ``signoff/louram.toml`` simulates the extracted cell.
   * - R13
     - ``lou_slice`` instantiates ``lou_col``, which the slice's LVS cannot find
       unless listed, and a drawn ``lou_cell`` with nothing above it would turn the
       192 cells of columns 0 to 2 into extracted tiles under their estimated wires.
     - serious
     - ``lou_col`` is listed in ``signoff/louram.toml`` and in
       ``signoff/lou_slice.toml``.
     - The deck of ``access`` at ss holds ``lou_col`` with schematic cells and the
       extracted ``lou_slice``; the deck of ``snm`` holds the extracted
       ``lou_cell``. Both were read (runs named in the README).
   * - R14
     - DRC and LVS cannot see an open ring: with one strip cut, the well still
       reaches its rail and every device stays within LU.b of a tie.
     - serious
     - ``measure/layout_rules.py`` reports every n-well and p-region that no
       closed, contacted tap loop of its own carrier encloses.
     - ``tests/test_layout_rules.py`` (closed ring and 0.5 um gap for both
       carriers); row ``open_rings`` of ``signoff/lou_slice.toml``; the planted
       fault ``tests/faults/open_ring.patch`` cuts the bottom strip of every block
       ring while DRC and LVS stay clean.
   * - R15
     - The slice draws only part of some estimated wires, so removing a whole
       estimate loses wire and keeping it counts the drawn part twice.
     - minor
     - Column 3's bitline estimates are removed, the data lines keep the 10 um
       across the group (2 fF of 6 fF), the wordlines keep 12 of 16 spans (6 fF of
       8 fF), and SO, the column selects and the control lines keep theirs. The
       split is noted beside each capacitor.
     - Comments in ``lou_bit`` and ``louram``; extracted loads of the slice
       against the removed estimates in the drawn-slice note.
   * - R16
     - The self-test's bench runs once without corners, so a default access time,
       leakage or retention voltage typed into the model would pass as if a
       simulation had made it.
     - minor
     - The model's five parameters have no defaults. The self-test's bench gives the
       model the specification's 4.0 ns access and the interface's setup and hold
       explicitly and prints them at its start.
     - ``tests/test_model.py`` compiles the model with each parameter left out in
       turn and expects the compile to stop; the log of bench ``bist``.
   * - R17
     - An access time summed from the wordline rise and the data-line split moves
       with the cell current while the macro's does not, and leaves out the wait for
       QLE.
     - minor
     - The model's access is CLK to SAE, then the later of SAE to SO and SAE to QLE,
       then the output latch to Q, from ``benches/model_chain.sp`` with the real
       loads on SAE, QLE and Q. The split of a real column read enters only as the
       amplifier's input. A wordline driver drawn ten times too narrow cut the split
       from 271 to 16 mV at tt and moved this access by only 3 % (model note).
     - Row ``model_access`` at tt with the stage times printed by bench ``model``;
       row ``model_typical_access`` and the planted fault
       ``tests/faults/sense_delay_length.patch``.
   * - R18
     - The CI budget used targets, not measured times: 17,000 to 19,000
       core-seconds before the layout, model and flow, 36 to 40 minutes on 8 cores.
     - serious
     - The sense read stops at SAE and the offset is swept on ``lou_sa`` alone
       (28 s to 16.9 s a sample), the full-macro decks use ``trtol=20`` and a 70 ps
       largest step (22 to 31 % fewer Newton iterations for a checkerboard), the
       layout is built before ``signoff run`` and the macro's configuration runs
       first, so the checkerboards start the run. The aim stays missed.
     - ``.ci/run`` on a clean clone: ``make test`` 2,212 s against 1,800 s, with each
       bench's time (README, simulation-time note).
   * - D1
     - The checkerboard depends only on A2 xor A0, so a decoder that ignores A5 (or
       A1, A3, A4), or D bits swapped between groups, still reads back 256 bits.
     - serious
     - The ``decode`` bench writes each row's own number in one column and the
       complement into its neighbours under A0 to A3, then reads all 16 rows,
       watching every wordline and column select.
     - Rows ``decode_bits`` and ``decode_select`` at tt and ss;
       ``tests/test_stimulus.py`` shows that every stuck address bit and every D
       swap fails the pattern.
   * - W1
     - The blocks did not fit as drawn: with a column for every source, drain and
       gate, ``lou_pre`` needed about 8.7 um under a 4.60 um column and the
       amplifier 24 to 32 um in an 18.40 um group.
     - serious
     - The periphery is drawn in a compact style (shared diffusion, folded devices):
       ``lou_pre`` at 4.60 x 6.80 um, ``lou_wdrv``, ``lou_sa`` and ``lou_dout`` at
       18.40 um, each by a function of the layout script with its own LVS. The
       amplifier's DIO and OUTB couple by 0.45 fF (drawn-slice note). The array's
       whole n-wells and the macro's size belong to the whole-macro drawing, which is
       not built yet.
     - ``signoff extract signoff/lou_slice.toml`` of each block and of the slice; the
       kit's DRC on each block beside its mirror or copy (run by hand, drawn-slice
       note); row ``sense_split`` at every corner with 30 samples.
   * - W2
     - Drawn bitlines of 18 to 26 fF against the 6 fF estimated would take the supply
       current over 250 uA, and the access at ss was lost in the amplifier.
     - serious
     - The bitline and data-line estimates follow the extracted slice. The pre-bias
       tail draws in reads only, the read ends once the output latch has taken SO,
       and the compact amplifier took SAE to SO at ss and 125 C from 0.9 to 0.42 ns,
       which let the pre-bias tail return to 0.30/1.00. The two scratch runs and the
       attempts on the current are in the supply-current note.
     - Rows ``supply_current``, ``supply_current_corners`` and ``access_slow_3ns``;
       the stage times at ss and 125 C in the model table (``make model-table``).
   * - W4
     - An output latch inside the slice would change its devices, ports and ring
       counts, and decks that add their own ``lou_dout`` would carry two.
     - serious
     - The slice keeps column 15, its precharge and mux leg, and the group's write
       driver and amplifier. The output latch is drawn as a block of its own for the
       group and stays outside ``lou_slice``.
     - LVS of ``lou_slice`` against its unchanged schematic and 29 ports, and rows
       ``ring_wells`` and ``ring_regions`` of ``signoff/lou_slice.toml``.
   * - W5
     - ``sense_delay_length.patch`` edits ``cells/lou_ctrl.sp`` with no build step,
       so once ``lou_ctrl`` is drawn neither the model chain nor the macro sees the
       patched device, or LVS stops on the mismatch.
     - serious
     - The fault has ``build = "make layout"``. ``lou_ctrl`` is drawn from its
       netlist's sizes with each NMOS paired to a PMOS of the same length, so the
       patch lengthens both devices of the fourth inverter; the faulted copy builds
       3 um wider and matches its LVS.
     - The faults check of the CI run (``model_typical_access`` in the fault's copy).
   * - V1
     - SO idles low and QLE opened 0.02 ns before SO at ss and 125 C, so a read of a
       1 where Q holds a 1 could pull Q low, and no bench read the held word.
     - serious
     - A fixed delay, kept rather than completion detection on SO and SOB (which
       would bring SOB out of every amplifier). With the drawn control most of the
       delay is the 12 fF of wire on SD2A; the attempts are in the output-latch note.
     - Rows ``qle_margin`` at every corner and ``qle_margin_ss`` at ss, -40 and
       125 C, 30 samples each; ``sequence`` reads 1111 after 1111 and 0000 after 0000
       on columns 15 and 0 across rows, rows ``sequence_held_q`` and
       ``sequence_held_q_ss`` (at most 50 mV) and ``sequence_bits`` (72 bits).
   * - V3
     - A 230 uA budget at tt lets ff reach about 270 uA, since ff draws 1.18 times
       tt, so ``supply_current_corners`` fails at ff while tt passes.
     - serious
     - Budget 210 uA at tt with the blocks extracted. The drawn row decoder, input
       latches and control added their wire to the switching nets; WLEN and the
       predecoded lines moved to Metal4 and the latches and control were rewired to
       cut it. The figures are in the supply-current note, and what is still over
       stands in ``signoff/pending``.
     - Rows ``supply_current`` and ``supply_current_corners`` on the macro with
       every drawn block extracted; ``power`` prints the charge of a read and of a
       write cycle.
   * - V5
     - The access budget needed SAE to SO of 0.65 ns and latch to Q of 0.35 ns,
       which no planned change gave.
     - minor
     - Aim 2.9 ns, stretch 3.0 ns. The ``access`` bench prints the four stages of
       its slowest read of a 1. With every block extracted the output latch takes
       0.52 ns from QLE to Q against 0.37 ns as a schematic; the attempts are in the
       output-latch note.
     - ``access_slow_3ns`` with ``stage_clk_sae_ns``, ``stage_sae_so_ns``,
       ``stage_so_qle_ns`` and ``stage_qle_q_ns`` at ss, 125 C; rows
       ``clock_to_sae``, ``amplifier_resolve`` and ``output_qle_to_q`` of
       ``signoff/lou_periphery.toml``.
   * - V7
     - Splitting the layout script moved the ring primitive that ``open_ring.patch``
       edits, and ``sense_delay_length`` had no build step once ``lou_ctrl`` is drawn.
     - minor
     - The open-ring patch was regenerated in the split and the sense-delay fault
       rebuilds the layout (W5).
     - The faults check of the CI run: ``open_rings`` in ``signoff/lou_slice.toml``
       and ``model_typical_access`` in ``signoff/louram.toml``.
   * - D1
     - Datasheet access figures were of commit d5b16f7, 0.5 ns short at ss and
       125 C; power figures lacked their sequence.
     - minor
     - CI access figures; older tables carry their commit; power sequence named.
     - CI run of 37abb60: ``access_slow``, ``checker``.
