# osc_clk period to declare, ns
# Written by flow/clock_period.py from the full sign-off run of revision 83f4f6e in a clean clone (model bench at tt, ss_cold and ff_hot, function bench on 20 mismatch samples at tt, extracted layout); edit the script, not this file.
# Shortest period of the fitted laws at code 0: 71.30 ns (ff_hot, 1.970 V, -40 C).
# Less three sigma of 20 mismatch samples (0.502 % sigma over mean) and the model's largest error (1.22 %).
set osc_clk_period 69.3
