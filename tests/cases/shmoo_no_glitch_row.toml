[[spec]]
name = "sequence_bits"
figure = "sequence.bits_ok"
min = 40

[[spec]]
name = "sequence_hold"
figure = "sequence.hold_errors"
max = 0
