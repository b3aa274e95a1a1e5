# 1.17 GHz, one step of 0.01 GHz below 1.18 GHz, where the best design first misses its bandwidth
name = "track_hold_250m"
sample_rate = "250 MS/s"
duty = 0.5
# differential, peak to peak
input_range = "0.8 V"
# each side
source_resistance = "25 ohm"
load_capacitance = "200 fF"
temperature = { min = "-40 C", typical = "27 C", max = "125 C" }

[[kit]]
name = "sky130"
supply = { min = "1.62 V", typical = "1.8 V", max = "1.98 V" }

[[kit]]
name = "sg13g2"
supply = { min = "1.08 V", typical = "1.2 V", max = "1.32 V" }

[[row]]
name = "bandwidth"
figure = "track.bw_ghz"
min = 1.17
unit = "GHz"

[[row]]
name = "noise"
figure = "noise.out_uv"
max = 250
unit = "uV"

[[row]]
name = "sfdr"
figure = "dynamic.sfdr_dbc"
min = 55
unit = "dBc"

[[row]]
name = "sndr"
figure = "dynamic.sndr_db"
min = 56
unit = "dB"
stretch = true

[[row]]
name = "supply_current"
figure = "dynamic.idd_ma"
max = 3
unit = "mA"

[[row]]
name = "pedestal"
figure = "pedestal.diff_mv"
max = 2
unit = "mV"

[[row]]
name = "pedestal_mismatch"
figure = "pedestal.diff_mv"
max = 2
unit = "mV"
samples = 30

[[row]]
name = "pedestal_range"
figure = "pedestal.range_mv"
max = 2
unit = "mV"

[[row]]
name = "feedthrough"
figure = "feedthrough.ft_db"
max = -50
unit = "dB"

[[row]]
name = "feedthrough_mismatch"
figure = "feedthrough.ft_db"
max = -50
unit = "dB"
samples = 10

# largest |Vgs|, |Vgd| or |Vds| over the supply of the corner
[[row]]
name = "device_stress"
figure = "stress.vmax_ratio"
max = 1.1
unit = "V/V"
own = true
