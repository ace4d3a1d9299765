# Timed model

The model (`model/louram.sv`) is the macro's pins, 64 words of 4 bits, a real supply input and a real leakage output. A read puts the addressed word on Q at the access time after the rising edge, and Q holds through writes and idle cycles. Every stored bit turns unknown when the supply falls below the retention voltage. A late input clears the array (address, WEN or CEN) or the word written (D), because the macro's latches give no guarantee then. The parameters have no defaults, so a testbench that leaves one unset does not compile (`tests/test_model.py`).

## Where the parameters come from

The `model` bench (`measure/model.py`) takes them from block runs at the corner it runs at, all through signoff's netlist, so the slice is the extracted one.

| Parameter | Source |
|---|---|
| `T_ACCESS_NS` | `benches/model_chain.sp`: CLK to SAE, then the later of SAE to SO and SAE to QLE, then the output latch to Q, for the latest of the four bits |
| `I_STANDBY_UA` | `benches/model_leakage.sp`: each block's current in the idle state times its count in the macro |
| `V_RETENTION` | `benches/retention.sp`: the hold butterflies, lowest supply with both lobes open |
| `T_SETUP_NS`, `T_HOLD_NS` | the interface's 0.5 and 0.2 ns; the search on the transistors is in the datasheet |

The chain deck holds `lou_ctrl`, `lou_rowdec`, the four extracted slices and four `lou_dout`. SAE carries its real load (the four amplifiers and the 12 fF wire), QLE carries four output latches and its wire, and Q carries a buf_4 input and 20 fF. The other twelve columns appear as their precharge and mux legs on DL, DLB and PCHB and as twelve cells on the selected wordline. So the amplifier sees the data-line split of a real column read, with the same loads as in the macro.

The model then runs in Icarus (`model/louram_check.sv`), which measures its access time, leakage and retention voltage through its pins. The same read on the whole macro (`benches/model_macro.sp`) and the standby bench give the transistors' figures.

## Results at tt

From `signoff sim signoff/louram.toml model --corner tt` (extracted slice, 1.2 V, 27 C):

| Stage | Time (ns) |
|---|---|
| CLK to SAE | 0.848 |
| SAE to SO | 1.147 |
| SAE to QLE | 0.419 |
| Latch to Q | 0.204 |
| Model access | 2.199 |
| Whole macro, same read | 2.198 |

The model's access is within 0.03 % of the macro's, and its standby current (0.0228 uA from the blocks) within 2 % of the macro's (0.0232 uA). The amplifier sets the access at tt because SO resolves 0.73 ns after QLE has opened the output latch.

Every corner is in the generated table `doc/data/model_parameters.md` (`make model-table`).

## The slip that moves the model

We first planted a wordline driver PMOS drawn at 0.24 um in place of 2.4 um. The split at SAE fell from 271 to 16 mV at tt, yet the access moved only from 2.20 to 2.26 ns, because the amplifier resolves 16 mV in 1.2 ns without mismatch. A row on the model's access cannot catch that slip without being tighter than the datasheet's margin. This is the point of review finding R17: the access follows the timing chain, not the cell current. The wordline driver slip is caught by the rows that hold the split over mismatch (`sense_split`), not by the model.

The planted fault is therefore in the chain itself (`tests/faults/sense_delay_length.patch`). The fourth inverter of the sense delay gets a 4.00 um PMOS in place of 0.40 um, every read stays correct, and the model's access moves from 2.20 to 3.41 ns at tt, past the 2.5 ns of row `model_typical_access`.

## Icarus

`$isunknown` on a concatenation returned 1 for known values in Icarus 13, which cleared the array on every clean access. The model tests the reduction XOR against `1'bx` instead.
