[c3
capacitance_ff = 158.926
