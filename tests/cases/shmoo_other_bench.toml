[[spec]]
name = "sequence_bits"
figure = "checker.bits_ok"
min = 40

[[spec]]
name = "sequence_hold"
figure = "sequence.hold_errors"
max = 0

[[spec]]
name = "sequence_glitch"
figure = "sequence.wordline_glitch_mv"
min = -100
max = 100
