* mim capacitance of two square plates by .ac at 1 MHz
vmim_small mim_top_small 0 dc 0 ac 1
xmim_small mim_top_small mim_bottom_small sky130_fd_pr__cap_mim_m3_1 w={mimsmall} l={mimsmall}
vmim_small_return mim_bottom_small 0 0

vmim_large mim_top_large 0 dc 0 ac 1
xmim_large mim_top_large mim_bottom_large sky130_fd_pr__cap_mim_m3_1 w={mimlarge} l={mimlarge}
vmim_large_return mim_bottom_large 0 0

.control
ac lin 1 1e6 1e6
let omega = 2 * pi * frequency
foreach size small large
  let capacitance = imag(i(vmim_{$size}_return)) / omega
  echo mim_{$size} = $&capacitance
end
.endc
