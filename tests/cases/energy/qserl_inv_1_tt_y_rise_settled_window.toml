# qserl_inv_1 Y rise at tt, 0.1 ns into 5 fF, characterised over the same 20 us window as the deck
deck = "energy_qserl_inv_1_tt_y_rise_settled.sp"
cell = "qserl_inv_1"
corner = "tt"
edge = "rise"
slew_ns = 0.1
load_pf = 0.005
window_ns = 20000
