# a design at round sizes, for the view tests
kit = "sky130"
spec = "track_hold_250m"
follower_kind = "p"
common_mode_v = 0.35
hold_pf = 1.0
output_pf = 0.5
boost_ff = 200.0
dummy_gate_high_v = 0.4
follower_current_ua = 400.0
reference_current_ua = 100.0
feedthrough_cancel = false
dummy_couple_ff = 50.0
dummy_ground_ff = 200.0

[switch]
kind = "n"
width = 10000
length = 150
fingers = 4

[dummy]
kind = "n"
width = 60000
length = 150
fingers = 24

[cross]
kind = "n"
width = 5000
length = 150
fingers = 1

[follower]
kind = "p"
width = 100000
length = 500
fingers = 20

[sink]
kind = "p"
width = 60000
length = 500
fingers = 12

[bootstrap.turn_on]
kind = "p"
width = 6000
length = 150
fingers = 4

[bootstrap.charge_top]
kind = "p"
width = 4000
length = 150
fingers = 2

[bootstrap.release]
kind = "p"
width = 1000
length = 150
fingers = 1

[bootstrap.start]
kind = "n"
width = 1000
length = 150
fingers = 1

[bootstrap.input_side]
kind = "n"
width = 3000
length = 150
fingers = 2

[bootstrap.charge_bottom]
kind = "n"
width = 2000
length = 150
fingers = 1

[bootstrap.cascode]
kind = "n"
width = 3000
length = 150
fingers = 2

[bootstrap.pull_down]
kind = "n"
width = 3000
length = 150
fingers = 2
