[[spec]]
name = "bin"
figure = "slice.bin_ps"
max = 100
unit = "ps"

[[spec]]
name = "floor"
figure = "slice.bin_ps"
min = 19
unit = "ps"

[[spec]]
name = "skew"
figure = "parity.parity_skew_lsb"
min = -0.1
max = 0.1

[[spec]]
name = "absent"
figure = "model_dnl.dnl_lsb"
max = 0.9
