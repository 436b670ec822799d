* cells of the glitch run, as signoff writes them
.subckt unary_array AVDD VBP VBC OUT0
.ends unary_array
.subckt bias_gen IREF VBP
.ends bias_gen
