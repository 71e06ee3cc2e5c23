[c3]
units = 25
capacitance_ff = 158.926
top_ff = 18.319
bottom_ff = 32.003
