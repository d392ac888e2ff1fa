# qserl_inv_1 Y rise at tt, 0.1 ns into 5 fF, characterised over the table's 20 ns window
deck = "energy_qserl_inv_1_tt_y_rise_settled.sp"
cell = "qserl_inv_1"
corner = "tt"
edge = "rise"
slew_ns = 0.1
load_pf = 0.005
window_ns = 20
miss = "the output is at 0.92 vdd when the table's 20 ns window ends and creeps on to 0.96 vdd for about 0.3 us; the characteriser gives 7.86 fJ for the window, against 9.04 fJ when the run goes on until every supply current has settled, so a Liberty energy of a QSERL rise leaves out the creep after its window"
