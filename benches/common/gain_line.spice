* gain law in dB that the datasheet states, code 0 and step a code
.csparam line_code0_db=-6.6
.csparam line_step_db=0.855
