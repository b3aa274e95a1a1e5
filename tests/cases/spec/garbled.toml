name = "track_hold_250m
sample_rate = [250 MS/s
[[row]
