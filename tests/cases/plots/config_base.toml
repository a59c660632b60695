[library]
cells = ["dial_bias", "dial_inpair", "dial_clkdrv", "dial_feedback", "dial_filter", "dial_clamp"]

[[corner]]
name = "tt"
vdd = 1.8
temp = 27

[[bench]]
name = "ripple"
deck = "bench/ripple.sp"

[[spec]]
name = "noise_high"
figure = "noise.in_high_pa"
max = 50
unit = "pA rms"
