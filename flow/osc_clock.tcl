# osc_clk period to declare, ns
# Written by flow/clock_period.py from the model bench at tt, ss_cold and ff_hot and the function bench on 20 mismatch samples at tt, signoff sim on the extracted layout of revision 9b5d113; edit the script, not this file.
# Shortest period of the fitted laws at code 0: 69.15 ns (ff_hot, 1.975 V, -40 C).
# Less three sigma of 20 mismatch samples (0.435 % sigma over mean) and the model's largest error (1.28 %).
set osc_clk_period 67.3
