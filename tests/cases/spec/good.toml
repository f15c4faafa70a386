limits = "signoff/comparator16.limits.toml"
name = "comparator16"

[converter]
bits = 16
vref = 5.0
bit_cycle_ns = 40.0
window_ns = 200.0
conversion_ns = 1000.0
dac_node_f = 20e-12
first_redundant_mv = 10.0
recovery_share = 0.25

[dac]
unit_side_um = 10.0
driver_nfet_w = 2.0
driver_pfet_w = 4.0
driver_l = 0.5

[timing]
logic_ns = 3.0
reset_max_ns = 7.0
decision_ns = 30.0
schmitt_delay_ns = [0.2, 0.5]
