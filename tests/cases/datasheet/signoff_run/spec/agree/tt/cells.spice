* cells of the agree run, without the drawn array
.subckt bias_gen IREF VBP
.ends bias_gen
