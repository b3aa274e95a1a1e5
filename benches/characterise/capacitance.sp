* gate, overlap, drain-source and junction capacitance by .ac at 1 MHz
* the inversion devices have |vgs| vdd and vds 0, the off devices have the gate on the
* bulk and both diffusions 0.4 V reverse biased, with the drain driven

* nfet
vinv_gate_n_short inv_g_n_short 0 dc {vdd} ac 1
xinv_n_short 0 inv_g_n_short 0 0 sky130_fd_pr__nfet_01v8 w={wshort} l={lshort} ad={ashort} as={ashort} pd={pshort} ps={pshort}
vinv_gate_n_long inv_g_n_long 0 dc {vdd} ac 1
xinv_n_long 0 inv_g_n_long 0 0 sky130_fd_pr__nfet_01v8 w={wlong} l={llong} ad={along} as={along} pd={plong} ps={plong}

vinv_gate_n_sink inv_g_n_sink 0 dc {vdd} ac 1
xinv_n_sink 0 inv_g_n_sink 0 0 sky130_fd_pr__nfet_01v8 w={wsink} l={lsink} ad={asink} as={asink} pd={psink} ps={psink}

voff_drain_n_short off_d_n_short 0 dc 0.4 ac 1
voff_gate_n_short off_g_n_short 0 0
voff_source_n_short off_s_n_short 0 0.4
voff_bulk_n_short off_b_n_short 0 0
xoff_n_short off_d_n_short off_g_n_short off_s_n_short off_b_n_short sky130_fd_pr__nfet_01v8 w={wshort} l={lshort} ad={ashort} as={ashort} pd={pshort} ps={pshort}

voff_drain_n_long off_d_n_long 0 dc 0.4 ac 1
voff_gate_n_long off_g_n_long 0 0
voff_source_n_long off_s_n_long 0 0.4
voff_bulk_n_long off_b_n_long 0 0
xoff_n_long off_d_n_long off_g_n_long off_s_n_long off_b_n_long sky130_fd_pr__nfet_01v8 w={wlong} l={llong} ad={along} as={along} pd={plong} ps={plong}

voff_drain_n_sink off_d_n_sink 0 dc 0.4 ac 1
voff_gate_n_sink off_g_n_sink 0 0
voff_source_n_sink off_s_n_sink 0 0.4
voff_bulk_n_sink off_b_n_sink 0 0
xoff_n_sink off_d_n_sink off_g_n_sink off_s_n_sink off_b_n_sink sky130_fd_pr__nfet_01v8 w={wsink} l={lsink} ad={asink} as={asink} pd={psink} ps={psink}

* pfet
vcap_supply cap_supply 0 {vdd}

vinv_gate_p_short cap_supply inv_g_p_short dc {vdd} ac 1
xinv_p_short cap_supply inv_g_p_short cap_supply cap_supply sky130_fd_pr__pfet_01v8 w={wshort} l={lshort} ad={ashort} as={ashort} pd={pshort} ps={pshort}
vinv_gate_p_long cap_supply inv_g_p_long dc {vdd} ac 1
xinv_p_long cap_supply inv_g_p_long cap_supply cap_supply sky130_fd_pr__pfet_01v8 w={wlong} l={llong} ad={along} as={along} pd={plong} ps={plong}

vinv_gate_p_sink cap_supply inv_g_p_sink dc {vdd} ac 1
xinv_p_sink cap_supply inv_g_p_sink cap_supply cap_supply sky130_fd_pr__pfet_01v8 w={wsink} l={lsink} ad={asink} as={asink} pd={psink} ps={psink}

voff_drain_p_short off_d_p_short 0 dc {vdd-0.4} ac 1
voff_gate_p_short off_g_p_short 0 {vdd}
voff_source_p_short off_s_p_short 0 {vdd-0.4}
voff_bulk_p_short off_b_p_short 0 {vdd}
xoff_p_short off_d_p_short off_g_p_short off_s_p_short off_b_p_short sky130_fd_pr__pfet_01v8 w={wshort} l={lshort} ad={ashort} as={ashort} pd={pshort} ps={pshort}

voff_drain_p_long off_d_p_long 0 dc {vdd-0.4} ac 1
voff_gate_p_long off_g_p_long 0 {vdd}
voff_source_p_long off_s_p_long 0 {vdd-0.4}
voff_bulk_p_long off_b_p_long 0 {vdd}
xoff_p_long off_d_p_long off_g_p_long off_s_p_long off_b_p_long sky130_fd_pr__pfet_01v8 w={wlong} l={llong} ad={along} as={along} pd={plong} ps={plong}

voff_drain_p_sink off_d_p_sink 0 dc {vdd-0.4} ac 1
voff_gate_p_sink off_g_p_sink 0 {vdd}
voff_source_p_sink off_s_p_sink 0 {vdd-0.4}
voff_bulk_p_sink off_b_p_sink 0 {vdd}
xoff_p_sink off_d_p_sink off_g_p_sink off_s_p_sink off_b_p_sink sky130_fd_pr__pfet_01v8 w={wsink} l={lsink} ad={asink} as={asink} pd={psink} ps={psink}

.control
ac lin 1 1e6 1e6

* capacitance in F from the current into each held terminal
let omega = 2 * pi * frequency
foreach device n_short n_long n_sink p_short p_long p_sink
  let gate = -imag(i(vinv_gate_{$device})) / omega
  let overlap = imag(i(voff_gate_{$device})) / omega
  let drain_source = imag(i(voff_source_{$device})) / omega
  let junction = imag(i(voff_bulk_{$device})) / omega
  echo cap_gate_{$device} = $&gate
  echo cap_overlap_{$device} = $&overlap
  echo cap_drain_source_{$device} = $&drain_source
  echo cap_junction_{$device} = $&junction
end
.endc
