include = "tests/cases/datasheet_case.limits.toml"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[spec]]
name = "gain_max"
figure = "loop.gain_max"
max = 0.99
about = "closed-loop gain, better residue capacitor"
